import shutil
from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).parent / "cases" / "flow"
REPORTS = ["5_route_drc.rpt", "drt_antennas.log", "5_2_route.json", "6_corner_slack.rpt", "6_report.json"]


def figures(case):
    return run.read_figures(CASES / case, CASES / case)


def test_clean_run():
    result = figures("clean")
    assert result["violations"] == 0
    assert result["slack_ns"] == pytest.approx(0.1356)
    assert result["setup_slow_ns"] == pytest.approx(157.8076)
    assert result["hold_slow_ns"] == pytest.approx(0.2201)
    assert result["setup_fast_ns"] == pytest.approx(159.2884)
    assert result["hold_fast_ns"] == pytest.approx(0.1356)


def test_routing_and_antenna_violations_add():
    result = figures("violations")
    assert result["drc_violations"] == 3
    assert result["antenna_nets"] == 2
    assert result["violations"] == 5


@pytest.mark.parametrize("case, worst_corner, other_corner",
                         [("slow_hold_worst", "slow", "fast"), ("fast_hold_worst", "fast", "slow")])
def test_negative_slack_is_the_worst_in_either_order(case, worst_corner, other_corner):
    result = figures(case)
    assert result["slack_ns"] == pytest.approx(-0.082)
    assert result[f"hold_{worst_corner}_ns"] == pytest.approx(-0.082)
    assert result[f"hold_{other_corner}_ns"] == pytest.approx(-0.031)
    assert result["setup_slow_ns"] == pytest.approx(12.5)
    assert result["setup_fast_ns"] == pytest.approx(14.1)


@pytest.mark.parametrize("report", REPORTS)
def test_missing_report_fails(tmp_path, report):
    shutil.copytree(CASES / "clean", tmp_path, dirs_exist_ok=True)
    (tmp_path / report).unlink()
    with pytest.raises(run.ReportError):
        run.read_figures(tmp_path, tmp_path)


@pytest.mark.parametrize("case", ["garbled_slack", "garbled_drc", "garbled_metrics", "drc_count_differs",
                                  "slack_differs"])
def test_garbled_or_inconsistent_reports_fail(case):
    with pytest.raises(run.ReportError):
        figures(case)


def test_no_figure_printed_without_reports(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run, "WORK", tmp_path)
    monkeypatch.setattr(run, "run_flow", lambda: 60.0)
    assert run.main() == 1
    assert capsys.readouterr().out == ""
