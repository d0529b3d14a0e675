#!/usr/bin/env python3
# ============================================================================
#  flow_figures.py  Routing and slack figures of the controller flow
# ============================================================================

import json
import re
import sys
from pathlib import Path

ROUTE_METRICS = Path("logs/ihp-sg13g2/grolen_bist/base/5_2_route.json")
CORNERS = {"slow": "1.08 V and 125 C", "fast": "1.32 V and -40 C"}
WORST = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def route_violations(work):
    path = work / ROUTE_METRICS
    try:
        metrics = json.loads(path.read_text())
        count = metrics["detailedroute__route__drc_errors"] + metrics["detailedroute__antenna__violating__nets"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: no routing violation count ({error})") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{path}: routing violation count {count!r}")
    return count


def corner_slack(work, corner):
    """Worst setup and hold slack in ns from one corner's timing log."""
    path = work / f"timing_{corner}.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error}") from None
    found = {}
    for check, value in WORST.findall(text):
        if check in found:
            raise FlowError(f"{path}: two worst {check} slacks")
        found[check] = float(value)
    for check in ("max", "min"):
        if check not in found:
            raise FlowError(f"{path}: no worst {check} slack")
    return found["max"], found["min"]


def report(work):
    """Lines to print, figures last."""
    violations = route_violations(work)
    slack = {corner: corner_slack(work, corner) for corner in CORNERS}
    lines = [f"{corner} corner, {condition}: setup slack {slack[corner][0]:.4f} ns, "
             f"hold slack {slack[corner][1]:.4f} ns" for corner, condition in CORNERS.items()]
    lines += [f"route_violations = {violations}",
              f"setup_slack_ns = {min(setup for setup, _ in slack.values()):.4f}",
              f"hold_slack_ns = {min(hold for _, hold in slack.values()):.4f}"]
    return lines


def main():
    if len(sys.argv) != 2:
        raise FlowError("usage: flow_figures.py WORK_FOLDER")
    for line in report(Path(sys.argv[1])):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        sys.exit(1)
