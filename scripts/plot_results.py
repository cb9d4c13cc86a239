#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_results.py  datasheet plots from a sign-off run folder
# ------------------------------------------------------------------------------
"""Usage: python3 scripts/plot_results.py SIGNOFF_FOLDER [OUT_FOLDER]

SIGNOFF_FOLDER is build/signoff/rfvga of a whole sign-off run. Every file the
plots need must be there, or the script stops without writing any plot."""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS     = ["tt", "ss_cold", "ff_hot", "ss_hot"]
GAIN        = re.compile(r"^gain_db_c(\d+)\s*=\s*(\S+)\s*$")
TABLE       = re.compile(r"^transistor_gain\s+(\d+)\s+(\d+)\s+(\S+)\s*$")
FIGURE      = re.compile(r"^(\w+) = (\S+)\s*$")
HIGH_DBM    = 10 * math.log10(0.2 ** 2 / 0.1)
LOW_DBM     = 10 * math.log10(0.115 ** 2 / 0.1)
DPI         = 90


def dbm(vpk):
    return 10 * math.log10(vpk ** 2 / 0.1)


def need(path):
    if not path.is_file():
        raise SystemExit(f"plot_results: missing {path}")
    return path


def figures(path):
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE.match, need(path).read_text().splitlines()) if match}


def finish(figure, title, out):
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def read_sweep(path):
    gains = {}
    for line in need(path).read_text().splitlines():
        match = GAIN.match(line)
        if match:
            gains[int(match.group(1))] = float(match.group(2))
    if sorted(gains) != list(range(32)):
        raise SystemExit(f"plot_results: {path} lacks gain_db_c0 to gain_db_c31")
    return np.array([gains[code] for code in range(32)])


def read_table(path):
    table = {}
    for line in need(path).read_text().splitlines():
        match = TABLE.match(line)
        if match:
            table[int(match.group(1)), int(match.group(2))] = float(match.group(3))
    if len(table) != 96:
        raise SystemExit(f"plot_results: {path} holds {len(table)} of 96 gains")
    return table


def read_band(path):
    data = np.loadtxt(need(path), comments="#")
    if data.ndim != 2 or data.shape[1] != 3:
        raise SystemExit(f"plot_results: {path} is not a code, frequency, gain table")
    return data


def read_threshold_rows(path):
    rows = {}
    with open(need(path)) as handle:
        for row in csv.DictReader(handle):
            if row["row"] in ("th_high", "th_low"):
                corner = row["where"].split(",")[0]
                rows.setdefault((row["row"], corner), []).append(float(row["value"]))
    for name in ("th_high", "th_low"):
        for corner in CORNERS:
            if len(rows.get((name, corner), [])) != 2:
                raise SystemExit(f"plot_results: {path} lacks the 3 sigma pair of {name} at {corner}")
    return rows


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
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
    finish(figure, "Gain at 600 MHz, tt, extracted core", out)


def plot_band(band, table, out):
    figure, axes = plt.subplots(figsize=(6, 4))
    for code in (31, 23, 15, 7):
        rows = band[band[:, 0] == code]
        line, = axes.plot(rows[:, 1] / 1e6, rows[:, 2], label=f"code {code}")
        axes.plot([470, 600, 862], [table[code, freq] for freq in (470, 600, 862)], "o",
                  color=line.get_color(), markersize=4)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, "Gain against frequency, tt: model (lines), extracted core (points)", out)


def plot_noise(curves, out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, data in curves.items():
        axes.plot(data[:, 0] / 1e6, data[:, 1], label=corner)
    axes.axhline(10, color="red", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_ylim(0, 12)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, "Noise figure at code 31, 100 ohm source, extracted core (.noise)", out)


def plot_thresholds(rows, nominal, out):
    figure, axes = plt.subplots(figsize=(6, 4.8))
    positions = np.arange(len(CORNERS))
    for name, centre, colour, shift in (("th_high", HIGH_DBM, "C3", -0.1), ("th_low", LOW_DBM, "C0", 0.1)):
        low = np.array([min(rows[name, corner]) for corner in CORNERS]) + centre
        high = np.array([max(rows[name, corner]) for corner in CORNERS]) + centre
        axes.vlines(positions + shift, low, high, color=colour, linewidth=3, alpha=0.5,
                    label=f"{name}, mean -+3 sigma of 30 samples")
        axes.plot(positions + shift, [nominal[name, corner] for corner in CORNERS], "o", color=colour,
                  label=f"{name}, without mismatch (model bench)")
        for bound in (centre - 2.5, centre + 2.5):
            axes.axhline(bound, color=colour, linewidth=0.6, linestyle="--")
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("output level (dBm)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.1), ncol=2)
    finish(figure, "Detector thresholds against corner, extracted core", out)


def plot_step(path, out):
    data = np.loadtxt(need(path))
    if data.ndim != 2 or data.shape[1] < 4:
        raise SystemExit(f"plot_results: {path} is not a time, code, det_hi, det_lo trace")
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
    finish(figure, "30 dB input step up at 0.5 us and back at 3.5 us, tt, transistors and logic", out)


def plot_model_step(path, out):
    data = np.loadtxt(need(path), comments="#")
    if data.ndim != 2 or data.shape[1] != 6:
        raise SystemExit(f"plot_results: {path} is not a time, input, code, output, flags record")
    time = data[:, 0] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(time, data[:, 1], label="input")
    upper.plot(time, data[:, 3], label="output")
    upper.axhspan(LOW_DBM, HIGH_DBM, color="green", alpha=0.15, label="window")
    upper.set_ylabel("level (dBm)")
    upper.grid(True, alpha=0.3)
    upper.legend(loc="lower right", fontsize=8)
    lower.plot(time, data[:, 2], drawstyle="steps-post")
    lower.set_ylabel("gain code")
    lower.set_xlabel("time (us)")
    lower.set_ylim(-1, 32)
    lower.grid(True, alpha=0.3)
    finish(figure, "30 dB step each way, nominal model and agc_ctrl (Icarus)", out)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    run = Path(argv[1]) / "spec"
    out = Path(argv[2] if len(argv) == 3 else "doc")

    # read everything before any plot is written
    sweep = read_sweep(run / "gain_sweep" / "tt" / "run.log")
    band = read_band(run / "model" / "tt" / "band.txt")
    table = read_table(run / "model" / "tt" / "gain_table.log")
    noise = {corner: np.loadtxt(need(run / "noise" / corner / "nf_band.txt")) for corner in CORNERS}
    rows = read_threshold_rows(run / "values.csv")
    nominal = {}
    for corner in CORNERS:
        levels = figures(run / "model" / corner / "command.log")
        nominal["th_high", corner] = dbm(levels["high_vpk"])
        nominal["th_low", corner] = dbm(levels["low_vpk"])
    step = need(run / "agc_step" / "tt" / "agc_trace.txt")
    model_step = need(run / "logic_bench" / "tt" / "logic_step.txt")

    plot_gain(sweep, out / "gain_sweep.png")
    plot_band(band, table, out / "gain_band.png")
    plot_noise(noise, out / "nf_band.png")
    plot_thresholds(rows, nominal, out / "thresholds.png")
    plot_step(step, out / "agc_step.png")
    plot_model_step(model_step, out / "agc_step_model.png")


if __name__ == "__main__":
    main(sys.argv)
