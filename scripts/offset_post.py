"""Post-processing of the offset bench: input-referred residual offset of one column."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line_meas  # noqa: E402
from line_meas import MeasurementError  # noqa: E402

NAMES = ["ramp", "xp", "xn", "phaz", "clk", "cmp"]

# clocks that the ramp holds its start after the release, while the preamp settles
# The preamp's output pole lies near 1 MHz, so the step needs about two time constants.
HOLD = 8

# release step taken from just before PHAZ falls to this long after, when the latch has decided
# and the ramp has not yet stepped
SETTLED = 18e-9

# auto-zero level read this long before PHAZH's mid-swing
# The level shifter's edge reaches RAMP and XP about 2 ns ahead of the mid-swing, so a reading
# 2 ns ahead depended on the time points of the run by up to 0.1 mV.
BEFORE = 3e-9


def read_run(path):
    wave = line_meas.read_wrdata(path, NAMES)
    if not all(np.all(np.isfinite(values)) for values in wave.values()):
        raise MeasurementError(f"{path}: values that are not numbers")
    if np.any(np.diff(wave["time"]) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    return wave


def half_swing(values):
    return 0.5 * (float(np.max(values)) + float(np.min(values)))


def release_time(wave):
    """Falling edge of PHAZ, which is high from the start of the run."""
    time, phaz = wave["time"], wave["phaz"]
    if phaz[0] < half_swing(phaz):
        raise MeasurementError("PHAZ is low at the start of the run")
    when = line_meas.crossing(time, phaz, half_swing(phaz), rising=False)
    if when is None:
        raise MeasurementError("PHAZ never falls")
    return when


def measure(wave):
    """Trip point of the ramp against its auto-zero level, and the release step, in volts.

    The offset is positive when the ramp must rise above its auto-zero level before CMP goes
    high. With CS = CR, the ramp's excursion equals the input-referred offset.
    """
    time, ramp, cmp = wave["time"], wave["ramp"], wave["cmp"]
    t_release = release_time(wave)
    edges = line_meas.crossings(time, wave["clk"], half_swing(wave["clk"]), rising=True)
    if edges.size < 3:
        raise MeasurementError("the clock has fewer than three edges")
    period = float(np.median(np.diff(edges)))

    # find the ideal trip level: the ramp as the auto-zero left it
    ideal = line_meas.value_at(time, ramp, t_release - BEFORE)

    # find the decision at the ramp's start, after the preamp has settled from the step
    later = edges[edges > t_release]
    if later.size < HOLD + 1:
        raise MeasurementError("the run ends within the hold after the release")
    first = later[HOLD - 1]
    if ideal - line_meas.value_at(time, ramp, first) < 1e-3:
        raise MeasurementError("the ramp is not below its auto-zero level at its start")
    level = 0.5 * float(np.max(cmp))
    if cmp[0] < level:
        raise MeasurementError("CMP does not start high, so the latch's start state is unknown")
    if line_meas.value_at(time, cmp, first + 0.5 * period) > level:
        raise MeasurementError(
            "CMP is high at the start of the ramp: the offset lies below the window")

    # find the first trip, the last one, and the clock edges that decided them
    # The two differ only where CMP toggles near the threshold, which long time steps caused.
    trips = line_meas.crossings(time, cmp, level, rising=True)
    trips = trips[trips > first + 0.5 * period]
    if trips.size == 0:
        raise MeasurementError("CMP never trips: the offset lies above the window")
    if cmp[-1] < level:
        raise MeasurementError("CMP falls back after its last trip and ends low")

    def threshold(t_trip):
        decided = edges[(edges <= t_trip) & (edges > first)]
        if decided.size == 0:
            raise MeasurementError("CMP trips before a clock edge decides it")
        edge = decided[-1]
        # take the middle of the last clock step, where the threshold lies on average
        high = line_meas.value_at(time, ramp, edge)
        low = line_meas.value_at(time, ramp, edge - period)
        return edge, 0.5 * (high + low) - ideal, high - low

    edge, vos, step = threshold(trips[0])
    _, vos_last, _ = threshold(trips[-1])

    # refer the release step of XP - XN to the input through the ramp's gain to XP
    # The gain is taken a few clocks after the ramp step, once the bus has recovered from the
    # step that reaches it through CR and CS.
    diff = wave["xp"] - wave["xn"]
    before = t_release - BEFORE
    settled = t_release + SETTLED
    stepped = max(min(t_release + 6 * period, edge - period), t_release + period) + SETTLED
    d_settled = line_meas.value_at(time, diff, settled)
    ramp_step = (line_meas.value_at(time, ramp, stepped)
                 - line_meas.value_at(time, ramp, settled))
    gain = (line_meas.value_at(time, diff, stepped) - d_settled) / ramp_step
    if not 0.2 < gain < 1.0:
        raise MeasurementError(f"ramp-to-XP gain {gain:.3f} is implausible")
    release = (d_settled - line_meas.value_at(time, diff, before)) / gain

    window = (line_meas.value_at(time, ramp, first) - ideal, float(ramp[-1]) - ideal)
    return {"vos": vos, "vos_last": vos_last, "trips": int(trips.size), "release": release,
            "gain": gain, "step": step, "t_release": t_release, "t_trip": edge, "window": window}


def main(folder):
    path = os.path.join(folder, "offset.txt")
    print(f"offset_post: reading {path}")
    result = measure(read_run(path))
    low, high = result["window"]
    print(f"offset_post: window {low * 1e3:.2f} mV to {high * 1e3:.2f} mV, "
          f"{result['step'] * 1e3:.4f} mV per clock")
    print(f"offset_post: release at {result['t_release'] * 1e6:.4f} us, "
          f"decision at {result['t_trip'] * 1e6:.4f} us, ramp-to-XP gain {result['gain']:.4f}")
    print(f"release_mv = {result['release'] * 1e3:.4f}")
    print(f"offset_post: CMP rises {result['trips']} times near the threshold")
    print(f"vos_last_mv = {result['vos_last'] * 1e3:.4f}")
    print(f"vos_mv = {result['vos'] * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (OSError, MeasurementError) as error:
        print(f"offset_post: {error}", file=sys.stderr)
        sys.exit(1)
