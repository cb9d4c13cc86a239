#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_clock.py  logic clock margins against the flow's constraints
# ------------------------------------------------------------------------------
"""Margins of the logic_clock bench against flow/constraint.sdc."""

# The constraints take the flags at the logic edge after their decision, so
# they assume a lead of that edge over the flags' settling: the ss library's
# at the ss process, and the ff library's, the shortest timed, elsewhere.

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
NAMES = ("clock_edge_ss", "clock_edge_ff", "clock_edge_max", "flags_settle_ss", "flags_settle_ff")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class ClockError(Exception):
    pass


def read_constraints(path):
    text = path.read_text()
    values = {}
    for name in NAMES:
        found = re.findall(rf"(?m)^set\s+{name}\s+{NUMBER}\s*$", text)
        if len(found) != 1:
            raise ClockError(f"{path}: {len(found)} settings of {name}, expected 1")
        values[name] = float(found[0])
    return values


def read_figures(path):
    text = path.read_text()
    figures = {}
    for name in ("clk_logic_delay_ns", "flag_settle_ns"):
        found = re.findall(rf"(?m)^{name} = {NUMBER}\s*$", text)
        if len(found) != 1:
            raise ClockError(f"{path}: {len(found)} lines '{name} = number', expected 1")
        figures[name] = float(found[0])
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    process = os.environ.get("SIGNOFF_PROCESS", "")
    try:
        if not process:
            raise ClockError("SIGNOFF_PROCESS is not set")
        limits = read_constraints(CONSTRAINTS)
        figures = read_figures(folder / "run.log")
    except (ClockError, OSError) as error:
        print(f"logic_clock: error: {error}", file=sys.stderr)
        return 1

    library = "ss" if process == "ss" else "ff"
    edge = figures["clk_logic_delay_ns"]
    lead = edge - figures["flag_settle_ns"]
    timed = limits["clock_edge_" + library] - limits["flags_settle_" + library]
    print(f"process {process}, timed as the {library} library: lead {timed:.4g} ns, "
          f"latest edge {limits['clock_edge_max']:.4g} ns")
    print(f"clk_logic_lead_margin_ns = {lead - timed:.4f}")
    print(f"clk_logic_late_margin_ns = {limits['clock_edge_max'] - edge:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
