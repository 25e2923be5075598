import os
import shutil

import pytest

from pislew import flow_report

CASES = os.path.join(os.path.dirname(__file__), "cases")


def work_home(tmp_path, finish="flow_finish_slow_worst.rpt", drc="flow_drc_clean.rpt",
              route="flow_route_clean.json"):
    """A flow WORK_HOME holding the three files the reader takes, or fewer where one is None."""
    reports, logs = flow_report.stage_dirs(str(tmp_path))
    os.makedirs(reports)
    os.makedirs(logs)
    for case, folder, name in ((finish, reports, "6_finish.rpt"), (drc, reports, "5_route_drc.rpt"),
                               (route, logs, "5_2_route.json")):
        if case is not None:
            shutil.copy(os.path.join(CASES, case), os.path.join(folder, name))
    return str(tmp_path)


def test_slow_corner_worst_setup_fast_worst_hold(tmp_path):
    figures = flow_report.read_flow(work_home(tmp_path))
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(0.417)
    assert figures["hold_slack_ns"] == pytest.approx(0.129)
    assert figures["corners"]["fast"] == pytest.approx((6.703, 0.129))


def test_fast_corner_worst_setup_slow_worst_hold(tmp_path):
    # sections in the other order, the fast corner listed first
    figures = flow_report.read_flow(work_home(tmp_path, finish="flow_finish_fast_worst.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.213)
    assert figures["hold_slack_ns"] == pytest.approx(0.087)


def test_violations_counted(tmp_path):
    figures = flow_report.read_flow(work_home(tmp_path, drc="flow_drc_two.rpt", route="flow_route_two.json"))
    assert figures["route_violations"] == 2


def test_main_prints_three_figures(tmp_path, capsys):
    assert flow_report.main([work_home(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0", "setup_slack_ns = 0.417", "hold_slack_ns = 0.129"]


@pytest.mark.parametrize("files", [
    {"finish": "flow_finish_garbled.rpt"},
    {"finish": "flow_finish_no_paths.rpt"},
    {"finish": "flow_finish_stock_only.rpt"},
    {"drc": "flow_drc_truncated.rpt", "route": "flow_route_two.json"},
    {"drc": "flow_drc_two.rpt"},
    {"route": "flow_route_two.json"},
    {"route": "flow_finish_slow_worst.rpt"},
    {"finish": None},
    {"drc": None},
    {"route": None},
])
def test_garbled_or_missing_fails(tmp_path, capsys, files):
    build = work_home(tmp_path, **files)
    with pytest.raises(flow_report.ReportError):
        flow_report.read_flow(build)
    assert flow_report.main([build]) == 1
    assert capsys.readouterr().out == ""


def test_empty_build_fails(tmp_path):
    assert flow_report.main([str(tmp_path)]) == 1
