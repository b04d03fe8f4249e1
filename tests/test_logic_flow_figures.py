import os
import sys

import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import logic_flow_figures as figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
DRC = os.path.join(CASES, "logic_drc_two.rpt")
ROUTE_LOG = os.path.join(CASES, "logic_route_two.log")
SLACK = os.path.join(CASES, "logic_corner_slack.rpt")


def text(path):
    with open(path) as handle:
        return handle.read()


def test_route_counts_take_the_last_iteration():
    # two DRC violations and one antenna net after the last repair, not 7 and 3
    assert figures.route_figures(text(DRC), text(ROUTE_LOG)) == (2, 1)


def test_clean_drc_report_is_empty():
    assert figures.drc_count("") == 0


def test_worst_slack_over_both_corners():
    setup, hold = figures.corner_slack(text(SLACK))
    assert setup == pytest.approx(14.4389)
    assert hold == pytest.approx(-0.042)


def test_main_prints_the_sum(capsys):
    assert figures.main(["--drc", DRC, "--route-log", ROUTE_LOG, "--slack", SLACK]) == 0
    printed = capsys.readouterr().out
    assert "violations = 3\n" in printed
    assert "hold_slack_ns = -0.0420\n" in printed


def test_garbled_drc_report_fails():
    with pytest.raises(figures.FlowReportError):
        figures.drc_count("Short at Metal2 (45.1, 60.5)\n")


def test_report_and_log_must_agree():
    with pytest.raises(figures.FlowReportError):
        figures.route_figures("", text(ROUTE_LOG))


def test_log_without_antenna_check_fails():
    with pytest.raises(figures.FlowReportError):
        figures.route_figures(text(DRC), "[INFO DRT-0199]   Number of violations = 2.\n")


def test_slack_report_missing_a_corner_fails():
    with pytest.raises(figures.FlowReportError):
        figures.corner_slack("slow setup 14.4\nslow hold 0.3\n")


def test_garbled_slack_line_fails():
    with pytest.raises(figures.FlowReportError):
        figures.corner_slack(text(SLACK) + "fast hold 0.1 ns\n")


def test_missing_report_fails(tmp_path):
    missing = str(tmp_path / "6_corner_slack.rpt")
    assert figures.main(["--drc", DRC, "--route-log", ROUTE_LOG, "--slack", missing]) == 1
