import os
import shutil

import pytest

from measure import flow_report
from measure.flow_report import FlowReportError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def work_home(tmp_path, corner_case, route_case):
    """A flow work folder that holds the two reports the parser reads."""
    for template, name in ((flow_report.CORNER_REPORT, corner_case), (flow_report.ROUTE_LOG, route_case)):
        if name is None:
            continue
        path = tmp_path / template.format(design=flow_report.DESIGN)
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(CASES, name), path)
    return str(tmp_path)


# corner report

def test_corner_slacks_known_answer():
    slacks, area = flow_report.corner_slacks(case("flow_corner_slack.rpt"))
    assert slacks["slow"] == {"setup": 12.5, "hold": 0.8}
    assert slacks["fast"] == {"setup": 20.1, "hold": 0.2}
    assert area == 1234.5


def test_worst_setup_slow_and_hold_fast(tmp_path):
    result = flow_report.figures(work_home(tmp_path, "flow_corner_slack.rpt", "flow_route_clean.log"))
    assert result["setup_slack_ns"] == 12.5
    assert result["hold_slack_ns"] == 0.2
    assert result["cell_area_um2"] == 1234.5


def test_worst_setup_fast_and_hold_slow(tmp_path):
    result = flow_report.figures(work_home(tmp_path, "flow_corner_slack_swapped.rpt", "flow_route_clean.log"))
    assert result["setup_slack_ns"] == 27.4
    assert result["hold_slack_ns"] == 0.15


def test_negative_slack_keeps_its_sign(tmp_path):
    result = flow_report.figures(work_home(tmp_path, "flow_corner_slack_negative.rpt", "flow_route_clean.log"))
    assert result["setup_slack_ns"] == -1.25
    assert result["hold_slack_ns"] == -0.03


def test_missing_hold_slack_refused():
    with pytest.raises(FlowReportError, match="no hold slack at corner fast"):
        flow_report.corner_slacks(case("flow_corner_slack_missing.rpt"))


def test_garbled_slack_refused():
    with pytest.raises(FlowReportError, match="unreadable line"):
        flow_report.corner_slacks(case("flow_corner_slack_garbled.rpt"))


def test_missing_corner_refused():
    text = case("flow_corner_slack.rpt").split("corner fast")[0] + "design area 1234.50\n"
    with pytest.raises(FlowReportError, match="corner fast"):
        flow_report.corner_slacks(text)


def test_unconstrained_slack_refused():
    text = case("flow_corner_slack.rpt").replace("setup slack 20.1000", "setup slack 1000000000000000019884624838656.0000")
    with pytest.raises(FlowReportError, match="no constrained setup path"):
        flow_report.corner_slacks(text)


def test_missing_area_refused():
    text = case("flow_corner_slack.rpt").replace("design area 1234.50", "")
    with pytest.raises(FlowReportError, match="no design area"):
        flow_report.corner_slacks(text)


# route log

def test_route_counts_last_iteration_and_antennas():
    assert flow_report.route_violations(case("flow_route.log")) == (3, 2)


def test_route_clean():
    assert flow_report.route_violations(case("flow_route_clean.log")) == (0, 0)


def test_route_unfinished_refused():
    with pytest.raises(FlowReportError, match="did not complete"):
        flow_report.route_violations(case("flow_route_unfinished.log"))


def test_route_garbled_refused():
    with pytest.raises(FlowReportError, match="unreadable line"):
        flow_report.route_violations(case("flow_route_garbled.log"))


def test_route_without_antenna_check_refused():
    text = "\n".join(line for line in case("flow_route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(FlowReportError, match="no antenna check"):
        flow_report.route_violations(text)


# whole bench output

def test_main_prints_figures(tmp_path, capsys):
    assert flow_report.main(["flow_report", work_home(tmp_path, "flow_corner_slack.rpt", "flow_route.log")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 5" in lines
    assert "setup_slack_ns = 12.5000" in lines
    assert "hold_slack_ns = 0.2000" in lines
    assert "cell_area_um2 = 1234.50" in lines


def test_main_missing_report_prints_no_figure(tmp_path, capsys):
    assert flow_report.main(["flow_report", work_home(tmp_path, "flow_corner_slack.rpt", None)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "missing report" in captured.err


def test_main_garbled_report_prints_no_figure(tmp_path, capsys):
    assert flow_report.main(["flow_report", work_home(tmp_path, "flow_corner_slack_garbled.rpt", "flow_route.log")]) == 1
    assert " = " not in capsys.readouterr().out
