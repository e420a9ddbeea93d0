#!/usr/bin/env python3
"""Usage: flow_figures.py WORK_HOME, the violations and worst slack of the sequencer's flow run."""

import os
import re
import sys

DESIGN = os.path.join("sky130hd", "saptca_seq", "base")
CORNERS = ["slow", "fast"]
NUMBER = r"(-?[0-9]+(?:\.[0-9]+)?)"

# a slack beyond this many ns means that no path was constrained
SLACK_LIMIT = 1e6


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def route_violations(log):
    counts = re.findall(r"Number of violations = ([0-9]+)\.", log)
    if not counts:
        raise FlowError("the detailed routing log gives no violation count")
    return int(counts[-1])


def antenna_violations(log):
    counts = re.findall(r"Found ([0-9]+) net violations\.", log)
    if not counts:
        raise FlowError("the detailed routing log gives no antenna count")
    return int(counts[-1])


def electrical_violations(report):
    counts = {}
    for check in ["slew", "fanout", "cap"]:
        found = re.findall(rf"^max {check} violation count ([0-9]+)$", report, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the final report gives {len(found)} max {check} violation counts, not one")
        counts[check] = int(found[0])
    return counts


def corner_slacks(report):
    slacks = {}
    for line in report.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\w+) (setup|hold) {NUMBER}", line.strip())
        if not match:
            raise FlowError(f"unparsed line in the corner report: {line!r}")
        value = float(match.group(3))
        if abs(value) > SLACK_LIMIT:
            raise FlowError(f"{match.group(1)} {match.group(2)} slack {value} ns: no constrained path")
        slacks[(match.group(1), match.group(2))] = value
    for corner in CORNERS:
        for check in ["setup", "hold"]:
            if (corner, check) not in slacks:
                raise FlowError(f"the corner report gives no {check} slack at {corner}")
    return slacks


def figures(work):
    reports = os.path.join(work, "reports", DESIGN)
    logs = os.path.join(work, "logs", DESIGN)
    route_log = read(os.path.join(logs, "5_2_route.log"))
    route = route_violations(route_log)
    antenna = antenna_violations(route_log)
    electrical = electrical_violations(read(os.path.join(reports, "6_finish.rpt")))
    slacks = corner_slacks(read(os.path.join(reports, "6_corners.rpt")))

    result = {
        "violations": route + antenna + sum(electrical.values()),
        "route_violations": route,
        "antenna_violations": antenna,
        **{f"max_{check}_violations": count for check, count in electrical.items()},
        "setup_slack_ns": min(slacks[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns": min(slacks[(corner, "hold")] for corner in CORNERS),
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[(corner, "setup")]
        result[f"hold_slack_{corner}_ns"] = slacks[(corner, "hold")]
    return result


def main(arguments):
    if len(arguments) != 1:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        result = figures(arguments[0])
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
