# coulane datasheet

coulane moves 16-bit words at 1 GHz over each of sixteen single-ended 16 Gb/s lanes, with an 8 GHz half-rate clock forwarded on a seventeenth lane. Every transistor figure below comes from ngspice on schematics with estimated wire loads (0.15 fF on every local net, and estimated RC on the clock spines and pad routes) and junction areas. The logic and model figures come from the real-number model with the real logic in Verilator. Nothing here comes from a layout. Each table names the bench that made its figures and says whether it comes from the schematic or the model. Block figures come from the block benches that were run once during design, not from CI.

## Operating conditions

| Corner | Process | Supply | Temperature | R, C | L |
|---|---|---|---|---|---|
| tt | tt | 0.700 V | 25 C | nominal | nominal |
| ss | ss | 0.665 V | 125 C | +15 % | +10 % |
| ff | ff | 0.735 V | -40 C | -15 % | -10 % |

In these models hot is slower than cold at 0.665 V, and the source follower's high level falls with temperature, so the slow corner is hot.

## Lane

From the `lane` bench (`benches/lane/lane.py`) in the clean-clone sign-off run of commit d79b750 (schematic): the whole slice as transistors, codes from the logic on the model, one run with aggressor edges half a UI from the victim's and one aligned, 512 bits compared in each.

| Figure | tt | ss | ff |
|---|---|---|---|
| Codes (deskew, even, odd) and their source | 30, 39, 37, logic | 80, 38, 36, logic | 20, 41, 41, model's eye (logic FAIL) |
| PRBS bit errors | 0 of 1024 | runs not received | 0 of 1024 |
| Eye height at the slicer input, smaller of the two runs (mV) | 180.4 | 159.9 | 189.5 |
| Eye width at the slicer input, smaller of the two runs (UI) | 0.726 | 0.753 | 0.716 |
| Model against transistors, height and width (%) | 5.9, 2.1 | 7.6, 3.2 | 1.6, 6.3 |
| CK high time before the first compared bit (ps) | 71.0 | not measured | 63.9 |
| Energy per bit of the link (pJ/bit) | 0.244 | 0.191 | 0.303 |
| CPU seconds per compared bit, training and settle included | 4.90 | | 5.41 |

## TX half

From `python3 benches/tx/tx.py --corner C` (two PRBS7 runs of 160 measured bits each, the whole TX path as transistors into the channel and a 50 ohm termination).

| Figure | tt | ss | ff |
|---|---|---|---|
| Selector eye width (UI) | 0.994 | 0.995 | 0.994 |
| Selector eye height, differential (mV) | 940 | 800 | 986 |
| Even/odd pulse-width distortion at the driver output (ps) | 0.37 | 0.57 | 0.40 |
| High level at the RX end (mV) | 284 | 261 | 301 |
| Source impedance (ohm) | 20.5 | 28.7 | 14.8 |

## Blocks

| Block | Figure | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| tx_selector | swing (mV) | 485 | 428 | 518 | `benches/tx_selector/tx_selector_tran.spice` |
| tx_selector | low-level ripple on equal bits (mV) | 63 | 61 | 69 | same |
| tx_selector | clock-pair current at the crossing, share of peak | 0.51 | 0.54 | 0.47 | same |
| tx_selector | bias settling after the clock starts (ns) | 1.5 | 2.1 | 1.25 | same |
| tx_selector | power (mW) | 0.65 | 0.48 | 0.89 | same |
| tx_driver | high level at the RX end (mV) | 292 | 269 | 314 | `benches/tx_driver/tx_driver_tb.spice` |
| tx_driver | source impedance, high (ohm) | 20.5 | 28.7 | 14.8 | same |
| strongarm_slicer | clock to q, 2 mV input, with the tail enable (ps) | 41.5 | 60.4 | 30.3 | `benches/strongarm_slicer/strongarm_slicer_tb.spice` |
| strongarm_slicer | power (uW) | 40 | 36 | 46 | same |
| reference_dac | largest step (mV) | 3.50 | see note | 3.68 | `benches/reference_dac/reference_dac_tb.spice` |
| reference_dac | top of range (mV) | 444 | 422 | 467 | same |
| deskew_line | range (ps) | 132 | 213 | 73 | `benches/deskew_line/deskew_line.spice` |
| deskew_line | largest step (ps) | 1.40 | 2.71 | 0.77 | same |
| phase_splitter | CK to CKB skew (ps) | 1.08 | 1.18 | 1.14 | `benches/phase_splitter/phase_splitter.spice` |
| clock_receiver | duty error at the far spine tap (ps) | 0.02 | -13.0 | 3.6 | `benches/clock_receiver/clock_receiver.spice` |
| tx_clocking | CK duty error, worse of root and far lane (ps) | 0.94 | -1.38 | 0.62 | `benches/tx_clocking/tx_clocking_tb.spice` |
| tx_clocking | power for 17 lanes (mW) | 13.1 | 11.7 | 13.7 | same |
| clock_divider | clock to out, rise / fall (ps) | 49 / 52 | 68 / 87 | 33 / 36 | `benches/clock_divider/clock_divider_tb.spice` |
| rx_deserialiser | byte errors over 18 bytes | 0 | 0 | 0 | `benches/rx_deserialiser/rx_deserialiser_tb.spice` |
| package_channel | loss at 8 GHz, trace only (dB) | 4.00 | 4.00 | 4.00 | `tests/test_channel.py` |
| package_channel | far-end coupling at 8 GHz (dB) | -26.0 | -25.9 | -26.1 | `benches/package_channel/channel_ac.spice` |

The reference DAC's sweep at ss met a wrong operating point at one code, so its ss step figures are not valid. The other ss figures come from the same bench and are listed.

## RX clock duty loop

From `python3 benches/duty/duty.py --corner C` (schematic): the RX clock path and the whole `rx_data_lane`, the clock pad driven by a pulse behind 50 ohm with 25 ps edges (10 to 90 %) at the clock channel's high level, each code run 9 ns from code 64's settled state. The loop holds CK high at the slicer pins at half the period whatever the receiver, spine, deskew code and splitter do.

| Figure | tt | ss | ff |
|---|---|---|---|
| CK high time at codes 0, 32, 64 (ps) | 61.98, 61.91, 61.98 | 61.75, 61.69, 61.75 | 62.11, 62.07, 62.12 |
| CK high time at codes 96, 127 (ps) | 61.91, 61.97 | no clock | 62.10, 62.15 |
| Worst error from 62.5 ps (ps), limit 3 | 0.59 | 0.81 over codes 0 to 64 | 0.43 |
| CK high settled in idle, and worst of 8 cycles after wake (ps) | 61.96, 61.88 | 61.81, 61.61 | 62.10, 62.06 |
| Settling from zero charge to 1 ps (ns) | 4.85 | 7.66 | 3.23 |

At ss the slicer clock stops at codes 96 and 127 (`doc/notes/rx_clock-duty-loop-clock-loss-at-ss.md`). Before the loop, CK reached the slicers high for 39 ps at ss.

## Slicer offset after trim

From `python3 benches/offset/offset.py --corner C` (schematic): both slicers of one lane with their DACs, `delvtrand` of 10 mV sigma on every device, 20 fixed seeds (40 slicers), each trimmed by the logic's window rule and measured again on transistors at its code. The eye levels are stated parameters (60 mV and 230, 210 and 240 mV at tt, ss and ff).

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst offset after trim (mV), limit 8 | 5.30 | 3.27 | 3.84 |
| Trim failures | 0 | 0 | 0 |
| Untrimmed offset, sigma and mean (mV) | 15.7, -6.5 | 16.6, -6.7 | 15.2, -6.2 |
| DAC largest step and top (mV) | 3.50, 444.5 | 3.33, 422.2 | 3.68, 466.7 |

## Logic

From the `logic` bench (`benches/logic/logic.py`) in the clean-clone sign-off run of commit d79b750 (model with the real logic at the committed tt parameters, Verilator; reset test in Icarus): 37 cases, 0 failures, the failing calibration flagged with its lane and slicer, 0 word errors after 10 us of idle and resume with every code unchanged, and 0 unknown outputs after reset. Bring-up takes about 5,900 word clocks, most of it the reference sweep (8 coarse phases x 128 codes x 4 word clocks). The register map, the sideband and the bring-up sequence are in [logic.md](logic.md).

## Model

From the `model` bench (`benches/model/model.py`) in the clean-clone sign-off run of commit d79b750: the model with the real logic, its parameters extracted from transistor decks at the corner ([model.md](model.md)).

| Figure | tt | ss | ff |
|---|---|---|---|
| Bring-up of 16 lanes with a mismatch draw (word clocks) | 5940 | 6063 | FAIL after 6896 |
| Latency, worst over 16 alignment offsets (word clocks), limit 5 | 4.303 | 4.329 | not measured |
| Wake from 10 us idle (word clocks), limit 64 | 23 | 23 | not measured |
| Codes changed by idle and wake | 0 | 0 | not measured |
| Eye at lane 7 with fixed codes (mV, UI) | 180.1, 0.778 | 157.3, 0.814 | 192.6, 0.760 |

At ff bring-up ends in FAIL because a refined deskew range touches an end of the line, which spans only 74.8 ps (1.2 UI) there. The bench's drift case trains on the ff parameters, so it fails at every corner, and the bench exits non-zero at every corner.

## Ports

The port list of every block is in [ports.md](ports.md).
