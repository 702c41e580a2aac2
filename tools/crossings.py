#!/usr/bin/env python3
"""Crossed corners"""
import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import threading
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import sim  # noqa: E402

LIMITS = ROOT / "signoff" / "coulane.limits.toml"
CONFIG = ROOT / "signoff" / "coulane.toml"
SLOTS = 2
OFFSET_SEEDS = 4
TIMEOUT = 3 * 3600

# Each crossing takes its scripts' tables (pad level, eye levels) from the locked corner of its process.
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 0.665, "temp": -40,
                "params": {"res_scale": 1.15, "cap_scale": 1.15, "ind_scale": 1.10, "wire_scale": 1.0}},
    "ff_hot": {"process": "ff", "vdd": 0.665, "temp": 125,
               "params": {"res_scale": 0.85, "cap_scale": 0.85, "ind_scale": 0.90, "wire_scale": 1.0}},
    "ff_passives_high": {"process": "ff", "vdd": 0.735, "temp": -40,
                         "params": {"res_scale": 1.15, "cap_scale": 1.15, "ind_scale": 1.10, "wire_scale": 1.0}},
    "ss_passives_low": {"process": "ss", "vdd": 0.665, "temp": 125,
                        "params": {"res_scale": 0.85, "cap_scale": 0.85, "ind_scale": 0.90, "wire_scale": 1.0}},
}



def corners():
    """The crossings, and the locked corners for reference runs."""
    locked = {corner["name"]: {key: corner[key] for key in ("process", "vdd", "temp", "params")}
              for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    return {**CROSSINGS, **locked}


# Benches: a command (script and arguments), or a deck with an optional check script on its folder.
# Slots are the ngspice runs that a bench keeps going at once.
BENCHES = {
    # The two longest first, so they start while the block benches queue behind them.
    "lane": {"command": ["benches/lane/lane.py"], "slots": 2, "dir_option": True},
    "model": {"command": ["benches/model/model.py"], "slots": 2, "dir_option": True},
    "offset": {"command": ["benches/offset/offset.py", "--seeds", str(OFFSET_SEEDS)], "slots": 2},
    "strongarm_slicer": {"deck": "benches/strongarm_slicer/strongarm_slicer_tb.spice"},
    "reference_dac": {"deck": "benches/reference_dac/reference_dac_tb.spice"},
    "clock_divider": {"deck": "benches/clock_divider/clock_divider_tb.spice"},
    "clock_gate": {"deck": "benches/clock_gate/clock_gate_tb.spice", "check": "benches/clock_gate/check_pulses.py"},
    "clock_receiver": {"deck": "benches/clock_receiver/clock_receiver.spice"},
    "phase_splitter": {"deck": "benches/phase_splitter/phase_splitter.spice"},
    "tx_driver": {"deck": "benches/tx_driver/tx_driver_tb.spice"},
    "tx_selector_peaking": {"deck": "benches/tx_selector/tx_selector_peaking.spice"},
    "tx_selector_tran": {"deck": "benches/tx_selector/tx_selector_tran.spice",
                         "needs": ["selector_bit_errors", "selector_eye_width_ui"]},
    "tx_clocking": {"deck": "benches/tx_clocking/tx_clocking_tb.spice"},
    "rx_deserialiser": {"deck": "benches/rx_deserialiser/rx_deserialiser_tb.spice",
                        "check": "benches/rx_deserialiser/check_bytes.py"},
    "package_channel": {"deck": "benches/package_channel/channel_ac.spice"},
    "tx_serialiser": {"command": ["benches/tx_serialiser/run.py", "--clocking"], "slots": 1, "dir_option": True},
    "deskew": {"deck": "benches/deskew_line/deskew_line.spice"},
    "duty": {"command": ["benches/duty/duty.py"], "slots": 2, "dir_option": True},
    "tx": {"command": ["benches/tx/tx.py", "--runs", "1"], "slots": 1, "dir_option": True},
}


# Figures that the summary shows besides those with a limit
SHOW = {
    "lane": ["bit_errors", "bits_compared", "eye_height_mv", "eye_width_ui", "ck_high_error_at_start_ps",
             "energy_pj_per_bit", "model_height_error_pct", "model_width_error_pct"],
    "model": ["failures", "fixed_code_errors", "model_eye_height_mv", "model_eye_width_ui", "margin_ui_1e12",
              "latency_word_clocks", "wake_word_clocks", "search_draws_wrong", "ramp_failures"],
    "offset": ["worst_mv", "samples", "trim_failures", "offset_sigma_mv"],
    "strongarm_slicer": ["slicer_errors", "slicer_clk_to_q_2mv_ps", "slicer_clk_to_q_20mv_ps", "kickback_mv",
                         "slicer_power_uw"],
    "reference_dac": ["dac_monotonic", "dac_step_min_mv", "dac_step_max_mv", "dac_top_mv", "dac_settle_ns"],
    "clock_divider": ["divider_max_ok", "out_period_ps", "out_outb_skew_ps", "slip_short_shift_ps",
                      "slip_long_shift_ps"],
    "clock_gate": ["runt_pulses", "full_pulses", "min_pulse_ps", "disabled_out_max_v"],
    "clock_receiver": ["pad_swing_mv", "clock_duty_error_ps", "clock_out_duty_error_ps", "clock_receiver_settle_ns",
                       "small_swing_duty_error_ps"],
    "phase_splitter": ["splitter_skew_ps", "splitter_duty_change_ps", "splitter_delay_ps"],
    "tx_driver": ["tx_high_mv", "tx_low_mv", "pad_pwd_ps", "edge_match_ps"],
    "tx_selector_peaking": ["bias_gate_v", "peaking_branch_ma", "bias_time_constant_ns"],
    "tx_selector_tran": ["selector_bit_errors", "selector_eye_width_ui", "selector_swing_mv",
                         "clock_pair_crossing_share", "bias_settle_ns"],
    "tx_clocking": ["clock_duty_error_ps", "ck_skew_ps", "spine_delay_ps"],
    "rx_deserialiser": ["deserialiser_errors", "bytes_checked", "slip_shift_bits", "valid_window_ps"],
    "package_channel": ["s21_db_8g", "fext_db_8g", "next_db_8g"],
    "tx_serialiser": ["serialiser_errors", "d_window_violations"],
    "deskew": ["range_ps", "max_step_ps", "deskew_duty_shift_ps", "deskew_min_swing_mv"],
    "duty": ["ck_high_error_ps", "ck_high_min_ps", "ck_high_max_ps", "settle_ns"],
    "tx": ["selector_eye_width_ui", "pwd_ps", "source_ohm", "tx_high_mv", "tx_low_mv"],
}

# The benches' own function checks, judged beside the rows
FUNCTION = {
    "strongarm_slicer": {"slicer_errors": {"max": 0}},
    "reference_dac": {"dac_monotonic": {"min": 1}},
    "clock_divider": {"divider_max_ok": {"min": 1}},
    "clock_gate": {"runt_pulses": {"max": 0}},
    "tx_selector_tran": {"selector_bit_errors": {"max": 0}},
    "rx_deserialiser": {"deserialiser_errors": {"max": 0}},
    "tx_serialiser": {"serialiser_errors": {"max": 0}},
    "offset": {"trim_failures": {"max": 0}},
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                    r"(?=\s*$|\s+(?:targ|at|from)\b)")
# An error line of ngspice or a bench, not a figure described as an error ("worst error at the check codes").
PROBLEM = re.compile(r"^\s*error\b|\berror:|aborted|timestep too small|doanalyses", re.I)

# A singular matrix that gmin stepping then gets past is kept as a warning; the run must still reach its end.
WARNING = re.compile(r"singular matrix", re.I)


class CrossingError(Exception):
    pass


# corners

def header(name, corner, pdk=None):
    """Header lines in the shape signoff writes for a locked corner."""
    pdk = pdk or os.environ.get("PDK_ROOT", "/opt/pdk")
    if corner["process"] not in ("tt", "ss", "ff"):
        raise CrossingError(f"{name}: unknown process {corner['process']}")
    lines = [f"* {name}",
             f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    for key in ("res_scale", "cap_scale", "ind_scale", "wire_scale"):
        if key not in corner["params"]:
            raise CrossingError(f"{name}: no {key}")
        lines.append(f".param {key}={corner['params'][key]}")
    return "\n".join(lines) + "\n"


def environment(name, corner, folder):
    """The variables signoff gives a command bench."""
    env = dict(os.environ)
    env.update({"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": corner["process"],
                "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"]), "SIGNOFF_SEED": "1"})
    for key, value in corner["params"].items():
        env[f"SIGNOFF_{key.upper()}"] = str(value)
    return env


# limits

def limits():
    """Rows with a bench figure from the locked limits and the project's configuration, and the function checks."""
    rows = []
    for path in (LIMITS, CONFIG):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if "figure" in row and ("min" in row or "max" in row):
                rows.append(row)
    for bench, checks in FUNCTION.items():
        for figure, bound in checks.items():
            rows.append({"name": f"function {figure}", "figure": f"{bench}.{figure}", **bound})
    return rows


def judge(figures, rows, bench, process=None):
    """Each row of this bench against its figure; a missing figure fails.

    A row bound to locked corners of another process, whose figure the bench prints only at those corners
    (the ramp case runs where the ss parameters are extracted), is marked "not at this process" when missing.
    """
    verdicts = []
    for row in rows:
        owner, _, figure = row["figure"].partition(".")
        if owner != bench or row.get("at"):
            continue
        entry = {"row": row["name"], "figure": figure, "unit": row.get("unit", ""),
                 "min": row.get("min"), "max": row.get("max"), "corners": row.get("corners"),
                 "stretch": bool(row.get("stretch"))}
        value = figures.get(figure)
        entry["value"] = value
        bound_to = set(row.get("corners") or [])
        if value is None and process and bound_to and process not in bound_to:
            entry["verdict"] = "not at this process"
        elif value is None:
            entry["verdict"] = "missing"
        elif "min" in row and value < row["min"] or "max" in row and value > row["max"]:
            entry["verdict"] = "fail"
        else:
            entry["verdict"] = "pass"
        verdicts.append(entry)
    return verdicts


# logs

def read_figures(text):
    """The last value printed under each name as "name = number"; names printed more than once are loop values."""
    values, counts = {}, {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            name = match.group(1)
            values[name] = float(match.group(2))
            counts[name] = counts.get(name, 0) + 1
    return {name: value for name, value in values.items() if counts[name] == 1}


def expected(deck):
    """Figure names and the closing message that a complete run of this deck prints."""
    names, marker, blocks = [], None, []
    for line in deck.splitlines():
        stripped = line.strip()
        word = stripped.split()[0].lower() if stripped else ""
        if word in ("while", "if", "repeat", "dowhile", "foreach"):
            blocks.append(word)
        elif word == "end" and blocks:
            blocks.pop()
        depth = sum(block != "if" for block in blocks)
        match = re.match(r"\.?meas(?:ure)?\s+(?:tran|ac|dc|op)\s+(\w+)", stripped, re.I)
        if match and depth == 0 and "/dev/null" not in stripped:
            names.append(match.group(1).lower())
        match = re.match(r'echo\s+"?(\w+)\s*=', stripped)
        if match and depth == 0:
            names.append(match.group(1))
        elif word == "echo" and depth == 0 and "$&" not in stripped:
            marker = stripped[4:].strip().strip('"')
    return names, marker


def problems(text):
    return [line.strip() for line in text.splitlines() if PROBLEM.search(line) and " = " not in line]


def warnings(text):
    return [line.strip() for line in text.splitlines() if WARNING.search(line)]


def check_deck_log(deck, text, needs=()):
    """Raise where the log shows an error or lacks a figure or the deck's closing message."""
    found = problems(text)
    if found:
        raise CrossingError("ngspice reported: " + "; ".join(found[:3]))
    names, marker = expected(deck)
    names += list(needs)
    printed = {match.group(1).lower() for match in map(FIGURE.match, text.splitlines()) if match}
    missing = [name for name in names if name.lower() not in printed]
    if missing:
        raise CrossingError("figures missing from the log: " + ", ".join(missing[:6]))
    if marker and marker not in text:
        raise CrossingError(f"the run did not reach its closing message '{marker}'")
    if not names and not marker:
        raise CrossingError("the deck prints no figure to check the run's end by")


# runs

def spawn(command, folder, log_name, env=None, cwd=None):
    """Run one process to its end; return exit code, log text and CPU seconds of it and its children."""
    with open(folder / log_name, "w") as log:
        process = subprocess.Popen(command, cwd=cwd or folder, env=env, stdout=log, stderr=subprocess.STDOUT)
        started = time.time()
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.time() - started > TIMEOUT:
                process.kill()
                pid, status, usage = os.wait4(process.pid, 0)
                break
            time.sleep(1)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, (folder / log_name).read_text(), usage.ru_utime + usage.ru_stime


def run_deck(bench, spec, name, corner, folder):
    deck = (ROOT / spec["deck"]).read_text()
    title, _, body = deck.partition("\n")
    (folder / "run.sp").write_text(f"{title}\n{header(name, corner)}.include cells.spice\n"
                                   + body.replace("$ROOT", str(ROOT)))
    sim.write_spiceinit(folder)
    code, text, cpu = spawn(["ngspice", "-b", "run.sp"], folder, "run.log")
    if code != 0:
        raise CrossingError(f"ngspice exited with {code}")
    check_deck_log(deck, text, spec.get("needs", ()))
    figures = read_figures(text)
    noted = warnings(text)
    if spec.get("check"):
        code, check_text, check_cpu = spawn([sys.executable, str(ROOT / spec["check"]), str(folder)], folder,
                                            "check.log", cwd=ROOT)
        cpu += check_cpu
        if code != 0:
            raise CrossingError(f"{spec['check']} exited with {code}: {check_text.strip().splitlines()[-1:]}")
        figures.update(read_figures(check_text))
    return figures, cpu, noted


def run_command(bench, spec, name, corner, folder):
    command = [sys.executable, str(ROOT / spec["command"][0])] + spec["command"][1:]
    command += ["--corner", corner["process"]]
    if spec.get("dir_option"):
        command += ["--dir", str(folder)]
    code, text, cpu = spawn(command, folder, "command.log", environment(name, corner, folder), cwd=ROOT)
    if code != 0:
        tail = [line for line in text.strip().splitlines() if line.strip()][-1:]
        raise CrossingError(f"{spec['command'][0]} exited with {code}: {' '.join(tail)}")
    found = problems(text)
    if found:
        raise CrossingError("the command reported: " + "; ".join(found[:3]))
    figures = read_figures(text)
    if not figures:
        raise CrossingError("the command printed no figure")
    return figures, cpu, warnings(text)


def run_one(bench, name, folder, rows):
    """Run one bench at one crossing and write its result; a failure is recorded, never raised."""
    spec = BENCHES[bench]
    corner = corners()[name]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(name, corner))
    (folder / "cells.spice").write_text((folder.parent / "cells.spice").read_text())
    started = time.time()
    result = {"bench": bench, "crossing": name, "folder": str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT)
              else str(folder)}
    try:
        runner = run_deck if "deck" in spec else run_command
        figures, cpu, noted = runner(bench, spec, name, corner, folder)
        result.update(status="ran", figures=figures, cpu_s=round(cpu, 1), warnings=noted)
    except (CrossingError, OSError, UnicodeDecodeError) as error:
        result.update(status="failed", reason=str(error), figures={})
    result["wall_s"] = round(time.time() - started, 1)
    result["rows"] = judge(result["figures"], rows, bench, corner["process"])
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def describe(result):
    lines = [f"{result['crossing']} {result['bench']}: {result['status']}"
             + (f" ({result['reason']})" if result["status"] == "failed" else "")
             + f", {result['wall_s']:.0f} s wall" + (f", {result['cpu_s']:.0f} CPU s" if "cpu_s" in result else "")]
    lines += [f"  warning: {line}" for line in result.get("warnings", [])]
    for row in result["rows"]:
        bound = " and ".join(f"{key} {row[key]:g}" for key in ("min", "max") if row[key] is not None)
        value = "none" if row["value"] is None else f"{row['value']:g}"
        lines.append(f"  {row['row']}: {row['figure']} = {value} {row['unit']} against {bound}: {row['verdict']}")
    return "\n".join(lines)


# summary

def bound(row):
    return " and ".join(f"{'at least' if key == 'min' else 'at most'} {row[key]:g}"
                        for key in ("min", "max") if row.get(key) is not None)


def value_text(value):
    return "none" if value is None else f"{value:.4g}"


def summary(top, names):
    """A Markdown table a crossing of every bench run, from the results in the run folders."""
    text = []
    for name in names:
        folder = top / name
        shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
        text += [f"### {name}", "", f"Run folders `{shown}/BENCH`, schematic.", "",
                 "| Bench | Figure | Value | Limit | Result |", "|---|---|---|---|---|"]
        for bench in BENCHES:
            path = top / name / bench / "result.json"
            if not path.exists():
                text.append(f"| {bench} | | | | not run |")
                continue
            result = json.loads(path.read_text())
            if result["status"] != "ran":
                text.append(f"| {bench} | | | | failed: {result['reason']} |")
            for line in result.get("warnings", []):
                text.append(f"| {bench} | | | | ran past: {line} |")
            judged = {row["figure"]: row for row in result["rows"]}
            for figure in list(judged) + [f for f in SHOW.get(bench, []) if f not in judged]:
                row = judged.get(figure)
                value = row["value"] if row else result["figures"].get(figure)
                if row is None and value is None:
                    continue
                verdict = row["verdict"] if row else ""
                limit = (bound(row) + (" (goal)" if row.get("stretch") else "")) if row else ""
                text.append(f"| {bench} | {figure} | {value_text(value)} | {limit} | {verdict} |")
        text.append("")
    return "\n".join(text)


# schedule

class Slots:
    def __init__(self, count):
        self.free = count
        self.condition = threading.Condition()

    def take(self, count):
        with self.condition:
            self.condition.wait_for(lambda: self.free >= count)
            self.free -= count

    def give(self, count):
        with self.condition:
            self.free += count
            self.condition.notify_all()


def main():
    parser = argparse.ArgumentParser(description="run each block's shortest bench at the crossed corners")
    parser.add_argument("--dir", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--crossing", action="append", choices=list(corners()),
                        help="default: every crossing; a locked corner runs as a reference")
    parser.add_argument("--bench", action="append", choices=list(BENCHES), help="default: all")
    parser.add_argument("--slots", type=int, default=SLOTS, help="ngspice runs at once")
    parser.add_argument("--summary", action="store_true", help="print the tables of the runs already made")
    args = parser.parse_args()
    top = pathlib.Path(args.dir).resolve()
    names = args.crossing or list(CROSSINGS)
    benches = args.bench or list(BENCHES)
    rows = limits()
    if args.summary:
        print(summary(top, names))
        return

    # write each crossing's header and a copy of the cell netlists
    for name in names:
        (top / name).mkdir(parents=True, exist_ok=True)
        corner = corners()[name]
        (top / name / "header.spice").write_text(header(name, corner))
        (top / name / "cells.spice").write_text(sim.cell_netlists())
        print(f"crossings: {name}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, {corner['params']}",
              flush=True)

    # run bench by bench across the crossings, at most the given ngspice runs at once
    slots = Slots(args.slots)
    lock = threading.Lock()
    results = []
    threads = []

    def work(bench, name, count):
        try:
            result = run_one(bench, name, top / name / bench, rows)
            with lock:
                results.append(result)
                print(describe(result), flush=True)
        finally:
            slots.give(count)

    for bench in benches:
        for name in names:
            count = min(BENCHES[bench].get("slots", 1), args.slots)
            slots.take(count)
            print(f"crossings: start {bench} at {name}", flush=True)
            thread = threading.Thread(target=work, args=(bench, name, count))
            thread.start()
            threads.append(thread)
    for thread in threads:
        thread.join()

    print(summary(top, names), flush=True)
    failed = [r for r in results if r["status"] != "ran"
              or any(row["verdict"] not in ("pass", "not at this process") for row in r["rows"])]
    cpu = sum(r.get("cpu_s", 0) for r in results)
    print(f"crossings: {len(results)} runs, {len(failed)} with a failure, {cpu:.0f} CPU s", flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
