#!/usr/bin/env python3
"""Place and route the logic blocks"""
import argparse
import concurrent.futures
import hashlib
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import threading
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
POST_CTS_SCRIPT = ROOT / "flow" / "post_cts.tcl"
REPAIR_SCRIPT = ROOT / "flow" / "repair.tcl"
PORT_BUDGETS = pathlib.Path("/opt/signoff/sdc.tcl")
CACHE = ROOT / "build" / "flow-cache"
ROUTED = {"results": "5_route.odb", "logs": "5_2_route.log"}
BLOCKS = ["coulane_tx", "rx_lane", "rx_common"]
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
TIME_UNITS = {"ps": 1e-3, "ns": 1.0}
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$", re.M)
ROUTE_DONE = "Design has unrouted nets"


class FlowError(Exception):
    """A flow step failed, or a report is missing or unreadable."""


def parse_report(text, block, corner):
    """Slacks in ns and the block's size from one corner's report of report.tcl."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != "coulane flow report":
        raise FlowError(f"{block} {corner}: not a flow report")
    if "end" not in lines:
        raise FlowError(f"{block} {corner}: the report stops before its end")
    fields = {}
    for line in lines[1:lines.index("end")]:
        parts = line.split()
        if len(parts) != 2 or parts[0] in fields:
            raise FlowError(f"{block} {corner}: unreadable report line '{line}'")
        fields[parts[0]] = parts[1]
    expected = {"block", "corner", "time_unit", "setup_slack", "hold_slack", "cells", "cell_area_um2",
                "core_area_um2", "die_width_um", "die_height_um"}
    if set(fields) != expected:
        raise FlowError(f"{block} {corner}: report fields {sorted(set(fields) ^ expected)} missing or unknown")
    if fields["block"] != block or fields["corner"] != corner:
        raise FlowError(f"{block} {corner}: the report is of {fields['block']} at {fields['corner']}")
    if fields["time_unit"] not in TIME_UNITS:
        raise FlowError(f"{block} {corner}: unknown time unit {fields['time_unit']}")
    scale = TIME_UNITS[fields["time_unit"]]
    result = {}
    try:
        for name in ("setup_slack", "hold_slack"):
            result[f"{name}_ns"] = float(fields[name]) * scale
        result["cells"] = int(fields["cells"])
        for name in ("cell_area_um2", "core_area_um2", "die_width_um", "die_height_um"):
            result[name] = float(fields[name])
    except ValueError as error:
        raise FlowError(f"{block} {corner}: {error}") from None
    if not all(math.isfinite(value) for value in result.values()):
        raise FlowError(f"{block} {corner}: a figure is not finite (no constrained path?)")
    if result["cells"] <= 0 or result["cell_area_um2"] <= 0:
        raise FlowError(f"{block} {corner}: no cells")
    return result


def parse_route_log(text, block):
    """Violations left by the last iteration of detailed routing."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError(f"{block}: no violation count in the detailed routing log")
    if ROUTE_DONE in text:
        raise FlowError(f"{block}: detailed routing left unrouted nets")
    return int(counts[-1])


def worst(results, blocks=BLOCKS):
    """Worst of every figure over the blocks: least slack, most violations."""
    missing = [block for block in blocks if block not in results]
    if missing:
        raise FlowError(f"no results of {', '.join(missing)}")
    figures = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            figures[f"{check}_slack_{corner}_ns"] = min(results[block][corner][f"{check}_slack_ns"]
                                                         for block in blocks)
    figures["route_violations"] = max(results[block]["route_violations"] for block in blocks)
    return figures


def run(command, folder, log_path, environment, timeout):
    """Run one command in its own process group; return its CPU seconds, those of its children included."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
    expired = threading.Event()

    def stop():
        expired.set()
        os.killpg(process.pid, signal.SIGKILL)

    timer = threading.Timer(timeout, stop)
    timer.start()
    _, status, usage = os.wait4(process.pid, 0)
    timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise FlowError(f"{' '.join(map(str, command[:3]))} timed out after {timeout} s, see {log_path}")
    if process.returncode != 0:
        raise FlowError(f"exit code {process.returncode}, see {log_path}")
    return usage.ru_utime + usage.ru_stime


def flow_environment():
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "dumb")
    for name in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS"):
        environment.pop(name, None)
    return environment


def make_command(block, work, threads, *targets):
    return ["make", "-f", str(pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"BLOCK={block}", f"COULANE_ROOT={ROOT}", f"WORK_HOME={work}", f"NUM_CORES={threads}", *targets]


def flow_variables(block, work, names):
    """Values of the flow's own make variables for one block."""
    command = make_command(block, work, 1, *[f"print-{name}" for name in names])
    done = subprocess.run(command, capture_output=True, text=True, env=flow_environment(), cwd=work, timeout=120)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    if done.returncode != 0 or set(values) != set(names) or not all(values.values()):
        raise FlowError(f"{block}: could not read the flow's variables {names}: {done.stderr.strip()[-300:]}")
    return values


def report_block(block, work, threads, timeout):
    """Time the routed block at each corner, one corner loaded at a time; return figures and CPU seconds."""
    names = list(CORNERS.values()) + ["RCX_RULES", "RESULTS_DIR", "LOG_DIR"]
    values = flow_variables(block, work, names)
    results_dir = pathlib.Path(values["RESULTS_DIR"][0])
    log_dir = pathlib.Path(values["LOG_DIR"][0])
    for name in ("5_route.odb",):
        if not (results_dir / name).is_file():
            raise FlowError(f"{block}: no {name} in {results_dir}")
    route_log = log_dir / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"{block}: no detailed routing log {route_log}")
    result = {"route_violations": parse_route_log(route_log.read_text(errors="replace"), block)}
    cpu = 0.0
    for corner, libraries in CORNERS.items():
        report = work / f"timing_{corner}.txt"
        report.unlink(missing_ok=True)
        environment = dict(flow_environment(), COULANE_LIBRARIES=" ".join(values[libraries]),
                           COULANE_ODB=str(results_dir / "5_route.odb"), COULANE_SDC=str(ROOT / "flow" / f"{block}.sdc"),
                           COULANE_RCX_RULES=values["RCX_RULES"][0], COULANE_REPORT=str(report),
                           COULANE_BLOCK=block, COULANE_CORNER=corner)
        if corner == "slow":
            environment["COULANE_DEF"] = str(work / f"{block}_route.def")
        command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(threads), str(REPORT_SCRIPT)]
        cpu += run(command, work, work / f"timing_{corner}.log", environment, timeout)
        if not report.is_file():
            raise FlowError(f"{block} {corner}: openroad wrote no report")
        result[corner] = parse_report(report.read_text(errors="replace"), block, corner)
    return result, cpu


def tool_versions():
    """Version lines of the tools that build a block."""
    lines = []
    for command in (["openroad", "-version"], ["yosys", "-V"]):
        done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
        if done.returncode != 0 or not done.stdout.strip():
            raise FlowError(f"{command[0]} gave no version")
        lines.append(done.stdout.strip())
    lines.append(str(pathlib.Path(os.environ["FLOW_HOME"]).resolve()))
    return "\n".join(lines)


def block_sources(block, rtl=ROOT / "rtl"):
    """The RTL files of a block: its module's file, those of every module it places, and the packages."""
    texts = {path: re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S) for path in sorted(rtl.glob("*.sv"))}
    modules = {}
    packages = []
    for path, text in texts.items():
        for name in re.findall(r"^\s*module\s+(\w+)", text, re.M):
            modules[name] = path
        if re.search(r"^\s*package\s+\w+", text, re.M):
            packages.append(path)
    if block not in modules:
        raise FlowError(f"no module {block} in {rtl}")
    found = {block}
    waiting = [block]
    while waiting:
        text = texts[modules[waiting.pop()]]
        for name in modules:
            if name not in found and re.search(rf"^\s*{name}\s*(#\s*\(|\w+\s*\()", text, re.M):
                found.add(name)
                waiting.append(name)
    return sorted(set(packages) | {modules[name] for name in found})


def input_key(block, threads, versions):
    """Hash of everything that shapes one block's routed layout."""
    digest = hashlib.sha256(f"{block}\n{threads}\n{versions}\n".encode())
    sources = block_sources(block) + [CONFIG, POST_CTS_SCRIPT, REPAIR_SCRIPT, ROOT / "flow" / f"{block}.sdc", PORT_BUDGETS]
    for path in sources:
        digest.update(f"{path.name}\n".encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def routed_files(block, work):
    values = flow_variables(block, work, ["RESULTS_DIR", "LOG_DIR"])
    folders = {"results": pathlib.Path(values["RESULTS_DIR"][0]), "logs": pathlib.Path(values["LOG_DIR"][0])}
    return [folders[kind] / name for kind, name in ROUTED.items()]


def take_cached(block, work, key):
    """Copy the routed layout of identical inputs into the work folder; False if there is none."""
    folder = CACHE / block
    if not (folder / "key").is_file() or (folder / "key").read_text().strip() != key:
        return False
    if not all((folder / name).is_file() for name in ROUTED.values()):
        return False
    for target in routed_files(block, work):
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(folder / target.name, target)
    return True


def keep_cached(block, work, key):
    """Keep the routed layout under its input hash, replacing the block's earlier one."""
    folder = CACHE / block
    staging = CACHE / f".{block}.new"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    for source in routed_files(block, work):
        shutil.copy2(source, staging / source.name)
    (staging / "key").write_text(key + "\n")
    shutil.rmtree(folder, ignore_errors=True)
    staging.rename(folder)


def flow_block(block, folder, threads, timeout, report_only, key, reuse=True):
    """Run one block from synthesis to detailed routing, or take its layout of identical inputs, then time it."""
    work = folder / block
    work.mkdir(parents=True, exist_ok=True)
    started = time.time()
    cpu = 0.0
    if report_only:
        pass
    elif reuse and take_cached(block, work, key):
        print(f"flow: {block}: routed layout of identical inputs taken from {CACHE / block}", flush=True)
    else:
        print(f"flow: {block}: synthesis to detailed routing in {work}, {threads} threads", flush=True)
        cpu += run(make_command(block, work, threads, "route"), work, work / "flow.log", flow_environment(), timeout)
        keep_cached(block, work, key)
    print(f"flow: {block}: timing the routed block at both corners", flush=True)
    result, report_cpu = report_block(block, work, threads, timeout)
    result["cpu_s"] = cpu + report_cpu
    result["wall_s"] = time.time() - started
    return result


def block_line(block, result):
    slow, fast = result["slow"], result["fast"]
    return (f"flow: {block}: {slow['cells']} cells, {slow['cell_area_um2']:.1f} um2 of cells in "
            f"{slow['die_width_um']:.1f} x {slow['die_height_um']:.1f} um, setup/hold slack "
            f"{slow['setup_slack_ns']:.4f}/{slow['hold_slack_ns']:.4f} ns slow and "
            f"{fast['setup_slack_ns']:.4f}/{fast['hold_slack_ns']:.4f} ns fast, "
            f"{result['route_violations']} route violations, {result['cpu_s']:.0f} CPU s, {result['wall_s']:.0f} s wall")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default_folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "flow"
    parser.add_argument("--dir", default=str(default_folder), help="work folder, one subfolder a block")
    parser.add_argument("--threads", type=int, default=2, help="threads of each block's flow")
    parser.add_argument("--jobs", type=int, default=3, help="blocks run side by side")
    parser.add_argument("--timeout", type=int, default=2400, help="seconds for each block's flow")
    parser.add_argument("--report-only", action="store_true", help="time blocks already routed in --dir")
    parser.add_argument("--fresh", action="store_true", help=f"run every block, ignoring {CACHE}")
    parser.add_argument("blocks", nargs="*", default=BLOCKS, help=f"blocks of {', '.join(BLOCKS)}")
    args = parser.parse_args()
    unknown = [block for block in args.blocks if block not in BLOCKS]
    if unknown:
        raise FlowError(f"unknown blocks {', '.join(unknown)}")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    folder = pathlib.Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    versions = tool_versions()
    keys = {block: input_key(block, args.threads, versions) for block in args.blocks}

    # Run the blocks side by side
    results = {}
    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(flow_block, block, folder, args.threads, args.timeout, args.report_only,
                               keys[block], not args.fresh): block
                   for block in args.blocks}
        for future in concurrent.futures.as_completed(futures):
            block = futures[future]
            try:
                results[block] = future.result()
            except (FlowError, OSError, subprocess.TimeoutExpired) as error:
                failures += 1
                print(f"flow: {block}: failed: {error}", flush=True)
                continue
            print(block_line(block, results[block]), flush=True)

    # Print the worst of each figure
    if failures:
        return 1
    for name, value in worst(results, args.blocks).items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")
    print(f"cpu_s = {sum(result['cpu_s'] for result in results.values()):.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
