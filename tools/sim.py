#!/usr/bin/env python3
"""ngspice runner for benches."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "coulane.limits.toml"
OSDI = "{pdk}/asap7/models/osdi/bsimcmg.osdi"


def corner_values(name):
    """The locked corner of this name."""
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        sys.exit(f"sim: unknown corner {name}")
    return corners[name]


def corner_header(name):
    """Write the header lines that signoff gives a bench at this corner."""
    corner = corner_values(name)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f"* {name}",
             f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\n" f"osdi {OSDI.format(pdk=pdk)}\n")


def cell_netlists():
    """Concatenate every leaf-cell netlist, or the one signoff supplies."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    files = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not files:
        sys.exit("sim: no leaf-cell netlists in build/netlist (run make netlist)")
    return "".join(f.read_text() for f in files)


def header(corner, overrides=None):
    if os.environ.get("SIGNOFF_HEADER"):
        text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    else:
        text = corner_header(corner)
    for key, value in (overrides or {}).items():
        text += f".param {key}={value}\n"
    return text


def build_deck(deck_text, corner, overrides=None, cells=True):
    """Put header, cells and deck together; the deck's title line stays first."""
    title, _, body = deck_text.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    netlists = cell_netlists() if cells else ""
    return f"{title}\n{header(corner, overrides)}{netlists}{body}"


def run(deck_text, folder, name="run", corner="tt", overrides=None, timeout=3600, cells=True):
    """Run one deck in its own folder; return the log text, fail on any error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.spice").write_text(build_deck(deck_text, corner, overrides, cells))
    result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"\berror\b|aborted|timestep too small", line, re.I)
                and "errors = " not in line]
    if result.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed in {folder}/{name}.log: " + "; ".join(problems[:3]))
    return log


def main():
    parser = argparse.ArgumentParser(description="run one ngspice deck at a corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True, help="run folder, one per worker")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE override")
    args = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in args.param)
    name = pathlib.Path(args.deck).stem
    print(f"sim: {args.deck} at {args.corner} in {args.dir}", flush=True)
    try:
        log = run(pathlib.Path(args.deck).read_text(), args.dir, name, args.corner, overrides)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        sys.exit(f"sim: {error}")
    for line in log.splitlines():
        if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*(targ|$|at|from)", line):
            print(line.strip())


if __name__ == "__main__":
    main()
