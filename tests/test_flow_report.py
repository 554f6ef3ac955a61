# ----------------------------------------------------------------------------
# test_flow_report.py    Slack and route violations from the flow's reports
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from tools import flow_report
from tools.flow_report import FlowReportError

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------- slack

def test_known_slacks_of_each_corner():
    slacks = flow_report.corner_slacks(CASES / "flow_corners.rpt")
    assert slacks[("slow", "setup")] == pytest.approx(0.2777, abs=1e-6)
    assert slacks[("slow", "hold")] == pytest.approx(0.2687, abs=1e-6)
    assert slacks[("fast", "setup")] == pytest.approx(1.9579, abs=1e-6)
    assert slacks[("fast", "hold")] == pytest.approx(0.1120, abs=1e-6)


def test_worst_is_taken_from_the_slow_corner_for_setup_and_fast_for_hold():
    slacks = flow_report.corner_slacks(CASES / "flow_corners.rpt")
    assert flow_report.worst_slack(slacks, "setup") == pytest.approx(0.2777, abs=1e-6)
    assert flow_report.worst_slack(slacks, "hold") == pytest.approx(0.1120, abs=1e-6)


def test_worst_follows_the_corners_when_they_swap():
    slacks = flow_report.corner_slacks(CASES / "flow_corners_swapped.rpt")
    assert slacks[("fast", "setup")] == pytest.approx(0.2777, abs=1e-6)
    assert slacks[("slow", "hold")] == pytest.approx(0.1120, abs=1e-6)
    assert flow_report.worst_slack(slacks, "setup") == pytest.approx(0.2777, abs=1e-6)
    assert flow_report.worst_slack(slacks, "hold") == pytest.approx(0.1120, abs=1e-6)


def test_negative_slack_is_kept_with_its_sign(tmp_path):
    text = (CASES / "flow_corners.rpt").read_text().replace("0.1120", "-0.0500")
    report = tmp_path / "corners.rpt"
    report.write_text(text)
    slacks = flow_report.corner_slacks(report)
    assert flow_report.worst_slack(slacks, "hold") == pytest.approx(-0.05, abs=1e-6)


def test_garbled_slack_fails():
    with pytest.raises(FlowReportError, match="not a number"):
        flow_report.corner_slacks(CASES / "flow_corners_garbled.rpt")


def test_missing_corner_fails():
    with pytest.raises(FlowReportError, match="no hold slack at the fast corner"):
        flow_report.corner_slacks(CASES / "flow_corners_no_fast_hold.rpt")


def test_missing_and_empty_reports_fail(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        flow_report.corner_slacks(tmp_path / "6_corners.rpt")
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    with pytest.raises(FlowReportError, match="empty"):
        flow_report.corner_slacks(empty)


def test_rows_outside_a_corner_fail(tmp_path):
    report = tmp_path / "corners.rpt"
    report.write_text("logic_clk                               0.1120\n"
                      + (CASES / "flow_corners.rpt").read_text())
    with pytest.raises(FlowReportError, match="unreadable"):
        flow_report.corner_slacks(report)


# ---------------------------------------------------------------- routing

def test_last_count_of_the_router_is_taken(tmp_path):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")
    assert flow_report.route_violations(CASES / "flow_route.log", drc) == 0


def test_violations_left_are_counted():
    assert flow_report.route_violations(CASES / "flow_route_left.log",
                                        CASES / "flow_route_drc_one.rpt") == 1


def test_log_and_drc_report_that_disagree_fail(tmp_path):
    with pytest.raises(FlowReportError, match="lists 1 violations"):
        flow_report.route_violations(CASES / "flow_route.log", CASES / "flow_route_drc_one.rpt")


def test_route_log_without_a_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(FlowReportError, match="no count"):
        flow_report.route_violations(log, CASES / "flow_route_drc_one.rpt")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        flow_report.route_violations(CASES / "flow_route.log", tmp_path / "5_route_drc.rpt")
