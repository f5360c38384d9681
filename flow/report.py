"""Slack and routing figures of the column_fsm flow, from its final reports."""

import json
import math
import re
import sys

CORNERS = ("slow", "fast")
ROUTE_METRIC = "detailedroute__route__drc_errors"

CORNER_LINE = re.compile(r"corner\s+(\S+)")
SLACK_LINE = re.compile(r"(worst|half-cycle) slack (max|min)\s+(\S+)")
KINDS = ("max", "min", "half_max", "half_min")


class ReportError(Exception):
    pass


def corner_slacks(text, corners=CORNERS):
    """Setup and hold slack of each corner, of every path and of the half-cycle paths
    between the two edges of clk, {corner: {"max": ns, "min": ns, "half_max": ns, "half_min": ns}}."""
    slacks = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = CORNER_LINE.fullmatch(line)
        if match:
            corner = match.group(1)
            if corner in slacks:
                raise ReportError(f"line {number}: corner {corner} given twice")
            slacks[corner] = {}
            continue
        match = SLACK_LINE.fullmatch(line)
        if not match or corner is None:
            raise ReportError(f"line {number}: cannot read '{line}'")
        group, kind, value = match.groups()
        if group == "half-cycle":
            kind = "half_" + kind
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"line {number}: slack '{value}' is not a number") from None
        # an unconstrained corner reports an infinite or huge slack
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise ReportError(f"line {number}: slack {value} means nothing was timed")
        if kind in slacks[corner]:
            raise ReportError(f"line {number}: {kind} slack of {corner} given twice")
        slacks[corner][kind] = slack

    for corner in corners:
        if corner not in slacks:
            raise ReportError(f"corner {corner} missing")
        for kind in KINDS:
            if kind not in slacks[corner]:
                raise ReportError(f"{kind} slack of corner {corner} missing")
    return slacks


def route_violations(text):
    """Violations left by detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics unreadable: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"route metrics lack {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{ROUTE_METRIC} is {count!r}, not a count")
    return count


def figures(corner_text, route_text, corners=CORNERS):
    slacks = corner_slacks(corner_text, corners)
    result = {
        "setup_slack_ns": min(slacks[corner]["max"] for corner in corners),
        "hold_slack_ns": min(slacks[corner]["min"] for corner in corners),
    }
    for corner in corners:
        result[f"setup_slack_{corner}_ns"] = slacks[corner]["max"]
        result[f"hold_slack_{corner}_ns"] = slacks[corner]["min"]
        result[f"half_cycle_setup_slack_{corner}_ns"] = slacks[corner]["half_max"]
        result[f"half_cycle_hold_slack_{corner}_ns"] = slacks[corner]["half_min"]
    result["route_violations"] = route_violations(route_text)
    return result


def read(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv):
    if len(argv) != 3:
        print("usage: report.py CORNER_REPORT ROUTE_METRICS")
        return 2
    try:
        result = figures(read(argv[1]), read(argv[2]))
    except ReportError as error:
        print(f"FAIL: {error}")
        return 1
    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
