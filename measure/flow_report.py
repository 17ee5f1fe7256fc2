"""Figures of the decimator's OpenROAD flow, read from the flow's own reports.

Run as python3 -m measure.flow_report WORK_HOME after flow/run.sh WORK_HOME.
"""

import os
import re
import sys

DESIGN = "gwasd2_sinc3"
CORNERS = ("slow", "fast")
CORNER_REPORT = "reports/sky130hd/{design}/base/6_corner_slack.rpt"
ROUTE_LOG = "logs/sky130hd/{design}/base/5_2_route.log"

NUMBER = r"(-?\d+(?:\.\d+)?)"
CORNER_LINE = re.compile(r"^corner (\S+)$")
SLACK_LINE = re.compile(r"^(setup|hold) slack " + NUMBER + r"$")
AREA_LINE = re.compile(r"^design area " + NUMBER + r"$")
DRC_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."

# worst_slack gives about 1e30 where no path is constrained
UNCONSTRAINED_NS = 1e6


class FlowReportError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def corner_slacks(text, where="corner report"):
    """Setup and hold slack in ns for each corner, and the cell area in um2."""
    slacks = {}
    area = None
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue

        match = CORNER_LINE.match(line)
        if match:
            corner = match.group(1)
            if corner not in CORNERS:
                raise FlowReportError(f"{where}:{number}: unknown corner {corner}")
            if corner in slacks:
                raise FlowReportError(f"{where}:{number}: corner {corner} twice")
            slacks[corner] = {}
            continue

        match = SLACK_LINE.match(line)
        if match:
            kind, value = match.group(1), float(match.group(2))
            if corner is None:
                raise FlowReportError(f"{where}:{number}: slack before any corner")
            if kind in slacks[corner]:
                raise FlowReportError(f"{where}:{number}: {kind} slack twice at {corner}")
            if abs(value) >= UNCONSTRAINED_NS:
                raise FlowReportError(f"{where}:{number}: no constrained {kind} path at {corner}")
            slacks[corner][kind] = value
            continue

        match = AREA_LINE.match(line)
        if match:
            if area is not None:
                raise FlowReportError(f"{where}:{number}: design area twice")
            area = float(match.group(1))
            continue

        raise FlowReportError(f"{where}:{number}: unreadable line: {line}")

    for corner in CORNERS:
        for kind in ("setup", "hold"):
            if kind not in slacks.get(corner, {}):
                raise FlowReportError(f"{where}: no {kind} slack at corner {corner}")
    if area is None:
        raise FlowReportError(f"{where}: no design area")
    if area <= 0:
        raise FlowReportError(f"{where}: design area {area} is not positive")
    return slacks, area


def route_violations(text, where="route log"):
    """Detailed routing violations left at the end, and antenna net violations after it."""
    drc = None
    antenna = None
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("[INFO DRT-0199]"):
            match = DRC_LINE.match(line)
            if not match:
                raise FlowReportError(f"{where}:{number}: unreadable line: {line}")
            if not done:
                drc = int(match.group(1))
        elif line.startswith("[INFO ANT-0002]"):
            match = ANTENNA_LINE.match(line)
            if not match:
                raise FlowReportError(f"{where}:{number}: unreadable line: {line}")
            if done:
                antenna = int(match.group(1))
        elif line == ROUTE_DONE:
            done = True

    if not done:
        raise FlowReportError(f"{where}: detailed routing did not complete")
    if drc is None:
        raise FlowReportError(f"{where}: no violation count from detailed routing")
    if antenna is None:
        raise FlowReportError(f"{where}: no antenna check after detailed routing")
    return drc, antenna


def figures(work):
    corner_path = os.path.join(work, CORNER_REPORT.format(design=DESIGN))
    route_path = os.path.join(work, ROUTE_LOG.format(design=DESIGN))
    slacks, area = corner_slacks(read(corner_path), corner_path)
    drc, antenna = route_violations(read(route_path), route_path)
    return {
        "slacks": slacks,
        "drc": drc,
        "antenna": antenna,
        "route_violations": drc + antenna,
        "setup_slack_ns": min(slacks[corner]["setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner]["hold"] for corner in CORNERS),
        "cell_area_um2": area,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.flow_report WORK_HOME", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except FlowReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        slack = result["slacks"][corner]
        print(f"corner {corner}: setup slack {slack['setup']:.4f} ns, hold slack {slack['hold']:.4f} ns")
    print(f"detailed routing left {result['drc']} violations, antenna check {result['antenna']} nets")
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"cell_area_um2 = {result['cell_area_um2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
