# Line bench: codes, supply shift, power and the model's agreement

import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line_meas  # noqa: E402
import model_params  # noqa: E402
import noise_bench  # noqa: E402
from line_meas import LSB, TCLK, MeasurementError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = "benches/line_bench.sp"
MODEL = ["rtl/ns_ctrl.sv", "model/ns_column_model.sv", "model/ns_slice_model.sv",
         "model/ns_ramp_model.sv", "benches/agree_tb.sv"]
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
PROBE = re.compile(r"v\(([\w.]+)\)")
# instances inside ns_column, whose nets the extraction names xl_b1 and so on
COLUMN_PARTS = ("xs", "xp", "xl")

NAMES = ([f"col{k}" for k in range(6)] + [f"cmp{k}" for k in range(6)]
         + ["phaz", "ramp", "clk", "avdd", "dvdd"]
         + [name for k in range(6) for name in (f"xp{k}", f"xn{k}")]
         + [name for k in range(6) for name in (f"outp{k}", f"outn{k}")])
SUPPLIES = ["avdd", "dvdd", "vddh"]

# lines of the run: the first follows the operating point, the clean and the disturbed line
# each follow a whole line
LINES = 3
CLEAN, DISTURBED = 1, 2

# CS and CR are equal capacitors, and the trip point leaves the parasitics on XP out, so the
# model's signal gain is one. The full-scale row bounds the drawn column's gain error to about
# 0.04 %, which is 0.04 LSB at the highest test code.
GAIN = 1.0

# power of a whole line of the specification's timing
# clocks of the two conversions, whose decisions are counted (edges 45 to 92 and 118 to 1189),
# and the 72 outside them
LINE_CLOCKS = 1192
CLOCKED_CLOCKS = 48 + 1072
COLUMNS = 6

# clocks of the clean line whose energy is measured, as edge positions from the line start
# Clocked clocks lie well inside the signal conversion (edges 118 to 285), idle ones in the
# select, reset and auto-zero phases (edges 0 to 41) and the transfer (edges 94 to 117).
CLOCKED_WINDOWS = [(122, 282)]
IDLE_WINDOWS = [(0, 42), (96, 116)]

LINE_TIMEOUT = 4500


class BenchError(Exception):
    pass


def say(text):
    print(f"line_bench: {text}", flush=True)


# ---- decks ----

def subcircuit_names(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def drop_subcircuits(text, names):
    """Remove the definitions of the named subcircuits, which the sign-off netlist holds."""
    kept, skipping = [], False
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt" and len(tokens) > 1:
            skipping = tokens[1].lower() in names
        if not skipping:
            kept.append(line)
        if tokens and tokens[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept)


def inline(path, depth=0):
    """Deck text with the project's own includes written in; kit includes stay as they are."""
    if depth > 8:
        raise BenchError(f"includes nest too deep at {path}")
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    out = []
    for line in lines:
        match = INCLUDE.match(line.strip())
        target = os.path.join(ROOT, match.group(1)) if match else None
        if target and os.path.isfile(target):
            out.append(f"* {line.strip()}")
            out.extend(inline(target, depth + 1).splitlines())
        else:
            out.append(line)
    return "\n".join(out)


def extracted_probes(text):
    """Probes of nets inside a drawn column under the extraction's flat names."""
    def rename(match):
        parts = match.group(1).split(".")
        for index in range(1, len(parts) - 1):
            if parts[index] in COLUMN_PARTS:
                parts[index:index + 2] = [f"{parts[index]}_{parts[index + 1]}"]
                break
        return f"v({'.'.join(parts)})"
    return PROBE.sub(rename, text)


def bench_deck(deck, header, netlist):
    """A project deck under the corner's header and the sign-off netlist of the listed cells."""
    with open(netlist, encoding="utf-8") as handle:
        cells_text = handle.read()
    cells = subcircuit_names(cells_text)
    if not {"ns_switch6", "ns_column"} <= cells:
        raise BenchError(f"{netlist} does not define ns_switch6 and ns_column")
    text = drop_subcircuits(inline(os.path.join(ROOT, deck)), cells)
    if re.search(r"\bxl_\w+", cells_text):
        text = extracted_probes(text)
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", ROOT)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


# ---- measurements of the run ----

def energies(supply, edges, windows, voltages):
    """Energy per clock from each supply over the clocks between the given edge pairs, in J.

    supply holds the time and each source's current, which flows into its positive terminal,
    so the energy delivered is minus the integral of the current times the source voltage.
    """
    time = supply["time"]
    total = {name: 0.0 for name in voltages}
    clocks = 0
    for first, last in windows:
        if not 0 <= first < last < len(edges):
            raise MeasurementError(f"clock window {first} to {last} lies outside the line")
        start, stop = edges[first], edges[last]
        if start < time[0] or stop > time[-1]:
            raise MeasurementError("a clock window lies outside the run")
        inside = (time > start) & (time < stop)
        points = np.concatenate(([start], time[inside], [stop]))
        for name, voltage in voltages.items():
            current = np.interp(points, time, supply[name])
            total[name] += -voltage * float(np.sum(0.5 * (current[1:] + current[:-1])
                                                   * np.diff(points)))
        clocks += last - first
    return {name: value / clocks for name, value in total.items()}


def line_power(clocked, idle, clocked_clocks=CLOCKED_CLOCKS, line_clocks=LINE_CLOCKS,
               period=TCLK):
    """Mean power of a whole line from the energies of one clocked and one idle clock, in W."""
    if not 0 < clocked_clocks <= line_clocks:
        raise MeasurementError(f"{clocked_clocks} clocked clocks in a {line_clocks}-clock line")
    idle_clocks = line_clocks - clocked_clocks
    return (clocked_clocks * clocked + idle_clocks * idle) / (line_clocks * period)


def read_supply(path):
    return line_meas.read_wrdata(path, SUPPLIES)


def line_edges(wave, t_release):
    """Rising clock edges of one line, indexed by position from its start (edge 0)."""
    clk = wave["clk"]
    edges = line_meas.crossings(wave["time"], clk, 0.5 * float(np.max(clk)), rising=True)
    index = int(np.argmin(np.abs(edges - t_release)))
    if not 0 < t_release - edges[index] < 0.25 * TCLK:
        raise MeasurementError("PHAZ does not fall just after a clock edge")
    first = index - line_meas.PHAZ_EDGE
    if first < 0:
        raise MeasurementError("the run starts after the line's first edge")
    return edges[first:first + line_meas.LINE_EDGES]


def release_times(wave):
    """Falling edge of PHAZ in each line of the run."""
    time, phaz = wave["time"], wave["phaz"]
    level = 0.5 * float(np.max(phaz))
    rises = line_meas.crossings(time, phaz, level, rising=True)
    falls = line_meas.crossings(time, phaz, level, rising=False)
    falls = falls[falls > rises[0]] if rises.size else falls[:0]
    if falls.size != LINES:
        raise MeasurementError(f"PHAZ falls {falls.size} times, expected once in each of {LINES} lines")
    return list(falls)


def supply_swings(wave, edges):
    """Peak-to-peak AVDD and DVDD over one line's conversions, in V."""
    time = wave["time"]
    keep = (time > edges[line_meas.PHAZ_EDGE]) & (time < edges[-1])
    return {name: float(np.ptp(wave[name][keep])) for name in ("avdd", "dvdd")}


# ---- the model ----

def model_input(rows, params):
    lines = [f"step {row['column']} {row['d']:.6f}" for row in sorted(rows, key=lambda r: r["column"])]
    for channel in range(6):
        lines.append(f"channel {channel} {params['offset']:.9e} {GAIN:.6f} "
                     f"{params['delay'] * 1e9:.4f}")
    return "\n".join(lines) + "\n"


def run_model(folder, text, lines=1):
    """Every line's codes of the model run through the given number of lines."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    path = os.path.join(folder, "model_params.txt")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    image = os.path.join(folder, "agree_tb.vvp")
    sources = [os.path.join(ROOT, name) for name in MODEL]
    build = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "agree_tb", *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    say(f"running the model through {lines} lines in Icarus")
    run = subprocess.run(["vvp", "-n", image, f"+params={path}", f"+lines={lines}"], cwd=folder,
                         capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, "model.log"), "w", encoding="utf-8") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or "agree_tb: done" not in run.stdout:
        raise BenchError(f"the model run failed (status {run.returncode})")
    found = line_meas.read_code_lines(run.stdout)
    if len(found) != lines:
        raise MeasurementError(f"the model sent {len(found)} lines of codes, expected {lines}")
    return found


def differences(transistor, model):
    """Per column, model code less transistor code, and the largest magnitude."""
    if sorted(transistor) != list(range(6)) or sorted(model) != list(range(6)):
        raise MeasurementError("a line lacks the codes of some columns")
    rows = []
    for column in range(6):
        code_t, uflow_t, oflow_t, state_t = transistor[column]
        code_m, uflow_m, oflow_m, state_m = model[column]
        if uflow_t or oflow_t or uflow_m or oflow_m:
            raise MeasurementError(f"column {column} is flagged")
        if state_t != state_m:
            raise MeasurementError(f"the lines ran in states {state_t} and {state_m}")
        rows.append({"column": column, "transistor": code_t, "model": code_m,
                     "diff": code_m - code_t})
    return rows, max(abs(row["diff"]) for row in rows)


# ---- the bench ----

def run_line(env):
    folder = os.path.join(env["folder"], "line")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(env["folder"], ".spiceinit"), folder)
    say(f"running {LINES} lines of the slice")
    log = noise_bench.run_ngspice(folder, "line.sp", bench_deck(DECK, env["header"], env["netlist"]),
                                  timeout=LINE_TIMEOUT)
    usage = model_params.run_usage(log)
    say(f"line: {usage['seconds'] / 60:.2f} CPU-minutes, {usage['timepoints']:.0f} time points, "
        f"{usage['iterations']:.0f} iterations")
    wave = line_meas.read_wrdata(os.path.join(folder, "line.txt"), NAMES)
    supply = read_supply(os.path.join(folder, "supply.txt"))
    return log, wave, supply, usage


def report_codes(wave, codes, t_release):
    rows = line_meas.line_errors(wave, codes, t_release)
    trips = line_meas.trip_errors(wave, codes, line_edges(wave, t_release))
    say(f"clean line in DCS state {codes[0][3]}")
    print(f"dcs_state = {codes[0][3]}")
    for row, trip in zip(rows, trips):
        column = row["column"]
        print(f"code_col{column} = {row['code']}")
        print(f"d_col{column} = {row['d']:.3f}")
        print(f"err_col{column} = {row['error']:.3f}")
        print(f"chan_col{column} = {row['channel']}")
        print(f"trip_col{column} = {trip['error']:.3f}")
    for step in line_meas.release_steps(wave, t_release):
        channel = step["channel"]
        print(f"rel_xn_lsb_ch{channel} = {step['xn_lsb']:.3f}")
        print(f"rel_diff_lsb_ch{channel} = {step['diff_lsb']:.3f}")
    return rows, trips


def main():
    try:
        env = model_params.environment()
    except noise_bench.BenchError as error:
        raise BenchError(str(error))
    if not os.path.isfile(os.path.join(ROOT, "build/ctrl/ns_ctrl_cosim.vvp")):
        raise BenchError("missing build/ctrl/ns_ctrl_cosim.vvp (make ctrl)")
    say(f"corner {env['corner']}")

    # run the three lines on the transistors
    log, wave, supply, line_usage = run_line(env)
    lines = line_meas.read_code_lines(log)
    if len(lines) != LINES:
        raise MeasurementError(f"the controller sent {len(lines)} lines of codes, expected {LINES}")
    for name, line in zip(("first", "clean", "disturbed"), lines):
        codes = " ".join(str(line[column][0]) for column in range(6))
        say(f"{name} line, state {line[0][3]}: codes {codes}")
    releases = release_times(wave)

    # take the codes rows and each column's trip from the clean line
    clean_edges = line_edges(wave, releases[CLEAN])
    rows, trips = report_codes(wave, lines[CLEAN], releases[CLEAN])
    print(f"trip_lsb = {abs(line_meas.worst(trip['error'] for trip in trips)):.4f}")
    print(f"err_lsb = {abs(line_meas.worst(row['error'] for row in rows)):.4f}")

    # compare the disturbed line with the clean one
    disturbed_edges = line_edges(wave, releases[DISTURBED])
    disturbed_trips = line_meas.trip_errors(wave, lines[DISTURBED], disturbed_edges)
    swings = supply_swings(wave, disturbed_edges)
    clean_swings = supply_swings(wave, clean_edges)
    print(f"avdd_pp_mv = {swings['avdd'] * 1e3:.2f}")
    print(f"dvdd_pp_mv = {swings['dvdd'] * 1e3:.2f}")
    print(f"avdd_clean_pp_mv = {clean_swings['avdd'] * 1e3:.2f}")
    print(f"shift_trip_lsb = {line_meas.trip_shift(trips, disturbed_trips):.4f}")
    print(f"shift_lsb = {abs(line_meas.worse_shift(lines[CLEAN], [lines[DISTURBED]])):.4f}")

    # scale the clean line's clock energies to a whole line
    voltages = {"avdd": env["avdd"], "dvdd": env["vdd"], "vddh": env["vddh"]}
    clocked = energies(supply, clean_edges, CLOCKED_WINDOWS, voltages)
    idle = energies(supply, clean_edges, IDLE_WINDOWS, voltages)
    print(f"e_clocked_pj = {sum(clocked.values()) * 1e12:.4f}")
    print(f"e_idle_pj = {sum(idle.values()) * 1e12:.4f}")
    total = 0.0
    for name in SUPPLIES:
        power = line_power(clocked[name], idle[name])
        total += power
        print(f"p_{name}_uw = {power * 1e6:.4f}")
    print(f"p_col_uw = {total / COLUMNS * 1e6:.4f}")

    # take the model's parameters from block runs and convert the clean line's steps
    params = model_params.column_parameters(env)
    model_dir = os.path.join(env["folder"], "model")
    os.makedirs(model_dir, exist_ok=True)
    model = run_model(model_dir, model_input(rows, params), lines=CLEAN + 1)
    table, worst = differences(lines[CLEAN], model[CLEAN])
    for row in table:
        say(f"column {row['column']}: transistors {row['transistor']}, model {row['model']}")
        print(f"agree_col{row['column']} = {row['diff']}")
    print(f"agree_lsb = {worst}")

    # report the cost of every ngspice run of the bench
    usage = {name: line_usage[name] + params["usage"][name] for name in line_usage}
    print(f"cpu_min = {usage['seconds'] / 60:.2f}")
    print(f"timepoints = {usage['timepoints']:.0f}")
    print(f"iterations = {usage['iterations']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, noise_bench.BenchError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"line_bench: {error}", file=sys.stderr)
        sys.exit(1)
