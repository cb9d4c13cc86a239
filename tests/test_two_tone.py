# ------------------------------------------------------------------------------
# test_two_tone.py  synthetic two-tone windows through scripts/two_tone.py
# ------------------------------------------------------------------------------

import math
import shutil

import pytest

from conftest import CASES, figures


def cubic_iip3(pin_dbm, a1, a3):
    """IIP3 by the two-point formula for y = a1 x + a3 x^3, compression included."""
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    fundamental = a1 * amplitude + 9 / 4 * a3 * amplitude ** 3
    product = 3 / 4 * abs(a3) * amplitude ** 3
    return pin_dbm + 10 * math.log10(fundamental ** 2 / product ** 2) / 2


def run_pair(run_script, name, *extra):
    return run_script("two_tone.py", "--low", CASES / f"{name}_low.txt", "--high", CASES / f"{name}_high.txt", *extra)


@pytest.mark.parametrize("name, a3", [
    ("tone_cubic",        -4.0),
    ("tone_cubic_double", -8.0),
    ("tone_cubic_end",    -4.0),
    ("tone_cubic_header", -4.0),
])
def test_cubic(run_script, name, a3):
    done = run_pair(run_script, name)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["iip3_dbm"] == pytest.approx(cubic_iip3(-20, 3.0, a3), abs=2e-3)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_cubic_intercept_point(run_script):
    # a1 = 3 and a3 = -4 put the intercept at a 1 V peak per tone, +10 dBm.
    values = figures(run_pair(run_script, "tone_cubic").stdout)
    assert values["iip3_dbm"] == pytest.approx(10.0, abs=0.02)


@pytest.mark.parametrize("name", ["tone_low_side", "tone_high_side"])
def test_worse_side(run_script, name):
    # Fundamentals at 0.3 V peak and the larger product at 2 mV peak, -20 dBm per tone.
    done = run_pair(run_script, name)
    assert done.returncode == 0, done.stderr
    expected = -20 + (10 * math.log10(0.3 ** 2 / 0.1) - 10 * math.log10(2e-3 ** 2 / 0.1)) / 2
    assert figures(done.stdout)["iip3_dbm"] == pytest.approx(expected, abs=2e-3)


def test_level_argument_overrides(run_script):
    done = run_pair(run_script, "tone_cubic", "--pin-lo", "-17", "--pin-hi", "-7")
    assert figures(done.stdout)["iip3_dbm"] == pytest.approx(cubic_iip3(-20, 3.0, -4.0) + 3, abs=2e-3)


def test_flat_products_report_slope(run_script):
    done = run_pair(run_script, "tone_flat")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["im3_slope"] == pytest.approx(0.0, abs=0.01)
    assert "outside 2.5 to 3.5" in done.stdout
    assert values["iip3_dbm"] == pytest.approx(-20 + (10 * math.log10(0.9) - 10 * math.log10(1e-5)) / 2, abs=2e-3)


def test_run_folder(run_script, tmp_path):
    shutil.copy(CASES / "tone_cubic_low.txt", tmp_path / "two_tone_low.txt")
    shutil.copy(CASES / "tone_cubic_high.txt", tmp_path / "two_tone_high.txt")
    done = run_script("two_tone.py", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["iip3_dbm"] == pytest.approx(cubic_iip3(-20, 3.0, -4.0), abs=2e-3)


@pytest.mark.parametrize("low, reason", [
    ("absent.txt",           "no such file"),
    ("tone_empty.txt",       "too few"),
    ("tone_no_level.txt",    "no level argument"),
    ("tone_silent_input.txt", "no input tones"),
    ("tone_garbled.txt",     "not a line of numbers"),
    ("tone_incoherent.txt",  "whole number"),
    ("tone_uneven.txt",      "not uniform"),
    ("tone_cubic_high.txt",  "must be at least 1 dB above"),
])
def test_bad_windows_fail(run_script, low, reason):
    done = run_script("two_tone.py", "--low", CASES / low, "--high", CASES / "tone_cubic_high.txt")
    assert done.returncode != 0
    assert reason in done.stderr
    assert figures(done.stdout) == {}


def test_missing_high_file_fails(run_script, tmp_path):
    shutil.copy(CASES / "tone_cubic_low.txt", tmp_path / "two_tone_low.txt")
    done = run_script("two_tone.py", folder=tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}


def test_tone_order(run_script):
    done = run_pair(run_script, "tone_low_side", "--tones", "625e6", "600e6")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == figures(run_pair(run_script, "tone_low_side").stdout)


def test_off_grid_tone_fails(run_script):
    done = run_pair(run_script, "tone_cubic", "--tones", "600e6", "610e6")
    assert done.returncode != 0
    assert figures(done.stdout) == {}
