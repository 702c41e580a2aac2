#!/usr/bin/env python3
"""RX clock duty over mismatch seeds"""
import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "duty"))
sys.path.insert(0, str(ROOT / "benches" / "tx_mismatch"))
sys.path.insert(0, str(ROOT / "benches" / "rx_clock_mismatch"))
import clockmismatch  # noqa: E402
import duty  # noqa: E402
import dutymeasure  # noqa: E402
import lanemeasure  # noqa: E402
import sim  # noqa: E402
import tx_mismatch  # noqa: E402

SIGMA = 0.010
SEEDS = list(range(1, 21))
CORNERS = ("tt", "ss", "ff")
CODE = duty.IDLE_CODE
TOPS = [("xrx_clock", "rx_clock"), ("xrx_data", "rx_data_lane")]
LOOP = "xrx_data.Xduty"

# The gain run shifts the CK side of the loop's input pair, every parallel device of it, by this much,
# about 3 ps of CK high time.
GAIN_DEVICES = re.compile(r"Nin1[a-z]?")
GAIN_SHIFT = 0.030

# Sweep of the loop's differential input in the operating-point deck, and the step of the sweep
SWEEP_SPAN = 0.150
SWEEP_STEP = 0.0005

# Transient runs from the nominal settled state take as long as the settling run from zero charge. The
# loop's last few tenths of a picosecond decay with 2 to 3 ns, so a run of 9 ns can still drift 0.25 ps.
RUN_STOP = duty.SETTLE_STOP
DRIFT_LIMIT = duty.SETTLE_TOLERANCE / 4

# The check seed's CK high time must agree with its prediction within this, or the bench fails. The rest
# of the path's draws, the splitter's above all, moved the check seeds by up to 0.4 ps beside the loop.
AGREEMENT = 0.5e-12

START_NODES = [f"xrx_data.{node}" for node in duty.SLOW_NODES] + [duty.RECEIVER_BIAS, duty.PAD]


class BenchError(Exception):
    pass


def say(text):
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


# netlist with mismatch

def library():
    """Leaf cells and the RX levels the duty deck includes, as one text."""
    levels = "".join((ROOT / "spice" / f"{level}.spice").read_text() + "\n" for level in duty.LEVELS)
    return sim.cell_netlists() + levels


def copies(seed, shifted=False):
    """Copies of the RX clock path's subcircuits with one threshold draw a device.

    A seed of None draws nothing, and shifted then gives the loop's CK-side input devices the gain run's
    shift. Returns the copies' text, the cell name of each top instance and the drawn devices.
    """
    cells = tx_mismatch.subcircuits(library())
    text, names, devices = tx_mismatch.mismatch_copies(cells, TOPS, seed, SIGMA)
    if shifted:
        text = set_shift(text, LOOP, GAIN_DEVICES, GAIN_SHIFT)
    return text, names, devices


def set_shift(text, path, pattern, shift):
    """Give the devices of one copy whose names match a pattern a threshold shift; return the text."""
    lines = text.split("\n")
    try:
        start = lines.index(f"* {path}")
    except ValueError:
        raise BenchError(f"no copy of instance {path}") from None
    found = 0
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            break
        if words and words[0][0] in "Nn" and pattern.fullmatch(words[0]):
            if re.search(r"\bdelvtrand\s*=", lines[index], re.I):
                raise BenchError(f"device {path}.{words[0]} already has a delvtrand")
            lines[index] += f" delvtrand={shift:.6g}"
            found += 1
    if not found:
        raise BenchError(f"no device of the copy of {path} matches {pattern.pattern}")
    return "\n".join(lines)


def loop_copy(text, path, name):
    """The copy of one leaf instance, renamed."""
    lines = text.split("\n")
    try:
        start = lines.index(f"* {path}")
    except ValueError:
        raise BenchError(f"no copy of instance {path}") from None
    header = lines[start + 1].split()
    body = []
    for line in lines[start + 2:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            break
        if words and words[0][0] in "Xx":
            raise BenchError(f"the copy of {path} holds an instance, {words[0]}")
        body.append(line)
    return "\n".join([" ".join([header[0], name] + header[2:])] + body + [f".ends {name}"])


# decks

def transient_deck(name, corner, start, text, names):
    """The duty bench's deck at the idle code, with the path's copies in place of its levels."""
    base = duty.deck(name, corner, CODE, 0.0, RUN_STOP, start)
    lines = base.split("\n")
    clock = [k for k, line in enumerate(lines) if line.startswith("Xrx_clock ") and line.endswith(" rx_clock")]
    data = [k for k, line in enumerate(lines) if line.startswith("+ ") and line.endswith(" rx_data_lane")]
    if len(clock) != 1 or len(data) != 1:
        raise BenchError("the duty deck's RX clock and data lane instances were not found")
    if text:
        lines[clock[0]] = lines[clock[0]].removesuffix("rx_clock") + names["xrx_clock"]
        lines[data[0]] = lines[data[0]].removesuffix("rx_data_lane") + names["xrx_data"]
        tran = [k for k, line in enumerate(lines) if line.startswith(".tran")]
        lines[tran[0]:tran[0]] = text.split("\n")
    return "\n".join(lines)


def run(name, corner, folder, start=None, text=None, names=None):
    """One transient run; returns the settled CK high time, its drift and the settled nodes."""
    origin = "the nominal settled state" if start else "zero charge"
    say(f"rx_clock_mismatch: {name} at {corner} from {origin}, in {folder}")
    log = sim.run(transient_deck(name, corner, start, text, names), folder, "duty", corner, timeout=3600)
    if "duty_run_complete" not in log:
        raise BenchError(f"{name} ended early, see {folder}/duty.log")
    time_axis, columns = lanemeasure.read_wave(folder / "duty.txt")
    vdd = duty.corner_value(corner, "vdd")
    cycles = dutymeasure.high_times(time_axis, dutymeasure.column(columns, "v(xrx_data.ck)"), vdd / 2)
    high, drift = dutymeasure.settled_high(cycles, duty.WINDOW_CYCLES)
    nodes = duty.node_means(time_axis, columns, START_NODES, cycles.rises[-duty.WINDOW_CYCLES], time_axis[-1])
    return high, drift, nodes


def offset_deck(corner, loops, common):
    """Operating points of each loop copy over a swept differential input."""
    vdd = duty.corner_value(corner, "vdd")
    lines = ["rx duty loop offsets"]
    lines += [text for _, text in loops]
    lines.append("Vsupply vdd 0 {vdd}")
    lines.append("Vin in 0 0")

    # sense inputs about the settled common level, CKB mirrored about it
    lines.append(f"Vck ck_sense 0 {common:.5f}")
    lines.append(f"Vtwice twice 0 {2 * common:.5f}")
    lines.append("Eckb ckb_sense twice ck_sense 0 -1")
    for index, (name, _) in enumerate(loops):
        lines.append(f"Xloop{index} in ck_sense ckb_sense out{index} vdd 0 {name}")
    half = SWEEP_SPAN / 2
    lines.append(f".dc Vck {common - half / 2:.6f} {common + half / 2:.6f} {SWEEP_STEP / 2:.6f}")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("set numdgt=9")
    lines.append("run")
    lines.append("wrdata offsets.txt " + " ".join(f"v(xloop{index}.control)" for index in range(len(loops))))
    lines.append("echo offsets_run_complete")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    if not 0 < common < vdd:
        raise BenchError(f"common level {common:.3f} V lies outside the supply")
    return "\n".join(lines) + "\n"


def offsets(corner, folder, loops, common, target):
    """Differential input at which each loop copy's control node sits at the nominal settled value."""
    text = offset_deck(corner, loops, common)
    say(f"rx_clock_mismatch: operating points of {len(loops)} loop copies at {corner}, in {folder}")
    log = sim.run(text, folder, "offsets", corner, timeout=1800)
    if "offsets_run_complete" not in log:
        raise BenchError(f"the offset deck ended early, see {folder}/offsets.log")
    names = [f"v(xloop{index}.control)" for index in range(len(loops))]
    sweep, columns = clockmismatch.read_sweep(folder / "offsets.txt", names)
    differential = 2 * (sweep - common)
    return [clockmismatch.balance(differential, columns[name], target) for name in names]


def loop_offsets(corner, folder, seeds, common, target):
    """Loop offset of the nominal copy, of the gain run's copy and of each seed's copy, in volts.

    Also returns each seed's copies of the whole path, for a transient run of it.
    """
    shifted = copies(None, shifted=True)
    drawn = {seed: copies(seed) for seed in seeds}
    loops = [("loop_nominal", loop_copy(copies(None)[0], LOOP, "loop_nominal")),
             ("loop_shifted", loop_copy(shifted[0], LOOP, "loop_shifted"))]
    loops += [(f"loop_seed{seed}", loop_copy(drawn[seed][0], LOOP, f"loop_seed{seed}")) for seed in seeds]
    solved = offsets(corner, folder, loops, common, target)
    return solved[0], solved[1], solved[2:], shifted, drawn


def settled_levels(nodes):
    """Common level of the loop's two averages and its control voltage, from a settled run's nodes."""
    common = (nodes["xrx_data.xduty.ck_average"] + nodes["xrx_data.xduty.ckb_average"]) / 2
    return common, nodes["xrx_data.xduty.control"]


def ck_high_sigma(corner, folder, nodes, seeds=SEEDS):
    """Sigma of CK high time over the seeds, from the loop's offsets and half the period over the supply.

    This leaves out the transient runs, so it is cheap enough for the model's extraction. The gain runs of
    this bench measured the gain within 3 % of half the period over the supply.
    """
    common, target = settled_levels(nodes)
    nominal, _, values, _, _ = loop_offsets(corner, folder, seeds, common, target)
    vdd = duty.corner_value(corner, "vdd")
    return float(numpy.std(numpy.asarray(values) - nominal, ddof=1) * duty.PERIOD / (2 * vdd))


# bench

def main():
    parser = argparse.ArgumentParser(description="RX clock duty loop over fixed mismatch seeds")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="use the first N fixed seeds")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if args.corner not in CORNERS:
        sys.exit(f"rx_clock_mismatch: unknown corner {args.corner}")
    folder = pathlib.Path(args.dir or ROOT / "build" / "rx_clock_mismatch" / args.corner)
    seeds = SEEDS[:args.seeds]
    say(f"rx_clock_mismatch: corner {args.corner}, {len(seeds)} seeds, {SIGMA * 1000:.0f} mV per device from "
        f"the clock receiver to the slicer pins, deskew code {CODE}, in {folder}")

    try:
        # settle the nominal path from zero charge
        nominal_high, nominal_drift, state = run("nominal", args.corner, folder / "nominal")
        say(f"rx_clock_mismatch: nominal: CK high {nominal_high * 1e12:.3f} ps, drifting "
            f"{nominal_drift * 1e12:.3f} ps, control {state['xrx_data.xduty.control']:.4f} V")
        start = {node.removeprefix("xrx_data."): value for node, value in state.items()
                 if node.startswith("xrx_data.")}
        start.update({node: value for node, value in state.items() if not node.startswith("xrx_data.")})

        # solve every loop copy's offset as operating points in one deck
        common, target = settled_levels(state)
        offset_nominal, offset_shifted, seed_offsets, shifted, drawn = loop_offsets(
            args.corner, folder / "offsets", seeds, common, target)
        for seed, value in zip(seeds, seed_offsets):
            say(f"rx_clock_mismatch: seed {seed}: {len(drawn[seed][2])} devices, loop offset "
                f"{(value - offset_nominal) * 1e3:+.2f} mV")

        # Measure the loop's gain with one input device shifted, and check the seed of largest offset
        # in a transient run at the same time.
        check_index = int(numpy.argmax(numpy.abs(numpy.asarray(seed_offsets) - offset_nominal)))
        check_seed = seeds[check_index]
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            gain_future = pool.submit(run, "gain", args.corner, folder / "gain", start, *shifted[:2])
            check_future = pool.submit(run, f"seed{check_seed:02d}", args.corner, folder / f"seed{check_seed:02d}",
                                       start, *drawn[check_seed][:2])
            gain_high, gain_drift, _ = gain_future.result()
            check_high, check_drift, _ = check_future.result()
        slope = clockmismatch.gain(nominal_high, gain_high, offset_nominal, offset_shifted)
        say(f"rx_clock_mismatch: gain run: CK high {gain_high * 1e12:.3f} ps for "
            f"{(offset_shifted - offset_nominal) * 1e3:+.2f} mV of loop offset, {slope * 1e9:.4f} ps/mV")

        # Predict every seed from its offset, and take the check seed's own run in place of its prediction.
        highs = clockmismatch.predict(nominal_high, offset_nominal, seed_offsets, slope)
        difference = check_high - highs[check_index]
        say(f"rx_clock_mismatch: seed {check_seed}: CK high {check_high * 1e12:.3f} ps, predicted "
            f"{highs[check_index] * 1e12:.3f} ps")
        highs[check_index] = check_high
        result = clockmismatch.spread(highs, duty.TARGET)
        for name, drift in (("nominal", nominal_drift), ("gain", gain_drift), ("check", check_drift)):
            if abs(drift) > DRIFT_LIMIT:
                raise BenchError(f"the {name} run's CK high time still drifts {drift * 1e12:.3f} ps")
        if abs(difference) > AGREEMENT:
            raise BenchError(f"the check seed's CK high time differs from its prediction by "
                             f"{difference * 1e12:.3f} ps, more than {AGREEMENT * 1e12:.1f} ps")
    except (BenchError, clockmismatch.MismatchError, dutymeasure.DutyError, lanemeasure.MeasureError,
            tx_mismatch.BenchError, RuntimeError) as error:
        sys.exit(f"rx_clock_mismatch: FAILED: {error}")

    for seed, high in zip(seeds, highs):
        say(f"rx_clock_mismatch: seed {seed}: CK high {high * 1e12:.3f} ps"
            + (" (transient)" if seed == check_seed else ""))
    print(f"ck_high_error_worst_ps = {result.worst * 1e12:.3f}")
    print(f"worst_seed = {seeds[result.worst_seed]}")
    print(f"ck_high_mean_ps = {result.mean * 1e12:.3f}")
    print(f"ck_high_sigma_ps = {result.sigma * 1e12:.3f}")
    print(f"ck_high_nominal_ps = {nominal_high * 1e12:.3f}")
    print(f"loop_offset_sigma_mv = {numpy.std(seed_offsets, ddof=1) * 1e3:.3f}")
    print(f"gain_ps_per_mv = {slope * 1e9:.5f}")
    print(f"check_seed = {check_seed}")
    print(f"check_difference_ps = {difference * 1e12:.3f}")
    print(f"check_disagreement_ps = {abs(difference) * 1e12:.3f}")
    print(f"seeds = {len(seeds)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
