# ------------------------------------------------------------------------------
# test_flow_figures.py  known flow reports through scripts/flow_figures.py
# ------------------------------------------------------------------------------

import pytest

from conftest import CASES, figures


def flow_figures(run_script, route, final, slow, fast, *extra):
    return run_script("flow_figures.py",
                      "--route-metrics", CASES / route, "--final-metrics", CASES / final,
                      "--corner", f"slow={CASES / slow}", "--corner", f"fast={CASES / fast}", *extra)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# a: slow is worse for setup, fast for hold (negative); 3 DRC + 2 antenna nets
#    + 1 slew + 4 fanout + 2 hold violations. b: fast is worse for setup, slow
#    for hold, and nothing is violated.
@pytest.mark.parametrize("route, final, slow, fast, expected", [
    ("flow_route_dirty.json", "flow_final_a.json", "flow_sta_slow_a.rpt", "flow_sta_fast_a.rpt",
     {"violations": 12, "setup_slack_ns": 12.3456, "hold_slack_ns": -0.1234}),
    ("flow_route_clean.json", "flow_final_b.json", "flow_sta_slow_b.rpt", "flow_sta_fast_b.rpt",
     {"violations": 0, "setup_slack_ns": 3.21, "hold_slack_ns": 0.3456}),
])
def test_known_reports(run_script, route, final, slow, fast, expected):
    done = flow_figures(run_script, route, final, slow, fast)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == expected


def test_corner_order(run_script):
    done = run_script("flow_figures.py",
                      "--route-metrics", CASES / "flow_route_clean.json",
                      "--final-metrics", CASES / "flow_final_b.json",
                      "--corner", f"fast={CASES / 'flow_sta_fast_b.rpt'}",
                      "--corner", f"slow={CASES / 'flow_sta_slow_b.rpt'}")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"violations": 0, "setup_slack_ns": 3.21, "hold_slack_ns": 0.3456}


def test_flow_worse_than_corners(run_script):
    # The flow's own hold slack is 15.5 ps below the corners' worst.
    done = flow_figures(run_script, "flow_route_clean.json", "flow_final_b_flow_worse.json",
                        "flow_sta_slow_b.rpt", "flow_sta_fast_b.rpt")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["hold_slack_ns"] == 0.3301


def test_corner_lines(run_script):
    done = flow_figures(run_script, "flow_route_dirty.json", "flow_final_a.json",
                        "flow_sta_slow_a.rpt", "flow_sta_fast_a.rpt")
    assert ("corner fast (sky130_fd_sc_hd__ff_n40C_1v95): setup slack 17.8000 ns, hold slack -0.1234 ns"
            in done.stdout)
    assert "routing DRC 3, antenna nets 2, max slew 1, max capacitance 0, max fanout 4" in done.stdout


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
GOOD = ("flow_route_clean.json", "flow_final_b.json", "flow_sta_slow_b.rpt", "flow_sta_fast_b.rpt")


@pytest.mark.parametrize("position, case, reason", [
    (0, "absent.json",                  "no such file"),
    (1, "absent.json",                  "no such file"),
    (2, "absent.rpt",                   "no such file"),
    (3, "absent.rpt",                   "no such file"),
    (0, "flow_route_garbled.json",      "not JSON"),
    (0, "flow_route_no_antenna.json",   "no metric detailedroute__antenna__violating__nets"),
    (0, "flow_route_negative.json",     "not a count"),
    (1, "flow_final_text.json",         "not a finite number"),
    (1, "flow_final_b_disagrees.json",  "differs from the flow's"),
    (2, "flow_sta_garbled.rpt",         "not a number"),
    (2, "flow_sta_truncated.rpt",       "0 lines 'worst slack max'"),
    (2, "flow_sta_named_fast.rpt",      "expected slow"),
])
def test_bad_inputs_fail(run_script, position, case, reason):
    files = list(GOOD)
    files[position] = case
    done = flow_figures(run_script, *files)
    assert done.returncode != 0
    assert reason in done.stderr
    assert figures(done.stdout) == {}


def test_one_corner_fails(run_script):
    done = run_script("flow_figures.py",
                      "--route-metrics", CASES / "flow_route_clean.json",
                      "--final-metrics", CASES / "flow_final_b.json",
                      "--corner", f"slow={CASES / 'flow_sta_slow_b.rpt'}")
    assert done.returncode != 0
    assert "two or more distinct corners" in done.stderr
    assert figures(done.stdout) == {}
