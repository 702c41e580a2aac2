#!/usr/bin/env python3
"""Model parameter file comparison"""
import argparse
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))
import extract  # noqa: E402

LIMIT = 0.02


class CompareError(Exception):
    pass


def moves(reference, other):
    """Each parameter's move from the reference, relative to its value (scalars) or its range (tables).

    Returns name, reference, other and relative move, worst first. A name in one file only fails, and so
    does a table of another length.
    """
    missing = sorted(set(reference) ^ set(other))
    if missing:
        raise CompareError("parameters in one file only: " + ", ".join(missing))
    found = []
    for name in reference:
        first, second = reference[name], other[name]
        if isinstance(first, numpy.ndarray) != isinstance(second, numpy.ndarray):
            raise CompareError(f"{name} is a table in one file and a scalar in the other")
        if isinstance(first, numpy.ndarray):
            if first.shape != second.shape:
                raise CompareError(f"{name} has {first.size} entries against {second.size}")
            scale = float(numpy.max(first) - numpy.min(first))
            change = float(numpy.max(numpy.abs(second - first)))
            shown = (float(numpy.max(first)), float(second[numpy.argmax(first)]))
        else:
            scale = abs(float(first))
            change = abs(float(second) - float(first))
            shown = (float(first), float(second))
        relative = 0.0 if change == 0 else (change / scale if scale > 0 else float("inf"))
        found.append((name, shown[0], shown[1], relative))
    return sorted(found, key=lambda item: -item[3])


def main():
    parser = argparse.ArgumentParser(description="compare two model parameter files")
    parser.add_argument("reference")
    parser.add_argument("other")
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest relative move (default 0.02)")
    args = parser.parse_args()
    try:
        found = moves(extract.read_params(args.reference), extract.read_params(args.other))
    except (CompareError, extract.ExtractError, OSError) as error:
        print(f"compare_params: FAILED: {error}")
        return 1
    print(f"compare_params: {args.other} against {args.reference}, tables against their range")
    over = 0
    for name, first, second, relative in found:
        mark = "" if relative < args.limit else "  OVER"
        over += relative >= args.limit
        print(f"  {name:24s} {first:12.6g} {second:12.6g} {100 * relative:8.3f} %{mark}")
    print(f"compare_params: {over} of {len(found)} parameters move by {100 * args.limit:g} % or more")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
