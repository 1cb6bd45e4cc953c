import shutil
from pathlib import Path

import pytest

from flow import report
from flow.report import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def make_work(root, finish="finish_good.rpt", route="route_good.log", design="tia_wake_seq"):
    reports = root / "reports" / "sky130hd" / design / "base"
    logs = root / "logs" / "sky130hd" / design / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / finish, reports / "6_finish.rpt")
    shutil.copy(CASES / "drc_clean.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / route, logs / "5_2_route.log")
    shutil.copy(CASES / "report_good.log", logs / "6_report.log")
    return root


# good report
def test_setup_slack_from_worst_slack():
    assert report.worst_setup_slack(text("finish_good.rpt")) == pytest.approx(796.47)


def test_hold_slack_is_least_of_both_groups():
    # the asynchronous removal path at slow (0.29) and the clk path at fast (0.11)
    assert report.worst_hold_slack(text("finish_good.rpt")) == pytest.approx(0.11)


def test_section_stops_at_next_heading():
    body = report.section(text("finish_good.rpt"), "report_checks -path_delay min")
    assert sum("slack (MET)" in line for line in body) == 2
    assert not any("report_checks -path_delay max" in line for line in body)


def test_route_violations_after_last_iteration():
    assert report.route_violations(text("route_good.log"), text("drc_clean.rpt")) == 0


def test_area():
    assert report.design_area(text("report_good.log")) == (1498.0, 45.0)


def test_main_prints_every_figure(tmp_path, capsys):
    work = make_work(tmp_path)
    assert report.main([str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "setup_slack_ns = 796.47",
        "hold_slack_ns = 0.11",
        "route_violations = 0",
        "area_um2 = 1498",
        "utilization_pct = 45",
    ]


def test_main_reads_the_named_design(tmp_path, capsys):
    work = make_work(tmp_path, design="tia4_seq")
    assert report.main([str(work), "--design", "tia4_seq"]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "setup_slack_ns = 796.47"
    # tia_wake_seq, the default, has no reports in this run
    assert report.main([str(work)]) == 1


# missing report or section
def test_missing_hold_section():
    with pytest.raises(ReportError, match="report_checks -path_delay min"):
        report.worst_hold_slack(text("finish_missing_hold.rpt"))


def test_missing_hold_section_fails_main(tmp_path, capsys):
    work = make_work(tmp_path, finish="finish_missing_hold.rpt")
    assert report.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_report_fails_main(tmp_path):
    work = make_work(tmp_path)
    (work / "logs" / "sky130hd" / "tia_wake_seq" / "base" / "5_2_route.log").unlink()
    assert report.main([str(work)]) == 1


def test_empty_route_log():
    with pytest.raises(ReportError, match="no violation count"):
        report.route_violations("")


# garbled figures
def test_garbled_hold_slack():
    with pytest.raises(ReportError, match="unparsed slack line"):
        report.worst_hold_slack(text("finish_garbled_hold.rpt"))


def test_garbled_violation_count(tmp_path):
    with pytest.raises(ReportError, match="unparsed violation count"):
        report.route_violations(text("route_garbled.log"))
    work = make_work(tmp_path, route="route_garbled.log")
    assert report.main([str(work)]) == 1

