"""Datasheet plots from a sign-off run."""

import argparse
import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise_bench  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc")
SIZE = (6.4, 3.6)
DPI = 100


class PlotError(Exception):
    pass


def input_noise(folder):
    """Input-referred noise density of the column from the noise bench's spectrum."""
    try:
        names, table = noise_bench.read_raw(os.path.join(folder, "spectrum.raw"))
        frequency = table[:, names.index("frequency")]
        gain = noise_bench.input_gain(frequency, names, table)
    except (noise_bench.BenchError, ValueError) as error:
        raise PlotError(f"noise spectrum in {folder}: {error}")
    return frequency, table[:, names.index("onoise_spectrum")] / gain


def plot_noise(folder, run, out):
    frequency, density = input_noise(folder)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, density * 1e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (uV/rtHz)")
    axes.set_title(f"Column noise at the bus, .noise on the extracted core\n{run}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="build/signoff of a CI run")
    parser.add_argument("--run", required=True, help="the run's name for the plot titles")
    args = parser.parse_args()
    spec = os.path.join(args.runs, "notch_stripe", "spec")
    plot_noise(os.path.join(spec, "noise", "tt"), args.run, os.path.join(DOC, "datasheet_noise.png"))


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
