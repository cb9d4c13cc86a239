# ------------------------------------------------------------------------------
# test_bias_settle.py  tests of the bias start-up measure
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "bias_settle.py"
CASES  = ROOT / "tests" / "cases"


def run(name):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / name)],
                          capture_output=True, text=True)


def settle_us(name):
    result = run(name)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("settle_us = ")]
    assert len(lines) == 1, result.stdout
    return float(lines[0].split("=")[1])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Every case ends its ramp at 1 us and samples every 0.1 us up to 12 us.

def test_inside_band_before_ramp_end():
    assert settle_us("bias_settle_early.txt") == 0


def test_rise_after_ramp():
    # 0.5 us time constant from the ramp end, so 0.5 ln 50 us to the lower edge
    assert settle_us("bias_settle_rise.txt") == pytest.approx(0.5 * math.log(50), abs=0.02)


def test_overshoot_after_ramp():
    # starts 50 % high with the same time constant, 0.5 ln 25 us to the upper edge
    assert settle_us("bias_settle_overshoot.txt") == pytest.approx(0.5 * math.log(25), abs=0.02)


# ------------------------------------------------------------------------------
# Excursions after the ramp, in both orders
# ------------------------------------------------------------------------------
# +10 % from 3 to 4 us and -3 % from 6 to 7 us, then swapped. The later
# excursion sets the figure whatever its size, and the crossing is
# interpolated from the 7.0 us sample to the 7.1 us sample.

def test_large_then_small_excursion():
    assert settle_us("bias_settle_large_then_small.txt") == pytest.approx(6.0 + 0.1 / 3, abs=1e-3)


def test_small_then_large_excursion():
    assert settle_us("bias_settle_small_then_large.txt") == pytest.approx(6.08, abs=1e-3)


# ------------------------------------------------------------------------------
# Failing bias
# ------------------------------------------------------------------------------

def test_bias_that_never_starts_fails_the_limit():
    result = run("bias_settle_dead.txt")
    assert result.returncode == 0
    assert settle_us("bias_settle_dead.txt") == pytest.approx(11.0)
    assert "outside the band" in result.stderr


# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "no_such_file.txt",
    "bias_settle_empty.txt",
    "bias_settle_garbled.txt",
    "bias_settle_no_tend.txt",
    "bias_settle_short.txt",
    "bias_settle_dead_reference.txt",
])
def test_unreadable_input_fails(name):
    result = run(name)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
    assert result.stderr.startswith("bias_settle:")

