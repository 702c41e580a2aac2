#!/usr/bin/env python3
"""coulane lane bench"""
import argparse
import collections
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
import bitalign  # noqa: E402
import lanemeasure  # noqa: E402
import sim  # noqa: E402

UI = 62.5e-12
WORD = 8 * UI
LEVELS = ["tx_clock_spine", "tx_divided_clock_spine", "tx_data_lane", "tx_clock_lane", "rx_data_lane", "rx_clock",
          "lane_slice"]
CELLS = ["tx_clock_buffer", "tx_divided_clock_buffer", "clock_divider", "clock_divider_free",
         "cmos_latch", "c2mos_flop", "c2mos_latch", "cmos_mux2", "tx_selector", "tx_predriver", "tx_driver",
         "rx_termination", "clock_receiver", "clock_delay", "deskew_line", "duty_corrector", "phase_splitter",
         "strongarm_slicer", "reference_dac"]
GENERATED = {"package_channel": ROOT / "spice" / "package_channel.spice",
             "tx_serialiser": ROOT / "spice" / "tx_serialiser.spice",
             "tx_clocking": ROOT / "spice" / "tx_clocking.spice",
             "rx_deserialiser": ROOT / "spice" / "rx_deserialiser.spice"}
STANDINS = ROOT / "benches" / "lane" / "standins.spice"
RESET_END = 1.0e-9
CLOCK_DELAY = 20e-12
# Start-up words by process, because the references are preset and the clock path's slow nodes start settled, but
# the duty loop is still thrown off while the first clock edges travel from the TX to CK. At ss the TX clock lane and
# the clock channel start from zero charge, the duty corrector swallows the short low halves of the receiver's first
# cycles, and CK high dips to 46 ps at 2 ns and comes back within 3 ps by 2.75 ns, so ss takes one more word.
WARMUP_WORDS = {"ss": 3}
WARMUP_WORDS_OTHERS = 2

# The lag is found over the bits that every lag up to MAX_LAG covers, and the errors are then counted over every
# bit received at that lag. Four words after the last compared one leave every bit to a lag of up to 32 bits,
# where the received bits lag the sent ones by 22 at tt.
MAX_LAG = 40
TAIL_WORDS = 4

# slice's lane in the model, which has two neighbours as the slice has two aggressors
LANE = 7
EYE_ONLY_WORDS = 16
# CK's high time moves by several ps from one cycle to the next with the clock trace's aggressors at ss, so
# the start figure takes the mean of the first 16 cycles of compared bits, and the four cycles before them
# are printed beside it.
START_CYCLES = 16
BEFORE_CYCLES = 4
END_CYCLES = 16
LATENCY_WORDS = 5

# Settle deck length by process. The loop's last 0.5 ps takes up to 5.6 ns at ss, and its drift needs two windows
# after that.
SETTLE_STOP = {"ss": 16e-9}
SETTLE_STOP_OTHERS = 10e-9
# CK high time tolerance of the lane's start, from 62.5 ps
CK_TOLERANCE = 3e-12
# The duty loop's nodes besides the duty bench's own slow nodes: the first filter sections and the second
# stage's bias, which start at zero charge otherwise and pull the averages and the integrator at the first step.
LOOP_NODES = ["xduty.ck_filter", "xduty.ckb_filter", "xduty.bias"]

# Cost deck's codes and victim timing, as the logic and the extraction gave them at tt on the circuit of f8ceb3f
# (build/lane/after_tt). They are fixed so that two trees run the same deck without training or settling.
COST_CODES = {"deskew_code": 52, "even_code": 40, "odd_code": 41,
              "victim_edge_s": 3.88e-12, "edge_s": 17.98e-12, "tx_high_v": 0.346}

MAX_STEP = "1.5p"
# reltol 5e-3 and vntol 0.1 mV save 10 % of the Newton iterations of reltol 3e-3 alone, and the eye and the slicer
# clock crossings stay within 0.2 % and 0.48 ps of a 1 ps step limit (doc/notes/lane-cpu-cost.md).
OPTIONS = "reltol=5e-3 vntol=1e-4"
ANALOG = ["v(xslice.xrx_data.slicer_in)", "v(xslice.xrx_data.ck)", "v(tx_pad)", "v(xslice.xrx_data.reference_even)",
          "v(tx_word_clock)"]

# Bit times of every lane deck run, start-up included
SIMULATED = []


Start = collections.namedtuple("Start", "nodes ck_high_ps drift_ps")


class BenchError(Exception):
    pass


# stand-ins

def standin_blocks():
    """Split the stand-in file into named subcircuits."""
    text = STANDINS.read_text()
    blocks = {}
    for match in re.finditer(r"^\.subckt (\w+).*?^\.ends \1\s*$", text, re.M | re.S):
        blocks[match.group(1)] = match.group(0)
    models = "\n".join(line for line in text.splitlines() if line.startswith(".model"))
    return blocks, models


def netlisted_cells():
    text = sim.cell_netlists()
    return set(re.findall(r"^\.subckt (\w+)", text, re.M | re.I))


def choose_views(mode, cells=None, generated=None, levels=None):
    """Return the SPICE that the deck adds and the list of blocks that are stand-ins.

    The mode is "transistors" (every block must have its netlist), "fill" (stand-ins for missing blocks) or
    "standins" (every block a stand-in, for proving the bench itself). A bench of part of the lane passes its
    own cells, generated blocks and levels.
    """
    cells = CELLS if cells is None else cells
    generated = GENERATED if generated is None else generated
    levels = LEVELS if levels is None else levels
    present = netlisted_cells() if mode != "standins" else set()
    blocks, models = standin_blocks()
    missing = [cell for cell in cells if cell not in present]
    missing += [name for name, path in generated.items() if mode == "standins" or not path.exists()]
    if missing and mode == "transistors":
        raise BenchError("blocks without a transistor view: " + ", ".join(missing))
    needed = set()
    pending = list(missing)
    while pending:
        for name in re.findall(r"\b(sb_\w+)\b", blocks[pending.pop()]):
            if name not in needed and name in blocks:
                needed.add(name)
                pending.append(name)
    text = ([models] if missing else []) + [blocks[name] for name in sorted(needed)]
    text += [blocks[name] for name in missing]
    includes = [f".include {path}" for name, path in generated.items() if name not in missing]
    includes += [f".include {ROOT / 'spice' / level}.spice" for level in levels]
    return "\n".join(includes + text) + "\n", missing


# sources

def pwl(times_values):
    return "pwl(" + " ".join(f"{t:.4e} {v}" for t, v in times_values) + ")"


def bit_pwl(bits, starts, edge, high):
    """PWL of a bit sequence whose bit k starts changing at starts[k]."""
    points = [(0.0, high * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            points.append((starts[k], high * bits[k - 1]))
            points.append((starts[k] + edge, high * bits[k]))
    return pwl(points)


def word_edge(index):
    """Rising edge of the TX 2 GHz clock that launches word index."""
    return float(tx_word_edges(index + 1)[-1])


def tx_word_edges(count):
    """Rising edges of the TX 2 GHz clock after reset, as the dividers give them nominally."""
    first_ck = CLOCK_DELAY + 125e-12 * numpy.ceil((RESET_END - CLOCK_DELAY) / 125e-12)
    return first_ck + 40e-12 + WORD * numpy.arange(count)


def bench_source(name, node, waveform, scale=""):
    """One bench source, a PWL waveform written as a B-source.

    A PWL voltage source sets a breakpoint at every corner, and ngspice cuts the step to a tenth and the
    order to one after each, so PRBS edges on a dozen sources cost a quarter of the time points. The
    B-source sets none, and the step limit still places a point near every corner. Its pwl carries the
    last slope on past the last point, so a flat point at 1 s ends it.
    """
    if not waveform.startswith("pwl("):
        return f"V{name} {node} 0 {waveform}"
    values = waveform[4:-1].split()
    if not values or len(values) % 2:
        raise BenchError(f"source {name}: a PWL needs time and value pairs, not {waveform!r}")
    values += ["1", values[-1]]
    return f"B{name} {node} 0 v={scale}pwl(time, {', '.join(values)})"


# deck

def deck(setup, views, record_analog):
    words = setup["words"]
    bits = setup["bits"]
    vdd = setup["vdd"]
    lines = [f"coulane lane slice {setup['name']}", views]

    # supplies, one a group
    for group in ["tx_data", "tx_clock", "tx_shared", "rx_data", "rx_clock"]:
        lines.append(f"V{group} vdd_{group} 0 {{vdd}}")

    # Clock source behind 100 ohm, 15 ps edges. It stays a pulse source, whose breakpoints place its corners
    # exactly, because as a B-source its corners fell anywhere in a step and moved the slicer clock
    # crossings by up to 0.7 ps more.
    lines.append(f"Vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_DELAY} 15p 15p 47.5p 125p)")
    lines.append("Rclock clock_source clock_in {100*res_scale}")
    lines.append(bench_source("reset", "reset_source", pwl([(0, 1), (RESET_END, 1), (RESET_END + 20e-12, 0)]),
                              "{vdd}*"))
    lines.append("Rreset reset_source reset {1k*res_scale}")

    # data from the RTL's output flops: 500 ohm, 15 ps edges, 250 ps after each 2 GHz edge
    starts = tx_word_edges(words) + 250e-12
    for lane in range(8):
        lane_bits = bits[lane::8][:words]
        lines.append(bench_source(f"data{lane}", f"data{lane}_source", bit_pwl(lane_bits, starts, 15e-12, vdd)))
        lines.append(f"Rdata{lane} data{lane}_source data{lane} {{500*res_scale}}")

    # aggressors at the victim's swing and edge rate, each with its own PRBS
    for name, aggressor in setup["aggressors"].items():
        lines.append(bench_source(name, f"{name}_source", aggressor))
        lines.append(f"R{name} {name}_source {name}_tx {{{setup['aggressor_ohm']}*res_scale}}")
        lines.append(f"R{name}_end {name}_rx 0 {{50*res_scale}}")

    codes = []
    for prefix, code in [("even_code", setup["even_code"]), ("odd_code", setup["odd_code"]),
                         ("deskew_code", setup["deskew_code"])]:
        codes += [("vdd_rx_data" if (code >> bit) & 1 else "0") for bit in range(7)]
    lines.append("Xslice clock_in reset data0 data1 data2 data3 data4 data5 data6 data7")
    lines.append("+ aggressor1_tx aggressor2_tx aggressor1_rx aggressor2_rx")
    lines.append("+ clock_aggressor1_tx clock_aggressor2_tx clock_aggressor1_rx clock_aggressor2_rx")
    lines.append("+ " + " ".join(codes))
    lines.append("+ 0 rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7 rx_clock_2g")
    lines.append("+ tx_pad rx_pad tx_clock_pad rx_clock_pad tx_word_clock rx_word_clock")
    lines.append("+ vdd_tx_data vdd_tx_clock vdd_tx_shared vdd_rx_data vdd_rx_clock 0 lane_slice")

    # Start from zero charge with the references preset, because the serialiser latches and the dividers
    # have no reliable operating point at ff, and a reference DAC takes about 15 ns to settle.
    step = 0.0035 * vdd / 0.7
    lines.append(f".ic v(xslice.xrx_data.reference_even)={setup['even_code'] * step:.5f}"
                 f" v(xslice.xrx_data.reference_odd)={setup['odd_code'] * step:.5f}")

    # Start the RX clock path's slow nodes settled. The supply nodes need their value too, because the loop's
    # integrator has a capacitor to vdd that would otherwise start uncharged and kick the control node.
    settled = setup.get("settled_nodes", {})
    if settled:
        lines.append(".ic v(vdd_rx_data)={vdd} v(vdd_rx_clock)={vdd}")
        names = sorted(settled)
        for first in range(0, len(names), 8):
            lines.append(".ic " + " ".join(f"v({node})={settled[node]:.6f}" for node in names[first:first + 8]))

    # A 1.5 ps step limit keeps the slicer clock crossings within 0.5 ps of a 1 ps limit, and 2 ps does not.
    stop = setup["stop"]
    start = setup["measure_from"]
    lines.append(f".options {OPTIONS}")
    lines.append(f".tran 1p {stop:.4e} 0 {MAX_STEP} uic")
    for group in ["tx_data", "tx_clock", "tx_shared", "rx_data", "rx_clock"]:
        lines.append(f".meas tran current_{group} avg i(V{group}) from={start:.4e} to={stop:.4e}")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("set numdgt=12")

    # keep only the vectors read back, not every node of the slice
    digital = " ".join(f"v(rx_data{lane})" for lane in range(8)) + " v(rx_clock_2g)"
    analog = " ".join(ANALOG)
    currents = " ".join(f"i(V{group})" for group in ["tx_data", "tx_clock", "tx_shared", "rx_data", "rx_clock"])
    lines.append(f"save {digital} {analog if record_analog else ''} {currents}")
    lines.append("run")
    lines.append(f"wrdata rx.txt {digital}")
    if record_analog:
        lines.append(f"wrdata analog.txt {analog}")
    lines.append("echo lane_run_complete")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def child_cpu():
    """User and system CPU seconds of every child process waited for so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cost_figures(cpu_s, bits_simulated, bits_compared):
    """CPU seconds and simulated bit times of one bench run, and each per compared bit."""
    for name, value in [("cpu_s", cpu_s), ("bits_simulated", bits_simulated), ("bits_compared", bits_compared)]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not numpy.isfinite(value) or value <= 0:
            raise BenchError(f"{name} must be a positive number, not {value!r}")
    if bits_compared > bits_simulated:
        raise BenchError(f"{bits_compared} bits compared but only {bits_simulated:.0f} simulated")
    return {"cpu_s": round(cpu_s, 1), "bits_simulated": int(round(bits_simulated)),
            "simulated_per_compared_bit": round(bits_simulated / bits_compared, 4),
            "cpu_s_per_compared_bit": round(cpu_s / bits_compared, 3)}


def run_deck(setup, views, folder, corner, record_analog=True):
    text = deck(setup, views, record_analog)
    started = time.time()
    SIMULATED.append(setup["stop"] / UI)
    log = sim.run(text, folder, "lane", corner, timeout=5400, cells=setup["mode"] != "standins")
    if "lane_run_complete" not in log:
        raise BenchError(f"run {setup['name']} ended early, see {folder}/lane.log")
    figures = {}
    for match in re.finditer(r"^(current_\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        figures[match.group(1)] = float(match.group(2))
    if len(figures) != 5:
        raise BenchError(f"run {setup['name']}: supply currents missing from {folder}/lane.log")
    figures["wall_s"] = time.time() - started
    return figures


# stimulus

def prbs_stream(seed, count):
    return lanemeasure.prbs(7, count, seed=seed)


def aggressor_pwl(seed, count, first_edge, edge, swing):
    bits = lanemeasure.prbs(7, count, seed=seed)
    starts = first_edge + UI * numpy.arange(count) - edge / 2
    return bit_pwl(bits, starts, edge, swing)


# received words

def received_bits(folder, measure_from):
    """Sample the deserialiser's byte at each rising edge of its 2 GHz clock."""
    time_axis, columns = lanemeasure.read_wave(folder / "rx.txt")
    clock = columns["v(rx_clock_2g)"]
    high = numpy.max(clock)
    if high < 0.3:
        raise BenchError(f"{folder}: the RX 2 GHz clock never rose")
    rising = numpy.nonzero((clock[:-1] < high / 2) & (clock[1:] >= high / 2))[0]
    edges = [time_axis[i] + (high / 2 - clock[i]) / (clock[i + 1] - clock[i]) * (time_axis[i + 1] - time_axis[i])
             for i in rising]
    edges = numpy.array([t for t in edges if t >= measure_from])
    if len(edges) < 4:
        raise BenchError(f"{folder}: too few RX word clock edges")
    bits = []
    for lane in range(8):
        values = lanemeasure.sample(time_axis, columns[f"v(rx_data{lane})"], edges)
        bits.append(values > high / 2)
    return numpy.array(bits).T.reshape(-1).astype(numpy.uint8), edges


def arguments(name, runs, words, jobs, cost=False):
    """Command line shared by the lane and TX benches."""
    parser = argparse.ArgumentParser(description=f"coulane {name} bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "runs" / name)))
    parser.add_argument("--runs", type=int, default=runs)
    parser.add_argument("--words", type=int, default=words, help="measured words per run")
    parser.add_argument("--jobs", type=int, default=jobs)
    parser.add_argument("--views", choices=["transistors", "fill", "standins"], default="transistors",
                        help="fill and standins put behavioural blocks in the lane; they never count as a pass")
    if cost:
        parser.add_argument("--cost-ns", type=float,
                            help="only run the first lane run's deck for this long at fixed codes, to time it")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", sim.corner_values(args.corner)["vdd"]))
    return args, folder, vdd


def main():
    args, folder, vdd = arguments("lane", runs=2, words=64, jobs=2, cost=True)
    started = time.time()

    try:
        views, standins = choose_views(args.views)
        print(f"lane: corner {args.corner}, vdd {vdd}, stand-ins: {', '.join(standins) or 'none'}", flush=True)
        if args.cost_ns is None:
            result = bench(args, folder, views, vdd)
        else:
            result = cost_deck(args, folder, views, vdd)
    except (BenchError, lanemeasure.MeasureError, RuntimeError, bitalign.AlignError) as error:
        print(f"lane: FAILED: {error}", flush=True)
        sys.exit(1)

    result["standin_blocks"] = len(standins)
    result["lane_wall_s"] = round(time.time() - started, 1)
    for name, value in result.items():
        print(f"{name} = {value}")


def duty_bench():
    sys.path.insert(0, str(ROOT / "benches" / "duty"))
    import duty  # noqa: E402
    return duty


def lane_node(name):
    """A node of the duty bench's deck as the lane deck names it."""
    duty = duty_bench()
    if name == duty.PAD:
        return "rx_clock_pad"
    if name.startswith(("xrx_data.", "xrx_clock.")):
        return "xslice." + name
    raise BenchError(f"no lane name for the settle deck's node {name}")


def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b", netlist, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def deskew_plates(netlist=None, lane_text=None):
    """The deskew line's load plates, named inside the RX data lane.

    A plate is a node of the line held at vdd through a resistor, whose capacitor to the chain settles through it.
    """
    if lane_text is None:
        lane_text = (ROOT / "spice" / "rx_data_lane.spice").read_text()
    instance = re.search(r"^(X\w+)\s.*\sdeskew_line\s*$", lane_text.replace("\n+", " "), re.M)
    if not instance:
        raise BenchError("no deskew line instance in the RX data lane")
    line = subcircuit(sim.cell_netlists() if netlist is None else netlist, "deskew_line")
    ports = line.splitlines()[0].split()[2:]
    plates = set()
    for fields in (text.split() for text in line.splitlines()):
        if fields and fields[0][0] in "Rr" and "vdd" in fields[1:3]:
            other = fields[1] if fields[2] == "vdd" else fields[2]
            if other not in ports:
                plates.add(other)
    if not plates:
        raise BenchError("the deskew line has no plates held at vdd")
    return [f"{instance.group(1).lower()}.{plate}" for plate in sorted(plates)]


def settle_clock_path(corner, folder, code, vdd):
    """Settle the RX clock path at the code in the duty bench's deck; return its slow nodes as the lane names them.

    The slow nodes are the duty loop's (both filter sections, the amplifier and the integrator), the clock
    receiver's self-bias with the pad that holds the other plate of its coupling capacitor, and the deskew line's
    load plates, which settle through 1 Mohm. Each takes its mean over the deck's last window.
    """
    duty = duty_bench()
    loop = duty.SLOW_NODES + [node for node in LOOP_NODES if node not in duty.SLOW_NODES]
    nodes = [f"xrx_data.{node}" for node in loop + deskew_plates()] + [duty.RECEIVER_BIAS, duty.PAD]

    # the duty bench's settle deck, recording every slow node
    stop = SETTLE_STOP.get(os.environ.get("SIGNOFF_PROCESS", corner), SETTLE_STOP_OTHERS)
    text = duty.deck(f"settle_{code}", corner, code, 0.0, stop)
    for command in ("save", "wrdata duty.txt"):
        found = re.findall(rf"^{command} (.*)$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"the duty bench's deck has {len(found)} '{command}' lines, not one")
        extra = [f"v({node})" for node in nodes if f"v({node})" not in found[0].split()]
        text = re.sub(rf"^{command} .*$", lambda match: match.group(0) + " " + " ".join(extra), text, flags=re.M)
    print(f"lane: settle deck at deskew code {code}, {stop * 1e9:.0f} ns from zero charge, in {folder}", flush=True)
    log = sim.run(text, folder, "duty", corner, timeout=3600)
    if "duty_run_complete" not in log:
        raise BenchError(f"the settle deck ended early, see {folder}/duty.log")

    # CK high time and drift over the last windows, and the nodes' means over the last one
    time_axis, columns = lanemeasure.read_wave(pathlib.Path(folder) / "duty.txt")
    cycles = duty.dutymeasure.high_times(time_axis, duty.dutymeasure.column(columns, "v(xrx_data.ck)"), vdd / 2)
    high, drift = duty.dutymeasure.settled_high(cycles, duty.WINDOW_CYCLES)
    means = duty.node_means(time_axis, columns, nodes, cycles.rises[-duty.WINDOW_CYCLES], time_axis[-1])
    return Start({lane_node(name): value for name, value in means.items()}, high * 1e12, drift * 1e12)


def aggressor_open(tx_high_v):
    """Open-circuit level of an aggressor source whose 40 ohm into the 50 ohm trace gives the victim's high level."""
    return round(tx_high_v * (50 + 40) / 50, 4)


def usable(start):
    """Whether a settle deck's state may start the runs: its CK high time within the tolerance, drifting or not."""
    return abs(start.ck_high_ps * 1e-12 - UI) <= CK_TOLERANCE


def choose_codes(args, folder, views, vdd):
    """Return the codes, the clock path's settled nodes and the victim's edge timing as a dictionary.

    The codes are the ones the logic finds on the model at this corner for the slice's lane, whose slicers
    are nominal. The model's extraction also gives the victim's timing at the TX pad, which places the
    aggressors: victim_edge_s (its mid-level crossings modulo one UI), edge_s (its 0 to 100 % edge time) and
    tx_high_v. The RX clock path's slow nodes then come from the duty bench's settle deck at the trained code.
    """
    sys.path.insert(0, str(ROOT / "benches" / "model"))
    import model  # noqa: E402

    print(f"lane: training on the model at {args.corner}", flush=True)
    found = model.train(args.corner, folder / "model", LANE, offset_spread=False)
    codes = {name: int(found[name]) for name in ("even_code", "odd_code", "deskew_code")}
    for name in ("victim_edge_s", "edge_s", "tx_high_v"):
        if name not in found:
            raise BenchError(f"the model's extraction gave no {name}")
        codes[name] = float(found[name])
    codes["aggressor_open_v"] = aggressor_open(codes["tx_high_v"])
    codes["codes_from_logic"] = int(found["codes_from"] == "the logic on the model")
    codes["model_eye_height_mv"] = float(found["model_eye_height_mv"])
    codes["model_eye_width_ui"] = float(found["model_eye_width_ui"])
    print(f"lane: codes from {found['codes_from']}: deskew {codes['deskew_code']}, even {codes['even_code']},"
          f" odd {codes['odd_code']}; model eye {codes['model_eye_height_mv']:.1f} mV"
          f" {codes['model_eye_width_ui']:.3f} UI", flush=True)

    # A settle deck that fails or ends outside the tolerance leaves the runs to start from zero charge, so the
    # eye is still measured. One that still drifts but ends inside it starts them from its last nodes.
    codes["settled_nodes"] = {}
    try:
        start = settle_clock_path(args.corner, folder / "duty", codes["deskew_code"], vdd)
    except (BenchError, RuntimeError, lanemeasure.MeasureError, duty_bench().dutymeasure.DutyError) as error:
        print(f"lane: the settle deck gave no state ({error}), so the runs start from zero charge", flush=True)
        return codes
    codes["settled_ck_high_ps"] = start.ck_high_ps
    codes["settle_drift_ps"] = start.drift_ps
    print(f"lane: settle deck ends with CK high {start.ck_high_ps:.2f} ps, drifting {start.drift_ps:+.2f} ps over"
          f" its last window of {duty_bench().WINDOW_CYCLES} cycles", flush=True)
    if not usable(start):
        print(f"lane: that is more than {CK_TOLERANCE * 1e12:.0f} ps from {UI * 1e12} ps, so the runs start from"
              " zero charge", flush=True)
        return codes
    codes["settled_nodes"] = start.nodes
    print(f"lane: the runs start {len(start.nodes)} slow nodes of the RX clock path from the settle deck", flush=True)
    return codes


def warmup_words(corner):
    """Start-up words ahead of the first compared one at the corner's process."""
    return WARMUP_WORDS.get(os.environ.get("SIGNOFF_PROCESS", corner), WARMUP_WORDS_OTHERS)


def run_length(words, warmup):
    """Words sent and stop time of a run that compares the given words after the start-up words.

    The run goes on for TAIL_WORDS words after the last compared one, which leaves every compared bit its
    received bit at a lag of up to 8 * TAIL_WORDS bits, whatever the RX word clock's phase.
    """
    total = warmup + words + TAIL_WORDS
    return total, word_edge(total)


def run_setup(index, mode, codes, vdd, total, stop, warmup):
    """Setup of lane run index, which sends total words and compares those after the start-up words.

    Even runs place the aggressor edges half a UI from the victim's and odd runs align them, each run with
    its own PRBS seeds.
    """
    phase = 0.5 if index % 2 == 0 else 0.0
    first_edge = codes["victim_edge_s"] + phase * UI
    aggressors = {}
    for number, name in enumerate(["aggressor1", "aggressor2", "clock_aggressor1", "clock_aggressor2"]):
        aggressors[name] = aggressor_pwl(17 + 8 * index + number, 8 * total, first_edge,
                                         codes["edge_s"], codes["aggressor_open_v"])
    return {"name": f"run{index}", "mode": mode, "words": total, "vdd": vdd,
            "bits": prbs_stream(3 + 11 * index, 8 * total),
            "even_code": codes["even_code"], "odd_code": codes["odd_code"],
            "deskew_code": codes["deskew_code"], "settled_nodes": codes["settled_nodes"],
            "aggressors": aggressors, "aggressor_ohm": 40, "aggressor_phase_ui": phase,
            "stop": stop, "warmup_words": warmup, "measure_from": word_edge(warmup)}


def bench(args, folder, views, vdd):
    """Take the codes from the logic on the model, then compare PRBS bits over the parallel runs."""
    cpu_before = child_cpu()
    SIMULATED.clear()
    codes = choose_codes(args, folder, views, vdd)
    codes_cpu = child_cpu() - cpu_before
    print(f"lane: codes and settled loop in {codes_cpu:.0f} CPU s", flush=True)

    # With doubled wire loads only the eye is read, so one shorter run serves.
    runs, words = args.runs, args.words
    wire_scale = float(os.environ.get("SIGNOFF_WIRE_SCALE", "1"))
    if wire_scale != 1.0:
        runs, words = 1, EYE_ONLY_WORDS
        print(f"lane: wire_scale {wire_scale}, so one run of {words} words for the eye", flush=True)

    # main runs, half of them with aggressor edges half a UI from the victim's, half aligned
    warmup = warmup_words(args.corner)
    total, stop = run_length(words, warmup)
    setups = [run_setup(index, args.views, codes, vdd, total, stop, warmup) for index in range(runs)]
    print(f"lane: {len(setups)} runs, {args.jobs} at a time", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_deck, s, views, folder / s["name"], args.corner) for s in setups]
        results = [future.result() for future in futures]

    # A run whose RX clock or bytes fail still gives its eye at the slicer input, which needs no clock, and the
    # CK high time is taken apart from the bytes, so a late clock fails only its own figure.
    errors = compared = 0
    heights, widths, start_highs, before_highs, failed = [], [], [], [], []
    for setup, figures in zip(setups, results):
        run_folder = folder / setup["name"]
        eye, t_first = slicer_eye(run_folder, setup)
        heights.append(eye.height_v)
        widths.append(eye.width_ui)
        print(f"lane: {setup['name']} aggressor phase {setup['aggressor_phase_ui']} UI: eye "
              f"{eye.height_v * 1e3:.1f} mV {eye.width_ui:.3f} UI centred at "
              f"{t_first + eye.best_phase_ui * UI:.4e} s, {figures['wall_s']:.0f} s wall", flush=True)
        try:
            start_high, before_high = ck_high_at_start(run_folder, t_first, vdd)
        except (BenchError, lanemeasure.MeasureError) as error:
            print(f"lane: {setup['name']}: no CK high time at the first compared bit: {error}", flush=True)
        else:
            start_highs.append(start_high)
            before_highs.append(before_high)
            print(f"lane: {setup['name']}: CK high {start_high * 1e12:.2f} ps over the {START_CYCLES} cycles from"
                  f" the first compared bit at {t_first:.4e} s, {before_high * 1e12:.2f} ps over the "
                  f"{BEFORE_CYCLES} before it", flush=True)
        try:
            print(f"lane: {setup['name']}: CK high {ck_high_at_end(run_folder, vdd) * 1e12:.2f} ps over the run's"
                  f" last {END_CYCLES} cycles", flush=True)
        except lanemeasure.MeasureError as error:
            print(f"lane: {setup['name']}: no CK high time at the run's end: {error}", flush=True)
        try:
            received, _ = received_bits(run_folder, setup["measure_from"])
            sent = setup["bits"][8 * warmup:8 * (warmup + words)]
            run_errors, run_compared, lag = compare_runs(sent, received, setup["name"])
        except (BenchError, lanemeasure.MeasureError) as error:
            print(f"lane: {setup['name']}: FAILED to receive: {error}", flush=True)
            failed.append(setup["name"])
            continue
        print(f"lane: {setup['name']}: {run_errors} errors in {run_compared} bits, lag {lag}", flush=True)
        errors += run_errors
        compared += run_compared

    # energy of the link: the data lane plus a sixteenth of the clock lane and shared clock path
    power = {group: -numpy.mean([r[f"current_{group}"] for r in results]) * vdd
             for group in ["tx_data", "tx_clock", "tx_shared", "rx_data", "rx_clock"]}
    data_lane = power["tx_data"] + power["rx_data"]
    clock_lane = power["tx_clock"] + power["rx_clock"]
    shared = power["tx_shared"]

    # model against transistors on the eye at the slicer input
    height_mv = min(heights) * 1e3
    width_ui = min(widths)
    height_error = lanemeasure.relative_error_pct(codes["model_eye_height_mv"], height_mv)
    width_error = lanemeasure.relative_error_pct(codes["model_eye_width_ui"], width_ui)

    # Report the errors under their own name when the logic did not train, so no PRBS row can pass on codes
    # that the logic did not find, and none at all when a run could not be received.
    figures = {}
    if failed:
        print(f"lane: {len(failed)} runs not received ({', '.join(failed)}), so no errors are reported", flush=True)
        figures["runs_not_received"] = len(failed)
    else:
        errors_name = "bit_errors" if codes["codes_from_logic"] else "bit_errors_with_model_eye_codes"
        if not codes["codes_from_logic"]:
            print("lane: the logic did not train on the model, so bit_errors is not reported", flush=True)
        figures[errors_name] = errors
        figures["bits_compared"] = compared
    if len(start_highs) == len(setups):
        worst_start = lanemeasure.farthest(start_highs, UI)
        worst_before = lanemeasure.farthest(before_highs, UI)
        figures["ck_high_at_start_ps"] = round(worst_start * 1e12, 2)
        figures["ck_high_error_at_start_ps"] = round(abs(worst_start - UI) * 1e12, 2)
        figures["ck_high_before_first_bit_ps"] = round(worst_before * 1e12, 2)
    if "settled_ck_high_ps" in codes:
        figures["settled_ck_high_ps"] = round(codes["settled_ck_high_ps"], 2)
        figures["settle_drift_ps"] = round(codes["settle_drift_ps"], 3)
    figures["settled_start_nodes"] = len(codes["settled_nodes"])

    # CPU of every ngspice run, training and settling included
    cpu_s = child_cpu() - cpu_before
    if compared:
        figures.update(cost_figures(cpu_s, sum(SIMULATED), compared))
    else:
        figures.update({"cpu_s": round(cpu_s, 1), "bits_simulated": int(round(sum(SIMULATED)))})
    return {**figures,
            "eye_height_mv": round(height_mv, 2), "eye_width_ui": round(width_ui, 4),
            "energy_pj_per_bit": round(lanemeasure.energy_per_bit(data_lane, clock_lane, shared) * 1e12, 4),
            "energy_charged_pj_per_bit": round(
                lanemeasure.energy_per_bit_charged(data_lane, clock_lane, shared) * 1e12, 4),
            "data_lane_mw": round(data_lane * 1e3, 3), "clock_lane_mw": round(clock_lane * 1e3, 3),
            "shared_clock_mw": round(shared * 1e3, 3),
            "even_code": codes["even_code"], "odd_code": codes["odd_code"], "deskew_code": codes["deskew_code"],
            "codes_from_logic": codes["codes_from_logic"],
            "model_eye_height_mv": round(codes["model_eye_height_mv"], 2),
            "model_eye_width_ui": round(codes["model_eye_width_ui"], 4),
            "model_height_error_pct": round(height_error, 2), "model_width_error_pct": round(width_error, 2),
            "tx_high_mv": round(codes["tx_high_v"] * 1e3, 1), "codes_cpu_s": round(codes_cpu, 1)}


def cost_setup(stop, mode, vdd):
    """Setup of the cost deck: the first lane run, stopped at stop, at the fixed codes and from zero charge."""
    if isinstance(stop, bool) or not isinstance(stop, (int, float)) or not numpy.isfinite(stop):
        raise BenchError(f"the cost deck's length must be a number, not {stop!r}")
    if stop <= word_edge(1):
        raise BenchError(f"the cost deck needs more than {word_edge(1) * 1e9:.2f} ns, not {stop * 1e9:.2f} ns")
    codes = {**COST_CODES, "aggressor_open_v": aggressor_open(COST_CODES["tx_high_v"]), "settled_nodes": {}}
    total = int(numpy.ceil((stop - word_edge(0)) / WORD)) + 1
    setup = run_setup(0, mode, codes, vdd, total, stop, 0)
    setup["name"] = "cost"
    return setup


def cost_deck(args, folder, views, vdd):
    """Run the cost deck for args.cost_ns; return its CPU figures."""
    stop = args.cost_ns * 1e-9
    setup = cost_setup(stop, args.views, vdd)
    print(f"lane: cost deck of {stop * 1e9:.2f} ns at {args.corner}, deskew {setup['deskew_code']}, even"
          f" {setup['even_code']}, odd {setup['odd_code']}, no settled nodes, in {folder / 'cost'}", flush=True)
    cpu_before = child_cpu()
    figures = run_deck(setup, views, folder / "cost", args.corner)
    cpu_s = child_cpu() - cpu_before
    return {"cost_cpu_s": round(cpu_s, 2), "cost_simulated_ns": round(stop * 1e9, 3),
            "cost_cpu_s_per_ns": round(cpu_s / (stop * 1e9), 3), "cost_wall_s": round(figures["wall_s"], 1)}


def ck_crossings(folder, vdd):
    time_axis, columns = lanemeasure.read_wave(folder / "analog.txt")
    clock = columns["v(xslice.xrx_data.ck)"]
    rising = bitalign.crossings(time_axis, clock, vdd / 2, rising=True)
    falling = bitalign.crossings(time_axis, clock, vdd / 2, rising=False)
    return rising, falling, time_axis[-1]


def ck_high_at_start(folder, t_first, vdd):
    """Mean CK high time at the slicer pins over the cycles from the first compared bit, and just before it."""
    rising, falling, _ = ck_crossings(folder, vdd)
    return (lanemeasure.high_time_after(rising, falling, t_first, START_CYCLES),
            lanemeasure.high_time_before(rising, falling, t_first, BEFORE_CYCLES))


def ck_high_at_end(folder, vdd):
    """Mean CK high time at the slicer pins over the run's last whole cycles."""
    rising, falling, end = ck_crossings(folder, vdd)
    return lanemeasure.high_time_before(rising, falling, end, END_CYCLES)


def compare_runs(sent, received, name):
    """Compare at the unique best lag, or report the fewest errors at any lag when no lag is unique."""
    try:
        return lanemeasure.compare_at_lag(sent, received, MAX_LAG)
    except lanemeasure.MeasureError as error:
        if "tie" not in str(error):
            raise
    compared = min(len(sent), len(received) - MAX_LAG)
    counts = [lanemeasure.compare_bits(sent[:compared], received[lag:lag + compared], 0)[0]
              for lag in range(MAX_LAG + 1)]
    print(f"lane: {name}: no unique alignment, so the fewest errors at any lag are reported", flush=True)
    return min(counts), compared, None


def slicer_eye(folder, setup):
    """Known-data eye at the slicer input over the compared window."""
    time_axis, columns = lanemeasure.read_wave(folder / "analog.txt")
    values = columns["v(xslice.xrx_data.slicer_in)"]
    return window_eye(time_axis, values, setup)


def window_eye(time_axis, values, setup):
    """Eye over the bits sent from the first measured word on, wherever the latency puts them."""
    start = setup["measure_from"]
    bits = setup["bits"][8 * setup["warmup_words"]:]
    t_first = bitalign.locate(time_axis, values, bits, UI, start, start + LATENCY_WORDS * WORD)
    count = min(len(bits), int((time_axis[-1] - 0.1e-9 - t_first) / UI))
    return lanemeasure.eye(time_axis, values, bits[:count], t_first, UI), t_first


if __name__ == "__main__":
    main()
