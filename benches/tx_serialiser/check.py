#!/usr/bin/env python3
"""tx_serialiser bit order and timing check"""
import argparse
import pathlib
import re
import sys

import numpy as np

WORD = 500e-12
MIN_BITS = 256
WORDS = 40
MEASURE_SPAN = 16e-9


class CheckError(Exception):
    pass


def prbs7(count, state=0x7F):
    """PRBS7, x^7 + x^6 + 1, as the bench's sources carry it."""
    bits = np.zeros(count, dtype=np.uint8)
    for k in range(count):
        bits[k] = (state >> 6) & 1
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return bits


def read_waves(path):
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 100:
        raise CheckError(f"{path}: too few samples")
    names = lines[0].split()
    data = np.array([[float(v) for v in line.split()] for line in lines[1:]])
    if data.shape[1] != len(names):
        raise CheckError(f"{path}: {data.shape[1]} columns against {len(names)} names")
    return data[:, 0], {name: data[:, k] for k, name in enumerate(names) if k}


def crossings(time, wave, level, rising):
    """Times where wave crosses level in one direction, linearly interpolated."""
    above = wave > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, wave, instants):
    return np.interp(instants, time, wave)


def settle_margin(time, wave, vdd, starts, ends, after):
    """Least time from a data edge settling within 10 % of its rail to the next window start.

    Also count data edges that fall inside a selection window."""
    margins = []
    violations = 0
    for rising in (True, False):
        rail = vdd if rising else 0.0
        for edge in crossings(time, wave, vdd / 2, rising):
            if edge < after or edge > starts[-1]:
                continue
            if np.any((starts < edge) & (ends > edge)):
                violations += 1
            settled = np.nonzero((time > edge) & (np.abs(wave - rail) < 0.1 * vdd))[0]
            settle = time[settled[0]] if settled.size else time[-1]
            margins.append(starts[starts > edge][0] - settle)
    return (min(margins) if margins else -np.inf), violations


def check(folder, log_text):
    """Return the bench figures for one run folder."""
    figures = {}
    for name in ["current_serialiser", "measured_vdd", "charge_ck", "charge_ckb", "charge_clock_4g",
                 "charge_clock_4gb", "charge_clock_2g", "charge_clock_2gb"]:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log_text, re.M)
        if not match:
            raise CheckError(f"{name} missing from the log")
        figures[name] = float(match.group(1))
    vdd = figures["measured_vdd"]
    time, waves = read_waves(pathlib.Path(folder) / "tx_serialiser_waves.txt")
    half = vdd / 2

    # word instants: the sources switch 7.5 ps after each launch, 500 ps apart
    match = re.search(r"^launch_time_word0\s*=\s*([-+0-9.eE]+)", log_text, re.M)
    if not match:
        raise CheckError("launch_time_word0 missing from the log")
    word_starts = float(match.group(1)) + 7.5e-12 + WORD * np.arange(WORDS)
    word_starts = word_starts[word_starts + WORD < time[-1]]
    if word_starts.size < 34:
        raise CheckError(f"the run holds only {word_starts.size} words")

    # sent bits, checked at the inputs
    sent_words = np.array([[sample(time, waves[f"v(data{i})"], start + WORD / 2) > half for i in range(8)]
                           for start in word_starts], dtype=np.uint8)
    sent = sent_words.reshape(-1)
    expected = prbs7(sent.size)
    if not np.array_equal(sent, expected[:sent.size]):
        raise CheckError("the data inputs do not carry the PRBS7 sequence")
    sent_time = np.repeat(word_starts, 8)

    # received bits: d0 at each ck fall, d1 at each ckb fall after it
    ck_rise = crossings(time, waves["v(ck)"], half, True)
    ck_fall = crossings(time, waves["v(ck)"], half, False)
    ckb_rise = crossings(time, waves["v(ckb)"], half, True)
    ckb_fall = crossings(time, waves["v(ckb)"], half, False)
    received, window = [], []
    for rise in ck_rise:
        fall = ck_fall[ck_fall > rise]
        odd_rise = ckb_rise[ckb_rise > rise]
        if not fall.size or not odd_rise.size:
            break
        odd_fall = ckb_fall[ckb_fall > odd_rise[0]]
        if not odd_fall.size:
            break
        received += [sample(time, waves["v(d0)"], fall[0]) > half,
                     sample(time, waves["v(d1)"], odd_fall[0]) > half]
        window += [rise, odd_rise[0]]
    received = np.array(received, dtype=np.uint8)
    window = np.array(window)

    # align at the lag with fewest errors, skipping the first two words
    best = None
    for lag in range(0, received.size - MIN_BITS):
        index = np.arange(16, min(sent.size, received.size - lag))
        if index.size < MIN_BITS:
            break
        errors = int(np.sum(sent[index] != received[index + lag]))
        if best is None or errors < best[0]:
            best = (errors, lag, index)
    if best is None:
        raise CheckError(f"only {received.size} bits received")
    errors, lag, index = best
    latency = window[index + lag] - sent_time[index]
    first_bits = index[index % 8 == 0]
    first_latency = window[first_bits + lag] - sent_time[first_bits]

    # settling before each selection window
    margins, violations = [], 0
    windows = {"v(d0)": (ck_rise, ck_fall), "v(d0b)": (ck_rise, ck_fall),
               "v(d1)": (ckb_rise, ckb_fall), "v(d1b)": (ckb_rise, ckb_fall)}
    for name, (rises, falls) in windows.items():
        ends = np.array([falls[falls > rise][0] if np.any(falls > rise) else time[-1] for rise in rises])
        margin, bad = settle_margin(time, waves[name], vdd, rises, ends, word_starts[2])
        margins.append(margin)
        violations += bad

    # divider delays as the pins see them
    timing = {}
    for name, early, late in [("clock_4g_delay_ps", ck_rise, "v(clock_4g)"),
                              ("clock_2g_delay_ps", None, "v(clock_2g)")]:
        if early is None:
            early = crossings(time, waves["v(clock_4g)"], half, True)
        edges = crossings(time, waves[late], half, True)
        edges = edges[edges > word_starts[2]]
        timing[name] = float(np.median([edge - early[early < edge][-1] for edge in edges])) * 1e12
    low = crossings(time, waves["v(ck)"], 0.1 * vdd, True)
    high = crossings(time, waves["v(ck)"], 0.9 * vdd, True)
    low = low[low > word_starts[2]]
    timing["ck_rise_time_ps"] = float(np.median([high[high > edge][0] - edge for edge in low[:-1]])) * 1e12

    # pin charge: half the absolute current integral is the charge of the rising edges
    pins = ["ck", "ckb", "clock_4g", "clock_4gb", "clock_2g", "clock_2gb"]
    return {
        "serialiser_bits_compared": index.size,
        "serialiser_errors": errors,
        "serialiser_latency_ps": float(np.mean(first_latency)) * 1e12,
        "serialiser_latency_spread_ps": float(np.ptp(latency - 62.5e-12 * (index % 8))) * 1e12,
        "d_setup_margin_ps": float(min(margins)) * 1e12,
        "d_window_violations": violations,
        "serialiser_power_mw": -figures["current_serialiser"] * vdd * 1e3,
        "serialiser_clock_pin_power_mw": sum(figures[f"charge_{pin}"] / 2 for pin in pins) * vdd
                                         / MEASURE_SPAN * 1e3,
        **timing,
    }


def main():
    parser = argparse.ArgumentParser(description="check one tx_serialiser run folder")
    parser.add_argument("folder")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    try:
        figures = check(folder, (folder / "tx_serialiser.log").read_text())
    except (CheckError, OSError) as error:
        sys.exit(f"check: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
