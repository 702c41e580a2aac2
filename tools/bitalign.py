"""Bit alignment and edge timing"""
import numpy


class AlignError(Exception):
    pass


def _check(time, values):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 3:
        raise AlignError("time and values must be equal one-dimensional records of three points or more")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(values)):
        raise AlignError("record holds a non-finite value")
    if numpy.any(numpy.diff(time) <= 0):
        raise AlignError("time does not increase")
    return time, values


def crossings(time, values, level, rising):
    """Interpolated times at which values cross level in one direction."""
    time, values = _check(time, values)
    if rising:
        index = numpy.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        index = numpy.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def locate(time, values, bits, ui, earliest, latest):
    """Start time of bit 0 in the record, by correlation at the bit centres."""
    time, values = _check(time, values)
    bits = numpy.asarray(bits)
    if len(bits) < 16:
        raise AlignError("at least 16 bits are needed to locate a pattern")
    if latest <= earliest:
        raise AlignError("empty search range")
    symbols = 2.0 * bits - 1.0
    starts = numpy.arange(earliest, latest, ui / 16)
    scores = numpy.full(len(starts), -numpy.inf)
    for index, start in enumerate(starts):
        centres = start + (numpy.arange(len(bits)) + 0.5) * ui
        inside = centres <= time[-1]
        if start < time[0] or inside.sum() < 16:
            continue
        samples = numpy.interp(centres[inside], time, values)
        scores[index] = float(numpy.dot(samples - samples.mean(), symbols[inside])) / inside.sum()
    best = int(numpy.argmax(scores))
    if not numpy.isfinite(scores[best]) or scores[best] <= 0:
        raise AlignError("the pattern was not found in the record")

    # centre of the plateau of near-best scores around the best start
    low = high = best
    while low > 0 and scores[low - 1] >= 0.99 * scores[best]:
        low -= 1
    while high < len(starts) - 1 and scores[high + 1] >= 0.99 * scores[best]:
        high += 1
    return float((starts[low] + starts[high]) / 2)


def edge_time(time, values, low, high, after):
    """Median 20 to 80 % rise time of the rising edges after a given time."""
    time, values = _check(time, values)
    if high <= low:
        raise AlignError("high level must exceed low level")
    lower = low + 0.2 * (high - low)
    upper = low + 0.8 * (high - low)
    starts = crossings(time, values, lower, rising=True)
    ends = crossings(time, values, upper, rising=True)
    durations = []
    for start in starts[starts > after]:
        later = ends[ends > start]
        if len(later):
            durations.append(later[0] - start)
    if not durations:
        raise AlignError("no rising edge found")
    return float(numpy.median(durations))
