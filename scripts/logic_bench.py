"""Controller logic bench"""

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = ["rtl/ns_ctrl.sv", "model/ns_column_model.sv", "model/ns_ramp_model.sv",
           "model/ns_slice_model.sv", "benches/ns_ctrl_tb.sv"]
TOP = "ns_ctrl_tb"
FIGURES = ("failures", "unknown_outputs")
FIGURE = re.compile(r"^(\w+) = (\d+)$")
CASES = re.compile(r"^(\d+) passed, (\d+) failed$")


class BenchError(Exception):
    pass


def say(text):
    print(f"logic_bench: {text}", flush=True)


def is_summary(line):
    line = line.strip()
    return line.split(" ", 1)[0] in FIGURES or CASES.match(line) is not None


def parse_summary(text):
    """Figures from the testbench's summary lines, each printed exactly once."""
    figures = {}
    cases = None
    for line in text.splitlines():
        line = line.strip()
        if line.split(" ", 1)[0] in FIGURES:
            match = FIGURE.match(line)
            if match is None:
                raise BenchError(f"unreadable summary line {line!r}")
            if match.group(1) in figures:
                raise BenchError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
        elif CASES.match(line):
            if cases is not None:
                raise BenchError("two lines of passed and failed cases")
            cases = tuple(int(field) for field in CASES.match(line).groups())

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"no summary line for {', '.join(missing)}")
    if cases is None:
        raise BenchError("no line of passed and failed cases")

    # Hold the count of failed checks against the count of failed cases
    passed, failed = cases
    if passed + failed == 0:
        raise BenchError("no case ran")
    if (failed == 0) != (figures["failures"] == 0):
        raise BenchError(f"{figures['failures']} failed checks in {failed} failed cases")
    return figures


def check_status(stage, status):
    if status != 0:
        raise BenchError(f"{stage} exited with status {status}")


def run(command, cwd):
    """Run a tool, echo its output as it comes, and return its status and output."""
    say("running " + " ".join(command))
    process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        line = line.rstrip("\n")
        lines.append(line)
        cases = CASES.match(line.strip())
        if cases:
            say(f"{cases.group(1)} cases passed and {cases.group(2)} failed")
        elif not is_summary(line):
            say(line)
    return process.wait(), "\n".join(lines)


def main(plusargs):
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, "ns_ctrl_tb.vvp")
    sources = [os.path.join(ROOT, source) for source in SOURCES]

    try:
        # Compile afresh, so that a failed compile cannot leave an old image to run
        if os.path.exists(image):
            os.remove(image)
        status, _ = run(["iverilog", "-g2012", "-o", image, "-s", TOP, *sources], ROOT)
        check_status("iverilog", status)

        status, text = run(["vvp", "-n", image, *plusargs], work)
        check_status("vvp", status)
        figures = parse_summary(text)
    except (BenchError, OSError) as error:
        say(f"error: {error}")
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
