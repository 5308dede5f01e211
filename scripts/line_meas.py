"""Measurements on one simulated line of the slice."""

import re

import numpy as np

LSB = 0.5 / 1024
TCLK = 40e-9
# edges from the release (PHAZ falls at edge 42) to count 0 (edge 45), to the ramp's return
# (edge 93) and to the start of the signal conversion (edge 118)
RELEASE_TO_COUNT = 3 * TCLK
RELEASE_TO_TRANSFER = 51 * TCLK
RELEASE_TO_SIGNAL = 76 * TCLK

# edge positions from the line start: the release, the ramp of each conversion from its start to
# its top, and the edges of a 168-clock line
PHAZ_EDGE = 42
OFFSET_RAMP = (45, 93)
SIGNAL_RAMP = (118, 286)
LINE_EDGES = 288

# The preamp outputs are read this long ahead of each rising edge, once the last edge's kickback
# has settled, so that both conversions read them at the same phase of the clock.
TRIP_LEAD = 2e-9

# ngspice may put its own text ahead of a $display line, so the patterns are searched
CTRL_CODE = re.compile(
    r"ns_ctrl: col (\d+) code (\d+) uflow ([01]) oflow ([01]) state (\d+)\s*$")


class MeasurementError(Exception):
    pass


def channel_of_column(column, state):
    """Channel that reads a column in DCS state 0..5."""
    if not 0 <= column <= 5 or not 0 <= state <= 5:
        raise MeasurementError(f"column {column} or state {state} out of range")
    group, index = column % 2, column // 2
    node = (index + state % 3) % 3
    out = node if state < 3 else 2 - node
    return 2 * out + group


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors into a dict of arrays."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasurementError(
            f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    wave = {"time": data[:, 0]}
    for index, name in enumerate(names):
        wave[name] = data[:, 2 * index + 1]
    return wave


def read_codes(log_text):
    """Codes of exactly one line: {column: (code, uflow, oflow, state)}."""
    lines = read_code_lines(log_text)
    if len(lines) != 1:
        raise MeasurementError(f"expected the codes of one line, found {len(lines)}")
    states = {entry[3] for entry in lines[0].values()}
    if len(states) != 1:
        raise MeasurementError(f"codes of one line carry states {sorted(states)}")
    return lines[0]


def crossings(time, value, level, rising):
    """Every time at which value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    return np.array([time[k] + (level - value[k]) * (time[k + 1] - time[k])
                     / (value[k + 1] - value[k]) for k in hits])


def crossing(time, value, level, rising, start=0.0):
    """First time after start at which value crosses level, interpolated."""
    keep = time >= start
    hits = crossings(time[keep], value[keep], level, rising)
    return float(hits[0]) if hits.size else None


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"time {when:.4g} s lies outside the run")
    return float(np.interp(when, time, value))


def release_time(wave):
    """Falling edge of PHAZ, the end of the auto-zero."""
    level = 0.5 * float(np.max(wave["phaz"]))
    start = crossing(wave["time"], wave["phaz"], level, rising=True)
    if start is None:
        raise MeasurementError("PHAZ never rises")
    when = crossing(wave["time"], wave["phaz"], level, rising=False, start=start)
    if when is None:
        raise MeasurementError("PHAZ never falls")
    return when


def line_errors(wave, codes, t_release=None):
    """Per column: code, bus step d in LSB, and the error code - d.

    The reset level is read at the channel's offset decision, not at the release, because the
    bus still recovers from Sr's kick when PHAZ falls. t_release picks the line; the first
    release of the run by default.
    """
    time = wave["time"]
    if t_release is None:
        t_release = release_time(wave)
    t_transfer = t_release + RELEASE_TO_TRANSFER
    t_signal = t_release + RELEASE_TO_SIGNAL
    rows = []
    for column in range(6):
        code, uflow, oflow, state = codes[column]
        if uflow or oflow:
            # name the bus step, mid offset conversion to the signal conversion's pedestal,
            # so that a flag on a step outside the window reads as such
            bus = wave[f"col{column}"]
            step = (value_at(time, bus, t_release + RELEASE_TO_COUNT + 24 * TCLK)
                    - value_at(time, bus, t_signal + 24 * TCLK)) / LSB
            raise MeasurementError(f"column {column} is flagged (uflow {uflow}, oflow {oflow}) "
                                   f"with a bus step of {step:.2f} LSB")
        channel = channel_of_column(column, state)
        cmp = wave[f"cmp{channel}"]
        level = 0.5 * float(np.max(cmp))
        # skip the decisions of edges 43 and 44, which the controller ignores and which can
        # toggle CMP while the preamp leaves its auto-zero state
        t_offset = crossing(time, cmp, level, rising=True,
                            start=t_release + RELEASE_TO_COUNT - 2e-9)
        if t_offset is None or t_offset > t_transfer:
            raise MeasurementError(f"channel {channel} never decides in the offset conversion")
        t_decision = crossing(time, cmp, level, rising=True, start=t_signal)
        if t_decision is None:
            raise MeasurementError(f"channel {channel} never decides in the signal conversion")
        bus = wave[f"col{column}"]
        d = (value_at(time, bus, t_offset) - value_at(time, bus, t_decision)) / LSB
        rows.append({"column": column, "channel": channel, "code": code, "d": d,
                     "error": code - d, "t_offset": t_offset, "t_decision": t_decision})
    return rows


def release_steps(wave, t_release=None, before=3e-9, after=6e-9):
    """Release step per channel: XN alone and XP - XN referred to the input, in LSB.

    The ramp drop that follows the release gives the ramp-to-XP gain, which with CS = CR is also
    the gain from the column bus to XP.
    """
    time = wave["time"]
    if t_release is None:
        t_release = release_time(wave)
    ramp_before = value_at(time, wave["ramp"], t_release + after)
    ramp_after = value_at(time, wave["ramp"], t_release + 2 * TCLK - 2e-9)
    ramp_step = ramp_after - ramp_before
    if abs(ramp_step) < 5 * LSB:
        raise MeasurementError("no ramp step after the release")
    steps = []
    for channel in range(6):
        xp, xn = wave[f"xp{channel}"], wave[f"xn{channel}"]
        gain = (value_at(time, xp, t_release + 2 * TCLK - 2e-9)
                - value_at(time, xp, t_release + after)) / ramp_step
        if not 0.2 < gain < 1.0:
            raise MeasurementError(f"channel {channel}: ramp-to-XP gain {gain:.3f} is implausible")
        d_xn = value_at(time, xn, t_release + after) - value_at(time, xn, t_release - before)
        d_xp = value_at(time, xp, t_release + after) - value_at(time, xp, t_release - before)
        steps.append({"channel": channel, "gain": gain, "xn_lsb": d_xn / gain / LSB,
                      "diff_lsb": (d_xp - d_xn) / gain / LSB})
    return steps


def worst(values):
    """Largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("nothing to pick a worst from")
    return max(values, key=abs)


def read_code_lines(log_text):
    """Every line's codes in the order they left the controller: a list of {column: entry}."""
    lines, current = [], {}
    for text in log_text.splitlines():
        match = CTRL_CODE.search(text.strip())
        if not match:
            continue
        column, code, uflow, oflow, state = (int(group) for group in match.groups())
        if column in current:
            raise MeasurementError(f"column {column} came twice in one read-out")
        current[column] = (code, uflow, oflow, state)
        if len(current) == 6:
            lines.append(current)
            current = {}
    if current:
        raise MeasurementError(f"a read-out stopped after columns {sorted(current)}")
    return lines


def mean_shift(clean, disturbed):
    """Mean code of the disturbed line less the mean code of the clean line, in LSB."""
    if sorted(clean) != list(range(6)) or sorted(disturbed) != list(range(6)):
        raise MeasurementError("a line lacks the codes of some columns")
    for line in (clean, disturbed):
        for column, (_, uflow, oflow, _) in line.items():
            if uflow or oflow:
                raise MeasurementError(f"column {column} is flagged (uflow {uflow}, oflow {oflow})")
    return (sum(entry[0] for entry in disturbed.values())
            - sum(entry[0] for entry in clean.values())) / len(clean)


def worse_shift(clean, disturbed_lines):
    """The disturbed line's mean shift of larger magnitude, keeping its sign.

    Lines of opposite sine phase shift the codes in opposite directions, so their mean would
    cancel the sine.
    """
    if not disturbed_lines:
        raise MeasurementError("no disturbed line")
    return worst(mean_shift(clean, line) for line in disturbed_lines)


def trip_point(time, diff, samples):
    """Sample index k and fraction f at which diff, read at the sample times, first rises
    through zero: the crossing lies a fraction f of the way from sample k - 1 to sample k."""
    values = np.interp(samples, time, diff)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the preamp outputs are not numbers")
    if values[0] >= 0:
        raise MeasurementError("the preamp output is past its trip at the start of the ramp")
    above = np.nonzero(values >= 0)[0]
    if above.size == 0:
        raise MeasurementError("the preamp output never crosses during the ramp")
    k = int(above[0])
    return k, float(-values[k - 1] / (values[k] - values[k - 1]))


def at_trip(time, value, samples, point):
    """A waveform read at the samples on either side of a trip, interpolated to it.

    Reading between the samples keeps the clock edge's kick on the ramp and the bus out."""
    k, fraction = point
    before, after = np.interp(samples[k - 1:k + 1], time, value)
    return float(before + fraction * (after - before))


def trip_errors(wave, codes, edges):
    """Per column: the trip difference of both conversions and its error against d, in LSB.

    The trip of a conversion is the ramp's value where OUTP - OUTN crosses zero. Its
    difference between the signal and the offset conversion is the code before quantisation.
    edges holds the line's rising clock edges by position.
    """
    if len(edges) < SIGNAL_RAMP[1] + 1:
        raise MeasurementError(f"the line has {len(edges)} clock edges, fewer than its ramps need")
    time = wave["time"]
    edges = np.asarray(edges, dtype=float)
    offset_samples = edges[OFFSET_RAMP[0]:OFFSET_RAMP[1] + 1] - TRIP_LEAD
    signal_samples = edges[SIGNAL_RAMP[0]:SIGNAL_RAMP[1] + 1] - TRIP_LEAD
    rows = []
    for column in range(6):
        state = codes[column][3]
        channel = channel_of_column(column, state)
        diff = wave[f"outp{channel}"] - wave[f"outn{channel}"]
        try:
            offset_point = trip_point(time, diff, offset_samples)
            signal_point = trip_point(time, diff, signal_samples)
        except MeasurementError as error:
            raise MeasurementError(f"channel {channel}: {error}") from error
        trip = (at_trip(time, wave["ramp"], signal_samples, signal_point)
                - at_trip(time, wave["ramp"], offset_samples, offset_point)) / LSB
        bus = wave[f"col{column}"]
        d = (at_trip(time, bus, offset_samples, offset_point)
             - at_trip(time, bus, signal_samples, signal_point)) / LSB
        rows.append({"column": column, "channel": channel, "trip": trip, "d": d,
                     "error": trip - d,
                     "t_offset": at_trip(time, time, offset_samples, offset_point),
                     "t_signal": at_trip(time, time, signal_samples, signal_point)})
    return rows


def trip_shift(clean, disturbed):
    """Mean trip difference of the disturbed line less that of the clean line, in LSB."""
    if len(clean) != 6 or len(disturbed) != 6:
        raise MeasurementError("a line lacks the trips of some columns")
    if sorted(row["column"] for row in clean) != sorted(row["column"] for row in disturbed):
        raise MeasurementError("the lines hold trips of different columns")
    return (sum(row["trip"] for row in disturbed) - sum(row["trip"] for row in clean)) / 6
