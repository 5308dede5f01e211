"""Conversion controller: Icarus testbench on the slice model and ngspice co-simulation wrapper."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "ns_ctrl.sv"
WRAPPER = ROOT / "rtl" / "ns_ctrl_cosim.sv"
BENCH = ROOT / "benches" / "ns_ctrl_tb.sv"
MODEL = [ROOT / "model" / name for name in ("ns_column_model.sv", "ns_ramp_model.sv",
                                            "ns_slice_model.sv")]

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
CODE = re.compile(r"ns_ctrl: col (\d) code (\d+) uflow (\d) oflow (\d) state (\d)")
LINE = re.compile(r"ns_ctrl: line state (\d)")
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)

# Line timing in rising edges from the edge that samples line_start
PERIOD_NS = 40.0
FIRST_EDGE_NS = 100.0
SIGNAL_FIRST = 118
PEDESTAL = 24
VDD = 1.2


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the controller cannot be checked")
    return path


def run(command, cwd):
    print("running:", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return result


def channel_of(state, column):
    """Channel that reads a column, from the ns_dcs3 wiring (state 0 is the identity)."""
    rotation = state % 3
    node = (column // 2 + rotation) % 3
    output_index = node if state < 3 else 2 - node
    return 2 * output_index + column % 2


def line_edges(signal_clocks):
    return SIGNAL_FIRST + signal_clocks + 2


def edge_time(line, edge, signal_clocks=168):
    return FIRST_EDGE_NS + (line_edges(signal_clocks) * line + edge) * PERIOD_NS


def test_channel_of_is_a_permutation_per_state():
    for state in range(6):
        channels = [channel_of(state, column) for column in range(6)]
        assert sorted(channels) == list(range(6))
        assert all(channel % 2 == column % 2 for column, channel in enumerate(channels))
    assert [channel_of(0, column) for column in range(6)] == list(range(6))
    assert len({tuple(channel_of(state, c) for c in range(6)) for state in range(6)}) == 6


# The sign-off logic bench runs the whole 256-line frame, so this run stops the frame at 8 lines
def test_controller_bench(tmp_path):
    image = tmp_path / "ns_ctrl_tb.vvp"
    compiled = run([tool("iverilog"), "-g2012", "-o", image, "-s", "ns_ctrl_tb", CONTROLLER, *MODEL,
                    BENCH], ROOT)
    print(compiled.stdout, compiled.stderr)
    assert compiled.returncode == 0, "the testbench does not compile"

    result = run([tool("vvp"), "-n", image, "+frame_lines=8"], tmp_path)
    print(result.stdout, result.stderr)
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    assert lines, "the testbench printed nothing"
    summary = SUMMARY.match(lines[-1])
    assert summary, f"the last line is not a summary: {lines[-1]!r}"
    passed, failed = int(summary.group(1)), int(summary.group(2))
    assert failed == 0, f"{failed} cases failed"
    assert passed >= 30, f"only {passed} cases ran"
    assert "frame of 8 lines, every code checked" in result.stdout
    assert "failures = 0" in result.stdout.splitlines()
    assert "unknown_outputs = 0" in result.stdout.splitlines()
    assert result.returncode == 0


def cmp_source(channel, offset_trip, signal_trip, lines, signal_clocks):
    """PWL source of one comparator, high from its trip count to the end of each conversion."""
    points = [(0.0, 0.0)]
    last_edge = line_edges(signal_clocks) - 1
    for line in range(lines):
        for first, trip, last in ((45, offset_trip, 100), (SIGNAL_FIRST, signal_trip, last_edge)):
            rise = edge_time(line, first + trip, signal_clocks) + PERIOD_NS / 2
            fall = edge_time(line, last, signal_clocks) + PERIOD_NS / 2
            points += [(rise, 0.0), (rise + 1.0, VDD), (fall, VDD), (fall + 1.0, 0.0)]
    values = " ".join(f"{time:.1f}n {volts}" for time, volts in points)
    return f"vcmp{channel} cmp{channel} 0 pwl({values})"


# The default image of the line benches, and the supply bench's image built with -P as make does
# The ids stay lower case, because ngspice lowers the image path in the deck it reads.
@pytest.mark.parametrize("signal_clocks", [None, 112], ids=["default", "short"])
def test_cosim_wrapper(tmp_path, signal_clocks):
    image = tmp_path / "ns_ctrl_cosim.vvp"
    override = [] if signal_clocks is None else [f"-Pns_ctrl_cosim.SIGNAL_CLOCKS={signal_clocks}"]
    compiled = run([tool("iverilog"), "-g2012", "-o", image, "-s", "ns_ctrl_cosim", *override,
                    CONTROLLER, WRAPPER], ROOT)
    print(compiled.stdout, compiled.stderr)
    assert compiled.returncode == 0, "the wrapper does not compile"
    signal_clocks = signal_clocks or 168
    phs_off = SIGNAL_FIRST + signal_clocks

    def at(line, edge):
        return edge_time(line, edge, signal_clocks)

    # Unequal values per channel, so that a swapped bit or a wrong restore shows, and both ends
    # of the window with an offset of 12 LSB
    offsets = [-3, 5, 0, -8, 12, -10]
    values = [10, 25, 37, 51, signal_clocks - PEDESTAL - 17, 0]
    cmp_lines = [cmp_source(ch, PEDESTAL + offsets[ch], PEDESTAL + offsets[ch] + values[ch], 2,
                            signal_clocks) for ch in range(6)]

    # Output samples: (name, node, line, edge after which it is read)
    samples = [
        ("phaz_10", "phaz", 0, 10), ("phr_10", "phr", 0, 10), ("phs_10", "phs", 0, 10),
        ("phr_41", "phr", 0, 41), ("phaz_41", "phaz", 0, 41), ("phaz_42", "phaz", 0, 42),
        ("ramp_rst_42", "ramp_rst", 0, 42), ("ramp_rst_44", "ramp_rst", 0, 44),
        ("ramp_run_44", "ramp_run", 0, 44), ("ramp_run_60", "ramp_run", 0, 60),
        ("ramp_rst_60", "ramp_rst", 0, 60), ("phs_last", "phs", 0, phs_off - 1),
        ("phs_off", "phs", 0, phs_off),
        ("cmp_en_43", "cmp_en", 0, 43), ("cmp_en_44", "cmp_en", 0, 44),
        ("cmp_en_91", "cmp_en", 0, 91), ("cmp_en_92", "cmp_en", 0, 92),
        ("cmp_en_116", "cmp_en", 0, 116), ("cmp_en_117", "cmp_en", 0, 117),
        ("cmp_en_last", "cmp_en", 0, phs_off - 2), ("cmp_en_off", "cmp_en", 0, phs_off - 1),
    ]
    samples += [(f"sel{k}_reset", f"sel{k}", 0, -1) for k in range(1, 6)]
    samples += [(f"sel{k}_l0", f"sel{k}", 0, 10) for k in range(1, 6)]
    samples += [(f"sel{k}_l1", f"sel{k}", 1, 10) for k in range(1, 6)]
    measures = [f"meas tran {name} find v({node}) at={at(line, edge) + PERIOD_NS / 2:.1f}n"
                for name, node, line, edge in samples]
    stop = at(1, line_edges(signal_clocks) + 8)

    deck = f"""* ns_ctrl_cosim port order and log lines
vclk clk 0 pulse(0 {VDD} 19.5n 0.2n 0.2n 19.8n 40n)
vrst rstn 0 pwl(0 {VDD} 10n {VDD} 10.2n 0 50n 0 50.2n {VDD})
vline line_start 0 pwl(0 0 90n 0 90.2n {VDD} 130n {VDD} 130.2n 0
+ {at(1, 0) - 10:.1f}n 0 {at(1, 0) - 9.8:.1f}n {VDD}
+ {at(1, 0) + 30:.1f}n {VDD} {at(1, 0) + 30.2:.1f}n 0)
vdcs dcs_en 0 {VDD}
vraw raw 0 0
{chr(10).join(cmp_lines)}
ain [clk rstn line_start dcs_en raw cmp0 cmp1 cmp2 cmp3 cmp4 cmp5]
+ [d_clk d_rstn d_line d_dcs d_raw d_cmp0 d_cmp1 d_cmp2 d_cmp3 d_cmp4 d_cmp5] bridge_in
.model bridge_in adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=10p fall_delay=10p
actrl [d_clk d_rstn d_line d_dcs d_raw d_cmp0 d_cmp1 d_cmp2 d_cmp3 d_cmp4 d_cmp5]
+ [d_phaz d_phr d_phs d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_ramp_rst d_ramp_run d_cmp_en] controller
.model controller d_cosim simulation="ivlng" delay=300p sim_args=["{image}"]
aout [d_phaz d_phr d_phs d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_ramp_rst d_ramp_run d_cmp_en]
+ [phaz phr phs sel1 sel2 sel3 sel4 sel5 ramp_rst ramp_run cmp_en] bridge_out
* The wrapper sends its outputs inverted
.model bridge_out dac_bridge out_low={VDD} out_high=0 t_rise=100p t_fall=100p
.control
set num_threads=1
tran 1n {stop:.1f}n
{chr(10).join(measures)}
.endc
.end
"""
    deck_path = tmp_path / "cosim.cir"
    deck_path.write_text(deck)
    result = run([tool("ngspice"), "-b", deck_path], tmp_path)
    print(result.stdout[-4000:], result.stderr[-2000:])
    assert result.returncode == 0, "ngspice failed"

    # Phases and select lines, in the order of the output vector
    figures = {name: float(value) for name, value in MEASURE.findall(result.stdout)}
    high = {name: figures[name] > VDD / 2 for name, *_ in samples if name in figures}
    assert len(high) == len(samples), f"missing measures: {set(n for n, *_ in samples) - set(high)}"
    expected_high = {
        "phaz_10": True, "phr_10": True, "phs_10": True, "phr_41": False, "phaz_41": True,
        "phaz_42": False, "ramp_rst_42": True,
        "ramp_rst_44": True, "ramp_run_44": False, "ramp_run_60": True, "ramp_rst_60": False,
        "phs_last": True, "phs_off": False,
        "cmp_en_43": False, "cmp_en_44": True, "cmp_en_91": True, "cmp_en_92": False,
        "cmp_en_116": False, "cmp_en_117": True, "cmp_en_last": True, "cmp_en_off": False,
    }
    # Identity after reset, line 0 in state 1 and line 1 in state 3
    expected_high.update({f"sel{k}_reset": k in (1, 4) for k in range(1, 6)})
    expected_high.update({f"sel{k}_l0": k in (2, 4) for k in range(1, 6)})
    expected_high.update({f"sel{k}_l1": k in (1, 5) for k in range(1, 6)})
    wrong = {name: high[name] for name in expected_high if high[name] != expected_high[name]}
    assert not wrong, f"outputs at the wrong level: {wrong}"

    # Log lines: two line states, then six codes per line restored with their own state
    states = [int(state) for state in LINE.findall(result.stdout)]
    assert states == [1, 3], f"line states {states}"
    codes = [tuple(int(field) for field in match) for match in CODE.findall(result.stdout)]
    assert len(codes) == 12, f"{len(codes)} code lines"
    for index, (column, code, under, over, state) in enumerate(codes):
        line = index // 6
        assert column == index % 6
        assert state == states[line]
        assert code == values[channel_of(state, column)], f"line {line} column {column}"
        assert (under, over) == (0, 0)
