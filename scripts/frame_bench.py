# Flat-field frame bench of the slice model

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frame_stats  # noqa: E402
import model_params  # noqa: E402
from frame_stats import FrameError  # noqa: E402
from model_params import BenchError, LSB  # noqa: E402

SLICES = 16
COLUMNS = 6 * SLICES
LINES = 256
SENSORS = 16
OFFSET_SEEDS = range(1, 13)

# flat field at half of full scale below a 1.5 V reset level
RESET_V = 1.5
FLAT_LSB = 512.5

# synthetic column FPN: 3% of the 0.5 V full scale, in place of the drawn offsets
SYNTHETIC_SHARE = 0.03

# DNL sweep: every bus a step apart, the lines continuing the sweep, a little past both ends
DNL_FIRST_LSB = -3.0
DNL_LAST_LSB = 1027.0
DNL_STEP_LSB = 1 / 256


def say(text):
    print(f"frame_bench: {text}", flush=True)


def sensor_rng(sensor, purpose):
    return np.random.default_rng([purpose, sensor])


def frame_codes(image, folder, name, channels, map_path, dcs_en, raw, lines=LINES, **levels):
    settings = {"dcs_en": dcs_en, "raw": raw, "reset_v": RESET_V, "base_lsb": FLAT_LSB,
                "column_step_lsb": 0.0, "line_step_lsb": 0.0}
    settings.update(levels)
    path = model_params.run_frame(image, folder, name, channels, lines, settings, map_path)
    return frame_stats.read_frame(path, COLUMNS, lines)


def flat_frames(image, folder, rows_of, map_path, modes):
    """Codes of every sensor in each mode (dcs_en, raw); a flagged code fails the frame."""
    frames = {mode: [] for mode in modes}
    for sensor in range(SENSORS):
        channels = os.path.join(folder, f"sensor{sensor}.channels")
        model_params.write_channels(channels, rows_of(sensor))
        for dcs_en, raw in modes:
            name = f"sensor{sensor}_dcs{dcs_en}_raw{raw}"
            states, codes, flags = frame_codes(image, folder, name, channels, map_path, dcs_en, raw)
            if np.any(flags):
                raise FrameError(f"{name}: {int(np.count_nonzero(flags))} flagged codes on a flat field")
            if dcs_en and len(set(states.tolist())) != 6:
                raise FrameError(f"{name}: the LFSR visited only states {sorted(set(states))}")
            if not dcs_en and np.any(states != 0):
                raise FrameError(f"{name}: a line left state 0 without switching")
            frames[(dcs_en, raw)].append(codes)
        say(f"sensor {sensor}: raw FPN {frame_stats.column_fpn(frames[modes[0]][-1]):.3f} LSB "
            f"without switching, {frame_stats.column_fpn(frames[modes[1]][-1]):.3f} LSB with")
    return frames


def print_ratio(prefix, pooled, singles):
    print(f"{prefix} = {pooled:.4f}")
    print(f"{prefix}_min = {float(np.min(singles)):.4f}")
    print(f"{prefix}_max = {float(np.max(singles)):.4f}")
    print(f"{prefix}_sigma = {float(np.std(singles, ddof=1)):.4f}")


def dnl_run(image, folder, rows, map_path):
    span = DNL_LAST_LSB - DNL_FIRST_LSB
    lines = int(math.ceil(span / DNL_STEP_LSB / COLUMNS))
    channels = os.path.join(folder, "dnl.channels")
    model_params.write_channels(channels, rows)
    say(f"DNL sweep: {lines} lines, {DNL_STEP_LSB:.5f} LSB apart from {DNL_FIRST_LSB} LSB")
    _, codes, flags = frame_codes(image, folder, "dnl", channels, map_path, 1, 0, lines=lines,
                                  base_lsb=DNL_FIRST_LSB, column_step_lsb=DNL_STEP_LSB,
                                  line_step_lsb=DNL_STEP_LSB * COLUMNS)
    inner = (codes > 0) & (codes < frame_stats.FULL_SCALE_LSB - 1)
    if np.any(flags[inner]):
        raise FrameError("a code inside the range carries a flag")
    dnl = frame_stats.histogram_dnl(codes[inner], 1, frame_stats.FULL_SCALE_LSB - 2)
    worst = int(np.argmax(np.abs(dnl))) + 1
    say(f"DNL worst at code {worst}: {dnl[worst - 1]:+.3f} LSB")
    return float(np.max(np.abs(dnl)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--synthetic", action="store_true",
                        help="3%% Gaussian column offsets in place of the mismatch runs")
    synthetic = parser.parse_args().synthetic
    env = model_params.environment()
    folder = env["folder"]
    start = model_params.child_cpu_seconds()
    say(f"corner {env['corner']}, {SENSORS} sensors of {COLUMNS} x {LINES}, flat field "
        f"{FLAT_LSB} LSB below {RESET_V} V")
    say("column FPN: the standard deviation over columns of each column's mean over the lines")

    # take the comparator offsets from the offset deck with mismatch
    if synthetic:
        offset_mean, offset_sigma = 0.0, SYNTHETIC_SHARE * 0.5
        delay = 5e-9
        say(f"synthetic offsets: sigma {offset_sigma * 1e3:.2f} mV ({offset_sigma / LSB:.2f} LSB)")
    else:
        results = model_params.offset_runs(env, OFFSET_SEEDS)
        stats = model_params.offset_statistics(results)
        offset_mean, offset_sigma, delay = stats["mean"], stats["sigma"], stats["delay"]
        say(f"offsets of {stats['samples']} samples: mean {offset_mean * 1e3:+.4f} mV, "
            f"sigma {offset_sigma * 1e3:.4f} mV, decision delay {delay * 1e9:.2f} ns")
        print(f"offset_sigma_mv = {offset_sigma * 1e3:.4f}")

    # take the gain spread, the noise and the switch map
    gains = model_params.gain_spread(env)
    say(f"CS/CR over {gains['pairs']} drawn pairs: mean {gains['mean']:.6f}, "
        f"sigma {gains['sigma'] * 100:.4f} %")
    noise = model_params.noise_figures(env)
    say(f"noise per decision {noise['decision'] * 1e6:.1f} uV, per auto-zero release "
        f"{noise['release'] * 1e6:.1f} uV (XP {noise['c_xp'] * 1e15:.1f} fF, "
        f"XN {noise['c_xn'] * 1e15:.1f} fF, ramp gain {noise['ramp_gain']:.4f})")
    weight, bias = model_params.switch_map(env)
    map_path = os.path.join(folder, "switch.map")
    model_params.write_map(map_path, weight, bias)
    print(f"gain_sigma_pct = {gains['sigma'] * 100:.4f}")
    print(f"noise_decision_uv = {noise['decision'] * 1e6:.2f}")
    spice_cpu = model_params.child_cpu_seconds() - start

    # build the model
    say(f"building the {SLICES}-slice model in Verilator")
    image = model_params.build_verilator(folder, SLICES)
    build_cpu = model_params.child_cpu_seconds() - start - spice_cpu

    def rows_of(sensor):
        return model_params.channel_table(
            COLUMNS, sensor_rng(sensor, 2 if synthetic else 1), offset_mean, offset_sigma,
            gains["sigma"], delay * 1e9, noise["decision"], noise["release"])

    # run the flat fields
    modes = [(0, 1), (1, 1)] if synthetic else [(0, 1), (1, 1), (1, 0)]
    frames = flat_frames(image, folder, rows_of, map_path, modes)
    pooled, singles = frame_stats.fpn_ratio(frames[(0, 1)], frames[(1, 1)])
    plain = math.sqrt(np.mean([frame_stats.column_fpn(codes) ** 2 for codes in frames[(0, 1)]]))
    spread = math.sqrt(np.mean([frame_stats.column_fpn(codes) ** 2 for codes in frames[(1, 1)]]))
    say(f"pooled raw FPN {plain:.4f} LSB without switching, {spread:.4f} LSB with")
    if synthetic:
        say(f"ratio {pooled:.4f} against the square root of three, {math.sqrt(3):.4f}; "
            f"three sigma of the pooled ratio {frame_stats.spread_tolerance(singles):.4f}")
        print_ratio("fpn_ratio_synthetic", pooled, singles)
    else:
        print_ratio("fpn_ratio", pooled, singles)
        after = math.sqrt(np.mean([frame_stats.column_fpn(codes) ** 2 for codes in frames[(1, 0)]]))
        say(f"pooled FPN after subtraction with switching {after:.4f} LSB")
        print(f"fpn_after_pct = {frame_stats.percent_of_full_scale(after):.5f}")
        dnl = dnl_run(image, folder, model_params.channel_table(
            COLUMNS, sensor_rng(0, 3), offset_mean, offset_sigma, gains["sigma"], delay * 1e9,
            noise["decision"], noise["release"]), map_path)
        print(f"dnl_lsb = {dnl:.4f}")

    total = model_params.child_cpu_seconds() - start
    say(f"CPU: {spice_cpu / 60:.2f} min ngspice, {build_cpu / 60:.2f} min Verilator build, "
        f"{(total - spice_cpu - build_cpu) / 60:.2f} min frames, {total / 60:.2f} min in all")
    print("note: model figures from the real-number SystemVerilog model, its parameters from "
          "block runs at this corner")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FrameError) as error:
        print(f"frame_bench: {error}", file=sys.stderr)
        sys.exit(1)
