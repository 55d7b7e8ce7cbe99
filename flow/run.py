"""Run the kit's OpenROAD flow on kostep_cal and print its slack and violations."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "kostep_cal"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text()


def corner_slacks(text):
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("corner "):
            continue
        number = r"([-+]?\d+\.\d+(?:e[-+]?\d+)?)"
        match = re.fullmatch(rf"corner (\w+) setup {number} hold {number}", line.strip())
        if not match:
            raise FlowError(f"unparsed line in the corner report: {line!r}")
        corner, setup, hold = match.group(1), float(match.group(2)), float(match.group(3))
        # openroad reports a corner with no constrained path as about 1e30
        if not all(abs(value) < 1e3 for value in (setup, hold)):
            raise FlowError(f"corner {corner} has no constrained path: {line!r}")
        slacks[corner] = min(setup, hold)
    for corner in CORNERS:
        if corner not in slacks:
            raise FlowError(f"corner report has no line for {corner}")
    return slacks


def drc_count(report, metrics):
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("route metrics have no drc_errors")
    errors = metrics["detailedroute__route__drc_errors"]
    if entries != errors:
        raise FlowError(f"route DRC report lists {entries} violations, its metrics {errors}")
    return errors


def antenna_count(log):
    # the last count is check_antennas after the router's own antenna repair
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    if not counts:
        raise FlowError("route log has no antenna check")
    return int(counts[-1])


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    metrics = json.loads(read(logs / "5_2_route.json"))
    drc = drc_count(read(reports / "5_route_drc.rpt"), metrics)
    antennas = antenna_count(read(logs / "5_2_route.log"))
    return {
        "slack_slow_ns": f"{slacks['slow']:.4f}",
        "slack_fast_ns": f"{slacks['fast']:.4f}",
        "violations": drc + antennas,
        "drc_errors": drc,
        "antenna_nets": antennas,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default_work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")) / "orfs"
    parser.add_argument("--work", type=Path, default=default_work)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"missing tool: {tool}")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"missing the flow: {flow_home}/Makefile")
    if not (ROOT / "rtl" / f"{DESIGN}.sv").is_file():
        raise FlowError(f"missing rtl/{DESIGN}.sv")

    work = args.work.resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT}/flow/config.mk",
               f"WORK_HOME={work}", f"NUM_CORES={args.jobs}", "finish"]
    began = time.monotonic()
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - began
    if status != 0:
        tail = (work / "flow.log").read_text().splitlines()[-20:]
        raise FlowError(f"flow failed with status {status}, log {work}/flow.log:\n" + "\n".join(tail))

    for name, value in figures(work).items():
        print(f"{name} = {value}")
    print(f"flow_wall_s = {wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
