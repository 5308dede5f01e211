# Column noise bench

import math
import os
import re
import subprocess
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# line timing at 25 MHz, in clocks
CLOCK = 40e-9
OFFSET_CONVERSION = 48
TRANSFER = 25
PEDESTAL = 24
CODES = 1024

# operating point of the bench
BUS_LEVEL = 1.6
VREF = 0.6

# noise sweep and referral
SWEEP = "dec 20 1 1g"
GAIN_FREQUENCY = 10e3
FLAT_BAND = (3e3, 30e3)

# latch referral: XP step, charge on stage-1 node A1, linear range
LATCH_STEP = 10e-6
LATCH_CHARGE = 2e-18
LATCH_LEVEL = 10e-3
LATCH_TRIES = 24
LATCH_REACH = 1e-3

KIT = "$PDK_ROOT/ihp-sg13g2"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# fully-on hv switches in series with the bus, with their op-point names
SWITCHES = {
    "matrix input": "n.xdcs.xeven.xmin0_1.nsg13_hv_nmos",
    "matrix output": "n.xdcs.xeven.xmout0_4.nsg13_hv_nmos",
    "signal switch": "n.xcol.xs.xmss.nsg13_hv_nmos",
}

# inner nodes of the column as the schematic names them
NODES = {"pr": "xcol.xs.pr", "a1": "xcol.xl.a1", "a2": "xcol.xl.a2", "b2": "xcol.xl.b2"}

GROUPS = [
    ("preamp", "xcol.xp."),
    ("sampling network", "xcol.xs."),
    ("latch", "xcol.xl."),
    ("bias", "xbias."),
    ("switch matrix", "xdcs."),
    ("pixel follower and bus", "xpix"),
]


class BenchError(Exception):
    pass


def say(text):
    print(f"noise_bench: {text}", flush=True)


# ---- arithmetic ----

def decision_spacings(codes=range(CODES)):
    """Time from the offset decision to the signal decision, for each signal code."""
    offset_trip = PEDESTAL
    signal_trip = OFFSET_CONVERSION + TRANSFER + PEDESTAL
    return np.array([(signal_trip + code - offset_trip) * CLOCK for code in codes])


def difference_power(frequency, psd, spacing):
    """Integrate psd * |1 - exp(-j 2 pi f spacing)|^2 with psd linear between points."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise BenchError("spectrum has no usable points")
    if not np.all(np.isfinite(s)) or np.any(s < 0) or np.any(np.diff(f) <= 0):
        raise BenchError("spectrum is not finite, positive and ordered")
    f0, f1 = f[:-1], f[1:]
    slope = (s[1:] - s[:-1]) / (f1 - f0)
    offset = s[:-1] - slope * f0
    plain = offset * (f1 - f0) + slope * (f1 ** 2 - f0 ** 2) / 2
    if spacing == 0:
        return 0.0
    omega = 2 * math.pi * spacing

    # integrate the cosine part in closed form on each segment
    def antiderivative(x):
        return (offset + slope * x) * np.sin(omega * x) / omega + slope * np.cos(omega * x) / omega ** 2

    cosine = antiderivative(f1) - antiderivative(f0)
    return float(np.sum(2 * plain - 2 * cosine))


def refer_difference(frequency, density, gain, spacings):
    """Worst code and its two-decision noise power at the bus, from the latch-input density."""
    if not math.isfinite(gain) or gain <= 0:
        raise BenchError(f"gain {gain} from the bus is not positive")
    power = np.asarray(density, dtype=float) ** 2
    powers = np.array([difference_power(frequency, power, dt) for dt in spacings])
    worst = int(np.argmax(powers))
    return worst, float(powers[worst]) / gain ** 2


def latch_input_variance(per_coulomb, node, temperature, gain):
    """Variance at the bus of the latch stage 1 reset sample, kT C on A1 and on A2."""
    if per_coulomb <= 0 or node <= 0 or gain <= 0:
        raise BenchError("latch referral needs a positive response, node and gain")

    # count A2 equal to A1, since the stage is symmetric
    return per_coulomb ** 2 * BOLTZMANN * temperature * 2 * node / gain ** 2


def ktc_power(terms):
    """Power at the input from sampled kT/C terms after the two-count difference.

    Each term is (name, variance per sample, when), where when is "once" for a sample
    taken before both decisions and "each" for a sample taken anew at every decision.
    """
    total = 0.0
    for name, variance, when in terms:
        if when == "once":
            continue
        if when != "each":
            raise BenchError(f"kT/C term {name} has no sampling rule")
        if variance is None or not math.isfinite(variance) or variance < 0:
            raise BenchError(f"kT/C term {name} has no valid variance")
        total += 2 * variance
    return total


# ---- ngspice files ----

def read_values(text, names):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2).rstrip(","))
            except ValueError:
                raise BenchError(f"cannot read {match.group(1)} from '{line.strip()}'")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"value of {', '.join(bad)} is not finite")
    return values


def check_log(text, deck):
    for line in text.splitlines():
        low = line.lower()
        if (low.lstrip().startswith("error") or "transient op started" in low
                or "timestep too small" in low or "singular matrix" in low):
            raise BenchError(f"{deck}: {line.strip()}")


def read_raw(path):
    """Real ASCII rawfile: variable names and a points-by-variables array."""
    try:
        with open(path, encoding="utf-8", errors="replace") as raw:
            lines = raw.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    try:
        header = {line.split(":", 1)[0]: line.split(":", 1)[1].strip()
                  for line in lines if ":" in line and not line.startswith(("\t", " "))}
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1] for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
        table = np.array(values, dtype=float).reshape(points, count + 1)
    except (KeyError, ValueError, IndexError) as error:
        raise BenchError(f"{path} is not a complete real rawfile ({error})")
    if header.get("Flags", "real") != "real":
        raise BenchError(f"{path} is not real data")
    return names, table[:, 1:]


def device_spectra(names, table):
    """Output noise density of each device, without its generators."""
    known = set(names)
    devices = {}
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        generator = any(name[:i] in known for i, char in enumerate(name) if char == "_" and i > 7)
        if not generator:
            devices[name[len("onoise_"):]] = table[:, index]
    return devices


def read_wrdata(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    if table.shape[1] != 2 * count or len(table) < 10:
        raise BenchError(f"{path} does not hold {count} waveforms")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


# ---- decks ----

def spiceinit():
    return "\n".join([
        "set num_threads=1",
        f"setcs sourcepath = ( $sourcepath {KIT}/libs.tech/ngspice/models "
        f"{KIT}/libs.ref/sg13g2_stdcell/spice )",
        f"osdi '{KIT}/libs.tech/ngspice/osdi/psp103.osdi'",
        f"osdi '{KIT}/libs.tech/ngspice/osdi/psp103_nqs.osdi'",
        f"osdi '{KIT}/libs.tech/ngspice/osdi/r3_cmc.osdi'",
        f"osdi '{KIT}/libs.tech/ngspice/osdi/mosvar.osdi'",
        "",
    ]).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def read_subcircuits(text):
    """Ports and instance lines of every subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subcircuits = {}
    current = None
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = [[port.upper() for port in tokens[2:] if "=" not in port], []]
            subcircuits[tokens[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            current[1].append([token for token in tokens if "=" not in token])
    return subcircuits


def find_switch(subcircuits, cell, nets, gate, terminal, path=""):
    """Instance path of the hv switch whose gate is on gate and one side on terminal."""
    ports, body = subcircuits[cell]
    for tokens in body:
        name, model = tokens[0].lower(), tokens[-1].lower()
        connected = [nets.get(net.upper(), "") for net in tokens[1:-1]]
        if model == "sg13_hv_nmos" and connected[1] == gate and terminal in (connected[0], connected[2]):
            return f"{path}.{name}"
        if model in subcircuits and model != cell:
            inner = dict(zip(subcircuits[model][0], connected))
            found = find_switch(subcircuits, model, inner, gate, terminal, f"{path}.{name}")
            if found:
                return found
    return None


def matrix_switches(cells):
    """Op-point names of the matrix switches from bus 0 to channel 0 in the identity state."""
    with open(cells, encoding="utf-8") as handle:
        subcircuits = read_subcircuits(handle.read())
    if "ns_switch6" not in subcircuits:
        raise BenchError(f"{cells} holds no ns_switch6")
    nets = {port: port for port in subcircuits["ns_switch6"][0]}
    names = {}
    for label, gate, terminal in (("matrix input", "SELH1", "COL0"), ("matrix output", "SELH4", "CH0")):
        path = find_switch(subcircuits, "ns_switch6", nets, gate, terminal)
        if path is None:
            raise BenchError(f"ns_switch6 has no switch from {terminal} gated by {gate}")
        names[label] = f"n.xdcs{path}.nsg13_hv_nmos"
    return names


def column_names(cells):
    """Point the switch, node and group names at the column that signoff hands over.

    An extracted ns_column is flat: its devices are numbered and its inner nets joined with an
    underscore (xs_pr for xs/pr), so the signal switch is found by its connections.
    """
    with open(cells, encoding="utf-8") as handle:
        subcircuits = read_subcircuits(handle.read())
    if "ns_column" not in subcircuits:
        raise BenchError(f"{cells} holds no ns_column")
    ports, body = subcircuits["ns_column"]
    path = find_switch(subcircuits, "ns_column", {port: port for port in ports}, "PHSH", "CH")
    if path is None:
        raise BenchError("ns_column has no switch from CH gated by PHSH")
    SWITCHES["signal switch"] = f"n.xcol{path}.nsg13_hv_nmos"
    if any(tokens[-1].lower() == "ns_sample" for tokens in body):
        return "schematic"
    for key, node in NODES.items():
        cell, net = node.rsplit(".", 1)
        NODES[key] = f"{cell}_{net}"
    GROUPS[:3] = [("column", "xcol.")]
    return "extracted"


def column_netlist(header, cells):
    return f"""\
.include {header}
.include {cells}
.include {ROOT}/spice/ns_column.sp
.include {ROOT}/benches/pixel.sp
.include sg13g2_stdcell.spice

* KLU breaks .noise
.option sparse

* supplies
vavdd avdd 0 {{avdd}}
vdvdd dvdd 0 {{vdd}}
vvddh vddh 0 {{vddh}}

* pixels on the three buses of one switch cell; channel 0 reads bus 0 in the identity state
vgate g 0 {{vg}}
xpix0 col0 g vddh 0 ns_pixel
xpix1 col1 g vddh 0 ns_pixel
xpix2 col2 g vddh 0 ns_pixel
vin col0 in0 dc 0 ac {{1-acq}}
xdcs in0 0 col1 0 col2 0 ch odd1 ch1 odd3 ch2 odd5 selh1 selh2 selh3 selh4 selh5 0 ns_switch6
vsel1 sel1 0 {{vddh}}
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 {{vddh}}
vsel5 sel5 0 0
rsel1 sel1 selh1 1k
rsel2 sel2 selh2 1k
rsel3 sel3 selh3 1k
rsel4 sel4 selh4 1k
rsel5 sel5 selh5 1k

* phases: PHS high through both conversions, PHR and PHAZ high only in auto-zero
vphs phsh 0 {{vddh}}
vphr phrh 0 {{az*vddh}}
vphaz phazh 0 {{az*vddh}}
vphazb phazbh 0 {{(1-az)*vddh}}

* latch clock low (reset) at the operating point, one rising edge at 5 ns
vclk clk_s 0 pwl(0 0 5n 0 6n {{vdd}})
rclk clk_s clk 100

* ramp and reference
vramp ramp_s 0 {VREF}
rramp ramp_s ramp 500
vvref vref_s 0 {VREF}
rvref vref_s vref 1k
xcvref vref 0 cap_cmim w=30u l=30u

* bias from 1 uA
iref avdd iref 1u
xbias iref vbn vbp vbl avdd 0 ns_bias

* column and its next stage
xcol ch ramp vref phsh phrh phazh phazbh clk cmp vbn vbp vbl avdd dvdd 0 ns_column
xload cmpb cmp dvdd 0 sg13g2_buf_1

* charge into latch node A1 just after the clock edge, and its AC probe
iq 0 {NODES['a1']} dc 0 ac {{acq}} pulse(0 {{charge/0.1n}} 6.1n 10p 10p 0.1n 1)

* Set stage 2 to the state it holds before the trip (CMP low) ahead of the clock edge. Its
* operating point is bistable and may even come out balanced, and either state kicks back
* into stage 1 by about a millivolt.
ikick 0 {NODES['b2']} pulse(0 50u 0.5n 0.1n 0.1n 1n 1)
"""


# Hold XP, XN and PR at their auto-zero levels. The off switches leak picoamperes, which a
# resistor large enough to be invisible in the noise band would turn into volts, so .noise holds
# DC through an ideal inductor, with a noiseless conductance that damps its resonance near 50 Hz.
# A transient of a few nanoseconds needs only a noiseless 1 Mohm, whose time constant is 0.4 us.
def holds(inductor):
    lines = ["* floating nodes held at their auto-zero levels",
             "vhxp hxp 0 {vxp+delta}", "vhxn hxn 0 {vxn}", "vhpr hpr 0 {vpr}"]
    conductance = "5e-11" if inductor else "1e-6"
    for node, source in (("xcol.xp", "hxp"), ("xcol.xn", "hxn"), (NODES["pr"], "hpr")):
        name = source[1:]
        if inductor:
            lines.append(f"l{name} {node} {source} 1e8")
        lines.append(f"g{name} {node} {source} {node} {source} {conductance}")
    return "\n".join(lines) + "\n"


def trip_deck(netlist):
    return f"""Column in auto-zero at a {BUS_LEVEL} V bus
.param vg=2.4 az=1 acq=0 delta=0 charge=0
.include {netlist}

* calibration pixel for the gate level
vgcal gcal 0 2.4
xpcal colcal gcal vddh 0 ns_pixel

.control
dc vgcal 1.6 3.4 2m
meas dc vg_bus when v(colcal)={BUS_LEVEL}
echo "vg = $&vg_bus"
alterparam vg = $&vg_bus
reset
op
let bus = v(col0)
let xp = v(xcol.xp)
let xn = v(xcol.xn)
let pr = v({NODES['pr']})
echo "bus = $&bus"
echo "xp = $&xp"
echo "xn = $&xn"
echo "pr = $&pr"
rusage all
.endc
.end
"""


def noise_params(trip):
    return (f".param vg={trip['vg']:.9g} az=0 vxp={trip['xp']:.9g} vxn={trip['xn']:.9g} "
            f"vpr={trip['pr']:.9g}")


def noise_deck(netlist, trip):
    gds = "\n".join(f"let gds{k} = @{name}[gds]\necho \"gds{k} = $&gds{k}\""
                    for k, name in enumerate(SWITCHES.values()))
    return f"""Column noise at the trip point
{noise_params(trip)} acq=0 delta=0 charge=0
.include {netlist}
{holds(True)}
.control
op
let dout = v(xcol.outp) - v(xcol.outn)
let xp = v(xcol.xp)
let outp = v(xcol.outp)
echo "op_dout = $&dout"
echo "op_xp = $&xp"
echo "op_outp = $&outp"
{gds}
noise v(xcol.outp,xcol.outn) vin {SWEEP} 1
setplot previous
set filetype=ascii
write spectrum.raw
alter @vin[acmag]=0
alter @iq[acmag]=1
ac lin 1 100meg 100meg
let node_a1 = imag(1/v({NODES['a1']}))/(2*pi*frequency)
echo "node_a1 = $&node_a1"
rusage all
.endc
.end
"""


def latch_deck(netlist, trip, delta, charge):
    return f"""Latch decision at the trip point
{noise_params(trip)} acq=0 delta={delta:.6g} charge={charge:.6g}
.include {netlist}
{holds(False)}
.control
save v({NODES['a1']}) v({NODES['a2']}) v(xcol.outp) v(xcol.outn)
tran 10p 20n 0 10p
wrdata latch.txt v({NODES['a1']}) v({NODES['a2']}) v(xcol.outp) v(xcol.outn)
rusage all
.endc
.end
"""


def run_ngspice(folder, name, text, timeout=300):
    deck = os.path.join(folder, name)
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{name}: ngspice did not run ({error})")
    log = result.stdout + result.stderr
    with open(deck.replace(".sp", ".log"), "w", encoding="utf-8") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    check_log(log, name)
    return log


# ---- measurements ----

def input_gain(frequency, names, table):
    onoise = table[:, names.index("onoise_spectrum")]
    inoise = table[:, names.index("inoise_spectrum")]
    if np.any(inoise <= 0) or not np.all(np.isfinite(onoise / inoise)):
        raise BenchError("no gain from the bus to the latch input")
    gain = onoise / inoise
    flat = (frequency >= FLAT_BAND[0]) & (frequency <= FLAT_BAND[1])
    reference = float(np.interp(GAIN_FREQUENCY, frequency, gain))
    if not np.any(flat) or np.max(np.abs(gain[flat] / reference - 1)) > 0.01:
        raise BenchError("gain from the bus is not flat where the difference filter opens")
    return reference


def check_spectra(frequency, total, devices, gds, gain, temperature):
    if not all(np.all(np.isfinite(density)) for density in devices.values()):
        bad = [name for name, density in devices.items() if not np.all(np.isfinite(density))]
        raise BenchError(f"noise of {', '.join(bad)} is not finite")
    summed = sum(density ** 2 for density in devices.values())
    if np.max(np.abs(summed / total ** 2 - 1)) > 0.01:
        raise BenchError("device noise does not add up to the total, so some contribution is negative")

    # compare each fully-on switch with a resistor of its channel resistance
    k = int(np.argmin(np.abs(frequency - GAIN_FREQUENCY)))
    for (label, name), conductance in zip(SWITCHES.items(), gds):
        if name not in devices or conductance <= 0:
            raise BenchError(f"no noise or conductance for the {label} ({name})")
        expected = math.sqrt(4 * BOLTZMANN * temperature / conductance) * gain
        ratio = devices[name][k] / expected
        say(f"{label}: {1e-3 / conductance:.2f} kohm on, thermal noise {ratio:.3f} x 4kTR")
        if not 0.7 < ratio < 1.4:
            raise BenchError(f"the {label} gives {ratio:.3f} x its resistor noise")


def first_crossing(time, magnitude, level):
    above = np.nonzero(magnitude >= level)[0]
    if len(above) == 0:
        raise BenchError("the latch does not regenerate in the window")
    return time[above[0]]


def latch_run(folder, netlist, trip, delta, charge):
    run_ngspice(folder, "latch.sp", latch_deck(netlist, trip, delta, charge))
    time, (a1, a2, outp, outn) = read_wrdata(os.path.join(folder, "latch.txt"), 4)
    before = np.interp(4e-9, time, outp - outn)
    return lambda t: np.interp(t, time, a1 - a2), time, before


def next_offset(offset, residue, slope_step, negative, positive):
    """Next XP offset of the latch balance: the secant step of the residue, or the middle of
    the bracket that the residues' signs have found when the secant leaves it (the decision
    is far from linear once the residue is tens of millivolts).

    negative and positive are offsets known to leave a residue of that sign, or None;
    slope_step is the residue's change for an offset change of LATCH_STEP.
    """
    if residue < 0:
        negative = offset
    else:
        positive = offset
    guess = offset - residue * LATCH_STEP / slope_step if slope_step != 0 else None
    if negative is not None and positive is not None:
        lo, hi = min(negative, positive), max(negative, positive)
        if guess is None or not lo < guess < hi:
            guess = 0.5 * (lo + hi)
    elif guess is None:
        raise BenchError("the latch does not respond to its input")
    else:
        # no bracket yet: a saturated residue gives a secant step far too long
        guess = min(max(guess, offset - LATCH_REACH), offset + LATCH_REACH)
    return guess, negative, positive


def latch_referral(folder, netlist, trip):
    """Latch-input voltage per coulomb on A1, from a balanced decision."""
    offset = 0.0
    negative, positive = None, None      # offsets known to leave a residue of that sign
    for attempt in range(LATCH_TRIES):
        base, time, base_in = latch_run(folder, netlist, trip, offset, 0)
        step, _, step_in = latch_run(folder, netlist, trip, offset + LATCH_STEP, 0)
        response = np.abs(step(time) - base(time))
        when = first_crossing(time, response, LATCH_LEVEL)
        residue = base(when)
        say(f"latch balance {attempt + 1}: XP offset {offset * 1e6:.2f} uV, "
            f"residue {residue * 1e3:.2f} mV")
        if abs(residue) < LATCH_LEVEL / 4:
            break
        offset, negative, positive = next_offset(offset, residue, step(when) - base(when),
                                                 negative, positive)
    else:
        raise BenchError("the latch decision could not be balanced")

    charged, _, _ = latch_run(folder, netlist, trip, offset, LATCH_CHARGE)
    from_charge = np.abs(charged(time) - base(time))
    when = first_crossing(time, np.maximum(response, from_charge), LATCH_LEVEL)
    per_volt = abs(step(when) - base(when)) / abs(step_in - base_in)
    per_coulomb = abs(charged(when) - base(when)) / LATCH_CHARGE
    if per_volt == 0 or per_coulomb == 0:
        raise BenchError("the latch does not respond to its input or to charge on A1")
    return per_coulomb / per_volt


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        temperature = float(os.environ["SIGNOFF_TEMP"]) + KELVIN
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete ({error})")
    for path in (header, cells, os.path.join(ROOT, "spice/ns_column.sp"),
                 os.path.join(ROOT, "benches/pixel.sp")):
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
    say(f"corner {corner}, {temperature - KELVIN:g} C, bus at {BUS_LEVEL} V")
    say("bus source: ns_pixel follower and two ns_dcs3 switches instantiated, identity state")
    SWITCHES.update(matrix_switches(cells))
    say(f"column netlist: {column_names(cells)}, signal switch {SWITCHES['signal switch']}")

    # write the start-up file and the shared netlist
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(spiceinit())
    netlist = os.path.join(folder, "column.inc")
    with open(netlist, "w", encoding="utf-8") as handle:
        handle.write(column_netlist(header, cells))

    # find the auto-zero levels
    say("operating point in auto-zero")
    log = run_ngspice(folder, "trip.sp", trip_deck(netlist))
    trip = read_values(log, ["vg", "bus", "xp", "xn", "pr"])
    say(f"gate {trip['vg']:.4f} V, XP {trip['xp']:.4f} V, XN {trip['xn']:.4f} V")

    # run .noise at the trip point
    say(f".noise of the column, {SWEEP}")
    log = run_ngspice(folder, "noise.sp", noise_deck(netlist, trip))
    names = ["op_dout", "op_xp", "op_outp", "node_a1"] + [f"gds{k}" for k in range(len(SWITCHES))]
    point = read_values(log, names)
    if abs(point["op_xp"] - trip["xp"]) > 1e-4 or abs(point["op_dout"]) > 1e-3:
        raise BenchError("the noise operating point is not at the trip point")
    say(f"latch input {point['op_outp']:.4f} V, differential {point['op_dout'] * 1e6:.1f} uV")
    labels, table = read_raw(os.path.join(folder, "spectrum.raw"))
    if "frequency" not in labels or "onoise_spectrum" not in labels:
        raise BenchError("spectrum.raw holds no noise spectrum")
    frequency = table[:, labels.index("frequency")]
    total = table[:, labels.index("onoise_spectrum")]
    gain = input_gain(frequency, labels, table)
    devices = device_spectra(labels, table)
    say(f"gain from the bus to the latch input {gain:.3f}")
    check_spectra(frequency, total, devices, [point[f"gds{k}"] for k in range(len(SWITCHES))],
                  gain, temperature)

    # take the difference of the two decisions at every code
    spacings = decision_spacings()
    worst, noise_power = refer_difference(frequency, total, gain, spacings)
    powers = [difference_power(frequency, total ** 2, spacings[worst])]
    say(f"difference noise worst {math.sqrt(noise_power) * 1e6:.1f} uV at code {worst} "
        f"({spacings[worst] * 1e6:.2f} us between decisions)")
    top = difference_power(frequency[frequency >= 1e8], total[frequency >= 1e8] ** 2, spacings[worst])
    say(f"share above 100 MHz {top / powers[0] * 100:.1f} %")
    for group, prefix in GROUPS:
        part = sum(density ** 2 for name, density in devices.items() if prefix in name)
        if isinstance(part, np.ndarray):
            value = difference_power(frequency, part, spacings[worst]) / gain ** 2
            say(f"  {group}: {math.sqrt(value) * 1e6:.1f} uV")

    # refer the latch reset sample to the bus
    say("latch referral by transient")
    per_coulomb = latch_referral(folder, netlist, trip)
    node = point["node_a1"]

    latch_variance = latch_input_variance(per_coulomb, node, temperature, gain)
    say(f"latch node A1 {node * 1e15:.2f} fF, {per_coulomb:.3g} V per coulomb at the latch input")

    # sampled kT/C terms and whether the two-count difference removes them
    terms = [
        ("auto-zero release on XP and XN, held through both conversions", None, "once"),
        ("reset plate PR as Sr opens, held through both conversions", None, "once"),
        ("latch stage 1 reset, released at every decision", latch_variance, "each"),
    ]
    for name, variance, when in terms:
        share = f"{math.sqrt(2 * variance) * 1e6:.1f} uV" if when == "each" else "cancels"
        say(f"  kT/C {name}: {share}")
    say("  signal plate PS stays driven through Ss, so its noise is in .noise")
    ktc = ktc_power(terms)

    print(f"vn_noise_uv = {math.sqrt(noise_power) * 1e6:.2f}")
    print(f"vn_ktc_uv = {math.sqrt(ktc) * 1e6:.2f}")
    print(f"vn_uv = {math.sqrt(noise_power + ktc) * 1e6:.2f}")
    print("note: vn_uv is an estimate from .noise and sampled kT/C, not a transient noise run")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"noise_bench: {error}", file=sys.stderr)
        sys.exit(1)
