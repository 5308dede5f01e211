# Model parameters from block runs

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line_meas  # noqa: E402
import noise_bench  # noqa: E402
import offset_post  # noqa: E402
from noise_bench import BenchError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OFFSET_DECK = os.path.join(ROOT, "benches", "offset.sp")
PIXEL = os.path.join(ROOT, "benches", "pixel.sp")

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
LSB = 0.5 / 1024

# kit library sections that have a _mismatch twin
MISMATCH_SECTION = re.compile(r"^(mos|res|cap|hbt)_[a-z]+$", re.IGNORECASE)

# offset deck lines that set the auto-zero's lead-in, and their shorter form
LEAD_IN = {
    ".param tphr={t0+5*tclk+tout} tphaz={t0+7*tclk+tout} trun={t0+15*tclk} tstop={t0+39*tclk}":
    ".param tphr={t0+2*tclk+tout} tphaz={t0+4*tclk+tout} trun={t0+12*tclk} tstop={t0+36*tclk}",
    "stop when time > 640n when v(cmp) > 0.5":
    "stop when time > 520n when v(cmp) > 0.5",
}

# switch map operating point: every bus near mid-range, one bus stepped at a time
MAP_BUS = 1.1
MAP_STEP = 0.01
MAP_LOAD = "1g"

# sampling capacitors drawn per corner for the gain spread
GAIN_PAIRS = 200


def say(text):
    print(f"model_params: {text}", flush=True)


# ---- environment ----

def environment():
    """What signoff hands a command bench, checked."""
    try:
        env = {
            "folder": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "corner": os.environ["SIGNOFF_CORNER"],
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "avdd": float(os.environ["SIGNOFF_AVDD"]),
            "vddh": float(os.environ["SIGNOFF_VDDH"]),
        }
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete ({error})")
    for key in ("header", "netlist"):
        if not os.path.isfile(env[key]):
            raise BenchError(f"missing {env[key]}")
    if not os.path.isdir(env["folder"]):
        raise BenchError(f"missing run folder {env['folder']}")
    with open(os.path.join(env["folder"], ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(noise_bench.spiceinit())
    return env


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")


def run_deck(folder, name, text):
    """Run one deck on one thread and return its log; any error or missing timing fails."""
    log = noise_bench.run_ngspice(folder, name, text)
    if "Total analysis time" not in log:
        raise BenchError(f"{name}: ngspice ended before its last command")
    return log


def analysis_seconds(log):
    return sum(float(value) for value in
               re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log))


def run_usage(log):
    """CPU seconds, accepted time points and transient iterations that rusage all reported."""
    fields = {"seconds": r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
              "timepoints": r"Accepted timepoints = (\d+)",
              "iterations": r"Transient iterations = (\d+)"}
    usage = {}
    for name, pattern in fields.items():
        values = re.findall(pattern, log)
        if not values:
            raise BenchError(f"the log reports no {name}, so the deck lacks rusage all")
        usage[name] = sum(float(value) for value in values)
    return usage


# ---- mismatch ----

def mismatch_header(text, seed):
    """The corner's header with mismatch models and a fixed seed."""
    lines = []
    switched = 0
    seeded = False
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) == 3 and tokens[0].lower() == ".lib" and MISMATCH_SECTION.match(tokens[2]):
            library, section = tokens[1], tokens[2]
            twin = f"{section}_mismatch"
            if not re.search(rf"^\.lib\s+{twin}\s*$", read_text(library), re.IGNORECASE | re.MULTILINE):
                raise BenchError(f"{library} has no section {twin}")
            line = f".lib {library} {twin}"
            switched += 1
        elif tokens and tokens[0].lower() == ".option" and re.search(r"\bseed\s*=", line):
            line = re.sub(r"\bseed\s*=\s*\S+", f"seed={seed}", line)
            seeded = True
        lines.append(line)
    if switched == 0:
        raise BenchError("the header names no kit section that has mismatch models")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


# ---- column offset and decision delay ----

def is_extracted(netlist_text):
    """An extracted ns_column is flat: its inner nets are joined with an underscore."""
    subcircuits = noise_bench.read_subcircuits(netlist_text)
    if "ns_column" not in subcircuits:
        raise BenchError("the netlist holds no ns_column")
    return not any(tokens[-1].lower() == "ns_sample" for tokens in subcircuits["ns_column"][1])


def offset_deck(header, netlist, extracted):
    """The offset row's deck with this run's header and cells in place of its own includes.

    The auto-zero before PHR's fall is three clocks shorter than in the row's deck, and every
    later event moves with it. The operating point already holds the auto-zero state, so the
    figure does not change (0.1 uV in a sample at tt), and a run costs a tenth less.
    """
    lines = read_text(OFFSET_DECK).splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    found = set()
    for line in lines[1:]:
        low = line.strip().lower()
        if line in LEAD_IN:
            found.add(line)
            line = LEAD_IN[line]
        elif low.startswith(".include"):
            target = line.split()[1]
            found.add(target)
            if target == "spice/ns_column.sp":
                continue
            if target == "benches/pixel.sp":
                line = f".include {PIXEL}"
        elif low.startswith(".ic") and extracted:
            line = line.replace("xcol.xl.", "xcol.xl_")
        deck.append(line)
    missing = {"sg13g2_stdcell.spice", "spice/ns_column.sp", "benches/pixel.sp", *LEAD_IN} - found
    if missing:
        raise BenchError(f"{OFFSET_DECK} no longer includes {', '.join(sorted(missing))}")
    return "\n".join(deck) + "\n"


def decision_delay(wave, result):
    """Time from the deciding clock edge to CMP's first rise past half its swing."""
    level = 0.5 * float(np.max(wave["cmp"]))
    trips = line_meas.crossings(wave["time"], wave["cmp"], level, rising=True)
    trips = trips[trips > result["t_trip"]]
    if trips.size == 0:
        raise BenchError("CMP does not rise after its deciding edge")
    return float(trips[0] - result["t_trip"])


def offset_run(env, seed, extracted):
    folder = os.path.join(env["folder"], f"offset_{seed}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(noise_bench.spiceinit())
    header = os.path.join(folder, "header.spice")
    with open(header, "w", encoding="utf-8") as handle:
        handle.write(mismatch_header(read_text(env["header"]), seed))
    log = run_deck(folder, "offset.sp", offset_deck(header, env["netlist"], extracted))
    try:
        wave = offset_post.read_run(os.path.join(folder, "offset.txt"))
        result = offset_post.measure(wave)
    except line_meas.MeasurementError as error:
        raise BenchError(f"offset sample {seed}: {error}")
    return {"seed": seed, "vos": result["vos"], "delay": decision_delay(wave, result),
            "gain": result["gain"], "seconds": analysis_seconds(log)}


def offset_runs(env, seeds):
    extracted = is_extracted(read_text(env["netlist"]))
    results = []
    for seed in seeds:
        result = offset_run(env, seed, extracted)
        say(f"offset sample {seed}: vos {result['vos'] * 1e3:+.4f} mV, "
            f"delay {result['delay'] * 1e9:.2f} ns, {result['seconds']:.1f} s")
        results.append(result)
    return results


def offset_statistics(results):
    vos = np.array([result["vos"] for result in results])
    delay = np.array([result["delay"] for result in results])
    gain = np.array([result["gain"] for result in results])
    if len(vos) < 2:
        raise BenchError("the offset statistics need at least two samples")
    return {"mean": float(np.mean(vos)), "sigma": float(np.std(vos, ddof=1)),
            "delay": float(np.mean(delay)), "ramp_gain": float(np.median(gain)),
            "samples": len(vos)}


# ---- column offset and delay for the line's model ----

# The offset deck's ramp rises 1 LSB per clock, the line's slope, so that the preamp's lag is
# that of a conversion, and one run places the threshold within one clock step. Runs with the
# ramp shifted by a fraction of a step halve that interval, down to 1/8 LSB.
RAMP_LINE = ".param below={12*0.5/1024} above={12*0.5/1024}"
SPLITS = 3


def shifted_ramp(text, shift):
    """Offset deck with its ramp lowered by shift LSB at the same slope."""
    if text.count(RAMP_LINE) != 1:
        raise BenchError("the offset deck's ramp line is not where the bench expects it")
    return text.replace(RAMP_LINE, f".param below={{{12 + shift:.6f}*0.5/1024}} "
                                   f"above={{{12 - shift:.6f}*0.5/1024}}")


def next_shift(low, high):
    """Ramp shift that puts a decision edge at the middle of the interval, in LSB.

    With a shift s the ramp lies at k - 12 - s LSB at decision k, so s is the distance from the
    middle down to the nearest whole step.
    """
    middle = 0.5 * (low + high)
    shift = np.ceil(middle) - middle
    return shift - 1.0 if shift >= 0.5 else shift


def narrow(interval, result):
    """Intersect the threshold interval with one run's clock step, in LSB."""
    low = (result["vos"] - 0.5 * result["step"]) / LSB
    high = (result["vos"] + 0.5 * result["step"]) / LSB
    low, high = max(interval[0], low), min(interval[1], high)
    if high <= low:
        raise line_meas.MeasurementError("the shifted ramp runs place the threshold apart")
    return low, high


def column_parameters(env):
    """Offset and decision delay of one column for the line's model, from block runs.

    The offset deck runs once at the line's slope and SPLITS more times with the ramp shifted
    by part of a clock step, and the offset is the middle of the narrowed interval. The delay
    comes from the first run. The usage sums every run's rusage.
    """
    extracted = is_extracted(read_text(env["netlist"]))
    deck = offset_deck(env["header"], env["netlist"], extracted).replace("rusage time", "rusage all")
    interval, shift = (-np.inf, np.inf), 0.0
    usage = {"seconds": 0.0, "timepoints": 0.0, "iterations": 0.0}
    for run in range(SPLITS + 1):
        folder = os.path.join(env["folder"], f"offset{run}")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
            handle.write(noise_bench.spiceinit())
        log = run_deck(folder, "offset.sp", shifted_ramp(deck, shift))
        for name, value in run_usage(log).items():
            usage[name] += value
        try:
            wave = offset_post.read_run(os.path.join(folder, "offset.txt"))
            result = offset_post.measure(wave)
        except line_meas.MeasurementError as error:
            raise BenchError(f"offset run {run}: {error}")
        if run == 0:
            delay = decision_delay(wave, result)
        interval = narrow(interval, result)
        say(f"ramp shifted {shift:+.3f} LSB: threshold {interval[0]:+.3f} to "
            f"{interval[1]:+.3f} LSB")
        shift = next_shift(*interval)
    offset = 0.5 * (interval[0] + interval[1]) * LSB
    say(f"column offset {offset * 1e3:.4f} mV, decision delay {delay * 1e9:.2f} ns, "
        f"{usage['seconds'] / 60:.2f} CPU-minutes")
    return {"offset": offset, "delay": delay, "interval": interval, "usage": usage}


# ---- noise per decision and per line ----

def with_timing(deck):
    """Insert rusage before the last .endc, so that the run's analysis time is logged."""
    head, separator, tail = deck.rpartition(".endc")
    if not separator:
        raise BenchError("a deck has no .endc")
    if "rusage all" in head:
        return deck
    return f"{head}rusage all\n.endc{tail}"


def capacitance_lines(nodes):
    """AC probes of the floating nodes: 1 A into each in turn at 1 MHz, and the ramp's gain."""
    lines = ["set numdgt=12", "alter @iq[acmag]=0"]
    for name, node in nodes.items():
        lines += [f"alter @iprobe_{name}[acmag]=1", "ac lin 1 1meg 1meg",
                  f"let c_{name} = real(imag(1/v({node}))/(2*pi*frequency))", f"print c_{name}",
                  f"alter @iprobe_{name}[acmag]=0"]
    lines += ["alter @vramp[acmag]=1", "ac lin 1 1meg 1meg",
              "let ramp_gain = real(v(xcol.xp))", "print ramp_gain"]
    return "\n".join(lines) + "\n"


def noise_figures(env):
    """Decision noise from the noise bench's .noise run, and the auto-zero's sampled noise.

    The latch's reset kT/C (14 uV at tt in the noise bench) is left out, because its transient
    referral costs many runs and adds under half a percent of the noise power.
    """
    folder, header, cells = env["folder"], env["header"], env["netlist"]
    temperature = env["temp"] + KELVIN
    noise_bench.SWITCHES.update(noise_bench.matrix_switches(cells))
    view = noise_bench.column_names(cells)
    say(f"noise: column netlist {view}")
    nodes = {"xp": "xcol.xp", "xn": "xcol.xn"}
    netlist = os.path.join(folder, "column.inc")
    probes = "".join(f"iprobe_{name} 0 {node} dc 0 ac 0\n" for name, node in nodes.items())
    with open(netlist, "w", encoding="utf-8") as handle:
        handle.write(noise_bench.column_netlist(header, cells) + probes)

    # find the auto-zero levels
    log = run_deck(folder, "trip.sp", with_timing(noise_bench.trip_deck(netlist)))
    trip = noise_bench.read_values(log, ["vg", "bus", "xp", "xn", "pr"])

    # run .noise at the trip point, then the capacitance probes
    deck = noise_bench.noise_deck(netlist, trip)
    head, separator, tail = deck.rpartition(".endc")
    log = run_deck(folder, "noise.sp", with_timing(head + capacitance_lines(nodes) + separator + tail))
    names = ["op_dout", "op_xp"] + [f"gds{k}" for k in range(len(noise_bench.SWITCHES))]
    point = noise_bench.read_values(log, names + [f"c_{name}" for name in nodes] + ["ramp_gain"])
    if abs(point["op_xp"] - trip["xp"]) > 1e-4 or abs(point["op_dout"]) > 1e-3:
        raise BenchError("the noise operating point is not at the trip point")
    labels, table = noise_bench.read_raw(os.path.join(folder, "spectrum.raw"))
    if "frequency" not in labels or "onoise_spectrum" not in labels:
        raise BenchError("spectrum.raw holds no noise spectrum")
    frequency = table[:, labels.index("frequency")]
    total = table[:, labels.index("onoise_spectrum")]
    gain = noise_bench.input_gain(frequency, labels, table)
    noise_bench.check_spectra(frequency, total, noise_bench.device_spectra(labels, table),
                              [point[f"gds{k}"] for k in range(len(noise_bench.SWITCHES))],
                              gain, temperature)
    _, power = noise_bench.refer_difference(frequency, total, gain,
                                            noise_bench.decision_spacings())
    return per_decision_noise(power, point["c_xp"], point["c_xn"], point["ramp_gain"],
                              temperature)


def per_decision_noise(difference_power, c_xp, c_xn, ramp_gain, temperature):
    """Noise of one decision and of one auto-zero release, both at the input, in volts.

    The worst two-decision difference is split evenly over its two decisions. The release
    leaves kT/C on XP and on XN, which reaches the input through the ramp's gain to XP.
    """
    if not math.isfinite(difference_power) or difference_power <= 0:
        raise BenchError("the difference noise is not positive")
    if min(c_xp, c_xn) <= 0 or not 0 < ramp_gain < 1:
        raise BenchError(f"capacitances {c_xp:.3g} F, {c_xn:.3g} F or ramp gain "
                         f"{ramp_gain:.3g} out of range")
    decision = math.sqrt(difference_power / 2)
    release = math.sqrt(BOLTZMANN * temperature * (1 / c_xp + 1 / c_xn)) / ramp_gain
    return {"decision": decision, "release": release, "c_xp": c_xp, "c_xn": c_xn,
            "ramp_gain": ramp_gain}


# ---- gain spread of the sampling capacitors ----

def sampling_capacitors(netlist_text):
    """Width and length of CS (XP to the signal plate) and CR (XP to RAMP)."""
    subcircuits = noise_bench.read_subcircuits(netlist_text)
    cell = "ns_sample" if "ns_sample" in subcircuits else "ns_column"
    if cell not in subcircuits:
        raise BenchError("the netlist holds neither ns_sample nor ns_column")
    found = {}
    text = netlist_text.replace("\n+", " ")
    inside = False
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            inside = tokens[1].lower() == cell
            continue
        if not inside or len(tokens) < 4 or tokens[3].lower() != "cap_cmim":
            continue
        nodes = [tokens[1].upper(), tokens[2].upper()]
        if "XP" not in nodes:
            continue
        other = nodes[1] if nodes[0] == "XP" else nodes[0]
        role = "cr" if other == "RAMP" else "cs"
        size = dict(token.lower().split("=", 1) for token in tokens[4:] if "=" in token)
        if size.get("m", "1") != "1":
            raise BenchError(f"sampling capacitor {tokens[0]} has m={size['m']}")
        if role in found:
            raise BenchError(f"{cell} has more than one {role.upper()} on XP")
        found[role] = (size.get("w"), size.get("l"))
    if set(found) != {"cs", "cr"} or None in found["cs"] + found["cr"]:
        raise BenchError(f"{cell} has no CS and CR of known size on XP")
    return found


def gain_deck(header, sizes, pairs):
    lines = ["Sampling capacitor pairs with mismatch", f".include {header}"]
    for k in range(pairs):
        for role in ("cs", "cr"):
            width, length = sizes[role]
            lines += [f"v{role}{k} {role}{k} 0 dc 0 ac 1",
                      f"x{role}{k} {role}{k} 0 cap_cmim w={width} l={length}"]
    lines += [".control", "set numdgt=12", "ac lin 1 1meg 1meg"]
    for k in range(pairs):
        lines += [f"let ratio{k} = imag(i(vcs{k}))/imag(i(vcr{k}))", f"print ratio{k}"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_spread(env, seed=1, pairs=GAIN_PAIRS):
    """Sigma of CS/CR over pairs of the drawn sizes, each capacitor its own mismatch draw."""
    sizes = sampling_capacitors(read_text(env["netlist"]))
    folder = os.path.join(env["folder"], "gain")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(noise_bench.spiceinit())
    header = os.path.join(folder, "header.spice")
    with open(header, "w", encoding="utf-8") as handle:
        handle.write(mismatch_header(read_text(env["header"]), seed))
    log = run_deck(folder, "gain.sp", gain_deck(header, sizes, pairs))
    values = noise_bench.read_values(log, [f"ratio{k}" for k in range(pairs)])
    ratios = np.array([values[f"ratio{k}"] for k in range(pairs)])
    return ratio_spread(ratios, sizes)


def ratio_spread(ratios, sizes):
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size < 10 or not np.all(np.isfinite(ratios)):
        raise BenchError("too few finite capacitor ratios")
    if np.any(np.abs(ratios - 1) > 0.05):
        raise BenchError("a capacitor ratio lies more than 5% from one")
    sigma = float(np.std(ratios, ddof=1))
    if sigma == 0:
        raise BenchError("the capacitor pairs show no mismatch, so the models have none")
    return {"mean": float(np.mean(ratios)), "sigma": sigma, "pairs": int(ratios.size),
            "sizes": sizes}


# ---- switch map of ns_switch6 ----

def select_levels(state, vddh):
    """SELH1..SELH5 of a DCS state, as rtl/ns_ctrl.sv's select_lines decodes it."""
    if not 0 <= state <= 5:
        raise BenchError(f"no DCS state {state}")
    lines = [0.0] * 5
    lines[state % 3] = vddh
    lines[3 if state < 3 else 4] = vddh
    return lines


def map_deck(header, netlist, vddh):
    lines = ["Switch map of ns_switch6 in its six states", f".include {header}",
             f".include {netlist}"]
    for column in range(6):
        lines.append(f"vcol{column} col{column} 0 {MAP_BUS}")
    for state in range(6):
        channels = " ".join(f"ch{state}_{channel}" for channel in range(6))
        selects = " ".join(f"selh{state}_{line}" for line in range(1, 6))
        lines.append(f"xsw{state} col0 col1 col2 col3 col4 col5 {channels} {selects} 0 ns_switch6")
        for line, level in enumerate(select_levels(state, vddh), start=1):
            lines.append(f"vsel{state}_{line} selh{state}_{line} 0 {level}")
        for channel in range(6):
            lines.append(f"rload{state}_{channel} ch{state}_{channel} 0 {MAP_LOAD}")
    lines += [".control", "set numdgt=12"]
    for step in range(7):
        if step > 0:
            lines.append(f"alter vcol{step - 1} {MAP_BUS + MAP_STEP}")
        lines.append("op")
        for state in range(6):
            for channel in range(6):
                name = f"v{step}_{state}_{channel}"
                lines += [f"let {name} = v(ch{state}_{channel})", f"print {name}"]
        if step > 0:
            lines.append(f"alter vcol{step - 1} {MAP_BUS}")
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_map(env):
    """Weight of every bus and a bias for each channel in each state, from DC runs."""
    folder = os.path.join(env["folder"], "map")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(noise_bench.spiceinit())
    if "ns_switch6" not in noise_bench.read_subcircuits(read_text(env["netlist"])):
        raise BenchError("the netlist holds no ns_switch6")
    log = run_deck(folder, "map.sp", map_deck(env["header"], env["netlist"], env["vddh"]))
    names = [f"v{step}_{state}_{channel}" for step in range(7) for state in range(6)
             for channel in range(6)]
    values = noise_bench.read_values(log, names)
    levels = np.array([[[values[f"v{step}_{state}_{channel}"] for channel in range(6)]
                        for state in range(6)] for step in range(7)])
    return map_from_levels(levels, MAP_BUS, MAP_STEP)


def map_from_levels(levels, bus, step):
    """weight[state][channel][column] and bias[state][channel] from the seven operating points.

    levels[0] holds every channel with all buses at bus, and levels[1 + k] the same with bus k
    raised by step.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (7, 6, 6) or not np.all(np.isfinite(levels)):
        raise BenchError("the switch map needs 7 x 6 x 6 finite channel levels")
    weight = np.transpose((levels[1:] - levels[0]) / step, (1, 2, 0))
    bias = levels[0] - bus * weight.sum(axis=2)
    return weight, bias


def write_map(path, weight, bias):
    with open(path, "w", encoding="utf-8") as handle:
        for state in range(6):
            for channel in range(6):
                for column in range(6):
                    handle.write(f"{state} {channel} {column} {weight[state, channel, column]:.9f}\n")
                handle.write(f"{state} {channel} bias {bias[state, channel]:.9e}\n")


def map_summary(weight):
    """The bus that each channel mostly reads in each state, and its weight."""
    return [[(int(np.argmax(weight[state, channel])), float(np.max(weight[state, channel])))
             for channel in range(6)] for state in range(6)]


# ---- channel files ----

def channel_table(count, rng, offset_mean, offset_sigma, gain_sigma, delay, noise,
                  release_noise):
    """Rows of index, offset, gain, delay, noise, release noise, drift and generator seed."""
    offsets = offset_mean + offset_sigma * rng.standard_normal(count)
    gains = 1.0 + gain_sigma * rng.standard_normal(count)
    seeds = rng.integers(1, 2 ** 32 - 1, size=count)
    return [(k, offsets[k], gains[k], delay, noise, release_noise, 0.0, int(seeds[k]))
            for k in range(count)]


def write_channels(path, rows):
    with open(path, "w", encoding="utf-8") as handle:
        for index, offset, gain, delay, noise, release, drift, seed in rows:
            handle.write(f"{index} {offset:.9e} {gain:.9f} {delay:.4f} {noise:.9e} "
                         f"{release:.9e} {drift:.3e} {seed}\n")


# ---- the model ----

MODEL_SOURCES = ["model/ns_column_model.sv", "model/ns_ramp_model.sv", "model/ns_slice_model.sv",
                 "model/ns_frame_tb.sv", "rtl/ns_ctrl.sv"]


def run_tool(command, cwd, timeout):
    import subprocess
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} did not run ({error})")
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-12:])
        raise BenchError(f"{os.path.basename(command[0])} exited with {result.returncode}:\n{tail}")
    return result.stdout


def build_verilator(folder, slices):
    """A Verilator image of the frame testbench.

    Frames run in Verilator, which gives the same codes as Icarus (tests/test_model.py) and
    runs them about forty times faster. The C++ is built at -O1, which takes 44 s of CPU for 16
    slices against 78 s at -O2 and runs as fast.
    """
    import shutil
    tool = shutil.which("verilator")
    if tool is None:
        raise BenchError("verilator is not installed")
    build = os.path.join(folder, f"verilator_{slices}")
    run_tool([tool, "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
              "-Wno-ZERODLY", "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0",
              "--top-module", "ns_frame_tb", f"-GSLICES={slices}", "-Mdir", build,
              "-o", "ns_frame", *[os.path.join(ROOT, source) for source in MODEL_SOURCES]],
             folder, 900)
    image = os.path.join(build, "ns_frame")
    if not os.path.isfile(image):
        raise BenchError("verilator wrote no image")
    return [image]


def build_icarus(folder, slices):
    import shutil
    tool = shutil.which("iverilog")
    runner = shutil.which("vvp")
    if tool is None or runner is None:
        raise BenchError("Icarus Verilog is not installed")
    image = os.path.join(folder, f"ns_frame_{slices}.vvp")
    run_tool([tool, "-g2012", "-o", image, "-s", "ns_frame_tb", f"-Pns_frame_tb.SLICES={slices}",
              *[os.path.join(ROOT, source) for source in MODEL_SOURCES]], folder, 300)
    return [runner, "-n", image]


def run_frame(image, folder, name, channels, lines, settings, map_path=None):
    """Run one frame and return its path; settings are the testbench's other plusargs."""
    out = os.path.join(folder, f"{name}.codes")
    command = list(image) + [f"+channels={channels}", f"+out={out}", f"+lines={lines}"]
    if map_path:
        command.append(f"+map={map_path}")
    command += [f"+{key}={value}" for key, value in settings.items()]
    run_tool(command, folder, 3600)
    return out


def child_cpu_seconds():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
