#!/usr/bin/env python3
"""Run cam_ctrl through the stock OpenROAD flow and print its routing and slack figures."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
PLACE = Path("ihp-sg13g2") / "cam_ctrl" / "base"
CORNERS = ("slow", "fast")
CORES = 2


def fail(message):
    sys.exit(f"ERROR: {message}")


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at OpenROAD-flow-scripts")

    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    log = WORK / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}", "finish"]
    start = time.monotonic()
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    print(f"flow finished in {time.monotonic() - start:.0f} s, log in {log.relative_to(ROOT)}", file=sys.stderr)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        fail(f"the flow stopped with status {result.returncode}")


def metric(metrics, key):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        fail(f"routing metrics have no number under {key}")
    return value


def route_violations():
    path = WORK / "logs" / PLACE / "5_2_route.json"
    if not path.is_file():
        fail(f"missing {path.relative_to(ROOT)}")
    metrics = json.loads(path.read_text())
    drc = metric(metrics, "detailedroute__route__drc_errors")
    antenna = metric(metrics, "detailedroute__antenna__violating__nets")
    return int(drc) + int(antenna)


def corner_slacks():
    path = WORK / "reports" / PLACE / "6_corner_slack.rpt"
    if not path.is_file():
        fail(f"missing {path.relative_to(ROOT)}")

    # Each section is "corner NAME max|min" and then OpenSTA's slack_only table, one row per path group
    slacks = {}
    section = None
    for line in path.read_text().splitlines():
        text = line.strip()
        heading = re.fullmatch(r"corner (\w+) (max|min)", text)
        row = re.fullmatch(r"(\S.*?)\s+(-?\d+\.\d+)", text)
        if heading:
            section = heading.groups()
            if section in slacks:
                fail(f"{path.name} repeats the section {text}")
            slacks[section] = []
        elif not text or re.fullmatch(r"Group\s+Slack|-+", text):
            continue
        elif row and section:
            slacks[section].append(float(row.group(2)))
        else:
            fail(f"{path.name} has a line that was not understood: {line!r}")

    worst = {}
    for corner in CORNERS:
        values = []
        for check in ("max", "min"):
            found = slacks.get((corner, check))
            if not found:
                fail(f"{path.name} gives no {check} slack at the {corner} corner")
            values += found
        worst[corner] = min(values)
    return worst


def main():
    run_flow()
    violations = route_violations()
    worst = corner_slacks()
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {worst[corner]:.3f}")


if __name__ == "__main__":
    main()
