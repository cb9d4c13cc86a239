#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bias_settle.py  start-up settling time of the bias
# ------------------------------------------------------------------------------

import math
import os
import sys

BAND     = 0.02
MIN_SPAN = 10e-6
COLUMNS  = ("time", "idut", "iref", "tend")
FILENAME = "bias_startup.txt"


class WaveformError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------------------
def read_waveform(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise WaveformError(f"{path} is empty")

    names = lines[0]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise WaveformError(f"{path} has no column {', '.join(missing)}")

    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(f"{path} line {number}: '{field}' is not a number")
            if not math.isfinite(value):
                raise WaveformError(f"{path} line {number}: {name} is {field}")
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise WaveformError(f"{path} holds fewer than two samples")
    return columns


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def settle_time(time, current, reference, ramp_end):
    """Seconds from ramp_end until the current stays within the band, or None
    when the last sample is still outside it."""
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError("time is not increasing")
    if not time[0] <= ramp_end < time[-1]:
        raise WaveformError("the ramp does not end inside the run")
    # A run this short could print a passing number for a bias that never starts.
    if time[-1] - ramp_end < MIN_SPAN:
        raise WaveformError(f"the run ends {(time[-1] - ramp_end) * 1e6:.3g} us after the ramp, "
                            f"less than {MIN_SPAN * 1e6:.3g} us")

    target = reference[-1]
    if target <= 0:
        raise WaveformError(f"the reference current is {target:.3g} A, so the running state was not found")
    tolerance = BAND * target

    def outside(value):
        return abs(value - target) > tolerance

    if outside(current[-1]):
        return None

    last = None
    for index, value in enumerate(current):
        if outside(value):
            last = index
    if last is None:
        return 0.0

    # the band edge on the side of the last excursion, crossed linearly
    edge = target + math.copysign(tolerance, current[last] - target)
    start, stop = current[last], current[last + 1]
    fraction = (edge - start) / (stop - start)
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return max(0.0, crossing - ramp_end)


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------
def figure(columns):
    time = columns["time"]
    ramp_end = columns["tend"][0]
    settle = settle_time(time, columns["idut"], columns["iref"], ramp_end)
    if settle is None:
        span = time[-1] - ramp_end
        print(f"bias current outside the band at the end of the run, "
              f"printed as the {span * 1e6:.3g} us simulated after the ramp", file=sys.stderr)
        return span * 1e6
    return settle * 1e6


def main(argv):
    if len(argv) > 2:
        print("usage: bias_settle.py [WAVEFORM]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), FILENAME)
    try:
        value = figure(read_waveform(path))
    except WaveformError as error:
        print(f"bias_settle: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
