"""Cost of each bench in a sign-off run, and of the CI steps around it.

Every ngspice run ends with "rusage all", whose counters are kept per circuit until a reset: a
record whose iteration count falls below the one before starts a new circuit. Time points and
Newton iterations do not move with the machine's load, CPU time does.
"""

import os
import re
import sys
from collections import defaultdict

RECORD_FIELDS = {
    "iterations": re.compile(r"^Transient iterations = (\d+)\s*$"),
    "timepoints": re.compile(r"^Transient timepoints = (\d+)\s*$"),
    "seconds": re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$"),
}
TOTAL_ITERATIONS = re.compile(r"^Total iterations = (\d+)\s*$")
STEP_LINE = re.compile(r"^(\S+) wall ([0-9.]+) user ([0-9.]+) sys ([0-9.]+)\s*$")

# the run-time budget: ngspice analysis on an idle 8-core machine, and all CPU over two cores
BUDGET_NGSPICE_MINUTES = 170.0
BUDGET_TWO_CORE_MINUTES = 100.0


class TimesError(Exception):
    pass


def records(text):
    """Each rusage report of a log: {iterations, timepoints, seconds, total_iterations}."""
    found, current = [], {}
    for line in text.splitlines():
        line = line.strip()
        match = TOTAL_ITERATIONS.match(line)
        if match:
            current = {"total_iterations": int(match.group(1))}
            continue
        for key, pattern in RECORD_FIELDS.items():
            match = pattern.match(line)
            if not match:
                continue
            if not current:
                raise TimesError("an analysis time without its counts (the run needs rusage all)")
            current[key] = float(match.group(1))
            if key == "seconds":
                missing = {"total_iterations", *RECORD_FIELDS} - set(current)
                if missing:
                    raise TimesError(f"a rusage report lacks {', '.join(sorted(missing))}")
                found.append(current)
                current = {}
    return found


def log_cost(text):
    """Analysis seconds, time points and iterations of one log, counting each circuit once."""
    total = {"seconds": 0.0, "timepoints": 0.0, "iterations": 0.0}
    reports = records(text)
    if not reports and re.search(r"^Circuit: ", text, re.MULTILINE):
        raise TimesError("an ngspice log without a rusage report")
    for index, report in enumerate(reports):
        last = index == len(reports) - 1
        if last or reports[index + 1]["total_iterations"] < report["total_iterations"]:
            for key in total:
                total[key] += report[key]
    return total, len(reports)


def owner(relative):
    """Bench or fault that a log under a sign-off run folder belongs to."""
    parts = relative.split(os.sep)
    if len(parts) >= 3 and parts[0] == "spec":
        return parts[1]
    if len(parts) >= 3 and parts[0] == "faults":
        return f"fault {parts[1]}"
    return None


def run_costs(run_folder):
    """{bench: {runs, seconds, timepoints, iterations}} over every ngspice log of a run."""
    if not os.path.isdir(os.path.join(run_folder, "spec")):
        raise TimesError(f"no sign-off run folder {run_folder}")
    totals = defaultdict(lambda: {"runs": 0, "seconds": 0.0, "timepoints": 0.0, "iterations": 0.0})
    for root, _, files in os.walk(run_folder):
        for name in files:
            if not name.endswith(".log"):
                continue
            path = os.path.join(root, name)
            bench = owner(os.path.relpath(path, run_folder))
            if bench is None:
                continue
            with open(path, encoding="utf-8", errors="replace") as log:
                try:
                    cost, reports = log_cost(log.read())
                except TimesError as error:
                    raise TimesError(f"{path}: {error}") from error
            if reports:
                totals[bench]["runs"] += 1
                for key, value in cost.items():
                    totals[bench][key] += value
    return dict(totals)


def read_steps(path):
    """{step: (wall, cpu)} in seconds from the CI's step timer file."""
    steps = {}
    if not os.path.isfile(path):
        raise TimesError(f"no step times in {path}")
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            if not line.strip():
                continue
            match = STEP_LINE.match(line.strip())
            if not match:
                raise TimesError(f"unparsed step time: {line.strip()}")
            steps[match.group(1)] = (float(match.group(2)),
                                     float(match.group(3)) + float(match.group(4)))
    if not steps:
        raise TimesError(f"{path} holds no step")
    return steps


def main(build):
    signoff = os.path.join(build, "signoff")
    runs = sorted(name for name in os.listdir(signoff)) if os.path.isdir(signoff) else []
    if not runs:
        raise TimesError(f"no sign-off run under {signoff}")
    ngspice = 0.0
    print("bench times (ngspice analysis, one thread per run)")
    print(f"{'configuration':<14} {'bench':<22} {'runs':>5} {'CPU-min':>8} {'timepoints':>11} "
          f"{'iterations':>11}")
    for run in runs:
        for bench, cost in sorted(run_costs(os.path.join(signoff, run)).items()):
            ngspice += cost["seconds"]
            print(f"{run:<14} {bench:<22} {cost['runs']:>5} {cost['seconds'] / 60:>8.2f} "
                  f"{cost['timepoints']:>11.0f} {cost['iterations']:>11.0f}")
    print(f"ngspice analysis: {ngspice / 60:.1f} CPU-minutes (budget {BUDGET_NGSPICE_MINUTES:.0f})")

    steps = read_steps(os.path.join(build, "times", "steps.txt"))
    print("CI steps (wall and CPU of each step with its children)")
    wall = cpu = 0.0
    for step, (step_wall, step_cpu) in steps.items():
        wall += step_wall
        cpu += step_cpu
        print(f"{step:<22} wall {step_wall / 60:>7.2f} min  CPU {step_cpu / 60:>7.2f} min")
    print(f"all steps: wall {wall / 60:.1f} min, CPU {cpu / 60:.1f} min, of which "
          f"{(cpu - ngspice) / 60:.1f} outside ngspice analysis; CPU over two cores "
          f"{cpu / 120:.1f} min (budget {BUDGET_TWO_CORE_MINUTES:.0f})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build"))
    except (OSError, TimesError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        sys.exit(1)
