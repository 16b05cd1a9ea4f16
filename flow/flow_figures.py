#!/usr/bin/env python3
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
CORNER_LINE = re.compile(r"corner (\S+) setup_slack (\S+) hold_slack (\S+)$")

# Violations counted from the flow's metrics, by stage file and key
VIOLATIONS = (
    ("5_2_route.json", "detailedroute__route__drc_errors", "routing DRC"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets", "antenna"),
    ("6_report.json", "finish__timing__drv__max_slew", "slew"),
    ("6_report.json", "finish__timing__drv__max_cap", "capacitance"),
    ("6_report.json", "finish__timing__drv__max_fanout", "fanout"),
)

# The per-corner report and the flow's own worst slack must agree to this much (ns)
AGREEMENT_NS = 0.005


class FigureError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{what} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{what} is {text}, so no path was timed")
    return value


def read_corners(text, corners=CORNERS):
    """Setup and hold slack in ns for each corner of the per-corner report."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise FigureError(f"unreadable line in the corner report: '{line.strip()}'")
        corner, setup, hold = match.groups()
        if corner in found:
            raise FigureError(f"corner {corner} appears twice in the corner report")
        found[corner] = (number(setup, f"setup slack at {corner}"), number(hold, f"hold slack at {corner}"))
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise FigureError(f"corner report has no line for {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


def worst(slacks):
    """Worst setup and hold slack over the corners."""
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def read_json(path):
    if not os.path.isfile(path):
        raise FigureError(f"{path} not found; did the flow finish?")
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise FigureError(f"{path} is not valid JSON ({error})") from None


def metric(metrics, key, path):
    if key not in metrics:
        raise FigureError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{key} in {path} is '{value}', not a number")
    return value


def figures(work, design, platform="sky130hd", variant="base"):
    logs = os.path.join(work, "logs", platform, design, variant)
    reports = os.path.join(work, "reports", platform, design, variant)

    corner_path = os.path.join(reports, "6_corners.rpt")
    if not os.path.isfile(corner_path):
        raise FigureError(f"{corner_path} not found; did the flow finish?")
    with open(corner_path) as handle:
        slacks = read_corners(handle.read())
    setup, hold = worst(slacks)

    # the flow's own worst slack over all corners must match the corner report
    final_path = os.path.join(logs, "6_report.json")
    final = read_json(final_path)
    for key, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        own = metric(final, key, final_path)
        if abs(own - value) > AGREEMENT_NS:
            raise FigureError(f"{key} is {own} ns but the corner report gives {value} ns")

    counts = {}
    cache = {}
    for stage, key, label in VIOLATIONS:
        path = os.path.join(logs, stage)
        if path not in cache:
            cache[path] = read_json(path)
        count = metric(cache[path], key, path)
        if count < 0 or count != int(count):
            raise FigureError(f"{key} in {path} is {count}, not a count")
        counts[label] = int(count)

    return {
        "violations": sum(counts.values()),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "counts": counts,
        "slacks": slacks,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_HOME DESIGN", file=sys.stderr)
        return 2
    try:
        result = figures(*argv)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for corner, (setup, hold) in result["slacks"].items():
        print(f"flow: {corner} corner, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print("flow: " + ", ".join(f"{count} {label}" for label, count in result["counts"].items()))
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
