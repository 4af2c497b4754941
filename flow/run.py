#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = "sky130hd/lofilter_ctrl/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# the corner report prints 4 decimals and the flow's metrics about 6 digits
SLACK_TOLERANCE_NS = 0.005


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def count_drc(path):
    text = read_text(path)
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ReportError(f"{path}: text but no violation entries")
    return count


def read_metrics(path, keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from error
    values = {}
    for key in keys:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path}: no number for {key}")
        values[key] = value
    return values


def read_corner_slack(path):
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            corner, check, value = fields
            value = float(value)
        except ValueError as error:
            raise ReportError(f"{path}:{number}: unreadable line {line!r}") from error
        if corner not in CORNERS or check not in CHECKS or not math.isfinite(value):
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
        if (corner, check) in slack:
            raise ReportError(f"{path}:{number}: {corner} {check} given twice")
        slack[corner, check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def read_figures(reports, logs):
    reports, logs = Path(reports), Path(logs)

    # routing and antenna violations of the routed design
    drc = count_drc(reports / "5_route_drc.rpt")
    read_text(reports / "drt_antennas.log")
    route = read_metrics(logs / "5_2_route.json",
                         ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    if route["detailedroute__route__drc_errors"] != drc:
        raise ReportError(f"{reports / '5_route_drc.rpt'}: {drc} entries, but the router counted "
                          f"{route['detailedroute__route__drc_errors']}")
    antenna = route["detailedroute__antenna__violating__nets"]
    if antenna < 0 or antenna != int(antenna):
        raise ReportError(f"{logs / '5_2_route.json'}: antenna count {antenna}")
    antenna = int(antenna)

    # slack at each corner, checked against the flow's own worst over both
    slack = read_corner_slack(reports / "6_corner_slack.rpt")
    finish = read_metrics(logs / "6_report.json", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
    for check in CHECKS:
        worst = min(slack[corner, check] for corner in CORNERS)
        flow_worst = finish[f"finish__timing__{check}__ws"]
        if abs(worst - flow_worst) > SLACK_TOLERANCE_NS:
            raise ReportError(f"worst {check} slack {worst} ns over the corners, but the flow reports {flow_worst} ns")

    figures = {"violations": drc + antenna, "slack_ns": min(slack.values()),
               "drc_violations": drc, "antenna_nets": antenna}
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_{corner}_ns"] = slack[corner, check]
    return figures


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReportError("FLOW_HOME is not set")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # abc can hang with another temporary folder
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
               f"WORK_HOME={WORK}", "finish"]
    log = WORK / "flow.log"
    start = time.monotonic()
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=ROOT, env=env, stdout=output, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    if status != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise ReportError(f"the flow exited with {status} after {wall:.0f} s, see {log}\n{tail}")
    return wall


def main():
    try:
        wall = run_flow()
        figures = read_figures(WORK / "reports" / DESIGN, WORK / "logs" / DESIGN)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"wall_s = {wall:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
