#!/usr/bin/env python3
"""TX distortion over mismatch seeds"""
import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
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
PERIOD = 2 * UI
SIGMA = 0.010
SEEDS = list(range(1, 21))
WORKERS = 2
CORNERS = ("tt", "ss", "ff")

# PRBS5 (x^5 + x^3 + 1) sent twice, so every edge and the four bits ahead of it come once at an even
# boundary and once at an odd one, and the pattern's own ISI drops out of the distortion. The stream
# starts with the pattern's last LEAD bits, so the channel's echo is periodic before the first measured
# edge, and TAIL bits follow the last one.
PATTERN_ORDER = 5
PATTERN_TAP = 3
MEASURED_PERIODS = 2
LEAD = 16
TAIL = 6

# Even and odd inputs of the retimer change this long after each source clock edge, about 60 ps after
# the retimer's CK rising edge at every corner, and through the 4:2 mux's output resistance.
DATA_DELAY = 115e-12
DATA_EDGE = 15e-12
CLOCK_START = 20e-12
SLACK = 25e-12

RECORD = ["v(xtx.driver_out)", "v(tx_pad)", "v(xtx_clock.driver_out)", "v(lane_ck)", "v(even)", "v(odd)"]


class BenchError(Exception):
    pass


# stimulus

def pattern():
    """One period of the PRBS5, 31 bits."""
    length = 2 ** PATTERN_ORDER - 1
    state = 1
    bits = []
    for _ in range(length):
        new = ((state >> (PATTERN_ORDER - 1)) ^ (state >> (PATTERN_TAP - 1))) & 1
        state = ((state << 1) | new) & length
        bits.append(new)
    return numpy.array(bits, dtype=int)


def stream():
    """Bits in the order the driver sends them; even stream indices go to the retimer's even input."""
    period = pattern()
    count = LEAD + MEASURED_PERIODS * len(period) + TAIL
    return period[(numpy.arange(count) - LEAD) % len(period)]


def measured_bits():
    return stream()[LEAD:LEAD + MEASURED_PERIODS * len(pattern())]


# netlist with mismatch

def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every .subckt in the text by name, as (header line, body lines)."""
    found = {}
    name = None
    for line in join_continuations(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if name is not None:
                raise BenchError(f"subcircuit {name} has no .ends before {words[1]}")
            name, header, body = words[1], line, []
        elif words and words[0].lower() == ".ends":
            if name is None:
                raise BenchError(".ends without .subckt")
            found[name] = (header, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return found


def instance_cell(words):
    """Subcircuit named by an X line: the last word that is no parameter."""
    names = [word for word in words[1:] if "=" not in word]
    return len(names) - 1, names[-1]


def has_devices(cells, name, seen=()):
    if name not in cells:
        raise BenchError(f"no subcircuit {name} in the netlists")
    if name in seen:
        raise BenchError(f"subcircuit {name} instantiates itself")
    for line in cells[name][1]:
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Nn":
            return True
        if words[0][0] in "Xx" and has_devices(cells, instance_cell(words)[1], seen + (name,)):
            return True
    return False


def mismatch_copies(cells, tops, seed, sigma=SIGMA, only=None):
    """A copy of each instance's subcircuit, down to the leaves, every device with its own threshold draw.

    tops lists (instance, cell) at the deck's top level. Returns the copies' text and the cell name that
    each top instance must use. Draws follow the depth-first order of the instances, so a seed gives the
    same draw to the same device on every run. A seed of None writes the copies without a draw, and
    only, a list of instance paths, keeps the draws of the devices under them and drops the others.
    """
    rng = numpy.random.default_rng(seed) if seed is not None else None
    texts = []
    devices = []

    def copy(cell, path):
        name = f"{cell}_m{len(texts) + 1}"
        texts.append(None)
        slot = len(texts) - 1
        header, body = cells[cell]
        words = header.split()
        lines = [f"* {path}", " ".join([words[0], name] + words[2:])]
        for line in body:
            words = line.split()
            if words and words[0][0] in "Nn":
                if re.search(r"\bdelvtrand\s*=", line, re.I):
                    raise BenchError(f"{cell}: device {words[0]} already has a delvtrand")
                device = f"{path}.{words[0]}"
                shift = rng.normal(0.0, sigma) if rng is not None else 0.0
                if only is not None and not any(device == block or device.startswith(block + ".") for block in only):
                    shift = 0.0
                if rng is not None and shift != 0.0:
                    line += f" delvtrand={shift:.6g}"
                devices.append((device, shift))
            elif words and words[0][0] in "Xx":
                position, child = instance_cell(words)
                if has_devices(cells, child):
                    names = [word for word in words[1:] if "=" not in word]
                    names[position] = copy(child, f"{path}.{words[0]}")
                    line = " ".join([words[0]] + names + [word for word in words[1:] if "=" in word])
            lines.append(line)
        lines.append(f".ends {name}")
        texts[slot] = "\n".join(lines)
        return name

    names = {instance: copy(cell, instance) for instance, cell in tops}
    return "\n".join(texts) + "\n", names, devices


def retimed_lane(serialiser_text, lane_text):
    """The data lane from the retimer on: the serialiser's retimer and output latches, then the lane."""
    header, body = subcircuits(serialiser_text)["tx_serialiser"]
    marker = [index for index, line in enumerate(body) if line.lower().startswith("* retimer")]
    if len(marker) != 1:
        raise BenchError("the serialiser has no single '* retimer' section")
    retimer = [line for line in body[marker[0]:] if line.strip()]
    nets = set()
    for line in retimer:
        words = line.split()
        if words[0][0] in "Xx":
            nets.update(words[1:instance_cell(words)[0] + 1])
        elif words[0][0] in "Nn":
            nets.update(words[1:5])
        elif words[0][0] in "Cc":
            nets.update(words[1:3])
    ports = ["even", "odd", "ck", "ckb", "d0", "d0b", "d1", "d1b", "vdd", "vss"]
    earlier = set(" ".join(body[:marker[0]]).split())
    shared = sorted(net for net in nets if net in earlier and net not in ports)
    if shared or "even" not in nets or "odd" not in nets:
        raise BenchError(f"the retimer section shares nets {shared} with the serialiser's earlier stages")

    lane_header, lane_body = subcircuits(lane_text)["tx_data_lane"]
    kept = []
    serialisers = 0
    for line in lane_body:
        words = line.split()
        if words and words[0][0] in "Xx" and instance_cell(words)[1] == "tx_serialiser":
            names = words[1:instance_cell(words)[0] + 1]
            pins = dict(zip(header.split()[2:], names))
            kept.append("Xretimer " + " ".join(pins.get(port, port) for port in ports) + " tx_retimer")
            serialisers += 1
        else:
            kept.append(line)
    if serialisers != 1:
        raise BenchError(f"the data lane holds {serialisers} serialisers, not one")
    drop = {f"data{index}" for index in range(8)} | {"clock_2g", "clock_2gb", "clock_4g", "clock_4gb"}
    lane_ports = ["even", "odd"] + [port for port in lane_header.split()[2:] if port not in drop]
    if lane_ports != ["even", "odd", "ck", "ckb", "pad", "vdd", "vss"]:
        raise BenchError(f"the data lane's ports changed: {lane_header}")
    text = [f".subckt tx_retimer {' '.join(ports)}"] + retimer + [".ends tx_retimer"]
    text += [f".subckt tx_retimed_lane {' '.join(lane_ports)}"] + kept + [".ends tx_retimed_lane"]
    return "\n".join(text) + "\n"


# deck

def deck(seed, vdd, bits, only=None):
    """The deck of one seed: clock buffer, spine, retimed data lane and clock lane into their channels."""
    netlist = sim.cell_netlists()
    levels = {name: (ROOT / "spice" / f"{name}.spice").read_text()
              for name in ["tx_serialiser", "tx_data_lane", "tx_clock_lane", "tx_clock_spine", "package_channel"]}
    derived = retimed_lane(levels["tx_serialiser"], levels["tx_data_lane"])
    library = netlist + derived + levels["tx_clock_lane"] + levels["tx_clock_spine"] + levels["package_channel"]
    cells = subcircuits(library)
    tops = [("xbuffer", "tx_clock_buffer"), ("xdivide4", "clock_divider_free"), ("xtx", "tx_retimed_lane"),
            ("xtx_clock", "tx_clock_lane")]
    copies, names, devices = mismatch_copies(cells, tops, seed, only=only)

    label = "nominal" if seed is None else f"seed {seed}"
    lines = [f"coulane tx mismatch {label}", netlist, derived, levels["tx_clock_lane"],
             levels["tx_clock_spine"], levels["package_channel"], copies]
    lines.append("Vsupply vdd 0 {vdd}")

    # clock source behind 100 ohm, 15 ps edges, and the divider's start phase
    lines.append(f"Vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_START:.4e} 15p 15p 47.5p 125p)")
    lines.append("Rclock clock_source clock_in {100*res_scale}")
    lines.append("Vreset reset_source 0 pwl(0 {vdd} 100p {vdd} 120p 0)")
    lines.append("Rreset reset_source reset {1k*res_scale}")

    # clock buffer, the 4 GHz divider on its input, and the spine to the lanes
    lines.append(f"Xbuffer clock_in ck ckb vdd 0 {names['xbuffer']}")
    lines.append(f"Xdivide4 clock_in reset clock_4g clock_4gb vdd 0 {names['xdivide4']}")
    lines.append("Xspine ck ckb lane_ck lane_ckb 0 tx_clock_spine")

    # even and odd bits of each slot from the 4:2 mux outputs, 1 kohm and 15 ps edges
    for parity, name in ((0, "even"), (1, "odd")):
        slot_bits = bits[parity::2]
        starts = CLOCK_START + DATA_DELAY + PERIOD * numpy.arange(len(slot_bits))
        lines.append(lane.bench_source(f"{name}_source", f"{name}_source",
                                       lane.bit_pwl(slot_bits, starts, DATA_EDGE, vdd)))
        lines.append(f"R{name} {name}_source {name} {{1k*res_scale}}")

    # data lane from the retimer, and the clock lane
    lines.append(f"Xtx even odd lane_ck lane_ckb tx_pad vdd 0 {names['xtx']}")
    lines.append(f"Xtx_clock lane_ck lane_ckb tx_clock_pad vdd 0 {names['xtx_clock']}")

    # channels and RX terminations
    lines += tx.quiet_channel("channel", "tx_pad", "rx_pad")
    lines.append("Xtermination rx_pad vdd 0 rx_termination")
    lines += tx.quiet_channel("clock_channel", "tx_clock_pad", "rx_clock_pad")
    lines.append("Xclock_termination rx_clock_pad vdd 0 rx_termination")

    # Start every node at 0 V, as the tx bench does; the lead bits flush the start.
    stop = CLOCK_START + PERIOD * (len(bits) // 2 + 1)
    lines.append(f".tran 1p {stop:.4e} 0 2p uic")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("run")
    lines.append("wrdata tx_mismatch.txt " + " ".join(RECORD))
    lines.append("echo tx_mismatch_run_complete")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", devices


# measurements

def crossings(time_axis, values, threshold):
    """Rising and falling crossing times of a threshold, by linear interpolation."""
    high = values >= threshold
    index = numpy.nonzero(high[1:] != high[:-1])[0]
    v0, v1 = values[index], values[index + 1]
    times = time_axis[index] + (threshold - v0) / (v1 - v0) * (time_axis[index + 1] - time_axis[index])
    return times[v1 > v0], times[v1 < v0]


def duty_error(time_axis, values, start, stop, period=PERIOD):
    """Mean high time less half the mean period, between start and stop, at the wave's mean.

    The clock receiver is AC coupled and self-biased, so it switches where the wave crosses its own mean.
    The window should hold whole periods.
    """
    time_axis = numpy.asarray(time_axis, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != values.shape or len(time_axis) < 4:
        raise BenchError("the clock record needs matching time and value columns")
    if not (numpy.all(numpy.isfinite(time_axis)) and numpy.all(numpy.isfinite(values))):
        raise BenchError("the clock record holds a value that is not finite")
    if numpy.any(numpy.diff(time_axis) <= 0):
        raise BenchError("the clock record's time does not increase")
    if not time_axis[0] <= start < stop <= time_axis[-1]:
        raise BenchError(f"window {start:.4e} to {stop:.4e} s lies outside the clock record")
    inside = (time_axis >= start) & (time_axis <= stop)
    span, wave = time_axis[inside], values[inside]
    threshold = float(numpy.sum(numpy.diff(span) * (wave[1:] + wave[:-1]) / 2) / (span[-1] - span[0]))
    rising, falling = crossings(time_axis[inside], values[inside], threshold)
    highs, lows = [], []
    for rise in rising:
        later = falling[falling > rise]
        if later.size:
            highs.append(later[0] - rise)
    for fall in falling:
        later = rising[rising > fall]
        if later.size:
            lows.append(later[0] - fall)
    cycles = min(len(highs), len(lows))
    expected = int((stop - start) / period) - 1
    if cycles < max(4, expected):
        raise BenchError(f"{cycles} clock cycles in the window, {max(4, expected)} expected")
    periods = numpy.diff(rising)
    if numpy.any(numpy.abs(periods - period) > 0.2 * period):
        raise BenchError(f"clock periods of {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps, "
                         f"not {period * 1e12:.1f} ps")
    return float(0.5 * (numpy.mean(highs) - numpy.mean(lows)))


def spread(values):
    """Mean, sigma and the value of largest magnitude (with its sign) of the per-seed figures."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not numpy.all(numpy.isfinite(values)):
        raise BenchError(f"need two or more finite figures, not {values!r}")
    worst = float(values[int(numpy.argmax(numpy.abs(values)))])
    return float(values.mean()), float(values.std(ddof=1)), worst


def data_slack(time_axis, clock, vdd, bits):
    """Least time between a data input's change and a retimer CK rising edge, either side."""
    rising, _ = crossings(time_axis, clock, vdd / 2)
    if len(rising) < 8:
        raise BenchError(f"{len(rising)} CK rising edges at the lane, 8 or more expected")
    changes = [CLOCK_START + DATA_DELAY + DATA_EDGE / 2 + PERIOD * slot
               for parity in (0, 1) for slot, (before, after) in enumerate(zip(bits[parity::2], bits[parity + 2::2]),
                                                                        start=1)
               if before != after]
    changes = [change for change in changes if rising[0] < change < rising[-1]]
    if not changes:
        raise BenchError("no data input changes between the CK rising edges at the lane")
    return min(float(numpy.min(numpy.abs(rising - change))) for change in changes)


def centred_start(time_axis, values, threshold, start, count, ui=UI):
    """Start of bit 0 moved so that the wave's crossings centre on the bit boundaries.

    The correlation puts the start in the middle of its plateau of near-best scores. A wave that settles
    slowly after each edge makes that plateau late, and at ff the driver's crossings came a third of a UI
    early, so each crossing is assigned to its boundary only after this shift.
    """
    time_axis = numpy.asarray(time_axis, dtype=float)
    values = numpy.asarray(values, dtype=float)
    inside = (time_axis >= start + ui / 2) & (time_axis <= start + (count + 0.5) * ui)
    rising, falling = crossings(time_axis[inside], values[inside], threshold)
    times = numpy.concatenate([rising, falling])
    if len(times) < 8:
        raise BenchError(f"{len(times)} crossings of {threshold:.3f} V in {count} bits, 8 or more expected")
    offsets = (times - start) / ui
    return start + float(numpy.mean(offsets - numpy.rint(offsets))) * ui


def measure(path, vdd):
    """Distortion at the data driver's output and duty error at the clock driver's output of one run."""
    time_axis, columns = lanemeasure.read_wave(path)
    missing = [name for name in RECORD if name not in columns]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    bits = stream()
    measured = measured_bits()
    result = {"slack": data_slack(time_axis, columns["v(lane_ck)"], vdd, bits)}

    # align the measured bits at the pad, within a few bits of the retimer's latency
    earliest = CLOCK_START + LEAD * UI
    latest = earliest + 8 * UI
    pad = columns["v(tx_pad)"]
    t_first = bitalign.locate(time_axis, pad, measured, UI, earliest, latest)
    count = len(measured)
    if t_first + (count + 1) * UI > time_axis[-1]:
        raise BenchError(f"{path}: the record ends before the last measured bit")
    pad_eye = lanemeasure.eye(time_axis, pad, measured, t_first, UI)
    if pad_eye.height_v <= 0:
        raise BenchError(f"{path}: the pad does not carry the sent bits (known-data eye "
                         f"{pad_eye.height_v * 1e3:.1f} mV)")
    high, low = tx.run_levels(time_axis, pad, measured, t_first, UI)
    result.update(t_first=t_first, eye_mv=pad_eye.height_v * 1e3, high=high, low=low)

    # distortion over the boundaries of the two periods, each edge once at either parity
    driver = columns["v(xtx.driver_out)"]
    t_located = bitalign.locate(time_axis, driver, measured, UI, t_first - 4 * UI, t_first + 4 * UI)
    t_driver = centred_start(time_axis, driver, (high + low) / 2, t_located, count)
    inside = (time_axis >= t_driver + UI / 2) & (time_axis <= t_driver + (count + 0.5) * UI)
    result["pwd"] = lanemeasure.pwd(time_axis[inside], driver[inside], (high + low) / 2, t_driver, UI)

    # clock lane over the same span
    result["duty"] = duty_error(time_axis, columns["v(xtx_clock.driver_out)"], t_located,
                                t_located + count * UI)
    return result


# bench

def run_seed(seed, corner, folder, vdd, only=None):
    name = "nominal" if seed is None else f"seed{seed:02d}"
    if only:
        name += "_" + "_".join(block.replace(".", "_").lower() for block in only)
    text, devices = deck(seed, vdd, stream(), only)
    started = time.time()
    log = sim.run(text, folder / name, "tx_mismatch", corner, timeout=1800, cells=False)
    if "tx_mismatch_run_complete" not in log:
        raise BenchError(f"run {name} ended early, see {folder / name}/tx_mismatch.log")
    result = measure(folder / name / "tx_mismatch.txt", vdd)
    result.update(name=name, seconds=time.time() - started, devices=len(devices),
                  draw_sigma=float(numpy.std([shift for _, shift in devices])))
    return result


def main():
    parser = argparse.ArgumentParser(description="TX distortion over fixed mismatch seeds")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="use the first N fixed seeds")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--only", action="append", help="keep the draws under this instance path alone, "
                        "to find which block a seed's distortion comes from; never a sign-off figure")
    args = parser.parse_args()
    if args.corner not in CORNERS:
        sys.exit(f"tx_mismatch: unknown corner {args.corner}")
    folder = pathlib.Path(args.dir or ROOT / "build" / "mismatch" / args.corner)
    vdd = float(os.environ.get("SIGNOFF_VDD", sim.corner_values(args.corner)["vdd"]))
    seeds = SEEDS[:args.seeds]
    print(f"tx_mismatch: corner {args.corner}, vdd {vdd}, nominal and {len(seeds)} seeds, "
          f"{SIGMA * 1000:.0f} mV per device, {WORKERS} runs at a time, in {folder}", flush=True)

    results = []
    try:
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            runs = seeds if args.only else [None] + seeds
            futures = [pool.submit(run_seed, seed, args.corner, folder, vdd, args.only) for seed in runs]
            for future in futures:
                result = future.result()
                results.append(result)
                print(f"tx_mismatch: {result['name']}: {result['seconds']:.0f} s, {result['devices']} devices "
                      f"(draw sigma {result['draw_sigma'] * 1000:.2f} mV), pwd {result['pwd'] * 1e12:+.3f} ps, "
                      f"clock duty {result['duty'] * 1e12:+.3f} ps, pad {result['low'] * 1e3:.1f} to "
                      f"{result['high'] * 1e3:.1f} mV, eye {result['eye_mv']:.1f} mV, "
                      f"data slack to CK {result['slack'] * 1e12:.1f} ps", flush=True)
        if args.only:
            print(f"tx_mismatch: draws kept under {', '.join(args.only)} alone, so no figure is printed")
            return
        for result in results:
            if result["slack"] < SLACK:
                raise BenchError(f"{result['name']}: a data input changes {result['slack'] * 1e12:.1f} ps from a "
                                 f"CK rising edge, less than {SLACK * 1e12:.0f} ps")
        seeded = results[1:]
        if len(seeded) != len(seeds):
            raise BenchError(f"{len(seeded)} seeds measured, {len(seeds)} run")
        pwd_mean, pwd_sigma, pwd_worst = spread([r["pwd"] for r in seeded])
        duty_mean, duty_sigma, duty_worst = spread([r["duty"] for r in seeded])
        _, _, duty_shift = spread([r["duty"] - results[0]["duty"] for r in seeded])
    except (BenchError, lanemeasure.MeasureError, bitalign.AlignError, tx.BenchError, RuntimeError) as error:
        print(f"tx_mismatch: FAILED: {error}", flush=True)
        sys.exit(1)

    print(f"pwd_worst_ps = {abs(pwd_worst) * 1e12:.3f}")
    print(f"pwd_worst_signed_ps = {pwd_worst * 1e12:.3f}")
    print(f"pwd_mean_ps = {pwd_mean * 1e12:.3f}")
    print(f"pwd_sigma_ps = {pwd_sigma * 1e12:.3f}")
    print(f"pwd_nominal_ps = {results[0]['pwd'] * 1e12:.3f}")
    print(f"clock_duty_worst_ps = {abs(duty_worst) * 1e12:.3f}")
    print(f"clock_duty_worst_signed_ps = {duty_worst * 1e12:.3f}")
    print(f"clock_duty_mean_ps = {duty_mean * 1e12:.3f}")
    print(f"clock_duty_sigma_ps = {duty_sigma * 1e12:.3f}")
    print(f"clock_duty_nominal_ps = {results[0]['duty'] * 1e12:.3f}")
    print(f"clock_duty_shift_worst_ps = {duty_shift * 1e12:.3f}")
    print(f"seeds = {len(seeded)}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")


if __name__ == "__main__":
    main()
