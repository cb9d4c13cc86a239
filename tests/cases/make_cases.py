#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py  writes the synthetic traces under tests/cases
# ------------------------------------------------------------------------------
"""Rewrite the case files with: python3 tests/cases/make_cases.py"""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ------------------------------------------------------------------------------
# agc_step traces
# ------------------------------------------------------------------------------
FIRST_EDGE = 25e-9
PERIOD     = 50e-9
EDGES      = 130
GRID       = 12.5e-9
VDIG       = 1.6

# Edge n is at 25 ns + n x 50 ns. Step 1 (0.5 us) has its cycle k at edge 9 + k,
# step 2 (3.5 us) at edge 69 + k.
STEP_BASE = (9, 69)


def blank_cycles():
    """Per-edge code and flags before any step: code 31 with det_lo high."""
    return [31] * EDGES, [0] * EDGES, [1] * EDGES


def settling(cycles, step, settle, lowering, stale):
    """Fill one step of the per-edge code and flags.

    Cycle 1 carries stale flags. Until cycle settle the output is out of the
    window, and the code moves one step a cycle from cycle 12. From cycle
    settle on the flags read low and the code holds.
    """
    code, high, low = cycles
    base = STEP_BASE[step]
    start = code[base]
    for k in range(1, 61):
        n = base + k
        if k == 1:
            code[n], (high[n], low[n]) = start, stale
        elif k < settle:
            moves = max(0, k - 11)
            code[n] = max(0, start - moves) if lowering else min(31, start + moves)
            high[n], low[n] = (1, 0) if lowering else (0, 1)
        else:
            code[n], high[n], low[n] = code[n - 1], 0, 0


def write_agc(name, cycles, paired=False, end=None):
    code, high, low = cycles
    lines = []
    for j in range(int(round((end or 6.5e-6) / GRID)) + 1):
        t = j * GRID
        n_code = min(max(math.ceil((t - FIRST_EDGE) / PERIOD - 1e-9), 0), EDGES - 1)
        n_flag = min(max(math.ceil(t / PERIOD - 1e-9) - 1, 0), EDGES - 1)
        values = [code[n_code], high[n_flag] * VDIG, low[n_flag] * VDIG]
        if paired:
            words = [f"{number: .8e}" for value in values for number in (t, value)]
        else:
            words = [f"{number: .8e}" for number in [t, *values]]
        lines.append(" ".join(words) + " ")
    (HERE / name).write_text("\n".join(lines) + "\n")


def agc_cases():
    # settles at 14 and 9
    cycles = blank_cycles()
    settling(cycles, 0, 14, True, (0, 1))
    settling(cycles, 1, 9, False, (0, 0))
    write_agc("agc_settle_14_9.txt", cycles)
    write_agc("agc_settle_14_9_paired.txt", cycles, paired=True)
    write_agc("agc_truncated.txt", cycles, end=5.0e-6)

    # worst step first, with 3 changes after its settling point
    cycles = blank_cycles()
    settling(cycles, 0, 20, True, (0, 1))
    for k in (21, 25, 30):
        for n in range(STEP_BASE[0] + k, STEP_BASE[1] + 1):
            cycles[0][n] += 1 if k != 25 else -1
    settling(cycles, 1, 7, False, (0, 0))
    write_agc("agc_worst_first.txt", cycles)

    # worst step second
    cycles = blank_cycles()
    settling(cycles, 0, 7, True, (0, 1))
    settling(cycles, 1, 20, False, (0, 0))
    for k in (21, 25, 30):
        for n in range(STEP_BASE[1] + k, EDGES):
            cycles[0][n] += -1 if k != 25 else 1
    write_agc("agc_worst_second.txt", cycles)

    # stuck at code 0 with det_hi high, then settles at 25
    cycles = blank_cycles()
    settling(cycles, 0, 99, True, (0, 1))
    settling(cycles, 1, 25, False, (1, 0))
    write_agc("agc_stuck_at_0.txt", cycles)

    # settles at 14, then stuck at code 31 with det_lo high
    cycles = blank_cycles()
    settling(cycles, 0, 14, True, (0, 1))
    settling(cycles, 1, 99, False, (0, 0))
    write_agc("agc_stuck_at_31.txt", cycles)

    # settles at 12 then hunts every 4 cycles, then hunts every 2 cycles unsettled
    cycles = blank_cycles()
    settling(cycles, 0, 12, True, (0, 1))
    code, high, low = cycles
    final = code[STEP_BASE[0] + 12]
    for k in range(13, 61):
        code[STEP_BASE[0] + k] = final - 1 if ((k - 13) // 4) % 2 == 0 else final
    for k in range(1, 61):
        n = STEP_BASE[1] + k
        if k == 1:
            code[n], high[n], low[n] = code[n - 1], 0, 0
        else:
            code[n] = 23 if (k // 2) % 2 == 0 else 22
            high[n], low[n] = (1, 0) if code[n] == 23 else (0, 1)
    write_agc("agc_limit_cycle.txt", cycles)

    # both flags dead
    cycles = blank_cycles()
    settling(cycles, 0, 14, True, (0, 1))
    settling(cycles, 1, 9, False, (0, 0))
    cycles = (cycles[0], [0] * EDGES, [0] * EDGES)
    write_agc("agc_flags_dead.txt", cycles)

    # damaged copies
    good = (HERE / "agc_settle_14_9.txt").read_text().splitlines()
    (HERE / "agc_empty.txt").write_text("")
    (HERE / "agc_garbled.txt").write_text("\n".join(good[:200] + [" 2.5e-06 3.1e+01 x.00e+00 0.0"] + good[201:]) + "\n")
    (HERE / "agc_five_columns.txt").write_text("\n".join(line + " 0.0" for line in good) + "\n")
    backwards = good[:]
    backwards[300], backwards[301] = backwards[301], backwards[300]
    (HERE / "agc_backwards.txt").write_text("\n".join(backwards) + "\n")


# ------------------------------------------------------------------------------
# two_tone traces
# ------------------------------------------------------------------------------
F1, F2  = 600e6, 625e6
START   = 20e-9
WINDOW  = 40e-9
STEP    = 50e-12
A1, A2  = 3.0, 0.5
A3      = -4.0


def amplitude(dbm):
    """Per-tone differential peak of a level in dBm (50 ohm)."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def times(end_point):
    count = int(round(WINDOW / STEP)) + (1 if end_point else 0)
    return START + STEP * np.arange(count)


def write_tone(name, t, v, pin_dbm=None, source=None):
    lines = [] if pin_dbm is None else [f"# pin_dbm = {pin_dbm:g}"]
    if source is None:
        lines += [f"{a: .8e} {b: .8e} " for a, b in zip(t, v)]
    else:
        lines += [f"{a: .8e} {b: .8e} {c: .8e} " for a, b, c in zip(t, v, source)]
    (HERE / name).write_text("\n".join(lines) + "\n")


def cubic(pin_dbm, a3, end_point=False):
    """Output of y = A1 x + A2 x^2 + a3 x^3 for two tones x at the pins, and x."""
    t = times(end_point)
    a = amplitude(pin_dbm)
    x = a * np.cos(2 * np.pi * F1 * t + 0.3) + a * np.cos(2 * np.pi * F2 * t + 1.1)
    return t, 0.01 + A1 * x + A2 * x ** 2 + a3 * x ** 3, x


def tones(pin_dbm, fund, im3_low, im3_high):
    """Fundamentals of peak fund, IM3 at 575 and 650 MHz, and an IM5 spur at 550 MHz."""
    t = times(False)
    v = (fund * np.cos(2 * np.pi * F1 * t) + fund * np.cos(2 * np.pi * F2 * t + 0.7)
         + im3_low * np.cos(2 * np.pi * (2 * F1 - F2) * t + 0.2)
         + im3_high * np.cos(2 * np.pi * (2 * F2 - F1) * t + 2.0)
         + 1e-2 * np.cos(2 * np.pi * (3 * F1 - 2 * F2) * t))
    return t, v


def tone_cases():
    for suffix, a3 in (("", A3), ("_double", 2 * A3)):
        for level, pin in (("low", -20), ("high", -10)):
            t, v, x = cubic(pin, a3)
            write_tone(f"tone_cubic{suffix}_{level}.txt", t, v, source=x)
    for level, pin in (("low", -20), ("high", -10)):
        t, v, x = cubic(pin, A3, end_point=True)
        write_tone(f"tone_cubic_end_{level}.txt", t, v, source=x)
        t, v, _ = cubic(pin, A3)
        write_tone(f"tone_cubic_header_{level}.txt", t, v, pin_dbm=pin)

    # fundamental 0.3 V at -20 dBm, IM3 3:1, one side 6 dB above the other
    for name, low_side, high_side in (("tone_low_side", 2e-3, 1e-3), ("tone_high_side", 1e-3, 2e-3)):
        write_tone(f"{name}_low.txt", *tones(-20, 0.3, low_side, high_side), pin_dbm=-20)
        write_tone(f"{name}_high.txt", *tones(-10, 0.3 * 10 ** 0.5, low_side * 10 ** 1.5, high_side * 10 ** 1.5), pin_dbm=-10)

    # IM3 that does not grow with the input
    write_tone("tone_flat_low.txt", *tones(-20, 0.3, 1e-3, 1e-3), pin_dbm=-20)
    write_tone("tone_flat_high.txt", *tones(-10, 0.3 * 10 ** 0.5, 1e-3, 1e-3), pin_dbm=-10)

    # damaged inputs
    good = (HERE / "tone_cubic_low.txt").read_text().splitlines()
    (HERE / "tone_empty.txt").write_text("")
    (HERE / "tone_no_level.txt").write_text("\n".join(line.rsplit(maxsplit=1)[0] for line in good) + "\n")
    (HERE / "tone_garbled.txt").write_text("\n".join(good[:300] + ["3.5e-08 nan-ish 0.0"] + good[301:]) + "\n")
    (HERE / "tone_incoherent.txt").write_text("\n".join(good[:-37]) + "\n")
    uneven = good[:]
    words = uneven[400].split()
    uneven[400] = " ".join([f"{float(words[0]) + 20e-12: .8e}", *words[1:]])
    (HERE / "tone_uneven.txt").write_text("\n".join(uneven) + "\n")
    silent = [" ".join([*line.split()[:2], f"{0.0: .8e}"]) for line in good]
    (HERE / "tone_silent_input.txt").write_text("\n".join(silent) + "\n")


if __name__ == "__main__":
    agc_cases()
    tone_cases()
