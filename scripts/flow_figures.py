#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_figures.py  violation and slack figures of the logic flow
# ------------------------------------------------------------------------------
"""Figures of the logic_flow bench from the stock flow's own outputs.

Inputs, as flow/logic_flow.sh passes them:

    --route-metrics  logs/.../5_2_route.json, the detailed router's metrics
    --final-metrics  logs/.../6_report.json, the metrics of the final report
    --corner NAME=FILE, once for each corner: the report of flow/corner_sta.tcl,
                     one OpenSTA session with that corner's Liberty on the
                     flow's 6_final.v and 6_final.spef and the project's SDC

The flow's final report (6_report.json) gives one worst setup and one worst
hold slack over all its corners together. Each corner's worst is read from its
own report, the flow's pair must agree with the worst of the corners within
--tolerance, and the figures are the worst of all of them.

Printed figures:

    violations       sum of detailedroute__route__drc_errors (routing DRC
                     after detailed routing) and
                     detailedroute__antenna__violating__nets from the route
                     metrics, and finish__timing__drv__max_slew, __max_cap,
                     __max_fanout, __setup_violation_count and
                     __hold_violation_count from the final metrics
    setup_slack_ns   worst setup slack (recovery included) over the corners
                     and the flow's finish__timing__setup__ws
    hold_slack_ns    worst hold slack (removal included) over the corners
                     and the flow's finish__timing__hold__ws
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROUTE_COUNTS = {
    "detailedroute__route__drc_errors":       "routing DRC",
    "detailedroute__antenna__violating__nets": "antenna nets",
}
FINAL_COUNTS = {
    "finish__timing__drv__max_slew":                "max slew",
    "finish__timing__drv__max_cap":                 "max capacitance",
    "finish__timing__drv__max_fanout":              "max fanout",
    "finish__timing__drv__setup_violation_count":   "setup",
    "finish__timing__drv__hold_violation_count":    "hold",
}
FINAL_SETUP = "finish__timing__setup__ws"
FINAL_HOLD  = "finish__timing__hold__ws"

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Metrics
# ------------------------------------------------------------------------------
def read_metrics(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: no such file")
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: not JSON ({error})")
    if not isinstance(data, dict):
        raise FlowError(f"{path}: not a JSON object of metrics")
    return data


def value(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path}: no metric {key}")
    number = metrics[key]
    if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
        raise FlowError(f"{path}: metric {key} is {number!r}, not a finite number")
    return float(number)


def count(metrics, key, path):
    number = value(metrics, key, path)
    if number < 0 or number != int(number):
        raise FlowError(f"{path}: metric {key} is {number:g}, not a count")
    return int(number)


# ------------------------------------------------------------------------------
# Per-corner timing reports
# ------------------------------------------------------------------------------
def read_corner(name, path):
    """Worst setup and hold slack (ns) and the Liberty names of one report."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: unreadable ({error})")

    corners = re.findall(r"(?m)^corner (\S+)$", text)
    if corners != [name]:
        raise FlowError(f"{path}: names corner {corners or 'none'}, expected {name}")
    if not re.search(r"(?m)^ time 1ns$", text):
        raise FlowError(f"{path}: no time unit of 1ns")
    libraries = re.findall(r"(?m)^liberty (\S+)$", text)
    if not libraries:
        raise FlowError(f"{path}: no Liberty named")

    slacks = []
    for kind in ("max", "min"):
        found = re.findall(rf"(?m)^worst slack {kind} (\S+)$", text)
        if len(found) != 1:
            raise FlowError(f"{path}: {len(found)} lines 'worst slack {kind}', expected 1")
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise FlowError(f"{path}: worst slack {kind} reads {found[0]!r}, not a number")
        slacks.append(float(found[0]))
    return slacks[0], slacks[1], libraries


def corner_argument(text):
    name, _, path = text.partition("=")
    if not name or not path:
        raise argparse.ArgumentTypeError(f"expected NAME=FILE, got {text!r}")
    return name, Path(path)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def measure(route_path, final_path, corners, tolerance):
    route = read_metrics(route_path)
    final = read_metrics(final_path)
    counts = [(label, count(route, key, route_path)) for key, label in ROUTE_COUNTS.items()]
    counts += [(label, count(final, key, final_path)) for key, label in FINAL_COUNTS.items()]

    names = [name for name, _ in corners]
    if len(corners) < 2 or len(set(names)) != len(names):
        raise FlowError(f"two or more distinct corners are needed, got {names}")
    results = [(name, *read_corner(name, path)) for name, path in corners]
    setup = min(result[1] for result in results)
    hold = min(result[2] for result in results)

    flow_setup = value(final, FINAL_SETUP, final_path)
    flow_hold = value(final, FINAL_HOLD, final_path)
    for label, ours, flows in (("setup", setup, flow_setup), ("hold", hold, flow_hold)):
        if abs(ours - flows) > tolerance:
            raise FlowError(f"worst {label} slack {ours:.4f} ns over the corners differs from the flow's "
                            f"{flows:.4f} ns by more than {tolerance:g} ns")
    return counts, results, min(setup, flow_setup), min(hold, flow_hold), flow_setup, flow_hold


def arguments(argv):
    parser = argparse.ArgumentParser(description="Violation and slack figures of the logic flow.")
    parser.add_argument("--route-metrics", required=True, type=Path, metavar="JSON")
    parser.add_argument("--final-metrics", required=True, type=Path, metavar="JSON")
    parser.add_argument("--corner", required=True, action="append", type=corner_argument,
                        metavar="NAME=FILE", help="per-corner timing report, once for each corner")
    parser.add_argument("--tolerance", type=float, default=0.025, metavar="NS",
                        help="largest difference between the corners' worst slack and the flow's own")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        counts, results, setup, hold, flow_setup, flow_hold = measure(
            options.route_metrics, options.final_metrics, options.corner, options.tolerance)
    except FlowError as error:
        print(f"flow_figures: error: {error}", file=sys.stderr)
        return 1

    for name, corner_setup, corner_hold, libraries in results:
        print(f"corner {name} ({' '.join(libraries)}): setup slack {corner_setup:.4f} ns, "
              f"hold slack {corner_hold:.4f} ns")
    print(f"flow's final report, all corners: setup slack {flow_setup:.4f} ns, hold slack {flow_hold:.4f} ns")
    print("violation counts: " + ", ".join(f"{label} {number}" for label, number in counts))
    print(f"violations = {sum(number for _, number in counts)}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
