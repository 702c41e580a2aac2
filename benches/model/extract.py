#!/usr/bin/env python3
"""Model parameter extraction"""
import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "lane"))
sys.path.insert(0, str(ROOT / "benches" / "tx"))
import bitalign  # noqa: E402
import lane  # noqa: E402
import lanemeasure  # noqa: E402
import sim  # noqa: E402
import tx  # noqa: E402

UI = 62.5e-12
PERIOD = 125e-12
# Warm-up words by process. The selector's clock bias starts at its settled level, so the pattern's first word
# follows the end of reset. At ff two words stay, because without them odd_shift_ps moved by 4.5 % and low_level
# by 2.1 %, and one word gave the same moves.
WARMUP_WORDS = {"tt": 0, "ss": 0, "ff": 2}
# Runs of 8 and 9 equal bits put a rising and a falling edge on an even bit and on an odd bit.
PATTERN = [0] * 8 + [1] * 8 + [0] * 9 + [1] * 8 + [0] * 8
PATTERN_REPEATS = 1
TAIL_WORDS = 1
# The last step response and level sample end 3.3 ns after the first pattern word's launch, 0.2 ns before
# the record's end at ss.
STOP_AFTER_TAIL = 0.5e-9
STEP_MAX = 2e-12
STEP_DT = 1e-12
STEP_POINTS = 360
STEP_LEAD = 40e-12
DESKEW_CODES = 128
# Every 32nd code and code 127 are measured, and the five low bits' own steps fill in between; the bits
# alone summed gave up to 12 ps of error at ss, where the switched loads interact.
DESKEW_STRIDE = 32
DESKEW_GRID = list(range(0, DESKEW_CODES, DESKEW_STRIDE)) + [DESKEW_CODES - 1]
DESKEW_BITS = [1, 2, 4, 8, 16]
# Check the rule at code 63 only, where all five low bits add to grid code 32.
DESKEW_CHECKS = [63]
DESKEW_STEP = 1e-12
DESKEW_MEASURED = sorted(set(DESKEW_GRID + DESKEW_BITS + DESKEW_CHECKS))
# Record codes 0 and 127 for 0.9 ns, and again for 1.4 ns where that holds no output edge and margin, because
# the line's code-0 delay reaches 500 ps at ss with doubled wire loads. Every other code stops a margin after
# its output edge, estimated from those two.
DESKEW_BOUNDS = [0, 127]
DESKEW_BOUND_STOP = 0.9e-9
DESKEW_STOP = 1.4e-9
DESKEW_MARGIN = 60e-12
DESKEW_SPREAD = 0.15
OFFSET_SEEDS = None
# Settle the duty loop for 3 ns only: the step deck runs the loop on for its own 4.6 ns, takes CK timing from
# the second half of its record and reports the drift against the first half. At ss its CK high time moved by
# 0.4 ps between settles of 3 and 12 ns, and by 4 ps without a settle.
DUTY_SETTLE_STOP = 3e-9
PLAN_OFFSET_SIGMA_MV = 15.0
VICTIM_TIMING = ["victim_edge_s", "edge_s", "tx_high_v", "tx_low_v"]
RX_LEVELS = ["rx_clock", "rx_data_lane", "rx_deserialiser"]
RECORD = ["v(xrx_data.slicer_in)", "v(channel_a1rx)", "v(channel_a2rx)", "v(clock_in)", "v(clock_2g)",
          "v(xtx.out)", "v(xtx.outb)", "v(xrx_data.ck)", "v(xrx_data.ckb)", "v(rx_clock_2g)",
          "v(rx_word_clock)", "v(xrx_clock.clock_out)", "v(tx_pad)"]


def deskew_nets():
    """Input and output nets of the deskew line inside the RX data lane."""
    text = (ROOT / "spice" / "rx_data_lane.spice").read_text().replace("\n+", " ")
    match = re.search(r"^Xdeskew\s+(.*)\s+deskew_line\s*$", text, re.M)
    if not match or len(match.group(1).split()) != 11:
        raise ExtractError("no deskew line instance with eleven pins in spice/rx_data_lane.spice")
    pins = match.group(1).split()
    return pins[0], pins[8]


# Clock path taps for the absolute clock delays, in path order; the lane's clock_in port is the spine tap.
CLOCK_TAPS = {"tx_buffer": "v(ck)", "tx_pad": "v(tx_clock_pad)", "rx_pad": "v(rx_clock_pad)",
              "receiver": "v(xrx_clock.clock_out)", "spine_tap": "v(lane_clock)",
              "line_in": "v(lane_clock)" if deskew_nets()[0] == "clock_in" else f"v(xrx_data.{deskew_nets()[0]})",
              "line_out": f"v(xrx_data.{deskew_nets()[1]})", "tx_4g": "v(clock_4g)", "rx_4g": "v(xrx_clock.clock_4g)"}
RECORD += sorted(set(CLOCK_TAPS.values()) - set(RECORD))
# A segment's phase this close to either end of the period could be its neighbour's copy, so it fails.
SEGMENT_GUARD = 6e-12


class ExtractError(Exception):
    pass


# stimulus

def warmup_words(corner):
    process = sim.corner_values(corner)["process"]
    if process not in WARMUP_WORDS:
        raise ExtractError(f"no warm-up word count for process {process!r}")
    return WARMUP_WORDS[process]


def step_bits(warmup):
    """Warm-up zeros, the step pattern, then zeros to the end."""
    bits = [0] * (8 * warmup) + PATTERN * PATTERN_REPEATS
    words = -(-len(bits) // 8) + TAIL_WORDS
    return numpy.array(bits + [0] * (8 * words - len(bits)), dtype=numpy.uint8)


def transitions(bits):
    """Index and direction (+1 rising, -1 falling) of every change in the bit stream."""
    changes = numpy.nonzero(numpy.diff(bits.astype(int)))[0] + 1
    return [(int(k), int(bits[k]) * 2 - 1) for k in changes]


# decks

def lane_ports():
    """Port names of the RX data lane, in order."""
    text = (ROOT / "spice" / "rx_data_lane.spice").read_text()
    match = re.search(r"^\.subckt rx_data_lane((?:.*\n\+.*)*.*)$", text, re.M)
    if not match:
        raise ExtractError("no rx_data_lane subcircuit in spice/rx_data_lane.spice")
    return match.group(1).replace("\n+", " ").split()


def rx_lane_instance(reference_code):
    """The RX data lane at deskew code 0, both references at one code, and every other input held."""
    nets = {"pad": "rx_pad", "clock_in": "lane_clock", "reset": "reset", "vdd": "vdd", "vss": "0",
            "slip": "0", "slicer_enable": "vdd", "clock_2g": "lane_clock_2g"}
    pins = []
    for port in lane_ports():
        code = re.fullmatch(r"(even|odd|deskew)_code(\d)", port)
        data = re.fullmatch(r"data(\d)", port)
        if code:
            value = 0 if code.group(1) == "deskew" else reference_code
            pins.append("vdd" if (value >> int(code.group(2))) & 1 else "0")
        elif data:
            pins.append(f"lane_data{data.group(1)}")
        elif port in nets:
            pins.append(nets[port])
        else:
            raise ExtractError(f"rx_data_lane port {port} has no connection in the step deck")
    return "Xrx_data " + " ".join(pins) + " rx_data_lane"


def selector_presets(netlists, vdd, instance="xtx.xselector"):
    """Start values for the TX selector's clock bias nodes and the buffered clocks that couple into them.

    Each bias node starts at its resistor divider's level and the clock buffer on the other plate of its
    coupling capacitor at half the supply, the average that the running clock gives. The capacitor then
    starts with its settled charge, so the bias needs no warm-up words.
    """
    match = re.search(r"^\.subckt tx_selector\s.*?^\.ends", netlists.replace("\n+", " "), re.M | re.S | re.I)
    if not match:
        raise ExtractError("no tx_selector subcircuit in the cell netlists")
    resistors, capacitors = {}, []
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) < 4:
            continue
        nodes = {fields[1].lower(), fields[2].lower()}
        value = re.fullmatch(r"\{([0-9.]+)(k?)\*res_scale\}", fields[3])
        if fields[0][0] in "Rr" and value:
            resistors[frozenset(nodes)] = float(value.group(1)) * (1e3 if value.group(2) else 1.0)
        elif fields[0][0] in "Cc" and "vss" not in nodes:
            capacitors.append(nodes)
    presets = {}
    for bias in ("bias0", "bias1"):
        upper = resistors.get(frozenset({"vdd", bias}))
        lower = resistors.get(frozenset({bias, "vss"}))
        plates = [nodes - {bias} for nodes in capacitors if bias in nodes]
        if upper is None or lower is None or len(plates) != 1:
            raise ExtractError(f"tx_selector {bias}: no divider to vdd and vss with one coupling capacitor")
        presets[f"{instance}.{bias}"] = vdd * lower / (upper + lower)
        presets[f"{instance}.{plates[0].pop()}"] = vdd / 2
    return presets


def channel_deck(views, vdd, warmup, reference_code=37, initial=None, max_step=STEP_MAX):
    """The TX bench's deck with the step pattern, and the RX clock path and data lane at deskew code 0."""
    bits = step_bits(warmup)
    words = len(bits) // 8
    setup = {"name": "steps", "words": words, "bits": bits, "vdd": vdd, "warmup": warmup,
             "stop": lane.tx_word_edges(words)[-1] + STOP_AFTER_TAIL}
    text = tx.transient_deck(setup, views)
    if " 0 2p uic" not in text:
        raise ExtractError("the TX bench's deck no longer ends its .tran line with a 2 ps step and uic")
    text = text.replace(" 0 2p uic", f" 0 {max_step * 1e12:g}p uic")

    # RX clock receiver, spine and common dividers, and the data lane, in place of the bare terminations
    text = text.replace("Xclock_termination rx_clock_pad vdd 0 rx_termination",
                        "Xrx_clock rx_clock_pad reset lane_clock rx_word_clock rx_clock_2g vdd 0 rx_clock")
    text = text.replace("Xtermination rx_pad vdd 0 rx_termination", rx_lane_instance(reference_code))
    missing = [level for level in RX_LEVELS if f"{ROOT / 'spice' / level}.spice" not in views]
    if missing:
        raise ExtractError("the lane's views do not include " + ", ".join(missing))
    step = 0.0035 * vdd / 0.7
    presets = [f"v(xrx_data.reference_even)={reference_code * step:.5f}",
               f"v(xrx_data.reference_odd)={reference_code * step:.5f}"]
    if initial:
        presets.append(f"v(vdd)={vdd}")
    presets += [f"v({node})={value:.6f}" for node, value in (initial or {}).items()]
    presets += [f"v({node})={value:.5f}" for node, value in selector_presets(sim.cell_netlists(), vdd).items()]
    text = text.replace(".tran ", ".ic " + " ".join(presets) + "\n.tran ", 1)
    text = re.sub(r"^wrdata tx\.txt .*$", "wrdata steps.txt " + " ".join(RECORD), text, flags=re.M)
    if "\nrun\n" not in text:
        raise ExtractError("the TX bench's deck has no run line in its control block")
    text = text.replace("\nrun\n", "\nsave " + " ".join(RECORD) + "\nrun\n", 1)
    return text, setup


def deskew_deck(codes, vdd, max_step=DESKEW_STEP, stops=None):
    """One line driven and loaded as in the deskew bench, each code in its own transient from its operating
    point, recorded to its stop time (default DESKEW_STOP)."""
    lines = ["deskew code table"]
    lines.append("vsup vdd 0 {vdd}")
    lines.append("vdeskew vdd_deskew 0 {vdd}")

    # 8 GHz clock through a receiver-like inverter
    lines.append("vclock clock_source 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)")
    lines.append("rclock clock_source clock_drive {100*res_scale}")
    lines.append("Ndrivep clock_in clock_drive vdd vdd pmos_lvt l=21n nfin=8")
    lines.append("Ndriven clock_in clock_drive 0 0 nmos_lvt l=21n nfin=8")

    # code pins from static register outputs
    for bit in range(7):
        lines.append(f"vc{bit} code{bit}_source 0 dc 0")
        lines.append(f"rc{bit} code{bit}_source code{bit} {{1k*res_scale}}")
    lines.append("xdut clock_in code0 code1 code2 code3 code4 code5 code6 clock_out vdd_deskew 0 deskew_line")
    lines.append("xsplit clock_out ck ckb vdd 0 phase_splitter")

    # slicer clock inverters on both phases, the deserialiser on ck
    lines.append("Nslicer0p slicer0 ck vdd vdd pmos_lvt l=21n nfin=4")
    lines.append("Nslicer0n slicer0 ck 0 0 nmos_lvt l=21n nfin=2")
    lines.append("Nslicer1p slicer1 ckb vdd vdd pmos_lvt l=21n nfin=4")
    lines.append("Nslicer1n slicer1 ckb 0 0 nmos_lvt l=21n nfin=2")
    lines.append("cdeserialiser ck 0 {2f*cap_scale}")

    lines.append(".option noinit")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("save v(clock_in) v(clock_out)")
    for code in codes:
        lines += [f"alter vc{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(7)]
        stop = (stops or {}).get(code, DESKEW_STOP)
        lines.append(f"tran {max_step * 1e12:g}p {stop * 1e12:.0f}p")
        lines.append(f"wrdata deskew_{code}.txt v(clock_in) v(clock_out)")
        lines.append("destroy all")
    lines.append("echo deskew_run_complete")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# measurements

def edges(time_axis, values, level, rising=True, after=0.0):
    found = bitalign.crossings(time_axis, values, level, rising=rising)
    return found[found > after]


def step_responses(time_axis, values, bits, t_bit0, dt=STEP_DT, points=STEP_POINTS, lead=STEP_LEAD):
    """Rising and falling steps at the even edges, the odd edges' shift, and the settled levels.

    t_bit0 is the boundary of bit 0 of the stream as it reaches the node. Each step starts `lead` before the
    mid-level crossing of its own edge and is taken from the level just before it.
    """
    time_axis, values = lanemeasure._record(time_axis, values)
    bits = numpy.asarray(bits)
    changes = transitions(bits)
    if not changes:
        raise ExtractError("the bit stream has no transitions")
    # Take the levels a bit before the run's end, because the next edge starts at the last bit's centre.
    high = float(numpy.median([lanemeasure.sample(time_axis, values, [t_bit0 + (k + 6.5) * UI])[0]
                               for k, d in changes if d > 0]))
    low = float(numpy.median([lanemeasure.sample(time_axis, values, [t_bit0 + (k + 6.5) * UI])[0]
                              for k, d in changes if d < 0]))
    if high - low <= 0:
        raise ExtractError(f"the high level {high * 1e3:.1f} mV is not above the low level {low * 1e3:.1f} mV")
    middle = (high + low) / 2

    # mid-level crossing of every edge, searched within half a UI of its nominal boundary
    crossing = {}
    for k, direction in changes:
        nominal = t_bit0 + k * UI
        found = edges(time_axis, values, middle, rising=direction > 0, after=nominal - UI)
        found = found[found < nominal + 2 * UI]
        if not found.size:
            raise ExtractError(f"no {'rising' if direction > 0 else 'falling'} crossing near bit {k}")
        crossing[k] = float(found[0]) - nominal
    # Weigh rising and falling edges equally, whatever their count.
    means = {}
    for parity in (0, 1):
        for direction in (1, -1):
            found = [crossing[k] for k, d in changes if k % 2 == parity and d == direction]
            if not found:
                raise ExtractError("the pattern needs rising and falling edges on both even and odd bits")
            means[parity, direction] = float(numpy.mean(found))
    even = (means[0, 1] + means[0, -1]) / 2
    origin = even - lead
    odd_shift = (means[1, 1] + means[1, -1]) / 2 - even

    # average each direction's step over its even edges
    offsets = numpy.arange(points) * dt
    steps = {}
    for direction in (1, -1):
        records = []
        for k, d in changes:
            if d != direction or k % 2:
                continue
            start = t_bit0 + k * UI + origin
            before = lanemeasure.sample(time_axis, values, [start])[0]
            records.append(lanemeasure.sample(time_axis, values, start + offsets) - before)
        if not records:
            raise ExtractError(f"no {'rising' if direction > 0 else 'falling'} edge on an even bit")
        step = numpy.mean(records, axis=0)

        # Pull the tail onto the settled swing, so the model's levels never drift over many edges.
        target = direction * (high - low)
        steps[direction] = step + (target - step[-1]) * numpy.linspace(0, 1, points)
    return {"rise": steps[1], "fall": steps[-1], "high": high, "low": low, "origin": origin,
            "odd_shift": odd_shift}


def coupled_steps(time_axis, values, bits, t_bit0, origin, dt=STEP_DT, points=STEP_POINTS):
    """Far-end coupled response on a quiet neighbour to the victim's rising and falling even edges."""
    time_axis, values = lanemeasure._record(time_axis, values)
    offsets = numpy.arange(points) * dt
    steps = {}
    for direction in (1, -1):
        records = []
        for k, d in transitions(numpy.asarray(bits)):
            if d != direction or k % 2:
                continue
            start = t_bit0 + k * UI + origin
            before = lanemeasure.sample(time_axis, values, [start])[0]
            records.append(lanemeasure.sample(time_axis, values, start + offsets) - before)
        steps[direction] = numpy.mean(records, axis=0)

    # Taper the last fifth to zero, because the model adds a neighbour's response only inside the step window.
    taper = numpy.ones(points)
    tail = points // 5
    taper[-tail:] = numpy.linspace(1, 0, tail)
    return steps[1] * taper, steps[-1] * taper


def delay_mod(later, earlier, period=PERIOD):
    """Delay of one periodic edge after another, folded into one period."""
    return float((later - earlier) % period)


def periodic_phase(edge_times, reference_times, period=PERIOD):
    """Median phase of a set of edges after the nearest earlier reference edge, folded into one period."""
    edge_times = numpy.asarray(edge_times)
    reference = float(numpy.median(numpy.asarray(reference_times) % period))
    phases = (edge_times - reference) % period
    # Unwrap around the circular mean, so phases on both sides of the period boundary are not split.
    angle = 2 * numpy.pi * phases / period
    centre = float(numpy.arctan2(numpy.mean(numpy.sin(angle)), numpy.mean(numpy.cos(angle))))
    centre *= period / (2 * numpy.pi)
    phases = (phases - centre + period / 2) % period + centre - period / 2
    return float(numpy.median(phases)) % period


def pad_timing(time_axis, pad, bits, t_bit0):
    """Victim timing at the TX pad: mid-level crossings modulo one UI, edge time and high level.

    t_bit0 is the boundary of bit 0 of the pattern at the pad. The levels are the pad's in the next to last
    bit of each run of equal bits, the edge time is the mean of the median 20 to 80 % rise and fall times
    over 0.6, and the crossing phase is taken from time 0 of the record.
    """
    time_axis, pad = lanemeasure._record(time_axis, pad)
    changes = transitions(numpy.asarray(bits))
    if not changes:
        raise ExtractError("the bit stream has no transitions")
    ends = [k for k, _ in changes[1:]] + [len(bits)]

    # levels in the next to last bit before the next change, at most eight bits on
    levels = {1: [], -1: []}
    for (k, direction), end in zip(changes, ends):
        last = min(end, k + 8)
        levels[direction].append(lanemeasure.sample(time_axis, pad, [t_bit0 + (last - 1.5) * UI])[0])
    if not levels[1] or not levels[-1]:
        raise ExtractError("the pad record needs a rising and a falling edge")
    high, low = float(numpy.median(levels[1])), float(numpy.median(levels[-1]))
    if high - low <= 0:
        raise ExtractError(f"the pad's high level {high * 1e3:.1f} mV is not above its low level "
                           f"{low * 1e3:.1f} mV")
    middle = (high + low) / 2

    # one mid-level crossing within a UI of each nominal boundary
    crossings = []
    for k, direction in changes:
        nominal = t_bit0 + k * UI
        found = edges(time_axis, pad, middle, rising=direction > 0, after=nominal - UI)
        found = found[found < nominal + UI]
        if not found.size:
            raise ExtractError(f"no {'rising' if direction > 0 else 'falling'} pad crossing near bit {k}")
        crossings.append(float(found[0]))
    victim_edge = periodic_phase(crossings, [0.0], UI)

    after = t_bit0 - UI
    try:
        rise = bitalign.edge_time(time_axis, pad, low, high, after)
        fall = bitalign.edge_time(time_axis, -pad, -high, -low, after)
    except bitalign.AlignError as error:
        raise ExtractError(f"pad edge time: {error}") from None
    return {"victim_edge_s": victim_edge, "edge_s": (rise + fall) / 2 / 0.6, "tx_high_v": high,
            "tx_low_v": low}


def mid_edges(time_axis, values, after):
    """Rising crossings of a node's own mid-level after a time."""
    settled = values[time_axis > after]
    level = (numpy.percentile(settled, 5) + numpy.percentile(settled, 95)) / 2
    return edges(time_axis, values, level, after=after)


def segment_phase(outputs, inputs, name, near=None, period=PERIOD, guard=SEGMENT_GUARD):
    """Delay of one clock path segment from its rising edges, shorter than one period.

    With near, the delay is the copy of the phase nearest that absolute estimate; without it, a phase
    within the guard of either end of the period fails.
    """
    phase = periodic_phase(outputs, inputs, period)
    if near is not None:
        return phase + period * round((near - phase) / period)
    if not guard <= phase <= period - guard:
        raise ExtractError(f"clock segment {name}: phase {phase * 1e12:.1f} ps lies within {guard * 1e12:.0f} ps of "
                           f"the period's end, so its whole periods cannot be told")
    return phase


def clock_delays(time_axis, columns, master, after, channel, line):
    """Absolute delays from the 8 GHz source to CK at the slicers, to the TX 2 GHz clock and to the RX common
    2 GHz clock, each the sum of segments that are shorter than one period.

    channel is the data channel's own delay, which places the clock channel's copy, and line the deskew line's
    code 0 delay from the deskew deck, which places the line's copy.
    """
    taps = {name: mid_edges(time_axis, columns[node], after) for name, node in CLOCK_TAPS.items()}
    taps["source"] = master
    taps["ck"] = mid_edges(time_axis, columns["v(xrx_data.ck)"], after)
    taps["tx_2g"] = mid_edges(time_axis, columns["v(clock_2g)"], after)
    taps["rx_2g"] = mid_edges(time_axis, columns["v(rx_clock_2g)"], after)
    for name, found in taps.items():
        if found.size < 4:
            raise ExtractError(f"the clock tap {name} does not toggle in the record")

    def chain(names, near=None):
        total = 0.0
        for first, second in zip(names, names[1:]):
            total += segment_phase(taps[second], taps[first], f"{first} to {second}", (near or {}).get(second))
        return total

    # Keep every gate segment well clear of both ends of the period; the short spines ride with a gate.
    to_pad = chain(["source", "tx_buffer", "tx_pad", "rx_pad"], {"rx_pad": channel})
    segments = ["rx_pad", "spine_tap", "line_in", "line_out", "ck"]
    if CLOCK_TAPS["line_in"] == CLOCK_TAPS["spine_tap"]:
        segments.remove("line_in")
    return {"rx_ck": to_pad + chain(segments, {"line_out": line}),
            "tx_divider": chain(["source", "tx_buffer", "tx_4g", "tx_2g"]),
            "rx_common": to_pad + chain(["rx_pad", "receiver", "rx_4g", "rx_2g"])}


def unwrapped(phase, total, name, period=PERIOD, tolerance=5e-12):
    """The whole-period copy of a folded phase that the segment sum gives; a sum that disagrees fails."""
    miss = (total - phase + period / 2) % period - period / 2
    if abs(miss) > tolerance:
        raise ExtractError(f"{name}: the segments sum to {total * 1e12:.1f} ps, {miss * 1e12:+.1f} ps off the folded "
                           f"phase {phase * 1e12:.1f} ps")
    return phase + period * round((total - phase) / period)


def line_code0_delay(folder, vdd):
    """The deskew line's code 0 delay from the deskew deck's record in the extraction folder."""
    path = pathlib.Path(folder) / "deskew_0.txt"
    if not path.exists():
        raise ExtractError(f"no deskew deck record {path} for the line's code 0 delay")
    return line_delays({0: lanemeasure.read_wave(path)}, vdd)[0]


def measure_channel(folder, setup, vdd):
    """Every parameter that the step deck gives.

    The clock delays are absolute, so a ramp between corners moves them by their true change. The deskew
    deck's code 0 record in the extraction's deskew folder places the deskew line's whole periods.
    """
    time_axis, columns = lanemeasure.read_wave(folder / "steps.txt")
    half = vdd / 2
    settled = lane.word_edge(0)
    master = edges(time_axis, columns["v(clock_in)"], half, after=settled)
    if master.size < 16:
        raise ExtractError("the 8 GHz source does not toggle in the record")

    # TX 2 GHz edge that launches each word, then bit 0 of the first pattern word at the slicer input
    clock_2g = edges(time_axis, columns["v(clock_2g)"], half, after=lane.RESET_END)
    if clock_2g.size < 4:
        raise ExtractError("the TX 2 GHz clock does not toggle after reset")
    launch = lane.word_edge(setup["warmup"]) + 250e-12
    earlier = clock_2g[clock_2g <= launch]
    if not earlier.size:
        raise ExtractError("no TX 2 GHz edge before the first pattern word")
    word_edge = float(earlier[-1])
    bits = setup["bits"][8 * setup["warmup"]:]
    slicer_in = columns["v(xrx_data.slicer_in)"]
    t_first = bitalign.locate(time_axis, slicer_in, bits, UI, launch, launch + 4 * lane.WORD)
    t_bit0 = t_first
    steps = step_responses(time_axis, slicer_in, bits, t_bit0)
    neighbour1 = coupled_steps(time_axis, columns["v(channel_a1rx)"], bits, t_bit0, steps["origin"])
    neighbour2 = coupled_steps(time_axis, columns["v(channel_a2rx)"], bits, t_bit0, steps["origin"])

    # victim timing at the TX pad
    pad = columns["v(tx_pad)"]
    t_pad = bitalign.locate(time_axis, pad, bits, UI, launch, launch + 4 * lane.WORD)
    victim = pad_timing(time_axis, pad, bits, t_pad)

    # selector output crossing to slicer-input crossing, for the idle gate
    selector = columns["v(xtx.out)"] - columns["v(xtx.outb)"]
    t_selector = bitalign.locate(time_axis, selector, bits, UI, launch, launch + 4 * lane.WORD)

    # RX clock: CK and CKB at the slicers, the common dividers, and the spine's source
    ck = edges(time_axis, columns["v(xrx_data.ck)"], half, after=settled)
    ckb = edges(time_axis, columns["v(xrx_data.ckb)"], half, after=settled)
    rx_2g = edges(time_axis, columns["v(rx_clock_2g)"], half, after=settled)
    rx_word = edges(time_axis, columns["v(rx_word_clock)"], half, after=settled)
    receiver = edges(time_axis, columns["v(xrx_clock.clock_out)"], half, after=settled)
    for name, found in [("CK", ck), ("CKB", ckb), ("RX 2 GHz", rx_2g), ("RX word", rx_word),
                        ("receiver", receiver)]:
        if found.size < 2:
            raise ExtractError(f"the {name} clock does not toggle in the record")
    highs = numpy.array([ckb[ckb > t][0] - t for t in ck if (ckb > t).any()])
    ck_high = float(numpy.median(highs[len(highs) // 2:]))
    drift = float(numpy.median(highs[len(highs) // 2:]) - numpy.median(highs[:len(highs) // 2]))
    if not 0 < ck_high < PERIOD:
        raise ExtractError(f"CK high time {ck_high * 1e12:.1f} ps is outside one period")

    # absolute clock delays, each on the folded phase's own copy
    line = line_code0_delay(pathlib.Path(folder).parent / "deskew", vdd)
    sums = clock_delays(time_axis, columns, master, settled, t_first - t_pad, line)
    rx_ck = unwrapped(periodic_phase(ck[len(ck) // 2:], master), sums["rx_ck"], "rx_ck_ps")
    tx_divider = unwrapped(periodic_phase(clock_2g, master), sums["tx_divider"], "tx_divider_ps")
    rx_common = unwrapped(periodic_phase(rx_2g, master), sums["rx_common"], "rx_common_ps")

    return {
        "ui_ps": UI * 1e12,
        "high_level": steps["high"], "low_level": steps["low"],
        "step_dt_ps": STEP_DT * 1e12, "step_points": STEP_POINTS,
        "rise_step": steps["rise"], "fall_step": steps["fall"],
        "couple_low_rise": neighbour1[0], "couple_low_fall": neighbour1[1],
        "couple_high_rise": neighbour2[0], "couple_high_fall": neighbour2[1],
        "tx_divider_ps": tx_divider * 1e12,
        "tx_latency_ps": (t_bit0 + steps["origin"] - word_edge) * 1e12,
        "odd_shift_ps": steps["odd_shift"] * 1e12,
        "selector_to_slicer_ps": (t_first - t_selector) * 1e12,
        "rx_ck_ps": rx_ck * 1e12,
        "ck_high_ps": ck_high * 1e12,
        "ck_high_drift_ps": drift * 1e12,
        "rx_common_ps": rx_common * 1e12,
        "clock_delays_absolute": 1,
        "lane_divider_ps": delay_mod(float(numpy.median(rx_2g % PERIOD)),
                                     float(numpy.median(receiver % PERIOD))) * 1e12,
    } | victim


def line_delays(records, vdd, lead=40e-12):
    """Delay from the clock input to the line's output, rising edges, for each code's record.

    Every code counts from the first input edge after the operating point, which differs from the third edge
    by under 0.5 ps at ss. Every later code, in ascending order, takes the first output edge no earlier than
    the previous code's delay less the lead, because the delay exceeds two clock periods at ss.
    """
    half = vdd / 2
    delays = {}
    previous = None
    for code in sorted(records):
        time_axis, columns = records[code]
        inputs = edges(time_axis, columns["v(clock_in)"], half)
        outputs = edges(time_axis, columns["v(clock_out)"], half)
        if inputs.size < 2:
            raise ExtractError(f"deskew code {code}: the clock does not toggle")
        start = float(inputs[0])
        found = outputs[outputs > start] if previous is None else outputs[outputs >= start + previous - lead]
        if not found.size:
            raise ExtractError(f"deskew code {code} gives no output edge")
        delays[code] = float(found[0]) - start
        previous = delays[code]
    return delays


def edge_recorded(record, vdd, margin=DESKEW_MARGIN):
    """Whether a deskew record holds an output rising edge after its first input edge, and the margin after it."""
    time_axis, columns = record
    inputs = edges(time_axis, columns["v(clock_in)"], vdd / 2)
    if not inputs.size:
        raise ExtractError("deskew record: the clock does not toggle")
    outputs = edges(time_axis, columns["v(clock_out)"], vdd / 2, after=float(inputs[0]))
    return bool(outputs.size) and float(outputs[0]) + margin <= float(time_axis[-1])


def deskew_stops(records, codes, vdd, margin=DESKEW_MARGIN, spread=DESKEW_SPREAD):
    """Stop time of each code's record from the records of codes 0 and 127.

    A code's record runs to its first input edge plus a delay interpolated between the two codes' delays,
    raised by a share of their difference, plus the margin. A stop that falls short leaves no output edge,
    and the extraction then fails.
    """
    low = line_delays({0: records[0]}, vdd)[0]
    high = line_delays({0: records[DESKEW_CODES - 1]}, vdd)[0]
    if high <= low:
        raise ExtractError(f"deskew code 127 ({high * 1e12:.1f} ps) is not slower than code 0 ({low * 1e12:.1f} ps)")
    inputs = edges(records[0][0], records[0][1]["v(clock_in)"], vdd / 2)
    if not inputs.size:
        raise ExtractError("deskew code 0: the clock does not toggle")
    stops = {}
    for code in codes:
        share = min(1.0, code / (DESKEW_CODES - 1) + spread)
        stops[code] = min(DESKEW_STOP, float(inputs[0]) + low + share * (high - low) + margin)
    return stops


def deskew_table(delays, checks=DESKEW_CHECKS):
    """Delay of every code relative to code 0, and the worst error at the check codes.

    A code takes the delay of the grid code at or below it plus the low bits' own steps from code 0.
    """
    low = [sum(delays[bit] - delays[0] for bit in DESKEW_BITS if rest & bit) for rest in range(DESKEW_STRIDE)]
    table = []
    for code in range(DESKEW_CODES):
        base = code - code % DESKEW_STRIDE
        table.append(delays[base] - delays[0] + low[code % DESKEW_STRIDE])
    table = numpy.array(table)
    table[-1] = delays[DESKEW_CODES - 1] - delays[0]
    errors = [delays[code] - delays[0] - table[code] for code in checks]
    return table, float(max(abs(e) for e in errors)) if errors else 0.0


def measure_deskew(folder, codes, vdd):
    records = {}
    for code in codes:
        path = pathlib.Path(folder) / f"deskew_{code}.txt"
        if not path.exists():
            raise ExtractError(f"the deskew deck wrote no record for code {code}, see {folder}")
        records[code] = lanemeasure.read_wave(path)
    delays = line_delays(records, vdd)
    table, error = deskew_table(delays)
    if table[-1] <= 0:
        raise ExtractError(f"the deskew line's delay does not grow with the code ({table[-1] * 1e12:.1f} ps)")
    return table * 1e12, error * 1e12


# other benches, when they exist

def bench_module(name):
    """The duty or offset bench module, or None while that bench is not there."""
    path = ROOT / "benches" / name / f"{name}.py"
    if not path.exists():
        return None
    sys.path.insert(0, str(path.parent))
    return __import__(name)


def duty_nodes(path, vdd, window=16 * PERIOD):
    """The duty bench's slow nodes, averaged over its last window, and its CK high time there.

    The supply node joins them, because the loop's integrator has a capacitor to vdd and a deck that starts
    with uic would otherwise kick it at time 0.
    """
    time_axis, columns = lanemeasure.read_wave(path)
    last = time_axis >= time_axis[-1] - window
    nodes = {}
    for name, values in columns.items():
        match = re.fullmatch(r"v\((xrx_data\.xduty\.\w+|xrx_clock\.xreceiver\.bias)\)", name)
        if match:
            nodes[match.group(1)] = float(numpy.mean(values[last]))
    if not any(name.startswith("xrx_data.xduty") for name in nodes):
        raise ExtractError(f"{path}: no duty loop nodes in the record")
    ck = columns["v(xrx_data.ck)"]
    rises = edges(time_axis, ck, vdd / 2, after=time_axis[-1] - window)
    falls = edges(time_axis, ck, vdd / 2, rising=False, after=time_axis[-1] - window)
    highs = [falls[falls > t][0] - t for t in rises if (falls > t).any()]
    return nodes, float(numpy.median(highs)) * 1e12


def lane_has_duty_loop():
    return "duty_corrector" in (ROOT / "spice" / "rx_data_lane.spice").read_text()


# parameter file

def write_params(path, params, generator="benches/model/extract.py"):
    lines = [f"# Generated by {generator}; do not edit."]
    for name, value in params.items():
        if isinstance(value, (list, tuple, numpy.ndarray)):
            lines += [f"{name}[{index}] {float(item):.6g}" for index, item in enumerate(value)]
        elif isinstance(value, str):
            lines.append(f"# {name}: {value}")
        else:
            lines.append(f"{name} {float(value):.6g}")
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_params(path):
    """Read a parameter file back into scalars and arrays; an unparsed line fails."""
    scalars, arrays = {}, {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+)(?:\[(\d+)\])?\s+([-+0-9.eE]+)", line.strip())
        if not match:
            raise ExtractError(f"{path}:{number}: cannot parse {line!r}")
        name, index, value = match.group(1), match.group(2), float(match.group(3))
        if index is None:
            scalars[name] = value
        else:
            arrays.setdefault(name, {})[int(index)] = value
    for name, table in arrays.items():
        if sorted(table) != list(range(len(table))):
            raise ExtractError(f"{path}: {name} has gaps in its indices")
        scalars[name] = numpy.array([table[index] for index in range(len(table))])
    return scalars


# extraction

def finished(folder, stem, marker):
    log = pathlib.Path(folder) / f"{stem}.log"
    return log.exists() and marker in log.read_text()


def extract(corner, folder, jobs=2, offset_seeds=OFFSET_SEEDS, reuse=False):
    """Run the extraction decks at the corner, two workers; return the parameters, their sources and results.

    The results hold the victim's timing at the TX pad (victim_edge_s, edge_s, tx_high_v, tx_low_v), which
    the parameter file does not take, the untrimmed slicer offsets' mean and standard deviation in mV, and the
    CPU and wall seconds of the decks. The offsets are those of the offset bench's own seeds unless
    offset_seeds names others; an empty tuple skips them. With reuse, a step or deskew deck that already ran
    to its end in the folder is measured again, not rerun.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", sim.corner_values(corner)["vdd"]))
    views, _ = lane.choose_views("transistors")
    started = time.time()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    duty = bench_module("duty") if lane_has_duty_loop() else None
    offset = bench_module("offset")
    if offset_seeds is None:
        offset_seeds = tuple(offset.SEEDS) if offset is not None else ()
    sources = {}
    duty_note = []

    # Settle the duty loop first where the lane has one, then start the step deck from its nodes.
    def clock_and_steps():
        initial, duty_high = None, None
        if reuse and finished(folder / "channel", "steps", "tx_run_complete"):
            _, setup = channel_deck(views, vdd, warmup_words(corner))
            high = duty_nodes(folder / "duty" / "duty.txt", vdd)[1] if duty is not None else None
            return setup, high
        if duty is not None:
            duty.SETTLE_STOP = DUTY_SETTLE_STOP
            if not (reuse and finished(folder / "duty", "duty", "duty_run_complete")):
                # A loop still moving at the end of the short settle is carried on by the step deck, whose
                # drift figure shows what is left; a deck that did not run to its end fails.
                try:
                    duty.settled_state(corner, folder / "duty", 0)
                except Exception as error:
                    if not finished(folder / "duty", "duty", "duty_run_complete"):
                        raise ExtractError(f"duty bench: {error}") from None
                    duty_note.append(str(error))
            initial, duty_high = duty_nodes(folder / "duty" / "duty.txt", vdd)
        deck, setup = channel_deck(views, vdd, warmup_words(corner), initial=initial)
        log = sim.run(deck, folder / "channel", "steps", corner, None, 3600)
        if "tx_run_complete" not in log:
            raise ExtractError(f"the step deck ended early, see {folder / 'channel'}")
        return setup, duty_high

    def deskew_and_references():
        if not (reuse and finished(folder / "deskew", "deskew", "deskew_run_complete")):
            for old in (folder / "deskew").glob("deskew_*.txt"):
                old.unlink()

            # Run codes 0 and 127 first, longer where needed, then the others to their own stop times.
            stops = {code: DESKEW_BOUND_STOP for code in DESKEW_BOUNDS}
            log = sim.run(deskew_deck(DESKEW_BOUNDS, vdd, stops=stops), folder / "deskew", "bounds", corner, None,
                          1800)
            if "deskew_run_complete" not in log:
                raise ExtractError(f"the deskew bounds deck ended early, see {folder / 'deskew'}")
            bounds = {code: lanemeasure.read_wave(folder / "deskew" / f"deskew_{code}.txt") for code in DESKEW_BOUNDS}
            short = [code for code, record in bounds.items() if not edge_recorded(record, vdd)]
            if short:
                log = sim.run(deskew_deck(short, vdd), folder / "deskew", "bounds_long", corner, None, 1800)
                if "deskew_run_complete" not in log:
                    raise ExtractError(f"the long deskew bounds deck ended early, see {folder / 'deskew'}")
                bounds |= {code: lanemeasure.read_wave(folder / "deskew" / f"deskew_{code}.txt") for code in short}
            others = [code for code in DESKEW_MEASURED if code not in DESKEW_BOUNDS]
            stops = deskew_stops(bounds, others, vdd)
            log = sim.run(deskew_deck(others, vdd, stops=stops), folder / "deskew", "deskew", corner, None, 1800)
            if "deskew_run_complete" not in log:
                raise ExtractError(f"the deskew deck ended early, see {folder / 'deskew'}")
        table, error = measure_deskew(folder / "deskew", DESKEW_MEASURED, vdd)
        saved = folder / "references.txt"
        if reuse and saved.exists():
            stored = read_params(saved)
            sigma = stored.get("offset_sigma_mv")
            spread = (stored["offset_mean_mv"], stored["offset_std_mv"]) if "offset_mean_mv" in stored else None
            return table, error, stored["dac_level"], (sigma, spread), stored["dac_tau_ps"], selector_settle()
        if offset is None:
            raise ExtractError("the offset bench, whose decks give the DAC's levels and step, is not there")

        # One worker for the offset bench's own pool, to stay within this extraction's two.
        offset.WORKERS = 1
        levels = numpy.asarray(offset.dac_levels(corner, folder / "offset"))
        step = offset.dac_step(corner, folder / "offset" / "step")
        tau = max(step["rise_s"], step["fall_s"]) * 1e12
        offsets = numpy.asarray(offset.slicer_offsets(corner, folder / "offset", offset_seeds, list(levels))) \
            * 1e3 if offset_seeds else None
        sigma = None if offsets is None else float(numpy.sqrt(numpy.mean(offsets ** 2)))
        spread = None if offsets is None else (float(numpy.mean(offsets)), float(numpy.std(offsets, ddof=1)))
        stored = {"dac_level": levels, "dac_tau_ps": tau}
        if offsets is not None:
            stored |= {"offset_sigma_mv": sigma, "offset_mean_mv": spread[0], "offset_std_mv": spread[1]}
        write_params(saved, stored)
        return table, error, levels, (sigma, spread), tau, selector_settle()

    def selector_settle():
        deck = (ROOT / "benches" / "tx_selector" / "tx_selector_tran.spice").read_text()
        log = sim.run(deck, folder / "selector", "tx_selector_tran", corner, None, 1800)
        match = re.search(r"^bias_settle_ns\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not match:
            raise ExtractError(f"the tx_selector deck printed no bias settling, see {folder / 'selector'}")
        return float(match.group(1)) * 1e3

    print(f"extract: {corner}, duty loop {'from the duty bench' if duty else 'not in the lane or no bench'}, "
          f"references from {'the offset bench' if offset else 'the reference deck'}, {jobs} workers", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        first = pool.submit(clock_and_steps)
        second = pool.submit(deskew_and_references)
        setup, duty_high = first.result()
        table, error, levels, (sigma, spread), tau, settle = second.result()

    # Measure the step deck after the deskew deck, whose code 0 record places the deskew line's whole periods.
    params = measure_channel(folder / "channel", setup, vdd)

    params["deskew_delay_ps"] = table
    params["dac_level"] = levels
    params["dac_tau_ps"] = tau
    sources["channel"] = "step deck (tx_data_lane, channel, rx_data_lane, rx_clock)"
    sources["deskew"] = (f"deskew deck, one line at {len(DESKEW_MEASURED)} codes, worst error at the check "
                         f"codes {error:.2f} ps")
    sources["dac"] = f"offset bench dac_levels, and dac_step into the clocked slicer, time constant {tau / 1e3:.2f} ns"
    if sigma is None:
        params["offset_sigma_mv"] = PLAN_OFFSET_SIGMA_MV
        sources["offset"] = f"plan value {PLAN_OFFSET_SIGMA_MV} mV, no offset spread measured"
    else:
        params["offset_sigma_mv"] = sigma
        sources["offset"] = f"offset bench slicer_offsets, {2 * len(offset_seeds)} slicers, rms {sigma:.1f} mV"

    drift = params.pop("ck_high_drift_ps")
    sources["ck"] = f"CKB follows CK by {params['ck_high_ps']:.1f} ps, {drift:+.2f} ps from the record's first half"

    # The slicer clocks keep running in idle, so CK at wake is the settled CK.
    params["ck_high_wake_ps"] = params["ck_high_ps"]
    sources["duty"] = "step deck" + (f" from the duty bench's settled nodes (its own CK high {duty_high:.1f} ps)"
                                     if duty_high is not None else ", no duty loop")
    if duty_note:
        sources["duty"] += f"; the duty deck's own check: {duty_note[0]}"
    params["selector_settle_ps"] = settle
    sources["selector"] = f"tx_selector transient deck, clock bias settles in {settle / 1e3:.2f} ns"
    params["offset_even"] = numpy.zeros(16)
    params["offset_odd"] = numpy.zeros(16)

    # Leave the lanes' CK high-time skews at zero, and give their spread to the model bench, which draws them
    # as it draws the slicer offsets.
    params["ck_high_skew_ps"] = numpy.zeros(16)
    skew_sigma = None
    if duty is not None and offset_seeds:
        mismatch = bench_module("rx_clock_mismatch")
        nodes, _ = duty_nodes(folder / "duty" / "duty.txt", vdd)
        skew_sigma = mismatch.ck_high_sigma(corner, folder / "clock_mismatch", nodes) * 1e12
        sources["ck_skew"] = (f"duty loop offsets of the {len(mismatch.SEEDS)} seeds of benches/rx_clock_mismatch "
                              f"as operating points, CK high sigma {skew_sigma:.2f} ps")
    results = {name: params.pop(name) for name in VICTIM_TIMING}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_s"] = after.ru_utime + after.ru_stime - usage.ru_utime - usage.ru_stime
    results["wall_s"] = time.time() - started
    results["ck_high_sigma_ps"] = skew_sigma
    results["offset_mean_mv"], results["offset_std_mv"] = spread if spread is not None else (None, None)
    return params, sources, results


def extract_apart(corner, folder, jobs=2, keep_netlist=True, reuse=False):
    """Extract at a corner in a process of its own, with that corner's header from tools/sim.py.

    Signoff's header, supply and corner parameters describe the corner of the bench that calls this, so they
    are left out. Its cell netlist is kept with keep_netlist, because it holds the cells under a planted fault;
    a bench that lists no cells must drop it and take the netlists of build/netlist. Returns the parameter file.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{corner}.txt"
    if out.exists():
        out.unlink()
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_") or (keep_netlist and name == "SIGNOFF_NETLIST")}
    command = [sys.executable, str(pathlib.Path(__file__).resolve()), "--corner", corner, "--dir", str(folder),
               "--jobs", str(jobs), "--out", str(out)] + (["--reuse"] if reuse else [])
    print(f"extract: {corner} in a process of its own, in {folder}", flush=True)
    result = subprocess.run(command, env=environment, cwd=ROOT)
    if result.returncode != 0 or not out.exists():
        raise ExtractError(f"the extraction at {corner} failed, see its output above")
    return out


def main():
    parser = argparse.ArgumentParser(description="extract the model's parameters at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=str(ROOT / "build" / "model" / "extract"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", help="parameter file (default FOLDER/CORNER.txt)")
    parser.add_argument("--reuse", action="store_true", help="measure decks that already ran in the folder again")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    try:
        params, sources, results = extract(args.corner, folder, args.jobs, reuse=args.reuse)
    except (ExtractError, lanemeasure.MeasureError, bitalign.AlignError, RuntimeError) as error:
        print(f"extract: FAILED: {error}", flush=True)
        sys.exit(1)
    out = pathlib.Path(args.out) if args.out else folder / f"{args.corner}.txt"
    write_params(out, params, f"benches/model/extract.py at {args.corner}")
    for name, source in sources.items():
        print(f"extract: {name} from {source}")
    for name, value in params.items():
        if not isinstance(value, numpy.ndarray):
            print(f"extract: {name} = {value:.4g}")
    for name, value in results.items():
        print(f"extract: {name} = " + ("not measured" if value is None else f"{value:.4g}"))
    print(f"extract: wrote {out}")


if __name__ == "__main__":
    main()
