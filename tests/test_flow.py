import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import run as flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


# slack

def test_slack_reads_setup_and_hold_in_ps():
    assert flow.worst_slack_ps(CASES / "flow_slack_hold.rpt") == (1523.412, 18.905)


def test_corner_slack_is_the_worse_check_in_ns():
    assert flow.corner_slack_ns(CASES / "flow_slack_hold.rpt") == pytest.approx(0.018905)
    assert flow.corner_slack_ns(CASES / "flow_slack_setup.rpt") == pytest.approx(-0.042118)


def test_slack_garbled_fails():
    with pytest.raises(flow.FlowError, match="is not a number"):
        flow.worst_slack_ps(CASES / "flow_slack_garbled.rpt")


def test_slack_without_hold_fails():
    with pytest.raises(flow.FlowError, match="both worst slack"):
        flow.worst_slack_ps(CASES / "flow_slack_max_only.rpt")


def test_slack_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.worst_slack_ps(tmp_path / "slack_slow.rpt")


def test_slack_twice_fails(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text("worst slack max 10\nworst slack min 5\nworst slack min 4\n")
    with pytest.raises(flow.FlowError, match="given twice"):
        flow.worst_slack_ps(report)


def test_slack_not_finite_fails(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text("worst slack max nan\nworst slack min 5\n")
    with pytest.raises(flow.FlowError, match="not a finite number"):
        flow.worst_slack_ps(report)


# routing

def test_route_takes_the_last_count_and_the_last_antenna_check():
    assert flow.route_violations(CASES / "flow_route.log", CASES / "flow_route_drc.rpt") == (3, 2)


def test_clean_route_is_zero():
    assert flow.route_violations(CASES / "flow_route_clean.log", CASES / "flow_route_drc_clean.rpt") == (0, 0)


def test_route_report_that_disagrees_with_the_log_fails():
    with pytest.raises(flow.FlowError, match="lists 0 violations where the route log counts 3"):
        flow.route_violations(CASES / "flow_route.log", CASES / "flow_route_drc_clean.rpt")
    with pytest.raises(flow.FlowError, match="lists 3 violations where the route log counts 0"):
        flow.route_violations(CASES / "flow_route_clean.log", CASES / "flow_route_drc.rpt")


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_violations(CASES / "flow_route_unfinished.log", CASES / "flow_route_drc.rpt")


def test_route_without_antenna_check_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.route_violations(log, CASES / "flow_route_drc_clean.rpt")


def test_route_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.route_violations(CASES / "flow_route_clean.log", tmp_path / "5_route_drc.rpt")


# power

def test_power_reads_the_total_in_watts():
    assert flow.total_power_w(CASES / "flow_power.rpt") == pytest.approx(4.05e-4)


def test_power_row_that_does_not_add_up_fails():
    with pytest.raises(flow.FlowError, match="does not add up"):
        flow.total_power_w(CASES / "flow_power_garbled.rpt")


def test_power_in_another_unit_fails():
    with pytest.raises(flow.FlowError, match="in watts"):
        flow.total_power_w(CASES / "flow_power_milliwatts.rpt")


def test_power_without_total_fails(tmp_path):
    report = tmp_path / "power.rpt"
    text = (CASES / "flow_power.rpt").read_text()
    report.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Total")))
    with pytest.raises(flow.FlowError, match="exactly one Total row"):
        flow.total_power_w(report)


# cells

def test_cells_and_area():
    assert flow.cell_report(CASES / "flow_cells.rpt") == (3118, pytest.approx(412.553))


def test_cells_without_area_fails():
    with pytest.raises(flow.FlowError, match="positive cell count and area"):
        flow.cell_report(CASES / "flow_cells_no_area.rpt")


def test_check_setup_with_a_finding_fails(tmp_path):
    report = tmp_path / "check.rpt"
    report.write_text("Warning: There is 1 unconstrained endpoint.\n  REG_RDATA[0]\n")
    with pytest.raises(flow.FlowError, match="check_setup reports"):
        flow.unconstrained(report)
    report.write_text("")
    flow.unconstrained(report)


# tools

def test_missing_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    with pytest.raises(flow.FlowError, match="no OpenROAD flow"):
        flow.flow_home()


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(flow.FlowError, match="missing tool: openroad"):
        flow.check_tools()


# layout DRC

def test_drc_counts_every_item():
    assert flow.drc_violations(CASES / "flow_drc_two.lyrdb") == 2
    assert flow.drc_violations(CASES / "flow_drc_clean.lyrdb") == 0


def test_drc_truncated_missing_or_foreign_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.drc_violations(CASES / "flow_drc_truncated.lyrdb")
    with pytest.raises(flow.FlowError):
        flow.drc_violations(tmp_path / "missing.lyrdb")
    foreign = tmp_path / "foreign.lyrdb"
    foreign.write_text("<?xml version='1.0'?><report><items><item/></items></report>")
    with pytest.raises(flow.FlowError):
        flow.drc_violations(foreign)
