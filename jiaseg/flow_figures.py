"""Figures of the trim logic's final stage in the OpenROAD flow."""

import json
import math
import os
import sys

ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"
CORNER_SLACK = "6_corner_slack.rpt"  # written by flow/corner_slack.tcl
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_AGREEMENT_NS = 1e-3

# Violation counts of the last routing and of the final report, in the flow's metric names
COUNTED = {
    ROUTE_METRICS: [
        "detailedroute__route__drc_errors",
        "detailedroute__antenna__violating__nets",
    ],
    FINAL_METRICS: [
        "finish__timing__drv__max_slew",
        "finish__timing__drv__max_cap",
        "finish__timing__drv__max_fanout",
    ],
}


class FlowError(RuntimeError):
    """A report or metric of the flow that is missing or cannot be read."""


def read_metrics(path):
    try:
        with open(path) as stream:
            metrics = json.load(stream)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def count(metrics, name, path):
    """A violation count, which must be a whole number of at least zero."""
    if name not in metrics:
        raise FlowError(f"{path}: no metric {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 \
            or value != int(value):
        raise FlowError(f"{path}: {name} is {value!r}, not a count")
    return int(value)


def violations(logs):
    total = 0
    for filename, names in COUNTED.items():
        path = os.path.join(logs, filename)
        metrics = read_metrics(path)
        total += sum(count(metrics, name, path) for name in names)
    return total


def read_corner_slack(path):
    """Worst slack of each corner and check, as {(corner, check): ns}."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    slacks = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"{path}:{number}: cannot read '{line}'")
        try:
            slack = float(fields[2])
        except ValueError:
            raise FlowError(f"{path}:{number}: slack '{fields[2]}' is not a number") from None
        # OpenSTA reports a corner without constrained paths as an infinite slack
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"{path}:{number}: slack {fields[2]} means no path was timed")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"{path}:{number}: {fields[1]} at {fields[0]} given twice")
        slacks[key] = slack
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst_slacks(logs, reports):
    """Worst setup and hold slack over both corners, checked against the final metrics."""
    slacks = read_corner_slack(os.path.join(reports, CORNER_SLACK))
    path = os.path.join(logs, FINAL_METRICS)
    metrics = read_metrics(path)
    worst = {}
    for check in CHECKS:
        worst[check] = min(slacks[(corner, check)] for corner in CORNERS)
        name = f"finish__timing__{check}__ws"
        if name not in metrics:
            raise FlowError(f"{path}: no metric {name}")
        try:
            reported = float(metrics[name])
        except (TypeError, ValueError):
            raise FlowError(f"{path}: {name} is {metrics[name]!r}, not a slack") from None
        if not abs(reported - worst[check]) <= SLACK_AGREEMENT_NS:
            raise FlowError(f"{check} slack {worst[check]:.4f} ns over the corners, but "
                            f"{reported:.4f} ns in {path}")
    return worst


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m jiaseg.flow_figures LOG_DIR REPORT_DIR", file=sys.stderr)
        return 2
    logs, reports = argv
    try:
        total = violations(logs)
        worst = worst_slacks(logs, reports)
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"violations = {total}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
