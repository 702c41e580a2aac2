#!/usr/bin/env python3
"""Write the PRBS7 data sources of the selector testbench."""
import pathlib
import sys

sys.dont_write_bytecode = True
from prbs7 import BITS, CLOCK_START, EDGE, UI, prbs7  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent


def pwl(levels, first_edges):
    """PWL points for a signal that takes levels[k] with its edge starting at first_edges[k]."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], first_edges[1:]):
        if level != points[-1][1]:
            points.append((start, points[-1][1]))
            points.append((start + EDGE, level))
    return " ".join(f"{t * 1e12:.1f}p {{{value}*vdd}}" for t, value in points)


def main():
    bits = prbs7(BITS)
    even, odd = bits[0::2], bits[1::2]
    period = 2 * UI

    # launch d0 while ck is low and d1 while ckb is low, 15 ps after the falling edge
    even_edges = [CLOCK_START + period * k - UI + 15e-12 for k in range(len(even))]
    odd_edges = [CLOCK_START + period * k + 15e-12 for k in range(len(odd))]
    lines = ["* PRBS7 data for the selector testbench, written by make_sources.py"]
    for name, levels, edges in [("d0", even, even_edges), ("d1", odd, odd_edges)]:
        lines.append(f"v{name}s {name}s 0 pwl({pwl(levels, edges)})")
        lines.append(f"v{name}bs {name}bs 0 pwl({pwl([1 - b for b in levels], edges)})")
    (HERE / "prbs7_sources.inc").write_text("\n".join(lines) + "\n")
    print(f"make_sources: {len(bits)} bits written")


if __name__ == "__main__":
    main()
