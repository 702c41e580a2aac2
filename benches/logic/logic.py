#!/usr/bin/env python3
"""coulane logic bench"""
import argparse
import concurrent.futures
import os
import pathlib
import random
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import extract  # noqa: E402

RTL_ORDER = ["coulane_pkg.sv"]
MODEL = ["model/coulane_analog.sv", "model/coulane_model.sv"]
LANES = 16
UI_PS = 62.5
WORD_PS = 1000
RESULT = re.compile(r"^result mode (\S+) (.*)$")
FAIL_CASES = ("calibration_failure", "calibration_failure_first")
# RX clock drifts for the wrap cases, from after bring-up over most of the run
WRAP_DRIFTS_PS = {"r12_tracking_wrap_later": 110.0, "r12_tracking_wrap_earlier": -110.0,
                  "r12_tracking_short_line": 70.0}
# Shrink the deskew line of the short-line case to about 1.2 UI, as at ff, so no neighbouring eye fits whole,
# and start its RX clock 21 ps later, so that bring-up at tt finds a whole eye near the middle of the range.
SHORT_LINES = {"r12_tracking_short_line": (0.55, 21.0)}
# Bring-up on the same short line with the RX clock as extracted, where the eye that training starts in and
# its neighbour are both cut by an end of the code range, as at ff hot at the low supply (doc/crossed-corners.md).
BRING_UP_SHORT_LINE = (0.55, 0.0)
WRAP_RAMP_START_PS = 14e6
WRAP_RAMP_SPAN_PS = 24e6
WRAP_DATA_WORDS = 11000
WRAP_TRACK_INTERVAL = 300


class BenchError(Exception):
    pass


def rtl_files():
    """Every RTL source, the package first."""
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no RTL in rtl/")
    return sorted(files, key=lambda path: (path.name not in RTL_ORDER, path.name))


def run(command, folder, log, timeout):
    """Run one command, keeping its output in a log; a non-zero exit is an error."""
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:2]))} failed with exit code {result.returncode}, see {folder / log}")
    return (folder / log).read_text()


# cases

def lane_args(name, values):
    return [f"+{name}{i}={value}" for i, value in enumerate(values)]


def shift_clock(lines, params, shift_ps):
    """The lines with the RX clock delay moved; a file without exactly one RX clock delay fails."""
    moved = list(lines)
    found = 0
    for number, line in enumerate(moved):
        fields = line.split()
        if len(fields) == 2 and fields[0] == "rx_ck_ps":
            try:
                value = float(fields[1])
            except ValueError:
                raise BenchError(f"{params}: cannot parse {line!r}") from None
            moved[number] = f"rx_ck_ps {value + shift_ps:.6g}"
            found += 1
    if found != 1:
        raise BenchError(f"{params}: {found} rx_ck_ps lines, expected one")
    return moved


def drift_file(params, path, shift_ps, deskew_scale=1.0, start_ps=0.0):
    """Both ends of a drift: a copy of a parameter file, and one with the RX clock delay moved.

    Both are marked as having absolute clock delays, since only the set shift separates them, whether or
    not the source's delays are folded into one period. The start may move the RX clock delay too, and both
    ends may scale the deskew table.
    """
    lines = [line for line in pathlib.Path(params).read_text().splitlines()
             if not line.startswith("clock_delays_absolute")] + ["clock_delays_absolute 1"]

    # Scale the deskew table at both ends
    if deskew_scale != 1.0:
        for number, line in enumerate(lines):
            fields = line.split()
            if len(fields) == 2 and fields[0].startswith("deskew_delay_ps["):
                try:
                    lines[number] = f"{fields[0]} {float(fields[1]) * deskew_scale:.6g}"
                except ValueError:
                    raise BenchError(f"{params}: cannot parse {line!r}") from None

    start = shift_clock(lines, params, start_ps)
    pathlib.Path(path).with_suffix(".start.txt").write_text("\n".join(start) + "\n")
    pathlib.Path(path).write_text("\n".join(shift_clock(start, params, shift_ps)) + "\n")
    return pathlib.Path(path)


def cases(folder=pathlib.Path(".")):
    """Every case: its name, plusargs and what it must show; the wrap cases' drift files lie in the folder."""
    items = [("bring_up_data_prbs", ["+mode=full"], {})]

    # Calibration that cannot succeed: one slicer, then two in an order where the first is the odd one
    items.append(("calibration_failure", ["+mode=fail", "+offset_even5=500", "+expect_lane=5", "+expect_slicer=0"],
                  {"flagged": ("==", 1)}))
    items.append(("calibration_failure_first", ["+mode=fail", "+offset_even9=450", "+offset_odd3=-500",
                                                "+expect_lane=3", "+expect_slicer=1"], {"flagged": ("==", 1)}))
    items.append(("idle_resume", ["+mode=idle", "+idle_ns=10000"], {}))
    items.append(("bring_up_short_line", ["+mode=data", "+data_words=200",
                                          f"+params={pathlib.Path(folder) / 'bring_up_short_line.start.txt'}"], {}))

    # R12: tracking slots in ACTIVE behind the TX ready signal, no word lost
    items.append(("r12_tracking_slots", ["+mode=data", "+data_words=3000", "+track_interval=500"], {"slots": (">=", 3)}))

    # S2 and R12: the RX clock drifts by one to two UI in ACTIVE, so a slot must move to the neighbouring eye
    for name in WRAP_DRIFTS_PS:
        items.append((name, ["+mode=data", f"+data_words={WRAP_DATA_WORDS}", f"+track_interval={WRAP_TRACK_INTERVAL}",
                             f"+params={pathlib.Path(folder) / (name + '.start.txt')}",
                             f"+params_end={pathlib.Path(folder) / (name + '.txt')}",
                             f"+ramp_start_ps={WRAP_RAMP_START_PS:.0f}", f"+ramp_span_ps={WRAP_RAMP_SPAN_PS:.0f}"],
                      {"wraps": (">=", 1)}))

    # R1: every start shift of the word boundary
    for shift in range(16):
        items.append((f"r1_shift{shift}", ["+mode=data", "+data_words=200"] +
                       lane_args("skew_ps", [f"{shift * UI_PS:.1f}"] * LANES), {}))

    # R11 and S1: common divider phases, every lane divider phase and spread skews, so slips and spacings vary
    for phase in range(8):
        items.append((f"s1_phase{phase}", ["+mode=data", "+data_words=200", f"+rx_phase={phase}",
                                           f"+tx_phase={(3 * phase) % 8}"] +
                       lane_args("lane_phase", [(i + phase) % 4 for i in range(LANES)]) +
                       lane_args("skew_ps", [f"{(16 * i + 7 * phase) % 500:.1f}" for i in range(LANES)]), {}))

    # R13 and S3: sideband delays of 0 to 8 word clocks each way
    for to_tx, to_rx in [(0, 0), (0, 8), (8, 0), (8, 8), (3, 6)]:
        items.append((f"s3_sideband_{to_tx}_{to_rx}", ["+mode=data", "+data_words=200",
                                                       f"+sideband_to_tx_ps={to_tx * WORD_PS}",
                                                       f"+sideband_to_rx_ps={to_rx * WORD_PS}"], {}))

    # S5: lanes at random lags and divider phases, from fixed seeds
    for seed in (11, 23, 37):
        draw = random.Random(seed)
        items.append((f"s5_lanes_seed{seed}", ["+mode=data", "+data_words=200"] +
                      lane_args("lane_phase", [draw.randrange(4) for _ in range(LANES)]) +
                      lane_args("skew_ps", [f"{draw.uniform(0, 900):.1f}" for _ in range(LANES)]), {}))
    return items


def parse_result(text):
    """The figures of the case's result line; a missing or garbled line is an error."""
    lines = [line for line in text.splitlines() if line.startswith("result ")]
    if len(lines) != 1:
        raise BenchError(f"expected one result line, found {len(lines)}")
    match = RESULT.match(lines[0])
    if not match:
        raise BenchError(f"unparsed result line: {lines[0]!r}")
    fields = match.group(2).split()
    if len(fields) % 2:
        raise BenchError(f"unparsed result line: {lines[0]!r}")
    figures = {}
    for key, value in zip(fields[0::2], fields[1::2]):
        if not re.fullmatch(r"-?\d+", value):
            raise BenchError(f"unparsed figure {key} = {value!r}")
        figures[key] = int(value)
    for key in ("failures", "bring_up_words", "data_words", "data_errors", "flagged", "idle_resume_errors"):
        if key not in figures:
            raise BenchError(f"result line lacks {key}")
    if "$finish" not in text:
        raise BenchError("simulation did not reach its end")
    return figures


def run_case(binary, folder, params, item):
    name, plusargs, expect = item
    case_folder = folder / name
    case_folder.mkdir(parents=True, exist_ok=True)
    own = any(arg.startswith("+params=") for arg in plusargs)
    text = run([str(binary)] + ([] if own else [f"+params={params}"]) + plusargs, case_folder, "case.log", 600)
    figures = parse_result(text)
    misses = []
    if figures["failures"] != 0:
        misses.append(f"{figures['failures']} failed checks")
    for key, (relation, value) in expect.items():
        seen = figures.get(key)
        if seen is None or (seen != value if relation == "==" else seen < value):
            misses.append(f"{key} = {seen}, expected {relation} {value}")
    return name, figures, misses


def summarise(results, planned, failures, unknown):
    """The bench's figures from each case's figures; a case that did not run counts against its figure."""
    flagged = [results.get(name, {}).get("flagged", 0) for name in FAIL_CASES]
    idle = results.get("idle_resume")
    full = results.get("bring_up_data_prbs", {})
    missing = planned - len(results)
    return {
        "failures": max(failures, missing),
        "cases": len(results),
        "calibration_failure_flagged": 1 if all(flagged) else 0,
        "idle_resume_errors": idle["idle_resume_errors"] if idle else 1,
        "unknown_outputs": unknown,
        "bring_up_word_clocks": full.get("bring_up_words", -1),
        "wake_word_clocks": idle["wake_words"] if idle else -1,
        "prbs_errors": full.get("prbs_errors", -1),
        "data_words_checked": sum(figures["data_words"] for figures in results.values()),
        "word_latency_ps_max": max((figures.get("latency_ps", -1) for figures in results.values()), default=-1),
        "r11_short_spacing_restarts": sum(figures.get("restarts_short", 0) for name, figures in results.items()
                                          if name.startswith("s1_")),
    }


# builds

def build_verilator(folder):
    obj = folder / "obj"
    command = ["verilator", "--binary", "--timing", "--assert", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "logic_tb", "-Mdir", str(obj), "-o", "logic_tb"]
    command += [str(path) for path in rtl_files()] + [str(ROOT / path) for path in MODEL]
    command += [str(ROOT / "benches" / "logic" / "logic_tb.sv")]
    run(command, folder, "verilator.log", 1800)
    binary = obj / "logic_tb"
    if not binary.exists():
        raise BenchError("Verilator made no binary")
    return binary


def reset_test(folder):
    """Build and run the Icarus reset test, returning its count of unknown outputs."""
    image = folder / "reset_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in rtl_files()]
    command += [str(ROOT / "benches" / "logic" / "reset_tb.sv")]
    run(command, folder, "iverilog.log", 600)
    text = run(["vvp", "-n", str(image)], folder, "reset.log", 600)
    match = re.search(r"^unknown_outputs = (\d+)$", text, re.M)
    if not match or not re.search(r"^outputs checked = 20$", text, re.M):
        raise BenchError("reset test printed no count of unknown outputs")
    return int(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic" / "bench")))
    parser.add_argument("--params", help="model parameter file (default: extracted at tt in this run)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", default="", help="run only the cases whose names start with this")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # Extract at tt without signoff's netlist, which holds no cells for this bench
    if args.params:
        params = pathlib.Path(args.params).resolve()
    else:
        try:
            params = extract.extract_apart("tt", folder / "extract", args.jobs, keep_netlist=False)
        except extract.ExtractError as error:
            raise BenchError(str(error)) from None
    if not params.is_file():
        raise BenchError(f"no model parameter file {params}")
    print(f"model parameters from {params}", flush=True)

    # Reset test
    print("reset test in Icarus", flush=True)
    unknown = reset_test(folder)
    print(f"  unknown outputs after reset: {unknown}", flush=True)

    # Build and run the cases, two at a time
    print("building the testbench with Verilator", flush=True)
    binary = build_verilator(folder)
    items = [item for item in cases(folder) if item[0].startswith(args.only)]
    for name, shift in WRAP_DRIFTS_PS.items():
        drift_file(params, folder / f"{name}.txt", shift, *SHORT_LINES.get(name, (1.0, 0.0)))
    drift_file(params, folder / "bring_up_short_line.txt", 0.0, *BRING_UP_SHORT_LINE)
    failures = 0
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_case, binary, folder / "cases", params, item): item[0] for item in items}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                name, figures, misses = future.result()
            except (BenchError, subprocess.TimeoutExpired) as error:
                failures += 1
                print(f"  {name}: could not run: {error}", flush=True)
                continue
            results[name] = figures
            failures += len(misses)
            state = "pass" if not misses else "FAIL: " + "; ".join(misses)
            print(f"  {name}: {state} (bring-up {figures['bring_up_words']} word clocks, "
                  f"{figures['data_words']} data words, {figures['data_errors']} wrong)", flush=True)

    # Sum the figures
    figures = summarise(results, len(items), failures, unknown)
    print(f"cases run: {len(items)}, wall time {time.time() - started:.0f} s")
    for key, value in figures.items():
        print(f"{key} = {value}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {cpu.ru_utime + cpu.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
