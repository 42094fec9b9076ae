"""Command bench of a loop broken at one net inside a block, by double injection.

Usage: python3 -m bench.loop DECK BLOCK NET [PARAMETER ...] [--ring NAME=VALUE]

The block's netlist (extracted where the block is drawn) gets a copy,
BLOCK_broken, in which every transistor gate on NET moves to NET_load, and
both nets become ports. The deck breaks the loop there with a series voltage
source and a shunt current source, and the figures come from measure.loop
(loop gain). Where the at-parameter NAME is VALUE, the deck also makes its
ringing run (the parameter ringing is 1) and measure.ring reads it.
"""

import argparse
import re
from pathlib import Path

from bench.spice import ROOT, environment, simulate
from measure import loop, ring
from measure.data import MeasureError, emit, parameter, read_columns, run

# the kit's MOS devices, whose instance lines read X drain gate source bulk model
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)


def logical_lines(text):
    """Netlist lines with '+' continuations joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def break_net(text, block, net):
    """Netlist text with BLOCK_broken added, its MOS gates on net moved to net_load.

    Fails unless the block is defined once and some transistor gate lies on
    net, so a renamed net cannot leave the loop closed.
    """
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", block.lower()]]
    if len(starts) != 1:
        raise MeasureError(f"the netlist defines subcircuit {block} {len(starts)} times, not once")
    first = starts[0]
    last = next((index for index in range(first + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if last is None:
        raise MeasureError(f"subcircuit {block} has no .ends")

    header = lines[first].split()
    if net in header[2:]:
        raise MeasureError(f"{net} is a port of {block}: break it outside the block")
    if not any(net in line.split()[1:] for line in lines[first + 1:last]):
        raise MeasureError(f"subcircuit {block} has no net {net}")
    load = f"{net}_load"
    body, moved = [], 0
    for line in lines[first + 1:last]:
        words = line.split()
        if len(words) > 5 and words[0][:1].lower() == "x" and MOS_MODEL.match(words[5]) and words[2] == net:
            words[2] = load
            moved += 1
            line = " ".join(words)
        body.append(line)
    if moved == 0:
        raise MeasureError(f"no transistor gate of {block} lies on {net}")

    broken = [" ".join([".subckt", f"{block}_broken"] + header[2:] + [net, load])] + body + [f".ends {block}_broken"]
    return "\n".join(lines + [""] + broken) + "\n"


def deck_text(deck, header, netlist, parameters):
    """The deck's body after its title line, with the header, netlist and parameters first."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise MeasureError(f"{deck} is empty")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    settings = [f".param {name} = {value:.9g}" for name, value in parameters.items()]
    return lines[0], "\n".join([f'.include "{header}"', f'.include "{netlist}"'] + settings + body)


def ringing_run(ring, values):
    """Whether this run is the ringing run, from --ring NAME=VALUE and the run's at-parameters."""
    if ring is None:
        return False
    name, _, value = ring.partition("=")
    if name not in values:
        raise MeasureError(f"--ring names {name}, which is not among the parameters {sorted(values)}")
    try:
        return abs(values[name] - float(value)) <= 1e-9 * abs(float(value))
    except ValueError:
        raise MeasureError(f"--ring {ring}: {value!r} is not a number")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bench.loop")
    parser.add_argument("deck")
    parser.add_argument("block")
    parser.add_argument("net")
    parser.add_argument("parameters", nargs="*")
    parser.add_argument("--ring")
    try:
        options = parser.parse_args(argv[1:])
    except SystemExit:
        raise MeasureError("usage: python3 -m bench.loop DECK BLOCK NET [PARAMETER ...] [--ring NAME=VALUE]")
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "broken.spice"
    netlist.write_text(break_net(Path(environment("SIGNOFF_NETLIST")).read_text(), options.block, options.net))
    values = {name: parameter(name) for name in options.parameters}
    ringing = ringing_run(options.ring, values)
    title, body = deck_text(ROOT / options.deck, environment("SIGNOFF_HEADER"), netlist,
                            values | {"ringing": int(ringing)})

    name = Path(options.deck).stem
    simulate(folder, name, title, body)
    loop.check_log(folder / f"{name}.log")

    figures = loop.double_injection_figures(folder / "loop_v.dat", folder / "loop_i.dat")
    if ringing:
        figures |= ring.figures(*read_columns(folder / "ring.dat", 2))
    for figure, value in figures.items():
        emit(figure, value)


if __name__ == "__main__":
    run("bench.loop", main)
