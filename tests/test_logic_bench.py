# ------------------------------------------------------------------------------
# test_logic_bench.py  wrappers of the logic bench and reset test
# ------------------------------------------------------------------------------

import os
import subprocess

from conftest import ROOT, figures


def run_wrapper(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(["bash", str(ROOT / "scripts" / f"{name}.sh")], capture_output=True, text=True,
                          cwd=ROOT, env=environment, timeout=600)


def test_logic_bench(tmp_path):
    done = run_wrapper("logic_bench", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    # The count of failures is sign-off's to judge. Here the wrapper must run
    # and print both figures as whole numbers.
    values = figures(done.stdout)
    assert set(values) >= {"checks", "failures"}, done.stdout
    assert values["checks"] >= 50 and values["failures"] == int(values["failures"]) >= 0, done.stdout
    record = (tmp_path / "logic_step.txt").read_text().splitlines()
    assert record[0].split()[1:] == ["time_s", "in_dbm", "code", "out_dbm", "det_hi", "det_lo"]
    assert len(record) > 1000
    assert all(len(line.split()) == 6 for line in record[1:])


def test_logic_reset(tmp_path):
    done = run_wrapper("logic_reset", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    values = figures(done.stdout)
    assert "unknown_outputs" in values and values["unknown_outputs"] == int(values["unknown_outputs"]) >= 0, \
        done.stdout
    assert (tmp_path / "agc_ctrl_gates.v").is_file()
