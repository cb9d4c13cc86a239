#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agc_settle.py  settling and hunting figures of the agc_step bench
# ------------------------------------------------------------------------------
"""Settling figures of the closed AGC loop from the agc_step trace.

The deck writes agc_trace.txt with wrdata into $SIGNOFF_DIR (the current
folder when it is unset). Two column layouts are read, and no header line:

    set wr_singlescale on   time code det_hi det_lo
    default wrdata          time code time det_hi time det_lo

code is the gain code in volts (0 to 31) and is read as the nearest integer.
det_hi and det_lo are logic levels. A flag reads high above the threshold,
which defaults to half of the largest value seen on either flag.

Every signal is read 1 ns before each rising clock edge. A step's cycle k is
the k-th rising edge after the step. The loop is settled at the first cycle at
which both flags read low. Only edges whose comparator decision (the falling
edge half a period earlier) comes after the step count, because an earlier
decision still shows the output from before the step.

Printed figures:

    settle_cycles              worst settling cycle over the steps, 41 when
                               a step is not settled within 40 cycles
    code_changes_after_settle  code changes in the 16 cycles after each
                               settling point (cycles 41 to 56 for a step
                               that did not settle), summed over the steps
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
    """Return time, code, det_hi and det_lo as arrays."""
    data = read_table(path)
    if data.shape[1] == 4:
        time, code, det_hi, det_lo = data.T
    elif data.shape[1] == 6:
        time, code, time_hi, det_hi, time_lo, det_lo = data.T
        if not (np.allclose(time, time_hi, rtol=1e-9, atol=0) and np.allclose(time, time_lo, rtol=1e-9, atol=0)):
            raise TraceError(f"{path}: the time columns differ")
    else:
        raise TraceError(f"{path}: {data.shape[1]} columns, expected 4 (single scale) or 6")

    if np.any(np.diff(time) < 0):
        raise TraceError(f"{path}: time goes backwards")
    return time, code, det_hi, det_lo


def sample(time, values, instants, name):
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise TraceError(f"{name} is needed from {instants[0] * 1e6:.4f} to {instants[-1] * 1e6:.4f} us, "
                         f"the trace holds {time[0] * 1e6:.4f} to {time[-1] * 1e6:.4f} us")
    return np.interp(instants, time, values)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def settle_step(codes, high, low, limit, hold, first):
    """Settling cycle and code changes of one step.

    codes, high and low are read at cycles 1, 2, ... of the step (index 0 is
    cycle 1). Cycles before first are not eligible.
    """
    settled = next((cycle for cycle in range(first, limit + 1)
                    if not high[cycle - 1] and not low[cycle - 1]), None)
    start = settled if settled is not None else limit + 1
    window = codes[start - 1:start + hold]
    changes = int(np.count_nonzero(np.diff(window)))
    return (settled if settled is not None else limit + 1), changes


def measure(trace, steps, first_edge, period, lead, threshold, limit, hold):
    time, code, det_hi, det_lo = trace

    if threshold is None:
        top = max(det_hi.max(), det_lo.max())
        if top < 0.2:
            raise TraceError(f"neither flag reaches a logic level (largest {top:.3g} V)")
        threshold = top / 2

    results = []
    for step in steps:
        count = limit + hold + 1
        first_index = math.floor((step - first_edge) / period + 1e-9) + 1
        edges = first_edge + period * np.arange(max(first_index, 0), max(first_index, 0) + count)
        instants = edges - lead

        codes = sample(time, code, instants, "the trace")
        if np.any(codes < -CODE_SLACK) or np.any(codes > CODE_MAX + CODE_SLACK):
            raise TraceError(f"code reads outside 0 to {CODE_MAX} after the step at {step * 1e6:g} us")
        rounded = np.rint(codes)
        if np.any(np.abs(codes - rounded) > CODE_SLACK):
            bad = int(np.argmax(np.abs(codes - rounded)))
            raise TraceError(f"code reads {codes[bad]:.3f} V at {instants[bad] * 1e6:.4f} us, between two codes")

        high = sample(time, det_hi, instants, "the trace") > threshold
        low = sample(time, det_lo, instants, "the trace") > threshold

        # first cycle whose decision instant lies after the step
        first = 1 + int(np.count_nonzero(edges - period / 2 <= step + 1e-12))
        results.append(settle_step(rounded.astype(int), high, low, limit, hold, first))
    return results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def arguments(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    parser = argparse.ArgumentParser(description="Settling figures of the agc_step trace.")
    parser.add_argument("trace", nargs="?", default=folder / "agc_trace.txt", type=Path)
    parser.add_argument("--steps", nargs="+", type=float, default=[0.5e-6, 3.5e-6], metavar="SECONDS")
    parser.add_argument("--first-edge", type=float, default=25e-9, metavar="SECONDS")
    parser.add_argument("--period", type=float, default=50e-9, metavar="SECONDS")
    parser.add_argument("--lead", type=float, default=1e-9, metavar="SECONDS",
                        help="how long before each rising edge the signals are read")
    parser.add_argument("--threshold", type=float, metavar="VOLTS")
    parser.add_argument("--limit", type=int, default=40, metavar="CYCLES")
    parser.add_argument("--hold", type=int, default=16, metavar="CYCLES")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        if options.period <= 0 or not 0 <= options.lead < options.period / 2:
            raise TraceError("the read instant must lie in the second half of the clock period")
        trace = read_trace(options.trace)
        results = measure(trace, sorted(options.steps), options.first_edge, options.period, options.lead,
                          options.threshold, options.limit, options.hold)
    except TraceError as error:
        print(f"agc_settle: error: {error}", file=sys.stderr)
        return 1

    for step, (cycles, changes) in zip(sorted(options.steps), results):
        if cycles <= options.limit:
            start, state = cycles, f"settled at cycle {cycles}"
        else:
            start, state = options.limit + 1, f"not settled in {options.limit} cycles"
        print(f"step at {step * 1e6:g} us: {state}, code changes in cycles {start} to {start + options.hold - 1}: {changes}")
    print(f"settle_cycles = {max(cycles for cycles, _ in results)}")
    print(f"code_changes_after_settle = {sum(changes for _, changes in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
