"""Pulse counting for the deskew walk"""
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "tools"))
import bitalign  # noqa: E402


class WalkError(Exception):
    pass


def rising_edges(time, values, level):
    """Interpolated times of every rising crossing of level."""
    try:
        return bitalign.crossings(time, values, level, rising=True)
    except bitalign.AlignError as error:
        raise WalkError(str(error)) from None


def _span(edges, first, last):
    edges = numpy.asarray(edges, dtype=float)
    if last <= first:
        raise WalkError("empty counting span")
    inside = edges[(edges >= first) & (edges <= last)]
    if len(inside) < 2:
        raise WalkError(f"fewer than two rising edges between {first:.4e} and {last:.4e} s")
    return inside


def count_pulses(edges, period, ratio, first, last):
    """Input pulses lost and added on a node whose rising edges should come every ratio periods.

    Each gap between rising edges is rounded to whole input periods. A gap longer than ratio periods
    counts its excess as lost pulses, and a shorter one counts its shortfall as added pulses.
    """
    if period <= 0 or ratio < 1:
        raise WalkError("period and ratio must be positive")
    gaps = numpy.rint(numpy.diff(_span(edges, first, last)) / period).astype(int) - int(ratio)
    return int(gaps[gaps > 0].sum()), int(-gaps[gaps < 0].sum())


def edge_count(edges, first, last):
    """Rising edges inside a span."""
    return len(_span(edges, first, last))


def high_times(time, values, level, first, last):
    """Start and length of every complete high pulse that starts inside a span."""
    rises = rising_edges(time, values, level)
    try:
        falls = bitalign.crossings(time, values, level, rising=False)
    except bitalign.AlignError as error:
        raise WalkError(str(error)) from None
    rises = _span(rises, first, last)
    starts, highs = [], []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            starts.append(rise)
            highs.append(later[0] - rise)
    if len(highs) < 2:
        raise WalkError("fewer than two complete high pulses in the span")
    return numpy.array(starts), numpy.array(highs)


def largest_high_change(highs):
    """Largest change of the high time from one cycle to the next."""
    highs = numpy.asarray(highs, dtype=float)
    if len(highs) < 2 or not numpy.all(numpy.isfinite(highs)):
        raise WalkError("need two finite high times or more")
    return float(numpy.max(numpy.abs(numpy.diff(highs))))


def walk_codes(low, high):
    """Codes of a walk from low up to high and back to low, one step at a time."""
    if not 0 <= low < high <= 127:
        raise WalkError(f"walk {low} to {high} is outside 0 to 127")
    return list(range(low, high + 1)) + list(range(high - 1, low - 1, -1))


def carry_steps(codes):
    """Steps of a walk, counted from 1, on which more than one code bit changes."""
    if len(codes) < 2:
        raise WalkError("a walk needs two codes or more")
    steps = []
    for step in range(1, len(codes)):
        if abs(codes[step] - codes[step - 1]) != 1:
            raise WalkError(f"step {step} moves the code from {codes[step - 1]} to {codes[step]}")
        if bin(codes[step] ^ codes[step - 1]).count("1") > 1:
            steps.append(step)
    return steps


def high_range(starts, highs, first, last):
    """Shortest and longest high time of the pulses that start from first up to last."""
    starts = numpy.asarray(starts, dtype=float)
    highs = numpy.asarray(highs, dtype=float)
    if starts.shape != highs.shape:
        raise WalkError("starts and high times differ in length")
    inside = highs[(starts >= first) & (starts < last)]
    if len(inside) == 0:
        raise WalkError(f"no high pulse starts between {first:.4e} and {last:.4e} s")
    if not numpy.all(numpy.isfinite(inside)):
        raise WalkError("a high time is not finite")
    return float(inside.min()), float(inside.max())


def window_margin(shortest, longest, window):
    """Distance of a high-time range from the nearer edge of a kept window; negative when it reaches outside."""
    low, high = window
    values = [shortest, longest, low, high]
    if not all(numpy.isfinite(values)):
        raise WalkError("the range or the window is not finite")
    if shortest > longest:
        raise WalkError(f"shortest high time {shortest:.4e} s exceeds the longest {longest:.4e} s")
    if low >= high:
        raise WalkError("the kept window is empty")
    return float(min(shortest - low, high - longest))
