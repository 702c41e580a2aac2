#!/usr/bin/env python3
"""Bring-up trace plot"""
import argparse
import os
import pathlib
import subprocess
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import model  # noqa: E402


def read_trace(path):
    """Word clock, deskew, even and odd codes, one row a word clock."""
    rows = numpy.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] != 4:
        raise SystemExit(f"plot_training: {path} holds no trace")
    return rows


def main():
    parser = argparse.ArgumentParser(description="plot one lane's codes through bring-up on the model")
    parser.add_argument("--params", default=str(ROOT / "model" / "params" / "tt.txt"))
    parser.add_argument("--lane", type=int, default=model.SLICE_LANE)
    parser.add_argument("--dir", default=str(ROOT / "build" / "training"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "training_tt.png"))
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)

    # build the model with the logic and the trace testbench
    print("plot_training: compiling the model with the logic", flush=True)
    sources = model.logic_sources() + [ROOT / "model" / "coulane_analog.sv", ROOT / "model" / "coulane_model.sv",
                                       ROOT / "benches" / "training" / "trace_tb.sv"]
    binary = model.verilate(folder, "trace_tb", sources, "trace")

    # run one bring-up
    print(f"plot_training: bring-up with {args.params}", flush=True)
    command = [str(binary), f"+params={pathlib.Path(args.params).resolve()}", f"+lane={args.lane}",
               "+trace=trace.txt"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "trace.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "trace_tb: done" not in result.stdout:
        raise SystemExit(f"plot_training: the model run failed, see {folder / 'trace.log'}")
    print(result.stdout.strip(), flush=True)
    rows = read_trace(folder / "trace.txt")

    # plot the three codes against word clocks
    figure, axis = plt.subplots(figsize=(8, 4.0), dpi=100)
    axis.plot(rows[:, 0], rows[:, 1], label="deskew", linewidth=1.2)
    axis.plot(rows[:, 0], rows[:, 2], label="reference, even slicer", linewidth=0.8)
    axis.plot(rows[:, 0], rows[:, 3], label="reference, odd slicer", linewidth=0.8)
    axis.set_xlabel("RX word clocks after reset")
    axis.set_ylabel("code")
    axis.set_ylim(-2, 130)
    axis.set_title(f"Bring-up of lane {args.lane} on the model ({pathlib.Path(args.params).stem}), real logic")
    axis.legend(loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=3, fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_training: wrote {os.path.relpath(args.output, ROOT)}", flush=True)


if __name__ == "__main__":
    main()
