"""Preamp loop stability bench"""

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DECK = os.path.join(ROOT, "benches", "stab.sp")
CELL = "ns_preamp"
OPENED = "ns_preamp_open"
COLUMN = "ns_column"
COLUMN_OPENED = "ns_column_open"
# inner nets of an extracted column that channel 0 of the deck reaches as ports
COLUMN_NETS = ["XP", "XN", "OUTP", "OUTN", "XS_PR", "XP_S", "XP_T"]
BREAK_PORTS = ["OUTP_SW", "OUTN_SW", "GATE_P", "GATE_N"]
LOOPS = ["az", "cm_az", "cm_conv"]
FIGURES = [f"{kind}_{loop}_{unit}" for loop in LOOPS
           for kind, unit in (("pm", "deg"), ("ugf", "hz"), ("a0", "db"))]
FIGURES += ["gain_db", "bw_hz", "bw_open_hz", "psrr_db", "az_level_v", "az_low_mv", "az_high_mv",
            "cm_balance"]
REQUIRED = ["pm_az_deg", "pm_cm_az_deg", "pm_cm_conv_deg", "cm_balance"]
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def find_subckt(lines, name):
    start = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        if start is None and tokens[0].lower() == ".subckt" and len(tokens) > 1 \
                and tokens[1].lower() == name.lower():
            start = index
        elif start is not None and tokens[0].lower() == ".ends":
            return lines[start], lines[start + 1:index]
    raise BenchError(f"no subcircuit {name} in the netlist")


def mos_nodes(tokens):
    """Drain, gate, source and bulk of a kit MOS line, or None for anything else."""
    if len(tokens) < 6 or tokens[0][0].upper() not in "XM" or not MOS.match(tokens[5]):
        return None
    return [node.upper() for node in tokens[1:5]]


SWITCH_ENDS = {("XP", "OUTN"): "OUTN_SW", ("XN", "OUTP"): "OUTP_SW"}
GATE_ENDS = {"OUTP": "GATE_P", "OUTN": "GATE_N"}


def cut_loops(tokens, nodes, moved):
    """Move an auto-zero switch's output end, or a gate that senses an output, to its port."""
    drain, gate, source, _ = nodes
    if gate in ("PHAZH", "PHAZBH"):
        for (inner, outer), cut in SWITCH_ENDS.items():
            if {drain, source} == {inner, outer}:
                position = 1 if drain == outer else 3
                tokens[position] = cut
                moved[cut] += 1
    if gate in GATE_ENDS:
        tokens[2] = GATE_ENDS[gate]
        moved[GATE_ENDS[gate]] += 1


def check_cuts(cell, moved, gates="gate"):
    """Both auto-zero switches cut alike, and some gate senses the outputs.

    A one-sided common-mode sense is cut as it is drawn, and the bench's balance figure shows it.
    """
    if not moved["OUTN_SW"] or moved["OUTN_SW"] != moved["OUTP_SW"]:
        raise BenchError(f"{cell} has {moved['OUTN_SW']} and {moved['OUTP_SW']} auto-zero switches "
                         "from XP to OUTN and from XN to OUTP, so the loop cannot be cut alike")
    if not moved["GATE_P"] + moved["GATE_N"]:
        raise BenchError(f"{cell} has no {gates} on OUTP or OUTN, so there is no common-mode loop")


def open_preamp(netlist_text):
    """Copy the preamp with its two feedback paths cut.

    The auto-zero switches (gate on PHAZH, channel from XP to OUTN or from XN to OUTP)
    get their output terminal on OUTN_SW and OUTP_SW. Every gate on OUTP or
    OUTN (the triode common-mode devices) moves to GATE_P or GATE_N. The bench joins
    each pair again through its injection sources.
    """
    header, body = find_subckt(logical_lines(netlist_text), CELL)
    ports = [port.upper() for port in header.split()[2:]]
    for port in ("XP", "XN", "OUTP", "OUTN", "PHAZH", "PHAZBH"):
        if port not in ports:
            raise BenchError(f"{CELL} has no port {port}")

    moved = {name: 0 for name in BREAK_PORTS}
    opened = []
    for line in body:
        tokens = line.split()
        nodes = mos_nodes(tokens)
        if nodes is None:
            opened.append(line)
            continue
        cut_loops(tokens, nodes, moved)
        opened.append(" ".join(tokens))
    check_cuts(CELL, moved)

    text = [f"* {CELL} with its auto-zero switches and output-sensing gates on own ports",
            f".subckt {OPENED} {' '.join(ports + BREAK_PORTS)}"]
    text += opened
    text.append(f".ends {OPENED}")
    return "\n".join(text) + "\n", moved


def open_column(netlist_text):
    """Copy an extracted, flat ns_column with the preamp's two feedback paths cut.

    The cuts are those of open_preamp, applied to the thick-oxide devices only, so the latch's
    input gates stay on OUTP and OUTN as they do beside the opened preamp. The inner nets that
    the deck probes on channel 0 become ports, and the tail and load devices are found by
    their connections for the deck's operating-point probes.
    """
    header, body = find_subckt(logical_lines(netlist_text), COLUMN)
    ports = [port.upper() for port in header.split()[2:]]
    for port in ("PHAZH", "PHAZBH", "VBN", "VBP"):
        if port not in ports:
            raise BenchError(f"{COLUMN} has no port {port}")
    if any(line.split() and line.split()[0][0] in "xX" and line.split()[-1].lower() == CELL
           for line in body):
        raise BenchError(f"{COLUMN} holds an {CELL} instance, so it is no extracted column")

    moved = {name: 0 for name in BREAK_PORTS}
    devices = {}
    opened = []
    for line in body:
        tokens = line.split()
        nodes = mos_nodes(tokens)
        if nodes is None:
            opened.append(line)
            continue
        drain, gate, source, _ = nodes
        model = tokens[5].lower()

        # find the tail M1 and the load M4 for the deck's probes
        if model == "sg13_lv_nmos" and gate == "VBN":
            devices["m1"] = tokens[0].lower()
        if model == "sg13_lv_pmos" and gate == "VBP" and "OUTN" in (drain, source):
            devices["m4"] = tokens[0].lower()

        # cut the thick-oxide devices only, so the latch's input gates stay on OUTP and OUTN
        if model == "sg13_hv_nmos":
            cut_loops(tokens, nodes, moved)
        opened.append(" ".join(tokens))
    check_cuts(COLUMN, moved, gates="thick-oxide gate")
    for key in ("m1", "m4"):
        if key not in devices:
            raise BenchError(f"{COLUMN} has no {key.upper()} to probe")

    text = [f"* {COLUMN} with the preamp's auto-zero switches and output-sensing gates on own ports",
            f".subckt {COLUMN_OPENED} {' '.join(ports + COLUMN_NETS + BREAK_PORTS)}"]
    text += opened
    text.append(f".ends {COLUMN_OPENED}")
    return "\n".join(text) + "\n", moved, devices


def column_deck(deck_text, devices):
    """The deck with channel 0 as one opened column and every probe on its flat names."""
    channel = ("x0 ch0 ramp vref phsh phrh phazh phazbh clki cmp0 vbn vbp vbl avdd dvdd 0 "
               f"xp xn outp outn pr0 s0 t0 outp_sw outn_sw gate_p gate_n {COLUMN_OPENED}")
    lines = []
    placed = False
    for line in deck_text.splitlines():
        tokens = line.split()
        if len(tokens) == 2 and tokens[0].lower() == ".include" and tokens[1].endswith("ns_column.sp"):
            continue
        if tokens and tokens[0].lower() in ("xs0", "xp0", "xl0"):
            if not placed:
                lines.append(channel)
                placed = True
            continue
        lines.append(line)
    if not placed:
        raise BenchError("the deck has no channel 0 to replace")
    text = "\n".join(lines) + "\n"
    text = text.replace("xs0.pr", "pr0").replace("xp0.t", "t0").replace("xp0.s", "s0")
    text = text.replace("@n.xp0.xm1.", f"@n.x0.{devices['m1']}.")
    text = text.replace("@n.xp0.xm4.", f"@n.x0.{devices['m4']}.")
    text = re.sub(r"(?i)\b(xc\d)\.xs\.pr\b", r"\1.xs_pr", text)
    return text


def resolve_include(name):
    for folder in (ROOT, os.path.join(os.environ.get("PDK_ROOT", ""),
                                      "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice")):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            return path
    raise BenchError(f"cannot find the included file {name}")


def compose(deck_text, header, netlist, opened):
    """Deck with the corner header, the cells and the opened preamp, includes made absolute."""
    lines = deck_text.splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}", f".include {opened}"]
    for line in lines[1:]:
        tokens = line.split()
        if len(tokens) == 2 and tokens[0].lower() == ".include":
            line = f".include {resolve_include(tokens[1])}"
        out.append(line)
    return "\n".join(out) + "\n"


def read_figures(log_text):
    """Figures of the run, and the lines that make it void."""
    figures = {}
    errors = []
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            if match.group(1) in figures:
                errors.append(f"{match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "no convergence" in lowered \
                or "singular matrix" in lowered or "timestep too small" in lowered \
                or "transient op" in lowered:
            errors.append(line.strip())
    return figures, errors


def margin_errors(figures):
    """Phase margins that no loop can have: a margin outside 0 to 180 deg is a wrong measurement."""
    return [f"{name} = {value:.6g} lies outside 0 to 180 deg" for name, value in figures.items()
            if name.startswith("pm_") and not 0 <= value <= 180]


def common_mode_margin(figures):
    """The worse common-mode margin of the two states, the state it comes from."""
    states = [(figures[f"pm_cm_{state}_deg"], state) for state in ("az", "conv")
              if f"pm_cm_{state}_deg" in figures]
    if not states:
        return None, None
    return min(states)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"stab: {missing} is not set; run the bench through signoff", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    with open(netlist, encoding="utf-8") as handle:
        netlist_text = handle.read()
    subcircuits = {line.split()[1].lower() for line in netlist_text.splitlines()
                   if line.lower().startswith(".subckt") and len(line.split()) > 1}
    devices = None
    if CELL in subcircuits:
        print(f"stab: opening {CELL} at corner {corner}", flush=True)
        opened_text, moved = open_preamp(netlist_text)
    else:
        print(f"stab: no {CELL} listed; opening the extracted {COLUMN} at corner {corner}", flush=True)
        opened_text, moved, devices = open_column(netlist_text)
        print(f"stab: tail {devices['m1']}, load {devices['m4']}", flush=True)
    print("stab: terminals moved: " + ", ".join(f"{port} {count}" for port, count in moved.items()),
          flush=True)
    opened = os.path.join(folder, "stab_open.spice")
    with open(opened, "w", encoding="utf-8") as handle:
        handle.write(opened_text)

    with open(DECK, encoding="utf-8") as handle:
        deck_text = handle.read()
    if devices is not None:
        deck_text = column_deck(deck_text, devices)
    deck_text = compose(deck_text, header, netlist, opened)
    deck = os.path.join(folder, "stab.sp")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(deck_text)

    print("stab: running ngspice, two operating points and eight .ac sweeps", flush=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log_text = result.stdout + result.stderr
    with open(os.path.join(folder, "stab.log"), "w", encoding="utf-8") as handle:
        handle.write(log_text)

    figures, errors = read_figures(log_text)
    errors += margin_errors(figures)
    for line in log_text.splitlines():
        if line.startswith("stab:"):
            print(line, flush=True)
    failed = False
    if result.returncode != 0:
        print(f"stab: ngspice exited with {result.returncode}", file=sys.stderr)
        failed = True
    for line in errors:
        print(f"stab: {line}", file=sys.stderr)
        failed = True
    for name in REQUIRED:
        if name not in figures:
            print(f"stab: no {name} measured", file=sys.stderr)
            failed = True
    if failed:
        for name, value in figures.items():
            print(f"stab: measured {name} {value:.6g}, not reported", file=sys.stderr)
        print(f"stab: see {os.path.join(folder, 'stab.log')}", file=sys.stderr)
        return 1
    margin, state = common_mode_margin(figures)
    print(f"stab: the common-mode margin is the {'auto-zero' if state == 'az' else 'conversion'} "
          "state's", flush=True)
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    print(f"pm_cm_deg = {margin:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"stab: {error}", file=sys.stderr)
        sys.exit(1)
