"""Preamp bandwidth with the drawn junctions of shared-net devices."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "notch_stripe", "spec", "stab")
OUT = os.path.join(ROOT, "build", "junction")
PARAMETER = re.compile(r"\b(ad|pd|as|ps)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
FIGURE = re.compile(r"^\s*bw_hz\s*=\s*(\S+)\s*$")


class CheckError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise CheckError(f"unparsed value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def drawn_junctions(text):
    """Give each device whose drain and source share a net the drawn diffusion on both.

    Magic writes such a device with an empty second terminal, and ext2spice fills it with the
    whole Metal1 area and perimeter of the net. The terminal with the smaller area is the drawn
    one, and the other takes its area and perimeter, which may count a shared strip twice and
    so errs on the side of more capacitance. A device with one terminal at zero area is left
    as it is, because its net's diffusion is counted on another device.
    """
    lines, changed = [], []
    for line in text.splitlines():
        fields = line.split()
        if (line[:1] in "Xx" and len(fields) > 5 and "sg13_" in line
                and fields[1] == fields[3]):
            found = dict(PARAMETER.findall(line))
            if set(found) == {"ad", "pd", "as", "ps"}:
                drain, source = value(found["ad"]), value(found["as"])
                keep, drop = (("ad", "pd"), ("as", "ps")) if drain <= source else \
                    (("as", "ps"), ("ad", "pd"))
                if min(drain, source) > 0:
                    replaced = {drop[0]: found[keep[0]], drop[1]: found[keep[1]]}
                    line = PARAMETER.sub(lambda m: f"{m.group(1)}="
                                         f"{replaced.get(m.group(1), m.group(2))}", line)
                    changed.append((fields[0], fields[1], max(drain, source) * 1e12,
                                    min(drain, source) * 1e12))
        lines.append(line)
    return "\n".join(lines) + "\n", changed


def bandwidth(run, corner):
    """bw_hz of the stability bench on the run's netlist with drawn junctions, at one corner."""
    source = os.path.join(run, corner)
    for name in ("header.spice", "cells.spice"):
        if not os.path.isfile(os.path.join(source, name)):
            raise CheckError(f"no {name} in {source}; run signoff run signoff/notch_stripe.toml first")
    init = os.path.join(run, "..", "..", "spice", ".spiceinit")
    if not os.path.isfile(init):
        raise CheckError(f"no ngspice start file {init}")
    folder = os.path.join(OUT, corner)
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(init, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(source, "cells.spice"), encoding="utf-8") as handle:
        text, changed = drawn_junctions(handle.read())
    if not changed:
        raise CheckError(f"{corner}: no device with drain and source on one net was found")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w", encoding="utf-8") as handle:
        handle.write(text)
    environment = dict(os.environ, SIGNOFF_HEADER=os.path.join(source, "header.spice"),
                       SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=folder, SIGNOFF_CORNER=corner)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "stab_bench.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    with open(os.path.join(folder, "stab.out"), "w", encoding="utf-8") as handle:
        handle.write(result.stdout + result.stderr)
    figures = [FIGURE.match(line) for line in result.stdout.splitlines()]
    figures = [float(match.group(1)) for match in figures if match]
    if result.returncode != 0 or len(figures) != 1:
        raise CheckError(f"{corner}: the stability bench failed (exit {result.returncode}); "
                         f"see {folder}/stab.out")
    return changed, figures[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold,sf_cold")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--min-hz", type=float, default=2e6)
    parser.add_argument("--max-hz", type=float, default=3e6)
    parser.add_argument("--run", default=RUN, help="stability bench folders of a sign-off run")
    args = parser.parse_args()
    corners = args.corners.split(",")

    print(f"junction_check: stability bench at {', '.join(corners)} with drawn junctions", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(corners, pool.map(lambda corner: bandwidth(args.run, corner), corners)))
    missed = []
    for corner, (changed, hertz) in results.items():
        for device, net, false_um2, drawn_um2 in changed:
            print(f"junction_check: {corner} {device} on {net}: {false_um2:.2f} um2 "
                  f"set to {drawn_um2:.2f} um2", flush=True)
        print(f"junction_check: {corner} bw_hz = {hertz:.4g}", flush=True)
        if not args.min_hz <= hertz <= args.max_hz:
            missed.append(corner)
    if missed:
        print(f"junction_check: outside {args.min_hz:.3g} to {args.max_hz:.3g} Hz at "
              f"{', '.join(missed)}", flush=True)
        return 1
    print(f"junction_check: every corner within {args.min_hz:.3g} to {args.max_hz:.3g} Hz",
          flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CheckError as error:
        print(f"junction_check: {error}", file=sys.stderr)
        sys.exit(2)
