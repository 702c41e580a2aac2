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
import lanemeasure  # noqa: E402
import sim  # noqa: E402
import walkmeasure  # noqa: E402

PERIOD = 125e-12
WORD = 1e-9
CODE_DELAY = 300e-12
CODE_EDGE = 15e-12
CLOCK_EDGE = 15e-12
RESET_END = 1e-9
REFERENCE_CODE = 37
LEVELS = ["rx_deserialiser", "rx_data_lane"]

# The duty loop's slow nodes start near their settled values, so the settle before the walk can be short.
SLOW_START = {"xlane.xduty.ck_average": 0.49, "xlane.xduty.ckb_average": 0.49, "xlane.xduty.control": 0.50}
SETTLE = 8e-9

# A whole walk costs 65 to 82 CPU minutes a corner, so the default walks cross the three upper carries.
CARRY_WALKS = "30:33,62:65,94:97"
WHOLE_WALK = "0:127"
TAIL = 1.5e-9

# Nodes counted, with their rising edges expected every this many input periods
COUNTED = {"v(xlane.ck)": 1, "v(xlane.ckb)": 1, "v(clock_2g)": 4}
PROBES = ["v(clock_in)", "v(xlane.deskewed)", "v(xlane.ck)", "v(xlane.ckb)", "v(clock_2g)", "v(xlane.xduty.control)"]

# The deskew line's own output is counted apart, to locate a loss, and not added to the totals.
LINE_OUTPUT = "v(xlane.deskewed)"


def corner_value(corner, key):
    """A corner parameter as signoff gives it, or the locked corner's."""
    if f"SIGNOFF_{key.upper()}" in os.environ:
        return float(os.environ[f"SIGNOFF_{key.upper()}"])
    values = sim.corner_values(corner)
    return float(values[key] if key in values else values["params"][key])


def code_source(bit, codes, vdd):
    """PWL for one code pin: a register output changing CODE_DELAY after each word-clock edge."""
    level = [vdd * ((code >> bit) & 1) for code in codes]
    points = [(0.0, level[0])]
    for step in range(1, len(codes)):
        if level[step] != level[step - 1]:
            start = SETTLE + (step - 1) * WORD + CODE_DELAY
            points += [(start, level[step - 1]), (start + CODE_EDGE, level[step])]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def deck(name, corner, codes, stop):
    vdd = corner_value(corner, "vdd")
    lines = [f"deskew code walk {name}"]
    lines += [f".include {ROOT / 'spice' / level}.spice" for level in LEVELS]
    lines.append("Vsup vdd 0 {vdd}")

    # drive the 8 GHz clock through a receiver-like output inverter
    lines.append(f"Vclock clock_source 0 pulse(0 {{vdd}} 20p {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e}"
                 f" {PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:.4e})")
    lines.append("Rclock clock_source clock_drive {100*res_scale}")
    lines.append("Ndrivep clock_in clock_drive vdd vdd pmos_lvt l=21n nfin=8")
    lines.append("Ndriven clock_in clock_drive 0 0 nmos_lvt l=21n nfin=8")

    # walk the deskew code pins from register-like sources
    for bit in range(7):
        lines.append(f"Vcode{bit} code{bit}_source 0 {code_source(bit, codes, vdd)}")
        lines.append(f"Rcode{bit} code{bit}_source code{bit} {{1k*res_scale}}")

    # hold the data pad low behind 50 ohm so both slicers resolve every cycle
    lines.append("Vdata data_source 0 0")
    lines.append("Rdata data_source data_pad {50*res_scale}")
    lines.append("Cdata_pad data_pad 0 {150f*cap_scale}")

    # reset the deserialiser for the first nanosecond, slicers enabled
    lines.append(f"Vreset reset_source 0 pwl(0 {vdd} {RESET_END:.4e} {vdd} {RESET_END + 20e-12:.4e} 0)")
    lines.append("Rreset reset_source reset 1k")
    lines.append("Venable enable_source 0 {vdd}")
    lines.append("Renable enable_source slicer_enable 1k")

    # RX data lane, references at a fixed code
    references = [("vdd" if (REFERENCE_CODE >> bit) & 1 else "0") for bit in range(7)] * 2
    lines.append("Xlane data_pad clock_in")
    lines.append("+ " + " ".join(references))
    lines.append("+ " + " ".join(f"code{bit}" for bit in range(7)))
    lines.append("+ 0 reset slicer_enable data0 data1 data2 data3 data4 data5 data6 data7 clock_2g vdd 0 rx_data_lane")

    # start the slow loop nodes and the references near their settled values
    step = 0.0035 * vdd / 0.7
    lines.append(f".ic v(vdd)={vdd:.4f} v(xlane.reference_even)={REFERENCE_CODE * step:.5f}"
                 f" v(xlane.reference_odd)={REFERENCE_CODE * step:.5f}")
    for node, share in SLOW_START.items():
        lines.append(f".ic v({node})={share * vdd:.5f}")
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


def measure(path, vdd, steps):
    """Count pulses and CK high times over the walk in one record."""
    time_axis, columns = lanemeasure.read_wave(path)
    missing = [name for name in PROBES if name not in columns]
    if missing:
        raise walkmeasure.WalkError(f"{path} lacks {', '.join(missing)}")
    level = vdd / 2
    first, last = SETTLE, SETTLE + steps * WORD + TAIL
    source = walkmeasure.rising_edges(time_axis, columns["v(clock_in)"], level)
    lost_in, added_in = walkmeasure.count_pulses(source, PERIOD, 1, first, last)
    if lost_in or added_in:
        raise walkmeasure.WalkError("the input clock itself lost or gained a pulse")
    result = {"input_rises": walkmeasure.edge_count(source, first, last), "lost": 0, "added": 0}
    for name, ratio in COUNTED.items():
        edges = walkmeasure.rising_edges(time_axis, columns[name], level)
        lost, added = walkmeasure.count_pulses(edges, PERIOD, ratio, first, last)
        result[name] = (walkmeasure.edge_count(edges, first, last), lost, added)
        result["lost"] += lost
        result["added"] += added

    edges = walkmeasure.rising_edges(time_axis, columns[LINE_OUTPUT], level)
    lost, added = walkmeasure.count_pulses(edges, PERIOD, 1, first, last)
    result[LINE_OUTPUT] = (walkmeasure.edge_count(edges, first, last), lost, added)

    # CK high time before the walk and during it
    _, before = walkmeasure.high_times(time_axis, columns["v(xlane.ck)"], level, first - WORD, first)
    _, highs = walkmeasure.high_times(time_axis, columns["v(xlane.ck)"], level, first, last)
    result["high_before"] = float(numpy.mean(before))
    result["high_change"] = walkmeasure.largest_high_change(highs)
    result["high_min"] = float(highs.min())
    result["high_max"] = float(highs.max())
    return result


def arguments():
    parser = argparse.ArgumentParser(description="coulane deskew code walk")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "walk" / "run")))
    parser.add_argument("--walks", default=CARRY_WALKS,
                        help=f"comma-separated LOW:HIGH walks, each up and back in its own run ({WHOLE_WALK} walks"
                        " the whole range)")
    return parser.parse_args()


def main():
    args = arguments()
    folder = pathlib.Path(args.dir)
    vdd = corner_value(args.corner, "vdd")
    totals = {"lost": 0, "added": 0, "steps": 0, "span": 0.0, "change": 0.0, "low": 1.0, "high": 0.0}
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        for walk in args.walks.split(","):
            low, high = (int(value) for value in walk.split(":"))
            codes = walkmeasure.walk_codes(low, high)
            steps = len(codes) - 1
            stop = SETTLE + steps * WORD + TAIL
            run_folder = folder / f"walk_{low}_{high}"
            print(f"deskew_walk: {args.corner}, codes {low} to {high} and back, {steps} steps,"
                  f" {stop * 1e9:.1f} ns, in {run_folder}", flush=True)
            log = sim.run(deck(f"{low} to {high}", args.corner, codes, stop), run_folder, "walk", args.corner,
                          timeout=6 * 3600)
            if "walk_run_complete" not in log:
                raise RuntimeError(f"run ended early, see {run_folder}/walk.log")
            result = measure(run_folder / "walk.txt", vdd, steps)
            print(f"deskew_walk: {result['input_rises']} input rises; CK high {result['high_before'] * 1e12:.2f} ps"
                  " before the walk", flush=True)
            for name in [LINE_OUTPUT, *COUNTED]:
                count, lost, added = result[name]
                print(f"deskew_walk: {name}: {count} rises, {lost} lost, {added} added", flush=True)
            totals["lost"] += result["lost"]
            totals["added"] += result["added"]
            totals["steps"] += steps
            totals["span"] += stop
            totals["change"] = max(totals["change"], result["high_change"])
            totals["low"] = min(totals["low"], result["high_min"])
            totals["high"] = max(totals["high"], result["high_max"])
    except (RuntimeError, OSError, ValueError, lanemeasure.MeasureError, walkmeasure.WalkError) as error:
        sys.exit(f"deskew_walk: {error}")

    cpu_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_end.ru_utime + cpu_end.ru_stime) - (cpu_start.ru_utime + cpu_start.ru_stime)
    print(f"pulses_lost = {totals['lost']}")
    print(f"pulses_added = {totals['added']}")
    print(f"steps_walked = {totals['steps']}")
    print(f"ck_high_step_change_ps = {totals['change'] * 1e12:.3f}")
    print(f"ck_high_min_ps = {totals['low'] * 1e12:.3f}")
    print(f"ck_high_max_ps = {totals['high'] * 1e12:.3f}")
    print(f"span_ns = {totals['span'] * 1e9:.1f}")
    print(f"cpu_s = {cpu:.0f}")
    if totals["lost"] or totals["added"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
