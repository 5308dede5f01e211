"""Tests of the stability bench's loop cutting and log reading."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import stab_bench  # noqa: E402
from stab_bench import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


def devices(subckt_text):
    lines = subckt_text.splitlines()
    return {line.split()[0]: line.split()[1:5] for line in lines if line.startswith("X")}


def test_switches_and_sensing_gates_are_cut():
    text, moved = stab_bench.open_preamp(read_case("stab_preamp.spice"))
    assert moved == {"OUTP_SW": 1, "OUTN_SW": 1, "GATE_P": 1, "GATE_N": 1}
    assert ".subckt ns_preamp_open XP XN OUTP OUTN PHAZH PHAZBH VBN VBP AVDD VSS " \
        "OUTP_SW OUTN_SW GATE_P GATE_N" in text
    nodes = devices(text)
    assert nodes["XMS1"] == ["XP", "PHAZH", "OUTN_SW", "VSS"]
    assert nodes["XM6"] == ["T", "GATE_P", "VSS", "VSS"]
    assert nodes["XM7"] == ["T", "GATE_N", "VSS", "VSS"]


def test_switch_is_cut_at_its_output_end_either_way_round():
    text, _ = stab_bench.open_preamp(read_case("stab_preamp.spice"))
    assert devices(text)["XMS2"] == ["OUTP_SW", "PHAZH", "XN", "VSS"]


def test_everything_else_is_kept():
    text, _ = stab_bench.open_preamp(read_case("stab_preamp.spice"))
    nodes = devices(text)
    assert nodes["XM2A"] == ["OUTN", "XP", "S", "VSS"]
    assert nodes["XM3B"] == ["OUTP", "XN", "S", "VSS"]
    assert nodes["XMD1"] == ["XP", "PHAZBH", "XP", "VSS"]
    assert nodes["XMD2"] == ["XN", "PHAZBH", "XN", "VSS"]
    assert nodes["XCWON"][:2] == ["OUTN", "VSS"]
    assert "XMB0" not in text
    assert text.rstrip().endswith(".ends ns_preamp_open")


def test_one_sided_sensing_is_cut_as_drawn():
    # both triode gates on OUTP: each is cut where it is, so the balance figure can show it
    faulty = read_case("stab_preamp.spice").replace("XM7 T OUTN VSS VSS", "XM7 T OUTP VSS VSS")
    text, moved = stab_bench.open_preamp(faulty)
    assert moved["GATE_P"] == 2 and moved["GATE_N"] == 0
    assert devices(text)["XM7"][1] == "GATE_P"


def test_no_sensing_gate_is_refused():
    faulty = read_case("stab_preamp.spice").replace("XM7 T OUTN VSS VSS", "XM7 T T VSS VSS")
    faulty = faulty.replace("XM6 T OUTP VSS VSS", "XM6 T T VSS VSS")
    with pytest.raises(BenchError, match="no gate on OUTP or OUTN"):
        stab_bench.open_preamp(faulty)


def test_missing_switch_is_refused():
    faulty = read_case("stab_preamp.spice").replace("XMS2 OUTP PHAZH XN", "XMS2 XN PHAZH XN")
    with pytest.raises(BenchError, match="auto-zero switches"):
        stab_bench.open_preamp(faulty)


def test_old_phase_ports_are_refused():
    old = read_case("stab_preamp.spice").replace("PHAZH PHAZBH VBN", "PHAZ PHAZB VBN")
    with pytest.raises(BenchError, match="no port PHAZH"):
        stab_bench.open_preamp(old)


def test_missing_cell_is_refused():
    with pytest.raises(BenchError, match="no subcircuit"):
        stab_bench.open_preamp(".subckt ns_bias A B\n.ends\n")


def test_figures_are_read_and_other_values_ignored():
    figures, errors = stab_bench.read_figures(read_case("stab_log.txt"))
    assert errors == []
    assert figures == {"az_level_v": 0.871296, "az_low_mv": 75.2683, "az_high_mv": 102.459,
                       "gain_db": 32.9436, "bw_hz": 2.5521e6, "psrr_db": 47.7064,
                       "pm_az_deg": 91.8682, "ugf_az_hz": 1.1787e7, "a0_az_db": 32.9436,
                       "pm_cm_az_deg": 101.955, "ugf_cm_az_hz": 1.05281e6, "a0_cm_az_db": 15.2811,
                       "pm_cm_conv_deg": 86.3259, "ugf_cm_conv_hz": 1.04272e7,
                       "a0_cm_conv_db": 25.3095, "cm_balance": 1.0}


def test_errors_and_repeats_void_the_run():
    log = read_case("stab_log.txt") + "pm_cm_conv_deg = 50\nError: no such vector t_cm_conv\n"
    _, errors = stab_bench.read_figures(log)
    assert "pm_cm_conv_deg printed twice" in errors
    assert "Error: no such vector t_cm_conv" in errors


def test_missing_margin_is_not_a_figure():
    log = read_case("stab_log.txt").replace("pm_cm_az_deg = 101.955\n", "")
    figures, _ = stab_bench.read_figures(log)
    assert "pm_cm_az_deg" not in figures
    assert "pm_cm_az_deg" in stab_bench.REQUIRED


def test_common_mode_margin_is_the_worse_state():
    figures, _ = stab_bench.read_figures(read_case("stab_log.txt"))
    assert stab_bench.common_mode_margin(figures) == (86.3259, "conv")
    figures["pm_cm_az_deg"] = 60.0
    assert stab_bench.common_mode_margin(figures) == (60.0, "az")


@pytest.mark.parametrize("state", ["az", "conv"])
def test_both_states_are_required(state):
    figures, _ = stab_bench.read_figures(read_case("stab_log.txt"))
    del figures[f"pm_cm_{state}_deg"]
    assert [name for name in stab_bench.REQUIRED if name not in figures] == [f"pm_cm_{state}_deg"]


def test_includes_are_made_absolute():
    deck = "Title\n.include spice/ns_column.sp\nr1 a 0 1k\n.end\n"
    text = stab_bench.compose(deck, "/h.spice", "/n.spice", "/o.spice")
    lines = text.splitlines()
    assert lines[:4] == ["Title", ".include /h.spice", ".include /n.spice", ".include /o.spice"]
    assert lines[4] == f".include {os.path.join(stab_bench.ROOT, 'spice', 'ns_column.sp')}"
    with pytest.raises(BenchError, match="cannot find"):
        stab_bench.compose("Title\n.include nowhere.sp\n", "/h", "/n", "/o")


@pytest.mark.parametrize("value", [-3.0, 181.0, 268.0])
def test_margin_outside_its_range_fails(value):
    assert stab_bench.margin_errors({"pm_az_deg": value, "gain_db": 300.0})
    assert stab_bench.margin_errors({"pm_az_deg": 60.0, "pm_cm_conv_deg": 90.0}) == []


FLAT_COLUMN = """\
.subckt ns_column CH RAMP VREF PHSH PHRH PHAZH PHAZBH CLK CMP VBN VBP VBL AVDD DVDD VSS
X0 xp PHAZH outn VSS sg13_hv_nmos w=0.6u l=0.6u
X1 outp PHAZH xn VSS sg13_hv_nmos w=0.6u l=0.6u
X2 xp PHAZBH xp VSS sg13_hv_nmos w=0.3u l=0.6u
X3 xp_t outp VSS VSS sg13_hv_nmos w=0.6u l=0.9u
X4 xp_t outn VSS VSS sg13_hv_nmos w=0.6u l=0.9u
X5 xl_x1 outp xl_tl VSS sg13_lv_nmos w=0.5u l=0.5u
X6 xp_s VBN xp_t VSS sg13_lv_nmos w=8u l=2u
X7 outn VBP AVDD AVDD sg13_lv_pmos w=8u l=2u
C0 outp xl_a1 1f
.ends
"""


def test_flat_column_is_cut_on_thick_oxide_only():
    text, moved, found = stab_bench.open_column(FLAT_COLUMN)
    assert moved == {"OUTP_SW": 1, "OUTN_SW": 1, "GATE_P": 1, "GATE_N": 1}
    assert found == {"m1": "x6", "m4": "x7"}
    nodes = devices(text)
    assert nodes["X0"] == ["xp", "PHAZH", "OUTN_SW", "VSS"]
    assert nodes["X1"] == ["OUTP_SW", "PHAZH", "xn", "VSS"]
    assert nodes["X3"][1] == "GATE_P"
    assert nodes["X5"][1] == "outp"
    assert "C0 outp xl_a1 1f" in text


def test_column_deck_places_one_opened_channel():
    deck = ("Title\n.include spice/ns_column.sp\nxs0 a b ns_sample\nxp0 c d ns_preamp_open\n"
            "xl0 e f ns_latch\nxh xs0.pr h level_hold\nxh1 xc1.xs.pr h level_hold\n"
            "let low = v(xp0.s) - v(xp0.t) - @n.xp0.xm1.nsg13_lv_nmos[vdss]\n.end\n")
    text = stab_bench.column_deck(deck, {"m1": "x6", "m4": "x7"})
    assert "ns_column.sp" not in text
    assert text.count("ns_column_open") == 1
    assert "xh pr0 h level_hold" in text and "xh1 xc1.xs_pr h level_hold" in text
    assert "v(s0) - v(t0) - @n.x0.x6.nsg13_lv_nmos[vdss]" in text
