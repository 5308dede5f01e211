"""Tests of the controller logic bench: its summary parser, its exit paths and the reset count."""

import os
import stat
import subprocess
import sys

import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

SCRIPT = os.path.join(SCRIPTS, "logic_bench.py")

SUMMARY = """[1072] PASS first line (state 1, read in state 3): codes 100 250 377 512 640 900
[1072]   error: frame line 7: column 2 code 13, expected 12
[168] FAIL LFSR period (3 errors)
failures = 7
unknown_outputs = 2
31 passed, 2 failed
benches/ns_ctrl_tb.sv:641: $finish called at 12799080000 (1ps)
"""


def test_parse_known_answer():
    figures = logic_bench.parse_summary(SUMMARY)
    assert figures == {"failures": 7, "unknown_outputs": 2}


def test_parse_passing_run():
    text = "failures = 0\nunknown_outputs = 0\n33 passed, 0 failed\n"
    assert logic_bench.parse_summary(text) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "",
    "33 passed, 0 failed\n",
    "failures = 0\n33 passed, 0 failed\n",
    "unknown_outputs = 0\n33 passed, 0 failed\n",
    "failures = 0\nunknown_outputs = 0\n",
    "failures = x\nunknown_outputs = 0\n33 passed, 0 failed\n",
    "failures = 0 0\nunknown_outputs = 0\n33 passed, 0 failed\n",
    "failures 0\nunknown_outputs = 0\n33 passed, 0 failed\n",
    "failures = -1\nunknown_outputs = 0\n33 passed, 0 failed\n",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n33 passed, 0 failed\n",
    "failures = 0\nunknown_outputs = 0\n33 passed, 0 failed\n33 passed, 0 failed\n",
    "failures = 0\nunknown_outputs = 0\n0 passed, 0 failed\n",
    "failures = 0\nunknown_outputs = 0\n31 passed, 2 failed\n",
    "failures = 4\nunknown_outputs = 0\n33 passed, 0 failed\n",
], ids=["empty", "no figures", "no unknown_outputs", "no failures", "no cases", "not a number",
        "two numbers", "no equals sign", "negative", "twice", "cases twice", "no case ran",
        "failed cases without failed checks", "failed checks without failed cases"])
def test_parse_garbled_or_missing_summary_fails(text):
    with pytest.raises(BenchError):
        logic_bench.parse_summary(text)


def test_check_status():
    logic_bench.check_status("vvp", 0)
    for status in (1, 2, -11):
        with pytest.raises(BenchError):
            logic_bench.check_status("vvp", status)


def fake_tool(folder, name, output, status):
    path = folder / name
    path.write_text(f"#!/bin/sh\nprintf '{output}'\nexit {status}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


def run_script(tmp_path, plusargs=(), path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    if path is not None:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    print("running logic_bench.py", *plusargs, flush=True)
    result = subprocess.run([sys.executable, SCRIPT, *plusargs], capture_output=True, text=True,
                            env=environment)
    print(result.stdout[-3000:], result.stderr[-2000:])
    return result


def figure_lines(stdout):
    return [line for line in stdout.splitlines() if not line.startswith("logic_bench:")]


def test_vvp_status_fails(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_tool(tools, "iverilog", "", 0)
    fake_tool(tools, "vvp", "failures = 0\\nunknown_outputs = 0\\n33 passed, 0 failed\\n", 1)
    result = run_script(tmp_path, path=tools)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []


def test_compile_error_fails(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_tool(tools, "iverilog", "syntax error\\n", 1)
    fake_tool(tools, "vvp", "failures = 0\\nunknown_outputs = 0\\n33 passed, 0 failed\\n", 0)
    result = run_script(tmp_path, path=tools)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []


def test_missing_summary_fails(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_tool(tools, "iverilog", "", 0)
    fake_tool(tools, "vvp", "[1072] PASS first line\\nfailures = 0\\n", 0)
    result = run_script(tmp_path, path=tools)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []


# The reset checks alone, on the real testbench: every output of both controllers is checked in
# reset and after it, so with no reset pulse 2 x 12 outputs are unknown twice, and each of the
# four reset cases fails its four checks.
def test_reset_checks_pass_after_reset(tmp_path):
    result = run_script(tmp_path, ["+reset_only"])
    assert result.returncode == 0
    assert figure_lines(result.stdout) == ["failures = 0", "unknown_outputs = 0"]
    assert "logic_bench: 4 cases passed and 0 failed" in result.stdout


def test_reset_checks_count_every_unknown_output(tmp_path):
    result = run_script(tmp_path, ["+reset_only", "+no_reset"])
    assert result.returncode == 0
    assert figure_lines(result.stdout) == ["failures = 16", "unknown_outputs = 48"]
    assert "logic_bench: 0 cases passed and 4 failed" in result.stdout
