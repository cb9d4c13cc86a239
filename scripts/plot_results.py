#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_results.py  README plots from a sign-off run folder
# ------------------------------------------------------------------------------
"""Draw doc/gain_sweep.png and doc/agc_step.png from the run folders of a
signoff run (or signoff sim): the gain_sweep log at tt and the agc_step trace
at tt. Usage: python3 scripts/plot_results.py GAIN_SWEEP_LOG AGC_TRACE"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

GAIN = re.compile(r"^gain_db_c(\d+)\s*=\s*(\S+)\s*$")


def read_gains(path):
    gains = {}
    for line in Path(path).read_text().splitlines():
        match = GAIN.match(line)
        if match:
            gains[int(match.group(1))] = float(match.group(2))
    if sorted(gains) != list(range(32)):
        raise SystemExit(f"{path}: expected gain_db_c0 to gain_db_c31")
    return np.array([gains[code] for code in range(32)])


def plot_gain(gains, out):
    codes = np.arange(32)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(codes, gains, "o-", markersize=3)
    upper.set_ylabel("gain (dB)")
    upper.grid(True, alpha=0.3)
    lower.bar(codes[1:], np.diff(gains), width=0.6)
    lower.axhline(0.8, color="red", linewidth=0.8)
    lower.axhline(2.4, color="red", linewidth=0.8)
    lower.set_ylabel("step (dB)")
    lower.set_xlabel("gain code")
    lower.set_ylim(0, 3)
    lower.grid(True, alpha=0.3)
    figure.suptitle("Gain at 600 MHz, tt, extracted core")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_step(path, out):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 4:
        raise SystemExit(f"{path}: expected time, code, det_hi, det_lo")
    time = data[:, 0] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time, np.round(data[:, 1]), drawstyle="steps-post")
    upper.set_ylabel("gain code")
    upper.set_ylim(-1, 32)
    upper.grid(True, alpha=0.3)
    lower.plot(time, data[:, 2], label="det_hi")
    lower.plot(time, data[:, 3], label="det_lo")
    lower.set_ylabel("flags (V)")
    lower.set_xlabel("time (us)")
    lower.legend(loc="upper right", fontsize=8)
    lower.grid(True, alpha=0.3)
    figure.suptitle("30 dB input step up at 0.5 us and back at 3.5 us, tt")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    plot_gain(read_gains(argv[1]), "doc/gain_sweep.png")
    plot_step(argv[2], "doc/agc_step.png")


if __name__ == "__main__":
    main(sys.argv)
