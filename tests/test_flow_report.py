import shutil
from pathlib import Path

import pytest

from kalora.flow_report import RUN, FlowReportError, figures, main, read_corner_slack, read_route_violations

CASES = Path(__file__).parent / "cases"


def work_folder(root, slack_case, route_case):
    for folder, case, name in (("reports", slack_case, "6_corner_slack.rpt"), ("logs", route_case, "5_2_route.log")):
        target = root / folder / RUN
        target.mkdir(parents=True)
        shutil.copy(CASES / case, target / name)
    return root


def test_known_slack_of_each_corner():
    slack = read_corner_slack(CASES / "flow_slack_slow_worse.rpt")
    assert slack == {("slow", "setup"): 8.0109, ("slow", "hold"): 0.1615,
                     ("fast", "setup"): 9.0879, ("fast", "hold"): 0.0985}


@pytest.mark.parametrize("case", ["flow_slack_slow_worse.rpt", "flow_slack_fast_worse.rpt"])
def test_worst_corner_is_picked_in_either_order(tmp_path, case):
    found = figures(work_folder(tmp_path, case, "flow_route_clean.log"))
    assert found == {"setup_slack_ns": 8.0109, "hold_slack_ns": 0.0985, "route_violations": 0}


def test_negative_slack_stays_negative(tmp_path):
    found = figures(work_folder(tmp_path, "flow_slack_negative.rpt", "flow_route_clean.log"))
    assert found["setup_slack_ns"] == -0.421
    assert found["hold_slack_ns"] == -0.032


def test_last_route_iteration_counts():
    assert read_route_violations(CASES / "flow_route_clean.log") == 0
    assert read_route_violations(CASES / "flow_route_dirty.log") == 3


@pytest.mark.parametrize("case, message", [
    ("flow_slack_no_fast.rpt", "no slack for fast setup, fast hold"),
    ("flow_slack_garbled.rpt", "no slack in"),
    ("flow_slack_unconstrained.rpt", "no slack in"),
    ("flow_slack_missing.rpt", "is missing"),
])
def test_bad_slack_report_fails(case, message):
    with pytest.raises(FlowReportError, match=message):
        read_corner_slack(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("flow_route_unfinished.log", "did not finish"),
    ("flow_route_garbled.log", "unreadable count"),
    ("flow_route_missing.log", "is missing"),
])
def test_bad_route_log_fails(case, message):
    with pytest.raises(FlowReportError, match=message):
        read_route_violations(CASES / case)


def test_command_prints_three_figures(tmp_path, capsys):
    assert main([str(work_folder(tmp_path, "flow_slack_fast_worse.rpt", "flow_route_dirty.log"))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 8.0109", "hold_slack_ns = 0.0985", "route_violations = 3"]


def test_command_fails_without_figures(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
