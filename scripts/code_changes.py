#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# code_changes.py  gain-code changes in a closed-loop trace
# ------------------------------------------------------------------------------
"""Count the gain-code changes of a closed-loop AGC trace.

The deck writes code_trace.txt with wrdata (wr_singlescale) into $SIGNOFF_DIR,
or the current folder when it is unset. Each line holds the time and the code
in volts (0 to 31), which is read as the nearest integer. Blank lines and lines
starting with # are skipped.

The code is read 1 ns before each rising clock edge, where it is settled. A
change is counted when two successive readings differ, however far apart the
codes are. The readings start at --after and run to the end of the trace, or
only the last --last cycles are counted.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from traces import TraceError, read_table

CODE_MAX   = 31
CODE_SLACK = 0.25


# ------------------------------------------------------------------------------
# Trace
# ------------------------------------------------------------------------------
def read_trace(path):
    """Return time and code as arrays."""
    time, code = read_table(path, columns=2, comments=True).T
    if np.any(np.diff(time) < 0):
        raise TraceError(f"{path}: time goes backwards")
    return time, code


# ------------------------------------------------------------------------------
# Counting
# ------------------------------------------------------------------------------
def read_instants(time, after, last, first_edge, period, lead):
    """Instants 'lead' before each rising edge, from 'after' to the trace end."""
    start = max(after, time[0])
    first = math.ceil((start + lead - first_edge) / period - 1e-9)
    final = math.floor((time[-1] + lead - first_edge) / period + 1e-9)
    instants = first_edge - lead + period * np.arange(first, final + 1)

    needed = 2 if last is None else last + 1
    if len(instants) < needed:
        raise TraceError(f"the trace holds {max(len(instants) - 1, 0)} cycles from {start * 1e6:.4f} to "
                         f"{time[-1] * 1e6:.4f} us, {needed - 1} are needed")
    return instants if last is None else instants[-needed:]


def count_changes(trace, after, last, first_edge, period, lead):
    """Code changes between successive readings, and the readings."""
    time, code = trace
    instants = read_instants(time, after, last, first_edge, period, lead)
    codes = np.interp(instants, time, code)

    if np.any(codes < -CODE_SLACK) or np.any(codes > CODE_MAX + CODE_SLACK):
        bad = int(np.argmax(np.maximum(-codes, codes - CODE_MAX)))
        raise TraceError(f"code reads {codes[bad]:.3f} V at {instants[bad] * 1e6:.4f} us, outside 0 to {CODE_MAX}")
    rounded = np.rint(codes)
    if np.any(np.abs(codes - rounded) > CODE_SLACK):
        bad = int(np.argmax(np.abs(codes - rounded)))
        raise TraceError(f"code reads {codes[bad]:.3f} V at {instants[bad] * 1e6:.4f} us, between two codes")

    changes = int(np.count_nonzero(np.diff(rounded)))
    return changes, instants, rounded.astype(int)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def arguments(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    parser = argparse.ArgumentParser(description="Gain-code changes in a closed-loop trace.")
    parser.add_argument("trace", nargs="?", default=folder / "code_trace.txt", type=Path)
    parser.add_argument("--figure", default="code_changes", help="name of the printed figure")
    parser.add_argument("--after", type=float, default=0.0, metavar="SECONDS",
                        help="first reading at or after this time")
    parser.add_argument("--last", type=int, metavar="CYCLES", help="count only the last CYCLES cycles")
    parser.add_argument("--first-edge", type=float, default=25e-9, metavar="SECONDS")
    parser.add_argument("--period", type=float, default=50e-9, metavar="SECONDS")
    parser.add_argument("--lead", type=float, default=1e-9, metavar="SECONDS",
                        help="how long before each rising edge the code is read")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        if not options.figure.isidentifier():
            raise TraceError(f"{options.figure!r} is not a figure name")
        if options.period <= 0 or not 0 <= options.lead < options.period / 2:
            raise TraceError("the read instant must lie in the second half of the clock period")
        if options.last is not None and options.last < 1:
            raise TraceError("--last must be at least one cycle")
        trace = read_trace(options.trace)
        changes, instants, codes = count_changes(trace, options.after, options.last,
                                                 options.first_edge, options.period, options.lead)
    except TraceError as error:
        print(f"code_changes: error: {error}", file=sys.stderr)
        return 1

    print(f"code read from {instants[0] * 1e6:.4f} to {instants[-1] * 1e6:.4f} us over {len(instants) - 1} cycles, "
          f"from {codes[0]} to {codes[-1]}, between {codes.min()} and {codes.max()}")
    print(f"{options.figure} = {changes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
