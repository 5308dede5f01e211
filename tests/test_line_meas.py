"""Tests of the line measurements with signals whose answers are known."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import line_meas  # noqa: E402
from line_meas import LSB, MeasurementError, TCLK  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def log_lines(codes, state):
    return "\n".join(f"ns_ctrl: col {c} code {code} uflow 0 oflow 0 state {state}"
                     for c, code in enumerate(codes))


def test_identity_and_known_states():
    assert [line_meas.channel_of_column(c, 0) for c in range(6)] == [0, 1, 2, 3, 4, 5]
    # state 1 rotates each group by one, state 3 mirrors it
    assert [line_meas.channel_of_column(c, 1) for c in range(6)] == [2, 3, 4, 5, 0, 1]
    assert [line_meas.channel_of_column(c, 3) for c in range(6)] == [4, 5, 2, 3, 0, 1]


def test_every_state_is_a_permutation_within_its_group():
    maps = set()
    for state in range(6):
        channels = [line_meas.channel_of_column(c, state) for c in range(6)]
        assert sorted(channels) == list(range(6))
        assert all(channel % 2 == c % 2 for c, channel in enumerate(channels))
        maps.add(tuple(channels))
    assert len(maps) == 6


def test_state_out_of_range_fails():
    with pytest.raises(MeasurementError):
        line_meas.channel_of_column(0, 6)


def test_read_codes_one_line():
    codes = line_meas.read_codes("noise\n" + log_lines([16, 17, 52, 53, 88, 89], 4) + "\n")
    assert codes[3] == (53, 0, 0, 4)


@pytest.mark.parametrize("text", [
    log_lines([16, 17, 52, 53, 88], 2),                       # a column missing
    log_lines([1] * 6, 2) + "\n" + log_lines([1] * 6, 2),     # two lines where one is expected
    "ns_ctrl: col 0 code x uflow 0 oflow 0 state 1",          # garbled
    "",
])
def test_read_codes_rejects(text):
    with pytest.raises(MeasurementError):
        line_meas.read_codes(text)


def test_read_code_lines_cut_off():
    with pytest.raises(MeasurementError):
        line_meas.read_code_lines(log_lines([1] * 6, 0) + "\n" + log_lines([1, 2], 0))


def synthetic_line(steps, state, trip_extra_lsb):
    """A line whose buses step by steps[c] LSB and whose channels decide at known times."""
    time = np.arange(0, 10e-6, 0.5e-9)
    wave = {"time": time}
    t_release = 2e-6
    t_step = t_release + line_meas.RELEASE_TO_TRANSFER
    t_signal = t_release + line_meas.RELEASE_TO_SIGNAL
    wave["phaz"] = np.where((time > 0.3e-6) & (time < t_release), 1.2, 0.0)
    for column in range(6):
        # bus drifts slowly after the step, so the decision time matters
        bus = 1.5 - np.where(time > t_step, steps[column] * LSB, 0.0)
        bus = bus - np.where(time > t_signal, (time - t_signal) * 1e-3, 0.0)
        wave[f"col{column}"] = bus
    for column in range(6):
        channel = line_meas.channel_of_column(column, state)
        t_trip = t_signal + (24 + steps[column] + trip_extra_lsb) * TCLK
        wave[f"cmp{channel}"] = np.where(time > t_trip, 1.2, 0.0)
        # the offset conversion decision comes before the signal window
        wave[f"cmp{channel}"] = np.where((time > t_release + 10 * TCLK) & (time < t_step),
                                         1.2, wave[f"cmp{channel}"])
    return wave, t_signal


def test_line_errors_known_answer():
    steps = [16.5, 16.5, 52.5, 52.5, 88.5, 88.5]
    wave, t_signal = synthetic_line(steps, state=5, trip_extra_lsb=0.0)
    codes = {c: (code, 0, 0, 5) for c, code in enumerate([16, 17, 52, 53, 88, 90])}
    rows = line_meas.line_errors(wave, codes)
    for row, step in zip(rows, steps):
        t_decision = t_signal + (24 + step) * TCLK
        drift = (t_decision - t_signal) * 1e-3 / LSB
        assert row["d"] == pytest.approx(step + drift, abs=2e-3)
        assert row["t_decision"] == pytest.approx(t_decision, abs=1e-9)
        assert row["channel"] == line_meas.channel_of_column(row["column"], 5)
    errors = [row["error"] for row in rows]
    assert errors[5] == pytest.approx(90 - rows[5]["d"], abs=1e-9)
    assert errors[5] > 0 and errors[0] < 0


def test_line_errors_flagged_channel_fails():
    steps = [20.5] * 6
    wave, _ = synthetic_line(steps, state=0, trip_extra_lsb=0.0)
    codes = {c: (20, 0, 0, 0) for c in range(6)}
    codes[2] = (0, 1, 0, 0)
    with pytest.raises(MeasurementError, match="bus step of 20.50 LSB"):
        line_meas.line_errors(wave, codes)


def test_line_errors_flag_names_a_negative_step():
    # a bus that rises by 2.6 LSB converts to 0 with uflow, and the message says so
    steps = [20.5, 20.5, -2.6, 20.5, 20.5, 20.5]
    wave, _ = synthetic_line(steps, state=0, trip_extra_lsb=0.0)
    codes = {c: (20, 0, 0, 0) for c in range(6)}
    codes[2] = (0, 1, 0, 0)
    with pytest.raises(MeasurementError, match="bus step of -2.60 LSB"):
        line_meas.line_errors(wave, codes)


def test_release_steps_known_answer():
    time = np.arange(0, 4e-6, 0.5e-9)
    t_release = 1e-6
    wave = {"time": time, "phaz": np.where((time > 0.2e-6) & (time < t_release), 1.2, 0.0)}
    ramp_drop = -24 * LSB
    wave["ramp"] = 0.6 + np.where(time > t_release + 30e-9, ramp_drop, 0.0)
    gain = 0.45
    for channel in range(6):
        step_xp = (channel - 2) * 1e-4
        step_xn = 2e-4
        wave[f"xp{channel}"] = (0.7 + np.where(time > t_release + 5e-9, step_xp, 0.0)
                                + np.where(time > t_release + 30e-9, gain * ramp_drop, 0.0))
        wave[f"xn{channel}"] = 0.7 + np.where(time > t_release + 5e-9, step_xn, 0.0)
    steps = line_meas.release_steps(wave)
    for step in steps:
        channel = step["channel"]
        assert step["gain"] == pytest.approx(gain, rel=1e-6)
        assert step["xn_lsb"] == pytest.approx(2e-4 / gain / LSB, rel=1e-6)
        assert step["diff_lsb"] == pytest.approx(((channel - 2) * 1e-4 - 2e-4) / gain / LSB, rel=1e-6)


def test_worst_keeps_sign_in_either_order():
    assert line_meas.worst([0.5, -1.5, 1.0]) == -1.5
    assert line_meas.worst([1.0, -1.5, 0.5]) == -1.5
    assert line_meas.worst([-0.2, 0.9]) == 0.9
    assert line_meas.worst([0.9, -0.2]) == 0.9
    with pytest.raises(MeasurementError):
        line_meas.worst([])


def test_mean_shift_sign():
    clean = {c: (60, 0, 0, 0) for c in range(6)}
    plus = {c: (61, 0, 0, 0) for c in range(6)}
    half = {c: (60 + (c < 3), 0, 0, 0) for c in range(6)}
    assert line_meas.mean_shift(clean, plus) == pytest.approx(1.0)
    assert line_meas.mean_shift(clean, half) == pytest.approx(0.5)
    assert line_meas.mean_shift(plus, clean) == pytest.approx(-1.0)


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1.0 0 2.0\n1e-9 1.5 1e-9 2.5\n")
    wave = line_meas.read_wrdata(path, ["a", "b"])
    assert wave["b"][1] == 2.5 and wave["time"][1] == 1e-9
    with pytest.raises(MeasurementError):
        line_meas.read_wrdata(path, ["a", "b", "c"])


def test_read_wrdata_garbled_case():
    with pytest.raises(MeasurementError):
        line_meas.read_wrdata(os.path.join(CASES, "garbled_wrdata.txt"), ["a", "b"])
    with pytest.raises(MeasurementError):
        line_meas.read_wrdata(os.path.join(CASES, "no_such_file.txt"), ["a"])


def test_line_errors_reads_reset_level_at_the_offset_decision():
    # Sr's kick decays through the release, so the bus at PHAZ's fall reads 0.9 LSB low
    steps = [30.5] * 6
    wave, _ = synthetic_line(steps, state=0, trip_extra_lsb=0.0)
    time = wave["time"]
    t_release = line_meas.release_time(wave)
    t_kick = t_release - 2 * TCLK
    kick = np.where(time > t_kick, 2.0 * LSB * np.exp(-(time - t_kick) / 100e-9), 0.0)
    for column in range(6):
        wave[f"col{column}"] = wave[f"col{column}"] - kick
    codes = {c: (30, 0, 0, 0) for c in range(6)}
    for row in line_meas.line_errors(wave, codes):
        assert row["t_offset"] == pytest.approx(t_release + 10 * TCLK, abs=1e-9)
        assert row["d"] == pytest.approx(30.5 + (row["t_decision"] - t_release
                                                 - line_meas.RELEASE_TO_SIGNAL) * 1e-3 / LSB,
                                         abs=0.03)


def test_line_errors_without_offset_decision_fails():
    steps = [20.5] * 6
    wave, _ = synthetic_line(steps, state=0, trip_extra_lsb=0.0)
    t_release = line_meas.release_time(wave)
    time = wave["time"]
    wave["cmp3"] = np.where(time < t_release + line_meas.RELEASE_TO_SIGNAL, 0.0, wave["cmp3"])
    with pytest.raises(MeasurementError):
        line_meas.line_errors(wave, {c: (20, 0, 0, 0) for c in range(6)})


def test_line_errors_skip_the_auto_zero_decision_at_the_release():
    # CMP toggles high after the decisions of edges 43 and 44, which come before count 0
    steps = [30.5] * 6
    wave, _ = synthetic_line(steps, state=0, trip_extra_lsb=0.0)
    time = wave["time"]
    t_release = line_meas.release_time(wave)
    spike = (((time > t_release + 6e-9) & (time < t_release + 30e-9))
             | ((time > t_release + TCLK + 6e-9) & (time < t_release + 2 * TCLK + 4e-9)))
    for channel in range(6):
        wave[f"cmp{channel}"] = np.where(spike, 1.2, wave[f"cmp{channel}"])
        wave[f"col{channel}"] = wave[f"col{channel}"] - np.where(spike, 1.0 * LSB, 0.0)
    rows = line_meas.line_errors(wave, {c: (30, 0, 0, 0) for c in range(6)})
    for row in rows:
        assert row["t_offset"] == pytest.approx(t_release + 10 * TCLK, abs=1e-9)
