# ------------------------------------------------------------------------------
# test_code_changes.py  known traces through scripts/code_changes.py
# ------------------------------------------------------------------------------

import shutil

import pytest

from conftest import CASES, figures


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, last_40, after_reset", [
    ("code_rest_30.txt",      0,  1),
    ("code_hold_31.txt",      0,  0),
    ("code_limit_cycle.txt",  3,  4),
    ("code_early.txt",        0,  3),
    ("code_late.txt",         3,  3),
    ("code_boundary.txt",     1,  2),
    ("code_rise_fall.txt",    2,  2),
    ("code_fall_rise.txt",    2,  2),
    ("code_jump.txt",         1,  1),
    ("code_glitch_hunt.txt", 14, 14),
])
def test_known_traces(run_script, case, last_40, after_reset):
    done = run_script("code_changes.py", CASES / case, "--last", 40)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"code_changes": last_40}

    done = run_script("code_changes.py", CASES / case, "--after", 90e-9)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"code_changes": after_reset}


def test_window_edges(run_script):
    # 40 cycles of a 2.9 us trace are read from 874 ns to 2874 ns.
    done = run_script("code_changes.py", CASES / "code_rest_30.txt", "--last", 40)
    assert "from 0.8740 to 2.8740 us over 40 cycles, from 30 to 30" in done.stdout

    done = run_script("code_changes.py", CASES / "code_rest_30.txt", "--after", 90e-9)
    assert "from 0.1240 to 2.8740 us over 55 cycles, from 31 to 30" in done.stdout


def test_after_moves_the_start(run_script):
    # The first two changes of code_early.txt lie before 500 ns.
    done = run_script("code_changes.py", CASES / "code_early.txt", "--after", 500e-9)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"code_changes": 1}


def test_lead_argument(run_script):
    # Read 0.2 ns before each edge, the changes 0.5 ns after it are still counted once.
    done = run_script("code_changes.py", CASES / "code_limit_cycle.txt", "--lead", 0.2e-9, "--after", 90e-9)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"code_changes": 4}


def test_figure_name(run_script):
    done = run_script("code_changes.py", CASES / "code_late.txt", "--last", 40, "--figure", "code_changes_rssi")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"code_changes_rssi": 3}


def test_run_folder(run_script, tmp_path):
    shutil.copy(CASES / "code_late.txt", tmp_path / "code_trace.txt")
    done = run_script("code_changes.py", "--last", 40, folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"code_changes": 3}

    done = run_script("code_changes.py", "--last", 40, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"code_changes": 3}


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, reason", [
    ("absent.txt",                 "no such file"),
    ("code_empty.txt",             "fewer than two rows"),
    ("code_garbled.txt",           "not a line of numbers"),
    ("code_three_columns.txt",     "3 columns"),
    ("code_not_finite.txt",        "not finite"),
    ("code_backwards.txt",         "time goes backwards"),
    ("code_short.txt",             "40 are needed"),
    ("code_out_of_range.txt",      "outside 0 to 31"),
    ("code_between.txt",           "between two codes"),
])
def test_bad_traces_fail(run_script, case, reason):
    done = run_script("code_changes.py", CASES / case, "--last", 40)
    assert done.returncode != 0
    assert reason in done.stderr
    assert figures(done.stdout) == {}


@pytest.mark.parametrize("options, reason", [
    (["--last", 0],                  "at least one cycle"),
    (["--lead", 30e-9],              "second half"),
    (["--figure", "code changes"],   "not a figure name"),
    (["--after", 2.89e-6],           "are needed"),
])
def test_bad_options_fail(run_script, options, reason):
    done = run_script("code_changes.py", CASES / "code_rest_30.txt", *options)
    assert done.returncode != 0
    assert reason in done.stderr
    assert figures(done.stdout) == {}


def test_missing_run_folder_file_fails(run_script, tmp_path):
    done = run_script("code_changes.py", "--last", 40, folder=tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout) == {}
