"""Tests of the noise bench arithmetic and its failure paths."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import noise_bench  # noqa: E402
from noise_bench import BenchError, difference_power  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ---- decision spacing ----

def test_spacing_follows_line_timing():
    spacings = noise_bench.decision_spacings()
    assert len(spacings) == 1024
    # 24 clocks left of the offset conversion, 25 of transfer, 24 of pedestal
    assert spacings[0] == pytest.approx(73 * 40e-9)
    assert spacings[1023] == pytest.approx(1096 * 40e-9)
    assert np.allclose(np.diff(spacings), 40e-9)


# ---- difference filter ----

@pytest.mark.parametrize("spacing", [2.92e-6, 43.84e-6])
def test_white_band_closed_form(spacing):
    # a constant density is exactly linear, so two points must give the exact answer
    density, band = 3e-15, 5e6
    omega = 2 * math.pi * spacing
    expected = 2 * density * band - 2 * density * math.sin(omega * band) / omega
    assert difference_power([0, band], [density, density], spacing) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("spacing", [1e-7, 2.92e-6, 43.84e-6])
def test_one_pole_closed_form(spacing):
    # single-pole density: 2 S0 (pi fc / 2) (1 - exp(-2 pi fc dt))
    density, corner = 1e-14, 3e5
    frequency = np.concatenate([[0.0], np.logspace(math.log10(corner) - 4, math.log10(corner) + 5, 1801)])
    psd = density / (1 + (frequency / corner) ** 2)
    expected = 2 * density * math.pi * corner / 2 * (1 - math.exp(-2 * math.pi * corner * spacing))
    assert difference_power(frequency, psd, spacing) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("spacing", [2.92e-6, 43.84e-6])
def test_random_walk_grows_with_spacing(spacing):
    # K / f^2 through the difference gives 2 pi^2 K dt, so slow noise counts more at long spacing
    level = 1e-9
    frequency = np.logspace(math.log10(1e-4 / spacing), math.log10(1e4 / spacing), 1601)
    psd = level / frequency ** 2
    expected = 2 * math.pi ** 2 * level * spacing
    assert difference_power(frequency, psd, spacing) == pytest.approx(expected, rel=2e-3)


def test_zero_spacing_cancels_everything():
    assert difference_power([1.0, 10.0, 100.0], [1.0, 1.0, 1.0], 0.0) == 0.0


def test_white_noise_doubles_through_the_difference():
    # far above 1 / dt the two decisions are independent, so the power is twice one decision
    frequency = np.linspace(1e6, 1e8, 200001)
    psd = np.full_like(frequency, 1e-16)
    single = 1e-16 * (frequency[-1] - frequency[0])
    assert difference_power(frequency, psd, 43.84e-6) == pytest.approx(2 * single, rel=1e-4)


@pytest.mark.parametrize("frequency, psd", [
    ([1.0, 2.0, 3.0], [1.0, -1.0, 1.0]),            # negative density
    ([1.0, 2.0, 3.0], [1.0, float("nan"), 1.0]),    # not a number
    ([1.0, 3.0, 2.0], [1.0, 1.0, 1.0]),             # frequencies out of order
    ([1.0, 2.0], [1.0, 1.0, 1.0]),                  # lengths differ
    ([1.0], [1.0]),                                 # one point
])
def test_difference_rejects_bad_spectra(frequency, psd):
    with pytest.raises(BenchError):
        difference_power(frequency, psd, 1e-6)


# ---- sampled kT/C ----

def test_ktc_counts_only_samples_taken_at_each_decision():
    terms = [("latch", 1e-9, "each"), ("auto-zero", 5e-9, "once"), ("other", 3e-9, "each")]
    assert noise_bench.ktc_power(terms) == pytest.approx(8e-9)
    assert noise_bench.ktc_power(list(reversed(terms))) == pytest.approx(8e-9)
    assert noise_bench.ktc_power([("auto-zero", None, "once")]) == 0.0


@pytest.mark.parametrize("term", [
    ("latch", 1e-9, "sometimes"),
    ("latch", None, "each"),
    ("latch", -1e-9, "each"),
    ("latch", float("inf"), "each"),
])
def test_ktc_rejects_bad_terms(term):
    with pytest.raises(BenchError):
        noise_bench.ktc_power([term])


# ---- ngspice output ----

def test_read_values():
    text = "Note: no\nvg = 2.420189e+00\nxp = 8.259831e-01\nv(x) = 1\n"
    assert noise_bench.read_values(text, ["vg", "xp"]) == {"vg": 2.420189, "xp": 0.8259831}


@pytest.mark.parametrize("text", [
    "vg = 2.4\n",                    # xp missing
    "vg = 2.4\nxp = abc\n",          # garbled
    "vg = 2.4\nxp = nan\n",          # not finite
    "",
])
def test_read_values_rejects(text):
    with pytest.raises(BenchError):
        noise_bench.read_values(text, ["vg", "xp"])


@pytest.mark.parametrize("line", [
    "Error: &vg_bus: no such variable.",
    "Note: Transient op started",
    "doAnalyses: TRAN:  Timestep too small; time = 2.9e-13",
])
def test_check_log_rejects(line):
    with pytest.raises(BenchError):
        noise_bench.check_log("Note: Dynamic gmin stepping completed\n" + line + "\n", "deck.sp")


def test_check_log_passes_notes():
    noise_bench.check_log("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 181\n", "deck.sp")


def test_read_raw_and_devices():
    names, table = noise_bench.read_raw(os.path.join(CASES, "noise_spectrum_raw.txt"))
    assert names[0] == "frequency" and table.shape == (3, 8)
    assert table[2, 0] == pytest.approx(1e5)
    devices = noise_bench.device_spectra(names, table)
    assert sorted(devices) == ["n.xcol.xp.xm2.nsg13_lv_nmos", "rramp"]
    total = table[:, names.index("onoise_spectrum")]
    assert np.allclose(sum(d ** 2 for d in devices.values()), total ** 2)


@pytest.mark.parametrize("name", ["noise_truncated_raw.txt", "no_such_file.txt", "garbled_wrdata.txt"])
def test_read_raw_rejects(name):
    with pytest.raises(BenchError):
        noise_bench.read_raw(os.path.join(CASES, name))


def test_read_wrdata_rejects():
    with pytest.raises(BenchError):
        noise_bench.read_wrdata(os.path.join(CASES, "garbled_wrdata.txt"), 4)
    with pytest.raises(BenchError):
        noise_bench.read_wrdata(os.path.join(CASES, "no_such_file.txt"), 4)


# ---- switch check ----

def switch_spectra(scale):
    frequency = np.array([1e3, 1e4, 1e5])
    gain, temperature, conductance = 10.0, 300.0, 2e-4
    density = math.sqrt(4 * noise_bench.BOLTZMANN * temperature / conductance) * gain
    devices = {name: np.full(3, density) for name in noise_bench.SWITCHES.values()}
    devices["n.xcol.xs.xmss.nsg13_hv_nmos"] = np.full(3, density * scale)
    total = np.sqrt(sum(d ** 2 for d in devices.values()))
    return frequency, total, devices, [conductance] * 3, gain, temperature


def test_switch_check_passes_resistor_noise():
    noise_bench.check_spectra(*switch_spectra(1.0))


def test_switch_check_rejects_low_switch_noise():
    with pytest.raises(BenchError):
        noise_bench.check_spectra(*switch_spectra(0.3))


def test_switch_check_rejects_missing_power():
    frequency, total, devices, gds, gain, temperature = switch_spectra(1.0)
    with pytest.raises(BenchError):
        noise_bench.check_spectra(frequency, total * 1.2, devices, gds, gain, temperature)
    devices["n.xdcs.xmin0_1.nsg13_hv_nmos"] = np.array([1e-8, float("nan"), 1e-8])
    with pytest.raises(BenchError):
        noise_bench.check_spectra(frequency, total, devices, gds, gain, temperature)


def test_first_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert noise_bench.first_crossing(time, np.array([0.0, 0.5, 2.0, 3.0]), 1.0) == 2.0
    with pytest.raises(BenchError):
        noise_bench.first_crossing(time, np.zeros(4), 1.0)


# ---- the command ----

def run_script(environment):
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "noise_bench.py")],
                          env=environment, capture_output=True, text=True, timeout=120)


def test_command_without_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = run_script(environment)
    assert result.returncode != 0
    assert "vn_uv" not in result.stdout


def test_command_with_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt",
                       SIGNOFF_TEMP="27")
    result = run_script(environment)
    assert result.returncode != 0
    assert "vn_uv" not in result.stdout
    assert "missing" in result.stderr


def test_failed_ngspice_run_fails(tmp_path):
    print("running ngspice on a deck with an unknown subcircuit")
    with pytest.raises(BenchError):
        noise_bench.run_ngspice(str(tmp_path), "broken.sp",
                                "Broken deck\nx1 a b no_such_cell\n.op\n.end\n")


# ---- referral to the bus, known answers ----

def test_referral_divides_by_the_gain_squared():
    # white density at the latch input over a band, gain 0.4 from the bus: far above 1 / dt the
    # two decisions are independent, so the bus sees 2 S B / G^2
    frequency = np.linspace(1e6, 1e8, 200001)
    density = np.full_like(frequency, 4e-8)
    spacing = [43.84e-6]
    worst, power = noise_bench.refer_difference(frequency, density, 0.4, spacing)
    expected = 2 * (4e-8) ** 2 * (frequency[-1] - frequency[0]) / 0.4 ** 2
    assert worst == 0
    assert power == pytest.approx(expected, rel=1e-3)


def test_referral_picks_the_worst_spacing_in_either_order():
    frequency = np.logspace(0, 6, 1201)
    density = np.sqrt(1e-12 / frequency)
    short, long = 2.92e-6, 43.84e-6
    forward = noise_bench.refer_difference(frequency, density, 0.5, [short, long])
    backward = noise_bench.refer_difference(frequency, density, 0.5, [long, short])
    assert forward[0] == 1 and backward[0] == 0
    assert forward[1] == pytest.approx(backward[1])


@pytest.mark.parametrize("gain", [0.0, -0.4, float("nan")])
def test_referral_rejects_a_bad_gain(gain):
    with pytest.raises(BenchError):
        noise_bench.refer_difference([1.0, 2.0], [1e-8, 1e-8], gain, [1e-6])


def test_latch_variance_known_answer():
    # 1e13 V per coulomb, 10 fF on each of A1 and A2, 300 K, gain 0.4
    kelvin, node, response, gain = 300.0, 10e-15, 1e13, 0.4
    expected = response ** 2 * 1.380649e-23 * kelvin * 2 * node / gain ** 2
    assert noise_bench.latch_input_variance(response, node, kelvin, gain) == pytest.approx(expected)
    assert math.sqrt(expected) == pytest.approx(2.5 * 1e13 * math.sqrt(2 * 1.380649e-23 * 300 * 1e-14),
                                                rel=1e-9)
    with pytest.raises(BenchError):
        noise_bench.latch_input_variance(response, node, kelvin, 0.0)


def test_input_gain_is_output_over_input():
    frequency = np.logspace(2, 6, 81)
    inoise = np.full_like(frequency, 1e-7)
    table = np.column_stack([frequency, 0.4 * inoise, inoise])
    names = ["frequency", "onoise_spectrum", "inoise_spectrum"]
    assert noise_bench.input_gain(frequency, names, table) == pytest.approx(0.4)


# ---- latch balance ----

def balance(residue_of, tries=noise_bench.LATCH_TRIES):
    """Run the bench's balance search on a residue function of the XP offset."""
    offset, negative, positive = 0.0, None, None
    for _ in range(tries):
        residue = residue_of(offset)
        if abs(residue) < noise_bench.LATCH_LEVEL / 4:
            return offset
        slope_step = residue_of(offset + noise_bench.LATCH_STEP) - residue
        offset, negative, positive = noise_bench.next_offset(offset, residue, slope_step,
                                                             negative, positive)
    return None


def test_balance_linear_is_one_secant_step():
    # residue 1 mV per uV around a trip at +37 uV: one secant step lands on it
    def residue_of(offset):
        return 1e3 * (offset - 37e-6)
    assert balance(residue_of) == pytest.approx(37e-6, abs=1e-9)


def test_balance_saturating_residue_converges_inside_bracket():
    # a regenerating latch: the residue saturates at 300 mV 20 uV off the trip, so the
    # secant from a saturated point overshoots; the reach and the bracket bring it back
    trip = -230e-6

    def residue_of(offset):
        return 0.3 * math.tanh((offset - trip) / 20e-6)
    found = balance(residue_of)
    assert found is not None
    assert abs(residue_of(found)) < noise_bench.LATCH_LEVEL / 4
    assert found == pytest.approx(trip, abs=1e-6)


def test_balance_gentle_residue_few_steps():
    # 1 mV per uV near the trip, saturating at 300 mV: a few secant steps
    trip = -230e-6

    def residue_of(offset):
        return 0.3 * math.tanh((offset - trip) / 300e-6)
    assert balance(residue_of, tries=5) == pytest.approx(trip, abs=3e-6)


def test_balance_inverted_residue():
    # the residue falls as the offset rises: the bracket still holds the trip
    trip = 550e-6

    def residue_of(offset):
        return -0.3 * math.tanh((offset - trip) / 30e-6)
    found = balance(residue_of)
    assert found == pytest.approx(trip, abs=1e-6)


def test_balance_without_response_fails():
    with pytest.raises(BenchError):
        noise_bench.next_offset(0.0, 0.1, 0.0, None, None)
