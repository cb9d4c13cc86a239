# ------------------------------------------------------------------------------
# test_cosim_smoke.py  d_cosim library in ngspice
# ------------------------------------------------------------------------------

import re
import subprocess

import pytest

from conftest import ROOT

LIBRARY = ROOT / "build" / "cosim" / "agc_cosim.so"


def test_cosim_smoke(tmp_path):
    assert LIBRARY.is_file(), "build the library first with 'make cosim'"
    deck = (ROOT / "benches" / "cosim_smoke.sp").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "cosim_smoke.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "cosim_smoke.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "rror" not in output, output

    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", output)}
    assert values["code_async"] == 31
    assert values["code_reset"] == 31
    assert values["csel_reset"] == 8
    assert values["fsel_reset"] == 127
    # fourth det_hi sample at the edge at 675 ns, then 300 ps of logic delay;
    # 32 samples of det_hi give 26 steps and three coarse holds
    assert values["first_step_ns"] == pytest.approx(675.4, abs=0.2)
    assert values["code_end"] == 5
    assert values["csel_end"] == 1
    assert values["fsel_end"] == 31
