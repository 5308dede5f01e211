# Model against transistors on the three test codes

import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import convert_post  # noqa: E402
import line_meas  # noqa: E402
import model_params  # noqa: E402
import noise_bench  # noqa: E402
import offset_post  # noqa: E402
from line_meas import MeasurementError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = ["rtl/ns_ctrl.sv", "model/ns_column_model.sv", "model/ns_slice_model.sv",
         "model/ns_ramp_model.sv", "benches/agree_tb.sv"]
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
PROBE = re.compile(r"v\(([\w.]+)\)")
# instances inside ns_column, whose nets the extraction names xl_b1 and so on
COLUMN_PARTS = ("xs", "xp", "xl")

# CS and CR are equal capacitors, and the trip point leaves the parasitics on XP out, so the
# model's signal gain is one. The full-scale row bounds the drawn column's gain error to about
# 0.04 %, which is 0.04 LSB at the highest test code.
GAIN = 1.0

# The offset deck's ramp rises 1 LSB per clock, the line's slope, so that the preamp's lag is
# that of a conversion, and one run places the threshold within one clock step. Runs with the
# ramp shifted by a fraction of a step halve that interval, down to 1/8 LSB.
RAMP_LINE = ".param below={12*0.5/1024} above={12*0.5/1024}"
SPLITS = 3

# ngspice limits, the six-column line being the long run
LINE_TIMEOUT = 3600
OFFSET_TIMEOUT = 600


class BenchError(Exception):
    pass


def say(text):
    print(f"agree_bench: {text}", flush=True)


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
            body = inline(target, depth + 1).splitlines()
            # an included file's first line is a comment, not a title
            out.extend(body)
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


def run_ngspice(folder, name, text, timeout):
    say(f"running {name}")
    log = noise_bench.run_ngspice(folder, name, text, timeout=timeout)
    usage = re.findall(r"Total analysis time \(seconds\) = ([\d.]+)", log)
    if usage:
        say(f"{name}: {float(usage[-1]) / 60:.2f} CPU-minutes of analysis")
    return log


# ---- block run: offset and decision delay of one column ----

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
    lsb = line_meas.LSB
    low = (result["vos"] - 0.5 * result["step"]) / lsb
    high = (result["vos"] + 0.5 * result["step"]) / lsb
    low, high = max(interval[0], low), min(interval[1], high)
    if high <= low:
        raise MeasurementError("the shifted ramp runs place the threshold apart")
    return low, high


def column_params(wave):
    """Residual offset at the input and decision delay from one offset run."""
    result = offset_post.measure(wave)
    return {"offset": result["vos"], "delay": model_params.decision_delay(wave, result),
            "result": result}


# ---- model run ----

def model_input(rows, params):
    lines = [f"step {row['column']} {row['d']:.6f}" for row in sorted(rows, key=lambda r: r["column"])]
    for channel in range(6):
        lines.append(f"channel {channel} {params['offset']:.9e} {GAIN:.6f} "
                     f"{params['delay'] * 1e9:.4f}")
    return "\n".join(lines) + "\n"


def run_model(folder, text):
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
    say("running the model line in Icarus")
    run = subprocess.run(["vvp", "-n", image, f"+params={path}"], cwd=folder,
                         capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, "model.log"), "w", encoding="utf-8") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or "agree_tb: done" not in run.stdout:
        raise BenchError(f"the model run failed (status {run.returncode})")
    return line_meas.read_codes(run.stdout)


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


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        raise BenchError(f"signoff environment incomplete ({error})")
    for path in (header, netlist, os.path.join(ROOT, "build/ctrl/ns_ctrl_cosim.vvp")):
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
    say(f"corner {corner}")
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(noise_bench.spiceinit())

    # take the column's offset and delay from its block run
    deck = bench_deck("benches/offset.sp", header, netlist)
    interval, shift = (-np.inf, np.inf), 0.0
    for run in range(SPLITS + 1):
        offset_dir = os.path.join(folder, f"offset{run}")
        os.makedirs(offset_dir, exist_ok=True)
        shutil.copy(os.path.join(folder, ".spiceinit"), offset_dir)
        run_ngspice(offset_dir, "offset.sp", shifted_ramp(deck, shift), OFFSET_TIMEOUT)
        found = column_params(offset_post.read_run(os.path.join(offset_dir, "offset.txt")))
        if run == 0:
            params = found
        interval = narrow(interval, found["result"])
        say(f"ramp shifted {shift:+.3f} LSB: threshold {interval[0]:+.3f} to "
            f"{interval[1]:+.3f} LSB")
        shift = next_shift(*interval)
    params["offset"] = 0.5 * (interval[0] + interval[1]) * line_meas.LSB
    say(f"column offset {params['offset'] * 1e3:.4f} mV, decision delay "
        f"{params['delay'] * 1e9:.2f} ns, gain {GAIN}")

    # convert the three levels on the transistors
    line_dir = os.path.join(folder, "line")
    os.makedirs(line_dir, exist_ok=True)
    shutil.copy(os.path.join(folder, ".spiceinit"), line_dir)
    log = run_ngspice(line_dir, "convert.sp", bench_deck("benches/convert.sp", header, netlist),
                      LINE_TIMEOUT)
    wave = line_meas.read_wrdata(os.path.join(line_dir, "line.txt"), convert_post.NAMES)
    transistor = line_meas.read_codes(log)
    rows = line_meas.line_errors(wave, transistor)

    # convert the same bus steps in the model
    model = run_model(folder, model_input(rows, params))
    table, worst = differences(transistor, model)
    steps = {row["column"]: row["d"] for row in rows}
    for row in table:
        column = row["column"]
        say(f"column {column}: step {steps[column]:.3f} LSB, transistors {row['transistor']}, "
            f"model {row['model']}")
        print(f"diff_col{column} = {row['diff']}")
    print(f"diff_lsb = {worst}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, noise_bench.BenchError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"agree_bench: {error}", file=sys.stderr)
        sys.exit(1)
