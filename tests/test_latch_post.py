"""Tests of the latch bench's post-processing with runs whose answers are known."""

import os
import subprocess
import sys

import numpy as np

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import latch_post  # noqa: E402

POST = os.path.join(SCRIPTS, "latch_post.py")

AVDD = 1.32
DVDD = 1.08
TAU = 115e-9
LARGE = 7e-3
SMALL = 1e-3
STOP = latch_post.FIRST_STEP + 4 * latch_post.CASE


def input_at(time):
    """Differential input behind the bench's RC, from its four steps."""
    levels = [-LARGE, LARGE, -LARGE, SMALL, -SMALL]
    value = np.full(time.shape, levels[0])
    for index in range(4):
        start = latch_post.FIRST_STEP + index * latch_post.CASE
        after = time >= start
        value = np.where(after, levels[index + 1] + (value - levels[index + 1])
                         * np.exp(-(time - start).clip(0) / TAU), value)
    return value


def synthetic_run(folder, offset=0.0, dead=None, resolve=5e-9):
    """A latch that decides at each rising edge whether its input exceeds offset.

    Inside a dead band of half-width dead it keeps its state. It writes latch.txt in folder.
    """
    time = np.arange(0, STOP, 0.1e-9)
    phase = (time - latch_post.T0) % latch_post.TCLK
    clk = np.where((phase < latch_post.TCLK / 2) & (time >= latch_post.T0), AVDD, 0.0)
    difference = input_at(time)
    cmp = np.zeros(time.shape)
    state = 0.0
    edges = latch_post.T0 + latch_post.TCLK * np.arange(int(STOP / latch_post.TCLK) + 1)
    for edge in edges:
        value = float(np.interp(edge, time, difference)) - offset
        if dead is None or abs(value) > dead:
            new = DVDD if value > 0 else 0.0
            if new != state:
                ramp = np.clip((time - edge - resolve) / 0.2e-9 + 0.5, 0, 1)
                cmp = np.where(time >= edge, state + (new - state) * ramp, cmp)
                state = new
    outp = 0.9 + difference / 2
    outn = 0.9 - difference / 2
    columns = [time, clk, time, outp, time, outn, time, cmp, time, np.full(time.shape, DVDD)]
    np.savetxt(os.path.join(folder, "latch.txt"), np.column_stack(columns))


def figures(folder):
    result = subprocess.run([sys.executable, POST], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True, check=True)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_ideal_latch_decides_at_the_first_edge_of_the_new_sign(tmp_path):
    synthetic_run(tmp_path)
    values = figures(tmp_path)
    assert values["set_all"] == 1
    for name, _ in latch_post.CASES:
        assert values[f"lost_{name}"] == 0
        assert abs(values[f"resolve_{name}_ns"] - 5.0) < 0.2

    # the first input crosses zero tau ln 2 after its step
    crossing = TAU * np.log(2)
    assert crossing < values["delay_up_large_ns"] * 1e-9 < crossing + latch_post.TCLK + 6e-9


def test_dead_band_costs_clocks(tmp_path):
    synthetic_run(tmp_path, dead=3e-3)
    values = figures(tmp_path)
    assert values["set_up_large"] == 1
    assert values["lost_up_large"] >= 1


def test_no_decision_prints_a_failing_figure(tmp_path):
    synthetic_run(tmp_path, dead=2e-3)
    values = figures(tmp_path)
    assert values["set_up_small"] == 0
    assert values["set_all"] == 0
    assert values["delay_up_small_ns"] == latch_post.NO_DECISION_NS
    assert values["delay_worst_ns"] == latch_post.NO_DECISION_NS


def test_wrong_start_state_is_no_decision(tmp_path):
    synthetic_run(tmp_path, offset=-10e-3)
    values = figures(tmp_path)
    assert values["set_up_large"] == 0
    assert values["set_all"] == 0
