# ------------------------------------------------------------------------------
# test_logic_clock.py  logic clock margins against the constraints
# ------------------------------------------------------------------------------

import importlib.util

import pytest

from conftest import CASES, ROOT, figures

spec = importlib.util.spec_from_file_location("logic_clock", ROOT / "scripts" / "logic_clock.py")
logic_clock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_clock)

CONSTRAINTS = CASES / "logic_clock_constraints.sdc"


def run_margins(monkeypatch, capsys, folder, process, log):
    if log is not None:
        (folder / "run.log").write_text(log)
    monkeypatch.setattr(logic_clock, "CONSTRAINTS", CONSTRAINTS)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if process is None:
        monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_PROCESS", process)
    status = logic_clock.main()
    return status, figures(capsys.readouterr().out)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# ss: lead 4.9 - 0.4 = 4.5 against 4.5 - 0.5 = 4.0, latest 7.0 - 4.9
# ff: lead 3.1 - 0.3 = 2.8 against 2.5 - 0.2 = 2.3, latest 7.0 - 3.1
@pytest.mark.parametrize("process, edge, settle, lead, late", [
    ("ss", 4.9, 0.4, 0.5, 2.1),
    ("ff", 3.1, 0.3, 0.5, 3.9),
    ("tt", 3.1, 0.3, 0.5, 3.9),
    ("ss", 3.6, 0.4, -0.8, 3.4),
    ("ff", 7.5, 0.3, 4.9, -0.5),
])
def test_margins_known(monkeypatch, capsys, tmp_path, process, edge, settle, lead, late):
    log = f"Circuit: logic clock\nclk_logic_delay_ns = {edge}\nflag_settle_ns = {settle}\n"
    status, printed = run_margins(monkeypatch, capsys, tmp_path, process, log)
    assert status == 0
    assert printed["clk_logic_lead_margin_ns"] == pytest.approx(lead, abs=1e-4)
    assert printed["clk_logic_late_margin_ns"] == pytest.approx(late, abs=1e-4)


# ------------------------------------------------------------------------------
# Damaged inputs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("log", [
    None,
    "",
    "clk_logic_delay_ns = 3.1\n",
    "clk_logic_delay_ns = 3.1\nflag_settle_ns = fast\n",
    "clk_logic_delay_ns = 3.1\nflag_settle_ns = 0.3\nflag_settle_ns = 0.2\n",
])
def test_damaged_log_fails(monkeypatch, capsys, tmp_path, log):
    status, printed = run_margins(monkeypatch, capsys, tmp_path, "ff", log)
    assert status == 1
    assert "clk_logic_lead_margin_ns" not in printed


def test_missing_process_fails(monkeypatch, capsys, tmp_path):
    log = "clk_logic_delay_ns = 3.1\nflag_settle_ns = 0.3\n"
    status, printed = run_margins(monkeypatch, capsys, tmp_path, None, log)
    assert status == 1
    assert not printed


@pytest.mark.parametrize("damage", ["missing", "twice", "garbled"])
def test_damaged_constraints_fail(tmp_path, damage):
    lines = CONSTRAINTS.read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("set flags_settle_ff"))
    if damage == "missing":
        del lines[index]
    elif damage == "twice":
        lines.append(lines[index])
    else:
        lines[index] = "set flags_settle_ff short"
    path = tmp_path / "constraint.sdc"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(logic_clock.ClockError):
        logic_clock.read_constraints(path)


def test_project_constraints_read():
    values = logic_clock.read_constraints(logic_clock.CONSTRAINTS)
    assert values["clock_edge_ss"] > values["clock_edge_ff"]
    assert values["clock_edge_max"] > values["clock_edge_ss"]
