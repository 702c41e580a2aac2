#!/usr/bin/env python3
"""coulane TX bench"""
import concurrent.futures
import pathlib
import re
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
import trip_eye  # noqa: E402
from lane import UI, BenchError  # noqa: E402

LEVELS = ["tx_clock_spine", "tx_divided_clock_spine", "tx_data_lane", "tx_clock_lane"]
CELLS = ["tx_clock_buffer", "tx_divided_clock_buffer", "clock_divider", "clock_divider_free", "cmos_latch", "cmos_mux2",
         "tx_selector", "tx_predriver", "tx_driver", "rx_termination"]
GENERATED = {name: lane.GENERATED[name] for name in ["package_channel", "tx_serialiser", "tx_clocking"]}
WARMUP_WORDS = 3
LATENCY_WORDS = 3
SHORTEST_RUN = 4
SEEDS = [0x5A, 0x21, 0x4D, 0x13]
RECORD = ["v(xtx.out)", "v(xtx.outb)", "v(xtx.driver_out)", "v(tx_pad)", "v(rx_pad)", "v(clock_2g)",
          "v(lane_ck)", "v(lane_4g)", "v(lane_2g)", "v(xtx.xserialiser.even)", "v(xtx.xserialiser.odd)"]
RETIMER_INPUTS = ["v(xtx.xserialiser.even)", "v(xtx.xserialiser.odd)"]
SHORTEST_MARGIN_RECORD = 8
DATA_LANE = ROOT / "spice" / "tx_data_lane.spice"
TRIP_STEP = 1e-3


# views

def choose_views(mode):
    """Return the SPICE that the deck adds and the list of blocks that are stand-ins, as the lane bench does."""
    return lane.choose_views(mode, CELLS, GENERATED, LEVELS)


# decks

def quiet_channel(name, tx, rx):
    """Package channel with both aggressors quiet and terminated at both ends."""
    lines = [f"X{name} {tx} {rx} {name}_a1tx {name}_a1rx {name}_a2tx {name}_a2rx 0 package_channel"]
    for port in ["a1tx", "a1rx", "a2tx", "a2rx"]:
        lines.append(f"R{name}_{port} {name}_{port} 0 {{50*res_scale}}")
    return lines


def transient_deck(setup, views):
    words = setup["words"]
    bits = setup["bits"]
    vdd = setup["vdd"]
    lines = [f"coulane tx half {setup['name']}", views]
    lines.append("Vsupply vdd 0 {vdd}")

    # clock source behind 100 ohm, 15 ps edges, and reset
    lines.append(f"Vclock clock_source 0 pulse(0 {{vdd}} {lane.CLOCK_DELAY} 15p 15p 47.5p 125p)")
    lines.append("Rclock clock_source clock_in {100*res_scale}")
    lines.append(f"Vreset reset_source 0 pwl(0 {{vdd}} {lane.RESET_END} {{vdd}} {lane.RESET_END + 20e-12} 0)")
    lines.append("Rreset reset_source reset {1k*res_scale}")

    # data from the RTL's output flops: 500 ohm, 15 ps edges, 250 ps after each 2 GHz edge
    starts = lane.tx_word_edges(words) + 250e-12
    for index in range(8):
        lane_bits = bits[index::8][:words]
        lines.append(f"Vdata{index} data{index}_source 0 {lane.bit_pwl(lane_bits, starts, 15e-12, vdd)}")
        lines.append(f"Rdata{index} data{index}_source data{index} {{500*res_scale}}")

    # TX clocking, spines, data lane and clock lane
    lines.append("Xclocking clock_in reset ck ckb clock_4g clock_4gb clock_2g clock_2gb word_clock vdd 0 tx_clocking")
    lines.append("Xspine ck ckb lane_ck lane_ckb 0 tx_clock_spine")
    lines.append("Xdivided_spine clock_4g clock_4gb clock_2g clock_2gb lane_4g lane_4gb lane_2g lane_2gb 0 "
                 "tx_divided_clock_spine")
    lines.append("Xtx data0 data1 data2 data3 data4 data5 data6 data7 lane_2g lane_2gb lane_4g lane_4gb")
    lines.append("+ lane_ck lane_ckb tx_pad vdd 0 tx_data_lane")
    lines.append("Xtx_clock lane_ck lane_ckb tx_clock_pad vdd 0 tx_clock_lane")

    # channels and RX terminations
    lines += quiet_channel("channel", "tx_pad", "rx_pad")
    lines.append("Xtermination rx_pad vdd 0 rx_termination")
    lines += quiet_channel("clock_channel", "tx_clock_pad", "rx_clock_pad")
    lines.append("Xclock_termination rx_clock_pad vdd 0 rx_termination")

    # Skip the operating point and start every node at 0 V, because at ff (-40 C) the operating point of the
    # serialiser fails even with gmin and source stepping. Reset and the warm-up words flush the start-up state.
    lines.append(f".tran 1p {setup['stop']:.4e} 0 2p uic")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("run")
    lines.append("wrdata tx.txt " + " ".join(RECORD))
    lines.append("echo tx_run_complete")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def source_deck(views, in_level, inb_level):
    """DC deck of the pre-driver and driver with up held high, loaded as in the lane."""
    lines = ["coulane tx source impedance", views]
    lines.append("Vsupply vdd 0 {vdd}")

    # hold the pre-driver inputs at the selector's levels for a one, behind its 600 ohm load
    lines.append(f"Vin in_source 0 {in_level:.4f}")
    lines.append("Rin in_source in {600*res_scale}")
    lines.append(f"Vinb inb_source 0 {inb_level:.4f}")
    lines.append("Rinb inb_source inb {600*res_scale}")
    lines.append("Xpredriver in inb up down vdd 0 tx_predriver")
    lines.append("Xdriver up down driver_out vdd 0 tx_driver")

    # pad route as in tx_data_lane, then channel, termination and the extra DC load
    lines.append("Vsense driver_out route 0")
    lines.append("Rroute route pad {1*res_scale}")
    lines.append("Croute route 0 {12f*wire_scale}")
    lines += quiet_channel("channel", "pad", "far")
    lines.append("Xtermination far vdd 0 rx_termination")
    lines.append("Iload pad 0 dc 0")

    # print each operating point before the next one replaces its vectors
    lines.append(".control")
    lines.append("op")
    lines.append("let pad0 = v(pad)")
    lines.append("let current0 = i(vsense)")
    lines.append("let up_level = v(up)")
    lines.append("let supply_level = v(vdd)")
    lines.append("print pad0 current0 up_level supply_level")
    lines.append("alter iload dc = 1m")
    lines.append("op")
    lines.append("let pad1 = v(pad)")
    lines.append("let current1 = i(vsense)")
    lines.append("print pad1 current1")
    lines.append("echo source_run_complete")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def predriver_inputs(netlists, data_lane_text):
    """Selector output node on each pre-driver input pin of the data lane, with the lane's pre-driver and
    driver lines."""
    selector = trip_eye.instance_pins(data_lane_text, "Xselector", trip_eye.subckt_ports(netlists, "tx_selector"))
    predriver = trip_eye.instance_pins(data_lane_text, "Xpredriver",
                                       trip_eye.subckt_ports(netlists, "tx_predriver"))
    outputs = {selector["out"], selector["outb"]}
    inputs = {pin: node for pin, node in predriver.items() if node in outputs}
    if len(inputs) != 2:
        raise BenchError(f"the pre-driver takes {len(inputs)} of the selector's two outputs")
    for chain in trip_eye.CHAINS:
        if chain not in predriver:
            raise BenchError(f"the pre-driver has no port {chain}")
    lines = [line for line in data_lane_text.splitlines() if line.split()[:1] in (["Xpredriver"], ["Xdriver"])]
    return inputs, predriver, lines


def trip_deck(views, vdd, inputs, predriver, lines):
    """DC sweeps of each pre-driver input pin in turn, with the other at mid-supply and the driver as load."""
    deck = ["coulane tx pre-driver trip points", views, "Vsupply vdd 0 {vdd}"]
    for node in inputs.values():
        deck.append(f"Vsel_{node} {node} 0 {{vdd/2}}")
    deck += [re.sub(r"\bvss\b", "0", line) for line in lines]
    deck.append(".control")
    deck.append("set wr_singlescale")
    deck.append("set wr_vecnames")
    for node in inputs.values():
        deck.append(f"dc Vsel_{node} 0 {vdd:.4f} {TRIP_STEP}")
        deck.append(f"wrdata trip_{node}.txt v({node}) v({predriver['up']}) v({predriver['down']})")
    deck.append("echo trip_run_complete")
    deck.append(".endc")
    deck.append(".end")
    return "\n".join(deck) + "\n"


def read_sweep(path, columns):
    """Columns of a wrdata sweep by name."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the trip sweep {path}: {error}") from None
    if any(name not in names for name in columns) or data.shape[1] != len(names) or len(data) < 10:
        raise BenchError(f"the trip sweep {path} does not hold {', '.join(columns)}")
    return {name: data[:, names.index(name)] for name in columns}


def run_trips(views, folder, corner, mode, vdd):
    """Trip point of each pre-driver chain and the selector node that feeds it, on transistors."""
    inputs, predriver, lines = predriver_inputs(sim.cell_netlists(), DATA_LANE.read_text())
    log = sim.run(trip_deck(views, vdd, inputs, predriver, lines), folder, "trip", corner, timeout=600,
                  cells=mode != "standins")
    if "trip_run_complete" not in log:
        raise BenchError(f"trip point run ended early, see {folder}/trip.log")
    sweeps = {}
    for pin, node in inputs.items():
        names = [f"v({node})", f"v({predriver['up']})", f"v({predriver['down']})"]
        columns = read_sweep(folder / f"trip_{node}.txt", names)
        sweeps[pin] = (columns[names[0]], {"up": columns[names[1]], "down": columns[names[2]]})
    trips = trip_eye.trip_points(sweeps, vdd)
    return {chain: (inputs[pin], level) for chain, (pin, level) in trips.items()}


def run_transient(setup, views, folder, corner):
    started = time.time()
    log = sim.run(transient_deck(setup, views), folder, "tx", corner, timeout=1800,
                  cells=setup["mode"] != "standins")
    if "tx_run_complete" not in log:
        raise BenchError(f"run {setup['name']} ended early, see {folder}/tx.log")
    return time.time() - started


def source_ohm(views, folder, corner, mode, in_level, inb_level):
    """Source impedance with up high, from the pad voltage at two DC load currents."""
    log = sim.run(source_deck(views, in_level, inb_level), folder, "source", corner, timeout=600,
                  cells=mode != "standins")
    if "source_run_complete" not in log:
        raise BenchError(f"source impedance run ended early, see {folder}/source.log")
    values = {}
    for match in re.finditer(r"^(pad[01]|current[01]|up_level|supply_level)\s*=\s*([-+0-9.eE]+)", log, re.M):
        values[match.group(1)] = float(match.group(2))
    if len(values) != 6:
        raise BenchError(f"source impedance: operating points missing from {folder}/source.log")
    if values["up_level"] < 0.9 * values["supply_level"]:
        raise BenchError(f"source impedance: up is {values['up_level']:.3f} V, not high")
    step = values["current1"] - values["current0"]
    if step <= 1e-4:
        raise BenchError(f"source impedance: the driver current moved by {step * 1e3:.3f} mA only")
    return (values["pad0"] - values["pad1"]) / step, values


# measurements

def run_levels(time_axis, values, bits, t_first, ui, shortest=SHORTEST_RUN, where="last"):
    """Median level in every run of at least `shortest` ones, and of zeros, at the centre of its last or middle bit."""
    bits = numpy.asarray(bits)
    levels = {}
    for bit in (1, 0):
        instants = []
        length = 0
        for index, value in enumerate(bits):
            length = length + 1 if value == bit else 0
            ends = index + 1 == len(bits) or bits[index + 1] != bit
            if value == bit and ends and length >= shortest:
                chosen = index if where == "last" else index - length // 2
                instants.append(t_first + (chosen + 0.5) * ui)
        instants = [t for t in instants if time_axis[0] <= t <= time_axis[-1]]
        if not instants:
            raise BenchError(f"no run of {shortest} {'ones' if bit else 'zeros'} inside the record")
        levels[bit] = float(numpy.median(lanemeasure.sample(time_axis, values, instants)))
    return levels[1], levels[0]


def launch_offset(time_axis, clock, setup):
    """Delay from the measured 2 GHz rising edge to each data launch, earliest and latest."""
    high = float(numpy.max(clock))
    edges = bitalign.crossings(time_axis, clock, high / 2, rising=True)
    edges = edges[edges > lane.RESET_END]
    launches = lane.tx_word_edges(setup["words"]) + 250e-12
    offsets = [launch - edges[edges <= launch][-1] for launch in launches
               if (edges <= launch).any() and launch < time_axis[-1]]
    if len(offsets) < 4:
        raise BenchError(f"{setup['name']}: the 2 GHz clock does not toggle after reset")
    return min(offsets), max(offsets)


def retimer_margins(time_axis, clock, inputs, level, start):
    """Worst time from an input crossing to the next rising clock edge (setup) and from an edge to the next
    input crossing (hold), over the clock edges after start that have input crossings on both sides."""
    edges = bitalign.crossings(time_axis, clock, level, rising=True)
    edges = edges[edges >= start]
    changes = numpy.sort(numpy.concatenate(
        [numpy.concatenate([bitalign.crossings(time_axis, values, level, rising=True),
                            bitalign.crossings(time_axis, values, level, rising=False)]) for values in inputs]))
    changes = changes[changes >= start]
    edges = edges[(edges > changes[0]) & (edges < changes[-1])] if changes.size else edges[:0]
    if edges.size < SHORTEST_MARGIN_RECORD:
        raise BenchError(f"only {edges.size} clock edges at the retimer lie between its input changes")
    before = changes[numpy.searchsorted(changes, edges, side="left") - 1]
    after = changes[numpy.searchsorted(changes, edges, side="right")]
    return float(numpy.min(edges - before)), float(numpy.min(after - edges))


def window_eye(time_axis, values, setup):
    """Known-data eye over the bits sent from the first measured word on, and the bit count inside the record."""
    start = setup["measure_from"]
    bits = setup["bits"][8 * WARMUP_WORDS:]
    t_first = bitalign.locate(time_axis, values, bits, UI, start, start + lane.LATENCY_WORDS * lane.WORD)
    count = min(len(bits), int((time_axis[-1] - 0.1e-9 - t_first) / UI))
    return lanemeasure.eye(time_axis, values, bits[:count], t_first, UI), t_first, count


def measure_run(folder, setup, trips):
    """Measure one transient run; a figure that cannot be measured goes into the problems."""
    time_axis, columns = lanemeasure.read_wave(folder / "tx.txt")
    earliest, latest = launch_offset(time_axis, columns["v(clock_2g)"], setup)
    if earliest < 0 or latest > 250e-12 + 1e-12:
        raise BenchError(f"{setup['name']}: data launch {earliest * 1e12:.0f} to {latest * 1e12:.0f} ps after "
                         "the 2 GHz rising edge, outside 0 to 250 ps")
    sent = setup["bits"][8 * WARMUP_WORDS:]
    result = {"launch_ps": (earliest * 1e12, latest * 1e12), "problems": []}
    clock = columns["v(lane_ck)"][time_axis >= setup["measure_from"]]
    result["clock_v"] = (float(clock.min()), float(clock.max()))
    for name in ("4g", "2g"):
        divided = columns[f"v(lane_{name})"][time_axis >= setup["measure_from"]]
        result[f"clock_{name}_v"] = (float(divided.min()), float(divided.max()))

    # retimer flip-flop window at the lane's CK
    result["retimer_s"] = retimer_margins(time_axis, columns["v(lane_ck)"],
                                          [columns[name] for name in RETIMER_INPUTS], setup["vdd"] / 2,
                                          setup["measure_from"])

    # align on the differential selector eye
    selector = columns["v(xtx.out)"] - columns["v(xtx.outb)"]
    result["eye"], t_selector, result["bits"] = window_eye(time_axis, selector, setup)
    ones = sent[:result["bits"]]

    # selector eye that each pre-driver chain sees at its own trip point
    nodes = {chain: columns[f"v(xtx.{node})"] for chain, (node, _) in trips.items()}
    levels = {chain: (None, level) for chain, (_, level) in trips.items()}
    result["chain_eyes"] = trip_eye.chain_eyes(time_axis, nodes, ones, t_selector, UI, levels)
    # Take the selector's levels mid-run, because at a run's last bit the other half-rate input already differs.
    result["out_high"], _ = run_levels(time_axis, columns["v(xtx.out)"], ones, t_selector, UI, where="middle")
    _, result["outb_low"] = run_levels(time_axis, columns["v(xtx.outb)"], 1 - ones, t_selector, UI,
                                       where="middle")

    # pad levels, then distortion at the driver output
    pad_eye, t_pad, count = window_eye(time_axis, columns["v(tx_pad)"], setup)
    result["pad_eye"] = pad_eye
    pad_high, pad_low = run_levels(time_axis, columns["v(tx_pad)"], sent[:count], t_pad, UI)
    result["pad_levels"] = (pad_high, pad_low)
    driver = columns["v(xtx.driver_out)"]
    driver_eye, t_driver, count = window_eye(time_axis, driver, setup)
    if driver_eye.height_v <= 0:
        result["problems"].append(f"{setup['name']}: the driver output does not carry the sent bits (known-data "
                                  f"eye {driver_eye.height_v * 1e3:.1f} mV), so its distortion is not measured")
    else:
        inside = (time_axis >= t_driver - UI / 2) & (time_axis <= t_driver + count * UI)
        result["pwd_s"] = lanemeasure.pwd(time_axis[inside], driver[inside], (pad_high + pad_low) / 2,
                                          t_driver, UI)

    # levels at the RX end
    _, t_far, count = window_eye(time_axis, columns["v(rx_pad)"], setup)
    result["far_levels"] = run_levels(time_axis, columns["v(rx_pad)"], sent[:count], t_far, UI)
    return result


# bench

def bench(args, folder, views, vdd):
    """Run the transients in parallel, then the DC deck; return the figures measured and the problems."""
    setups = []
    for index in range(args.runs):
        total = WARMUP_WORDS + args.words
        setups.append({"name": f"run{index}", "mode": args.views, "words": total, "vdd": vdd,
                       "bits": lane.prbs_stream(SEEDS[index % len(SEEDS)] + index // len(SEEDS), 8 * total),
                       "stop": lane.tx_word_edges(total)[-1] + LATENCY_WORDS * lane.WORD,
                       "measure_from": lane.word_edge(WARMUP_WORDS)})
    print(f"tx: {len(setups)} transient runs of {setups[0]['stop'] * 1e9:.1f} ns, {args.jobs} at a time",
          flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_transient, s, views, folder / s["name"], args.corner) for s in setups]
        seconds = [future.result() for future in futures]

    trips = run_trips(views, folder / "trip", args.corner, args.views, vdd)
    print("tx: trip points " + ", ".join(f"{chain} chain {level:.4f} V from {node}"
                                          for chain, (node, level) in sorted(trips.items())), flush=True)

    results = []
    for setup, elapsed in zip(setups, seconds):
        result = measure_run(folder / setup["name"], setup, trips)
        eye, pad_eye = result["eye"], result["pad_eye"]
        distortion = f"{result['pwd_s'] * 1e12:+.2f} ps" if "pwd_s" in result else "not measured"
        print(f"tx: {setup['name']}: {elapsed:.0f} s, launch {result['launch_ps'][0]:.0f} to "
              f"{result['launch_ps'][1]:.0f} ps after clock_2g, retimer setup {result['retimer_s'][0] * 1e12:.1f} "
              f"ps hold {result['retimer_s'][1] * 1e12:.1f} ps, lane ck {result['clock_v'][0]:.3f} to "
              f"{result['clock_v'][1]:.3f} V, lane 4g {result['clock_4g_v'][0]:.3f} to "
              f"{result['clock_4g_v'][1]:.3f} V, lane 2g {result['clock_2g_v'][0]:.3f} to "
              f"{result['clock_2g_v'][1]:.3f} V, selector eye {eye.height_v * 1e3:.1f} mV "
              f"{eye.width_ui:.3f} UI differential, "
              + ", ".join(f"{chain} chain {chain_eye.height_v * 1e3:.1f} mV {chain_eye.width_ui:.3f} UI"
                          for chain, chain_eye in sorted(result["chain_eyes"].items()))
              + f" over {result['bits']} bits, pad eye {pad_eye.height_v * 1e3:.1f} mV "
              f"{pad_eye.width_ui:.3f} UI, pad {result['pad_levels'][1] * 1e3:.1f} to "
              f"{result['pad_levels'][0] * 1e3:.1f} mV, pwd {distortion}, rx end "
              f"{result['far_levels'][1] * 1e3:.1f} to {result['far_levels'][0] * 1e3:.1f} mV", flush=True)
        results.append(result)
    problems = [problem for result in results for problem in result["problems"]]

    # source impedance with the selector's measured levels on the pre-driver
    in_level = float(numpy.mean([r["out_high"] for r in results]))
    inb_level = float(numpy.mean([r["outb_low"] for r in results]))
    print(f"tx: source impedance, pre-driver inputs {in_level:.3f} V and {inb_level:.3f} V", flush=True)
    ohm, point = source_ohm(views, folder / "source", args.corner, args.views, in_level, inb_level)
    print(f"tx: pad {point['pad0'] * 1e3:.1f} mV at {point['current0'] * 1e3:.2f} mA, "
          f"{point['pad1'] * 1e3:.1f} mV at {point['current1'] * 1e3:.2f} mA", flush=True)

    # worst run for the eye and the distortion, lowest high and highest low level
    widths = [trip_eye.worst(r["chain_eyes"])[0] for r in results]
    heights = [trip_eye.worst(r["chain_eyes"])[1] for r in results]
    print(f"tx: selector eye width set by the {min(widths)[1]} chain, height by the {min(heights)[1]} chain",
          flush=True)
    figures = {"selector_eye_width_ui": round(min(widths)[0], 4),
               "selector_eye_height_mv": round(min(heights)[0] * 1e3, 2)}
    for chain, (node, level) in sorted(trips.items()):
        figures[f"selector_{chain}_eye_width_ui"] = round(min(r["chain_eyes"][chain].width_ui for r in results), 4)
        figures[f"selector_{chain}_eye_height_mv"] = round(
            min(r["chain_eyes"][chain].height_v for r in results) * 1e3, 2)
        figures[f"predriver_{chain}_trip_v"] = round(level, 4)
    figures["selector_differential_eye_width_ui"] = round(min(r["eye"].width_ui for r in results), 4)
    figures["selector_differential_eye_height_mv"] = round(min(r["eye"].height_v for r in results) * 1e3, 2)
    if all("pwd_s" in r for r in results):
        worst = max(results, key=lambda r: abs(r["pwd_s"]))
        figures["pwd_ps"] = round(abs(worst["pwd_s"]) * 1e12, 3)
        figures["pwd_signed_ps"] = round(worst["pwd_s"] * 1e12, 3)
    figures["retimer_setup_ps"] = round(min(r["retimer_s"][0] for r in results) * 1e12, 2)
    figures["retimer_hold_ps"] = round(min(r["retimer_s"][1] for r in results) * 1e12, 2)
    figures["tx_high_mv"] = round(min(r["far_levels"][0] for r in results) * 1e3, 1)
    figures["tx_low_mv"] = round(max(r["far_levels"][1] for r in results) * 1e3, 1)
    figures["source_ohm"] = round(ohm, 2)
    figures["tx_bits"] = sum(r["bits"] for r in results)
    return figures, problems


def main():
    args, folder, vdd = lane.arguments("tx", runs=2, words=20, jobs=2)
    started = time.time()

    try:
        views, standins = choose_views(args.views)
        print(f"tx: corner {args.corner}, vdd {vdd}, stand-ins: {', '.join(standins) or 'none'}", flush=True)
        result, problems = bench(args, folder, views, vdd)
    except (BenchError, lanemeasure.MeasureError, bitalign.AlignError, RuntimeError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"tx: FAILED: {error}", flush=True)
        sys.exit(1)

    result["standin_blocks"] = len(standins)
    result["tx_wall_s"] = round(time.time() - started, 1)
    for name, value in result.items():
        print(f"{name} = {value}")
    for problem in problems:
        print(f"tx: FAILED: {problem}", flush=True)
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
