"""Run the line bench at tt and print the clean line's input, code and errors per column."""

import glob
import os
import re
import subprocess
import sys

CONFIG = "signoff/notch_stripe.toml"
FIGURE = re.compile(r"^\s*([a-z_]+\d?)\s*=\s*(\S+)\s*$")
COLUMNS = ("chan", "d", "code", "err", "trip")


def read_figures(path):
    figures = {}
    with open(path, encoding="utf-8", errors="replace") as log:
        for line in log:
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = match.group(2)
    return figures


def main():
    print("running the line bench at tt (about half an hour)", flush=True)
    result = subprocess.run(["signoff", "sim", CONFIG, "line", "--corner", "tt"],
                            capture_output=True, text=True)
    print(result.stdout.strip())
    logs = glob.glob("build/signoff/notch_stripe.sim.line/spec/line/tt*/command.log")
    if result.returncode != 0 or len(logs) != 1:
        print(result.stderr.strip(), file=sys.stderr)
        print("make sim: the line run failed", file=sys.stderr)
        return 1
    figures = read_figures(logs[0])
    names = [f"{name}_col{column}" for column in range(6) for name in COLUMNS]
    missing = [name for name in names + ["dcs_state", "err_lsb", "trip_lsb"] if name not in figures]
    if missing:
        print(f"make sim: the line bench printed no {', '.join(missing)}", file=sys.stderr)
        return 1

    print(f"\nclean line, tt, DCS state {figures['dcs_state']}")
    print(f"{'column':>6} {'channel':>7} {'input (LSB)':>11} {'code':>5} {'error (LSB)':>11}"
          f" {'trip error (LSB)':>16}")
    for column in range(6):
        row = {name: figures[f"{name}_col{column}"] for name in COLUMNS}
        print(f"{column:>6} {row['chan']:>7} {float(row['d']):>11.3f} {row['code']:>5}"
              f" {float(row['err']):>11.3f} {float(row['trip']):>16.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
