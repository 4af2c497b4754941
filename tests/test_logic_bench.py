import shutil
from pathlib import Path

import pytest

from meas import logic_bench
from meas.logic_bench import LogicError, finished, read_count

CASES = Path(__file__).parent / "cases" / "logic"


def text(name):
    return (CASES / name).read_text()


def test_counts_of_known_runs():
    assert read_count(text("bench_fault.log"), "failures") == 13757
    assert read_count(text("reset_unknown.log"), "unknown_outputs") == 4278
    assert read_count(text("reset_clean.log"), "unknown_outputs") == 0


def test_each_run_answers_for_its_own_figure():
    with pytest.raises(LogicError, match="no failures line"):
        read_count(text("reset_clean.log"), "failures")
    with pytest.raises(LogicError, match="no unknown_outputs line"):
        read_count(text("bench_fault.log"), "unknown_outputs")


def test_missing_figure_fails():
    with pytest.raises(LogicError, match="no failures line"):
        read_count(text("bench_missing.log"), "failures")


def test_garbled_figure_fails():
    with pytest.raises(LogicError, match="garbled"):
        read_count(text("bench_garbled.log"), "failures")
    with pytest.raises(LogicError, match="garbled"):
        read_count("failures = \n", "failures")
    with pytest.raises(LogicError, match="garbled"):
        read_count("failures = -1\n", "failures")


def test_repeated_figure_fails():
    with pytest.raises(LogicError, match="2 unknown_outputs lines"):
        read_count(text("reset_repeated.log"), "unknown_outputs")


def test_run_without_finish_fails():
    finished(text("reset_clean.log"))
    with pytest.raises(LogicError, match="finish"):
        finished(text("reset_unfinished.log"))


def copy_project(folder):
    for name in ("rtl", "tests/logic"):
        shutil.copytree(logic_bench.ROOT / name, folder / name)


def run_main(project, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "ROOT", project)
    monkeypatch.setenv("SIGNOFF_DIR", str(project / "run"))
    status = logic_bench.main()
    captured = capsys.readouterr()
    figures = [line for line in captured.out.splitlines() if " = " in line]
    return status, figures, captured.err


def test_the_rtl_passes_both_runs(tmp_path, monkeypatch, capsys):
    copy_project(tmp_path)
    status, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures == ["failures = 0", "unknown_outputs = 0"]


def test_rtl_that_does_not_build_prints_no_figure(tmp_path, monkeypatch, capsys):
    copy_project(tmp_path)
    rtl = tmp_path / "rtl" / "lofilter_ctrl.sv"
    rtl.write_text(rtl.read_text()[:2000])
    status, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == []
    assert "logic_bench: iverilog" in error and "logic_reset: iverilog" in error
