#!/usr/bin/env python3
"""Package channel plot"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from channel import channel_deck as deck  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"


def main():
    text = deck.NETLIST.read_text()

    # Sweep with and without the pads
    print("plot_channel: ac sweeps", flush=True)
    frequency, with_pads = deck.sweep(text, "plot_ac", frequency_step=100e6, points=300)
    _, trace = deck.sweep(text, "plot_ac_trace", frequency_step=100e6, points=300, cap_scale=0.0)
    keep = frequency > 0
    ghz = frequency[keep] / 1e9

    def db(values):
        return 20 * np.log10(np.abs(2 * values[keep]))

    # Draw insertion loss and coupling
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(ghz, db(trace[:, 0]), label="S21, trace alone")
    axis.plot(ghz, db(with_pads[:, 0]), label="S21, with 150 fF pads")
    axis.plot(ghz, db(with_pads[:, 1]), label="far-end coupling, one aggressor")
    axis.plot(ghz, db(with_pads[:, 2]), "--", label="near-end coupling, one aggressor")
    axis.axvline(8, color="grey", linewidth=0.8)
    axis.set_xlim(0, 30)
    axis.set_ylim(-60, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("package_channel, 15 mm, every end in 50 ohm")
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"plot_channel: wrote {OUTPUT} ({OUTPUT.stat().st_size // 1024} kB)", flush=True)


if __name__ == "__main__":
    main()
