"""Line bench: deck assembly, trips, power, supply shift, the model line and its agreement."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import line_bench  # noqa: E402
import line_meas  # noqa: E402
import model_params  # noqa: E402
import offset_post  # noqa: E402
from line_meas import LSB, TCLK, MeasurementError  # noqa: E402
from noise_bench import BenchError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LEVELS = [16.5, 16.5, 52.5, 52.5, 88.5, 88.5]


def line(codes, state=1, flags=None):
    flags = flags or {}
    return {column: (code, *flags.get(column, (0, 0)), state) for column, code in enumerate(codes)}


# ---- trips ----

def trip_line(steps, errors, state, gain=30.0, offset_lsb=-3.0, dt=0.5e-9):
    """One line whose preamp crosses where the ramp meets a known level in each conversion.

    Channel ch crosses in the offset conversion where the ramp is offset_lsb above VREF and in
    the signal conversion where it is steps + errors higher, so its trip error is errors.
    """
    period = TCLK
    edges = 100e-9 + period * np.arange(line_meas.LINE_EDGES)
    time = np.arange(0, edges[-1] + period, dt)
    vref = 0.6
    ramp = np.full_like(time, vref - 24 * LSB)
    first, top = (edges[k] for k in line_meas.OFFSET_RAMP)
    rising = (time >= first) & (time <= top)
    ramp[rising] += (time[rising] - first) / period * LSB
    ramp[time > top] = vref - 24 * LSB
    start = edges[line_meas.SIGNAL_RAMP[0]]
    rising = time >= start
    ramp[rising] += (time[rising] - start) / period * LSB
    transfer = edges[94]
    wave = {"time": time, "ramp": ramp}
    for column in range(6):
        channel = line_meas.channel_of_column(column, state)
        wave[f"col{column}"] = 1.5 - np.where(time > transfer, steps[column] * LSB, 0.0)
        level = vref + offset_lsb * LSB + np.where(
            time > transfer, (steps[column] + errors[column]) * LSB, 0.0)
        wave[f"outp{channel}"] = 0.6 + 0.5 * gain * (ramp - level)
        wave[f"outn{channel}"] = 0.6 - 0.5 * gain * (ramp - level)
    return wave, edges


def test_trip_errors_known_answer_in_a_switched_state():
    steps = [16.5, 16.5, 52.5, 52.5, 88.5, 88.5]
    errors = [0.30, -0.20, 0.05, -0.45, 0.12, -0.07]
    wave, edges = trip_line(steps, errors, state=3)
    codes = line([16, 16, 52, 52, 88, 88], state=3)
    rows = line_meas.trip_errors(wave, codes, edges)
    for row, step, error in zip(rows, steps, errors):
        assert row["channel"] == line_meas.channel_of_column(row["column"], 3)
        assert row["d"] == pytest.approx(step, abs=1e-9)
        assert row["trip"] == pytest.approx(step + error, abs=1e-6)
        assert row["error"] == pytest.approx(error, abs=1e-6)
    # a later signal trip reads positive, an earlier one negative
    assert rows[0]["error"] > 0 > rows[1]["error"]
    assert abs(line_meas.worst(row["error"] for row in rows)) == pytest.approx(0.45, abs=1e-6)


def test_trip_errors_do_not_depend_on_the_preamp_gain():
    steps = [20.5] * 6
    errors = [0.25] * 6
    for gain in (5.0, 60.0):
        wave, edges = trip_line(steps, errors, state=0, gain=gain)
        rows = line_meas.trip_errors(wave, line([20] * 6, state=0), edges)
        assert all(row["error"] == pytest.approx(0.25, abs=1e-6) for row in rows)


def test_trip_errors_refuse_an_inverted_preamp():
    wave, edges = trip_line([20.5] * 6, [0.0] * 6, state=0, gain=-30.0)
    with pytest.raises(MeasurementError, match="past its trip"):
        line_meas.trip_errors(wave, line([20] * 6, state=0), edges)


def test_trip_errors_refuse_a_channel_that_never_crosses():
    wave, edges = trip_line([20.5] * 6, [0.0] * 6, state=0)
    wave["outp4"] = wave["outn4"] - 0.1
    with pytest.raises(MeasurementError, match="channel 4"):
        line_meas.trip_errors(wave, line([20] * 6, state=0), edges)


def test_trip_errors_refuse_a_short_line():
    wave, edges = trip_line([20.5] * 6, [0.0] * 6, state=0)
    with pytest.raises(MeasurementError):
        line_meas.trip_errors(wave, line([20] * 6, state=0), edges[:200])


def test_trip_point_interpolates_between_samples():
    time = np.array([0.0, 10.0])
    diff = np.array([-1.0, 3.0])
    samples = np.array([0.0, 5.0, 10.0])
    # zero at 2.5 on the line through both points, half way from sample 0 to sample 1
    point = line_meas.trip_point(time, diff, samples)
    assert point == (1, pytest.approx(0.5))
    assert line_meas.at_trip(time, time, samples, point) == pytest.approx(2.5)


def test_trips_read_the_bus_between_samples_not_at_the_edge_kick():
    steps = [30.5] * 6
    errors = [0.2] * 6
    wave, edges = trip_line(steps, errors, state=0)
    time = wave["time"]
    # a 2 mV kick on every bus for 15 ns after each clock edge
    kick = np.zeros_like(time)
    for edge in edges:
        kick[(time > edge) & (time < edge + 15e-9)] = 2e-3
    for column in range(6):
        wave[f"col{column}"] = wave[f"col{column}"] - kick
    rows = line_meas.trip_errors(wave, line([30] * 6, state=0), edges)
    assert all(row["error"] == pytest.approx(0.2, abs=1e-6) for row in rows)


def test_trip_shift_sign_and_mean():
    clean = [{"column": c, "trip": 16.0 + c} for c in range(6)]
    disturbed = [{"column": c, "trip": 16.0 + c + (0.6 if c < 3 else 0.0)} for c in range(6)]
    assert line_meas.trip_shift(clean, disturbed) == pytest.approx(0.3)
    assert line_meas.trip_shift(disturbed, clean) == pytest.approx(-0.3)
    with pytest.raises(MeasurementError):
        line_meas.trip_shift(clean, disturbed[:5])


# ---- supply shift ----

def test_shift_of_one_line_keeps_its_sign():
    clean = line([64] * 6)
    assert line_meas.worse_shift(clean, [line([65, 65, 65, 64, 64, 64])]) == pytest.approx(0.5)
    assert line_meas.worse_shift(clean, [line([63] * 6)]) == pytest.approx(-1.0)
    assert line_meas.worse_shift(line([63] * 6), [clean]) == pytest.approx(1.0)


def test_shift_takes_the_worse_line_in_either_order_not_the_mean():
    clean = line([64] * 6)
    plus = line([65, 65, 65, 64, 64, 64])     # +0.5
    minus = line([63] * 6)                    # -1.0
    assert line_meas.worse_shift(clean, [plus, minus]) == pytest.approx(-1.0)
    assert line_meas.worse_shift(clean, [minus, plus]) == pytest.approx(-1.0)
    small = line([64, 64, 64, 64, 64, 63])    # -1/6
    assert line_meas.worse_shift(clean, [plus, small]) == pytest.approx(0.5)
    assert line_meas.worse_shift(clean, [small, plus]) == pytest.approx(0.5)


def test_shift_refuses_flags_missing_columns_and_no_line():
    clean = line([64] * 6)
    with pytest.raises(MeasurementError):
        line_meas.worse_shift(clean, [])
    with pytest.raises(MeasurementError):
        line_meas.worse_shift(clean, [line([64] * 6, flags={2: (1, 0)})])
    short = line([64] * 6)
    del short[5]
    with pytest.raises(MeasurementError):
        line_meas.worse_shift(clean, [short])


# ---- power ----

def supply_run(clocked_charge, idle_charge, static, voltages):
    """Supply currents with a static draw and a charge pulse after every edge.

    Edges 100 to 199 of a 288-edge line are clocked, the rest idle, each with its own charge.
    """
    edges = 100e-9 + TCLK * np.arange(line_meas.LINE_EDGES)
    time = np.arange(0, edges[-1] + TCLK, 0.05e-9)
    supply = {"time": time}
    for name in voltages:
        current = np.full_like(time, -static[name])
        for position, edge in enumerate(edges):
            charge = clocked_charge[name] if 100 <= position < 200 else idle_charge[name]
            # a 2 ns rectangle that holds the charge
            current[(time >= edge) & (time < edge + 2e-9)] -= charge / 2e-9
        supply[name] = current
    return supply, edges


def test_energies_known_answer():
    voltages = {"avdd": 1.2, "dvdd": 1.08, "vddh": 3.3}
    static = {"avdd": 20e-6, "dvdd": 1e-6, "vddh": 0.1e-6}
    clocked = {"avdd": 50e-15, "dvdd": 30e-15, "vddh": 0.0}
    idle = {"avdd": 5e-15, "dvdd": 2e-15, "vddh": 1e-15}
    supply, edges = supply_run(clocked, idle, static, voltages)
    found = line_bench.energies(supply, edges, [(120, 180)], voltages)
    quiet = line_bench.energies(supply, edges, [(0, 40), (220, 260)], voltages)
    for name, voltage in voltages.items():
        assert found[name] == pytest.approx(voltage * (static[name] * TCLK + clocked[name]), rel=1e-3)
        assert quiet[name] == pytest.approx(voltage * (static[name] * TCLK + idle[name]), rel=1e-3)


def test_energies_refuse_a_window_outside_the_line():
    voltages = {"avdd": 1.2}
    supply, edges = supply_run({"avdd": 1e-15}, {"avdd": 1e-15}, {"avdd": 1e-6}, voltages)
    with pytest.raises(MeasurementError):
        line_bench.energies(supply, edges, [(280, 300)], voltages)
    short = {"time": supply["time"][:1000], "avdd": supply["avdd"][:1000]}
    with pytest.raises(MeasurementError):
        line_bench.energies(short, edges, [(120, 180)], voltages)


def test_line_power_known_answer():
    clocked, idle = 3e-12, 1e-12
    power = line_bench.line_power(clocked, idle, clocked_clocks=1124, line_clocks=1192)
    assert power == pytest.approx((1124 * 3e-12 + 68 * 1e-12) / (1192 * 40e-9), rel=1e-12)
    # the clocked energy weighs far more than the idle one
    swapped = line_bench.line_power(idle, clocked, clocked_clocks=1124, line_clocks=1192)
    assert swapped < 0.4 * power
    assert line_bench.line_power(2 * clocked, 2 * idle) == pytest.approx(
        2 * line_bench.line_power(clocked, idle))
    with pytest.raises(MeasurementError):
        line_bench.line_power(clocked, idle, clocked_clocks=1200, line_clocks=1192)


def test_clocked_count_covers_both_conversions():
    assert line_bench.CLOCKED_CLOCKS == 1120
    assert line_bench.LINE_CLOCKS - line_bench.CLOCKED_CLOCKS == 72


def test_supply_file_garbled_or_missing_fails():
    with pytest.raises(MeasurementError):
        line_bench.read_supply(os.path.join(CASES, "garbled_wrdata.txt"))
    with pytest.raises(MeasurementError):
        line_bench.read_supply(os.path.join(CASES, "no_such_file.txt"))


# ---- the run ----

def test_release_times_want_one_release_in_each_line():
    time = np.arange(0, 40e-6, 2e-9)
    phaz = np.zeros_like(time)
    for start in (0.3e-6, 12e-6, 24e-6):
        phaz[(time > start) & (time < start + 1.5e-6)] = 1.2
    wave = {"time": time, "phaz": phaz}
    assert len(line_bench.release_times(wave)) == 3
    wave["phaz"] = np.where(time > 24e-6, 0.0, phaz)
    with pytest.raises(MeasurementError):
        line_bench.release_times(wave)


def test_line_edges_start_at_the_line_start():
    time = np.arange(0, 14e-6, 0.5e-9)
    clk = np.where(((time - 100e-9) % TCLK) < TCLK / 2, 1.2, 0.0)
    clk[time < 100e-9] = 0.0
    wave = {"time": time, "clk": clk}
    t_release = 100e-9 + (3 + line_meas.PHAZ_EDGE) * TCLK + 0.6e-9
    edges = line_bench.line_edges(wave, t_release)
    assert len(edges) == line_meas.LINE_EDGES
    assert edges[0] == pytest.approx(100e-9 + 3 * TCLK, abs=0.5e-9)
    with pytest.raises(MeasurementError):
        line_bench.line_edges(wave, t_release + 0.5 * TCLK)


def test_run_usage_sums_every_run_and_needs_rusage_all():
    block = ("Transient iterations = {i}\nAccepted timepoints = {p}\n"
             "Total analysis time (seconds) = {s}\n")
    log = block.format(i=100, p=40, s=1.5) + "noise\n" + block.format(i=300, p=60, s=4.5)
    usage = model_params.run_usage(log)
    assert usage == {"seconds": 6.0, "timepoints": 100.0, "iterations": 400.0}
    with pytest.raises(BenchError):
        model_params.run_usage("Total analysis time (seconds) = 2.0\n")


# ---- the model's agreement ----

def test_differences_take_the_largest_magnitude_of_either_sign():
    transistor = line([16, 16, 52, 52, 88, 88])
    rows, worst = line_bench.differences(transistor, line([16, 17, 52, 50, 88, 88]))
    assert [row["diff"] for row in rows] == [0, 1, 0, -2, 0, 0]
    assert worst == 2
    _, worst = line_bench.differences(transistor, line([16, 13, 52, 54, 88, 88]))
    assert worst == 3
    _, worst = line_bench.differences(line([16, 13, 52, 54, 88, 88]), transistor)
    assert worst == 3


def test_differences_refuse_flags_states_and_missing_columns():
    good = line([16, 16, 52, 52, 88, 88])
    with pytest.raises(MeasurementError):
        line_bench.differences(good, line([16, 16, 52, 52, 88, 1023], flags={5: (0, 1)}))
    with pytest.raises(MeasurementError):
        line_bench.differences(good, line([16, 16, 52, 52, 88, 88], state=2))
    short = dict(good)
    del short[3]
    with pytest.raises(MeasurementError):
        line_bench.differences(short, good)


def test_model_line_converts_the_test_levels(tmp_path):
    rows = [{"column": column, "d": level} for column, level in enumerate(LEVELS)]
    # an offset of 3 LSB is taken out by the offset conversion
    text = line_bench.model_input(rows, {"offset": 3 * LSB, "delay": 5e-9})
    codes = line_bench.run_model(str(tmp_path), text)
    assert len(codes) == 1
    assert [codes[0][column][0] for column in range(6)] == [16, 16, 52, 52, 88, 88]
    assert all(codes[0][column][1:3] == (0, 0) for column in range(6))


def test_model_runs_the_clean_line_in_its_state(tmp_path):
    # the transistor run's lines take states 1, 3 and 2 from the LFSR, and so must the model's
    rows = [{"column": column, "d": level} for column, level in enumerate(LEVELS)]
    text = line_bench.model_input(rows, {"offset": -2 * LSB, "delay": 5e-9})
    codes = line_bench.run_model(str(tmp_path), text, lines=2)
    assert [codes[k][0][3] for k in range(2)] == [1, 3]
    assert [codes[1][column][0] for column in range(6)] == [16, 16, 52, 52, 88, 88]


def test_model_line_refuses_a_garbled_parameter_file(tmp_path):
    with pytest.raises(line_bench.BenchError):
        line_bench.run_model(str(tmp_path), "step 0 sixteen\n")


# ---- decks ----

def test_drop_subcircuits_keeps_the_rest():
    text = "\n".join([".subckt ns_column a b", "x1 a b c", ".ends ns_column",
                      ".subckt ns_pixel c", "r1 c 0 1k", ".ends", "vx a 0 1"])
    kept = line_bench.drop_subcircuits(text, {"ns_column"})
    assert "x1 a b c" not in kept
    assert "ns_pixel" in kept and "vx a 0 1" in kept


def test_extracted_probes_flatten_only_nets_inside_a_column():
    text = ".ic v(xcol.xl.b1)=1 v(xcol.xp)=0\nsave v(xs.xc0.xp) v(xs.xc3.xs.pr) v(xs.xc2.outp)"
    renamed = line_bench.extracted_probes(text)
    assert "v(xcol.xl_b1)" in renamed and "v(xcol.xp)" in renamed
    assert "v(xs.xc0.xp)" in renamed and "v(xs.xc3.xs_pr)" in renamed
    assert "v(xs.xc2.outp)" in renamed


def test_line_deck_saves_what_the_bench_reads():
    text = line_bench.inline(os.path.join(ROOT, line_bench.DECK))
    for probe in ("v(xs.xc5.outp)", "v(xs.xc0.outn)", "v(clk)", "v(dvdd)", "vvddh#branch"):
        assert probe in text
    assert "rusage all" in text
    assert "disturbed_line=3" in text


# ---- block runs for the model ----

def test_column_offset_and_delay_from_one_offset_run():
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
    result = offset_post.measure(wave)
    assert result["vos"] == pytest.approx(1.5e-3, abs=1e-5)
    assert model_params.decision_delay(wave, result) == pytest.approx(6e-9, abs=0.6e-9)


def test_next_shift_puts_a_decision_edge_at_the_middle():
    for low, high in [(-0.94, 0.06), (-0.44, 0.06), (0.3, 0.8), (1.2, 1.7), (2.0, 2.5)]:
        shift = model_params.next_shift(low, high)
        assert -0.5 <= shift < 0.5
        # the ramp lies at k - 12 - shift LSB at decision k
        assert (-12 - shift - 0.5 * (low + high)) % 1 == pytest.approx(0, abs=1e-9) or \
            (-12 - shift - 0.5 * (low + high)) % 1 == pytest.approx(1, abs=1e-9)


def test_narrow_intersects_clock_steps_and_refuses_disjoint_ones():
    first = model_params.narrow((-np.inf, np.inf), {"vos": -0.44 * LSB, "step": LSB})
    assert first == pytest.approx((-0.94, 0.06))
    second = model_params.narrow(first, {"vos": -0.69 * LSB, "step": LSB})
    assert second == pytest.approx((-0.94, -0.19))
    with pytest.raises(MeasurementError):
        model_params.narrow(second, {"vos": 1.0 * LSB, "step": LSB})


def test_shifted_ramp_keeps_the_slope():
    text = "* deck\n" + model_params.RAMP_LINE + "\n"
    shifted = model_params.shifted_ramp(text, 0.25)
    assert ".param below={12.250000*0.5/1024} above={11.750000*0.5/1024}" in shifted
    with pytest.raises(BenchError):
        model_params.shifted_ramp("* deck without its ramp\n", 0.25)
