#!/usr/bin/env python3
"""Map the logic blocks to ASAP7 cells and count them"""
import argparse
import concurrent.futures
import gzip
import json
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PACKAGE = "coulane_pkg.sv"
BLOCKS = {"tx": "coulane_tx", "rx_lane": "rx_lane", "rx_common": "rx_common"}
LIBRARY_GROUPS = ["SIMPLE", "INVBUF", "AO", "OA", "SEQ"]
# OpenROAD on asap7, 8 cores: (cells, fastest minutes, slowest minutes)
FLOW_POINTS = [(5000, 3, 15), (20000, 8, 40)]
FLOW_LIMIT = 10000
RX_TOP = "coulane_rx"
RX_BLOCKS = {"rx_lane": 16, "rx_common": 1}


class SynthError(Exception):
    """A library, a source or a result is missing or malformed."""


def rtl_files():
    """Every RTL source, the package first."""
    files = sorted((ROOT / "rtl").glob("*.sv"), key=lambda path: (path.name != PACKAGE, path.name))
    if not files or files[0].name != PACKAGE:
        raise SynthError(f"no {PACKAGE} or no RTL in rtl/")
    return files


def libraries(folder):
    """The RVT TT library of each group, exactly one file each."""
    found = []
    for group in LIBRARY_GROUPS:
        matches = sorted(folder.glob(f"asap7sc7p5t_{group}_RVT_TT_nldm_*.lib*"))
        if len(matches) != 1:
            raise SynthError(f"{folder}: {len(matches)} {group} RVT TT libraries, expected one")
        found.append(matches[0])
    return found


def unpack(libs, folder):
    """Plain copies of compressed libraries, since Yosys reports each decompression into its output."""
    folder.mkdir(parents=True, exist_ok=True)
    plain = []
    for lib in libs:
        if lib.suffix == ".gz":
            target = folder / lib.stem
            target.write_bytes(gzip.decompress(lib.read_bytes()))
            plain.append(target)
        else:
            plain.append(lib)
    return plain


def default_library_folder():
    """The flow's asap7 platform, or the kit's own libraries."""
    candidates = []
    if os.environ.get("FLOW_HOME"):
        candidates.append(pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "lib" / "NLDM")
    if os.environ.get("PDK_ROOT"):
        candidates.append(pathlib.Path(os.environ["PDK_ROOT"]) / "asap7" / "lib" / "NLDM")
    for folder in candidates:
        if folder.is_dir():
            return folder
    raise SynthError("no asap7 library folder under $FLOW_HOME or $PDK_ROOT, give --libraries")


def script(top, sources, libs):
    """Yosys script that maps one block and writes its statistics as JSON."""
    liberty = " ".join(f"-liberty {lib}" for lib in libs)
    sequential = next(lib for lib in libs if "_SEQ_" in lib.name)
    return "\n".join([f"read_liberty -lib {lib}" for lib in libs] + [
        f"read_slang {' '.join(map(str, sources))} --top {top}",
        f"hierarchy -check -top {top}",
        f"synth -top {top}",
        f"dfflibmap -liberty {sequential}",
        f"abc {liberty}",
        "opt_clean",
        "check -assert",
        f"tee -q -o stat.json stat -json {liberty}",
        "",
    ])


def cell_count(text, top):
    """Cell count of the top module from Yosys's JSON statistics; every cell must be a library cell."""
    try:
        stats = json.loads(text)
        module = stats["modules"]["\\" + top]
        count = module["num_cells"]
        kinds = module["num_cells_by_type"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SynthError(f"no statistics of {top}: {error}") from None
    if not isinstance(count, int) or count <= 0 or sum(kinds.values()) != count:
        raise SynthError(f"{top}: cell count {count!r} does not match its cell types")
    generic = sorted(kind for kind in kinds if kind.startswith("$") or not kind.endswith("_ASAP7_75t_R"))
    if generic:
        raise SynthError(f"{top}: unmapped cells {', '.join(generic[:5])}")
    return count


def top_script(sources):
    """Yosys script that keeps the RX blocks as black boxes and writes what else the RX top holds."""
    boxes = " ".join(f"--blackboxed-module {block}" for block in RX_BLOCKS)
    return "\n".join([
        f"read_slang {' '.join(map(str, sources))} --top {RX_TOP} {boxes}",
        f"hierarchy -check -top {RX_TOP}",
        f"synth -top {RX_TOP}",
        "tee -q -o stat.json stat -json",
        "",
    ])


def top_instances(text):
    """Instances of each RX block in the RX top; any other cell there is logic outside the blocks."""
    try:
        kinds = json.loads(text)["modules"]["\\" + RX_TOP]["num_cells_by_type"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SynthError(f"no statistics of {RX_TOP}: {error}") from None
    other = sorted(kind for kind in kinds if kind not in RX_BLOCKS)
    if other:
        raise SynthError(f"{RX_TOP} holds cells outside its blocks: {', '.join(other[:5])}")
    if kinds != RX_BLOCKS:
        raise SynthError(f"{RX_TOP} instances {kinds}, expected {RX_BLOCKS}")
    return kinds


def flow_minutes(cells):
    """Flow time range, linear in cells between the two measured points; a block below the smaller point
    is given that point's time, an upper estimate."""
    (c0, fast0, slow0), (c1, fast1, slow1) = FLOW_POINTS
    share = max(0.0, (cells - c0) / (c1 - c0))
    return fast0 + (fast1 - fast0) * share, slow0 + (slow1 - slow0) * share


def run_yosys(folder, text, name, timeout):
    """Run one Yosys script in its own folder and return the statistics it wrote."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stat.json").unlink(missing_ok=True)
    (folder / "synth.ys").write_text(text)
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "dumb")
    with open(folder / "yosys.log", "w") as log:
        result = subprocess.run(["yosys", "-q", "-l", "yosys.full.log", "synth.ys"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    if result.returncode != 0:
        raise SynthError(f"yosys failed on {name} with exit code {result.returncode}, see {folder / 'yosys.full.log'}")
    if not (folder / "stat.json").is_file():
        raise SynthError(f"yosys wrote no statistics for {name}")
    return (folder / "stat.json").read_text()


def synthesise(block, folder, libs, timeout):
    """Map one block and return its cell count."""
    top = BLOCKS[block]
    return cell_count(run_yosys(folder, script(top, rtl_files(), libs), block, timeout), top)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "logic" / "synth"))
    parser.add_argument("--libraries", help="folder of the asap7 NLDM libraries")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--timeout", type=int, default=3600, help="seconds for each block")
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS), help=f"blocks to map, of {', '.join(BLOCKS)}")
    args = parser.parse_args()
    unknown = [block for block in args.blocks if block not in BLOCKS]
    if unknown:
        raise SynthError(f"unknown blocks {', '.join(unknown)}")
    libs = libraries(pathlib.Path(args.libraries) if args.libraries else default_library_folder())
    folder = pathlib.Path(args.dir).resolve()
    libs = unpack(libs, folder / "libraries")

    # Map the blocks
    counts = {}
    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(synthesise, block, folder / block, libs, args.timeout): block for block in args.blocks}
        for block in args.blocks:
            print(f"mapping {block} ({BLOCKS[block]})", flush=True)
        for future in concurrent.futures.as_completed(futures):
            block = futures[future]
            try:
                counts[block] = future.result()
            except (SynthError, subprocess.TimeoutExpired) as error:
                failures += 1
                print(f"  {block}: could not map: {error}", flush=True)
                continue
            print(f"  {block}: {counts[block]} cells", flush=True)

    # Check that the RX top holds nothing but its blocks
    print(f"reading {RX_TOP} with its blocks as black boxes", flush=True)
    try:
        top_instances(run_yosys(folder / "rx_top", top_script(rtl_files()), RX_TOP, args.timeout))
        outside = 0
        print(f"  {RX_TOP}: only " + ", ".join(f"{count} {block}" for block, count in RX_BLOCKS.items()), flush=True)
    except (SynthError, subprocess.TimeoutExpired) as error:
        outside = 1
        failures += 1
        print(f"  {RX_TOP}: {error}", flush=True)

    # Print the counts and the flow estimate
    for block in args.blocks:
        if block in counts:
            fast, slow = flow_minutes(counts[block])
            print(f"{block}_cells = {counts[block]}")
            print(f"{block}_flow_minutes_min = {fast:.0f}")
            print(f"{block}_flow_minutes_max = {slow:.0f}")
    over = [block for block, count in counts.items() if count > FLOW_LIMIT]
    print(f"blocks_over_{FLOW_LIMIT} = {len(over)}")
    print(f"rx_top_logic_outside_blocks = {outside}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SynthError, OSError) as error:
        print(f"synth_blocks: {error}", file=sys.stderr)
        sys.exit(1)
