# Column-order bench of the slice model

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frame_stats  # noqa: E402
import model_params  # noqa: E402
from frame_stats import FrameError  # noqa: E402
from model_params import BenchError  # noqa: E402

# one slice, its six buses on a staircase of codes, each level half an LSB above its code
FIRST_CODE = 100
STEP_CODES = 37
STAIRCASE = [FIRST_CODE + STEP_CODES * column for column in range(6)]
RESET_V = 1.5
LINES = 24

# a decision delay well inside one clock, as every corner's offset runs give
DELAY_NS = 6.0


def say(text):
    print(f"order_bench: {text}", flush=True)


def order_errors(states, codes, flags, expected):
    """Largest |code - expected| over lines and columns; a flagged code counts at least 1 LSB."""
    codes = np.asarray(codes)
    expected = np.asarray(expected)
    if codes.ndim != 2 or codes.shape[1] != expected.size:
        raise FrameError("the codes do not match the staircase")
    error = np.abs(codes - expected[np.newaxis, :])
    error = np.where(np.asarray(flags) != 0, np.maximum(error, 1), error)
    per_state = {int(state): int(error[states == state].max()) for state in np.unique(states)}
    return int(error.max()), per_state


def main():
    env = model_params.environment()
    folder = env["folder"]
    start = model_params.child_cpu_seconds()
    say(f"corner {env['corner']}: switch map of the ns_switch6 netlist, then a staircase "
        f"frame of {LINES} lines, noise and mismatch off")

    # take the switch map from DC runs of ns_switch6
    weight, bias = model_params.switch_map(env)
    for state, reads in enumerate(model_params.map_summary(weight)):
        say(f"state {state}: channel reads bus " +
            " ".join(f"{channel}<{bus} ({value:.4f})" for channel, (bus, value) in enumerate(reads)))
    map_path = os.path.join(folder, "switch.map")
    model_params.write_map(map_path, weight, bias)

    # run the staircase through the model and the controller in Icarus
    # A short run of one slice compiles and runs faster in Icarus than Verilator can compile.
    channels = os.path.join(folder, "order.channels")
    model_params.write_channels(channels, [(k, 0.0, 1.0, DELAY_NS, 0.0, 0.0, 0.0, k + 1)
                                           for k in range(6)])
    image = model_params.build_icarus(folder, 1)
    path = model_params.run_frame(image, folder, "order", channels, LINES,
                                  {"dcs_en": 1, "raw": 0, "reset_v": RESET_V,
                                   "base_lsb": FIRST_CODE + 0.5,
                                   "column_step_lsb": float(STEP_CODES), "line_step_lsb": 0.0},
                                  map_path)
    states, codes, flags = frame_stats.read_frame(path, 6, LINES)
    visited = sorted(set(states.tolist()))
    say(f"states visited: {visited}")
    if visited != list(range(6)):
        raise FrameError(f"the LFSR visited only states {visited} in {LINES} lines")
    worst, per_state = order_errors(states, codes, flags, STAIRCASE)
    for state, error in sorted(per_state.items()):
        say(f"state {state}: largest error {error} LSB")
    say(f"CPU {(model_params.child_cpu_seconds() - start) / 60:.3f} min")
    print(f"err_lsb = {worst}")
    print("note: model figure, switch map from DC runs of the ns_switch6 netlist")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FrameError) as error:
        print(f"order_bench: {error}", file=sys.stderr)
        sys.exit(1)
