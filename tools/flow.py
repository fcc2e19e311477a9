#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "bamchanmux_ctrl"
VARIANT = "base"
CORES = 2
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# VIOLATION COUNTS
# Detailed routing's DRC and antenna counts, then the final report's slew,
# capacitance and fanout violators and its setup and hold endpoint counts,
# all of the routed design.
ROUTE_COUNTS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)
FINISH_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
)

PERIOD_LINE = re.compile(r"^clock\s+(\S+)\s+period\s+(\S+)$")
SLACK_LINE = re.compile(r"^corner\s+(\S+)\s+(setup|hold)\s+(\S+)$")


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text}")
    return value


def parse_corner_slack(text):
    """Worst slack of each corner and check, in ns, from 6_corner_slack.rpt."""
    period = None
    slacks = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = PERIOD_LINE.match(line)
        if match:
            if period is not None:
                raise FlowError("two clock periods in the corner report")
            period = number(match.group(2), "clock period")
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"unread line in the corner report: {line}")
        corner, check = match.group(1), match.group(2)
        if corner not in CORNERS:
            raise FlowError(f"unknown corner in the corner report: {corner}")
        if (corner, check) in slacks:
            raise FlowError(f"{check} slack of {corner} given twice")
        slacks[corner, check] = number(match.group(3), f"{check} slack of {corner}")

    if period is None or period <= 0:
        raise FlowError("no clock period in the corner report")
    missing = [f"{check} of {corner}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowError("slack missing from the corner report: " + ", ".join(missing))

    # OpenSTA gives an unconstrained check an infinite slack.
    for (corner, check), slack in slacks.items():
        if slack >= period:
            raise FlowError(f"{check} slack of {corner} is {slack} ns, nothing is constrained")
    return slacks


def compare_with_metrics(slacks, finish):
    """The flow's own worst slack over both corners must equal the corners' worst."""
    for check in CHECKS:
        name = f"finish__timing__{check}__ws"
        if name not in finish:
            raise FlowError(f"{name} missing from the final metrics")
        flow_worst = number(str(finish[name]), name)
        worst = min(slacks[corner, check] for corner in CORNERS)
        if abs(flow_worst - worst) > 1e-3:
            raise FlowError(f"{check} slack {worst} ns of the corners differs from the flow's "
                            f"{flow_worst} ns")


def count_violations(route, finish):
    total = 0
    for names, metrics in ((ROUTE_COUNTS, route), (FINISH_COUNTS, finish)):
        for name in names:
            if name not in metrics:
                raise FlowError(f"{name} missing from the metrics")
            value = number(str(metrics[name]), name)
            if value < 0 or value != int(value):
                raise FlowError(f"{name} is not a count: {metrics[name]}")
            total += int(value)
    return total


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"can't read {path}: {error}") from None


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error}") from None


def figures(work):
    logs = Path(work) / "logs" / PLATFORM / DESIGN / VARIANT
    reports = Path(work) / "reports" / PLATFORM / DESIGN / VARIANT
    route = read_json(logs / "5_2_route.json")
    finish = read_json(logs / "6_report.json")
    slacks = parse_corner_slack(read_text(reports / "6_corner_slack.rpt"))
    compare_with_metrics(slacks, finish)

    values = []
    for corner in CORNERS:
        for check in CHECKS:
            values.append((f"{check}_slack_{corner}_ns", slacks[corner, check]))
    values.append(("violations", count_violations(route, finish)))
    return values


def run_flow(work):
    work = Path(work).resolve()
    if work.exists() and any(work.iterdir()):
        raise FlowError(f"{work} is not empty, and runs share nothing")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    if work.is_relative_to(Path(flow_home).resolve()):
        raise FlowError("the work folder lies inside FLOW_HOME")
    work.mkdir(parents=True, exist_ok=True)

    # make runs in the work folder, because the final report's extraction
    # writes a scratch file into the folder that it runs in.
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={CORES}", "finish",
    ]
    log = work / "flow.log"
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-40:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"the flow stopped with status {status}, see {log}")
    return work


def main(argv):
    if len(argv) > 2:
        sys.stderr.write("usage: flow.py [WORK_FOLDER]\n")
        return 2
    if len(argv) == 2:
        work = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        work = os.path.join(os.environ["SIGNOFF_DIR"], "orfs")
    else:
        sys.stderr.write("flow.py: give a work folder or set SIGNOFF_DIR\n")
        return 2

    try:
        work = run_flow(work)
        values = figures(work)
    except FlowError as error:
        sys.stderr.write(f"flow.py: {error}\n")
        return 1
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
