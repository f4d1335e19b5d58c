"""FSM flow report parsers"""

from pathlib import Path

import pytest

from oxwake import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_drc_report_counts_each_violation():
    print("DRC report with two violations, and a clean one")
    assert flow.drc_count(case("flow_drc_two.rpt")) == 2
    assert flow.drc_count("") == 0
    assert flow.drc_count("\n\n") == 0


def test_drc_report_garbled_fails():
    print("DRC report with a violation cut short")
    with pytest.raises(flow.FlowError):
        flow.drc_count(case("flow_drc_garbled.rpt"))
    with pytest.raises(flow.FlowError):
        flow.drc_count("detailed route finished\n")


def test_physical_log_figures():
    print("antenna, unrouted-net and area lines of the physical check")
    log = case("flow_physical.log")
    assert flow.antenna_count(log) == 2
    assert flow.unrouted_count(log) == 1
    assert flow.design_area(log) == (3929.0, 41.0)
    assert flow.die_area(log) == pytest.approx(10614.150625)


def test_physical_log_missing_lines_fail():
    print("physical check log without its figures")
    log = case("flow_physical.log")
    for parse, line in ((flow.antenna_count, "[INFO ANT-0002]"), (flow.unrouted_count, "unrouted_nets"),
                        (flow.design_area, "Design area"), (flow.die_area, "die_area_um2")):
        cut = "\n".join(row for row in log.splitlines() if not row.startswith(line))
        with pytest.raises(flow.FlowError):
            parse(cut)
    with pytest.raises(flow.FlowError):
        flow.antenna_count(log + "[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(flow.FlowError):
        flow.unrouted_count("unrouted_nets = some\n")


def test_timing_log_slacks_keep_their_sign():
    print("worst setup and hold slack of a timing log")
    log = case("flow_timing_slow.log")
    assert flow.worst_slack(log, "max") == pytest.approx(16.9388)
    assert flow.worst_slack(log, "min") == pytest.approx(-0.0412)
    assert flow.cell_count(log) == 326
    assert flow.setup_warnings(log) == []


def test_unconstrained_timing_fails():
    print("timing log of a design that the constraints missed")
    log = case("flow_timing_unconstrained.log")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(log, "max")
    assert len(flow.setup_warnings(log)) == 5
    with pytest.raises(flow.FlowError):
        flow.setup_warnings("worst slack max 1.0\n")
    with pytest.raises(flow.FlowError):
        flow.worst_slack("", "min")


def test_worst_of_both_orders():
    print("worst corner whichever comes first")
    assert flow.worst_of({"slow": 0.82, "fast": 0.23}) == ("fast", 0.23)
    assert flow.worst_of({"fast": 0.23, "slow": 0.82}) == ("fast", 0.23)
    assert flow.worst_of({"slow": -0.5, "fast": 0.1}) == ("slow", -0.5)
    assert flow.worst_of({"fast": 0.1, "slow": -0.5}) == ("slow", -0.5)
    with pytest.raises(flow.FlowError):
        flow.worst_of({})


def test_leakage_from_the_power_table():
    print("total leakage of a report_power table")
    assert flow.leakage_power(case("flow_power_typical.log")) == pytest.approx(1.828743e-9, rel=1e-6)


def test_garbled_power_table_fails():
    print("power table with an unreadable total, and none at all")
    with pytest.raises(flow.FlowError):
        flow.leakage_power(case("flow_power_garbled.log"))
    with pytest.raises(flow.FlowError):
        flow.leakage_power(case("flow_timing_slow.log"))


def test_missing_design_fails(tmp_path, monkeypatch):
    print("bench and leakage without a finished design")
    monkeypatch.setattr(flow, "RESULTS", tmp_path / "results")
    monkeypatch.setattr(flow, "REPORTS", tmp_path / "reports")
    with pytest.raises(flow.FlowError):
        flow.finished_design()
    with pytest.raises(flow.FlowError):
        flow.fsm_leakage_uw(tmp_path / "work")
    monkeypatch.setattr(flow, "FLOW", tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1


def test_tool_failures(tmp_path):
    print("a missing tool, a failing one and a log without the done marker")
    with pytest.raises(flow.FlowError):
        flow.run_tool(str(tmp_path / "no_such_tool"), "puts hello", tmp_path, "missing")
    with pytest.raises(flow.FlowError):
        flow.run_tool("false", "puts hello", tmp_path, "failing")
    with pytest.raises(flow.FlowError):
        flow.run_tool("echo", "puts hello", tmp_path, "unfinished")
