# coulane datasheet

coulane moves 16-bit words at 1 GHz over each of sixteen single-ended 16 Gb/s lanes, with an 8 GHz half-rate clock forwarded on a seventeenth lane. Every transistor figure below comes from ngspice on schematics with estimated wire loads (0.15 fF on every local net, and estimated RC on the clock spines and pad routes) and junction areas. The logic and model figures come from the real-number model with the real logic in Verilator. Nothing here comes from a layout. Each table names the bench that made its figures and says whether it comes from the schematic or the model. Block figures come from the block benches that were run once during design, not from CI.

## Modes and bring-up

The link has three modes that you select through the RX half's registers and the `idle_request` input ([logic.md](logic.md) has the register map, the sideband signals and the bring-up sequence).

| Mode | What runs | How it is entered |
|---|---|---|
| Bring-up | PRBS7 on every lane, reference and deskew search, word and lane alignment, 64 clean word clocks | reset release; ends in ACTIVE or in FAIL with its lane, slicer and cause in the status register |
| ACTIVE | user words on `user_valid`, a tracking slot every 256 word clocks (`user_ready` low through each slot) | end of bring-up, or wake |
| Idle | drivers held low, slicers gated by their tail enables, every clock and divider running, codes held | `idle_request` high in ACTIVE |
| Wake | zero words while the selector bias settles, a marker, then user words | `idle_request` low |

Bring-up takes 5,674 to 6,560 word clocks (5.7 to 6.6 us) on the model with the real logic at tt, ss and ff, most of it the reference sweep. Wake from 10 us of idle takes 23 to 24 word clocks with no code changed (model bench in the clean-clone sign-off run of commit 2381fd8).

## Operating conditions

| Corner | Process | Supply | Temperature | R, C | L |
|---|---|---|---|---|---|
| tt | tt | 0.700 V | 25 C | nominal | nominal |
| ss | ss | 0.665 V | 125 C | +15 % | +10 % |
| ff | ff | 0.735 V | -40 C | -15 % | -10 % |

In these models hot is slower than cold at 0.665 V, and the source follower's high level falls with temperature, so the slow corner is hot.

## Lane

From the `lane` bench (`benches/lane/lane.py`), schematic: the tt and ff columns from the clean-clone sign-off run of commit 2381fd8, the ss column from `signoff sim signoff/coulane.toml lane --corner ss` on the clock divider of commit 2b3feb3 (run `build/sslane/signoff/lane_ss`). Each runs the whole slice as transistors, codes from the logic on the model, every slow node of the RX clock path started from the settle deck, one run with aggressor edges half a UI from the victim's and one aligned, 512 bits compared in each where the bytes are received.

| Figure | tt | ss | ff |
|---|---|---|---|
| Codes (deskew, even, odd) from the logic | 56, 39, 39 | 23, 39, 40 | 53, 41, 41 |
| PRBS bit errors | 0 of 1024 | 0 of 1024 | 0 of 1024 |
| Eye height at the slicer input, smaller of the two runs (mV) | 180.4 | 159.9 | 189.4 |
| Eye width at the slicer input, smaller of the two runs (UI) | 0.726 | 0.752 | 0.716 |
| Model against transistors, height and width (%) | 5.9, 1.8 | 7.5, 3.1 | 6.1, 1.2 |
| CK high time before the first compared bit, farther of the two runs (ps) | 60.9 | 61.0 | 62.0 |
| Energy per bit of the link (pJ/bit) | 0.257 | 0.210 | 0.317 |
| CPU seconds per compared bit, training and settle included | 4.41 | 3.76 | 4.20 |

At ss the lane sends three start-up words before the first compared bit, against two at tt and ff, so the duty loop has recovered from the runs' clockless start. Before the clock divider of commit 2b3feb3 the deserialiser's lane divider swallowed CK pulses at ss wherever CK stayed high for more than about 64 ps, and the run with aggressor edges half a UI from the victim's lost 189 of 420 bits (`doc/notes/lane-divider-slip-at-ss.md`).

## TX half

From `signoff sim` of the `tx` bench (`benches/tx/tx.py`) on the selector of commit 972935a (runs `build/selector/a3_tx_tt`, `_ss` and `_ff`, schematic, two PRBS7 runs of 160 measured bits each, the whole TX path as transistors into the channel and a 50 ohm termination).

| Figure | tt | ss | ff |
|---|---|---|---|
| Selector eye width (UI) | 0.960 | 0.943 | 0.968 |
| Selector eye height, differential (mV) | 956 | 834 | 1019 |
| Even/odd pulse-width distortion at the driver output (ps) | 0.49 | 0.79 | 0.67 |
| High level at the RX end (mV) | 284 | 264 | 303 |
| Source impedance (ohm) | 20.5 | 28.7 | 14.8 |

## Blocks

| Block | Figure | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| tx_selector | swing (mV) | 488 | 431 | 522 | `benches/tx_selector/tx_selector_tran.spice`, runs `build/selector/a3_sel_C` |
| tx_selector | low-level ripple on equal bits (mV) | 65 | 60 | 60 | same |
| tx_selector | clock-pair current at the crossing, share of peak | 0.45 | 0.50 | 0.41 | same |
| tx_selector | bias settling after the clock starts (ns) | 1.5 | 2.1 | 1.25 | same |
| tx_selector | power (mW) | 0.70 | 0.52 | 0.94 | same |
| tx_driver | high level at the RX end (mV) | 292 | 269 | 314 | `benches/tx_driver/tx_driver_tb.spice` |
| tx_driver | source impedance, high (ohm) | 20.5 | 28.7 | 14.8 | same |
| strongarm_slicer | clock to q, 2 mV input, q loaded by the deserialiser's retime latch and a C2MOS flop input (ps) | 43.6 | 62.9 | 32.0 | `benches/strongarm_slicer/strongarm_slicer_tb.spice`, runs `build/deser/slicer_new_C` |
| rx_deserialiser | valid window of data0 to data7 around clock_2g's rise (ps) | 378.3 | 376.8 | 377.7 | `benches/rx_deserialiser/rx_deserialiser_tb.spice`, runs `build/deser/final_tb_C` |
| strongarm_slicer | regeneration time constant (ps) | 2.94 | 5.45 | 2.36 | `benches/strongarm_slicer/resolve_sweep.py`, runs `build/planfig/slicer_C` |
| strongarm_slicer | power (uW) | 41 | 36 | 48 | `benches/strongarm_slicer/strongarm_slicer_tb.spice` |
| reference_dac | largest step (mV) | 3.50 | see note | 3.68 | `benches/reference_dac/reference_dac_tb.spice` |
| reference_dac | top of range (mV) | 444 | 422 | 467 | same |
| clock_delay | delay, rising / falling edge, in the duty bench's deck at code 64 (ps) | 26.1 / 27.6 | 35.9 / 37.2 | 20.1 / 22.0 | `benches/duty/duty.py` deck, runs `build/clockpath/trial/runs/cd_C` |
| deskew_line | range (ps) | 135.5 | 229.7 | 77.0 | `benches/deskew_line/deskew_line.spice`, sign-off run of 2381fd8 |
| deskew_line | largest step (ps) | 1.81 | 3.26 | 0.99 | same |
| deskew_line | delay at code 0 (ps) | 279 | 384 | 209 | same |
| phase_splitter | CK to CKB skew (ps) | 1.08 | 1.18 | 1.14 | `benches/phase_splitter/phase_splitter.spice` |
| clock_receiver | duty error at the far spine tap (ps) | 0.02 | -13.0 | 3.6 | `benches/clock_receiver/clock_receiver.spice` |
| tx_clocking | CK duty error at ss, worse of root and far lane (ps) | | -1.22 | | `benches/tx_clocking/tx_clocking_tb.spice`, run `build/wire2x/clocking_now_ss_1.0` |
| tx_clocking | power for 17 lanes (mW) | 13.1 | 11.6 | 13.9 | same bench, runs `build/wire2x/clocking_now_C` |
| clock_divider | clock to out, rise / fall (ps) | 47.9 / 49.8 | 69.5 / 70.8 | 33.0 / 34.5 | `benches/clock_divider/clock_divider_tb.spice`, runs `build/sslane/divbench/new_C` |
| clock_divider | CK high times kept as the lane divider at ss (ps) | | 28.8 to 83.9 | | `benches/rx_deserialiser/clock_window.py`, run `build/sslane/window_ss2` |
| rx_deserialiser | byte errors over 18 bytes | 0 | 0 | 0 | `benches/rx_deserialiser/rx_deserialiser_tb.spice` |
| package_channel | loss at 8 GHz, trace only (dB) | 4.00 | 4.00 | 4.00 | `tests/test_channel.py` |
| package_channel | far-end coupling at 8 GHz (dB) | -26.0 | -25.9 | -26.1 | `benches/package_channel/channel_ac.spice` |

The reference DAC's sweep at ss met a wrong operating point at one code, so its ss step figures are not valid. The other ss figures come from the same bench and are listed.

## Distortion over mismatch

From the `tx_mismatch` bench (`benches/tx_mismatch/tx_mismatch.py`) on the selector of commit 972935a (runs `build/selector/a3_mm_tt` and `a3_mm_ss` through `signoff sim`, schematic): the TX clock buffer, spine and divider load, the data lane from the retimer to the pad and the clock lane, each into its channel, with `delvtrand` of 10 mV sigma on every device over 20 fixed seeds.

| Figure | tt | ss |
|---|---|---|
| Even/odd distortion at the driver output, worst of 20 seeds (ps), limit 4 | 4.06 (seed 4) | 6.07 (seed 4) |
| Sigma over the seeds (ps) | 1.63 | 2.37 |

The same bench gives the clock lane's duty error at its driver output per seed. On the selector before commit 972935a it was -8.3 ps at tt and -5.1 ps at ss with nominal devices, with a sigma of 1.2 and 1.5 ps over the seeds (runs `build/mismatch/tt` and `ss`). The RX duty loop removes it at the slicer pins.

## Energy

The link's energy per bit charges one data lane at both ends, one sixteenth of the clock lane, and one sixteenth of the shared TX clock buffer, dividers and spine and of the RX clock receiver, spine and common dividers, over 16 Gb/s (`lane` bench, clean-clone sign-off run of commit 2381fd8, schematic, selector and clock divider before commits 972935a and 2b3feb3).

| Share (pJ/bit) | tt | ss | ff |
|---|---|---|---|
| Data lane, TX and RX | 0.216 | 0.175 | 0.268 |
| Clock lane, one sixteenth | 0.014 | 0.011 | 0.018 |
| Shared clock path, one sixteenth | 0.026 | 0.024 | 0.031 |
| Link, limit 1.4 at tt | 0.257 | 0.210 | 0.317 |

Charged to one lane alone, the whole clock path would bring the figure to 0.87 pJ/bit at tt. Of the blocks measured on their own benches, the TX clocking draws 13.1 mW for 17 lanes at tt and each selector 0.70 mW (Blocks table).

## Doubled wire loads and crossed corners

Every wire load is written with `wire_scale`, and `make wire2x` runs the sign-off benches at twice the estimated loads at tt and ss. The table of every figure at 1x and 2x is in [wire-load.md](wire-load.md). At 2x the TX keeps its rows (selector eye 0.926 UI and distortion 0.93 ps at ss), and the RX clock path loses most: its spine passes 0.25 V of swing to the lane at ss against 0.43 V, the duty bench gets no clock to the slicer pins in its idle run at ss, and the lane stops in the model's extraction because its deskew deck's 1 ns record is shorter than the line's delay at code 96.

Each block's shortest bench was also run once, outside CI, at four crossings of the specification's ranges: ss transistors at -40 C, ff transistors at 125 C and 0.665 V, passives +15 % against ff transistors and -15 % against ss transistors. No binding row, project row or function check failed ([crossed-corners.md](crossed-corners.md), on the circuit of commit 0978a66). Three figures of the plan fall short there: the selector swing is 368 mV at ss with passives -15 % against 0.4 V, the high level at the RX end is 233 mV there and 257 mV at ss and -40 C against 260 mV, and the TX pad eye narrows to 0.616 UI at ff with passives +15 %. The lane and the model were not run at the crossings.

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
