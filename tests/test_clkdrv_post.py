"""Tests of the latch clock driver bench's post-processing with runs whose answers are known."""

import os
import subprocess
import sys

import numpy as np

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import clkdrv_post  # noqa: E402

POST = os.path.join(SCRIPTS, "clkdrv_post.py")

AVDD = 1.32
DVDD = 1.08
STEP = 10e-12
STOP = 3.0e-6
T0, TCLK = clkdrv_post.T0, clkdrv_post.TCLK

# clock pulses of the deck: 20 running edges, then the held highs from 1.3 us and 2.5 us
CLOCK = [(T0 + k * TCLK, T0 + k * TCLK + TCLK / 2) for k in range(20)] + [(1.3e-6, 2.1e-6),
                                                                          (2.5e-6, 2.9e-6)]


def trapezoids(time, pulses, high, rise, fall, low=0.0):
    """Pulses from low to high whose linear edges take rise and fall, centred on each time."""
    value = np.full(time.shape, low)
    for start, stop, *level in pulses:
        top = level[0] if level else high
        up = np.clip((time - start) / rise + 0.5, 0, 1)
        down = np.clip((stop - time) / fall + 0.5, 0, 1)
        value = np.maximum(value, low + (top - low) * np.minimum(up, down))
    return value


def gated_pulses(edges=range(5, 13), delay=0.35e-9, stretch=50e-12, changes=None):
    """Driver pulses on the given running edges and on the held high at 2.5 us."""
    changes = changes or {}
    pulses = []
    for edge in edges:
        start, stop = CLOCK[edge]
        pulses.append((start + delay, stop + delay + stretch + changes.get(edge, 0.0)))
    start, stop = CLOCK[-1]
    pulses.append((start + delay, stop + delay + stretch))
    return pulses


def synthetic_run(folder, lclk=None, enable=None, extra=None):
    """Write clkdrv.txt with a driver that gates the clock as the deck expects.

    The gated clock rises in 60 ps and falls in 100 ps (10 to 90 percent: 48 and 80 ps), the
    kit inverters' clock in 100 and 150 ps, 0.2 ns after the clock.
    """
    time = np.arange(0, STOP, STEP)
    clk = trapezoids(time, CLOCK, DVDD, 1e-9, 1e-9)
    lclk_pulses = gated_pulses() if lclk is None else lclk
    gated = trapezoids(time, lclk_pulses + (extra or []), AVDD, 60e-12, 100e-12)
    kit = trapezoids(time, [(a + 0.2e-9, b + 0.2e-9) for a, b in CLOCK], AVDD, 100e-12, 150e-12)
    lag = 0.5e-9
    enable_on = enable or [(CLOCK[4][1] + lag, CLOCK[12][1] + lag),
                           (CLOCK[-2][1] + lag, STOP + 1e-9)]
    enabled = trapezoids(time, enable_on, AVDD, 50e-12, 50e-12)
    cmpen = trapezoids(time, [(CLOCK[4][0] + 0.4e-9, CLOCK[12][0] + 0.4e-9),
                              (1.7e-6, STOP + 1e-9)], DVDD, 0.1e-9, 0.1e-9)
    vectors = [clk, cmpen, gated, kit, np.full(time.shape, AVDD), np.full(time.shape, DVDD),
               enabled]
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(os.path.join(folder, "clkdrv.txt"), np.column_stack(columns), fmt="%.6e")


def figures(folder, check=True):
    result = subprocess.run([sys.executable, POST], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True, check=check)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values if check else (result.returncode, values)


def test_ideal_driver_passes_exactly_the_expected_pulses(tmp_path):
    synthetic_run(tmp_path)
    values = figures(tmp_path)
    assert values["pulses"] == 8
    assert values["first_edge"] == 5
    assert values["last_edge"] == 12
    assert values["held_pulses"] == 1
    assert values["stray_pulses"] == 0
    assert values["runts"] == 0
    assert values["enable_changes"] == 3
    assert values["enable_in_low"] == 1
    assert abs(values["enable_lag_min_ns"] - 0.5) < 0.01
    assert abs(values["enable_lag_max_ns"] - 0.5) < 0.01
    assert abs(values["stretch_min_ps"] - 50) < 2
    assert abs(values["stretch_max_ps"] - 50) < 2
    assert abs(values["delay_ns"] - 0.35) < 0.005
    assert abs(values["kit_delay_ns"] - 0.2) < 0.005
    assert abs(values["rise_ns"] - 0.048) < 0.003
    assert abs(values["fall_ns"] - 0.080) < 0.003
    assert abs(values["kit_rise_ns"] - 0.080) < 0.003
    assert abs(values["kit_fall_ns"] - 0.120) < 0.003
    assert values["gate_ok"] == 1


def test_a_cut_first_pulse_or_a_stretched_last_one_fails(tmp_path):
    synthetic_run(tmp_path, lclk=gated_pulses(changes={5: -2e-9}))
    values = figures(tmp_path)
    assert abs(values["stretch_min_ps"] - (50 - 2000)) < 2
    assert abs(values["stretch_max_ps"] - 50) < 2
    assert values["gate_ok"] == 0

    synthetic_run(tmp_path, lclk=gated_pulses(changes={12: 1e-9}))
    values = figures(tmp_path)
    assert abs(values["stretch_min_ps"] - 50) < 2
    assert abs(values["stretch_max_ps"] - 1050) < 2
    assert values["gate_ok"] == 0


def test_a_pulse_too_many_or_too_few_moves_the_edges(tmp_path):
    synthetic_run(tmp_path, lclk=gated_pulses(edges=range(5, 14)))
    values = figures(tmp_path)
    assert values["pulses"] == 9
    assert values["last_edge"] == 13
    assert values["gate_ok"] == 0

    synthetic_run(tmp_path, lclk=gated_pulses(edges=range(6, 13)))
    values = figures(tmp_path)
    assert values["first_edge"] == 6
    assert values["last_edge"] == 12
    assert values["gate_ok"] == 0


def test_a_runt_and_a_pulse_in_the_disabled_hold_fail(tmp_path):
    start, stop = CLOCK[15]
    synthetic_run(tmp_path, extra=[(start + 0.3e-9, start + 0.5e-9, 0.3 * AVDD)])
    values = figures(tmp_path)
    assert values["runts"] == 1
    assert values["pulses"] == 8
    assert values["gate_ok"] == 0

    start, stop = CLOCK[-2]
    synthetic_run(tmp_path, extra=[(start + 0.35e-9, stop + 0.35e-9)])
    values = figures(tmp_path)
    assert values["stray_pulses"] == 1
    assert values["gate_ok"] == 0


def test_an_enable_that_moves_while_the_clock_is_high_fails(tmp_path):
    synthetic_run(tmp_path, enable=[(CLOCK[4][0] + 1e-9, CLOCK[12][1] + 0.5e-9),
                                    (CLOCK[-2][1] + 0.5e-9, STOP + 1e-9)])
    values = figures(tmp_path)
    assert values["enable_in_low"] == 0
    assert values["gate_ok"] == 0


def test_a_missing_or_garbled_run_fails(tmp_path):
    status, values = figures(tmp_path, check=False)
    assert status != 0
    assert "gate_ok" not in values

    (tmp_path / "clkdrv.txt").write_text("0 0 0 0\n1e-9 0 1e-9 x\n")
    status, values = figures(tmp_path, check=False)
    assert status != 0
    assert "gate_ok" not in values

    time = np.arange(0, 1e-6, 1e-9)
    np.savetxt(tmp_path / "clkdrv.txt", np.column_stack([time, time] * 5))
    status, values = figures(tmp_path, check=False)
    assert status != 0
    assert "gate_ok" not in values
