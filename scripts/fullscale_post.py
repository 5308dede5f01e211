"""Post-processing of the full-scale bench: code and error of one bright column."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line_meas  # noqa: E402
from line_meas import LSB, MeasurementError  # noqa: E402

NAMES = ["ch", "cmp", "clk", "phaz", "ramp"]

# clock edges, counted from the one that PHAZ follows; the release sits where line_meas puts it
OFFSET_FIRST = 45
RELEASE_EDGE = OFFSET_FIRST - round(line_meas.RELEASE_TO_COUNT / line_meas.TCLK)
TRANSFER_EDGE = 93
SIGNAL_FIRST = 118
SIGNAL_CLOCKS = 1072


def count_before(edges, first, when):
    """Gray count that the controller captures for a decision at when: edges from first on."""
    return int(np.count_nonzero((edges >= first) & (edges < when)))


def measure(wave):
    """Offset and signal counts, their difference, the bus step d and the error, in LSB."""
    time, cmp = wave["time"], wave["cmp"]
    edges = line_meas.crossings(time, wave["clk"], 0.5 * float(np.max(wave["clk"])), rising=True)
    phaz = wave["phaz"]
    if phaz[0] < 0.5 * float(np.max(phaz)):
        raise MeasurementError("PHAZ is low at the start of the run")
    t_release = line_meas.crossing(time, phaz, 0.5 * float(np.max(phaz)), rising=False)
    if t_release is None:
        raise MeasurementError("PHAZ never falls")

    # number the clock edges from the release
    release = int(np.argmin(np.abs(edges - t_release)))
    if abs(edges[release] - t_release) > 0.25 * line_meas.TCLK:
        raise MeasurementError("PHAZ does not fall at a clock edge")
    index = lambda edge: edges[release - RELEASE_EDGE + edge]  # noqa: E731
    if release - RELEASE_EDGE < 0 or release - RELEASE_EDGE + SIGNAL_FIRST + SIGNAL_CLOCKS > edges.size:
        raise MeasurementError("the run does not hold a whole line")

    # find each conversion's decision
    level = 0.5 * float(np.max(cmp))
    t_offset = line_meas.crossing(time, cmp, level, rising=True, start=index(OFFSET_FIRST))
    if t_offset is None or t_offset > index(TRANSFER_EDGE):
        raise MeasurementError("no decision in the offset conversion")
    if line_meas.value_at(time, cmp, index(SIGNAL_FIRST)) > level:
        raise MeasurementError("CMP is high at the start of the signal conversion")
    t_signal = line_meas.crossing(time, cmp, level, rising=True, start=index(SIGNAL_FIRST))
    if t_signal is None or t_signal > index(SIGNAL_FIRST + SIGNAL_CLOCKS):
        raise MeasurementError("no decision in the signal conversion")

    count_offset = count_before(edges, index(OFFSET_FIRST), t_offset)
    count_signal = count_before(edges, index(SIGNAL_FIRST), t_signal)
    code = count_signal - count_offset
    bus = wave["ch"]
    d = (line_meas.value_at(time, bus, t_offset) - line_meas.value_at(time, bus, t_signal)) / LSB
    return {"count_offset": count_offset, "count_signal": count_signal, "code": code,
            "d": d, "error": code - d}


def main(folder):
    wave = line_meas.read_wrdata(os.path.join(folder, "fullscale.txt"), NAMES)
    result = measure(wave)
    print(f"fullscale_post: offset count {result['count_offset']}, "
          f"signal count {result['count_signal']}")
    print(f"code = {result['code']}")
    print(f"d_lsb = {result['d']:.3f}")
    print(f"err_lsb = {abs(result['error']):.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (OSError, MeasurementError) as error:
        print(f"fullscale_post: {error}", file=sys.stderr)
        sys.exit(1)
