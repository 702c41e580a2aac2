"""Clock high time measurements"""
import collections
import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "tools"))
import bitalign  # noqa: E402

Cycles = collections.namedtuple("Cycles", "rises highs")


class DutyError(Exception):
    """A duty measurement input is missing, malformed or out of range."""


def column(columns, name):
    if name not in columns:
        raise DutyError(f"the record has no column {name}")
    return columns[name]


def high_times(time, values, level):
    """Rising crossings and the high time that follows each one, for every whole cycle."""
    try:
        level = float(level)
        rises = bitalign.crossings(time, values, level, True)
        falls = bitalign.crossings(time, values, level, False)
    except (bitalign.AlignError, TypeError, ValueError) as error:
        raise DutyError(f"cannot find crossings: {error}") from None
    if not math.isfinite(level) or level <= numpy.min(values) or level >= numpy.max(values):
        raise DutyError(f"the record never crosses {level} in both directions")

    # pair each rise with the first fall after it, before the next rise
    paired_rises = []
    highs = []
    for k, rise in enumerate(rises[:-1]):
        following = falls[(falls > rise) & (falls < rises[k + 1])]
        if len(following) != 1:
            raise DutyError(f"{len(following)} falling crossings between the rises at {rise:.6g} s"
                            f" and {rises[k + 1]:.6g} s")
        paired_rises.append(rise)
        highs.append(following[0] - rise)
    if len(highs) < 2:
        raise DutyError("fewer than two whole cycles in the record")
    return Cycles(numpy.array(paired_rises), numpy.array(highs))


def before(cycles, instant):
    """The cycles whose high time ends before an instant."""
    keep = cycles.rises + cycles.highs < instant
    return Cycles(cycles.rises[keep], cycles.highs[keep])


def first_after(cycles, instant, count):
    """The first count cycles that rise after an instant."""
    keep = numpy.nonzero(cycles.rises > instant)[0][:count]
    if len(keep) < count:
        raise DutyError(f"only {len(keep)} cycles after {instant:.6g} s, {count} needed")
    return Cycles(cycles.rises[keep], cycles.highs[keep])


def settled_high(cycles, window):
    """Mean high time over the last window cycles, and its drift from the window before."""
    if len(cycles.highs) < 2 * window:
        raise DutyError(f"{len(cycles.highs)} cycles, {2 * window} needed to show the loop has settled")
    last = numpy.mean(cycles.highs[-window:])
    drift = last - numpy.mean(cycles.highs[-2 * window:-window])
    return float(last), float(drift)


def settle_time(cycles, final, tolerance, window):
    """Time of the first rise from which every high time stays within tolerance of final.

    The last two windows must agree within half the tolerance, or the record ends before the loop settles.
    """
    _, drift = settled_high(cycles, window)
    if abs(drift) > tolerance / 2:
        raise DutyError(f"high time still drifts by {drift * 1e12:.2f} ps a window at the end of the record")
    outside = numpy.nonzero(numpy.abs(cycles.highs - final) > tolerance)[0]
    if len(outside) == 0:
        return float(cycles.rises[0])
    if outside[-1] >= len(cycles.highs) - window:
        raise DutyError("a high time in the last window is out of tolerance")
    return float(cycles.rises[outside[-1] + 1])


def worst_error(values, target):
    """Largest absolute error from target, and the value that has it."""
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise DutyError(f"values are not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0 or not numpy.all(numpy.isfinite(array)):
        raise DutyError("values must be a non-empty list of finite numbers")
    index = int(numpy.argmax(numpy.abs(array - target)))
    return float(abs(array[index] - target)), float(array[index])
