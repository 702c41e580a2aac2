# Timing budget at 1e-12

The model bench estimates the timing margin of the data lane at a bit-error ratio of 1e-12 from the model's eye at the slicer input of lane 7. The model has no noise and no jitter, so its eye is the deterministic part of the budget. The random part comes from two `.noise` runs of the schematic at the same corner and from two assumed figures. `budget/budget.py` joins them in a dual-Dirac bathtub, and the model bench prints the result as `margin_ui_1e12`. Every margin here is a model estimate. A run of a few hundred bits proves no error rate, and ngspice's devices are silent in transient.

![Bathtub at ss](plots/bathtub_ss.png)

## Method

The eye is taken from the model bench's fixed-code run, in which all 16 lanes carry PRBS7 with every slicer at zero offset. The run writes the slicer input of lane 7 over 40 ns together with the step origin and value of each bit. Every bit whose window from one UI before to two UI after its mid-level crossing lies inside the record is kept (637 bits at ss), and at least 127 are required.

At 250 phases per UI the script takes the lowest one and the highest zero. The threshold is the middle of the tallest opening, and the deterministic edges are the instants on each side where the opening at that threshold closes, interpolated between phases. The slope of the opening at each edge turns voltage noise into time.

Each edge is a Dirac with a Gaussian tail of

sigma = sqrt(jitter^2 + (noise / slope)^2)

where jitter is the total random jitter in seconds rms and noise is the voltage noise at the slicer in volts rms. The ratio at a sampling instant t is Q((t - left) / sigma_left) + Q((right - t) / sigma_right). Every bit is counted as a transition, which overstates the ratio of PRBS7 by about a factor of two. The margin is the opening between the two instants where each tail falls to 1e-12, with Q = 7.034.

## Noise and jitter

| Figure | Source | ss | tt | ff |
|---|---|---|---|---|
| Input network noise at the slicer (mV rms) | `.noise` run at the corner, from 1 MHz to 100 GHz | 0.196 | 0.175 | 0.160 |
| Slicer device noise (mV rms) | assumed | 1.0 | 1.0 | 1.0 |
| Noise at the slicer (mV rms) | both in quadrature | 1.019 | 1.015 | 1.013 |
| Clock receiver output noise (mV rms) | `.noise` run at the corner, from 1 MHz to 100 GHz | 5.987 | 5.562 | 5.204 |
| Clock receiver slower edge (mV/ps) | transient run at the corner | 19.02 | 27.21 | 37.16 |
| Clock receiver jitter (ps rms) | noise over slew | 0.315 | 0.204 | 0.140 |
| Other stages (ps rms) | assumed | 0.50 | 0.50 | 0.50 |
| Random jitter (ps rms) | both in quadrature | 0.591 | 0.540 | 0.519 |

The input network run drives the channel from the driver's 50 ohm source impedance and terminates both neighbouring traces at each end. It loads the slicer input with the route, the termination and both StrongARM slicers in reset, and it measures between the slicer input and the reference DAC's output at the trained code. The slicer's own noise cannot be simulated this way, because the slicer has no DC operating point that stands for its integration phase. The 1 mV rms is the figure that the slicer's resolve-time note assumes.

The clock receiver's run places the whole RX clock block (receiver, spine and common dividers) behind the same channel and source, and measures the noise at the output of the self-biased first amplifier, which sits at its own trip point. The noise becomes jitter through the slower of the amplifier's rising and falling slew rates at that level. These rates come from a transient run of the same block whose pad replays the second half of the RX clock pad record from the extraction's step deck, so the edge shape is the one that the channel delivers at that corner.

The 0.5 ps rms for the other stages covers the TX clock path, serialiser and driver, the RX spine, deskew line, duty loop and clock buffers, none of which has a noise run.

Both `.noise` decks select the older sparse solver (`.options sparse`), because KLU breaks the noise analysis. The receiver's noise deck holds the RX clock dividers in reset, and its transient deck releases them at 100 ps. With the dividers free, ngspice finds no operating point at ff (gmin and source stepping both fail).

## What the margin leaves out

The margin covers only the eye's opening in time and the random noise and jitter above. It leaves out the slicer's residual offset after trim, the deskew line's step, the CK high-time error between the even and odd slicers, the slicer's aperture, supply noise, and the sampling clocks' deterministic jitter from crosstalk on the forwarded-clock trace: the model places CK and CKB by fixed delays, so its clocks carry none of the jitter that the clock trace's two aggressors put on the forwarded clock. The fixed-code run holds every slicer at zero offset and takes the threshold of the tallest opening, not the DAC level of the trained code.

## Results

| Corner | Margin at 1e-12 (UI) | Deterministic eye (UI) | Noise (mV rms) | Jitter (ps rms) | Bits | Run |
|---|---|---|---|---|---|---|
| ss | 0.707 | 0.035 to 0.882 | 1.019 | 0.591 | 637 | `build/budget_ss` |
| tt | 0.720 | 0.037 to 0.882 | 1.015 | 0.540 | 637 | `build/budget_tt` |
| ff | 0.731 | 0.034 to 0.884 | 1.013 | 0.519 | 637 | `build/budget_ff` |

Each row comes from `signoff sim signoff/coulane.toml model --corner X --out build/budget_X -j 2` (model) on the tree of commit 006c09a; the bathtub plot is drawn from a run at ss of that branch. The clean-clone sign-off run of commit 4599917 printed the same margins, noise and jitter at all three corners. The margins lie about 0.4 UI above the stretch row: at tt the sigma of each edge would have to grow from 0.56 to about 2.4 ps rms, (0.845 - 0.3) UI over 2 Q, before the row is missed, which is 4.8 times the assumed 0.5 ps rms of unsimulated jitter taken alone. The stretch row `margin_1e12` asks for at least 0.3 UI at every corner.

## Running it

The model bench runs the budget after its fixed-code run and writes `budget/budget.json` in its run folder. `make bathtub` runs the model bench at ss and draws `doc/plots/bathtub_ss.png` from it with `budget/bathtub_plot.py`, and `make bathtub RUN=FOLDER` draws from a finished run (`FOLDER/spec/model/ss`). The plot script recomputes the margin from the eye record named in `budget.json` and stops if it differs from the bench's by more than 1e-4 UI.

The known-answer tests are in `tests/test_budget.py`, with their cases in `tests/cases/budget.toml` and `tests/cases/budget_noise.toml`. Run them with `python3 -m pytest tests/ -k budget -q`. The eye cases are PWL records with linear edges whose margins are worked out in closed form, and they catch a factor of two in either sigma and an exchanged left and right edge.
