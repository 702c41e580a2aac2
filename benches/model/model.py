#!/usr/bin/env python3
"""coulane model bench"""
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
sys.path.insert(0, str(ROOT / "budget"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import budget  # noqa: E402
import extract  # noqa: E402
import lanemeasure  # noqa: E402

UI_PS = 62.5
# first 8 GHz master edge in coulane_analog.sv
MASTER_START_PS = 100.0
FIXED_WORDS = 2000
SLICE_LANE = 7
MISMATCH_SEED = 2026
ALIGNMENT_OFFSETS = 16
DATA_WORDS = 400
IDLE_NS = 10000
# Start the ramp after bring-up at ff (about 12 us), so the logic trains on the ff parameters alone.
RAMP_START_PS = 15e6
RAMP_SPAN_PS = 20e6
# Slots take half the word clocks or more, so 14000 words outlast the ramp; the testbench checks that.
RAMP_WORDS = 14000
TRACK_INTERVAL = 256
# The ff to ss ramp is the same case at every corner, so it runs once, where the ss parameters are fresh.
RAMP_CORNER = "ss"
SIM_TIMEOUT = 1800
# Search cases: one slicer far above its reference, and fixed draws of all 32 slicers at the offset bench's
# mean and spread, each trained with the DAC's settling and again with a DAC that settles at once.
OFFSET_CASE_LANE = 5
OFFSET_CASE_MV = 35.0
DRAWS = 16
DRAW_SEED = 2027
SEARCH_DATA_WORDS = 16
MODEL_SOURCES = [ROOT / "model" / "coulane_analog.sv", ROOT / "model" / "coulane_model.sv",
                 ROOT / "benches" / "model" / "model_scoreboard.sv", ROOT / "benches" / "model" / "model_tb.sv"]
ANALOG_SOURCES = [ROOT / "model" / "coulane_analog.sv", ROOT / "benches" / "model" / "analog_tb.sv"]
FIGURE = re.compile(r"^(?:model_tb|analog_tb): (\w+) = ([-+0-9.eE]+)\s*$", re.M)


class ModelError(Exception):
    pass


# build

def logic_sources():
    """The logic's files, package first, or an empty list while the logic is not there."""
    files = sorted((ROOT / "rtl").glob("*.sv"))
    packages = [f for f in files if f.stem.endswith("_pkg")]
    return packages + [f for f in files if f not in packages]


def verilate(folder, top, sources, name):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--timescale", "1ps/1fs", "--top-module", top, "-Mdir", str(folder / name), f"-I{ROOT / 'model'}"]
    command += [str(f) for f in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    binary = (folder / name / f"V{top}").resolve()
    if result.returncode != 0 or not binary.exists():
        raise ModelError(f"Verilator failed on {top}, see {folder / (name + '.log')}")
    return binary


def build(folder):
    """Compile the model testbench with the logic in Verilator; return the binary."""
    folder = pathlib.Path(folder)
    sources = logic_sources()
    if not any(f.name == "coulane_rx.sv" for f in sources) or not any(f.name == "coulane_tx.sv" for f in sources):
        raise ModelError("the logic (rtl/coulane_tx.sv, rtl/coulane_rx.sv) is not there")
    print(f"model: compiling {len(sources)} logic files with the model", flush=True)
    return verilate(folder, "model_tb", sources + MODEL_SOURCES, "logic")


def build_analog(folder):
    """Compile the fixed-code testbench of the analog model alone."""
    return verilate(pathlib.Path(folder), "analog_tb", ANALOG_SOURCES, "analog")


# parameters

def mismatch_params(params, sigma_mv, skew_sigma_ps, seed=MISMATCH_SEED):
    """A copy of the parameters with all 32 slicer offsets and the 16 lanes' CK high-time skews drawn."""
    generator = numpy.random.default_rng(seed)
    draw = dict(params)
    draw["offset_even"] = generator.normal(0.0, sigma_mv, 16)
    draw["offset_odd"] = generator.normal(0.0, sigma_mv, 16)
    draw["ck_high_skew_ps"] = generator.normal(0.0, skew_sigma_ps, 16)
    return draw


# search cases

def offset_draws(mean_mv, std_mv, count=DRAWS, seed=DRAW_SEED):
    """Fixed draws of the 32 slicer offsets (mV), the 16 even slicers first."""
    generator = numpy.random.default_rng(seed)
    return [generator.normal(mean_mv, std_mv, 32) for _ in range(count)]


def offset_plusargs(offsets):
    offsets = numpy.asarray(offsets, dtype=float)
    if offsets.shape != (32,) or not numpy.all(numpy.isfinite(offsets)):
        raise ModelError(f"need 32 finite slicer offsets, got {offsets.shape}")
    return ([f"+offset_even{lane}={offsets[lane]:.4f}" for lane in range(16)]
            + [f"+offset_odd{lane}={offsets[16 + lane]:.4f}" for lane in range(16)])


def search_outcome(figures):
    """ACTIVE or FAIL, with the 32 references (16 even, then 16 odd) or the flagged slicer and cause."""
    log = figures["log"]
    if "link_failed" not in figures:
        raise ModelError("a search case printed no link_failed")
    if not figures["link_failed"]:
        codes = [lane_codes(log, lane) for lane in range(16)]
        return {"active": True, "codes": numpy.array([c["even_code"] for c in codes] + [c["odd_code"] for c in codes])}
    match = re.search(r"^model_tb: RX status register ([0-9a-fA-F]{8})\s*$", log, re.M)
    if not match:
        raise ModelError("a search case that ended in FAIL printed no status register")
    status = int(match.group(1), 16)
    return {"active": False, "lane": (status >> 7) & 15, "slicer": "odd" if status >> 11 & 1 else "even",
            "cause": (status >> 12) & 15}


def outcome_text(outcome):
    if outcome["active"]:
        return "ACTIVE"
    return f"FAIL cause {outcome['cause']} lane {outcome['lane']} {outcome['slicer']}"


def code_differences(trained, settled):
    """The 32 references of one run less those of the other, or None unless both reached ACTIVE."""
    if not (trained["active"] and settled["active"]):
        return None
    return trained["codes"] - settled["codes"]


def search_figures(pairs):
    """Figures of the search cases from (name, trained outcome, settled outcome), the offset case first.

    A wrong result is a FAIL where the settled DAC trains. ACTIVE where the settled DAC fails is counted apart,
    because a window that starts at code 0 in one run and at code 1 in the other differs by the data that the
    two runs saw at that code, not by the DAC. The bias is the mean
    of every reference trained with the DAC's settling less the same slicer's with a settled DAC, over the
    runs that reached ACTIVE both ways; each window edge found in a few words moves by a code or two with
    the data that it saw, so the largest difference is given beside it.
    """
    if not pairs or pairs[0][0] != "offset_case":
        raise ModelError("the search cases must start with the offset case")
    _, trained, settled = pairs[0]
    differences = [code_differences(t, s) for _, t, s in pairs]
    measured = [d for d in differences if d is not None]
    draws = pairs[1:]
    figures = {"offset_case_failed": int(not trained["active"] or not settled["active"]),
               "search_draws": len(draws),
               "search_draws_failed": sum(int(not t["active"]) for _, t, _ in draws),
               "search_draws_failed_settled": sum(int(not s["active"]) for _, _, s in draws),
               "search_draws_wrong": sum(int(s["active"] and not t["active"]) for _, t, s in draws),
               "search_draws_only_settled_failed": sum(int(t["active"] and not s["active"]) for _, t, s in draws),
               "references_compared": 32 * len(measured)}

    # Leave out what no pair measured, so that its row fails.
    if differences[0] is not None:
        figures["offset_case_code_error"] = int(abs(differences[0][OFFSET_CASE_LANE]))
    if measured:
        figures["reference_bias_codes"] = round(float(numpy.mean(numpy.concatenate(measured))), 3)
        figures["reference_code_error"] = int(numpy.max(numpy.abs(numpy.concatenate(measured))))
    return figures


def search_cases(binary, folder, params_file, mean_mv, std_mv, jobs):
    """Train the offset case and every draw with the DAC's settling and with a settled DAC; return figures."""
    single = numpy.zeros(32)
    single[OFFSET_CASE_LANE] = OFFSET_CASE_MV
    todo = [("offset_case", single)] + [(f"draw{n:02d}", d) for n, d in enumerate(offset_draws(mean_mv, std_mv))]
    print(f"model: {len(todo)} search cases twice, offsets drawn at {mean_mv:+.2f} mV and {std_mv:.2f} mV "
          f"(seed {DRAW_SEED}), {jobs} at a time", flush=True)
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, offsets in todo:
            for mode, extra in (("trained", []), ("settled", ["+dac_settled"])):
                plusargs = offset_plusargs(offsets) + extra + [f"+data_words={SEARCH_DATA_WORDS}"]
                runs[name, mode] = pool.submit(run_model, binary, folder / "search" / f"{name}_{mode}", params_file,
                                               plusargs, f"{name}_{mode}")
    pairs = []
    for name, offsets in todo:
        trained = search_outcome(runs[name, "trained"].result())
        settled = search_outcome(runs[name, "settled"].result())
        difference = code_differences(trained, settled)
        print(f"model: {name}: largest offset {numpy.max(offsets):+.1f} mV, {outcome_text(trained)}, settled DAC "
              f"{outcome_text(settled)}" + ("" if difference is None else
                                            f", references {numpy.mean(difference):+.2f} codes apart on average, "
                                            f"{numpy.max(numpy.abs(difference))} at most"), flush=True)
        pairs.append((name, trained, settled))
    return search_figures(pairs)


# runs

def run_model(binary, folder, params_file, plusargs, name):
    """Run one model case; return its figures; a crash, a time-out or a missing end fails."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(binary), f"+params={pathlib.Path(params_file).resolve()}"] + plusargs
    started = time.process_time()
    wall = time.time()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=SIM_TIMEOUT, cwd=folder)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: the model ran past {SIM_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + log)
    if result.returncode != 0 or not re.search(r"^(model_tb|analog_tb): done", log, re.M):
        raise ModelError(f"{name}: the model run failed, see {folder / (name + '.log')}")
    figures = {match.group(1): float(match.group(2)) for match in FIGURE.finditer(log)}
    figures["log"] = log
    figures["wall_s"] = time.time() - wall
    figures["cpu_s"] = time.process_time() - started
    return figures


def lane_codes(log, lane):
    match = re.search(rf"^model_tb: lane {lane} deskew (\d+) even (\d+) odd (\d+) range (\d+) to (\d+)", log, re.M)
    if not match:
        raise ModelError(f"no codes for lane {lane} in the model log")
    values = [int(group) for group in match.groups()]
    return dict(zip(["deskew_code", "even_code", "odd_code", "deskew_low", "deskew_high"], values))


# eye

def read_bits(path):
    """Bit boundaries (s) and values written by the model; an unparsed line fails."""
    times, values = [], []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or fields[1] not in ("0", "1") or not re.fullmatch(r"[-+0-9.eE]+", fields[0]):
            raise ModelError(f"{path}:{number}: cannot parse {line!r}")
        times.append(float(fields[0]))
        values.append(int(fields[1]))
    if len(values) < 32:
        raise ModelError(f"{path}: only {len(values)} bits")
    return numpy.array(times), numpy.array(values, dtype=numpy.uint8)


def eye_record(wave_path, bits_path, ui=UI_PS * 1e-12, lead=extract.STEP_LEAD):
    """Known-data eye of the model's slicer input by lanemeasure.eye, its bit count and its first bit's time."""
    time_axis, columns = lanemeasure.read_wave(wave_path)
    values = columns["v(slicer_in)"]
    boundaries, bits = read_bits(bits_path)
    gaps = numpy.diff(boundaries)
    if (numpy.abs(gaps - ui) > 0.25 * ui).any():
        raise ModelError(f"{bits_path}: bit boundaries are not consecutive")

    # Keep the bits whose whole neighbourhood lies inside the record.
    inside = (boundaries >= time_axis[0] + 2 * ui) & (boundaries + lead + 3 * ui <= time_axis[-1])
    if inside.sum() < 32:
        raise ModelError("fewer than 32 bits inside the model's slicer record")
    first = int(numpy.argmax(inside))
    count = int(inside.sum())
    t_first = boundaries[first] + lead
    return lanemeasure.eye(time_axis, values, bits[first:first + count], t_first, ui), count, t_first


def model_eye(wave_path, bits_path):
    eye, count, _ = eye_record(wave_path, bits_path)
    return eye, count


def fixed_codes(params, eye, t_first):
    """Deskew code that puts CK on the eye centre nearest mid-range, and the reference nearest the threshold."""
    centre = (t_first * 1e12 + eye.best_phase_ui * UI_PS) % UI_PS
    table = numpy.asarray(params["deskew_delay_ps"])
    phase = (MASTER_START_PS + params["rx_ck_ps"] + table) % UI_PS
    miss = numpy.abs((phase - centre + UI_PS / 2) % UI_PS - UI_PS / 2)
    step = max(float(numpy.max(numpy.diff(table))), 0.1)
    candidates = numpy.nonzero(miss <= miss.min() + step)[0]
    deskew = int(candidates[numpy.argmin(numpy.abs(candidates - 64))])
    reference = int(numpy.argmin(numpy.abs(numpy.asarray(params["dac_level"]) - eye.threshold_v)))
    return deskew, reference


# cases

def cases(params_file, ramp_files):
    """Every model case with its plusargs."""
    found = [("bringup", ["+idle_ns=%d" % IDLE_NS, f"+data_words={DATA_WORDS}", "+eye_file=eye.txt",
                          "+eye_bits=eye_bits.txt", f"+eye_lane={SLICE_LANE}", "+eye_span_ps=100000"],
              params_file)]
    for offset in range(ALIGNMENT_OFFSETS):
        plusargs = [f"+tx_phase={offset // 2}", f"+data_words={DATA_WORDS // 4}"]
        plusargs += [f"+skew_ps{lane}={(offset % 2) * UI_PS}" for lane in range(16)]
        plusargs += [f"+lane_phase{lane}={(lane + offset) % 4}" for lane in range(16)]
        found.append((f"alignment{offset}", plusargs, params_file))
    if ramp_files:
        start, end = ramp_files
        # Give the end file as an absolute path, because the model runs in its own folder.
        found.append(("ramp", [f"+params_end={pathlib.Path(end).resolve()}",
                               f"+ramp_start_ps={RAMP_START_PS:.0f}",
                               f"+ramp_span_ps={RAMP_SPAN_PS:.0f}", f"+track_interval={TRACK_INTERVAL}",
                               f"+ramp_words={RAMP_WORDS}", "+data_words=100"], start))
    return found


def ramp_pair(folder, jobs, reuse=False):
    """The ff and ss parameter files for the ramp, both extracted in this run.

    The ff extraction runs in a process of its own with the ff header of tools/sim.py, because signoff gives
    this bench the ss header only.
    """
    start = extract.extract_apart("ff", pathlib.Path(folder) / "extract_ff", jobs, reuse=reuse)
    return start, pathlib.Path(folder) / f"{RAMP_CORNER}.txt"


def fixed_code_run(params, params_file, folder, lane=SLICE_LANE):
    """PRBS7 on all lanes with codes from the model's own eye at one lane, every slicer at zero offset."""
    folder = pathlib.Path(folder)
    binary = build_analog(folder)
    eye_args = ["+eye_file=eye.txt", "+eye_bits=eye_bits.txt", f"+eye_lane={lane}", "+eye_span_ps=40000"]
    middle = int(numpy.argmin(numpy.abs(numpy.asarray(params["dac_level"])
                                        - (params["high_level"] + params["low_level"]) / 2)))
    probe = run_model(binary, folder / "probe", params_file,
                      ["+words=200", "+deskew=64", f"+even={middle}", f"+odd={middle}"] + eye_args, "probe")
    eye, _, t_first = eye_record(folder / "probe" / "eye.txt", folder / "probe" / "eye_bits.txt")
    deskew, reference = fixed_codes(params, eye, t_first)
    run = run_model(binary, folder / "fixed", params_file,
                    [f"+words={FIXED_WORDS}", f"+deskew={deskew}", f"+even={reference}", f"+odd={reference}"]
                    + eye_args, "fixed")
    for key in ("errors", "bits", "ones"):
        if key not in run:
            raise ModelError(f"the fixed-code run printed no {key}")
    if run["ones"] < 0.3 * run["bits"]:
        raise ModelError(f"the fixed-code run received {run['ones']:.0f} ones in {run['bits']:.0f} bits")
    eye, count, _ = eye_record(folder / "fixed" / "eye.txt", folder / "fixed" / "eye_bits.txt")
    print(f"model: fixed codes deskew {deskew}, references {reference}: {run['errors']:.0f} errors in "
          f"{run['bits']:.0f} bits over 16 lanes, lane {lane} eye {eye.height_v * 1e3:.1f} mV {eye.width_ui:.3f} UI "
          f"over {count} bits", flush=True)
    return {"deskew_code": deskew, "reference_code": reference, "errors": int(run["errors"]),
            "bits": int(run["bits"]), "eye": eye, "eye_bits": count,
            "eye_file": folder / "fixed" / "eye.txt", "bits_file": folder / "fixed" / "eye_bits.txt"}


def margin_budget(corner, folder, fixed):
    """Timing margin at 1e-12 from the fixed-code run's eye at lane 7, with its noise and jitter runs."""
    started = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures = budget.run(corner, folder / "budget", fixed["eye_file"], fixed["bits_file"],
                             folder / "extract" / "channel" / "steps.txt", fixed["reference_code"])
    except budget.BudgetError as error:
        raise ModelError(f"budget: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (time.process_time() - started + after.ru_utime + after.ru_stime
           - children.ru_utime - children.ru_stime)
    for line in budget.statements(figures):
        print(f"model: budget: {line}", flush=True)
    print(f"model: budget: margin {figures['margin_ui']:.3f} UI at 1e-12, {cpu:.1f} CPU s", flush=True)
    return {"margin_ui_1e12": round(float(figures["margin_ui"]), 4), "margin_bits": figures["bits"],
            "margin_noise_mv": round(figures["slicer_noise_mv"], 3),
            "margin_jitter_ps": round(figures["jitter_ps"], 3), "budget_cpu_s": round(cpu, 1)}


def logic_runs(binary, folder, draw_file, jobs, with_ramp, reuse=False):
    ramp = None
    if with_ramp:
        try:
            ramp = ramp_pair(folder, jobs, reuse)
        except extract.ExtractError as error:
            print(f"model: {error}, so the ramp case is not run", flush=True)
    todo = cases(draw_file, ramp)
    print(f"model: {len(todo)} model runs with the logic, {jobs} at a time", flush=True)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_model, binary, folder / "runs" / name, path, plusargs, name)
                   for name, plusargs, path in todo}
        for name, future in futures.items():
            results[name] = future.result()
            figures = results[name]
            if "failures" not in figures:
                raise ModelError(f"{name}: no failure count in the log")
            print(f"model: {name}: failures {figures['failures']:.0f}, bring-up "
                  f"{figures.get('bringup_word_clocks', -1):.0f} word clocks, "
                  + ("FAIL, " if figures.get("link_failed", 1) else "")
                  + f"latency {figures.get('latency_word_clocks', -1):.3f}, {figures['wall_s']:.0f} s", flush=True)
    return results


def bench(corner, folder, jobs, reuse=False):
    folder = pathlib.Path(folder)
    params, sources, results = extract.extract(corner, folder / "extract", jobs, reuse=reuse)
    spread = results["offset_mean_mv"], results["offset_std_mv"]
    params_file = extract.write_params(folder / f"{corner}.txt", params, f"benches/model/extract.py at {corner}")
    for name, source in sources.items():
        print(f"model: {name} from {source}", flush=True)
    print(f"model: extraction took {results['cpu_s']:.0f} CPU s in {results['wall_s']:.0f} s; "
          f"tx latency {params['tx_latency_ps']:.1f} ps, "
          f"high {params['high_level'] * 1e3:.1f} mV, DAC time constant {params['dac_tau_ps'] / 1e3:.2f} ns, "
          f"CK high {params['ck_high_ps']:.1f} ps, deskew range "
          f"{params['deskew_delay_ps'][-1]:.1f} ps", flush=True)

    # fixed codes first, so the model's eye is measured even when the logic does not train
    fixed = fixed_code_run(params, params_file, folder / "fixed_codes")
    figures = {"fixed_code_errors": fixed["errors"], "fixed_code_bits": fixed["bits"],
               "model_eye_height_mv": round(fixed["eye"].height_v * 1e3, 2),
               "model_eye_width_ui": round(fixed["eye"].width_ui, 4), "model_eye_bits": fixed["eye_bits"]}
    failures = int(fixed["errors"] > 0)
    figures.update(margin_budget(corner, folder, fixed))

    # mismatch draw for every logic case
    if results["ck_high_sigma_ps"] is None:
        raise ModelError("the extraction gave no CK high-time spread to draw the lanes' skews from")
    draw = mismatch_params(params, params["offset_sigma_mv"], results["ck_high_sigma_ps"])
    draw_file = extract.write_params(folder / f"{corner}_mismatch.txt", draw,
                                     f"benches/model/model.py, seed {MISMATCH_SEED}")
    print("model: slicer offsets (mV) " + " ".join(f"{value:+.1f}" for value in
                                                     numpy.concatenate([draw["offset_even"], draw["offset_odd"]])),
          flush=True)
    print("model: CK high-time skews (ps) " + " ".join(f"{value:+.2f}" for value in draw["ck_high_skew_ps"]),
          flush=True)
    try:
        binary = build(folder)
    except ModelError as error:
        print(f"model: FAILED: {error}; no case with the logic ran", flush=True)
        figures["failures"] = failures + 1
        return figures
    results = logic_runs(binary, folder, draw_file, jobs, corner == RAMP_CORNER, reuse)
    failures += sum(int(r["failures"]) for name, r in results.items() if name != "ramp")
    if spread[0] is None:
        raise ModelError("the extraction gave no slicer offsets to draw the search cases from")
    figures.update(search_cases(binary, folder, params_file, spread[0], spread[1], jobs))

    # figures of the cases that reached ACTIVE
    first = results["bringup"]
    if not first.get("link_failed", 1):
        codes = lane_codes(first["log"], SLICE_LANE)
        figures.update({"wake_word_clocks": int(first.get("wake_word_clocks", -1)),
                        "wake_codes_changed": int(first.get("wake_codes_changed", -1)),
                        "slice_deskew_code": codes["deskew_code"], "slice_even_code": codes["even_code"],
                        "slice_odd_code": codes["odd_code"]})
    figures["bringup_word_clocks"] = int(first.get("bringup_word_clocks", -1))
    latencies = [r["latency_word_clocks"] for name, r in results.items()
                 if name.startswith("alignment") and not r.get("link_failed", 1) and "latency_word_clocks" in r]
    figures["latency_offsets_measured"] = len(latencies)
    if len(latencies) == ALIGNMENT_OFFSETS:
        figures["latency_word_clocks"] = round(max(latencies), 3)
    # The ramp case has a row of its own, so its failures do not hide the other cases' figures.
    if "ramp" in results:
        figures["ramp_failures"] = int(results["ramp"]["failures"])
    elif corner == RAMP_CORNER:
        print("model: FAILED: the ramp case did not run", flush=True)
        failures += 1
    figures["failures"] = failures
    return figures


def train(corner, folder, lane=SLICE_LANE, offset_spread=True):
    """Codes the logic finds on the model for one lane with nominal slicers, and the model's eye there.

    Where the logic does not train, the codes come from the model's own eye instead, and codes_from says so.
    The extraction's victim timing at the TX pad (victim_edge_s, edge_s, tx_high_v) is passed on for the
    lane bench's aggressors. Without offset_spread the extraction skips the slicer offset decks, because a
    run with nominal slicers never reads their spread.
    """
    folder = pathlib.Path(folder)
    options = {} if offset_spread else {"offset_seeds": ()}
    params, _, timing = extract.extract(corner, folder / "extract", 2, **options)
    timing = {name: timing[name] for name in ("victim_edge_s", "edge_s", "tx_high_v")}
    params_file = extract.write_params(folder / f"{corner}.txt", params, f"benches/model/extract.py at {corner}")

    # Run the fixed-code case only where the logic gives no codes, since it costs a model build of its own.
    def own_eye(reason):
        fixed = fixed_code_run(params, params_file, folder / "fixed_codes", lane)
        return {"deskew_code": fixed["deskew_code"], "even_code": fixed["reference_code"],
                "odd_code": fixed["reference_code"], "model_eye_height_mv": fixed["eye"].height_v * 1e3,
                "model_eye_width_ui": fixed["eye"].width_ui, "model_eye_bits": fixed["eye_bits"],
                "codes_from": f"the model's own eye ({reason})"} | timing

    try:
        binary = build(folder)
        plusargs = [f"+data_words={DATA_WORDS}", "+eye_file=eye.txt", "+eye_bits=eye_bits.txt",
                    f"+eye_lane={lane}", "+eye_span_ps=100000"]
        figures = run_model(binary, folder / "train", params_file, plusargs, "train")
    except ModelError as error:
        return own_eye(str(error))
    if int(figures.get("link_failed", 1)):
        return own_eye("the logic did not train")
    codes = lane_codes(figures["log"], lane)
    eye, bits = model_eye(folder / "train" / "eye.txt", folder / "train" / "eye_bits.txt")
    return {"deskew_code": codes["deskew_code"], "even_code": codes["even_code"], "odd_code": codes["odd_code"],
            "model_eye_height_mv": eye.height_v * 1e3, "model_eye_width_ui": eye.width_ui, "model_eye_bits": bits,
            "codes_from": "the logic on the model"} | timing


def main():
    parser = argparse.ArgumentParser(description="coulane model bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "model" / "bench")))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="measure extraction decks that already ran again")
    args = parser.parse_args()
    started = time.time()
    try:
        figures = bench(args.corner, args.dir, args.jobs, args.reuse)
    except (ModelError, extract.ExtractError, lanemeasure.MeasureError, RuntimeError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"model: FAILED: {error}", flush=True)
        sys.exit(1)
    figures["model_wall_s"] = round(time.time() - started, 1)
    for name, value in figures.items():
        print(f"{name} = {value}")
    missing = [name for name in ("latency_word_clocks", "wake_word_clocks", "wake_codes_changed") if name not in figures]
    if missing:
        print("model: FAILED: not measured: " + ", ".join(missing), flush=True)
    if figures["failures"]:
        print(f"model: FAILED: {figures['failures']} failures in the model runs", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
