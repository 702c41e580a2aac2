#!/usr/bin/env python3
"""Wire-load report"""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "coulane.toml"
LIMITS = ROOT / "signoff" / "coulane.limits.toml"
DOC = ROOT / "doc" / "wire-load.md"
CORNERS = ["tt", "ss"]
WIRE_SCALE = "2.0"
START = "<!-- wire2x tables start -->"
END = "<!-- wire2x tables end -->"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class ReportError(Exception):
    pass


# configuration

def bench_list(config=CONFIG):
    """Every bench of the sign-off in file order, with the reason when it has no corner."""
    data = tomllib.loads(pathlib.Path(config).read_text())
    return [(bench["name"], bench.get("no_corners")) for bench in data.get("bench", [])]


def limit_rows(files=(LIMITS, CONFIG)):
    """Rows with a figure and a bar from the limits and the project's own rows, keyed by bench and figure name."""
    rows = {}
    files = [files] if isinstance(files, (str, pathlib.Path)) else files
    specs = [row for path in files for row in tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])]
    for row in specs:
        if "figure" not in row or ("min" not in row and "max" not in row):
            continue
        bench, _, name = row["figure"].partition(".")
        rows.setdefault((bench, name), []).append(row)
    return rows


# figures from a run

def read_figures(text):
    """Figures printed as `name = number`; a figure line whose value is not a number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"unparsed figure line: {line.strip()}") from None
        if not math.isfinite(value):
            raise ReportError(f"figure {match.group(1)} is {match.group(2)}")
        figures[match.group(1)] = value
    return figures


def failure(text):
    """The first line that says why a run failed, or None."""
    lines = text.splitlines()
    for line in lines:
        if "FAILED" in line:
            return line.strip()
    if any(line.startswith("Traceback") for line in lines):
        last = [line for line in lines if line.strip()][-1]
        return last.strip()
    return None


def run_folder(spec, bench, corner, scaled):
    name = f"{corner}_wire_scale_{WIRE_SCALE}" if scaled else corner
    return pathlib.Path(spec) / bench / name


def read_run(folder):
    """Figures and failure of one bench run; a run without its log is a failure."""
    folder = pathlib.Path(folder)
    logs = [folder / "command.log", folder / "run.log"]
    present = [log for log in logs if log.exists()]
    if not present:
        return {"figures": {}, "failure": f"no log in {folder}"}
    text = present[0].read_text(errors="replace")
    figures = read_figures(text)
    reason = failure(text)
    if reason is None and not figures:
        reason = f"no figure in {present[0]}"
    return {"figures": figures, "failure": reason}


# comparison

def change(before, after):
    """Absolute and relative change; relative is None from zero."""
    if before is None or after is None:
        return None, None
    delta = after - before
    return delta, (delta / abs(before) * 100 if before != 0 else None)


def margin(value, row):
    """Distance inside the bar, negative when the bar is missed."""
    if value is None:
        return None
    if "min" in row:
        return value - row["min"]
    return row["max"] - value


def row_applies(row, corner, scaled):
    if "corners" in row and corner not in row["corners"]:
        return False
    wire = row.get("at", {}).get("wire_scale")
    return wire is None or (scaled and float(wire) == float(WIRE_SCALE))


def margins(results, rows):
    """Each row's margin at 1x and 2x, worst loss first."""
    table = []
    for (bench, name), bench_rows in rows.items():
        for corner in CORNERS:
            pair = results.get((bench, corner))
            if pair is None:
                continue
            for row in bench_rows:
                if not row_applies(row, corner, True):
                    continue
                if row_applies(row, corner, False):
                    before = pair["1x"]["figures"].get(name)
                else:
                    before = None
                after = pair["2x"]["figures"].get(name)
                table.append({"row": row["name"], "bench": bench, "figure": name, "corner": corner,
                              "bar": f"min {row['min']}" if "min" in row else f"max {row['max']}",
                              "before": margin(before, row), "after": margin(after, row),
                              "unit": row.get("unit", "")})
    # A row that lost its figure at 2x counts as the worst loss.
    def loss(item):
        if item["after"] is None:
            return math.inf
        if item["before"] is None:
            return -math.inf
        return item["before"] - item["after"]
    return sorted(table, key=loss, reverse=True)


# document

def number(value):
    if value is None:
        return "no figure"
    return f"{value:.4g}"


def tables(results, benches, rows, reference, scaled_run):
    """The generated part of the document."""
    lines = [f"The 1x figures come from {reference}, and the 2x figures from {scaled_run}. "
             "Both are schematic runs.", ""]
    lines += ["### Margins against the limits", "",
              "| Row | Corner | Bar | Margin at 1x | Margin at 2x | Unit |", "|---|---|---|---|---|---|"]
    for item in margins(results, rows):
        lines.append(f"| {item['row']} | {item['corner']} | {item['bar']} | {number(item['before'])} | "
                     f"{number(item['after'])} | {item['unit']} |")
    lines.append("")
    for bench, no_corners in benches:
        lines += [f"### {bench}", ""]
        if no_corners:
            lines += [f"Not run at 2x, because the bench has no corner ({no_corners}).", ""]
            continue
        for corner in CORNERS:
            pair = results.get((bench, corner))
            if pair is None:
                lines += [f"At {corner} the bench was not run at 2x.", ""]
                continue
            for key, label in [("1x", "1x"), ("2x", "2x")]:
                if pair[key]["failure"]:
                    lines.append(f"At {corner} the {label} run failed: {pair[key]['failure']}")
            if pair["1x"]["failure"] or pair["2x"]["failure"]:
                lines.append("")
            names = list(pair["1x"]["figures"]) + [n for n in pair["2x"]["figures"] if n not in pair["1x"]["figures"]]
            if not names:
                continue
            lines += [f"| Figure at {corner} | 1x | 2x | Change | Change (%) |", "|---|---|---|---|---|"]
            for name in names:
                before = pair["1x"]["figures"].get(name)
                after = pair["2x"]["figures"].get(name)
                delta, percent = change(before, after)
                lines.append(f"| {name} | {number(before)} | {number(after)} | "
                             f"{'' if delta is None else f'{delta:+.4g}'} | "
                             f"{'' if percent is None else f'{percent:+.1f}'} |")
            lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def write_doc(path, generated):
    """Replace the generated part between the markers, keeping the written text around it."""
    path = pathlib.Path(path)
    text = path.read_text() if path.exists() else f"# Wire load\n\n{START}\n{END}\n"
    if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
        raise ReportError(f"{path} lacks one pair of table markers")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    path.write_text(f"{head}{START}\n{generated}{END}{tail}")


# runs

def run_bench(bench, out, jobs):
    """Run one bench at tt and ss with doubled wire loads, as the stretch row does."""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", ",".join(CORNERS),
               "--at", f"wire_scale={WIRE_SCALE}", "--out", str(out / bench), "-j", str(jobs)]
    env = dict(os.environ, PATH=f"{ROOT / '.venv' / 'bin'}:{os.environ['PATH']}")
    print(f"wire2x: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    (out / f"{bench}.log").write_text(result.stdout + result.stderr)
    print(f"wire2x: {bench} done, exit {result.returncode}", flush=True)


def collect(benches, reference, out):
    results = {}
    for bench, no_corners in benches:
        if no_corners:
            continue
        # A corner folder missing after the make target ran the bench is a failure, else it was not run.
        attempted = (out / f"{bench}.log").exists()
        for corner in CORNERS:
            scaled = run_folder(out / bench / "spec", bench, corner, True)
            if not scaled.exists() and not attempted:
                continue
            pair = {"1x": read_run(run_folder(reference, bench, corner, False)), "2x": read_run(scaled)}
            pair["2x"]["failure"] = sign_off_error(out / f"{bench}.log", bench, corner) or pair["2x"]["failure"]
            results[(bench, corner)] = pair
    return results


def sign_off_error(path, bench, corner):
    """Why signoff refused the bench or found its run at this corner failed, from its own output."""
    if not path.exists():
        return None
    prefix = f"{bench} {corner} wire_scale={WIRE_SCALE}: "
    for line in path.read_text(errors="replace").splitlines():
        if "SIGNOFF ERROR" in line:
            return line.strip()
        if line.startswith(prefix) and re.search(r"exited with|\bfailed\b|\berror\b", line, re.I):
            return line[len(prefix):].strip()
    return None


def main():
    parser = argparse.ArgumentParser(description="every sign-off bench at doubled wire loads")
    parser.add_argument("--out", default=str(ROOT / "build" / "wire2x" / "signoff"))
    parser.add_argument("--reference", default=str(ROOT / "build" / "signoff" / "coulane" / "spec"),
                        help="spec folder of a sign-off run at 1x")
    parser.add_argument("--reference-name", default="the sign-off run in build/signoff/coulane")
    parser.add_argument("--bench", nargs="*", help="these benches only (default every bench)")
    parser.add_argument("--report-only", action="store_true", help="write the document from the runs on disk")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--doc", default=str(DOC))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    benches = bench_list()
    chosen = [b for b in benches if not args.bench or b[0] in args.bench]
    if args.bench and len(chosen) != len(args.bench):
        sys.exit(f"wire2x: unknown bench in {args.bench}")

    # run each bench with corners at 2x
    if not args.report_only:
        for bench, no_corners in chosen:
            if no_corners:
                print(f"wire2x: {bench} has no corner, not run", flush=True)
                continue
            run_bench(bench, out, args.jobs)

    # compare and write the tables
    results = collect(benches, pathlib.Path(args.reference), out)
    if not results:
        sys.exit(f"wire2x: no 2x run under {out}")
    generated = tables(results, benches, limit_rows(), args.reference_name, f"`make wire2x` in {out.relative_to(ROOT)}"
                       if out.is_relative_to(ROOT) else f"`make wire2x` in {out}")
    write_doc(args.doc, generated)
    failed = [f"{bench} {corner}" for (bench, corner), pair in results.items() if pair["2x"]["failure"]]
    print(f"wire2x: wrote {args.doc}; failed at 2x: {', '.join(failed) or 'none'}", flush=True)


if __name__ == "__main__":
    main()
