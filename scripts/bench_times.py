"""Simulation time of each bench in a sign-off run, from ngspice's own logs.

Each deck ends with "rusage time", whose "Total analysis time" is the simulation time of that run
on its one thread. Command benches that run ngspice without it are not counted.
"""

import os
import re
import sys
from collections import defaultdict

ELAPSED = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)")
BUDGET_CPU_MINUTES = 190.0


def run_seconds(text):
    """Sum of the analysis times that one log reports."""
    return sum(float(match.group(1)) for line in text.splitlines()
               if (match := ELAPSED.match(line.strip())))


def bench_seconds(spec_folder):
    """{bench: (seconds, runs)} over every log below spec_folder/BENCH/."""
    if not os.path.isdir(spec_folder):
        raise FileNotFoundError(f"no sign-off run folder {spec_folder}")
    totals = defaultdict(lambda: [0.0, 0])
    for bench in sorted(os.listdir(spec_folder)):
        folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(folder):
            continue
        for root, _, files in os.walk(folder):
            for name in files:
                if name.endswith(".log"):
                    with open(os.path.join(root, name), encoding="utf-8", errors="replace") as log:
                        seconds = run_seconds(log.read())
                    if seconds > 0:
                        totals[bench][0] += seconds
                        totals[bench][1] += 1
    return {bench: tuple(value) for bench, value in totals.items()}


def main(run_folder):
    totals = bench_seconds(os.path.join(run_folder, "spec"))
    if not totals:
        print(f"bench_times: no ngspice timing found under {run_folder}", file=sys.stderr)
        return 1
    print("bench times (ngspice analysis time, one thread per run)")
    print(f"{'bench':<10} {'runs':>5} {'CPU-min':>8}")
    total = 0.0
    for bench, (seconds, runs) in sorted(totals.items()):
        total += seconds
        print(f"{bench:<10} {runs:>5} {seconds / 60:>8.2f}")
    print(f"{'total':<10} {'':>5} {total / 60:>8.2f}  (plan: {BUDGET_CPU_MINUTES:.0f} CPU-minutes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/notch_stripe"))
