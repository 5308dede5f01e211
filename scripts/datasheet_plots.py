"""Datasheet plots from a sign-off run."""

import argparse
import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frame_bench  # noqa: E402
import frame_stats  # noqa: E402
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


def dnl_sweep(folder):
    """Input in LSB and code of every bus of the frame bench's DNL sweep, in sweep order."""
    lines = int(np.ceil((frame_bench.DNL_LAST_LSB - frame_bench.DNL_FIRST_LSB)
                        / frame_bench.DNL_STEP_LSB / frame_bench.COLUMNS))
    try:
        _, codes, _ = frame_stats.read_frame(os.path.join(folder, "dnl.codes"),
                                             frame_bench.COLUMNS, lines)
    except frame_stats.FrameError as error:
        raise PlotError(str(error))
    # each line continues the sweep where the last column of the line before stopped
    level = frame_bench.DNL_FIRST_LSB + frame_bench.DNL_STEP_LSB * np.arange(codes.size)
    return level, codes.ravel()


def plot_transfer(folder, run, out):
    level, codes = dnl_sweep(folder)
    inner = (codes > 0) & (codes < frame_stats.FULL_SCALE_LSB - 1)
    dnl = frame_stats.histogram_dnl(codes[inner], 1, frame_stats.FULL_SCALE_LSB - 2)
    figure, (transfer, linearity) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    transfer.plot(level, codes, linewidth=0.8)
    transfer.set_xlabel("bus step (LSB)")
    transfer.set_ylabel("code")
    transfer.grid(True, alpha=0.3)
    linearity.plot(np.arange(1, frame_stats.FULL_SCALE_LSB - 1), dnl, linewidth=0.6)
    linearity.set_xlabel("code")
    linearity.set_ylabel("DNL (LSB)")
    linearity.grid(True, alpha=0.3)
    figure.suptitle(f"Model transfer curve and DNL over the full ramp, tt\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: wrote {out}")


def plot_frames(folder, run, out, sensor=0):
    frames = []
    for dcs_en in (0, 1):
        path = os.path.join(folder, f"sensor{sensor}_dcs{dcs_en}_raw1.codes")
        try:
            _, codes, _ = frame_stats.read_frame(path, frame_bench.COLUMNS, frame_bench.LINES)
        except frame_stats.FrameError as error:
            raise PlotError(str(error))
        frames.append(codes - np.mean(codes))
    span = max(float(np.max(np.abs(frame))) for frame in frames)
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1] * 1.3),
                                constrained_layout=True)
    for axis, frame, title in zip(axes, frames, ("without switching", "with switching")):
        image = axis.imshow(frame, cmap="gray", vmin=-span, vmax=span, aspect="auto",
                            interpolation="nearest")
        fpn = frame_stats.column_fpn(frame)
        axis.set_title(f"{title}, column FPN {fpn:.2f} LSB", fontsize=9)
        axis.set_xlabel("column")
        axis.set_ylabel("line")
    figure.colorbar(image, ax=axes, label="raw code less its mean (LSB)")
    figure.suptitle(f"Raw codes of a flat field at {frame_bench.FLAT_LSB} LSB, sensor {sensor} of the "
                    f"frame bench, model, tt\n{run}",
                    fontsize=9)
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
    frame = os.path.join(spec, "frame", "tt")
    plot_transfer(frame, args.run, os.path.join(DOC, "datasheet_transfer.png"))
    plot_frames(frame, args.run, os.path.join(DOC, "datasheet_frame.png"))


if __name__ == "__main__":
    try:
        main()
    except (PlotError, frame_stats.FrameError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
