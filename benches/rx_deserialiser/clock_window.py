#!/usr/bin/env python3
"""Lane divider clock window"""
import argparse
import concurrent.futures
import os
import pathlib
import resource
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "deskew_walk"))
sys.path.insert(0, str(ROOT / "benches" / "rx_deserialiser"))
import check_bytes  # noqa: E402
import lanemeasure  # noqa: E402
import sim  # noqa: E402
import stimulus  # noqa: E402
import walkmeasure  # noqa: E402

PERIOD = 125e-12
EDGE = 15e-12
RESET_END = 300e-12
COUNT_FROM = 1e-9
STOP = 4e-9
LEVEL_PROBES = ["v(lane_clock)", "v(clock_2g)"]
DATA_PROBES = [f"v(data{bit})" for bit in range(8)]
DRIVER_DELAY = 10e-12

# Source low times of the inverting clock driver, so CK at the divider pin is high for roughly these times
# less the driver's skew. The second set moves each period by the given amount, one cycle short and the next long,
# as the aggressors beside the clock trace moved CK's period at ss in the lane bench.
SOURCE_HIGHS = [30, 35, 40, 45, 50, 55, 60, 62.5, 65, 70, 75, 80, 85, 90, 95]
SWING_HIGHS = [55, 62.5, 75]
PERIOD_SWING = 5e-12


class WindowError(Exception):
    pass


def source_falls(swing, stop):
    """Falling edges of the inverted clock source, periods alternately short and long."""
    falls, start, cycle = [], 20e-12, 0
    while start < stop:
        falls.append(start)
        start += PERIOD - swing if cycle % 2 == 0 else PERIOD + swing
        cycle += 1
    return falls


def clock_pwl(source_high, swing, stop):
    """Inverted clock source: low for source_high in every period, periods alternately short and long."""
    points = ["0 {vdd}"]
    for start in source_falls(swing, stop):
        points += [f"{start:.4e} {{vdd}}", f"{start + EDGE:.4e} 0",
                   f"{start + source_high:.4e} 0", f"{start + source_high + EDGE:.4e} {{vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def data_pwl(values, decisions):
    """Slicer output changing to values[k] the slicer's clock to q after decisions[k]."""
    points, level = ["0 0"], 0
    for value, decision in zip(values, decisions):
        if value == level:
            continue
        middle = decision + stimulus.CLOCK_TO_Q
        points += [f"{middle - EDGE / 2:.4e} {{{level}*vdd}}", f"{middle + EDGE / 2:.4e} {{{value}*vdd}}"]
        level = value
    return "pwl(" + " ".join(points) + ")"


def slicer_sources(source_high, swing):
    """Even bits decided at each CK rise and odd bits at each CK fall, as the slicers give them."""
    falls = source_falls(swing, STOP)
    serial = stimulus.prbs7(2 * len(falls))
    rises = [fall + EDGE / 2 + DRIVER_DELAY for fall in falls]
    return (data_pwl(serial[0::2], rises),
            data_pwl(serial[1::2], [rise + source_high for rise in rises]))


def deck(source_high, swing):
    """Deserialiser deck with the lane clock from an inverter and PRBS7 slicer outputs timed from its edges."""
    even, odd = slicer_sources(source_high, swing)
    lines = [f"lane divider clock window, source high {source_high * 1e12:.1f} ps, period swing {swing * 1e12:.1f} ps",
             f".include {ROOT / 'spice' / 'rx_deserialiser.spice'}",
             "Vsupply vdd 0 {vdd}",
             "Vdut vdd_dut 0 {vdd}",
             f"Vclock clock_source 0 {clock_pwl(source_high, swing, STOP)}",
             "Ndrivep lane_clock clock_source vdd vdd pmos_lvt l=21n nfin=4",
             "Ndriven lane_clock clock_source 0 0 nmos_lvt l=21n nfin=4",
             f"Veven even_source 0 {even}",
             "Reven even_source even {500*res_scale}",
             f"Vodd odd_source 0 {odd}",
             "Rodd odd_source odd {500*res_scale}",
             f"Vreset reset_source 0 pwl(0 {{vdd}} {RESET_END:.4e} {{vdd}} {RESET_END + EDGE:.4e} 0)",
             "Rreset reset_source reset {500*res_scale}",
             "Rslip 0 slip {500*res_scale}",
             "Xdut even odd lane_clock slip reset data0 data1 data2 data3 data4 data5 data6 data7 clock_2g vdd_dut 0"
             " rx_deserialiser"]
    lines += [f"Cdata{bit} data{bit} 0 {{1f*cap_scale}}" for bit in range(8)]
    lines += ["Cclock clock_2g 0 {5f*cap_scale}",

              # start from zero charge, because the operating point fails at some corners
              ".option rshunt=1e12",
              f".tran 1p {STOP:.4e} 0 1p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "save " + " ".join(LEVEL_PROBES + DATA_PROBES), "run",
              "wrdata window.txt " + " ".join(LEVEL_PROBES + DATA_PROBES),
              "echo window_run_complete", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(path, vdd):
    """Mean CK high time and the divider's lost and added input pulses over the counted span."""
    time_axis, columns = lanemeasure.read_wave(path)
    missing = [name for name in LEVEL_PROBES if name not in columns]
    if missing:
        raise WindowError(f"{path} lacks {', '.join(missing)}")
    level = vdd / 2
    _, highs = walkmeasure.high_times(time_axis, columns["v(lane_clock)"], level, COUNT_FROM, STOP)

    # A divider that stopped loses every input pulse of the span
    edges = walkmeasure.rising_edges(time_axis, columns["v(clock_2g)"], level)
    if numpy.count_nonzero((edges >= COUNT_FROM) & (edges <= STOP)) < 2:
        clock = walkmeasure.rising_edges(time_axis, columns["v(lane_clock)"], level)
        lost, added = walkmeasure.edge_count(clock, COUNT_FROM, STOP), 0
    else:
        lost, added = walkmeasure.count_pulses(edges, PERIOD, 4, COUNT_FROM, STOP)
    return {"high_min": float(highs.min()), "high_max": float(highs.max()), "lost": lost, "added": added}


def byte_errors(path, vdd, serial):
    """Wrong bits in the bytes taken at clock_2g's rising edges over the counted span, at their best offset."""
    time_axis, columns = lanemeasure.read_wave(path)
    missing = [name for name in LEVEL_PROBES + DATA_PROBES if name not in columns]
    if missing:
        raise WindowError(f"{path} lacks {', '.join(missing)}")
    level = vdd / 2
    edges = walkmeasure.rising_edges(time_axis, columns["v(clock_2g)"], level)
    edges = edges[(edges >= COUNT_FROM) & (edges <= time_axis[-1] - 0.3e-9)]

    # A divider that stopped loses every bit of the span
    if len(edges) < 2:
        return 8 * int((time_axis[-1] - 0.3e-9 - COUNT_FROM) / (4 * PERIOD))
    taken = [[int(numpy.interp(edge, time_axis, columns[name]) > level) for name in DATA_PROBES] for edge in edges]
    return check_bytes.alignment(taken, serial)[1]


def window(cases):
    """CK high range of the cases kept around the nominal one, from the last failure below to the first above.

    cases: (mean CK high, pulses lost or added and bits wrong) for each case.
    Returns (lowest kept, highest kept, failed count).
    """
    if not cases:
        raise WindowError("no cases")
    ordered = sorted(cases)
    nominal = min(range(len(ordered)), key=lambda index: abs(ordered[index][0] - PERIOD / 2))
    if ordered[nominal][1]:
        raise WindowError(f"the case nearest half the period ({ordered[nominal][0] * 1e12:.1f} ps) fails")
    low = high = nominal
    while low > 0 and not ordered[low - 1][1]:
        low -= 1
    while high < len(ordered) - 1 and not ordered[high + 1][1]:
        high += 1
    return ordered[low][0], ordered[high][0], sum(1 for _, bad in ordered if bad)


def run_case(corner, folder, source_high, swing, vdd):
    log = sim.run(deck(source_high, swing), folder, "window", corner)
    if "window_run_complete" not in log:
        raise WindowError(f"run ended early, see {folder}/window.log")
    result = measure(folder / "window.txt", vdd)
    serial = stimulus.prbs7(2 * len(source_falls(swing, STOP)))
    result["wrong_bits"] = byte_errors(folder / "window.txt", vdd, serial)
    return result


def arguments():
    parser = argparse.ArgumentParser(description="coulane lane divider clock window")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "clock_window" / "run")))
    parser.add_argument("--jobs", type=int, default=1)
    return parser.parse_args()


def main():
    args = arguments()
    folder = pathlib.Path(args.dir)
    vdd = float(os.environ.get("SIGNOFF_VDD", sim.corner_values(args.corner)["vdd"]))
    todo = [(high * 1e-12, 0.0) for high in SOURCE_HIGHS] + [(high * 1e-12, PERIOD_SWING) for high in SWING_HIGHS]
    print(f"clock_window: {len(todo)} cases at {args.corner}, {args.jobs} at a time, in {folder}", flush=True)
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run_case, args.corner, folder / f"h{high * 1e12:.1f}_s{swing * 1e12:.0f}",
                                   high, swing, vdd) for high, swing in todo]
            results = [future.result() for future in futures]
    except (RuntimeError, OSError, ValueError, lanemeasure.MeasureError, walkmeasure.WalkError, WindowError) as error:
        sys.exit(f"clock_window: {error}")

    steady, swinging, wrong_bits = [], 0, 0
    for (high, swing), result in zip(todo, results):
        bad = result["lost"] + result["added"] + result["wrong_bits"]
        wrong_bits += result["wrong_bits"] if swing else 0
        print(f"clock_window: source high {high * 1e12:.1f} ps, period swing {swing * 1e12:.0f} ps: CK high"
              f" {result['high_min'] * 1e12:.1f} to {result['high_max'] * 1e12:.1f} ps, {result['lost']} lost,"
              f" {result['added']} added, {result['wrong_bits']} wrong bits", flush=True)
        if swing:
            swinging += result["lost"] + result["added"]
        else:
            steady.append(((result["high_min"] + result["high_max"]) / 2, bad))
    try:
        low, high, failed = window(steady)
    except WindowError as error:
        sys.exit(f"clock_window: {error}")
    cpu_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_end.ru_utime + cpu_end.ru_stime) - (cpu_start.ru_utime + cpu_start.ru_stime)
    print(f"ck_high_min_kept_ps = {low * 1e12:.1f}")
    print(f"ck_high_max_kept_ps = {high * 1e12:.1f}")
    print(f"steady_cases_failed = {failed}")
    print(f"swing_pulses_lost_or_added = {swinging}")
    print(f"swing_wrong_bits = {wrong_bits}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
