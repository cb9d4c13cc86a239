#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py  model parameters from block runs, and model check
# ------------------------------------------------------------------------------
"""Model parameters from the gain table and thresholds at one corner:

    coarse_db[k]     gain of code 8k+7 at 600 MHz
    fine_db[j]       gain of code 24+j less that of code 31, at 600 MHz
    tilt_low_db[k]   gain of code 8k+7 at 470 MHz less that at 600 MHz
    tilt_high_db[k]  the same at 862 MHz
    high_vpk         det_hi threshold, differential output peak
    low_vpk          det_lo threshold

gain_err_max_db is the largest |model - transistor| over the 32 codes at 470,
600 and 862 MHz.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT        = Path(__file__).resolve().parent.parent
CODES       = range(32)
FREQUENCIES = (470, 600, 862)
GAIN_LINE   = re.compile(r"^(transistor_gain|model_gain)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def read_gains(text, tag):
    """Gains {(code, freq_mhz): dB} of the lines that start with tag, all 96 of them."""
    gains = {}
    for line in text.splitlines():
        if not line.startswith(tag):
            continue
        match = GAIN_LINE.match(line)
        if not match or match.group(1) != tag:
            raise ModelError(f"unreadable gain line: {line!r}")
        try:
            code, freq, gain = int(match.group(2)), int(match.group(3)), float(match.group(4))
        except ValueError:
            raise ModelError(f"unreadable gain line: {line!r}") from None
        if code not in CODES or freq not in FREQUENCIES or not math.isfinite(gain):
            raise ModelError(f"gain line out of range: {line!r}")
        if (code, freq) in gains:
            raise ModelError(f"gain of code {code} at {freq} MHz given twice")
        gains[code, freq] = gain
    missing = [key for key in ((c, f) for c in CODES for f in FREQUENCIES) if key not in gains]
    if missing:
        raise ModelError(f"{tag}: {len(missing)} of 96 points missing, first code {missing[0][0]} "
                         f"at {missing[0][1]} MHz")
    return gains


def read_figures(text, names):
    """The named 'name = number' figures, each finite and given once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ModelError(f"figure {match.group(1)} given twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"unreadable figure line: {line!r}") from None
            if not math.isfinite(value):
                raise ModelError(f"figure {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"figures missing: {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Parameters and comparison
# ------------------------------------------------------------------------------
def fit(gains, high_vpk, low_vpk):
    """Model parameters as (name, index, value) from the transistor gains."""
    if not (high_vpk > 0 and low_vpk > 0):
        raise ModelError(f"thresholds must be positive: {high_vpk}, {low_vpk}")
    params = []
    for k in range(4):
        top = 8 * k + 7
        params.append(("coarse_db", k, gains[top, 600]))
    for j in range(8):
        params.append(("fine_db", j, gains[24 + j, 600] - gains[31, 600]))
    for k in range(4):
        top = 8 * k + 7
        params.append(("tilt_low_db", k, gains[top, 470] - gains[top, 600]))
        params.append(("tilt_high_db", k, gains[top, 862] - gains[top, 600]))
    params.append(("high_vpk", 0, high_vpk))
    params.append(("low_vpk", 0, low_vpk))
    return params


def compare(transistor, model):
    """Largest |model - transistor| in dB, with its code and frequency."""
    if set(transistor) != set(model):
        raise ModelError("model and transistor tables hold different points")
    worst = max(transistor, key=lambda key: abs(model[key] - transistor[key]))
    return abs(model[worst] - transistor[worst]), worst


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def inline(lines):
    """Project files named by .include from the root, copied in, so that
    ngspice can run in the run folder and leave its own files there."""
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            path = ROOT / match.group(1)
            if not path.is_file():
                raise ModelError(f"included file {match.group(1)} not found")
            out += inline(path.read_text().splitlines())
        else:
            out.append(line)
    return out


def deck(source, header, netlist):
    """The source deck with the header and netlist included after its title."""
    lines = Path(source).read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *inline(lines[1:])]) + "\n"


def start_ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    # ngspice's notes on stderr would land inside the echoed lines
    logs = (open(folder / f"{name}.log", "w"), open(folder / f"{name}.err", "w"))
    process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=logs[0],
                               stderr=logs[1], stdin=subprocess.DEVNULL)
    return process, logs


def finish_ngspice(folder, name, process, logs):
    status = process.wait()
    for log in logs:
        log.close()
    text = (folder / f"{name}.log").read_text()
    errors = (folder / f"{name}.err").read_text()
    if status != 0 or re.search(r"(?m)^\s*Error|Simulation interrupted", text + errors):
        raise ModelError(f"ngspice failed on {name}.sp (status {status}), see {name}.log and {name}.err")
    return text


def run_model(folder, params_path):
    binary = folder / "model_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                                  str(ROOT / "model" / "model_tb.sv"),
                                  str(ROOT / "model" / "rfvga_model.sv")],
                                 capture_output=True, text=True, cwd=folder)
    if compile_run.returncode != 0:
        raise ModelError(f"iverilog failed:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={params_path}",
                          f"+band={folder / 'band.txt'}", f"+detector={folder / 'detector.txt'}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise ModelError("the model run failed, see model.log")
    return run.stdout


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model_bench: {missing.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        # block runs, side by side
        runs = {name: start_ngspice(folder, name, deck(ROOT / source, header, netlist))
                for name, source in (("gain_table", "model/gain_table.sp"),
                                     ("thresholds", "benches/thresholds.sp"))}
        logs = {name: finish_ngspice(folder, name, *run) for name, run in runs.items()}
        transistor = read_gains(logs["gain_table"], "transistor_gain")
        levels = read_figures(logs["thresholds"], ("high_vpk", "low_vpk"))

        # parameters
        params = fit(transistor, levels["high_vpk"], levels["low_vpk"])
        params_path = folder / "params.txt"
        params_path.write_text("".join(f"{name} {index} {value:.6f}\n" for name, index, value in params))

        # model and comparison
        output = run_model(folder, params_path)
        model = read_gains(output, "model_gain")
        steps = read_figures(output, ("model_step_min_db", "model_step_max_db"))
        error, (code, freq) = compare(transistor, model)
    except (ModelError, OSError) as problem:
        print(f"model_bench: {problem}", file=sys.stderr)
        return 1

    print(f"worst point: code {code} at {freq} MHz")
    print(f"gain_err_max_db = {error:.4f}")
    print(f"model_step_min_db = {steps['model_step_min_db']:.4f}")
    print(f"model_step_max_db = {steps['model_step_max_db']:.4f}")
    print(f"high_vpk = {levels['high_vpk']:.5f}")
    print(f"low_vpk = {levels['low_vpk']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
