#!/usr/bin/env python3
# ==============================================================================
# figures.py  Slack, violations, cell area and time of the flow
# ==============================================================================

import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"^slack (\S+) (\S+) (\S+)$")
ROUTE_KEY = "detailedroute__route__drc_errors"
CLASS_KEY = re.compile(r"^finish__design__instance__(count|area)__class:(\S+)$")
ASIDE = ("fill_cell", "tap_cell")
SEQUENTIAL = "sequential_cell"
COMBINATIONAL = "multi_input_combinational_cell"
TOTAL_LINE = re.compile(r"^Total\s+(\S+)\s+\S+\s*$")


class FlowError(Exception):
    pass


def read_slack(text):
    """Slack in ns by (corner, check) from the slack lines of slack.tcl."""
    slack = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"unknown slack line: {line.strip()}")
        if (corner, check) in slack:
            raise FlowError(f"slack of {corner} {check} given twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"slack is not a number: {line.strip()}") from None
        # An unconstrained design reports an infinite slack, which is no pass
        if not math.isfinite(number):
            raise FlowError(f"slack of {corner} {check} is {value}, the paths are not timed")
        slack[corner, check] = number

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return slack


def worst(slack, check):
    return min(slack[corner, check] for corner in CORNERS)


def read_violations(text):
    """Detailed-route violations from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if ROUTE_KEY not in metrics:
        raise FlowError(f"route metrics have no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTE_KEY} is {count!r}, not a count")
    return count


def read_cells(text):
    """Count and area in um2 of each cell class from the final report's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("final metrics are not a table of figures")

    classes = {}
    for key, value in metrics.items():
        match = CLASS_KEY.match(key)
        if not match:
            continue
        kind, name = match.groups()
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise FlowError(f"{key} is {value!r}, not a {kind}")
        if kind == "count" and value != int(value):
            raise FlowError(f"{key} is {value!r}, not a count")
        classes.setdefault(name, {})[kind] = value

    for name, figures in classes.items():
        if set(figures) != {"count", "area"}:
            raise FlowError(f"cell class {name} lacks its count or area")
    for name in (SEQUENTIAL, COMBINATIONAL):
        if name not in classes or classes[name]["count"] == 0:
            raise FlowError(f"final metrics have no {name}")
    return classes


def cell_area(classes):
    return sum(figures["area"] for name, figures in classes.items() if name not in ASIDE)


def cell_count(classes):
    return sum(int(figures["count"]) for name, figures in classes.items() if name not in ASIDE)


def read_seconds(text):
    """Total of the flow's elapsed table, the last one in its log."""
    totals = [line.strip() for line in text.splitlines() if line.startswith("Total")]
    if not totals:
        raise FlowError("the flow log has no elapsed total")
    match = TOTAL_LINE.match(totals[-1])
    try:
        seconds = float(match.group(1)) if match else -1.0
    except ValueError:
        seconds = -1.0
    if not math.isfinite(seconds) or seconds < 0:
        raise FlowError(f"elapsed total is not a time: {totals[-1]}")
    return seconds


def main(slack_path, route_path, report_path, log_path):
    try:
        with open(slack_path) as handle:
            slack = read_slack(handle.read())
        with open(route_path) as handle:
            violations = read_violations(handle.read())
        with open(report_path) as handle:
            classes = read_cells(handle.read())
        with open(log_path) as handle:
            seconds = read_seconds(handle.read())
    except (OSError, FlowError) as error:
        print(f"error: {error}")
        return 1

    print(f"setup_slack_ns = {worst(slack, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slack, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    print(f"flow_area_um2 = {cell_area(classes):.1f}")
    print(f"flow_cells = {cell_count(classes)}")
    print(f"flow_sequential_cells = {int(classes[SEQUENTIAL]['count'])}")
    print(f"flow_combinational_cells = {int(classes[COMBINATIONAL]['count'])}")
    print(f"flow_seconds = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: figures.py SLACK_LOG ROUTE_JSON REPORT_JSON FLOW_LOG")
    sys.exit(main(*sys.argv[1:]))
