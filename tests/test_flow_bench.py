"""Tests of the controller flow bench's report parsing"""

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_corner_report_known_values():
    print("reading the slow corner's report")
    values = flow_bench.parse_corner_report(case("flow_slow.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(17.2953)
    assert values["hold_slack_ns"] == pytest.approx(0.3261)
    assert values["cells"] == 2582
    assert values["antenna_violations"] == 0


def test_negative_slack_keeps_its_sign():
    values = flow_bench.parse_corner_report(case("flow_negative.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(-0.4321)
    assert values["hold_slack_ns"] == pytest.approx(-0.0125)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_is_picked_in_either_order(order):
    print("combining corners in the order", order)
    reports = {"slow": flow_bench.parse_corner_report(case("flow_slow.rpt")),
               "fast": flow_bench.parse_corner_report(case("flow_fast.rpt"))}
    combined = flow_bench.combine_corners({corner: reports[corner] for corner in order})
    assert combined["setup_slack_ns"] == pytest.approx(17.2953)
    assert combined["hold_slack_ns"] == pytest.approx(0.1083)
    assert combined["antenna_violations"] == 2
    assert combined["cells"] == 2582


@pytest.mark.parametrize("swap", [False, True])
def test_negative_corner_sets_both_slacks(swap):
    negative = flow_bench.parse_corner_report(case("flow_negative.rpt"))
    fast = flow_bench.parse_corner_report(case("flow_fast.rpt"))
    corners = {"slow": fast, "fast": negative} if swap else {"slow": negative, "fast": fast}
    combined = flow_bench.combine_corners(corners)
    assert combined["setup_slack_ns"] == pytest.approx(-0.4321)
    assert combined["hold_slack_ns"] == pytest.approx(-0.0125)


def test_missing_corner_fails():
    slow = flow_bench.parse_corner_report(case("flow_slow.rpt"))
    with pytest.raises(flow_bench.BenchError):
        flow_bench.combine_corners({"slow": slow})


@pytest.mark.parametrize("name", ["flow_garbled.rpt", "flow_unconstrained.rpt"])
def test_unreadable_corner_report_fails(name):
    print("reading", name)
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_corner_report(case(name))


def test_incomplete_corner_report_fails():
    lines = case("flow_slow.rpt").splitlines()
    for dropped in range(1, len(lines)):
        text = "\n".join(lines[:dropped] + lines[dropped + 1:])
        with pytest.raises(flow_bench.BenchError):
            flow_bench.parse_corner_report(text)
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_corner_report("")


def test_repeated_value_fails():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_corner_report(case("flow_slow.rpt") + "hold_slack_ns 0.5\n")


def test_route_violations_known_count():
    print("counting the router's violations")
    assert flow_bench.count_route_violations(case("flow_route_drc.rpt"),
                                             case("flow_route.log")) == 3


def test_clean_route_reads_zero_from_its_log():
    assert flow_bench.count_route_violations("", case("flow_route_clean.log")) == 0


def test_route_report_against_log():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.count_route_violations(case("flow_route_drc.rpt"), case("flow_route_clean.log"))
    with pytest.raises(flow_bench.BenchError):
        flow_bench.count_route_violations("", case("flow_route.log"))
    with pytest.raises(flow_bench.BenchError):
        flow_bench.count_route_violations("", "")


def test_failed_command_fails(tmp_path):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.run_logged(["false"], str(tmp_path / "false.log"))


def make_run_folder(root, with_route_reports):
    base = ("ihp-sg13g2", "ns_ctrl", "base")
    reports = root.joinpath("reports", *base)
    logs = root.joinpath("logs", *base)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if with_route_reports:
        shutil.copy(os.path.join(CASES, "flow_route_drc.rpt"), reports / "5_route_drc.rpt")
        shutil.copy(os.path.join(CASES, "flow_route.log"), logs / "5_2_route.log")


def run_main(monkeypatch, folder):
    reports = {"slow": "flow_negative.rpt", "fast": "flow_fast.rpt"}
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(flow_bench, "run_flow", lambda work: None)
    monkeypatch.setattr(flow_bench, "time_corner",
                        lambda work, corner, results:
                        flow_bench.parse_corner_report(case(reports[corner])))
    return flow_bench.main()


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def test_bench_prints_the_figures(tmp_path, monkeypatch, capsys):
    make_run_folder(tmp_path, with_route_reports=True)
    assert run_main(monkeypatch, tmp_path) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["setup_slack_ns"] == pytest.approx(-0.4321)
    assert printed["hold_slack_ns"] == pytest.approx(-0.0125)
    assert printed["violations"] == 5
    assert printed["fast_hold_slack_ns"] == pytest.approx(0.1083)
    assert printed["cells"] == 2582


def test_bench_without_route_report_fails(tmp_path, monkeypatch, capsys):
    make_run_folder(tmp_path, with_route_reports=False)
    assert run_main(monkeypatch, tmp_path) != 0
    printed = figures(capsys.readouterr().out)
    assert "violations" not in printed
    assert "setup_slack_ns" not in printed
