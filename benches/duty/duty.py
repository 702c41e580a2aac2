#!/usr/bin/env python3
"""RX clock duty loop bench"""
import argparse
import collections
import concurrent.futures
import os
import resource
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "duty"))
import dutymeasure  # noqa: E402
import lanemeasure  # noqa: E402
import sim  # noqa: E402

PERIOD = 125e-12
TARGET = PERIOD / 2
CODES = [0, 32, 64, 96, 127]
IDLE_CODE = 64
REFERENCE_CODE = 37
RESET_END = 1.0e-9
LEVELS = ["rx_deserialiser", "rx_clock", "rx_data_lane"]

# High level at the RX clock pad, as the lane bench's clock channel delivers it from the TX clock lane
PAD_HIGH = {"tt": 0.284, "ss": 0.261, "ff": 0.301}

# Pad edges of 25 ps from 10 to 90 %, so 31 ps for the whole ramp
PAD_EDGE = 31e-12
SOURCE_OHM = 50.0

# The idle run starts from zero charge, so its settling includes the clock receiver's own start. It gives
# code 64 from its cycles after wake, and each other code starts from its settled nodes and settles again.
SETTLE_STOP = 12e-9
IDLE_STOP = 12e-9
WAKE_SPAN = 1.25e-9
CODE_STOP = 9e-9
WINDOW_CYCLES = 12
WAKE_CYCLES = 8
SETTLE_TOLERANCE = 1e-12
CODE_TOLERANCE = 0.5e-12

# The bench deck holds the data pad high and takes steps of up to 4 ps. Against PRBS7 data and 2 ps steps
# this moved the settled CK high time by 0.1 ps at ss (check_deck.py), for about 60 % of the CPU time.
BENCH_DATA = False
BENCH_STEP = 4e-12

# Slow nodes of the loop, named inside rx_data_lane
SLOW_NODES = ["xduty.ck_average", "xduty.ckb_average", "xduty.control", "xduty.first_stage", "xduty.miller"]
RECEIVER_BIAS = "xrx_clock.xreceiver.bias"
# The receiver's coupling capacitor holds the pad's mean, so a code run starts the pad there too. Otherwise
# the receiver misses clock edges for about 2 ns and the loop is thrown off before the run can settle.
PAD = "clock_pad"

Settled = collections.namedtuple("Settled", "nodes ck_high_ps settle_ns")


class BenchError(Exception):
    pass


def say(text):
    """Print one progress line whole, so the worker threads' lines do not interleave."""
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


# deck

def corner_value(corner, key):
    """A corner parameter as signoff gives it, or the locked corner's."""
    if f"SIGNOFF_{key.upper()}" in os.environ:
        return float(os.environ[f"SIGNOFF_{key.upper()}"])
    values = sim.corner_values(corner)
    return float(values[key] if key in values else values["params"][key])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v:.5g}" for t, v in points) + ")"


def deck(name, corner, code, enable_rise, stop, start=None, data=BENCH_DATA, max_step=BENCH_STEP):
    """Settle deck: the RX clock path and one data lane, clock at the pad, enable rising at enable_rise."""
    process = os.environ.get("SIGNOFF_PROCESS", corner)
    if process not in PAD_HIGH:
        raise BenchError(f"no pad level for process {process}")
    vdd = corner_value(corner, "vdd")
    res_scale = corner_value(corner, "res_scale")
    lines = [f"duty loop {name}"]
    lines += [f".include {ROOT / 'spice' / level}.spice" for level in LEVELS]

    # supplies
    lines.append("Vrx_data vdd_rx_data 0 {vdd}")
    lines.append("Vrx_clock vdd_rx_clock 0 {vdd}")

    # received clock: pulse behind 50 ohm into the termination and a 150 fF pad
    termination = 50.0 * res_scale
    source_high = PAD_HIGH[process] * (SOURCE_OHM + termination) / termination
    width = TARGET - PAD_EDGE
    lines.append(f"Vclock clock_source 0 pulse(0 {source_high:.4f} 20p {PAD_EDGE:.3e} {PAD_EDGE:.3e}"
                 f" {width:.4e} {PERIOD:.4e})")
    lines.append(f"Rclock clock_source clock_pad {{{SOURCE_OHM:g}*res_scale}}")
    lines.append("Cclock_pad clock_pad 0 {150f*cap_scale}")

    # data pad: PRBS7 at 16 Gb/s at the same level, or held high, behind 50 ohm
    if data:
        bits = lanemeasure.prbs(7, int(stop / TARGET) + 2, seed=1)
        points = [(0.0, 0.0)]
        for k in range(1, len(bits)):
            if bits[k] != bits[k - 1]:
                edge_start = 40e-12 + k * TARGET
                points += [(edge_start, source_high * bits[k - 1]),
                           (edge_start + PAD_EDGE, source_high * bits[k])]
        lines.append(f"Vdata data_source 0 {pwl(points)}")
    else:
        lines.append(f"Vdata data_source 0 {source_high:.4f}")
    lines.append(f"Rdata data_source data_pad {{{SOURCE_OHM:g}*res_scale}}")
    lines.append("Cdata_pad data_pad 0 {150f*cap_scale}")

    # reset for the dividers and the deserialiser, slicer enable, both behind 1 kohm
    lines.append(f"Vreset reset_source 0 pwl(0 {vdd} {RESET_END:.4e} {vdd} {RESET_END + 20e-12:.4e} 0)")
    lines.append("Rreset reset_source reset {1k*res_scale}")
    if enable_rise <= 0:
        lines.append(f"Venable enable_source 0 {vdd}")
    else:
        lines.append(f"Venable enable_source 0 pwl(0 0 {enable_rise:.5e} 0 {enable_rise + 20e-12:.5e} {vdd})")
    lines.append("Renable enable_source slicer_enable {1k*res_scale}")

    # RX clock path and data lane
    codes = []
    for value in [REFERENCE_CODE, REFERENCE_CODE, code]:
        codes += [("vdd_rx_data" if (value >> bit) & 1 else "0") for bit in range(7)]
    lines.append("Xrx_clock clock_pad reset lane_clock rx_word_clock rx_clock_2g_common vdd_rx_clock 0 rx_clock")
    lines.append("Xrx_data data_pad lane_clock")
    lines.append("+ " + " ".join(codes))
    lines.append("+ 0 reset slicer_enable rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7")
    lines.append("+ rx_clock_2g vdd_rx_data 0 rx_data_lane")

    # Start from zero charge with the references preset, as the lane bench does, or from a settled state.
    step = 0.0035 * vdd / 0.7
    lines.append(f".ic v(xrx_data.reference_even)={REFERENCE_CODE * step:.5f}"
                 f" v(xrx_data.reference_odd)={REFERENCE_CODE * step:.5f}")
    # Give the supplies their value too, or a capacitor to vdd starts with the wrong charge under uic.
    if start:
        lines.append(f".ic v(vdd_rx_data)={vdd:.4f} v(vdd_rx_clock)={vdd:.4f}")
    for node, value in (start or {}).items():
        lines.append(f".ic v({node})={value:.5f}")
    lines.append(f".tran 1p {stop:.4e} 0 {max_step:.3e} uic")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("set numdgt=12")
    probes = ["v(xrx_data.ck)", "v(xrx_data.ckb)"] + [f"v(xrx_data.{node})" for node in SLOW_NODES]
    probes += ["v(slicer_enable)", f"v({RECEIVER_BIAS})", f"v({PAD})"]
    lines.append("save " + " ".join(probes))
    lines.append("run")
    lines.append("wrdata duty.txt " + " ".join(probes))
    lines.append("echo duty_run_complete")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def simulate(name, corner, folder, code, enable_rise, stop, start=None, data=BENCH_DATA, max_step=BENCH_STEP):
    """Run one deck; return the record and the CK cycles in it."""
    folder = pathlib.Path(folder)
    origin = "a settled state" if start else "zero charge"
    say(f"duty: {name} at {corner}, deskew code {code}, {stop * 1e9:.2f} ns from {origin}, in {folder}")
    log = sim.run(deck(name, corner, code, enable_rise, stop, start, data, max_step), folder, "duty", corner,
                  timeout=3600)
    if "duty_run_complete" not in log:
        raise BenchError(f"{name} ended early, see {folder}/duty.log")
    time_axis, columns = lanemeasure.read_wave(folder / "duty.txt")
    vdd = corner_value(corner, "vdd")
    cycles = dutymeasure.high_times(time_axis, dutymeasure.column(columns, "v(xrx_data.ck)"), vdd / 2)
    return time_axis, columns, cycles


def node_means(time_axis, columns, nodes, first, last):
    """Mean of each node over a span, named as the deck's .ic lines want them."""
    span = (time_axis >= first) & (time_axis <= last)
    return {node: float(numpy.mean(dutymeasure.column(columns, f"v({node})")[span])) for node in nodes}


# runs

def settled_state(corner, folder, code):
    """Settle the loop from zero charge at this corner and code; return its slow nodes and CK high time.

    The nodes are named inside rx_data_lane and hold their mean over the last window of the run. A deck
    that starts from them with uic must also set its RX data supply node to vdd in .ic, because the loop's
    integrator has a capacitor to vdd.
    """
    time_axis, columns, cycles = simulate(f"settle_{code}", corner, folder, code, 0.0, SETTLE_STOP)
    high, _ = dutymeasure.settled_high(cycles, WINDOW_CYCLES)
    settle = dutymeasure.settle_time(cycles, high, SETTLE_TOLERANCE, WINDOW_CYCLES)
    first = cycles.rises[-WINDOW_CYCLES]
    nodes = node_means(time_axis, columns, [f"xrx_data.{node}" for node in SLOW_NODES], first, time_axis[-1])
    nodes = {name.removeprefix("xrx_data."): value for name, value in nodes.items()}
    return Settled(nodes, high * 1e12, settle * 1e9)


def idle_and_wake(corner, folder):
    """Hold the slicer enable low past the loop's settling, then raise it.

    Returns CK high time over the last window of idle, the high time farthest from half the period and the
    mean high time over the first cycles after the enable rises, the settling time from zero charge, and the
    settled nodes.
    """
    time_axis, columns, cycles = simulate("idle", corner, folder, IDLE_CODE, IDLE_STOP, IDLE_STOP + WAKE_SPAN)
    idle = dutymeasure.before(cycles, IDLE_STOP)
    before, _ = dutymeasure.settled_high(idle, WINDOW_CYCLES)
    settle = dutymeasure.settle_time(idle, before, SETTLE_TOLERANCE, WINDOW_CYCLES)
    after = dutymeasure.first_after(cycles, IDLE_STOP, WAKE_CYCLES)
    _, worst_after = dutymeasure.worst_error(after.highs, TARGET)
    nodes = [f"xrx_data.{node}" for node in SLOW_NODES] + [RECEIVER_BIAS, PAD]
    state = node_means(time_axis, columns, nodes, idle.rises[-WINDOW_CYCLES], IDLE_STOP)
    return before, worst_after, float(numpy.mean(after.highs)), settle, state


def code_run(corner, folder, code, start):
    """From a settled state, settle again at one code with the slicers enabled.

    Returns CK high time over the last window, its drift from the window before, and the time the high
    time takes to stay within the code tolerance of its last window.
    """
    _, _, cycles = simulate(f"code_{code}", corner, folder, code, 0.0, CODE_STOP, start)
    high, drift = dutymeasure.settled_high(cycles, WINDOW_CYCLES)

    # Give no settling time for a run that ends still moving; the drift check then fails the bench.
    try:
        settle = dutymeasure.settle_time(cycles, high, CODE_TOLERANCE, WINDOW_CYCLES)
    except dutymeasure.DutyError:
        settle = float("nan")
    return high, drift, settle


def arguments():
    parser = argparse.ArgumentParser(description="coulane RX clock duty loop bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "duty" / "bench")))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--codes", default=",".join(str(code) for code in CODES))
    return parser.parse_args()


def main():
    args = arguments()
    folder = pathlib.Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    codes = [int(code) for code in args.codes.split(",")]
    print(f"duty: {IDLE_STOP * 1e9:.0f} ns of idle from zero charge at code {IDLE_CODE}, then"
          f" {WAKE_SPAN * 1e9:.2f} ns after wake; {CODE_STOP * 1e9:.0f} ns at each other code from the idle"
          " state", flush=True)
    try:
        before, after, awake, settle, state = idle_and_wake(args.corner, folder / "idle")
        print(f"duty: idle: CK high {before * 1e12:.2f} ps, settled after {settle * 1e9:.2f} ns;"
              f" after wake {after * 1e12:.2f} ps at worst, {awake * 1e12:.2f} ps on average", flush=True)
        highs = {IDLE_CODE: awake} if IDLE_CODE in codes else {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {code: pool.submit(code_run, args.corner, folder / f"code{code}", code, state)
                       for code in codes if code != IDLE_CODE}
            drifts = {}
            settles = {}
            failed = {}
            for code, future in futures.items():
                # Record a code whose run fails and carry on, so the other codes still report.
                try:
                    highs[code], drifts[code], settles[code] = future.result()
                except (BenchError, RuntimeError, dutymeasure.DutyError, lanemeasure.MeasureError) as error:
                    failed[code] = str(error)
                    say(f"duty: code {code} failed: {error}")
                    continue
                say(f"duty: code {code}: CK high {highs[code] * 1e12:.2f} ps, drifting"
                    f" {drifts[code] * 1e12:.2f} ps over the last window, within"
                    f" {CODE_TOLERANCE * 1e12:.1f} ps after {settles[code] * 1e9:.2f} ns")
    except (BenchError, RuntimeError, dutymeasure.DutyError, lanemeasure.MeasureError) as error:
        for future in futures.values() if "futures" in locals() else []:
            future.cancel()
        sys.exit(f"duty: {error}")

    error, _ = dutymeasure.worst_error(list(highs.values()), TARGET)
    for code in codes:
        if code in highs:
            print(f"ck_high_code{code}_ps = {highs[code] * 1e12:.3f}")
    if not failed:
        print(f"ck_high_error_ps = {error * 1e12:.3f}")
    print(f"ck_high_min_ps = {min(highs.values()) * 1e12:.3f}")
    print(f"ck_high_max_ps = {max(highs.values()) * 1e12:.3f}")
    print(f"ck_high_before_idle_ps = {before * 1e12:.3f}")
    print(f"ck_high_after_idle_ps = {after * 1e12:.3f}")
    print(f"settle_ns = {settle * 1e9:.2f}")
    if settles and all(numpy.isfinite(list(settles.values()))):
        print(f"code_settle_ns = {max(settles.values()) * 1e9:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"duty_bench_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")

    if failed:
        sys.exit(f"duty: no figure for codes {sorted(failed)}, so no worst error")

    # A code whose high time still moves has not settled, so its figure stands for nothing.
    moving = [code for code, drift in drifts.items() if abs(drift) > SETTLE_TOLERANCE / 4]
    if moving:
        sys.exit(f"duty: CK high time still drifts at the end of the run at codes {moving}")


if __name__ == "__main__":
    main()
