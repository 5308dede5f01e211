"""Agree bench: deck assembly, the model line and the code differences."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import agree_bench  # noqa: E402
from line_meas import MeasurementError  # noqa: E402

LEVELS = [16.5, 16.5, 52.5, 52.5, 88.5, 88.5]


def line(codes, state=1, flags=None):
    flags = flags or {}
    return {column: (code, *flags.get(column, (0, 0)), state) for column, code in enumerate(codes)}


def test_differences_take_the_largest_magnitude_of_either_sign():
    transistor = line([16, 16, 52, 52, 88, 88])
    rows, worst = agree_bench.differences(transistor, line([16, 17, 52, 50, 88, 88]))
    assert [row["diff"] for row in rows] == [0, 1, 0, -2, 0, 0]
    assert worst == 2
    _, worst = agree_bench.differences(transistor, line([16, 13, 52, 54, 88, 88]))
    assert worst == 3


def test_differences_refuse_flags_states_and_missing_columns():
    good = line([16, 16, 52, 52, 88, 88])
    with pytest.raises(MeasurementError):
        agree_bench.differences(good, line([16, 16, 52, 52, 88, 1023], flags={5: (0, 1)}))
    with pytest.raises(MeasurementError):
        agree_bench.differences(good, line([16, 16, 52, 52, 88, 88], state=2))
    short = dict(good)
    del short[3]
    with pytest.raises(MeasurementError):
        agree_bench.differences(short, good)


def test_drop_subcircuits_keeps_the_rest():
    text = "\n".join([".subckt ns_column a b", "x1 a b c", ".ends ns_column",
                      ".subckt ns_pixel c", "r1 c 0 1k", ".ends", "vx a 0 1"])
    kept = agree_bench.drop_subcircuits(text, {"ns_column"})
    assert "x1 a b c" not in kept
    assert "ns_pixel" in kept and "vx a 0 1" in kept


def test_extracted_probes_flatten_only_nets_inside_a_column():
    text = ".ic v(xcol.xl.b1)=1 v(xcol.xp)=0\nsave v(xs.xc0.xp) v(xs.xc3.xs.pr)"
    renamed = agree_bench.extracted_probes(text)
    assert "v(xcol.xl_b1)" in renamed and "v(xcol.xp)" in renamed
    assert "v(xs.xc0.xp)" in renamed and "v(xs.xc3.xs_pr)" in renamed


def test_column_params_read_offset_and_delay():
    # ramp 1 mV per clock from -6 mV, CMP rises 6 ns after the edge at which the ramp is 2 mV up
    period = 40e-9
    time = np.arange(0, 40 * period, 0.5e-9)
    edges = 20e-9 + period * np.arange(40)
    clk = np.where(((time - 20e-9) % period) < period / 2, 1.2, 0.0)
    phaz = np.where(time < edges[7] + 0.3e-9, 1.2, 0.0)
    ramp = np.full_like(time, 0.6)
    start = edges[15]
    ramp[time > edges[7] + 20e-9] = 0.6 - 6e-3
    rising = time > start
    ramp[rising] = 0.6 - 6e-3 + 1e-3 * (time[rising] - start) / period
    trip_edge = start + 8 * period
    cmp = np.where(time < 1e-9, 1.2, 0.0)
    cmp[time > trip_edge + 6e-9] = 1.2
    xp = 0.5 + 0.45 * (ramp - 0.6)
    xn = np.full_like(time, 0.5)
    wave = {"time": time, "ramp": ramp, "xp": xp, "xn": xn, "phaz": phaz, "clk": clk, "cmp": cmp}
    params = agree_bench.column_params(wave)
    assert params["offset"] == pytest.approx(1.5e-3, abs=1e-5)
    assert params["delay"] == pytest.approx(6e-9, abs=0.6e-9)


def test_model_line_converts_the_test_levels(tmp_path):
    rows = [{"column": column, "d": level} for column, level in enumerate(LEVELS)]
    # an offset of 3 LSB is taken out by the offset conversion
    text = agree_bench.model_input(rows, {"offset": 3 * 0.5 / 1024, "delay": 5e-9})
    codes = agree_bench.run_model(str(tmp_path), text)
    assert [codes[column][0] for column in range(6)] == [16, 16, 52, 52, 88, 88]
    assert all(codes[column][1:3] == (0, 0) for column in range(6))


def test_model_line_refuses_a_garbled_parameter_file(tmp_path):
    with pytest.raises(agree_bench.BenchError):
        agree_bench.run_model(str(tmp_path), "step 0 sixteen\n")


def test_next_shift_puts_a_decision_edge_at_the_middle():
    for low, high in [(-0.94, 0.06), (-0.44, 0.06), (0.3, 0.8), (1.2, 1.7), (2.0, 2.5)]:
        shift = agree_bench.next_shift(low, high)
        assert -0.5 <= shift < 0.5
        # the ramp lies at k - 12 - shift LSB at decision k
        assert (-12 - shift - 0.5 * (low + high)) % 1 == pytest.approx(0, abs=1e-9) or \
            (-12 - shift - 0.5 * (low + high)) % 1 == pytest.approx(1, abs=1e-9)


def test_narrow_intersects_clock_steps_and_refuses_disjoint_ones():
    lsb = 0.5 / 1024
    first = agree_bench.narrow((-np.inf, np.inf), {"vos": -0.44 * lsb, "step": lsb})
    assert first == pytest.approx((-0.94, 0.06))
    second = agree_bench.narrow(first, {"vos": -0.69 * lsb, "step": lsb})
    assert second == pytest.approx((-0.94, -0.19))
    with pytest.raises(MeasurementError):
        agree_bench.narrow(second, {"vos": 1.0 * lsb, "step": lsb})


def test_shifted_ramp_keeps_the_slope():
    text = "* deck\n" + agree_bench.RAMP_LINE + "\n"
    shifted = agree_bench.shifted_ramp(text, 0.25)
    assert ".param below={12.250000*0.5/1024} above={11.750000*0.5/1024}" in shifted
    with pytest.raises(agree_bench.BenchError):
        agree_bench.shifted_ramp("* deck without its ramp\n", 0.25)
