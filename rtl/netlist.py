"""Synthesise an RTL module to the kit's standard cells and write it as a SPICE subcircuit."""

import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
LIBERTY = STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_SPICE = STDCELL / "spice/sg13g2_stdcell.spice"

SUPPLIES = {"VDD": "vrect", "VSS": "vss"}
WIRE_LOAD = "5f"


class NetlistError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(root)


def synthesise(source, top, liberty, json_path):
    script = "; ".join([
        f"read_slang {source}",
        f"synth -top {top} -flatten",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        f"abc -liberty {liberty}",
        "opt_clean -purge",
        f"write_json {json_path}",
    ])
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if result.returncode != 0:
        raise NetlistError(f"yosys failed:\n{result.stdout}{result.stderr}")


def cell_ports(spice_text):
    """Port order of each .subckt in the kit's cell netlist."""
    ports = {}
    for line in spice_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def bit_names(name, port):
    """SPICE names of a port's bits, most significant first (tm[2:0] gives tm2 tm1 tm0)."""
    bits = port["bits"]
    if len(bits) == 1:
        return [(bits[0], name)]
    offset = port.get("offset", 0)
    indices = [offset + k for k in range(len(bits))]
    if port.get("upto"):
        indices.reverse()
    return [(bit, f"{name}{index}") for index, bit in sorted(zip(indices, bits), reverse=True)]


def subcircuit(design, top, ports_of_cell):
    module = design["modules"].get(top)
    if module is None:
        raise NetlistError(f"module {top} is not in the synthesised design")

    names = {}
    pins = []
    outputs = []
    for name, port in module["ports"].items():
        for bit, spice_name in bit_names(name, port):
            names[bit] = spice_name
            pins.append(spice_name)
            if port["direction"] == "output":
                outputs.append(spice_name)

    def net(bit):
        if isinstance(bit, str):
            raise NetlistError(f"constant {bit} left on a cell pin after tie mapping")
        return names.setdefault(bit, f"net{bit}")

    lines = [f".subckt {top} {' '.join(pins + list(SUPPLIES.values()))}"]
    for index, cell in enumerate(module["cells"].values(), 1):
        kind = cell["type"]
        order = ports_of_cell.get(kind)
        if order is None:
            raise NetlistError(f"cell {kind} is not in the kit's SPICE netlist")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise NetlistError(f"{kind} pin {pin} is {len(bits)} bits wide")
                nodes.append(net(bits[0]))
            else:
                raise NetlistError(f"{kind} pin {pin} is not connected")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")

    # wire load on each output until the block is drawn
    lines.append("")
    for name in outputs:
        lines.append(f"xcw_{name} {name} vss cparasitic c={WIRE_LOAD}")
    lines.append(f".ends {top}")
    return lines


def write(source, top, out):
    root = kit_root()
    ports_of_cell = cell_ports((root / CELL_SPICE).read_text())
    with tempfile.TemporaryDirectory() as folder:
        json_path = Path(folder) / f"{top}.json"
        synthesise(source, top, root / LIBERTY, json_path)
        design = json.loads(json_path.read_text())
    lines = [f"* {top}: synthesised from {source} by rtl/netlist.py; do not edit"]
    lines += subcircuit(design, top, ports_of_cell)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 4:
        raise NetlistError("usage: python3 -m rtl.netlist SOURCE TOP OUT")
    write(argv[1], argv[2], argv[3])


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NetlistError, OSError) as error:
        print(f"rtl.netlist: {error}", file=sys.stderr)
        sys.exit(1)
