# coulane datasheet

coulane moves 16-bit words at 1 GHz over each of sixteen single-ended 16 Gb/s lanes, with an 8 GHz half-rate clock forwarded on a seventeenth lane. Every transistor figure below comes from ngspice on schematics with estimated wire loads (0.15 fF on every local net, and estimated RC on the clock spines and pad routes) and junction areas. The logic and model figures come from the real-number model with the real logic in Verilator. Nothing here comes from a layout of the analog blocks; the logic's section on its routed blocks comes from the OpenROAD flow. Each table names the bench that made its figures and says whether it comes from the schematic or the model. Block figures come from the block benches that were run once during design, not from CI.

## Modes and bring-up

The link has three modes that you select through the RX half's registers and the `idle_request` input ([logic.md](logic.md) has the register map, the sideband signals and the bring-up sequence).

| Mode | What runs | How it is entered |
|---|---|---|
| Bring-up | PRBS7 on every lane, reference and deskew search, word and lane alignment, 64 clean word clocks | reset release; ends in ACTIVE or in FAIL with its lane, slicer and cause in the status register |
| ACTIVE | user words on `user_valid`, a tracking slot every 256 word clocks (`user_ready` low through each slot) | end of bring-up, or wake |
| Idle | drivers held low, slicers gated by their tail enables, every clock and divider running, codes held | `idle_request` high in ACTIVE |
| Wake | zero words while the selector bias settles, a marker, then user words | `idle_request` low |

Bring-up takes 10,751 to 11,740 word clocks (10.8 to 11.7 us) on the model with the real logic at tt, ss and ff, over the 34 search cases that the model bench trains at each corner (runs `build/dac_search/new_tt`, `new_ss` and `new_ff`), most of it the reference sweeps. Wake from 10 us of idle takes 23 to 24 word clocks with no code changed (model bench in the clean-clone sign-off run of commit 2381fd8, and 23 at ss in the model bench run `build/m_ss` of the present logic).

## Operating conditions

| Corner | Process | Supply | Temperature | R, C | L |
|---|---|---|---|---|---|
| tt | tt | 0.700 V | 25 C | nominal | nominal |
| ss | ss | 0.665 V | 125 C | +15 % | +10 % |
| ff | ff | 0.735 V | -40 C | -15 % | -10 % |

In these models hot is slower than cold at 0.665 V, and the source follower's high level falls with temperature, so the slow corner is hot.

## Lane

From the `lane` bench (`benches/lane/lane.py`) in the runs `build/lane2_tt`, `build/lane2_ss` and `build/lane2_ff` of the present tree, schematic, stock ngspice. Each runs the whole slice as transistors, codes from the logic on the model, every slow node of the RX clock path started from the settle deck, one run with aggressor edges half a UI from the victim's and one aligned, 512 bits compared in each where the bytes are received.

| Figure | tt | ss | ff |
|---|---|---|---|
| PRBS bit errors | 0 of 1024 | 0 of 1024 | 0 of 1024 |
| Eye height at the slicer input, smaller of the two runs (mV) | 183.9 | 154.6 | 190.4 |
| Eye width at the slicer input, smaller of the two runs (UI) | 0.747 | 0.693 | 0.761 |
| Model against transistors, height and width (%) | 6.3, 7.9 | 4.2, 17.9 | 4.9, 5.8 |
| Deskew code that the logic found on the model | 54 | 22 | 53 |
| CK high time over the 16 cycles from the first compared bit, farther of the two runs (ps) | 62.3 | 61.5 | 62.5 |
| CK high time over the 4 cycles before that bit, farther of the two runs (ps) | 62.9 | 59.3 | 63.0 |
| Energy per bit of the link (pJ/bit) | 0.270 | 0.220 | 0.334 |
| Simulated bit times per compared bit | 1.127 | 1.143 | 1.127 |
| CPU seconds per compared bit, training and settle included | 1.45 | 1.39 | 1.64 |

The CPU figures were measured on this machine while the three corners' runs and other benches shared its eight cores. In the run of commit 0bacaff, on another machine with the stock ngspice and the extraction before its third cut, the same bench cost 2.22, 2.34 and 2.27 CPU s a compared bit.

At ss the lane sends three start-up words before the first compared bit, against two at tt and ff, so the duty loop has recovered from the runs' clockless start. The start figure is the mean CK high time over the 16 cycles from the first compared bit, because the clock trace's aggressors move the high time of single cycles by several ps at ss ([notes/lane-clock-start.md](notes/lane-clock-start.md)). Before the clock divider of commit 2b3feb3 the deserialiser's lane divider swallowed CK pulses at ss wherever CK stayed high for more than about 64 ps, and the run with aggressor edges half a UI from the victim's lost 189 of 420 bits (`doc/notes/lane-divider-slip-at-ss.md`).

## TX half

From the `tx` bench (`benches/tx/tx.py`) in the clean-clone sign-off run of commit 0bacaff (schematic, two PRBS7 runs of 160 measured bits each, the whole TX path as transistors into the channel and a 50 ohm termination, the TX 4 and 2 GHz clocks loaded by sixteen data lanes on their spines).

| Figure | tt | ss | ff |
|---|---|---|---|
| Selector eye width (UI) | 0.961 | 0.945 | 0.970 |
| Selector eye height, differential (mV) | 956 | 834 | 1018 |
| Even/odd pulse-width distortion at the driver output (ps) | 0.50 | 0.78 | 0.64 |
| High level at the RX end (mV) | 284 | 263 | 303 |
| Source impedance (ohm) | 20.5 | 28.7 | 14.8 |
| Retimer window, 4:2 outputs to CK's rising edge, setup and hold (ps) | 79.0, 41.8 | 61.8, 56.6 | 91.0, 31.0 |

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

From the `tx_mismatch` bench (`benches/tx_mismatch/tx_mismatch.py`) in the clean-clone sign-off run of commit 0bacaff (schematic): the TX clock buffer, spine and divider load, the data lane from the retimer to the pad and the clock lane, each into its channel, with `delvtrand` of 10 mV sigma on every device over 20 fixed seeds.

| Figure | tt | ss |
|---|---|---|
| Even/odd distortion at the driver output, worst of 20 seeds (ps), limit 4 | 2.49 | 3.62 |
| Sigma over the seeds (ps) | 1.32 | 1.89 |
| Clock lane's duty error at its driver output, worst of 20 seeds (ps) | 9.1 | 8.3 |

The bench's TX divider is the 26-device divider without slip since commit 3841eaf, so every later device draws another offset for the same seed, and the figures are no paired comparison with the 4.06 and 6.07 ps that the same bench gave before. The RX duty loop removes the clock lane's duty error at the slicer pins.

## Energy

The link's energy per bit charges one data lane at both ends, one sixteenth of the clock lane, and one sixteenth of the shared TX clock buffer, dividers, divided clock buffers and spines and of the RX clock receiver, spine and common dividers, over 16 Gb/s (`lane` bench, clean-clone sign-off run of commit 0bacaff, schematic).

| Share (pJ/bit) | tt | ss | ff |
|---|---|---|---|
| Data lane, TX and RX | 0.218 | 0.176 | 0.274 |
| Clock lane, one sixteenth | 0.015 | 0.012 | 0.019 |
| Shared clock path, one sixteenth | 0.037 | 0.033 | 0.042 |
| Link, limit 1.4 at tt | 0.270 | 0.221 | 0.335 |

Charged to one lane alone, the whole clock path would bring the figure to 1.04 pJ/bit at tt. The shared clock path draws 9.3 mW at tt, up from about 6.6 mW before the TX 4 and 2 GHz clocks were given their buffers and spines to sixteen lanes (`doc/notes/tx_divided_clock_spine.md`).

## Doubled wire loads and crossed corners

Every wire load is written with `wire_scale`, and `make wire2x` runs the sign-off benches at twice the estimated loads at tt and ss. The table of every figure at 1x and 2x is in [wire-load.md](wire-load.md). At 2x the TX keeps its rows (selector eye 0.926 UI and distortion 0.93 ps at ss), and the RX clock path loses most: its spine passes 0.25 V of swing to the lane at ss against 0.43 V, the duty bench gets no clock to the slicer pins in its idle run at ss, and the lane stops in the model's extraction because its deskew deck's 1 ns record is shorter than the line's delay at code 96.

Each block's shortest bench, the lane and the model were also run once, outside CI, at four crossings of the specification's ranges: ss transistors at -40 C, ff transistors at 125 C and 0.665 V, passives +15 % against ff transistors and -15 % against ss transistors ([crossed-corners.md](crossed-corners.md), schematics and model, on commit d9c616f, with the model, the clock receiver bench and the lane at ff, 125 C run again on the commit after it). The lane compared 1024 bits with 0 errors at each crossing, with slicer eyes of 125.0 to 210.8 mV and 0.651 to 0.739 UI. Before the logic kept the wider of two eyes that the ends of the deskew range cut, bring-up failed at ff, 125 C and 0.665 V (`doc/notes/logic-bring-up-clipped-eye.md`). The clock receiver's operating point failed at ss and -40 C in its own bench and in the budget's receiver decks until those decks gave every node a 10 Gohm shunt. One case still fails: at ss with passives -15 % the model's ramp case stalls at 13,648 of 14,000 words in 57,000 word clocks, because its tracking slots leave the user about a quarter of the link. Three figures of the plan fall short there: the selector swing is 375 mV at ss with passives -15 % against 0.4 V, and the high level at the RX end is 234 mV there and 259 mV at ss and -40 C against 260 mV.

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

From the `offset` bench (`benches/offset/offset.py`) in runs `build/offset_final/tt`, `ss` and `ff` (schematic): both slicers of one lane with their DACs, `delvtrand` of 10 mV sigma on every device, 20 fixed seeds (40 slicers), each trimmed by the logic's reference search with the DAC's settling and measured again on transistors at the code it chose. The search is emulated on the DAC's operating points with the time constant of its step response into the clocked slicer, both solved in the same run. The eye levels are stated parameters (60 mV and 230, 210 and 240 mV at tt, ss and ff).

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst offset after trim (mV), limit 8 | 3.70 | 5.72 | 4.98 |
| Trim failures | 0 | 0 | 0 |
| DAC time constant into its clocked slicer (ns) | 6.41 | 8.48 | 4.63 |
| Untrimmed offset, sigma and mean (mV) | 15.7, -6.5 | 16.6, -6.7 | 15.2, -6.2 |
| DAC largest step and top (mV) | 3.50, 444.5 | 3.33, 422.2 | 3.68, 466.7 |

## Logic

From the `logic` bench (`benches/logic/logic.py`) in the clean-clone sign-off run of commit 0bacaff (model with the real logic on parameters that the bench extracts at tt in the same command, Verilator; reset test in Icarus): 40 cases, 0 failures, the failing calibration flagged with its lane and slicer, 0 word errors after 10 us of idle and resume with every code unchanged, 48,170 data words checked, and 0 unknown outputs after reset. Two cases drift the RX clock by 110 ps each way in ACTIVE and check that the tracking wraps with no word lost, and one drifts a deskew line of about 1.2 UI where no neighbouring eye fits whole. Bring-up takes about 11,500 word clocks (11,581 in the logic bench run `build/logic1` of the present logic, which also passed all 40 cases), most of it the reference sweeps (8 coarse phases x 2 sweeps x 128 codes x 4 word clocks, and two holds of 64 word clocks a phase). The register map, the sideband and the bring-up sequence are in [logic.md](logic.md).

## Model

From the `model` bench (`benches/model/model.py`) in the clean-clone sign-off run of commit 73d1fb7: the model with the real logic, its parameters extracted from transistor decks at the corner in the same command ([model.md](model.md)).

| Figure | tt | ss | ff |
|---|---|---|---|
| Bring-up of 16 lanes with a mismatch draw (word clocks) | 6564 | 5692 | 6422 |
| Deskew code of lane 7 | 53 | 20 | 52 |
| Latency, worst over 16 alignment offsets (word clocks), limit 5 | 4.332 | 4.368 | 4.305 |
| Wake from 10 us idle (word clocks), limit 64 | 23 | 23 | 24 |
| Codes changed by idle and wake | 0 | 0 | 0 |
| Eye at lane 7 with fixed codes (mV, UI) | 185.9, 0.827 | 160.7, 0.821 | 199.0, 0.838 |

The ramp case runs at ss. It trains on ff parameters extracted in the same command and then moves every delay to the ss ones in 20 us while the link carries data. Its clock delays are absolute, so it carries the clock path's whole drift against the data, more than the line can follow from the code trained at ff, and the tracking wraps to the neighbouring eye inside a slot where the line runs out. In the run of 0bacaff it ended with no failure and a worst latency of 4.118 word clocks over the ramp. In the run `build/ramp/model_ss_fix` of the same logic it delivered 14,139 words in 52 tracking slots, of which 5 wrapped. Where the neighbouring eye is clipped by the short line at ff, training and a tracking slot alike keep the wider of the two eyes (`doc/notes/model-ramp-on-fresh-ff.md`).

## Timing margin at 1e-12

From the `model` bench's budget (`budget/budget.py`, [budget.md](budget.md)), run on the budget's branch at commit 006c09a with `signoff sim signoff/coulane.toml model --corner X -j 2`, and the same in the clean-clone sign-off run of commit 4599917: model estimates. The deterministic eye is the model's at lane 7 with fixed codes and no noise, over 637 bits at each corner; the random part is the slicer input's noise from a `.noise` run of the schematic at the corner with an assumed 1 mV rms for the slicer itself, and the clock receiver's jitter from its `.noise` run over its measured edge rate with an assumed 0.5 ps rms for every other clock stage. The tails are dual-Dirac Gaussians, every bit counted as a transition. The margin leaves out the forwarded clock's crosstalk jitter, because the model's sampling clocks are placed by fixed delays. 637 bits prove no error rate.

| Figure | tt | ss | ff |
|---|---|---|---|
| Margin at 1e-12 (UI), stretch row at least 0.3 | 0.720 | 0.707 | 0.731 |
| Noise at the slicer (mV rms) | 1.015 | 1.019 | 1.013 |
| Random jitter (ps rms) | 0.540 | 0.591 | 0.519 |

## Logic layout

From the `flow` bench (`flow/flow.py`): each logic block synthesised by Yosys at the slow library corner, placed, clock-tree built, repaired at both corners and routed by the stock OpenROAD flow on the asap7 platform, then timed at the slow (WC) and fast (BC) library corners with the routed wires extracted and a 5 % derate. Run `build/flow6` on this machine, two threads a block for `rx_lane` and `rx_common` and four for `coulane_tx`.

| Block | Cells | Cell area (um2) | Die (um) | Setup slack slow / fast (ps) | Hold slack slow / fast (ps) | Route violations |
|---|---|---|---|---|---|---|
| `coulane_tx` | 4,942 | 738.1 | 44.5 x 44.5 | 3.0 / 124.9 | 32.4 / 9.6 | 0 |
| `rx_lane` (one of sixteen) | 4,558 | 570.3 | 39.2 x 39.2 | -813.6 / -596.0 | 24.5 / 4.0 | 0 |
| `rx_common` | 5,010 | 593.0 | 39.0 x 39.0 | 2.0 / 98.0 | 35.6 / 11.2 | 0 |

Both setup rows miss in `rx_lane`: the FIFO entry has 250 ps to reach the flops that take the word it hands out, and the marker flag on that word must reach `rx_common` on the same edge ([notes/flow-timing.md](notes/flow-timing.md)).

![Routed logic blocks](plots/layout.png)

## Ports

The port list of every block is in [ports.md](ports.md).
