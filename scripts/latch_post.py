"""Decision delays of the latch bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line_meas  # noqa: E402
from line_meas import MeasurementError  # noqa: E402

NAMES = ["clk", "outp", "outn", "cmp", "dvdd"]

# input steps of the deck: first one half a clock after edge 6, then every 30 clocks
T0 = 100e-9
TCLK = 40e-9
FIRST_STEP = T0 + 6.5 * TCLK
CASE = 30 * TCLK
CASES = [("up_large", True), ("down_large", False), ("up_small", True), ("down_small", False)]

# printed for a case that never decides, so that it can never read as a pass
NO_DECISION_NS = 1e4
NO_DECISION_CLOCKS = 999


def measure_case(wave, start, rising):
    """Delay of one case, counted from the input step at start.

    Returns (delay in ns, clock edges from the step to the decision, clock edges lost after
    the input crossed zero, time from the deciding edge to the output in ns, 1 if it set). Lost is -1 where the output moved ahead of the sign
    change of its input. The output must start in the opposite state and stay
    in the new one until the next step.
    """
    time, cmp = wave["time"], wave["cmp"]
    half = 0.5 * float(np.median(wave["dvdd"]))
    stop = start + CASE
    before = line_meas.value_at(time, cmp, start)
    if (before > half) == rising:
        return NO_DECISION_NS, NO_DECISION_CLOCKS, NO_DECISION_CLOCKS, NO_DECISION_NS, 0

    # find the output crossing and check that it holds
    keep = (time >= start) & (time < stop)
    hits = line_meas.crossings(time[keep], cmp[keep], half, rising)
    back = line_meas.crossings(time[keep], cmp[keep], half, not rising)
    if hits.size == 0 or back.size > 0:
        return NO_DECISION_NS, NO_DECISION_CLOCKS, NO_DECISION_CLOCKS, NO_DECISION_NS, 0
    decided = float(hits[0])

    # count the clock edges up to the decision, and those after the input changed sign
    clk_half = 0.5 * (float(np.max(wave["clk"])) + float(np.min(wave["clk"])))
    edges = line_meas.crossings(time, wave["clk"], clk_half, rising=True)
    difference = wave["outp"] - wave["outn"]
    signed = difference if rising else -difference
    turned = line_meas.crossing(time, signed, 0.0, rising=True, start=start)
    ahead = edges[(edges > start) & (edges < decided)]
    if ahead.size == 0:
        raise MeasurementError(f"the output moved at {decided:.4g} s before a clock edge")
    clocks = int(ahead.size)
    resolve = (decided - float(ahead[-1])) * 1e9
    if turned is None or turned > decided:
        lost = -1
    else:
        lost = int(np.count_nonzero((edges > turned) & (edges < decided))) - 1
    return (decided - start) * 1e9, clocks, lost, resolve, 1


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "latch.txt")
    wave = line_meas.read_wrdata(path, NAMES)
    worst, settled = 0.0, 1
    for index, (name, rising) in enumerate(CASES):
        delay, clocks, lost, resolve, done = measure_case(wave, FIRST_STEP + index * CASE, rising)
        print(f"delay_{name}_ns = {delay:.2f}")
        print(f"clocks_{name} = {clocks}")
        print(f"lost_{name} = {lost}")
        print(f"resolve_{name}_ns = {resolve:.2f}")
        print(f"set_{name} = {done}")
        worst = max(worst, delay)
        settled = min(settled, done)
    print(f"delay_worst_ns = {worst:.2f}")
    print(f"set_all = {settled}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"latch_post: {error}", file=sys.stderr)
        sys.exit(1)
