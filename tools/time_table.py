#!/usr/bin/env python3
"""Sign-off time table"""
import argparse
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
ALLOWANCE = ROOT / "tools" / "time_allowance.toml"
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$", re.M)


class TableError(Exception):
    pass


def run_folders(top):
    """Every bench run folder under a sign-off output folder, with its start marker.

    A fault's own folder holds the log of the sign-off run that it starts, which is no bench run, so only
    folders below a spec folder count.
    """
    found = []
    for marker in sorted(top.rglob("*.log.cmd")):
        if marker.name in ("command.log.cmd", "run.log.cmd") and "spec" in marker.parent.relative_to(top).parts:
            found.append(marker)
    return found


def label(top, marker):
    """Fault (or an empty string), bench and corner of a run folder."""
    parts = marker.parent.relative_to(top).parts
    if "spec" not in parts or len(parts) < parts.index("spec") + 3:
        raise TableError(f"{marker.parent}: not a spec/BENCH/CORNER folder")
    at = len(parts) - 1 - parts[::-1].index("spec")
    fault = parts[1] if parts[0] == "faults" else ""
    return fault, parts[at + 1], "/".join(parts[at + 2:])


def timing(marker):
    """CPU and wall seconds of one run folder.

    A command bench runs under tools/timed.py, which writes timing.json. A deck bench ends with ngspice's own
    analysis time, which is the CPU time of its single thread, and its wall time runs from the command marker
    to the log's last write.
    """
    folder = marker.parent
    record = folder / "timing.json"
    if marker.name == "command.log.cmd":
        if not record.exists():
            raise TableError(f"{folder}: no timing.json from tools/timed.py")
        try:
            values = json.loads(record.read_text())
            cpu, wall = float(values["cpu_s"]), float(values["wall_s"])
        except (ValueError, KeyError, TypeError) as error:
            raise TableError(f"{record}: unreadable ({error})") from None
    else:
        log = folder / "run.log"
        if not log.exists():
            raise TableError(f"{folder}: no run.log")
        times = ANALYSIS.findall(log.read_text(errors="replace"))
        if not times:
            raise TableError(f"{log}: no 'Total analysis time' line")
        cpu = float(times[-1])
        wall = log.stat().st_mtime - marker.stat().st_mtime
    if not (cpu >= 0 and wall >= 0):
        raise TableError(f"{folder}: negative time (CPU {cpu}, wall {wall})")
    return cpu, wall


def allowances(path=ALLOWANCE):
    table = tomllib.loads(pathlib.Path(path).read_text())
    benches = table.get("bench")
    if not isinstance(benches, dict) or not benches:
        raise TableError(f"{path}: no [bench] table")
    return table, benches


def rows(top, allowance):
    """One row a run folder: fault, bench, corner, CPU s, wall s, allowed CPU s."""
    result = []
    problems = []
    for marker in run_folders(top):
        try:
            fault, bench, corner = label(top, marker)
            cpu, wall = timing(marker)
        except TableError as error:
            problems.append(str(error))
            continue
        allowed = allowance.get(bench)
        if allowed is None:
            problems.append(f"{bench}: no allowance in {ALLOWANCE.name}")
            continue
        result.append((fault, bench, corner, cpu, wall, float(allowed)))
    if not result and not problems:
        raise TableError(f"{top}: no bench run folders")
    return result, problems


def render(found, settings):
    """The table in Markdown, then the sums."""
    lines = ["| Fault | Bench | Corner | CPU s | Wall s | Allowed CPU s | |",
             "|---|---|---|---|---|---|---|"]
    for fault, bench, corner, cpu, wall, allowed in sorted(found):
        flag = "over" if cpu > allowed else ""
        lines.append(f"| {fault or '-'} | {bench} | {corner} | {cpu:.0f} | {wall:.0f} | {allowed:.0f} | {flag} |")
    cpu_sum = sum(row[3] for row in found)
    allowed_sum = sum(row[5] for row in found)
    cores = int(settings.get("cores", 8))
    lines.append("")
    lines.append(f"CPU of every bench run: {cpu_sum:.0f} s ({cpu_sum / 3600:.2f} h) against {allowed_sum:.0f} s allowed;"
                 f" spread over {cores} cores at least {cpu_sum / cores / 60:.1f} min, over 2 cores at least"
                 f" {cpu_sum / 2 / 60:.1f} min")
    longest = max(found, key=lambda row: row[4])
    lines.append(f"Longest run: {longest[1]} at {longest[2]}{' under ' + longest[0] if longest[0] else ''},"
                 f" {longest[4]:.0f} s of wall time")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="CPU and wall time of every bench run of a sign-off")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "signoff" / "coulane"))
    parser.add_argument("--allowance", default=str(ALLOWANCE))
    args = parser.parse_args()
    try:
        settings, allowance = allowances(args.allowance)
        found, problems = rows(pathlib.Path(args.folder), allowance)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"time_table: {error}")
    if found:
        print(render(found, settings))
    for problem in problems:
        print(f"time_table: {problem}")
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
