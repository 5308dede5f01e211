"""Latch clock driver bench: gated pulses, their widths and edges."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line_meas  # noqa: E402
from line_meas import MeasurementError  # noqa: E402

NAMES = ["clk", "cmpen", "lclk", "kit", "avdd", "dvdd", "enable"]

# deck timing: 20 running edges from T0, then the clock held until the end
T0 = 100e-9
TCLK = 40e-9
RUNNING_EDGES = 20
RUNNING_END = T0 + RUNNING_EDGES * TCLK

# pulses that the deck's CMPEN must pass: edges 5 to 12, then the held high from 2.5 us alone
EXPECTED_EDGES = list(range(5, 13))
HELD_PULSE = (2.5e-6, 2.9e-6)

# the enable inside the driver changes after the falling edges of edges 4 and 12 and of the
# held high that ends at 2.1 us
ENABLE_CHANGES = 3

# a rise past this fraction of AVDD that never reaches the upper one is a runt
LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9


def supply(wave, name):
    level = float(np.median(wave[name]))
    if not 0.9 < level < 1.5:
        raise MeasurementError(f"{name} sits at {level:.3f} V")
    return level


def pulses(time, value, level):
    """(rise, fall) times of every high pulse of value across level, starting from low."""
    if value[0] > level:
        raise MeasurementError("a clock starts high")
    rises = line_meas.crossings(time, value, level, rising=True)
    falls = line_meas.crossings(time, value, level, rising=False)
    if rises.size != falls.size and rises.size != falls.size + 1:
        raise MeasurementError(f"{rises.size} rising and {falls.size} falling edges")
    if falls.size < rises.size:
        falls = np.append(falls, time[-1])
    if np.any(falls < rises):
        raise MeasurementError("a falling edge comes before its rising edge")
    return list(zip(rises.tolist(), falls.tolist()))


def runts(time, value, low, high):
    """Excursions above low that never reach high."""
    count = 0
    for start, stop in pulses(time, value, low):
        keep = (time >= start) & (time <= stop)
        if not np.any(value[keep] >= high):
            count += 1
    return count


def edge_time(time, value, low, high, rising, start):
    """10 to 90 percent time of the first edge after start."""
    first = line_meas.crossing(time, value, low if rising else high, rising, start)
    second = line_meas.crossing(time, value, high if rising else low, rising, start)
    if first is None or second is None:
        raise MeasurementError(f"no edge after {start:.4g} s")
    return second - first


def enable_lags(time, clock, enable, clock_level, enable_level):
    """Time from the last falling clock edge to each change of the enable, and whether the
    clock was low at every change."""
    falls = line_meas.crossings(time, clock, clock_level, rising=False)
    changes = np.sort(np.concatenate([line_meas.crossings(time, enable, enable_level, True),
                                      line_meas.crossings(time, enable, enable_level, False)]))
    lags, all_low = [], True
    for when in changes:
        before = falls[falls <= when]
        if before.size == 0:
            raise MeasurementError(f"the enable changes at {when:.4g} s before any falling edge")
        lags.append(when - float(before[-1]))
        all_low &= line_meas.value_at(time, clock, when) < clock_level
    return np.array(lags), bool(all_low)


def measure(wave):
    time = wave["time"]
    avdd, dvdd = supply(wave, "avdd"), supply(wave, "dvdd")
    clock = pulses(time, wave["clk"], 0.5 * dvdd)
    gated = pulses(time, wave["lclk"], 0.5 * avdd)
    kit = pulses(time, wave["kit"], 0.5 * avdd)

    # name each gated pulse by the clock pulse that it starts in
    running, held, stray = [], [], []
    for rise, fall in gated:
        source = [c for c in clock if c[0] <= rise < c[1]]
        if not source:
            stray.append(rise)
            continue
        edge = round((source[0][0] - T0) / TCLK)
        if source[0][0] < RUNNING_END:
            running.append((edge, rise, fall, source[0]))
        elif HELD_PULSE[0] - TCLK < source[0][0] < HELD_PULSE[1]:
            held.append((rise, fall))
        else:
            stray.append(rise)
    edges = [entry[0] for entry in running]
    if not running:
        raise MeasurementError("the gated clock never pulses while the clock runs")

    # compare each pulse with the clock pulse that it gates
    stretch = np.array([(fall - rise) - (source[1] - source[0])
                        for _, rise, fall, source in running])
    delay = np.array([rise - source[0] for _, rise, _, source in running])
    kit_delay = np.array([k[0] - c[0] for c in clock if c[0] < RUNNING_END
                          for k in kit if c[0] <= k[0] < c[1]])
    if kit_delay.size == 0:
        raise MeasurementError("the kit inverters never pulse")

    # find where the enable changes against the clock
    lags, enable_low = enable_lags(time, wave["clk"], wave["enable"], 0.5 * dvdd, 0.5 * avdd)
    if lags.size == 0:
        raise MeasurementError("the enable never changes")

    # take the edges of the first gated pulse and of the kit pulse on the same clock
    low, high = LOW_FRACTION * avdd, HIGH_FRACTION * avdd
    start = running[0][3][0] - 1e-9
    return {
        "edges": edges,
        "enable_changes": int(lags.size),
        "enable_low": enable_low,
        "enable_lag_min": float(np.min(lags)),
        "enable_lag_max": float(np.max(lags)),
        "held": len(held),
        "stray": len(stray),
        "runts": runts(time, wave["lclk"], low, high),
        "stretch_min": float(np.min(stretch)),
        "stretch_max": float(np.max(stretch)),
        "delay": float(np.median(delay)),
        "kit_delay": float(np.median(kit_delay)),
        "rise": edge_time(time, wave["lclk"], low, high, True, start),
        "fall": edge_time(time, wave["lclk"], low, high, False, start),
        "kit_rise": edge_time(time, wave["kit"], low, high, True, start),
        "kit_fall": edge_time(time, wave["kit"], low, high, False, start),
    }


def gate_ok(result):
    """1 when the pulses are exactly the expected ones, whole and alike."""
    return int(result["edges"] == EXPECTED_EDGES and result["held"] == 1
               and result["enable_changes"] == ENABLE_CHANGES and result["enable_low"]
               and result["stray"] == 0 and result["runts"] == 0
               and result["stretch_max"] - result["stretch_min"] < 20e-12)


def main(folder):
    path = os.path.join(folder, "clkdrv.txt")
    print(f"clkdrv_post: reading {path}")
    wave = line_meas.read_wrdata(path, NAMES)
    result = measure(wave)
    print(f"clkdrv_post: gated pulses at edges {result['edges']}, expected {EXPECTED_EDGES}")
    print(f"pulses = {len(result['edges'])}")
    print(f"first_edge = {result['edges'][0]}")
    print(f"last_edge = {result['edges'][-1]}")
    print(f"held_pulses = {result['held']}")
    print(f"stray_pulses = {result['stray']}")
    print(f"runts = {result['runts']}")
    print(f"enable_changes = {result['enable_changes']}")
    print(f"enable_in_low = {int(result['enable_low'])}")
    print(f"enable_lag_min_ns = {result['enable_lag_min'] * 1e9:.3f}")
    print(f"enable_lag_max_ns = {result['enable_lag_max'] * 1e9:.3f}")
    print(f"stretch_min_ps = {result['stretch_min'] * 1e12:.1f}")
    print(f"stretch_max_ps = {result['stretch_max'] * 1e12:.1f}")
    print(f"delay_ns = {result['delay'] * 1e9:.3f}")
    print(f"kit_delay_ns = {result['kit_delay'] * 1e9:.3f}")
    print(f"rise_ns = {result['rise'] * 1e9:.3f}")
    print(f"fall_ns = {result['fall'] * 1e9:.3f}")
    print(f"kit_rise_ns = {result['kit_rise'] * 1e9:.3f}")
    print(f"kit_fall_ns = {result['kit_fall'] * 1e9:.3f}")
    print(f"gate_ok = {gate_ok(result)}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"clkdrv_post: {error}")
        sys.exit(1)
