#!/usr/bin/env python3
"""Bathtub plot"""
import argparse
import json
import pathlib
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import budget  # noqa: E402

FLOOR = 1e-18
# The recomputed margin must match the bench's own to this many UI.
AGREEMENT_UI = 1e-4


def load(run):
    """The bench's budget figures, and the same budget recomputed from its eye record."""
    path = pathlib.Path(run) / "budget" / "budget.json"
    try:
        figures = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise budget.BudgetError(f"cannot read {path}: {error}") from None
    record = budget.read_record(figures["eye_file"], figures["bits_file"])
    again = budget.budget(record, figures["slicer_noise_mv"] * 1e-3, figures["jitter_ps"] * 1e-12)
    if abs(again["margin_ui"] - figures["margin_ui"]) > AGREEMENT_UI:
        raise budget.BudgetError(f"the eye record gives {again['margin_ui']:.4f} UI, the bench "
                                 f"{figures['margin_ui']:.4f} UI")
    return figures, record


def draw(figures, record, label, out):
    eye = budget.Edges(figures["left_ui"] * record.ui, figures["right_ui"] * record.ui,
                       figures["left_slope_mv_per_ps"] * 1e9, figures["right_slope_mv_per_ps"] * 1e9,
                       figures["threshold_v"], figures["height_v"])
    sigma_left, sigma_right = figures["sigma_left_ps"] * 1e-12, figures["sigma_right_ps"] * 1e-12

    # Sweep the sampling instant over one UI from the eye's first crossing.
    phase = numpy.linspace(-0.1, 1.1, 1201)
    ratio = numpy.minimum(budget.bathtub(phase * record.ui, eye, sigma_left, sigma_right), 1.0)
    ratio[ratio < FLOOR] = numpy.nan

    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    axes.semilogy(phase, ratio, color="tab:blue", label="dual-Dirac bathtub")
    axes.axhline(figures["ber"], color="grey", linestyle=":", linewidth=1)
    for edge in (figures["left_ui"], figures["right_ui"]):
        axes.axvline(edge, color="tab:red", linestyle="--", linewidth=1)
    axes.annotate("", xy=(figures["left_ber_ui"], figures["ber"]), xytext=(figures["right_ber_ui"], figures["ber"]),
                  arrowprops={"arrowstyle": "<->", "color": "black"})
    axes.text((figures["left_ber_ui"] + figures["right_ber_ui"]) / 2, figures["ber"] * 30,
              f"{figures['margin_ui']:.3f} UI at {figures['ber']:.0e}", ha="center")
    axes.set_xlim(phase[0], phase[-1])
    axes.set_ylim(FLOOR, 1.0)
    axes.set_xlabel("sampling instant from the first crossing (UI)")
    axes.set_ylabel("bit-error ratio")
    axes.set_title(f"Model estimate at {figures['corner']}, lane 7, {figures['bits']} bits, noise "
                   f"{figures['slicer_noise_mv']:.2f} mV rms, jitter {figures['jitter_ps']:.2f} ps rms", fontsize=9)
    axes.text(0.5, 0.04, f"{label}\ndrawn by budget/bathtub_plot.py", transform=axes.transAxes, fontsize=7,
              color="grey", ha="center", va="bottom")
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="draw the bathtub of one model bench run")
    parser.add_argument("--run", required=True, help="the model bench's run folder, which holds budget/")
    parser.add_argument("--label", required=True, help="the run's name, printed on the plot")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        figures, record = load(args.run)
    except (budget.BudgetError, KeyError) as error:
        sys.exit(f"bathtub: FAILED: {error}")
    draw(figures, record, args.label, args.out)
    print(f"bathtub: {args.out} from {args.run}, margin {figures['margin_ui']:.4f} UI at {figures['ber']:.0e}")


if __name__ == "__main__":
    main()
