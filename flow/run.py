"""Run the kit's stock OpenROAD flow on rtl/testmode.sv and print its violations and slacks."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
WORK = ROOT / "build/flow"
STAGES = "ihp-sg13g2/testmode/base"

SLACKS = ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns"]
LINE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")

# the corner report and the flow's own worst slack are both rounded to 0.1 ps or so
AGREEMENT_NS = 1e-3


class FlowError(RuntimeError):
    pass


def read_json(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}")


def metric(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{path} has no number under {key}")
    return value


def corner_slacks(text):
    """The four slacks of the corner report, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            raise FlowError(f"unexpected line in the corner report: {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name in found:
            raise FlowError(f"{name} printed twice")
        found[name] = value
    missing = [name for name in SLACKS if name not in found]
    if missing:
        raise FlowError(f"the corner report lacks {', '.join(missing)}")
    return {name: found[name] for name in SLACKS}


def figures(reports, logs):
    route_path = logs / "5_2_route.json"
    violations = metric(read_json(route_path), "detailedroute__route__drc_errors", route_path)

    slack_path = reports / "6_corner_slack.rpt"
    if not slack_path.is_file():
        raise FlowError(f"{slack_path} is missing")
    slacks = corner_slacks(slack_path.read_text())

    # the worst corner must be the flow's own worst, or the report read another design
    final_path = logs / "6_report.json"
    final = read_json(final_path)
    for kind in ("setup", "hold"):
        flow_worst = metric(final, f"finish__timing__{kind}__ws", final_path)
        ours = min(slacks[f"{kind}_slack_slow_ns"], slacks[f"{kind}_slack_fast_ns"])
        if abs(flow_worst - ours) > AGREEMENT_NS:
            raise FlowError(f"worst {kind} slack {ours} ns differs from the flow's {flow_worst} ns")

    return {"route_violations": violations, **slacks}


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    if shutil.which("make") is None:
        raise FlowError("make is not on PATH")

    # a fresh folder, so that no report of an earlier run is read
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "make.log"

    # The default target stops after the final report. The flow's make lvs
    # fails as installed, so it is not run.
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]
    with log.open("w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow failed (exit {result.returncode}), see {log}:\n{tail}")


def main():
    run_flow(WORK)
    results = figures(WORK / "reports" / STAGES, WORK / "logs" / STAGES)
    for name, value in results.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow.run: {error}", file=sys.stderr)
        sys.exit(1)
