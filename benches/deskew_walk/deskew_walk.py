#!/usr/bin/env python3
"""Deskew code walk"""
import argparse
import os
import pathlib
import resource
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "deskew_walk"))
sys.path.insert(0, str(ROOT / "benches" / "duty"))
import duty  # noqa: E402
import lanemeasure  # noqa: E402
import sim  # noqa: E402
import walkmeasure  # noqa: E402

PERIOD = 125e-12
WORD = 1e-9
CODE_DELAY = 300e-12
CODE_EDGE = 15e-12
RESET_END = 1e-9
REFERENCE_CODE = 37
LEVELS = ["rx_deserialiser", "rx_clock", "rx_data_lane"]

# The duty loop, the receiver's self-bias and the pad start from the duty bench's settle deck at this code, so
# the settle before each walk can be short.
START_CODE = 64
SETTLE = 8e-9

# A whole walk costs 31 CPU minutes at ss, so the default walks cross the three upper carries.
CARRY_WALKS = "30:33,62:65,94:97"
WHOLE_WALK = "0:127"
TAIL = 1.5e-9

# Nodes counted, with their rising edges expected every this many input periods
COUNTED = {"v(xrx_data.ck)": 1, "v(xrx_data.ckb)": 1, "v(clock_2g)": 4}
TAP = "v(lane_clock)"
CK = "v(xrx_data.ck)"
PROBES = [TAP, "v(xrx_data.deskewed)", CK, "v(xrx_data.ckb)", "v(clock_2g)", "v(xrx_data.xduty.control)"]

# The deskew line's own output is counted apart, to locate a loss, and not added to the totals.
LINE_OUTPUT = "v(xrx_data.deskewed)"

# CK high times that the lane divider keeps, by process (clock window bench), and the margin a carry must leave
KEPT_WINDOW = {"ss": (32e-12, 92e-12)}
WINDOW_MARGIN = 5e-12


def corner_value(corner, key):
    """A corner parameter as signoff gives it, or the locked corner's."""
    if f"SIGNOFF_{key.upper()}" in os.environ:
        return float(os.environ[f"SIGNOFF_{key.upper()}"])
    values = sim.corner_values(corner)
    return float(values[key] if key in values else values["params"][key])


def step_time(step):
    """Time at which a walk's code pins start to move on a step, counted from 1."""
    return SETTLE + (step - 1) * WORD + CODE_DELAY


def code_source(bit, codes, vdd):
    """PWL for one code pin: a register output changing CODE_DELAY after each word-clock edge."""
    level = [vdd * ((code >> bit) & 1) for code in codes]
    points = [(0.0, level[0])]
    for step in range(1, len(codes)):
        if level[step] != level[step - 1]:
            start = step_time(step)
            points += [(start, level[step - 1]), (start + CODE_EDGE, level[step])]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def start_nodes():
    """Nodes that the settle deck hands to the walks, named as both decks name them."""
    return [f"xrx_data.{node}" for node in duty.SLOW_NODES] + [duty.RECEIVER_BIAS, duty.PAD]


def settle(corner, folder):
    """Settle the RX clock path at START_CODE in the duty bench's deck; return the slow nodes' means."""
    print(f"deskew_walk: settle deck at code {START_CODE}, {duty.SETTLE_STOP * 1e9:.0f} ns from zero charge,"
          f" in {folder}", flush=True)
    time_axis, columns, cycles = duty.simulate(f"settle_{START_CODE}", corner, folder, START_CODE, 0.0,
                                               duty.SETTLE_STOP)
    if len(cycles.rises) < duty.WINDOW_CYCLES:
        raise walkmeasure.WalkError("the settle deck gave too few CK cycles")
    return duty.node_means(time_axis, columns, start_nodes(), cycles.rises[-duty.WINDOW_CYCLES], time_axis[-1])


def deck(name, corner, codes, stop, start, pad_high=PERIOD / 2):
    process = os.environ.get("SIGNOFF_PROCESS", corner)
    if process not in duty.PAD_HIGH:
        raise walkmeasure.WalkError(f"no pad level for process {process}")
    vdd = corner_value(corner, "vdd")
    termination = 50.0 * corner_value(corner, "res_scale")
    lines = [f"deskew code walk {name}"]
    lines += [f".include {ROOT / 'spice' / level}.spice" for level in LEVELS]
    lines.append("Vsup vdd 0 {vdd}")

    # drive the clock pad as the clock channel delivers it, behind 50 ohm into the termination
    source_high = duty.PAD_HIGH[process] * (duty.SOURCE_OHM + termination) / termination
    width = pad_high - duty.PAD_EDGE
    lines.append(f"Vclock clock_source 0 pulse(0 {source_high:.4f} 20p {duty.PAD_EDGE:.3e} {duty.PAD_EDGE:.3e}"
                 f" {width:.4e} {PERIOD:.4e})")
    lines.append(f"Rclock clock_source {duty.PAD} {{{duty.SOURCE_OHM:g}*res_scale}}")
    lines.append(f"Cclock_pad {duty.PAD} 0 {{150f*cap_scale}}")

    # walk the deskew code pins from register-like sources
    for bit in range(7):
        lines.append(f"Vcode{bit} code{bit}_source 0 {code_source(bit, codes, vdd)}")
        lines.append(f"Rcode{bit} code{bit}_source code{bit} {{1k*res_scale}}")

    # hold the data pad low behind 50 ohm so both slicers resolve every cycle
    lines.append("Vdata data_source 0 0")
    lines.append("Rdata data_source data_pad {50*res_scale}")
    lines.append("Cdata_pad data_pad 0 {150f*cap_scale}")

    # reset the dividers and the deserialiser for the first nanosecond, slicers enabled
    lines.append(f"Vreset reset_source 0 pwl(0 {vdd} {RESET_END:.4e} {vdd} {RESET_END + 20e-12:.4e} 0)")
    lines.append("Rreset reset_source reset 1k")
    lines.append("Venable enable_source 0 {vdd}")
    lines.append("Renable enable_source slicer_enable 1k")

    # RX clock path and data lane, references at a fixed code
    references = [("vdd" if (REFERENCE_CODE >> bit) & 1 else "0") for bit in range(7)] * 2
    lines.append(f"Xrx_clock {duty.PAD} reset lane_clock rx_word_clock rx_clock_2g_common vdd 0 rx_clock")
    lines.append("Xrx_data data_pad lane_clock")
    lines.append("+ " + " ".join(references))
    lines.append("+ " + " ".join(f"code{bit}" for bit in range(7)))
    lines.append("+ 0 reset slicer_enable data0 data1 data2 data3 data4 data5 data6 data7 clock_2g vdd 0 rx_data_lane")

    # start the slow nodes settled and the references at their code
    step = 0.0035 * vdd / 0.7
    lines.append(f".ic v(vdd)={vdd:.4f} v(xrx_data.reference_even)={REFERENCE_CODE * step:.5f}"
                 f" v(xrx_data.reference_odd)={REFERENCE_CODE * step:.5f}")
    for node, value in start.items():
        lines.append(f".ic v({node})={value:.5f}")
    lines.append(f".tran 1p {stop:.5e} 0 2p uic")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("set numdgt=12")
    lines.append("save " + " ".join(PROBES))
    lines.append("run")
    lines.append("wrdata walk.txt " + " ".join(PROBES))
    lines.append("echo walk_run_complete")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measure(path, vdd, codes):
    """Count pulses and CK high times over the walk in one record."""
    steps = len(codes) - 1
    time_axis, columns = lanemeasure.read_wave(path)
    missing = [name for name in PROBES if name not in columns]
    if missing:
        raise walkmeasure.WalkError(f"{path} lacks {', '.join(missing)}")
    level = vdd / 2
    first, last = SETTLE, SETTLE + steps * WORD + TAIL

    # count the tap's pulses at the middle of its own swing, which is narrower than the supply
    before = (time_axis >= first - WORD) & (time_axis < first)
    if not numpy.any(before):
        raise walkmeasure.WalkError(f"{path} ends before the walk")
    tap_low, tap_high = float(columns[TAP][before].min()), float(columns[TAP][before].max())
    tap_level = (tap_low + tap_high) / 2
    source = walkmeasure.rising_edges(time_axis, columns[TAP], tap_level)
    lost_in, added_in = walkmeasure.count_pulses(source, PERIOD, 1, first, last)
    if lost_in or added_in:
        raise walkmeasure.WalkError("the lane clock tap itself lost or gained a pulse")
    _, tap_highs = walkmeasure.high_times(time_axis, columns[TAP], tap_level, first - WORD, first)
    result = {"input_rises": walkmeasure.edge_count(source, first, last), "lost": 0, "added": 0,
              "tap_high": float(numpy.mean(tap_highs)), "tap_swing": tap_high - tap_low}
    for name, ratio in COUNTED.items():
        edges = walkmeasure.rising_edges(time_axis, columns[name], level)
        lost, added = walkmeasure.count_pulses(edges, PERIOD, ratio, first, last)
        result[name] = (walkmeasure.edge_count(edges, first, last), lost, added)
        result["lost"] += lost
        result["added"] += added

    edges = walkmeasure.rising_edges(time_axis, columns[LINE_OUTPUT], level)
    lost, added = walkmeasure.count_pulses(edges, PERIOD, 1, first, last)
    result[LINE_OUTPUT] = (walkmeasure.edge_count(edges, first, last), lost, added)

    # CK high time before the walk, during it and over the word after each carry
    _, before_highs = walkmeasure.high_times(time_axis, columns[CK], level, first - WORD, first)
    starts, highs = walkmeasure.high_times(time_axis, columns[CK], level, first, last)
    result["high_before"] = float(numpy.mean(before_highs))
    result["high_change"] = walkmeasure.largest_high_change(highs)
    result["high_min"] = float(highs.min())
    result["high_max"] = float(highs.max())
    result["carries"] = []
    for step in walkmeasure.carry_steps(codes):
        shortest, longest = walkmeasure.high_range(starts, highs, step_time(step), step_time(step) + WORD)
        result["carries"].append((codes[step - 1], codes[step], shortest, longest))
    return result


def arguments():
    parser = argparse.ArgumentParser(description="coulane deskew code walk")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "walk" / "run")))
    parser.add_argument("--pad-high", type=float, default=PERIOD / 2 * 1e12,
                        help="high time of the clock at the pad in ps, to give the lane clock tap another duty")
    parser.add_argument("--walks", default=CARRY_WALKS,
                        help=f"comma-separated LOW:HIGH walks, each up and back in its own run ({WHOLE_WALK} walks"
                        " the whole range)")
    return parser.parse_args()


def main():
    args = arguments()
    folder = pathlib.Path(args.dir)
    vdd = corner_value(args.corner, "vdd")
    window = KEPT_WINDOW.get(os.environ.get("SIGNOFF_PROCESS", args.corner))
    totals = {"lost": 0, "added": 0, "steps": 0, "span": 0.0, "change": 0.0, "low": 1.0, "high": 0.0,
              "carry_low": 1.0, "carry_high": 0.0}
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        start = settle(args.corner, folder / "settle")
        for walk in args.walks.split(","):
            low, high = (int(value) for value in walk.split(":"))
            codes = walkmeasure.walk_codes(low, high)
            steps = len(codes) - 1
            stop = SETTLE + steps * WORD + TAIL
            run_folder = folder / f"walk_{low}_{high}"
            print(f"deskew_walk: {args.corner}, codes {low} to {high} and back, {steps} steps,"
                  f" {stop * 1e9:.1f} ns, in {run_folder}", flush=True)
            text = deck(f"{low} to {high}", args.corner, codes, stop, start, args.pad_high * 1e-12)
            log = sim.run(text, run_folder, "walk", args.corner, timeout=6 * 3600)
            if "walk_run_complete" not in log:
                raise RuntimeError(f"run ended early, see {run_folder}/walk.log")
            result = measure(run_folder / "walk.txt", vdd, codes)
            print(f"deskew_walk: {result['input_rises']} tap rises; tap high {result['tap_high'] * 1e12:.2f} ps,"
                  f" swing {result['tap_swing']:.3f} V; CK high {result['high_before'] * 1e12:.2f} ps before the"
                  " walk", flush=True)
            for name in [LINE_OUTPUT, *COUNTED]:
                count, lost, added = result[name]
                print(f"deskew_walk: {name}: {count} rises, {lost} lost, {added} added", flush=True)
            for before, after, shortest, longest in result["carries"]:
                print(f"deskew_walk: carry {before} to {after}: CK high {shortest * 1e12:.2f} to"
                      f" {longest * 1e12:.2f} ps", flush=True)
                totals["carry_low"] = min(totals["carry_low"], shortest)
                totals["carry_high"] = max(totals["carry_high"], longest)
            totals["lost"] += result["lost"]
            totals["added"] += result["added"]
            totals["steps"] += steps
            totals["span"] += stop
            totals["change"] = max(totals["change"], result["high_change"])
            totals["low"] = min(totals["low"], result["high_min"])
            totals["high"] = max(totals["high"], result["high_max"])
        if totals["carry_high"] == 0.0:
            raise walkmeasure.WalkError("the walks crossed no carry")
        margin = None
        if window:
            margin = walkmeasure.window_margin(totals["carry_low"], totals["carry_high"], window)
    except (RuntimeError, OSError, ValueError, lanemeasure.MeasureError, walkmeasure.WalkError,
            duty.BenchError, duty.dutymeasure.DutyError) as error:
        sys.exit(f"deskew_walk: {error}")

    cpu_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_end.ru_utime + cpu_end.ru_stime) - (cpu_start.ru_utime + cpu_start.ru_stime)
    print(f"pulses_lost = {totals['lost']}")
    print(f"pulses_added = {totals['added']}")
    print(f"steps_walked = {totals['steps']}")
    print(f"ck_high_step_change_ps = {totals['change'] * 1e12:.3f}")
    print(f"ck_high_min_ps = {totals['low'] * 1e12:.3f}")
    print(f"ck_high_max_ps = {totals['high'] * 1e12:.3f}")
    print(f"ck_high_carry_min_ps = {totals['carry_low'] * 1e12:.3f}")
    print(f"ck_high_carry_max_ps = {totals['carry_high'] * 1e12:.3f}")
    if margin is not None:
        print(f"ck_high_window_margin_ps = {margin * 1e12:.3f}")
    print(f"span_ns = {totals['span'] * 1e9:.1f}")
    print(f"cpu_s = {cpu:.0f}")
    if totals["lost"] or totals["added"]:
        sys.exit(1)
    if margin is not None and margin < WINDOW_MARGIN:
        sys.exit(f"deskew_walk: CK high at a carry comes within {margin * 1e12:.2f} ps of the lane divider's"
                 f" kept window, less than {WINDOW_MARGIN * 1e12:.0f} ps")


if __name__ == "__main__":
    main()
