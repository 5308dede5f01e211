"""Model benches: frame statistics, parameter extraction and the model in both simulators."""

import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import frame_stats  # noqa: E402
import model_params  # noqa: E402
import order_bench  # noqa: E402
from frame_stats import FrameError  # noqa: E402
from model_params import BenchError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                      "models")


def flat(pattern, lines=8):
    """A frame whose every line carries the column pattern."""
    return np.tile(np.asarray(pattern, dtype=float), (lines, 1))


# ---- column FPN and the ratio ----

def test_column_fpn_known_answer():
    print("column FPN of a two-column pattern 0, 2 is the root of two")
    assert frame_stats.column_fpn(flat([0, 2])) == pytest.approx(math.sqrt(2), rel=1e-12)


def test_column_fpn_doubles_with_the_pattern():
    pattern = [3, -1, 4, 1, -5, 9]
    assert frame_stats.column_fpn(flat(np.multiply(pattern, 2))) == pytest.approx(
        2 * frame_stats.column_fpn(flat(pattern)))


def test_column_fpn_averages_the_lines():
    print("a pattern that alternates from line to line has no column FPN")
    codes = np.array([[1, -1, 1], [-1, 1, -1]] * 4, dtype=float)
    assert frame_stats.column_fpn(codes) == pytest.approx(0.0, abs=1e-12)


def test_column_fpn_ignores_an_offset_of_the_whole_frame():
    pattern = [0, 1, 3]
    assert frame_stats.column_fpn(flat(np.add(pattern, 500))) == pytest.approx(
        frame_stats.column_fpn(flat(pattern)))


@pytest.mark.parametrize("codes", [[[1, 2, 3]] * 0, [[1], [2]], [[1, float("nan")]]])
def test_column_fpn_refuses_a_bad_frame(codes):
    with pytest.raises(FrameError):
        frame_stats.column_fpn(np.array(codes, dtype=float).reshape(len(codes), -1)
                               if codes else np.zeros((0, 3)))


def test_ratio_root_three_and_its_inverse():
    plain = flat([0, 3 * math.sqrt(3), 0, -3 * math.sqrt(3)])
    spread = flat([0, 3, 0, -3])
    pooled, singles = frame_stats.fpn_ratio([plain], [spread])
    assert pooled == pytest.approx(math.sqrt(3))
    assert singles[0] == pytest.approx(math.sqrt(3))
    print("swapped modes give the inverse")
    swapped, _ = frame_stats.fpn_ratio([spread], [plain])
    assert swapped == pytest.approx(1 / math.sqrt(3))


def test_ratio_factor_of_two():
    pooled, _ = frame_stats.fpn_ratio([flat([0, 4])], [flat([0, 2])])
    assert pooled == pytest.approx(2.0)


def test_ratio_pools_variances_not_ratios():
    print("sensors of FPN 2 and 1 without switching, 1 and 1 with: root of 2.5, not 1.5")
    without = [flat([0, 2 * math.sqrt(2)]), flat([0, math.sqrt(2)])]
    switched = [flat([0, math.sqrt(2)]), flat([0, math.sqrt(2)])]
    pooled, singles = frame_stats.fpn_ratio(without, switched)
    assert pooled == pytest.approx(math.sqrt(2.5))
    assert list(singles) == pytest.approx([2.0, 1.0])


def test_ratio_needs_both_modes():
    with pytest.raises(FrameError):
        frame_stats.fpn_ratio([flat([0, 1])], [])
    with pytest.raises(FrameError):
        frame_stats.fpn_ratio([flat([0, 1])], [flat([5, 5])])


def test_spread_tolerance_known_answer():
    print("three sigma of 1, 2, 3, 4 over the root of four")
    assert frame_stats.spread_tolerance([1, 2, 3, 4]) == pytest.approx(3 * 1.2909944 / 2, rel=1e-6)
    with pytest.raises(FrameError):
        frame_stats.spread_tolerance([1.0])


# ---- DNL and the share of full scale ----

def test_histogram_dnl_known_answer():
    counts = {code: 100 for code in range(1, 11)}
    counts[5], counts[6] = 150, 50
    codes = np.repeat(list(counts), list(counts.values()))
    dnl = frame_stats.histogram_dnl(codes, 1, 10)
    assert dnl[4] == pytest.approx(0.5) and dnl[5] == pytest.approx(-0.5)
    assert np.max(np.abs(dnl)) == pytest.approx(0.5)


def test_histogram_dnl_code_twice_as_wide():
    codes = np.repeat(np.arange(1, 11), 100)
    codes = np.concatenate([codes, np.full(110, 3)])
    dnl = frame_stats.histogram_dnl(codes, 1, 10)
    print("a code with twice the hits of its neighbours reads about +1 LSB")
    assert dnl[2] == pytest.approx(210 / 111 - 1)
    assert dnl[0] == pytest.approx(100 / 111 - 1)


def test_histogram_dnl_leaves_codes_outside_the_range_out():
    codes = np.concatenate([np.repeat(np.arange(1, 11), 100), np.full(5000, 0)])
    assert np.max(np.abs(frame_stats.histogram_dnl(codes, 1, 10))) == pytest.approx(0.0)


@pytest.mark.parametrize("codes, first, last", [
    (np.array([], dtype=int), 1, 10),
    (np.repeat(np.arange(1, 11), 100).astype(float), 1, 10),
    (np.arange(1, 11), 1, 10),
    (np.repeat(np.arange(1, 11), 100), 5, 5),
])
def test_histogram_dnl_refuses_bad_input(codes, first, last):
    with pytest.raises(FrameError):
        frame_stats.histogram_dnl(codes, first, last)


def test_percent_of_full_scale():
    assert frame_stats.percent_of_full_scale(1.024) == pytest.approx(0.1)
    assert frame_stats.percent_of_full_scale(2.048) == pytest.approx(0.2)
    with pytest.raises(FrameError):
        frame_stats.percent_of_full_scale(-1.0)
    with pytest.raises(FrameError):
        frame_stats.percent_of_full_scale(float("nan"))


# ---- frame files ----

def test_read_frame(tmp_path):
    path = tmp_path / "good.codes"
    path.write_text("0 3 100 137 0 0\n1 5 101 137 0 2\n")
    states, codes, flags = frame_stats.read_frame(str(path), 2, 2)
    assert list(states) == [3, 5]
    assert codes.tolist() == [[100, 137], [101, 137]]
    assert flags.tolist() == [[0, 0], [0, 2]]


@pytest.mark.parametrize("text", [
    "0 3 100 137 0 0\n",
    "0 3 100 137 0 0\n2 3 100 137 0 0\n",
    "0 3 100 137 0 0\n1 -1 100 137 0 0\n",
    "0 3 100 1024 0 0\n1 3 100 137 0 0\n",
    "0 3 100 137 0\n1 3 100 137 0 0\n",
])
def test_read_frame_refuses_bad_files(tmp_path, text):
    path = tmp_path / "bad.codes"
    path.write_text(text)
    with pytest.raises(FrameError):
        frame_stats.read_frame(str(path), 2, 2)


def test_read_frame_garbled_and_missing():
    with pytest.raises(FrameError):
        frame_stats.read_frame(os.path.join(CASES, "model_frame_garbled.codes"), 2, 2)
    with pytest.raises(FrameError):
        frame_stats.read_frame(os.path.join(CASES, "no_such.codes"), 2, 2)


# ---- order error ----

def test_order_errors_known_answer():
    expected = [100, 137, 174]
    states = np.array([0, 3])
    codes = np.array([[100, 137, 174], [100, 100, 174]])
    flags = np.zeros_like(codes)
    worst, per_state = order_bench.order_errors(states, codes, flags, expected)
    assert worst == 37 and per_state == {0: 0, 3: 37}
    print("the error is the same with the columns in the other order")
    worst, _ = order_bench.order_errors(states, codes[:, ::-1], flags, expected[::-1])
    assert worst == 37


def test_order_errors_counts_a_flag():
    worst, _ = order_bench.order_errors(np.array([0]), np.array([[100, 137]]),
                                        np.array([[0, 2]]), [100, 137])
    assert worst == 1
    with pytest.raises(FrameError):
        order_bench.order_errors(np.array([0]), np.array([[100]]), np.array([[0]]), [100, 137])


# ---- parameters ----

def header_text(seed_line=".option seed=1 method=gear reltol=1e-4"):
    return "\n".join([
        "* tt",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        seed_line,
        ".temp 27",
    ]) + "\n"


def test_mismatch_header():
    text = model_params.mismatch_header(header_text(), 7)
    assert f".lib {MODELS}/cornerMOShv.lib mos_tt_mismatch" in text
    assert f".lib {MODELS}/cornerCAP.lib cap_typ_mismatch" in text
    assert f".lib {MODELS}/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 method=gear reltol=1e-4" in text
    assert "seed=1" not in text


def test_mismatch_header_adds_a_seed():
    text = model_params.mismatch_header(header_text(".option method=gear"), 3)
    assert text.rstrip().endswith(".option seed=3")


def test_mismatch_header_refuses_unknown_sections():
    with pytest.raises(BenchError):
        model_params.mismatch_header("* nokit\n.lib /nokit/corner.lib mos_tt\n", 1)
    with pytest.raises(BenchError):
        model_params.mismatch_header("* nokit\n.temp 27\n", 1)


def test_map_from_levels_known_answer():
    bus, step = 1.1, 0.01
    levels = np.full((7, 6, 6), 0.02 + 0.5 * bus)
    # channel c reads bus c with weight 0.5 in every state, bias 0.02
    for column in range(6):
        levels[1 + column, :, column] += 0.5 * step
    weight, bias = model_params.map_from_levels(levels, bus, step)
    assert weight[2, 3, 3] == pytest.approx(0.5)
    assert weight[2, 3, 4] == pytest.approx(0.0, abs=1e-12)
    assert bias[4, 1] == pytest.approx(0.02)
    print("a bus stepped down reads as a negative weight")
    weight, _ = model_params.map_from_levels(levels, bus, -step)
    assert weight[2, 3, 3] == pytest.approx(-0.5)


def test_map_from_levels_refuses_bad_shape():
    with pytest.raises(BenchError):
        model_params.map_from_levels(np.zeros((6, 6, 6)), 1.1, 0.01)
    with pytest.raises(BenchError):
        model_params.map_from_levels(np.full((7, 6, 6), np.nan), 1.1, 0.01)


def test_select_levels_follow_the_controller():
    assert model_params.select_levels(0, 3.3) == [3.3, 0, 0, 3.3, 0]
    assert model_params.select_levels(2, 3.3) == [0, 0, 3.3, 3.3, 0]
    assert model_params.select_levels(4, 3.0) == [0, 3.0, 0, 0, 3.0]
    with pytest.raises(BenchError):
        model_params.select_levels(6, 3.3)


def test_per_decision_noise_known_answer():
    kt = model_params.BOLTZMANN * 300.0
    result = model_params.per_decision_noise(2 * (200e-6) ** 2, 400e-15, 400e-15, 0.4, 300.0)
    assert result["decision"] == pytest.approx(200e-6)
    assert result["release"] == pytest.approx(math.sqrt(2 * kt / 400e-15) / 0.4)
    print("half the ramp gain doubles the release noise at the input")
    halved = model_params.per_decision_noise(2 * (200e-6) ** 2, 400e-15, 400e-15, 0.2, 300.0)
    assert halved["release"] == pytest.approx(2 * result["release"])


@pytest.mark.parametrize("power, c_xp, gain", [(0.0, 4e-13, 0.4), (1e-8, -4e-13, 0.4),
                                               (1e-8, 4e-13, 1.5), (float("nan"), 4e-13, 0.4)])
def test_per_decision_noise_refuses_bad_input(power, c_xp, gain):
    with pytest.raises(BenchError):
        model_params.per_decision_noise(power, c_xp, 4e-13, gain, 300.0)


def test_ratio_spread_known_answer():
    result = model_params.ratio_spread([0.999, 1.001] * 10, {})
    assert result["sigma"] == pytest.approx(np.std([0.999, 1.001] * 10, ddof=1))
    assert result["mean"] == pytest.approx(1.0)
    with pytest.raises(BenchError):
        model_params.ratio_spread([1.0] * 20, {})
    with pytest.raises(BenchError):
        model_params.ratio_spread([1.0, 1.1] * 10, {})


def test_sampling_capacitors():
    with open(os.path.join(CASES, "model_sampling_capacitors.spice"), encoding="utf-8") as handle:
        sizes = model_params.sampling_capacitors(handle.read())
    assert sizes == {"cs": ("11.5u", "11.5u"), "cr": ("10u", "12u")}
    with open(os.path.join(CASES, "model_sample_no_cr.spice"), encoding="utf-8") as handle:
        with pytest.raises(BenchError):
            model_params.sampling_capacitors(handle.read())


def test_offset_deck_shortens_the_lead_in_only():
    deck = model_params.offset_deck("/run/header.spice", "/run/cells.spice", extracted=True)
    lines = deck.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include spice/ns_column.sp" not in deck
    assert f".include {model_params.PIXEL}" in deck
    assert "tphaz={t0+4*tclk+tout} trun={t0+12*tclk}" in deck
    assert "stop when time > 520n when v(cmp) > 0.5" in deck
    assert "v(xcol.xl_b1)" in deck


def test_decision_delay_known_answer():
    time = np.linspace(0, 100e-9, 10001)
    cmp = np.where(time > 46e-9, 1.2, 0.0)
    delay = model_params.decision_delay({"time": time, "cmp": cmp}, {"t_trip": 40e-9})
    assert delay == pytest.approx(6e-9, abs=2e-11)
    with pytest.raises(BenchError):
        model_params.decision_delay({"time": time, "cmp": cmp}, {"t_trip": 60e-9})


def test_channel_table_draws_around_the_statistics():
    rows = model_params.channel_table(20000, np.random.default_rng(1), 1e-3, 2e-3, 1e-3, 6.0,
                                      1e-4, 2e-4)
    offsets = np.array([row[1] for row in rows])
    gains = np.array([row[2] for row in rows])
    assert np.mean(offsets) == pytest.approx(1e-3, abs=5e-5)
    assert np.std(offsets) == pytest.approx(2e-3, rel=0.03)
    assert np.std(gains) == pytest.approx(1e-3, rel=0.03)
    assert len({row[7] for row in rows}) > 19990


# ---- the model in Icarus and Verilator ----

def write_channels(path, offsets, noise):
    model_params.write_channels(path, [(k, offsets[k], 1.0 + 0.001 * k, 6.0, noise, 2 * noise, 0.0,
                                        7919 * k + 13) for k in range(6)])


def test_model_codes_of_a_staircase(tmp_path):
    print("six buses at n + 0.5 LSB below a 1.5 V reset give codes n in every state seen")
    channels = str(tmp_path / "quiet.channels")
    model_params.write_channels(channels, [(k, 0.0, 1.0, 6.0, 0.0, 0.0, 0.0, k + 1)
                                           for k in range(6)])
    image = model_params.build_icarus(str(tmp_path), 1)
    path = model_params.run_frame(image, str(tmp_path), "staircase", channels, 8,
                                  {"dcs_en": 1, "raw": 0, "base_lsb": 10.5, "column_step_lsb": 7.0})
    states, codes, flags = frame_stats.read_frame(path, 6, 8)
    assert codes.tolist() == [[10, 17, 24, 31, 38, 45]] * 8
    assert not flags.any() and len(set(states.tolist())) > 2


def test_icarus_and_verilator_agree(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed, so the frame model cannot be checked")
    channels = str(tmp_path / "noisy.channels")
    write_channels(channels, [3e-4, -5e-4, 1e-3, 0.0, -2e-4, 7e-4], 1.5e-4)
    settings = {"dcs_en": 1, "raw": 1, "base_lsb": 200.5, "column_step_lsb": 3.0,
                "line_step_lsb": 0.0}
    outputs = []
    for build in (model_params.build_icarus, model_params.build_verilator):
        folder = tmp_path / build.__name__
        folder.mkdir()
        print(f"running {build.__name__}", flush=True)
        image = build(str(folder), 1)
        path = model_params.run_frame(image, str(folder), "frame", channels, 6, settings)
        outputs.append(frame_stats.read_frame(path, 6, 6))
    assert outputs[0][1].tolist() == outputs[1][1].tolist()
    assert outputs[0][0].tolist() == outputs[1][0].tolist()
    print("noise alone moves the codes of a column, so the comparison is not trivial")
    assert len(set(outputs[0][1][:, 0].tolist())) > 1


@pytest.mark.parametrize("name", ["model_map_garbled.map", "no_such.map"])
def test_model_refuses_a_garbled_or_missing_map(tmp_path, name):
    channels = str(tmp_path / "quiet.channels")
    model_params.write_channels(channels, [(k, 0.0, 1.0, 6.0, 0.0, 0.0, 0.0, k + 1)
                                           for k in range(6)])
    image = model_params.build_icarus(str(tmp_path), 1)
    with pytest.raises(BenchError):
        model_params.run_frame(image, str(tmp_path), "bad", channels, 2, {},
                               os.path.join(CASES, name))


def test_model_refuses_a_short_channel_file(tmp_path):
    channels = str(tmp_path / "short.channels")
    model_params.write_channels(channels, [(k, 0.0, 1.0, 6.0, 0.0, 0.0, 0.0, k + 1)
                                           for k in range(5)])
    image = model_params.build_icarus(str(tmp_path), 1)
    with pytest.raises(BenchError):
        model_params.run_frame(image, str(tmp_path), "short", channels, 2, {})
