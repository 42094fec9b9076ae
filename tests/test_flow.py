import json

import pytest

from flow import run
from flow.run import FlowError

REPORT = """\
setup_slack_slow_ns = 5.3481
hold_slack_slow_ns = 4.3376
setup_slack_fast_ns = 5.7385
hold_slack_fast_ns = -0.1250
"""


def flow_folders(tmp_path, report=REPORT, violations=0, setup_ws=5.3481, hold_ws=-0.125):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir(parents=True)
    logs.mkdir()
    (reports / "6_corner_slack.rpt").write_text(report)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    (logs / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": hold_ws}))
    return reports, logs


def test_corner_report_known_answer():
    assert run.corner_slacks(REPORT) == {
        "setup_slack_slow_ns": 5.3481,
        "setup_slack_fast_ns": 5.7385,
        "hold_slack_slow_ns": 4.3376,
        "hold_slack_fast_ns": -0.125,
    }


@pytest.mark.parametrize("report", [
    REPORT.replace("hold_slack_fast_ns = -0.1250\n", ""),
    REPORT + "hold_slack_fast_ns = 1.0\n",
    REPORT.replace("5.3481", "nan"),
    REPORT + "worst slack max 5.35\n",
    "",
])
def test_corner_report_that_cannot_be_read_fails(report):
    with pytest.raises(FlowError):
        run.corner_slacks(report)


def test_figures_from_the_reports(tmp_path):
    result = run.figures(*flow_folders(tmp_path, violations=3))
    assert result["route_violations"] == 3
    assert result["setup_slack_slow_ns"] == 5.3481
    assert result["hold_slack_fast_ns"] == -0.125


@pytest.mark.parametrize("slow, fast", [(5.2, 5.7), (5.7, 5.2)])
def test_worst_corner_is_checked_against_the_flow_either_way(tmp_path, slow, fast):
    report = REPORT.replace("5.3481", str(slow)).replace("5.7385", str(fast))
    assert run.figures(*flow_folders(tmp_path, report=report, setup_ws=5.2))["setup_slack_slow_ns"] == slow
    with pytest.raises(FlowError, match="differs"):
        run.figures(*flow_folders(tmp_path / "other", report=report, setup_ws=5.7))


def test_missing_route_metrics_fail(tmp_path):
    reports, logs = flow_folders(tmp_path)
    (logs / "5_2_route.json").unlink()
    with pytest.raises(FlowError, match="missing"):
        run.figures(reports, logs)


def test_route_metrics_without_the_count_fail(tmp_path):
    reports, logs = flow_folders(tmp_path)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__wirelength": 100}))
    with pytest.raises(FlowError, match="drc_errors"):
        run.figures(reports, logs)


def test_garbled_final_metrics_fail(tmp_path):
    reports, logs = flow_folders(tmp_path)
    (logs / "6_report.json").write_text("{ not json")
    with pytest.raises(FlowError):
        run.figures(reports, logs)


def test_missing_corner_report_fails(tmp_path):
    reports, logs = flow_folders(tmp_path)
    (reports / "6_corner_slack.rpt").unlink()
    with pytest.raises(FlowError, match="missing"):
        run.figures(reports, logs)


def test_flow_without_its_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError, match="FLOW_HOME"):
        run.run_flow(tmp_path / "work")


def test_failing_flow_fails(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\t@echo stage failed; exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    with pytest.raises(FlowError, match="exit 2"):
        run.run_flow(tmp_path / "work")
