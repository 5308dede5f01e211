"""Tests of the full-scale measurement with lines whose codes are known."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import fullscale_post  # noqa: E402
from line_meas import LSB, MeasurementError, TCLK  # noqa: E402

T0 = 200e-9


def edge(k):
    return T0 + k * TCLK


def synthetic_line(offset_clocks, signal_clocks, step_lsb, droop=0.0):
    """A bright line whose channel trips 12 ns after the named clock edges."""
    time = np.arange(0, edge(1192), 1e-9)
    wave = {"time": time}
    phase = (time - T0 + 0.5e-9) % TCLK
    wave["clk"] = np.where((time > T0 - 1e-9) & (phase < TCLK / 2), 1.2, 0.0)
    wave["phaz"] = np.where(time < edge(fullscale_post.RELEASE_EDGE) + 0.3e-9, 1.2, 0.0)
    t_offset = edge(45 + offset_clocks) + 12e-9
    t_signal = edge(118 + signal_clocks) + 12e-9
    high = ((time > t_offset) & (time < edge(93))) | (time > t_signal)
    wave["cmp"] = np.where(high, 1.2, 0.0)
    wave["ramp"] = np.full_like(time, 0.6)
    bus = 1.5 - np.where(time > edge(94), step_lsb * LSB, 0.0)
    wave["ch"] = bus - droop * LSB * (time / time[-1])
    return wave, t_offset, t_signal


@pytest.mark.parametrize("offset_clocks, signal_clocks, step", [
    (26, 1027, 1000.5),    # code 1001, d 1000.5: error +0.5
    (30, 1030, 1000.8),    # code 1000, d 1000.8: error -0.8
])
def test_known_codes(offset_clocks, signal_clocks, step):
    wave, _, _ = synthetic_line(offset_clocks, signal_clocks, step)
    result = fullscale_post.measure(wave)
    assert result["code"] == signal_clocks - offset_clocks
    assert result["d"] == pytest.approx(step, abs=1e-6)
    assert result["error"] == pytest.approx(signal_clocks - offset_clocks - step, abs=1e-6)


def test_droop_between_decisions_counts_in_d():
    wave, t_offset, t_signal = synthetic_line(26, 1027, 1000.5, droop=4.0)
    result = fullscale_post.measure(wave)
    expected = 1000.5 + 4.0 * (t_signal - t_offset) / wave["time"][-1]
    assert result["d"] == pytest.approx(expected, abs=1e-3)


def test_no_signal_decision_fails():
    wave, _, _ = synthetic_line(26, 1100, 1000.5)
    with pytest.raises(MeasurementError):
        fullscale_post.measure(wave)


def test_no_offset_decision_fails():
    wave, _, _ = synthetic_line(60, 1027, 1000.5)
    with pytest.raises(MeasurementError):
        fullscale_post.measure(wave)


def test_short_run_fails():
    wave, _, _ = synthetic_line(26, 1027, 1000.5)
    keep = wave["time"] < edge(900)
    with pytest.raises(MeasurementError):
        fullscale_post.measure({name: values[keep] for name, values in wave.items()})


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        fullscale_post.main(str(tmp_path))
