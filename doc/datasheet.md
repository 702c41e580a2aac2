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

From the `lane` bench (`benches/lane/lane.py`) in the clean-clone sign-off run of commit 2381fd8 (schematic): the whole slice as transistors, codes from the logic on the model, every slow node of the RX clock path started from the settle deck, one run with aggressor edges half a UI from the victim's and one aligned, 512 bits compared in each where the bytes are received.

| Figure | tt | ss | ff |
|---|---|---|---|
| Codes (deskew, even, odd) from the logic | 56, 39, 39 | 23, 39, 40 | 53, 41, 41 |
| PRBS bit errors | 0 of 1024 | 189 in 932 (0 of 512 with aligned aggressors) | 0 of 1024 |
| Eye height at the slicer input, smaller of the two runs (mV) | 180.4 | 159.9 | 189.4 |
| Eye width at the slicer input, smaller of the two runs (UI) | 0.726 | 0.752 | 0.716 |
| Model against transistors, height and width (%) | 5.9, 1.8 | 7.5, 3.1 | 6.1, 1.2 |
| CK high time before the first compared bit, farther of the two runs (ps) | 60.9 | 57.7 | 62.0 |
| Energy per bit of the link (pJ/bit) | 0.257 | 0.210 | 0.317 |
| CPU seconds per compared bit, training and settle included | 4.41 | 4.65 | 4.20 |

At ss the deserialiser's lane divider swallowed CK pulses through the run with aggressor edges half a UI from the victim's, so its bytes were sampled at the wrong times (`doc/notes/lane-divider-slip-at-ss.md`).

## TX half

From the `tx` bench (`benches/tx/tx.py`) in the clean-clone sign-off run of commit 2381fd8 (schematic, two PRBS7 runs of 160 measured bits each, the whole TX path as transistors into the channel and a 50 ohm termination).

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
| clock_delay | delay, rising / falling edge, in the duty bench's deck at code 64 (ps) | 26.1 / 27.6 | 35.9 / 37.2 | 20.1 / 22.0 | `benches/duty/duty.py` deck, runs `build/clockpath/trial/runs/cd_C` |
| deskew_line | range (ps) | 135.5 | 229.7 | 77.0 | `benches/deskew_line/deskew_line.spice`, sign-off run of 2381fd8 |
| deskew_line | largest step (ps) | 1.81 | 3.26 | 0.99 | same |
| deskew_line | delay at code 0 (ps) | 279 | 384 | 209 | same |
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

From the `duty` bench (`benches/duty/duty.py`) in the clean-clone sign-off run of commit 2381fd8 (schematic): the RX clock path and the whole `rx_data_lane`, the clock pad driven by a pulse behind 50 ohm with 25 ps edges (10 to 90 %) at the clock channel's high level, each code run 9 ns from code 64's settled state. The loop holds CK high at the slicer pins at half the period whatever the receiver, spine, fixed delay, deskew code and splitter do.

| Figure | tt | ss | ff |
|---|---|---|---|
| CK high time at codes 0, 32, 64 (ps) | 61.98, 61.90, 61.95 | 61.75, 61.63, 61.68 | 62.14, 62.09, 62.16 |
| CK high time at codes 96, 127 (ps) | 61.93, 61.93 | 61.69, 61.74 | 62.11, 62.16 |
| Worst error from 62.5 ps (ps), limit 3 | 0.60 | 0.87 | 0.41 |
| CK high settled in idle, and mean of 8 cycles after wake (ps) | 61.98, 61.76 | 61.74, 61.43 | 62.14, 61.84 |
| Settling from zero charge to 1 ps (ns) | 4.64 | 6.58 | 3.27 |

Before the loop, CK reached the slicers high for 39 ps at ss. The first 32-stage deskew line multiplied a duty error at its input by about 10 at code 127 at ss, so the loop lost the clock there. The 48-stage line multiplies it by about 1.9 (`doc/notes/deskew_line-duty-gain-at-ss.md`).

## Slicer offset after trim

From the `offset` bench (`benches/offset/offset.py`) in the clean-clone sign-off run of commit 2381fd8 (schematic): both slicers of one lane with their DACs, `delvtrand` of 10 mV sigma on every device, 20 fixed seeds (40 slicers), each trimmed by the logic's window rule and measured again on transistors at its code. The eye levels are stated parameters (60 mV and 230, 210 and 240 mV at tt, ss and ff).

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst offset after trim (mV), limit 8 | 5.30 | 3.27 | 3.84 |
| Trim failures | 0 | 0 | 0 |
| Untrimmed offset, sigma and mean (mV) | 15.7, -6.5 | 16.6, -6.7 | 15.2, -6.2 |
| DAC largest step and top (mV) | 3.50, 444.5 | 3.33, 422.2 | 3.68, 466.7 |

## Logic

From the `logic` bench (`benches/logic/logic.py`) in the clean-clone sign-off run of commit 2381fd8 (model with the real logic at the committed tt parameters, Verilator; reset test in Icarus): 39 cases, 0 failures, the failing calibration flagged with its lane and slicer, 0 word errors after 10 us of idle and resume with every code unchanged, 37,056 data words checked, and 0 unknown outputs after reset. Two cases drift the RX clock by 110 ps each way in ACTIVE and check that the tracking wraps with no word lost. Bring-up takes about 6,500 word clocks, most of it the reference sweep (8 coarse phases x 128 codes x 4 word clocks). The register map, the sideband and the bring-up sequence are in [logic.md](logic.md).

## Model

From the `model` bench (`benches/model/model.py`) in the clean-clone sign-off run of commit 2381fd8: the model with the real logic, its parameters extracted from transistor decks at the corner ([model.md](model.md)).

| Figure | tt | ss | ff |
|---|---|---|---|
| Bring-up of 16 lanes with a mismatch draw (word clocks) | 6560 | 5674 | 6373 |
| Deskew code of lane 7 | 56 | 23 | 54 |
| Latency, worst over 16 alignment offsets (word clocks), limit 5 | 4.303 | 4.329 | 4.284 |
| Wake from 10 us idle (word clocks), limit 64 | 23 | 23 | 24 |
| Codes changed by idle and wake | 0 | 0 | 0 |
| Eye at lane 7 with fixed codes (mV, UI) | 180.0, 0.778 | 157.2, 0.811 | 192.3, 0.755 |

The ramp case runs at ss. It trains on the ff parameters and then moves every delay to the ss ones in 20 us while the link carries data. Its clock delays are absolute, so it carries the clock path's whole drift against the data, more than the line can follow from the code trained at ff, and the tracking wraps to the neighbouring eye inside a slot where the line runs out. It delivered 14,137 words with no failure, in 52 tracking slots of which 5 wrapped, with a worst latency of 4.079 word clocks over the ramp.

## Ports

The port list of every block is in [ports.md](ports.md).
