#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# two_tone.py  IIP3 from the two-tone output windows
# ------------------------------------------------------------------------------
"""IIP3 of the two_tone benches.

The deck writes two windows into $SIGNOFF_DIR (the current folder when it is
unset), two_tone_low.txt and two_tone_high.txt, one for each input level, with
wrdata and wr_singlescale set. The columns are time, v(outp)-v(outn) and
optionally v(inp)-v(inn):

     2.00000000e-08  1.23400000e-03  4.56700000e-03
     ...

The rows must lie on a uniform time grid and span a whole number of 40 ns
periods (the 25 MHz tone grid). A last row one period after the first is
dropped. The level per tone P_in is taken from --pin-lo or --pin-hi, else from
a first line "# pin_dbm = N", else from the input column as the mean of the
two tones at the pins.

Tones and products are taken by DFT at exactly 600, 625, 575 and 650 MHz.
P_fund is the mean of the two fundamentals in dB, and P_im3 the larger of the
two products, so IIP3 = P_in + (P_fund - P_im3) / 2 is the worse side. Levels
are 10 log10(Vpk^2 / (2 x 50 ohm x 1 mW)) of the differential peak. The IM3
slope between the levels must lie within 2.5 to 3.5 dB/dB, and a slope
outside it is reported with the figures.

Printed figures:

    iip3_dbm   IIP3 at the lower level
    im3_slope  IM3 growth between the levels, dB/dB
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

SLOPE_MIN = 2.5
SLOPE_MAX = 3.5
LEVEL     = re.compile(r"#\s*pin_dbm\s*=\s*(\S+)\s*$")


class ToneError(Exception):
    pass


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------
def read_window(path):
    """Return the level line's value (or None), time, output and input (or None)."""
    path = Path(path)
    if not path.is_file():
        raise ToneError(f"{path}: no such file")

    level, rows = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.lstrip().startswith("#"):
            match = LEVEL.match(line.strip())
            if not match or rows or level is not None:
                raise ToneError(f"{path}:{number}: not a level line: {line.strip()[:60]!r}")
            try:
                level = float(match[1])
            except ValueError:
                raise ToneError(f"{path}:{number}: no number in the level line") from None
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ToneError(f"{path}:{number}: not a line of numbers: {line.strip()[:60]!r}") from None
        if len(values) not in (2, 3) or rows and len(values) != len(rows[0]):
            raise ToneError(f"{path}:{number}: {len(values)} columns, expected time, output and perhaps input")
        rows.append(values)

    if len(rows) < 16:
        raise ToneError(f"{path}: {len(rows)} rows of data, too few for a window")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ToneError(f"{path}: a value is not finite")
    if level is not None and not math.isfinite(level):
        raise ToneError(f"{path}: the level is not finite")
    return level, data[:, 0], data[:, 1], (data[:, 2] if data.shape[1] == 3 else None)


def coherent(path, time, period):
    """Rows of the window: check the grid and the span, and drop a closing row that repeats the first phase."""
    steps = np.diff(time)
    step = steps.mean()
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise ToneError(f"{path}: the time grid is not uniform")

    for count in (len(time) - 1, len(time)):
        periods = round(count * step / period)
        if periods >= 1 and abs(count * step - periods * period) < 0.01 * step:
            return count
    raise ToneError(f"{path}: the window ({len(time) * step * 1e9:.4g} ns) is not a whole number "
                    f"of {period * 1e9:g} ns periods")


def amplitude(time, volts, frequency):
    """Peak amplitude of the component at one frequency."""
    return 2 * abs(np.mean(volts * np.exp(-2j * np.pi * frequency * time)))


def dbm(peak):
    """Level in dBm of a differential peak voltage (50 ohm)."""
    if peak <= 0:
        return -math.inf
    return 10 * math.log10(peak ** 2 / (2 * 50 * 1e-3))


# ------------------------------------------------------------------------------
# Intercept
# ------------------------------------------------------------------------------
def level_figures(path, given, f1, f2, period):
    level, time, volts, source = read_window(path)
    count = coherent(path, time, period)
    time, volts = time[:count], volts[:count]
    if 1 / np.mean(np.diff(time)) < 2 * 1.2 * (2 * f2 - f1):
        raise ToneError(f"{path}: the time grid is too coarse for {(2 * f2 - f1) / 1e6:g} MHz")

    if given is not None:
        pin = given
    elif level is not None:
        pin = level
    elif source is not None:
        tones = [dbm(amplitude(time, source[:count], f)) for f in (f1, f2)]
        if not all(map(math.isfinite, tones)):
            raise ToneError(f"{path}: no input tones in the input column")
        pin = sum(tones) / 2
    else:
        raise ToneError(f"{path}: no level argument, '# pin_dbm = N' line or input column")

    fund = [dbm(amplitude(time, volts, f)) for f in (f1, f2)]
    im3 = [dbm(amplitude(time, volts, f)) for f in (2 * f1 - f2, 2 * f2 - f1)]
    if not all(map(math.isfinite, fund)):
        raise ToneError(f"{path}: no fundamental in the window")
    p_fund = sum(fund) / 2
    p_im3 = max(im3)
    if not math.isfinite(p_im3):
        raise ToneError(f"{path}: no third-order product in the window")
    return {"pin": pin, "fund": fund, "im3": im3, "p_fund": p_fund, "p_im3": p_im3,
            "iip3": pin + (p_fund - p_im3) / 2}


def intercept(low_path, high_path, pin_low, pin_high, f1, f2, period):
    low = level_figures(low_path, pin_low, f1, f2, period)
    high = level_figures(high_path, pin_high, f1, f2, period)
    span = high["pin"] - low["pin"]
    if span < 1:
        raise ToneError(f"the high level ({high['pin']:g} dBm) must be at least 1 dB above the low one ({low['pin']:g} dBm)")
    return low, high, (high["p_im3"] - low["p_im3"]) / span


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def arguments(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    parser = argparse.ArgumentParser(description="IIP3 from the two-tone output windows.")
    parser.add_argument("--low", type=Path, default=folder / "two_tone_low.txt", metavar="FILE")
    parser.add_argument("--high", type=Path, default=folder / "two_tone_high.txt", metavar="FILE")
    parser.add_argument("--pin-lo", type=float, metavar="DBM", help="level per tone of the low file")
    parser.add_argument("--pin-hi", type=float, metavar="DBM", help="level per tone of the high file")
    parser.add_argument("--tones", nargs=2, type=float, default=[600e6, 625e6], metavar="HZ")
    parser.add_argument("--period", type=float, default=40e-9, metavar="SECONDS")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    f1, f2 = sorted(options.tones)
    try:
        for frequency in (f1, f2, 2 * f1 - f2, 2 * f2 - f1):
            cycles = frequency * options.period
            if frequency <= 0 or abs(cycles - round(cycles)) > 1e-6:
                raise ToneError(f"{frequency / 1e6:g} MHz is not on the grid of the {options.period * 1e9:g} ns period")
        low, high, slope = intercept(options.low, options.high, options.pin_lo, options.pin_hi, f1, f2, options.period)
    except ToneError as error:
        print(f"two_tone: error: {error}", file=sys.stderr)
        return 1

    for name, level in (("low", low), ("high", high)):
        print(f"{name} level {level['pin']:.2f} dBm: fundamentals {level['fund'][0]:.2f} {level['fund'][1]:.2f} dBm, "
              f"IM3 {level['im3'][0]:.2f} {level['im3'][1]:.2f} dBm, IIP3 {level['iip3']:.2f} dBm")
    if not SLOPE_MIN <= slope <= SLOPE_MAX:
        print(f"IM3 slope {slope:.2f} dB/dB lies outside {SLOPE_MIN} to {SLOPE_MAX}, so the IIP3 is not a third-order intercept")
    print(f"iip3_dbm = {low['iip3']:.3f}")
    print(f"im3_slope = {slope:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
