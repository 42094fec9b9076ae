"""Logic bench: the self-checking and power-up runs of rtl/testmode.sv in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "rtl/testmode.sv"
BENCHES = ROOT / "tests/logic"

# testbench, the figure it must print, and the count it must also print
RUNS = [
    ("testmode_tb", "mismatches", ("codes", 8)),
    ("testmode_reset_tb", "unknown_outputs", ("outputs", 5)),
]

LINE = re.compile(r"^(\w+) = (\d+)$")


class BenchError(RuntimeError):
    pass


def figures(text):
    """Integer figures printed as 'name = N'; a name printed twice is an error."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            name, value = match.group(1), int(match.group(2))
            if name in found:
                raise BenchError(f"{name} printed twice")
            found[name] = value
    return found


def judge(text, figure, count):
    """The figure of one run, once the run has shown that it went through every case."""
    found = figures(text)
    name, expected = count
    if found.get(name) != expected:
        raise BenchError(f"the run printed {name} = {found.get(name)}, expected {expected}")
    if figure not in found:
        raise BenchError(f"the run printed no {figure}")
    return found[figure]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(top, design, folder):
    bench = BENCHES / f"{top}.sv"
    for source in (design, bench):
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    image = Path(folder) / f"{top}.vvp"
    compile_run = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), "-s", top, str(design), str(bench)],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{compile_run.stdout}{compile_run.stderr}")
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    log = Path(folder) / f"{top}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {top}, see {log}")
    for line in result.stdout.splitlines():
        if not LINE.match(line.strip()) and "$finish called" not in line:
            print(f"{top}: {line}", file=sys.stderr)
    return result.stdout


def main(design=DESIGN):
    folder = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        results = []
        for top, figure, count in RUNS:
            results.append((figure, judge(simulate(top, Path(design), folder), figure, count)))
    for figure, value in results:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (BenchError, OSError) as error:
        print(f"tests.logic.bench: {error}", file=sys.stderr)
        sys.exit(1)
