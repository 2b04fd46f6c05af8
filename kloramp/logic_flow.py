# ---------------------------------------------------------------------------
# logic_flow.py
# Routing and slack figures of the control logic
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys

from kloramp.measure import MeasureError, emit

ROUTE_METRIC = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE_LINE = re.compile(r"^Path Type:\s*(\S+)\s*$")
FOUND_LINE = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
LISTED_LINE = re.compile(r"^ (\S+)$")
DRIVER_LINE = re.compile(r"^driver (\S+) net (\S+)$")


# ---------------------------------------------------------------------------
# Router metrics
# ---------------------------------------------------------------------------

def route_violations(path):
    """Violations left by the detailed router, from its metrics file."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing router metrics {path}")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise MeasureError(f"{path}: no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise MeasureError(f"{path}: {ROUTE_METRIC} is {count!r}, not a count")
    return count


# ---------------------------------------------------------------------------
# Timing reports
# ---------------------------------------------------------------------------

def read_slack(text, where):
    match = SLACK_LINE.match(text)
    if not match:
        raise MeasureError(f"{where}: unreadable slack line")
    try:
        slack = float(match.group(1))
    except ValueError:
        raise MeasureError(f"{where}: unreadable slack {match.group(1)}") from None
    if not math.isfinite(slack):
        raise MeasureError(f"{where}: slack {match.group(1)}")

    # A sign that disagrees with the verdict means the line was mangled
    violated = match.group(2) == "VIOLATED"
    if (violated and slack > 0) or (not violated and slack < 0):
        raise MeasureError(f"{where}: slack {slack} marked {match.group(2)}")

    # A violation that rounds to zero is taken one printed digit below it,
    # so that it can never pass a bar of zero.
    if violated and slack == 0:
        decimals = len(match.group(1).partition(".")[2])
        slack = -(10.0 ** -decimals)
    return slack


def worst_slacks(path, corner):
    """Worst setup (max) and hold (min) slack in one corner's report."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing timing report {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = lines[0].split() if lines else []
    if header != ["corner", corner]:
        raise MeasureError(f"{path}: not a report of the {corner} corner")

    worst = {}
    path_type = None
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if line.startswith("Startpoint:"):
            path_type = None
        elif line.startswith("Path Type:"):
            match = PATH_TYPE_LINE.match(line)
            if not match or match.group(1) not in ("max", "min"):
                raise MeasureError(f"{where}: unknown path type")
            path_type = match.group(1)
        elif "slack (" in line:
            slack = read_slack(line, where)
            if path_type is None:
                raise MeasureError(f"{where}: slack outside a path")
            worst[path_type] = min(slack, worst.get(path_type, math.inf))
            path_type = None

    for path_type, check in (("max", "setup"), ("min", "hold")):
        if path_type not in worst:
            raise MeasureError(f"{path}: no {check} paths")
    return {"setup": worst["max"], "hold": worst["min"]}


# ---------------------------------------------------------------------------
# Parasitic annotation
# ---------------------------------------------------------------------------

def unannotated_nets(path):
    """Check one corner's annotation report and return the number of
    unannotated drivers that drive no net (clock-tree dummy loads). A signal
    net that the extraction missed, wholly or partly, is an error."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing annotation report {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()

    found = {}
    listed = []
    nets = {}
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        match = FOUND_LINE.match(line)
        if match:
            if match.group(2) in found:
                raise MeasureError(f"{where}: repeated count")
            found[match.group(2)] = int(match.group(1))
            continue
        match = LISTED_LINE.match(line)
        if match:
            listed.append(match.group(1))
            continue
        match = DRIVER_LINE.match(line)
        if match:
            if match.group(1) in nets:
                raise MeasureError(f"{where}: driver listed twice")
            nets[match.group(1)] = match.group(2)
            continue
        raise MeasureError(f"{where}: unreadable line")

    if set(found) != {"unannotated", "partially unannotated"}:
        raise MeasureError(f"{path}: no driver counts")
    total = found["unannotated"] + found["partially unannotated"]
    if len(listed) != total or sorted(listed) != sorted(nets):
        raise MeasureError(f"{path}: {total} drivers counted, {len(listed)} listed, {len(nets)} traced to a net")
    signal = sorted(net for net in nets.values() if net != "-")
    if signal:
        raise MeasureError(f"{path}: nets without parasitics: {' '.join(signal)}")
    return len(nets)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(route_metrics, reports, annotations=()):
    """The five figures in print order, every report read before any is given."""
    for path in annotations:
        unannotated_nets(path)
    result = [("route_violations", route_violations(route_metrics))]
    for corner in CORNERS:
        slacks = worst_slacks(reports[corner], corner)
        result.append((f"setup_slack_{corner}_ns", slacks["setup"]))
        result.append((f"hold_slack_{corner}_ns", slacks["hold"]))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Routing and slack figures of the control logic")
    parser.add_argument("--route", required=True, help="metrics file of the detailed routing step")
    parser.add_argument("--slow", required=True, help="timing report at the slow corner")
    parser.add_argument("--fast", required=True, help="timing report at the fast corner")
    parser.add_argument("--annotation", required=True, nargs="+", help="parasitic annotation reports")
    options = parser.parse_args(argv)
    try:
        values = figures(options.route, {"slow": options.slow, "fast": options.fast}, options.annotation)
    except MeasureError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
