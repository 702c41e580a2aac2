#!/usr/bin/env python3
"""Selector eye, levels, ripple, power, clock-pair share and bias settling."""
import pathlib
import sys

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from prbs7 import BITS, CLOCK_START, UI, prbs7  # noqa: E402

MEASURE_START = 3.0e-9
STEP = 0.1e-12
SETTLE_TOLERANCE = 5e-3
EDGE_LEVELS = (0.2, 0.8)
FEWEST_EDGES = 10
COLUMNS = ["out", "outb", "ck", "ckb", "bias0", "bias1", "branch0", "branch1", "supply", "vdd"]


def fail(message):
    sys.exit(f"measure error: {message}")


def load(path):
    """Read a wr_singlescale wrdata file and resample it on a uniform grid."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as problem:
        fail(f"cannot read {path}: {problem}")
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) + 1 or len(data) < 1000:
        fail(f"{path} does not hold time plus {len(COLUMNS)} columns")
    time = data[:, 0]
    grid = np.arange(time[0], time[-1], STEP)
    return grid, {name: np.interp(grid, time, data[:, i + 1]) for i, name in enumerate(COLUMNS)}


def crossings(time, signal, direction=0):
    """Interpolated zero crossings; direction +1 rising, -1 falling, 0 both."""
    above = signal > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def wrapped(values, period):
    """Deviation of each value from their circular mean, wrapped into half a period."""
    angle = 2 * np.pi * values / period
    centre = np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi)
    return (values - centre + period / 2) % period - period / 2, centre % period


def eye_and_bits(time, wave):
    """Eye width from the out-outb crossings and the decided bits at the eye centre."""
    differential = wave["out"] - wave["outb"]
    inside = time >= MEASURE_START
    times = crossings(time[inside], differential[inside])
    if len(times) < 20:
        fail("too few output crossings")
    deviation, centre = wrapped(times, UI)
    spread = deviation.max() - deviation.min()

    # sample at the eye centre of every whole slot in the window
    first = int(np.ceil((MEASURE_START - centre) / UI))
    last = int((time[-1] - centre - UI) / UI)
    samples = centre + UI * (np.arange(first, last) + 0.5)
    decided = (np.interp(samples, time, differential) > 0).astype(int)
    return (UI - spread) / UI, samples, decided


def check_bits(samples, decided):
    """Count differences from the PRBS7 bits sent in the same slots."""
    sent = np.array(prbs7(BITS))
    slots = np.floor((samples - CLOCK_START) / UI).astype(int)
    keep = (slots >= 0) & (slots < len(sent))
    return int(np.sum(sent[slots[keep]] != decided[keep])), int(np.sum(keep))


def runs(decided):
    """Start and end indices of every run of two or more equal bits."""
    edges = np.nonzero(np.diff(decided))[0] + 1
    bounds = np.concatenate(([0], edges, [len(decided)]))
    return [(a, b - 1) for a, b in zip(bounds[:-1], bounds[1:]) if b - a >= 2]


def levels_and_ripple(time, wave, samples, decided):
    """High and low levels of out at the eye centre, and the low level's ripple on runs."""
    at_centre = np.interp(samples, time, wave["out"])
    high, low = at_centre[decided == 1].mean(), at_centre[decided == 0].mean()
    ripple = 0.0
    for a, b in runs(decided):
        # the low side of a run of ones is outb
        low_side = wave["outb"] if decided[a] else wave["out"]
        span = (time >= samples[a]) & (time <= samples[b])
        ripple = max(ripple, np.ptp(low_side[span]))
    return high, low, ripple


def edge_times(time, signal, low, high):
    """Median 20 to 80 % rise and fall times between the low and high levels.

    Each edge pairs its far crossing with the last near crossing before it, and a near crossing is used
    once, so ripple that recrosses a level inside a run does not shorten an edge.
    """
    if not high > low:
        fail(f"edge levels {low:.3f} to {high:.3f} V do not rise")
    lower, upper = (low + share * (high - low) for share in EDGE_LEVELS)
    medians = []
    for direction, start, end in ((1, lower, upper), (-1, upper, lower)):
        begins = crossings(time, signal - start, direction)
        durations = []
        previous = -np.inf
        for finish in crossings(time, signal - end, direction):
            before = begins[(begins < finish) & (begins > previous)]
            if before.size:
                durations.append(finish - before[-1])
                previous = finish
        if len(durations) < FEWEST_EDGES:
            fail(f"only {len(durations)} {'rising' if direction > 0 else 'falling'} edges")
        medians.append(float(np.median(durations)))
    return medians[0], medians[1]


def crossing_share(time, wave):
    """Smaller clock-branch current where the clock-pair gates cross, as a share of its peak.

    A branch's peak is the median of its per-cycle maxima, so the spikes that
    recharge the output after a data transition do not count as the peak.
    """
    period = 2 * UI
    inside = time >= MEASURE_START
    count = int((time[-1] - MEASURE_START) / period)
    times = crossings(time[inside], (wave["bias0"] - wave["bias1"])[inside])
    share = np.inf
    for name in ("branch0", "branch1"):
        current = wave[name] if wave[name][inside].mean() > 0 else -wave[name]
        peaks = [current[(time >= MEASURE_START + k * period) &
                         (time < MEASURE_START + (k + 1) * period)].max() for k in range(count)]
        share = min(share, np.interp(times, time, current).min() / np.median(peaks))
    return share, len(times)


def bias_settling(time, wave):
    """Time after the clock starts until each bias's period mean stays within tolerance."""
    period = 2 * UI
    count = int((time[-1] - CLOCK_START) / period)
    worst = 0.0
    for name in ("bias0", "bias1"):
        means = np.array([wave[name][(time >= CLOCK_START + k * period) &
                                     (time < CLOCK_START + (k + 1) * period)].mean()
                          for k in range(count)])
        final = means[-20:].mean()
        outside = np.nonzero(np.abs(means - final) > SETTLE_TOLERANCE)[0]
        settle = (outside[-1] + 1) * period if len(outside) else 0.0
        worst = max(worst, settle)
    return worst


def main():
    if len(sys.argv) != 2:
        fail("usage: measure.py WRDATA")
    print(f"measure: reading {sys.argv[1]}", flush=True)
    time, wave = load(sys.argv[1])

    eye, samples, decided = eye_and_bits(time, wave)
    errors, compared = check_bits(samples, decided)
    high, low, ripple = levels_and_ripple(time, wave, samples, decided)
    inside = time >= MEASURE_START
    rise, fall = edge_times(time[inside], wave["out"][inside], low, high)
    share, clock_crossings = crossing_share(time, wave)
    settle = bias_settling(time, wave)

    # average supply power over whole clock periods of the window
    period = 2 * UI
    end = MEASURE_START + period * int((time[-1] - MEASURE_START) / period)
    window = (time >= MEASURE_START) & (time < end)
    power = np.mean(-wave["supply"][window] * wave["vdd"][window])

    figures = {
        "selector_bits_measured": compared,
        "selector_bit_errors": errors,
        "selector_eye_width_ui": eye,
        "selector_swing_mv": (high - low) * 1e3,
        "selector_high_v": high,
        "selector_low_v": low,
        "selector_common_mode_v": (high + low) / 2,
        "selector_ripple_mv": ripple * 1e3,
        "selector_rise_ps": rise * 1e12,
        "selector_fall_ps": fall * 1e12,
        "selector_power_mw": power * 1e3,
        "clock_pair_crossing_share": share,
        "clock_crossings_measured": clock_crossings,
        "bias_settle_ns": settle * 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", flush=True)


if __name__ == "__main__":
    main()
