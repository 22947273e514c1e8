#!/usr/bin/env python3
# ==============================================================================
# figures.py  Worst slack and route violations of the flow
# ==============================================================================

import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"^slack (\S+) (\S+) (\S+)$")
ROUTE_KEY = "detailedroute__route__drc_errors"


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


def main(slack_path, route_path):
    try:
        with open(slack_path) as handle:
            slack = read_slack(handle.read())
        with open(route_path) as handle:
            violations = read_violations(handle.read())
    except (OSError, FlowError) as error:
        print(f"error: {error}")
        return 1

    print(f"setup_slack_ns = {worst(slack, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slack, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: figures.py SLACK_LOG ROUTE_JSON")
    sys.exit(main(*sys.argv[1:]))
