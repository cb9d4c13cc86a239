# ------------------------------------------------------------------------------
# test_agc_ctrl.py  Icarus testbench and lint of the AGC logic
# ------------------------------------------------------------------------------

import subprocess

from conftest import ROOT, figures

SOURCES = [ROOT / "tests" / "agc_ctrl_tb.sv", ROOT / "rtl" / "agc_ctrl.sv"]


def test_icarus_bench(tmp_path):
    image = tmp_path / "agc_ctrl_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    values = figures(done.stdout)
    assert done.returncode == 0, done.stdout
    assert values.get("failures") == 0, done.stdout
    assert values.get("checks", 0) > 10000, done.stdout


def test_verilator_lint():
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "agc_cosim",
                           str(ROOT / "rtl" / "agc_ctrl.sv"), str(ROOT / "rtl" / "agc_cosim.v")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
