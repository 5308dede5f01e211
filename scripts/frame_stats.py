# Frame statistics of the slice model

import math

import numpy as np

FULL_SCALE_LSB = 1024


class FrameError(Exception):
    pass


def read_frame(path, columns, lines):
    """States, codes and flags of a frame file, one row per line.

    Each row holds the line number, its DCS state, the codes of every column in column order
    and their flags (1 for uflow, 2 for oflow).
    """
    try:
        with open(path, encoding="utf-8") as handle:
            rows = [row.split() for row in handle if row.strip()]
    except OSError as error:
        raise FrameError(f"cannot read {path}: {error.strerror}")
    if len(rows) != lines:
        raise FrameError(f"{path} holds {len(rows)} lines, not {lines}")
    try:
        table = np.array(rows, dtype=np.int64)
    except ValueError:
        raise FrameError(f"{path} holds rows that are not {2 + 2 * columns} integers")
    if table.ndim != 2 or table.shape[1] != 2 + 2 * columns:
        raise FrameError(f"{path} holds rows that are not {2 + 2 * columns} integers")
    if not np.array_equal(table[:, 0], np.arange(lines)):
        raise FrameError(f"{path} does not number its lines 0 to {lines - 1}")
    states = table[:, 1]
    codes = table[:, 2:2 + columns]
    flags = table[:, 2 + columns:]
    if np.any(states < 0) or np.any(states > 5):
        raise FrameError(f"{path} holds a line with no single DCS state")
    if np.any(codes < 0) or np.any(codes >= FULL_SCALE_LSB) or np.any(flags < 0) or np.any(flags > 3):
        raise FrameError(f"{path} holds a code or flag out of range")
    return states, codes, flags


def column_fpn(codes):
    """Column FPN: the standard deviation over columns of each column's mean over the lines."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 2 or codes.shape[0] < 1 or codes.shape[1] < 2:
        raise FrameError("column FPN needs a frame of lines by at least two columns")
    if not np.all(np.isfinite(codes)):
        raise FrameError("a frame holds codes that are not numbers")
    return float(np.std(codes.mean(axis=0), ddof=1))


def fpn_ratio(without, switched):
    """FPN without switching over FPN with it, pooled over sensors, and each sensor's own.

    The pooled ratio takes the mean of the sensors' column variances in each mode, so every
    sensor counts alike.
    """
    if len(without) != len(switched) or len(without) == 0:
        raise FrameError("each sensor needs a frame in both modes")
    plain = np.array([column_fpn(codes) for codes in without])
    spread = np.array([column_fpn(codes) for codes in switched])
    if np.any(spread <= 0):
        raise FrameError("a frame with switching has no column pattern at all")
    pooled = math.sqrt(float(np.mean(plain ** 2)) / float(np.mean(spread ** 2)))
    return pooled, plain / spread


def histogram_dnl(codes, first, last):
    """DNL of every code from first to last, from the code counts of a uniform input.

    The end codes, where the input runs past the range, must be left out by the caller.
    """
    codes = np.asarray(codes).ravel()
    if codes.size == 0 or first < 0 or last <= first:
        raise FrameError("a DNL histogram needs codes and a range of at least two codes")
    if not np.issubdtype(codes.dtype, np.integer):
        raise FrameError("a DNL histogram needs integer codes")
    counts = np.bincount(codes[(codes >= first) & (codes <= last)] - first,
                         minlength=last - first + 1)
    mean = float(np.mean(counts))
    if mean < 16:
        raise FrameError(f"{mean:.1f} hits per code are too few for a DNL")
    return counts / mean - 1.0


def percent_of_full_scale(lsb):
    if not math.isfinite(lsb) or lsb < 0:
        raise FrameError(f"{lsb} LSB is not a size")
    return 100.0 * lsb / FULL_SCALE_LSB


def spread_tolerance(ratios, factor=3.0):
    """Tolerance of a pooled ratio: factor times the sensors' sigma over the root of their count."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size < 2 or not np.all(np.isfinite(ratios)):
        raise FrameError("a spread needs at least two finite ratios")
    return factor * float(np.std(ratios, ddof=1)) / math.sqrt(ratios.size)
