# ------------------------------------------------------------------------------
# test_model_bench.py  parameters, model run and comparison of the model
# ------------------------------------------------------------------------------

import importlib.util
import math
import subprocess
import sys

import pytest

from conftest import ROOT, figures

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

# ------------------------------------------------------------------------------
# Known macro
# ------------------------------------------------------------------------------
# A gain table that the model's equations hold exactly: unequal coarse and
# fine steps, and a tilt of opposite sign at the two band edges.
COARSE    = [-30.0, -17.5, -4.5, 8.0]
FINE      = [-11.0, -9.8, -8.0, -6.0, -4.9, -3.0, -1.2, 0.0]
TILT_LOW  = [0.5, 0.4, 0.3, 0.6]
TILT_HIGH = [-1.2, -1.0, -1.4, -0.8]


def known_gains():
    gains = {}
    for code in range(32):
        coarse, fine = code >> 3, code & 7
        gains[code, 600] = COARSE[coarse] + FINE[fine]
        gains[code, 470] = gains[code, 600] + TILT_LOW[coarse]
        gains[code, 862] = gains[code, 600] + TILT_HIGH[coarse]
    return gains


def table_text(gains, tag="transistor_gain"):
    return "".join(f"{tag} {code} {freq} {value}\n" for (code, freq), value in sorted(gains.items()))


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def test_read_gains_known():
    gains = model_bench.read_gains("Circuit: x\n" + table_text(known_gains()), "transistor_gain")
    assert gains[7, 600] == pytest.approx(-30.0)
    assert gains[31, 862] == pytest.approx(7.2)
    assert len(gains) == 96


@pytest.mark.parametrize("damage", ["missing", "garbled", "twice", "interleaved", "nan", "out_of_range"])
def test_read_gains_damaged(damage):
    lines = table_text(known_gains()).splitlines()
    if damage == "missing":
        del lines[40]
    elif damage == "garbled":
        lines[40] = "transistor_gain 13 600 minus-two"
    elif damage == "twice":
        lines.append(lines[3])
    elif damage == "interleaved":
        lines[40] = "transistor_gain 17 Note: Starting dynamic gmin stepping"
    elif damage == "nan":
        lines[40] = lines[40].rsplit(" ", 1)[0] + " nan"
    else:
        lines.append("transistor_gain 32 600 1.0")
    with pytest.raises(model_bench.ModelError):
        model_bench.read_gains("\n".join(lines), "transistor_gain")


def test_read_figures():
    found = model_bench.read_figures("high_vpk = 0.2\nother = 3\nlow_vpk = 0.115\n", ("high_vpk", "low_vpk"))
    assert found == {"high_vpk": 0.2, "low_vpk": 0.115}
    with pytest.raises(model_bench.ModelError):
        model_bench.read_figures("high_vpk = 0.2\n", ("high_vpk", "low_vpk"))
    with pytest.raises(model_bench.ModelError):
        model_bench.read_figures("high_vpk = 0.2\nlow_vpk = inf\n", ("high_vpk", "low_vpk"))


def test_deck_inlines_project_includes():
    text = model_bench.deck(ROOT / "model" / "gain_table.sp", "/abs/header.spice", "/abs/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* gain_table.sp")
    assert lines[1:3] == [".include /abs/header.spice", ".include /abs/cells.spice"]
    assert any(line.startswith(".subckt rfvga") for line in lines)
    assert not [line for line in lines if line.lower().startswith(".include") and "/abs/" not in line]


def test_deck_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\n.include benches/no_such_file.inc\n.end\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.deck(tmp_path / "deck.sp", "/abs/header.spice", "/abs/cells.spice")


# ------------------------------------------------------------------------------
# Parameters and comparison
# ------------------------------------------------------------------------------
def test_fit_known():
    params = {(name, index): value for name, index, value in model_bench.fit(known_gains(), 0.2, 0.115)}
    for k in range(4):
        assert params["coarse_db", k] == pytest.approx(COARSE[k] + FINE[7])
        assert params["tilt_low_db", k] == pytest.approx(TILT_LOW[k])
        assert params["tilt_high_db", k] == pytest.approx(TILT_HIGH[k])
    for j in range(8):
        assert params["fine_db", j] == pytest.approx(FINE[j] - FINE[7])
    assert params["high_vpk", 0] == 0.2
    assert params["low_vpk", 0] == 0.115
    with pytest.raises(model_bench.ModelError):
        model_bench.fit(known_gains(), -0.2, 0.115)


@pytest.mark.parametrize("order", [0, 1])
def test_compare_picks_worst(order):
    transistor = {(0, 600): 1.0, (1, 600): 2.0}
    errors = [0.3, -0.5] if order == 0 else [-0.5, 0.3]
    model = {key: transistor[key] + error for key, error in zip(sorted(transistor), errors)}
    worst, key = model_bench.compare(transistor, model)
    assert worst == pytest.approx(0.5)
    assert key == sorted(transistor)[errors.index(-0.5)]


def test_compare_different_points():
    with pytest.raises(model_bench.ModelError):
        model_bench.compare({(0, 600): 1.0}, {(1, 600): 1.0})


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------
def write_params(path, params):
    path.write_text("".join(f"{name} {index} {value:.6f}\n" for name, index, value in params))


def test_model_reproduces_known_macro(tmp_path):
    gains = known_gains()
    write_params(tmp_path / "params.txt", model_bench.fit(gains, 0.2, 0.115))
    output = model_bench.run_model(tmp_path, tmp_path / "params.txt")
    model = model_bench.read_gains(output, "model_gain")
    worst, _ = model_bench.compare(gains, model)
    assert worst < 1e-3
    steps = figures(output)
    assert steps["model_step_min_db"] == pytest.approx(1.1, abs=1e-3)
    assert steps["model_step_max_db"] == pytest.approx(2.0, abs=1e-3)


def test_model_band_between_points(tmp_path):
    # The tilt is a parabola in log frequency through the three points, so a
    # linear tilt in log frequency comes back exactly in between.
    params = model_bench.fit(known_gains(), 0.2, 0.115)
    slope = -1.0 / math.log(862 / 470)
    params = [(name, index, slope * math.log(470 / 600) if name == "tilt_low_db" else
               slope * math.log(862 / 600) if name == "tilt_high_db" else value)
              for name, index, value in params]
    write_params(tmp_path / "params.txt", params)
    model_bench.run_model(tmp_path, tmp_path / "params.txt")
    band = {}
    for line in (tmp_path / "band.txt").read_text().splitlines()[1:]:
        code, freq, gain = line.split()
        band[int(code), int(freq)] = float(gain)
    expected = COARSE[3] + FINE[7] + slope * math.log(700 / 600)
    assert band[31, 700000000] == pytest.approx(expected, abs=1e-3)


def test_model_detector_thresholds(tmp_path):
    params = model_bench.fit(known_gains(), 0.2, 0.1)
    write_params(tmp_path / "params.txt", params)
    model_bench.run_model(tmp_path, tmp_path / "params.txt")
    rows = [line.split() for line in (tmp_path / "detector.txt").read_text().splitlines()[1:]]
    high_on = min(float(level) for level, high, low in rows if high == "1")
    low_off = min(float(level) for level, high, low in rows if low == "0")
    # 0.2 V peak is -3.98 dBm and 0.1 V is -10.0 dBm, on the 0.05 dB grid
    assert high_on == pytest.approx(-3.95, abs=0.03)
    assert low_off == pytest.approx(-10.0, abs=0.06)


GOOD = "".join(f"{name} {index} {value}\n" for name, index, value in model_bench.fit(known_gains(), 0.2, 0.1))


@pytest.mark.parametrize("text", ["", "coarse_db zero 1.0\n", "coarse_db 0\n", GOOD + "coarse_db 9 1.0\n",
                                  GOOD + "gain_db 0 1.0\n", GOOD + "fine_db 3 1.0\n",
                                  GOOD.replace("low_vpk 0 0.1\n", "")])
def test_model_rejects_bad_params(tmp_path, text):
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(model_bench.ModelError):
        model_bench.run_model(tmp_path, tmp_path / "params.txt")


def test_model_missing_params(tmp_path):
    with pytest.raises(model_bench.ModelError):
        model_bench.run_model(tmp_path, tmp_path / "none.txt")


def test_bench_needs_signoff_environment(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")],
                          capture_output=True, text=True, cwd=ROOT,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1
    assert "gain_err_max_db" not in done.stdout
