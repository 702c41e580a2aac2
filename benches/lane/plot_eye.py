#!/usr/bin/env python3
"""Eye plot at the slicer input"""
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import lanemeasure  # noqa: E402

UI = 62.5e-12


def main():
    parser = argparse.ArgumentParser(description="plot the eye at the slicer input of one lane run")
    parser.add_argument("run", help="run folder of benches/lane/lane.py, holding analog.txt")
    parser.add_argument("--start", type=float, required=True, help="first measured time, s")
    parser.add_argument("--centre", type=float, required=True, help="a sampling instant of the eye, s")
    parser.add_argument("--title", default="Slicer input")
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "eye_tt.png"))
    args = parser.parse_args()

    # fold the record on two UI around the sampling instant
    time_axis, columns = lanemeasure.read_wave(pathlib.Path(args.run) / "analog.txt")
    values = columns["v(xslice.xrx_data.slicer_in)"]
    keep = time_axis >= args.start
    phase = ((time_axis[keep] - args.centre + UI) % (2 * UI)) - UI
    order = numpy.arange(keep.sum())
    breaks = numpy.nonzero(numpy.diff(phase) < 0)[0] + 1
    print(f"plot_eye: {len(breaks)} traces from {args.run}", flush=True)

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=90)
    for segment in numpy.split(order, breaks):
        axes.plot(phase[segment] * 1e12, values[keep][segment] * 1e3, color="tab:blue", alpha=0.25, lw=0.7)
    axes.axvline(0, color="gray", lw=0.8, ls="--")
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(args.title, fontsize=9)
    axes.set_xlim(-UI * 1e12, UI * 1e12)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_eye: wrote {args.output}", flush=True)


if __name__ == "__main__":
    main()
