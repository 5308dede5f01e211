"""Tests of the supply bench's post-processing on logs with known codes."""

import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "supply_post.py")


def log_line(codes, state=0):
    return "\n".join(f"ns_ctrl: col {c} code {code} uflow 0 oflow 0 state {state}"
                     for c, code in enumerate(codes))


def run(tmp_path, lines):
    (tmp_path / "run.log").write_text("\n".join(log_line(codes) for codes in lines) + "\n")
    result = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_reference_is_the_third_line(tmp_path):
    # the first line reads two codes low and must not count; plus reads one high, minus even
    first, plus, clean, minus = [62] * 6, [65] * 6, [64] * 6, [64, 64, 64, 65, 65, 65]
    code, figures = run(tmp_path, [first, plus, clean, minus])
    assert code == 0
    assert figures["shift_plus_lsb"] == pytest.approx(1.0)
    assert figures["shift_minus_lsb"] == pytest.approx(0.5)
    assert figures["shift_lsb"] == pytest.approx(0.75)


def test_negative_shift_keeps_its_size(tmp_path):
    code, figures = run(tmp_path, [[64] * 6, [63] * 6, [64] * 6, [63] * 6])
    assert code == 0
    assert figures["shift_plus_lsb"] == pytest.approx(-1.0)
    assert figures["shift_lsb"] == pytest.approx(1.0)


@pytest.mark.parametrize("count", [3, 5])
def test_wrong_number_of_lines_fails(tmp_path, count):
    code, _ = run(tmp_path, [[64] * 6] * count)
    assert code != 0


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
