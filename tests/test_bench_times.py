"""Tests of the bench cost summary."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bench_times  # noqa: E402


def report(total, iterations, points, seconds):
    return (f"Total iterations = {total}\nTransient iterations = {iterations}\n"
            f"Transient timepoints = {points}\nAccepted timepoints = {points}\n"
            f"Total analysis time (seconds) = {seconds}\n"
            f"Transient iterations for the last time point = 0\n")


def test_cumulative_reports_count_once():
    # two analyses of one circuit: the second report holds the first
    text = "Circuit: * deck\n" + report(210, 200, 100, 1.5) + report(430, 400, 200, 3.0)
    cost, reports = bench_times.log_cost(text)
    assert reports == 2
    assert cost == {"seconds": 3.0, "timepoints": 200.0, "iterations": 400.0}


def test_reset_starts_a_new_circuit():
    # a reset between the analyses: the counts start again and both add
    text = report(430, 400, 200, 3.0) + report(110, 100, 50, 0.5)
    cost, _ = bench_times.log_cost(text)
    assert cost == {"seconds": 3.5, "timepoints": 250.0, "iterations": 500.0}


def test_time_alone_or_no_report_fails():
    with pytest.raises(bench_times.TimesError):
        bench_times.log_cost("Total analysis time (seconds) = 12.5\n")
    with pytest.raises(bench_times.TimesError):
        bench_times.log_cost("Circuit: * deck\nDoing analysis at TEMP = 27\n")
    garbled = report(210, 200, 100, 1.5).replace("Transient timepoints = 100\n", "")
    with pytest.raises(bench_times.TimesError):
        bench_times.log_cost(garbled)
    # a script's own log that ran no ngspice is no cost and no error
    assert bench_times.log_cost("line: corner tt\n") == (
        {"seconds": 0.0, "timepoints": 0.0, "iterations": 0.0}, 0)


def test_run_costs_by_bench_and_fault(tmp_path):
    for part, corner, seconds in (("spec/line", "tt", 100), ("spec/line", "ss_hot", 50),
                                  ("spec/settle", "tt", 3), ("faults/cm_sense", "tt", 7)):
        folder = tmp_path / part / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(report(10, 9, 4, seconds))
    totals = bench_times.run_costs(str(tmp_path))
    assert totals["line"]["runs"] == 2
    assert totals["line"]["seconds"] == 150.0
    assert totals["line"]["timepoints"] == 8.0
    assert totals["settle"]["seconds"] == 3.0
    assert totals["fault cm_sense"]["seconds"] == 7.0


def test_main_reads_runs_and_steps(tmp_path, capsys):
    folder = tmp_path / "signoff" / "notch_stripe" / "spec" / "line" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(report(10, 9, 4, 600))
    (tmp_path / "times").mkdir()
    (tmp_path / "times" / "steps.txt").write_text(
        "build wall 3.0 user 2.0 sys 1.0\nsignoff-notch_stripe wall 900 user 1500 sys 57\n")
    assert bench_times.main(str(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "ngspice analysis: 10.0 CPU-minutes" in out
    # 1560 s of CPU, 600 of them ngspice analysis, over two cores
    assert "CPU 26.0 min, of which 16.0 outside ngspice analysis" in out
    assert "CPU over two cores 13.0 min" in out


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.main(str(tmp_path))
    with pytest.raises(bench_times.TimesError):
        bench_times.run_costs(str(tmp_path / "none"))
    (tmp_path / "steps.txt").write_text("build wall 3.0 user two sys 1.0\n")
    with pytest.raises(bench_times.TimesError):
        bench_times.read_steps(str(tmp_path / "steps.txt"))
    with pytest.raises(bench_times.TimesError):
        bench_times.read_steps(str(tmp_path / "absent.txt"))
