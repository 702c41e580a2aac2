#!/usr/bin/env python3
"""Slicer offset after trim"""
import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import sys
import typing

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import sim  # noqa: E402

CODES = 128
SIGMA = 0.010
SEEDS = list(range(1, 21))
WORKERS = 2
PERIOD = 125e-12
SLICERS = ("even", "odd")
MISMATCH_CELLS = ("strongarm_slicer", "reference_dac")

# Two-level data at the slicer input. The low level is 0 V plus 60 mV of ISI. The high level is that
# low plus the eye height of the lane bench's sign-off run at the corner (175.1, 156.9 and 182.5 mV),
# rounded down to 10 mV.
EYE_LEVELS = {"tt": (0.060, 0.230), "ss": (0.060, 0.210), "ff": (0.060, 0.240)}

# Slow ramps at the slicer input, each a span either side and a step a clock cycle. The untrimmed
# ramp covers about four sigma of offset, and the trimmed one twice what the trim leaves. A trip
# point at a ramp's end runs that ramp again with four times the span. A ramp stops three cycles
# after both slicers have read 1. A later decision adds the same count of errors to every earlier
# split of the decisions, so it cannot move the trip point.
UNTRIMMED_SPAN = 0.064
UNTRIMMED_STEP = 0.004
TRIMMED_SPAN = 0.006
TRIMMED_STEP = 0.0005
LEAD_CYCLES = 3
TAIL_CYCLES = 3


class BenchError(Exception):
    pass


# trim rule

def checked_levels(levels):
    try:
        levels = numpy.asarray(levels, dtype=float)
    except (TypeError, ValueError):
        raise BenchError("the DAC levels are not numbers") from None
    if levels.shape != (CODES,) or not numpy.all(numpy.isfinite(levels)):
        raise BenchError(f"need {CODES} finite DAC levels, got {levels.shape}")
    return levels


def free_codes(references, offset, low, high):
    """Whether every counted decision at each code is right, from the reference at its counted instants."""
    if not high > low:
        raise BenchError(f"high level {high} is not above low level {low}")
    trips = numpy.asarray(references, dtype=float) + offset
    return numpy.all((low < trips) & (trips < high), axis=1)


def error_free_codes(levels, offset, low, high):
    """Codes at which every 1 reads 1 and every 0 reads 0, for a slicer of this offset."""
    free = free_codes(checked_levels(levels)[:, None], offset, low, high)
    return [code for code in range(CODES) if free[code]]


def trim(levels, offset, low, high):
    """Pick the centre of the window of error-free codes; return (code, window, failed)."""
    codes = error_free_codes(levels, offset, low, high)
    if not codes:
        return None, (None, None), True
    runs = []
    start = codes[0]
    for previous, code in zip(codes, codes[1:]):
        if code != previous + 1:
            runs.append((start, previous))
            start = code
    runs.append((start, codes[-1]))
    first, last = max(runs, key=lambda run: run[1] - run[0])
    centre = (first + last) // 2
    failed = first == 0 or last == CODES - 1 or len(runs) > 1
    return centre, (first, last), failed


def settled_rule(window):
    """The centre of a settled window rounded down, and a failure when it is empty or at either end."""
    first, last = window
    if first is None:
        return None, (None, None), True
    return (first + last) // 2, (first, last), first == 0 or last == CODES - 1


# reference search with the DAC's dynamics

# the logic's search, in word clocks of 1 ns
class Timing(typing.NamedTuple):
    word: float = 1e-9
    dwell: int = 4
    uncounted: int = 1
    hold: int = 64
    lock: int = 40


TIMING = Timing()


def checked_timing(timing):
    if not timing.word > 0 or timing.dwell <= 0 or timing.hold < 0:
        raise BenchError(f"the search needs a positive word clock and dwell, got {timing}")
    if not 0 <= timing.uncounted < timing.dwell or not 0 <= timing.lock < CODES:
        raise BenchError(f"the search counts no decision or starts off the DAC, got {timing}")
    return timing


def sweep_references(levels, tau, timing=TIMING):
    """The reference at the first and last counted instant of every code, in the up and the down sweep.

    Returns {"up": (CODES, 2), "down": (CODES, 2)} in V, indexed by code in both.
    """
    levels = checked_levels(levels)
    timing = checked_timing(timing)
    if not isinstance(tau, (int, float)) or not 0 < tau < numpy.inf:
        raise BenchError(f"the DAC time constant must be positive, got {tau}")

    def settle(reference, code, words):
        return levels[code] + (reference - levels[code]) * numpy.exp(-words * timing.word / tau)

    # Within a dwell the reference moves monotonically towards the code's level, so its extremes over
    # the counted decisions are at the first and the last of them.
    def sweep(reference, order):
        counted = numpy.empty((CODES, 2))
        for code in order:
            counted[code] = settle(reference, code, timing.uncounted), settle(reference, code, timing.dwell)
            reference = counted[code, 1]
        return counted, reference

    # hold code 0 after the lock search
    reference = settle(levels[timing.lock], 0, timing.hold)

    # sweep up
    up, reference = sweep(reference, range(CODES))

    # hold code 127
    reference = settle(reference, CODES - 1, timing.hold)

    # sweep down
    down, _ = sweep(reference, range(CODES - 1, -1, -1))
    return {"up": up, "down": down}


def longest_run(free, order):
    """Lowest and highest code of the longest run of error-free codes, keeping the first found on a tie."""
    best, run = [], []
    for code in order:
        run = run + [code] if free[code] else []
        if len(run) > len(best):
            best = run
    return (min(best), max(best)) if best else (None, None)


def chosen_code(up, down):
    """The mean of the four window edges rounded half up, and whether the trim failed."""
    (up_first, up_last), (down_first, down_last) = up, down
    if up_first is None or down_first is None:
        return None, True
    start, up_length = up_first, up_last - up_first + 1
    top, down_length = down_last, down_last - down_first + 1
    code = (2 * start + up_length + 2 * top - down_length + 2) >> 2
    return code, start == 0 or top == CODES - 1


def reference_search(levels, offset, low, high, tau, timing=TIMING):
    """The logic's search on a DAC of these levels and time constant: (code, up window, down window, failed)."""
    # emulate the holds and the sweeps
    references = sweep_references(levels, tau, timing)

    # keep the longest error-free run of each sweep
    up = longest_run(free_codes(references["up"], offset, low, high), range(CODES))
    down = longest_run(free_codes(references["down"], offset, low, high), range(CODES - 1, -1, -1))

    # take the mean of the four edges
    code, failed = chosen_code(up, down)
    return code, up, down, failed


def sweep_lags(nominal, tau, timing=TIMING):
    """Reference less the DAC level at the counted instants of every code, for each sweep, in V."""
    nominal = checked_levels(nominal)
    references = sweep_references(nominal, tau, timing)
    return {"settled": numpy.zeros((CODES, 1)),
            "up": references["up"] - nominal[:, None],
            "down": references["down"] - nominal[:, None]}


# window edges by bisection

def edge(known, above):
    """Lowest code at which the predicate on the level holds, or the code to solve next.

    The DAC is monotonic, so the predicate turns from false to true once. Returns (edge, None) when the
    solved codes pin the edge down, and (None, code) for the next bisection step otherwise.
    """
    codes = sorted(known)
    values = numpy.array([known[code] for code in codes], dtype=float)
    if any(not 0 <= code < CODES for code in codes) or not numpy.all(numpy.isfinite(values)):
        raise BenchError(f"solved DAC levels are garbled at codes {codes}")
    if numpy.any(numpy.diff(values) <= 0):
        raise BenchError(f"solved DAC levels are not monotonic at codes {codes}")
    below = max((code for code in codes if not above(known[code])), default=-1)
    over = min((code for code in codes if above(known[code])), default=CODES)
    if over < below:
        raise BenchError(f"the predicate on the DAC levels turns more than once at codes {codes}")
    if over - below == 1:
        return over, None
    return None, (below + over) // 2


def checked_lag(lag):
    lag = numpy.zeros((CODES, 1)) if lag is None else numpy.asarray(lag, dtype=float)
    if lag.ndim != 2 or lag.shape[0] != CODES or lag.shape[1] == 0 or not numpy.all(numpy.isfinite(lag)):
        raise BenchError(f"need a finite lag for each of {CODES} codes, got {lag.shape}")
    return lag


def window_edges(known, offset, low, high, lag=None):
    """The window of error-free codes on a partly solved DAC: (window, []) when settled, else (None, codes).

    lag is the reference less the level at the counted instants of every code, none for a settled DAC.
    """
    if not high > low:
        raise BenchError(f"high level {high} is not above low level {low}")
    lag = checked_lag(lag)
    lowest = {code: level + lag[code].min() for code, level in known.items() if 0 <= code < CODES}
    highest = {code: level + lag[code].max() for code, level in known.items() if 0 <= code < CODES}
    if len(lowest) != len(known):
        raise BenchError(f"solved DAC levels are garbled at codes {sorted(known)}")
    first, need_first = edge(lowest, lambda reference: low < reference + offset)
    beyond, need_last = edge(highest, lambda reference: not reference + offset < high)
    needed = [code for code in (need_first, need_last) if code is not None]
    if needed:
        return None, sorted(set(needed))
    last = beyond - 1
    return ((first, last) if first <= last else (None, None)), []


def window_search(known, offset, low, high):
    """The settled rule on a partly solved DAC: (code, window, failed) when settled, else codes to solve."""
    window, needed = window_edges(known, offset, low, high)
    if needed:
        return None, needed
    return settled_rule(window), []


def first_guess(levels, offset, low, high, lag=None):
    """Codes either side of both window edges that a DAC with these levels would give in this sweep."""
    free = free_codes(checked_levels(levels)[:, None] + checked_lag(lag), offset, low, high)
    codes = [code for code in range(CODES) if free[code]]
    if not codes:
        return [0, CODES - 1]
    guesses = {codes[0] - 1, codes[0], codes[-1], codes[-1] + 1}
    return sorted(code for code in guesses if 0 <= code < CODES)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(v) for v in values]
    if not values or not all(numpy.isfinite(values)):
        raise BenchError("no offsets to pick the worst from")
    return max(values, key=abs)


# records

def read_record(path, columns):
    """Read a wrdata record with one time column and the named columns."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"record {path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if names[:1] != ["time"] or any(name not in names for name in columns):
        raise BenchError(f"record {path} has columns {names}, needs time and {columns}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"record {path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise BenchError(f"record {path} line {number} does not parse: {line[:60]}") from None
    data = numpy.array(rows)
    if len(rows) < 10 or numpy.any(numpy.diff(data[:, 0]) < 0):
        raise BenchError(f"record {path} has {len(rows)} rows or a time that runs back")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_levels(path, count=CODES, sides=SLICERS):
    """Read the DAC levels that ngspice printed as an index and a column a side, one row a point."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"DAC levels {path} are missing")
    rows = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 1 + len(sides) and fields[0].isdigit():
            try:
                rows[int(fields[0])] = [float(field) for field in fields[1:]]
            except ValueError:
                raise BenchError(f"DAC levels {path}: line does not parse: {line[:60]}") from None
    if sorted(rows) != list(range(count)):
        raise BenchError(f"DAC levels {path} hold {len(rows)} points, not 0 to {count - 1}")
    data = numpy.array([rows[index] for index in range(count)])
    return {side: data[:, index] for index, side in enumerate(sides)}


def rising_edges(time, wave, threshold):
    """Times at which a wave rises through the threshold, by linear interpolation."""
    above = wave >= threshold
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decisions(record, clock, output, supply, inputs=("in", "reference"), skip=2):
    """Input and reference at each rising clock edge, and the output read just before the next edge."""
    time = record["time"]
    edges = rising_edges(time, record[clock], supply / 2)[skip:]
    if len(edges) < 4:
        raise BenchError(f"only {len(edges)} clock edges on {clock}")
    level = numpy.interp(edges[:-1], time, record[inputs[0]])
    reference = numpy.interp(edges[:-1], time, record[inputs[1]])
    read = numpy.interp(edges[1:] - 3e-12, time, record[output])

    # drop a decision still unresolved at the next edge, which only the sample nearest the trip can be
    resolved = numpy.abs(read - supply / 2) > 0.3 * supply
    if numpy.count_nonzero(~resolved) > 2:
        raise BenchError(f"{output} sits between the logic levels before {numpy.count_nonzero(~resolved)} edges")
    return level[resolved], reference[resolved], read[resolved] > supply / 2


def trip_point(levels, highs):
    """Input at which the decisions turn from 0 to 1: the middle of the gap that best splits them."""
    levels = numpy.asarray(levels, dtype=float)
    highs = numpy.asarray(highs, dtype=bool)
    if levels.shape != highs.shape or len(levels) < 4:
        raise BenchError("need at least four decisions with their levels")
    order = numpy.argsort(levels)
    levels, highs = levels[order], highs[order]
    if highs.all() or not highs.any():
        raise BenchError("the ramp does not cross the trip point")
    # errors if the threshold sits between sorted levels i-1 and i: ones below plus zeros from i on
    ones_below = numpy.concatenate([[0], numpy.cumsum(highs)])
    zeros_above = numpy.concatenate([numpy.cumsum((~highs)[::-1])[::-1], [0]])
    errors = ones_below + zeros_above
    best = int(numpy.argmin(errors))
    if best == 0 or best == len(levels):
        raise BenchError("the decisions read 1 below and 0 above the trip point")
    if errors[best] * 4 > len(levels):
        raise BenchError(f"{errors[best]} of {len(levels)} decisions disagree with any one trip point")
    return 0.5 * (levels[best - 1] + levels[best])


# decks

def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*\n", netlist, re.M | re.S)
    if not match:
        raise BenchError(f"no subcircuit {name} in the cell netlists")
    return match.group(0)


def mismatch_copies(netlist, seed, sigma=SIGMA):
    """A copy of the slicer and the DAC for each slicer, every device with its own threshold draw."""
    rng = numpy.random.default_rng(seed)
    copies = []
    for side in SLICERS:
        for cell in MISMATCH_CELLS:
            lines = []
            for line in subcircuit(netlist, cell).splitlines():
                if line.lower().startswith(".subckt"):
                    line = re.sub(rf"\b{cell}\b", f"{cell}_{side}", line, count=1)
                elif line.startswith("N"):
                    line += f" delvtrand={rng.normal(0.0, sigma):.6g}"
                lines.append(line)
            copies.append("\n".join(lines) + "\n")
    return "".join(copies)


def code_sources(side, code):
    """Register outputs behind 1 kohm, decoded from one code node."""
    lines = [f"vcode_{side} code_{side} 0 {code}"]
    for bit in range(7):
        lines.append(f"b{side}{bit} {side}_bit{bit} 0 v = vdd * (floor(v(code_{side}) / {2**bit}) "
                     f"- 2 * floor(v(code_{side}) / {2**(bit + 1)}))")
        lines.append(f"r{side}{bit} {side}_bit{bit} {side}_code{bit} {{1k*res_scale}}")
    return "\n".join(lines)


def lane_front(cell_suffix, source):
    """Pad, termination, route, clocks, both DACs and slicers, and the deserialiser's input latches."""
    pins = {side: " ".join(f"{side}_code{bit}" for bit in range(7)) for side in SLICERS}
    return f"""
vsup vdd 0 {{vdd}}

* lane input: the channel's 50 ohm behind a 150 fF pad, the termination, the 40 um route
vin source 0 {source}
rline source pad {{50*res_scale}}
cpad pad 0 {{150f*cap_scale}}
xtermination pad vdd 0 rx_termination
rroute pad slicer_in {{2*res_scale}}
croute slicer_in 0 {{6f*wire_scale}}

* clock: 8 GHz with 15 ps edges behind 100 ohm into an inverter like the deskew line's output stage
vclock clock_source 0 pulse(0 {{vdd}} 20p 15p 15p 47.5p 125p)
rclock clock_source clock_drive {{100*res_scale}}
Nclockp lane_clock clock_drive vdd vdd pmos_lvt l=21n nfin=4
Nclockn lane_clock clock_drive 0 0 nmos_lvt l=21n nfin=4
xsplitter lane_clock ck ckb vdd 0 phase_splitter

xdac_even {pins['even']} reference_even vdd 0 reference_dac{cell_suffix['even']}
xdac_odd {pins['odd']} reference_odd vdd 0 reference_dac{cell_suffix['odd']}
xslicer_even slicer_in reference_even ck vdd even evenb vdd 0 strongarm_slicer{cell_suffix['even']}
xslicer_odd slicer_in reference_odd ckb vdd odd oddb vdd 0 strongarm_slicer{cell_suffix['odd']}

* next stage: the deserialiser's retime latch on even and its two split flops on odd, clocked
* from CK here because the divided clocks are not in this bench
xload_even even ckb ck even_late vdd 0 cmos_latch
xload_odd_a odd ck ckb odd_a vdd 0 c2mos_flop
xload_odd_b odd ckb ck odd_b vdd 0 c2mos_flop

* Shunt every node with 1 Gohm, because a closed C2MOS stage leaves its nodes with no DC path and the
* operating point then failed at ff.
.options rshunt=1e9
"""


def cell_text(seed):
    netlist = sim.cell_netlists()
    if seed is None:
        return netlist, {side: "" for side in SLICERS}
    return netlist + mismatch_copies(netlist, seed), {side: f"_{side}" for side in SLICERS}


def run_deck(title, body, corner, folder, name, seed):
    netlist, _ = cell_text(seed)
    text = f"{title}\n{sim.header(corner)}{netlist}{body}"
    return sim.run(text, folder, name, corner, cells=False, timeout=1800)


def finished(log, folder, name):
    if "offset deck done" not in log:
        raise BenchError(f"ngspice did not reach the end of {folder}/{name}.log")


def dac_points(corner, folder, seed, pairs, name, sides=SLICERS):
    """Levels of the DACs at each pair of codes (even, odd) by operating points, in V."""
    folder = pathlib.Path(folder)
    _, suffix = cell_text(seed)
    pairs = [tuple(int(code) for code in pair) for pair in pairs]
    if not pairs or any(len(pair) != len(sides) or not 0 <= code < CODES for pair in pairs for code in pair):
        raise BenchError(f"{folder}: DAC codes {pairs} out of range")
    # Only the DACs, since the slicer inputs they drive draw no current at DC. Every code is its own
    # operating point from static bit sources: DC sweeps of a decoded code, in binary or in Gray order
    # and with the changing bit ramped in small steps, lost Newton convergence in the DAC. Every point
    # needs gmin stepping, so noopiter goes straight to it, which saves 40 % of the CPU time and moves
    # no level by more than 10 nV.
    bits = "\n".join(f"v{side}{i} {side}_bit{i} 0 0\nr{side}{i} {side}_bit{i} {side}_code{i} {{1k*res_scale}}"
                     for side in sides for i in range(7))
    values = "\n".join(f"  let value_{side}{i} = supply * (floor(code_{side} / {2**i}) "
                       f"- 2 * floor(code_{side} / {2**(i + 1)}))"
                       for side in sides for i in range(7))
    alters = "\n".join(f"  alter v{side}{i} dc = $&value_{side}{i}" for side in sides for i in range(7))
    lists = "\n".join(f"compose codes_{side} values {' '.join(str(pair[index]) for pair in pairs)}"
                      for index, side in enumerate(sides))
    vectors = "\n".join(f"let level_{side} = vector({len(pairs)})" for side in sides)
    fetch = "\n".join(f"  let code_{side} = codes_{side}[point]" for side in sides)
    store = "\n".join(f"  let level_{side}[point] = v(reference_{side})" for side in sides)
    dacs = "\n".join(f"xdac_{side} {' '.join(f'{side}_code{i}' for i in range(7))} reference_{side} vdd 0 "
                     f"reference_dac{suffix[side]}" for side in sides)
    body = f"""
vsup vdd 0 {{vdd}}
{bits}
{dacs}

.control
set noaskquit
option numdgt=9 noopiter
let supply = @vsup[dc]
{lists}
{vectors}
let point = 0
while point < {len(pairs)}
{fetch}
{values}
{alters}
  op
{store}
  let point = point + 1
end
print {" ".join(f"level_{side}" for side in sides)} > {name}.txt
echo "offset deck done"
.endc
.end
"""
    log = run_deck(f"offset dac levels {name}", body, corner, folder, name, seed)
    finished(log, folder, name)
    return read_levels(folder / f"{name}.txt", len(pairs), sides)


def dac_sweep(corner, folder, seed=None, sides=SLICERS):
    """Levels of every code of the DACs, in V, checked for monotonic steps."""
    levels = dac_points(corner, folder, seed, [(code,) * len(sides) for code in range(CODES)], "levels", sides)
    for side, values in levels.items():
        step = numpy.diff(values)
        if step.min() <= 0 or step.max() > 2 * numpy.median(step):
            raise BenchError(f"{folder}: DAC {side} is not monotonic or has a step over twice its median "
                             f"({1000 * step.min():.2f} to {1000 * step.max():.2f} mV), a wrong operating point")
    return levels


def search_windows(solve, nominal, offsets, low, high, lags=None, rounds=16):
    """The window of each sweep for both slicers from the DAC codes about its edges, found by bisection.

    lags maps a sweep to the reference less the level at the counted instants of every code (sweep_lags),
    and defaults to the settled DAC alone. The first points are the codes either side of the edges that
    the nominal DAC gives, since mismatch moves the levels by microvolts. Bisection from there takes over
    where they do not bracket an edge. solve takes (even code, odd code) pairs and a round number and
    returns both DACs' levels at them. Returns each slicer's window of each sweep and its count of codes
    solved.
    """
    lags = {"settled": None} if lags is None else lags
    known = {side: {} for side in SLICERS}
    needed = {side: sorted(set().union(*(first_guess(nominal, offsets[side], low, high, lag)
                                         for lag in lags.values())))
              for side in SLICERS}
    for round_number in range(rounds):
        # pair the codes of the two DACs, repeating a side's last code where it needs fewer
        count = max(len(codes) for codes in needed.values())
        pairs = [tuple(needed[side][min(index, len(needed[side]) - 1)] if needed[side] else 0
                       for side in SLICERS)
                 for index in range(count)]
        levels = solve(pairs, round_number)
        for position, side in enumerate(SLICERS):
            if len(levels[side]) != len(pairs):
                raise BenchError(f"{len(levels[side])} {side} DAC levels for {len(pairs)} codes")
            for pair, level in zip(pairs, levels[side]):
                known[side].setdefault(pair[position], float(level))
        results = {side: {sweep: window_edges(known[side], offsets[side], low, high, lag)
                          for sweep, lag in lags.items()}
                   for side in SLICERS}
        needed = {side: sorted(set().union(*(codes for _, codes in results[side].values())))
                  for side in SLICERS}
        if not any(needed.values()):
            windows = {side: {sweep: window for sweep, (window, _) in results[side].items()} for side in SLICERS}
            return windows, {side: len(known[side]) for side in SLICERS}
    raise BenchError(f"the window edges did not settle in {rounds} rounds of bisection")


def dac_window(corner, folder, seed, nominal, offsets, low, high, lags=None):
    """The windows of both slicers, solving the DAC codes that bisection asks for."""
    def solve(pairs, round_number):
        return dac_points(corner, folder, seed, pairs, f"levels{round_number}")
    return search_windows(solve, nominal, offsets, low, high, lags)


def ramp(centre, span, step):
    """PWL source for a slow ramp at the slicer input (half the source across the termination)."""
    cycles = int(round(2 * span / step))
    start = LEAD_CYCLES * PERIOD
    stop = start + cycles * PERIOD
    low, high = 2 * (centre - span), 2 * (centre + span)
    return f"pwl(0 {low:.6f} {start:.4e} {low:.6f} {stop:.4e} {high:.6f})", stop + 2 * PERIOD


def trip_run(corner, folder, seed, codes, centre, span, step, name):
    """Decisions of both slicers on a slow ramp: input level, sampled reference and decision at each edge."""
    folder = pathlib.Path(folder)
    _, suffix = cell_text(seed)
    source, stop = ramp(centre, span, step)
    start = 2 * (centre - span)
    half = supply_volts(corner) / 2
    body = lane_front(suffix, source) + f"""
{code_sources('even', codes['even'] + 0.5)}
{code_sources('odd', codes['odd'] + 0.5)}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=9

* stop a few cycles after both slicers first read 1 on the ramp
* The stops watch the ramp's source rather than time, because a stop on time adds a breakpoint that
* changes the time steps, and a decision near the trip point can then turn over.
stop when v(source) > {start + 2 * step:.6f} when v(even) > {half:.4f} when v(odd) > {half:.4f}
tran 1p {stop:.4e} 0 2p
let last = length(time) - 1
if time[last] < {stop - PERIOD / 2:.4e}
  let until = v(source)[last] + {2 * step * TAIL_CYCLES:.6f}
  delete all
  stop when v(source) > $&until
  resume
end
wrdata {name}.txt v(slicer_in) v(reference_even) v(reference_odd) v(ck) v(ckb) v(even) v(odd)
echo "offset deck done"
.endc
.end
"""
    log = run_deck(f"offset trip points {name}", body, corner, folder, name, seed)
    finished(log, folder, name)
    columns = ["v(slicer_in)", "v(reference_even)", "v(reference_odd)", "v(ck)", "v(ckb)", "v(even)", "v(odd)"]
    record = read_record(folder / f"{name}.txt", columns)
    supply = supply_volts(corner)
    return {side: decisions(record, clock, f"v({side})", supply, inputs=("v(slicer_in)", f"v(reference_{side})"))
            for side, clock in (("even", "v(ck)"), ("odd", "v(ckb)"))}


def supply_volts(corner):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", sim.header(corner), re.M)
    if not match:
        raise BenchError("no vdd parameter in the corner header")
    return float(match.group(1))


# DAC step response

# The even DAC steps from code 0 to 64 and back, with the slicer it drives clocked and loaded as in the lane.
# Each half lasts about 3.5 of the slowest corner's time constants, and an exponential fitted to it gives
# the time constant and the settled level.
STEP_CODES = (0, 64)
STEP_AT = 1e-9
STEP_HALF = 30e-9
STEP_EDGE = 20e-12
FIT_FROM = 0.3e-9
SETTLED_SPAN = 0.5e-9
FIT_RESIDUAL = 0.01


def step_sources(side, start, end, up, down, edge=STEP_EDGE):
    """Register outputs behind 1 kohm that step the code from start to end at up and back at down."""
    lines = []
    for bit in range(7):
        first, second = (start >> bit) & 1, (end >> bit) & 1
        if first == second:
            lines.append(f"v{side}{bit} {side}_bit{bit} 0 {{vdd*{first}}}")
        else:
            a, b = f"{{vdd*{first}}}", f"{{vdd*{second}}}"
            lines.append(f"v{side}{bit} {side}_bit{bit} 0 pwl(0 {a} {up:.4e} {a} {up + edge:.4e} {b} "
                         f"{down:.4e} {b} {down + edge:.4e} {a})")
        lines.append(f"r{side}{bit} {side}_bit{bit} {side}_code{bit} {{1k*res_scale}}")
    return "\n".join(lines)


def clock_average(time, wave, period=PERIOD):
    """The wave averaged over one clock period, which removes the slicer's kickback."""
    points = 25
    grid = numpy.arange(time[0], time[-1], period / points)
    smooth = numpy.convolve(numpy.interp(grid, time, wave), numpy.ones(points) / points, mode="valid")
    return grid[points // 2: points // 2 + len(smooth)], smooth


def step_fit(time, wave, start, stop):
    """Time constant (s) and settled level of one step, by an exponential fitted from start to stop.

    Returns the time constant, the level before the step, the settled level and the fit's rms residual
    as a share of the step; a step that is not first order within FIT_RESIDUAL fails.
    """
    grid, smooth = clock_average(time, wave)
    before = smooth[(grid > start - SETTLED_SPAN) & (grid < start)]
    keep = (grid > start + FIT_FROM) & (grid < stop)
    if len(before) < 10 or keep.sum() < 50:
        raise BenchError("the DAC step record does not cover the step and the span before it")
    t, v = grid[keep] - start, smooth[keep]
    low = before.mean()
    if abs(v[-1] - low) < 0.01:
        raise BenchError(f"the DAC step moves the output by {1000 * (v[-1] - low):.2f} mV only")

    # Fit v = final - (final - first) exp(-t / tau) by a log-linear start and a search on tau.
    def residual(tau):
        basis = numpy.vstack([numpy.ones_like(t), numpy.exp(-t / tau)]).T
        coefficients, *_ = numpy.linalg.lstsq(basis, v, rcond=None)
        return numpy.sqrt(numpy.mean((basis @ coefficients - v) ** 2)), coefficients
    taus = numpy.geomspace(0.1e-9, 100e-9, 400)
    errors = [residual(tau)[0] for tau in taus]
    best = int(numpy.argmin(errors))
    if best in (0, len(taus) - 1):
        raise BenchError("the DAC step's time constant lies outside 0.1 to 100 ns")
    lower, upper = taus[best - 1], taus[best + 1]
    for _ in range(40):
        a, b = lower + 0.382 * (upper - lower), lower + 0.618 * (upper - lower)
        if residual(a)[0] < residual(b)[0]:
            upper = b
        else:
            lower = a
    tau = 0.5 * (lower + upper)
    error, (final, _) = residual(tau)
    share = error / abs(final - low)
    if share > FIT_RESIDUAL:
        raise BenchError(f"the DAC step is not first order: the fit leaves {100 * share:.2f} % of the step")
    return tau, low, final, share


def dac_step(corner, folder):
    """Rise and fall time constants of the nominal DAC into its clocked slicer, in s, with the fits' residuals."""
    folder = pathlib.Path(folder)
    up, down = STEP_AT, STEP_AT + STEP_HALF
    stop = down + STEP_HALF
    middle = 0.5 * sum(EYE_LEVELS[corner])
    body = lane_front({side: "" for side in SLICERS}, f"dc {2 * middle:.4f}") + f"""
{step_sources('even', STEP_CODES[0], STEP_CODES[1], up, down)}
{code_sources('odd', STEP_CODES[1] // 2 + 0.5)}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2p {stop:.4e} 0 5p
wrdata step.txt v(reference_even)
echo "offset deck done"
.endc
.end
"""
    log = run_deck("offset dac step", body, corner, folder, "step", None)
    finished(log, folder, "step")
    record = read_record(folder / "step.txt", ["v(reference_even)"])
    time, wave = record["time"], record["v(reference_even)"]
    rise = step_fit(time, wave, up + STEP_EDGE / 2, down)
    fall = step_fit(time, wave, down + STEP_EDGE / 2, stop)
    return {"rise_s": rise[0], "fall_s": fall[0], "low_v": rise[1], "high_v": rise[2],
            "residual": max(rise[3], fall[3])}


# functions for the model bench

def dac_levels(corner, folder):
    """Levels of the 128 codes with nominal devices, in V."""
    # solve one DAC, since both are the same without mismatch
    return [float(v) for v in dac_sweep(corner, pathlib.Path(folder) / "nominal", sides=("even",))["even"]]


def nominal_code(levels, low, high):
    middle = 0.5 * (low + high)
    return int(numpy.argmin(numpy.abs(numpy.asarray(levels) - middle)))


def untrimmed(corner, folder, seed, code, centre, span=UNTRIMMED_SPAN):
    """Trip point less the sampled reference for both slicers, on a ramp about the reference."""
    name = "untrimmed" if span == UNTRIMMED_SPAN else "untrimmed_wide"
    runs = trip_run(corner, folder, seed, {"even": code, "odd": code}, centre, span, UNTRIMMED_STEP, name)
    offsets = {}
    for side, (level, reference, highs) in runs.items():
        trip = trip_point(level - reference, highs) if highs.any() and not highs.all() else None
        if trip is None or abs(trip + numpy.mean(reference) - centre) > span - 2 * UNTRIMMED_STEP:
            if span > UNTRIMMED_SPAN:
                raise BenchError(f"{folder}: {side} trip point beyond the wide ramp")
            return untrimmed(corner, folder, seed, code, centre, 4 * span)
        offsets[side] = trip
    return offsets


def slicer_offsets(corner, folder, seeds, levels=None):
    """Untrimmed offsets of both slicers for each seed, in V, even then odd per seed.

    levels are the nominal DAC levels from dac_levels at the same corner, solved here when not given.
    """
    low, high = EYE_LEVELS[corner]
    levels = dac_levels(corner, folder) if levels is None else levels
    code = nominal_code(levels, low, high)
    jobs = {seed: pathlib.Path(folder) / f"seed{seed:02d}" for seed in seeds}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = pool.map(lambda seed: untrimmed(corner, jobs[seed], seed, code, levels[code]), seeds)
        return [trips[side] for trips in results for side in SLICERS]


# bench

def trimmed_offset(level, highs, middle, span):
    """Trip point less the middle of the eye, or None where the ramp does not cross it."""
    if highs.all() or not highs.any():
        return None
    trip = trip_point(level, highs)
    return None if abs(trip - middle) > span - 2 * TRIMMED_STEP else trip - middle


# The trim runs as a characterisation rather than as the logic's search in a transient. Every DAC
# level that decides a window comes from an operating point, and each slicer's trip point from a slow
# ramp at one code. The DAC's lag in each sweep is emulated once on the nominal levels and added to the
# seed's own levels at the codes that bisection solves, because mismatch moves the levels by a few
# microvolts and the lag by less. A full sweep of the first seed checks both the bisection and this lag.
def one_seed(corner, folder, seed, code, nominal, low, high, tau, lags, full=False):
    """Untrimmed offsets, the trim by the logic's search, and the trip points after trim."""
    folder = pathlib.Path(folder)
    offsets = untrimmed(corner, folder, seed, code, nominal[code])
    windows, solved = dac_window(corner, folder, seed, nominal, offsets, low, high, lags)
    searched, settled, chosen, failed = {}, {}, {}, {}
    for side in SLICERS:
        settled[side] = settled_rule(windows[side]["settled"])[0]
        searched[side], failed[side] = chosen_code(windows[side]["up"], windows[side]["down"])
        chosen[side] = code if searched[side] is None else searched[side]

    # check the bisection and the lag against the full sweep of this draw
    if full:
        levels = dac_sweep(corner, folder, seed)
        for side in SLICERS:
            swept = trim(levels[side], offsets[side], low, high)
            if swept != settled_rule(windows[side]["settled"]):
                raise BenchError(f"{folder}: {side} settled window {windows[side]['settled']} by bisection, "
                                 f"{swept} by full sweep")
            bisected = (searched[side], windows[side]["up"], windows[side]["down"], failed[side])
            emulated = reference_search(levels[side], offsets[side], low, high, tau)
            if emulated != bisected:
                raise BenchError(f"{folder}: {side} search {bisected} by bisection, {emulated} by full sweep")

    # measure the trip points at the chosen codes
    middle = 0.5 * (low + high)
    after = {}
    for span, name in ((TRIMMED_SPAN, "trimmed"), (4 * TRIMMED_SPAN, "trimmed_wide")):
        runs = trip_run(corner, folder, seed, chosen, middle, span, TRIMMED_STEP, name)
        after = {side: trimmed_offset(level, highs, middle, span) for side, (level, _, highs) in runs.items()}
        if None not in after.values():
            break
    if None in after.values():
        raise BenchError(f"{folder}: a trip point after trim lies beyond the wide ramp")
    return {"seed": seed, "offsets": offsets, "searched": searched, "chosen": chosen, "settled": settled,
            "windows": windows, "failed": failed, "after": after, "solved": solved, "full": full}


def span_text(window):
    first, last = window
    return "empty" if first is None else f"{first} to {last}"


def code_shift(results):
    """Largest difference between the searched and the settled rule's code over the slicers."""
    shifts = [abs(r["searched"][side] - r["settled"][side]) for r in results for side in SLICERS
              if r["searched"][side] is not None and r["settled"][side] is not None]
    if not shifts:
        raise BenchError("no slicer has both a searched and a settled code")
    return max(shifts)


def main():
    parser = argparse.ArgumentParser(description="slicer offset after trim over fixed mismatch seeds")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="use the first N fixed seeds")
    args = parser.parse_args()
    corner = args.corner
    if corner not in EYE_LEVELS:
        sys.exit(f"offset: no eye levels for corner {corner}")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "offset" / corner))
    low, high = EYE_LEVELS[corner]
    seeds = SEEDS[:args.seeds]
    print(f"offset: corner {corner}, eye {1000 * low:.0f} to {1000 * high:.0f} mV, {len(seeds)} seeds, "
          f"{SIGMA * 1000:.0f} mV per device, in {folder}", flush=True)
    try:
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            # solve the nominal DAC and its step response side by side
            stepped = pool.submit(dac_step, corner, folder / "step")
            nominal = dac_levels(corner, folder)
            step = stepped.result()
            tau = max(step["rise_s"], step["fall_s"])
            lags = sweep_lags(nominal, tau)
            code = nominal_code(nominal, low, high)
            print(f"offset: nominal DAC top {1000 * nominal[-1]:.1f} mV, untrimmed ramps at code {code}", flush=True)
            print(f"offset: DAC time constant {1e9 * step['rise_s']:.2f} ns rising, {1e9 * step['fall_s']:.2f} ns "
                  f"falling, fits within {100 * step['residual']:.3f} % of the step", flush=True)

            # trim every seed
            results = []
            futures = [pool.submit(one_seed, corner, folder / f"seed{seed:02d}", seed, code, nominal,
                                   low, high, tau, lags, seed == seeds[0])
                       for seed in seeds]
            for future in futures:
                result = future.result()
                results.append(result)
                for side in SLICERS:
                    print(f"seed {result['seed']:2d} {side:4s}: untrimmed {1000 * result['offsets'][side]:+7.2f} mV, "
                          f"up window {span_text(result['windows'][side]['up'])}, "
                          f"down window {span_text(result['windows'][side]['down'])}, "
                          f"code {result['chosen'][side]} (settled rule {result['settled'][side]}), "
                          f"after trim {1000 * result['after'][side]:+6.2f} mV"
                          + f", {result['solved'][side]} DAC codes solved"
                          + (", agrees with the full sweep" if result["full"] else "")
                          + (" TRIM FAILURE" if result["failed"][side] else ""), flush=True)
        shift = code_shift(results)
    except (BenchError, RuntimeError) as error:
        sys.exit(f"offset: {error}")

    untrimmed_offsets = [r["offsets"][side] for r in results for side in SLICERS]
    after = [r["after"][side] for r in results for side in SLICERS]
    failures = sum(r["failed"][side] for r in results for side in SLICERS)
    steps = numpy.diff(nominal)
    print(f"worst_mv = {1000 * abs(worst(after)):.3f}")
    print(f"samples = {len(after)}")
    print(f"trim_failures = {failures}")
    print(f"dac_step_mv = {1000 * steps.max():.4f}")
    print(f"dac_top_mv = {1000 * nominal[-1]:.3f}")
    print(f"offset_sigma_mv = {1000 * numpy.std(untrimmed_offsets, ddof=1):.3f}")
    print(f"offset_mean_mv = {1000 * numpy.mean(untrimmed_offsets):.3f}")
    print(f"dac_tau_ns = {1e9 * tau:.3f}")
    print(f"settled_rule_code_shift = {shift}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"offset: {failures} trim failures, {len(after)} slicers, "
          f"{used.ru_utime + used.ru_stime:.0f} CPU seconds of ngspice", flush=True)


if __name__ == "__main__":
    main()
