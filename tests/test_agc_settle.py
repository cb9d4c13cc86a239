# ------------------------------------------------------------------------------
# test_agc_settle.py  known traces through scripts/agc_settle.py
# ------------------------------------------------------------------------------

import shutil

import pytest

from conftest import CASES, figures


@pytest.mark.parametrize("case, settle, changes", [
    ("agc_settle_14_9.txt",        14, 0),
    ("agc_settle_14_9_paired.txt", 14, 0),
    ("agc_worst_first.txt",        20, 3),
    ("agc_worst_second.txt",       20, 3),
    ("agc_stuck_at_0.txt",         41, 1),
    ("agc_stuck_at_31.txt",        41, 0),
    ("agc_limit_cycle.txt",        41, 12),
])
def test_known_traces(run_script, case, settle, changes):
    done = run_script("agc_settle.py", CASES / case)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"settle_cycles": settle, "code_changes_after_settle": changes}


def test_stale_first_cycle_is_skipped(run_script):
    # Cycle 1 of the second step reads both flags low from before the step.
    done = run_script("agc_settle.py", CASES / "agc_worst_second.txt")
    assert "step at 3.5 us: settled at cycle 20" in done.stdout


def test_steps_moved(run_script):
    # With the steps given one cycle late, every count drops by one.
    done = run_script("agc_settle.py", CASES / "agc_settle_14_9.txt", "--steps", "0.55e-6", "3.55e-6")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["settle_cycles"] == 13


def test_threshold_argument(run_script):
    done = run_script("agc_settle.py", CASES / "agc_settle_14_9.txt", "--threshold", "1.7")
    assert done.returncode == 0
    assert figures(done.stdout)["settle_cycles"] == 2


def test_run_folder(run_script, tmp_path):
    shutil.copy(CASES / "agc_worst_first.txt", tmp_path / "agc_trace.txt")
    done = run_script("agc_settle.py", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["settle_cycles"] == 20

    done = run_script("agc_settle.py", cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["settle_cycles"] == 20


@pytest.mark.parametrize("case, reason", [
    ("absent.txt",               "no such file"),
    ("agc_empty.txt",            "fewer than two rows"),
    ("agc_garbled.txt",          "not a line of numbers"),
    ("agc_five_columns.txt",     "5 columns"),
    ("agc_backwards.txt",        "time goes backwards"),
    ("agc_truncated.txt",        "the trace holds"),
    ("agc_flags_dead.txt",       "logic level"),
])
def test_bad_traces_fail(run_script, case, reason):
    done = run_script("agc_settle.py", CASES / case)
    assert done.returncode != 0
    assert reason in done.stderr
    assert figures(done.stdout) == {}


def test_missing_run_folder_file_fails(run_script, tmp_path):
    done = run_script("agc_settle.py", folder=tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}
