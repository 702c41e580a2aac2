# Real-number model

The model is SystemVerilog that runs in Verilator 5 (`--timing`) and Icarus Verilog 13. `model/coulane_analog.sv` models the analog parts of all sixteen data lanes and the forwarded clock, and `model/coulane_model.sv` joins it to the real logic (`rtl/coulane_tx.sv`, `rtl/coulane_rx.sv`) and delays the sideband between the two halves. Every figure the model gives is a model figure, and each is only as good as the transistor benches that set its parameters.

## What the model contains

The model keeps no waveform. Each lane holds the last 64 bits it launched, each with its step origin at the slicer input, and the slicer input is computed only at a sampling instant as the settled level of the latest bit plus the unsettled part of every recent edge's step response. A rising edge uses the rising step and a falling edge the falling step, so rise/fall asymmetry and inter-symbol interference come out of the sum. Lane i-1 and lane i+1 add their far-end coupled steps from their own data, so the crosstalk is real data. The outer lanes (0 and 15) have one neighbour.

| Part | Behaviour |
|---|---|
| TX dividers | 8 GHz master edges every 125 ps, divided to `tx_clock_2g` and `tx_word_clock` after `tx_divider_ps`, start phase `+tx_phase` |
| TX serialiser | captures `tx_lane_byte` at each falling edge of `tx_clock_2g`; bit j reaches the slicer input `tx_latency_ps` + j UI after the 2 GHz rising edge, odd bits `odd_shift_ps` later |
| Idle gate | with `tx_lane_clock_enable` low no byte is captured, bits that had not reached the selector when the gate closed are dropped, and the driver keeps its last bit (`tx_driver_high`) |
| Wake | bits that pass the selector within `selector_settle_ps` of the gate opening are inverted at random |
| RX clock | CK at the slicers rises `rx_ck_ps` plus the deskew table's entry after each master edge, and CKB rises `ck_high_ps` later |
| Slicers | even at CK, odd at CKB; a one when the input exceeds the slicer's reference plus its offset; a disabled slicer holds its last decision |
| Reference DACs | each slicer's reference settles on the DAC level of its code with the first-order time constant `dac_tau_ps`, a code change taking effect at the slicer's next decision; each DAC starts settled on the code of its first decision |
| Lane divider | divides CK by 4 with start phase `+lane_phase`; each `rx_slip` pulse holds the count for one CK edge |
| Deserialiser | at the falling edge of `rx_lane_clock_2g` the last eight decisions appear on `rx_lane_byte`, bit 0 the oldest (an even decision), as in `spice/rx_deserialiser.spice` |
| RX common dividers | `rx_clock_2g` and `rx_word_clock` `rx_common_ps` after each master edge, start phase `+rx_phase` |

The model leaves out noise, jitter and the slicer's aperture (a slicer decides on the input at its clock's mid-level crossing). A deskew code change moves the next CK edge at once, so a large code jump does not swallow a pulse as the transistor line would.

## Parameters

The parameters are read at time 0 from the file given by `+params=FILE`, one `name value` a line, with tables written as `name[index]`. A missing, unknown or unparsed entry stops the simulation with `$fatal`. `benches/model/extract.py` writes the file at one corner from transistor decks run through `tools/sim.py`, so the signoff header and netlist serve when signoff runs it. Every bench that runs the model extracts its parameters in the same command. The model bench extracts at its own corner, and at ss it also extracts at ff for the ramp, in a process of its own with the ff header of `tools/sim.py`. The logic bench extracts at tt with that header and the netlists of `build/netlist`, because signoff gives it no cells. `model/params/tt.txt`, `ss.txt` and `ff.txt` are generated copies that only the training plot reads.

| Parameter | Unit | Source |
|---|---|---|
| `high_level`, `low_level` | V | step deck: slicer input in the next to last bit of a run of eight or nine equal bits, before the next edge starts |
| `rise_step[k]`, `fall_step[k]` | V | step deck: mean even-bit edge at the slicer input, `step_dt_ps` apart, from 40 ps before its mid-level crossing |
| `couple_low_*`, `couple_high_*` | V | step deck: far-end response of each quiet neighbour trace to the victim's edges |
| `tx_divider_ps` | ps | step deck: 8 GHz source to the TX 2 GHz clock, absolute (see below) |
| `tx_latency_ps` | ps | step deck: TX 2 GHz edge to the first bit's step origin at the slicer input |
| `odd_shift_ps` | ps | step deck: odd-bit edges against even-bit edges at the slicer input |
| `selector_to_slicer_ps` | ps | step deck: selector output to slicer input |
| `rx_ck_ps`, `ck_high_ps` | ps | step deck: CK and CKB at the slicers at deskew code 0 over the second half of the record, starting from the duty loop's nodes after the duty bench's `settled_state` has run it for 3 ns from zero charge; `rx_ck_ps` is absolute (see below) |
| `rx_common_ps`, `lane_divider_ps` | ps | step deck: RX common 2 GHz clock, absolute (see below), and the divider delay from the clock receiver output |
| `deskew_delay_ps[code]` | ps | deskew deck: one line driven and loaded as in the deskew bench, at every 32nd code, code 127, codes 1, 2, 4, 8 and 16 and check code 63; a code between grid codes adds the five low bits' own steps |
| `dac_level[code]` | V | offset bench `dac_levels` |
| `dac_tau_ps` | ps | offset bench `dac_step`: the nominal DAC stepping from code 0 to 64 and back into its clocked slicer, the larger of the two exponentials fitted to the clock-averaged output |
| `offset_sigma_mv` | mV | offset bench `slicer_offsets`, rms over the offset bench's 20 seeds (40 slicers), or 15 mV without them |
| `offset_even[i]`, `offset_odd[i]` | mV | zero from extraction; the model bench writes a mismatch draw |
| `ck_high_skew_ps[i]` | ps | zero from extraction; the model bench draws each lane's from the CK high-time sigma that the extraction solves with the RX clock mismatch bench's offset deck, and the lane's odd slicer samples that much later |
| `ck_high_wake_ps` | ps | equal to `ck_high_ps`, because the slicer clocks keep running in idle |
| `selector_settle_ps` | ps | the tx_selector transient deck (`benches/tx_selector`), the time its clock bias takes to settle |

The three clock delays `rx_ck_ps`, `tx_divider_ps` and `rx_common_ps` are absolute, not folded into one 125 ps period, so that the ramp between two corners moves each by its true change. The clock path to the slicers carries about 200 ps more CMOS delay than the data path, and that difference alone changes by more than a period between ff and ss. Each delay is the sum of the delays of its segments, and each segment's delay is the phase of its rising edges at its own mid-level against those of its input:

| Delay | Segments |
|---|---|
| `rx_ck_ps` | 8 GHz source, TX clock buffer, TX clock pad, RX clock pad, spine tap, deskew line input, deskew line output (code 0), CK at the slicers |
| `tx_divider_ps` | 8 GHz source, TX clock buffer, TX 4 GHz clock, TX 2 GHz clock |
| `rx_common_ps` | 8 GHz source to the RX clock pad as for `rx_ck_ps`, clock receiver output, RX 4 GHz clock, RX 2 GHz clock |

A gate segment whose phase lies within 6 ps of either end of the period fails the extraction, because its whole periods cannot be told. The short spines are therefore measured together with the gates that drive them. The deskew line input is the spine tap where the lane has no fixed delay before the line. Two segments are longer than a period or close to one and take the copy nearest an absolute estimate. The clock channel takes the copy nearest the data channel's delay (bit 0 at the TX pad to bit 0 at the slicer input, found by the bit pattern), and the deskew line takes the copy nearest the deskew deck's code 0 delay. The sum must agree with the folded phase of the whole path within 5 ps, and the folded phase then takes the sum's whole periods. The model's clock edges at one corner are thus the same as with the folded phases, and only the ramp sees the difference.

The step deck is the TX bench's deck (`benches/tx/tx.py`) with runs of eight and nine equal bits, the RX clock path, and an `rx_data_lane` at deskew code 0 as the load of the data trace. The TX selector's clock bias starts at its settled level, so at tt and ss the pattern follows the end of reset and the deck runs 4.56 ns. At ff two warm-up words come first and the deck runs 5.56 ns. It has a 2 ps step limit and saves only the nodes it records. The deskew deck runs each code in its own transient with a 1 ps step limit, because a 2 ps limit stalls at ff (`doc/notes/model-deskew-deck-at-ff.md`). Codes 0 and 127 run for 0.9 ns, or 1.4 ns where that holds no output edge, and every other code stops 60 ps after an output edge estimated from those two. Each delay is taken from the first input edge after the operating point (see the design note "Model: cost of the parameter extraction").

The extraction also returns the victim's timing at the TX pad, which the lane bench needs to place its aggressors and which the parameter file does not take. The step deck's clock and data sources are the lane bench's, so its time 0 is the lane bench's.

| Result | Unit | Definition |
|---|---|---|
| `victim_edge_s` | s | median phase of the pad's mid-level crossings, rising and falling, modulo one UI from time 0 |
| `edge_s` | s | mean of the pad's median 20 to 80 % rise and fall times, divided by 0.6 |
| `tx_high_v`, `tx_low_v` | V | the pad's level in the last bit of each run of equal bits |
| `cpu_s`, `wall_s` | s | CPU time of the extraction's ngspice runs, from the children's resource usage, and its wall time |

## Plusargs

| Plusarg | Effect |
|---|---|
| `+params=FILE` | parameter file, required |
| `+params_end=FILE`, `+ramp_start_ps=`, `+ramp_span_ps=` | move every delay, the high and low levels, the step responses, the deskew table and the DAC levels linearly from the first file to the second over the span; the clock delays must be absolute in both files, and both files must have the same step length and time step |
| `+tx_phase=`, `+rx_phase=` | start phase (0 to 7) of the TX and RX common dividers |
| `+lane_phase=`, `+lane_phaseI=` | start phase (0 to 3) of every lane divider, or of lane I |
| `+skew_psI=` | extra data delay of lane I |
| `+offset_evenI=`, `+offset_oddI=` | slicer offset of lane I in mV, replacing the file's |
| `+dac_settled` | every reference takes its code's DAC level at once, the settled DAC against which the search cases compare |
| `+eye_file=`, `+eye_bits=`, `+eye_lane=`, `+eye_span_ps=` | record one lane's slicer input every `+eye_step_ps` (1 ps) and its bits from the testbench's trigger on |
| `+sideband_to_tx_ps=`, `+sideband_to_rx_ps=` | sideband delays in `coulane_model` |

## Bench

`benches/model/model.py` is the signoff bench `model`. It extracts the parameters at the corner, draws all 32 slicer offsets from `offset_sigma_mv` and the 16 lanes' CK high-time skews with a fixed seed, compiles `benches/model/model_tb.sv` with the logic in Verilator, and runs these cases two at a time:

| Case | Checks |
|---|---|
| bringup | bring-up without FAIL, every refined deskew range clear of codes 0 and 127, 400 data words, 10 us idle with every driver low, wake within 64 word clocks with no code changed |
| alignment0 to alignment15 | the 16 bit offsets between TX word and RX lane (TX divider phase and a one-UI lane skew), each lane at its own divider phase; zero errors and the latency |
| ramp | trained on the ff file, then every delay, level, step response and DAC level moved to the ss file over 20 us from 15 us, in ACTIVE with a tracking slot every 256 word clocks; no accepted word lost, corrupted or later than 5 word clocks, ACTIVE before the ramp starts and the run past its end |
| offset_case | bring-up with the even slicer of lane 5 at +35 mV and the others at zero, once with the DAC's settling and once with `+dac_settled`; both must reach ACTIVE, and that slicer's two references may differ by one code |
| draw00 to draw15 | bring-up with all 32 offsets drawn from the extraction's mean and standard deviation of the offset bench's untrimmed offsets (fixed seed), each with the DAC's settling and with `+dac_settled` |

Each phase of a case waits for its count of accepted words for at most four word clocks a word and 1000 more. A link that stops accepting words, for example one that has left ACTIVE, ends the phase there, prints `stalled_phases` and counts one failure, so the case still reports its words and codes.

The search cases print `offset_case_failed`, `offset_case_code_error`, `search_draws`, `search_draws_failed` (FAIL with the DAC's settling), `search_draws_failed_settled`, `search_draws_wrong` (draws that end in FAIL with the DAC's settling and in ACTIVE with it settled), `search_draws_only_settled_failed` (the other way round, where a window starts at code 0 in one run and at code 1 in the other with the data that each saw), and, over every case that reached ACTIVE both ways, `reference_bias_codes` (the mean of every trained reference less the same slicer's with the settled DAC) and `reference_code_error` (the largest such difference). A window edge found in three counted words moves by a code or two with the data it saw, so the largest difference stays above one code where the bias does not.

Latency is the time from the TX word clock edge that accepts a word to the RX word clock edge that delivers it, in word clocks (`benches/model/model_scoreboard.sv`). The bench prints `latency_word_clocks`, `wake_word_clocks`, `wake_codes_changed`, `bringup_word_clocks`, `failures`, the slice lane's codes and the model's eye at lane 7. `train(corner, folder, lane)` in the same file gives the lane bench the codes that the logic finds for one lane with zero offsets, the model's eye there, and `victim_edge_s`, `edge_s` and `tx_high_v` from the extraction.

`benches/model/analog_tb.sv` drives the analog model alone with fixed codes and PRBS7 on every lane, and serves the known-answer tests in `tests/test_model.py`.

## Results

The figures below come from the model with the real logic, each from `benches/model/model.py` at its corner with the extraction decks of that corner, on the commit that adds this section. The eye is the model's slicer input at lane 7 over 634 bits of the fixed-code run, measured as the lane bench measures the transistors' (the transistor lane gives 175.1 mV and 0.721 UI at tt, 156.9 mV and 0.747 UI at ss).

| Figure | Limit | tt | ss |
|---|---|---|---|
| Bring-up of 32 slicers with drawn offsets (word clocks) | | 5902 | 5988 |
| Latency, worst over 16 alignment offsets (word clocks) | at most 5 | 5.303 | 5.329 |
| Latency, best offset (word clocks) | | 4.428 | 4.454 |
| Wake from 10 us idle (word clocks) | at most 64 | 24 | 24 |
| Codes changed by idle and wake | 0 | 0 | 0 |
| Word clocks in idle with a driver high | 0 | 0 of 9990 | 0 of 9990 |
| Fixed-code PRBS7 errors over 16 lanes | 0 | 0 of 253,312 | 0 of 253,440 |
| Eye height at lane 7's slicer input (mV) | | 180.6 | 157.3 |
| Eye width at lane 7's slicer input (UI) | | 0.783 | 0.819 |

The ramp case runs at ss only, with the ss file of the same run and an ff file extracted in the same run (`extract_ff/ff.txt` in the run folder). A failed ff extraction leaves the ramp case out, which fails the bench at ss. Both files must carry `clock_delays_absolute 1`, or the model refuses the ramp and the case counts one failure. One run (`benches/model/model.py --corner ss --reuse`, run `build/tracking/model_ss`, model) used an ff file from the extraction run `build/tracking/ff/extract` with `rx_ck_ps` moved 37 ps later, because the lane without a fixed clock delay before its deskew line does not train at ff. The logic trained in 6373 word clocks, took 52 tracking slots, 6 of which wrapped, and delivered 14,137 words with none wrong, lost or extra. The worst latency over the ramp was 4.079 word clocks. The same ramp with the ss file's `rx_ck_ps` also moved 85 ps later (run `build/tracking/dev`) took 5 wraps with no failure and the same worst latency. The bring-up, alignment, fixed-code and wake figures of that run are the same as with folded clock delays (run `build/tracking/model_ss_before`): bring-up 6063 word clocks, worst latency 4.329 word clocks, wake 23 word clocks, no code changed, no fixed-code error in 253,440 bits.

The ramp also moves the high and low levels, the step responses and the DAC levels, because the references trained at ff must hold while the signal and the DAC both shrink with the supply. With them moving, the model bench at ss (`signoff sim signoff/coulane.toml model --corner ss`, run `build/signoff/coulane.sim.model/spec/model/ss`, model, on the tree of commit 3c44ce5) trained at ff in 6301 word clocks, took 52 slots with 6 wraps and delivered 14,137 words with none wrong, lost or extra, at a worst latency of 4.079 word clocks. Lane 7 ended at deskew code 24 with both references still at code 41. With an ff file extracted in the same command, the ramp first failed in its third slot, where the neighbouring eye did not fit the short ff deskew line (design note "Model: ramp from ff parameters of the same run"). After the fix, the ramp from the ff and ss files of run `build/ramp/model_ss` took 52 slots with 5 wraps and delivered 14,139 words with none wrong, lost or extra, at a worst latency of 4.118 word clocks (run `build/ramp/ramp_fix/fresh`, the model testbench with the fixed logic run directly with `+params` and `+params_end`, model).

The latency misses the specification's 5 word clocks at TX divider phases 1 to 3 (alignment offsets 2 to 7) at both corners, and the spread over the offsets is 0.875 word clocks. At ss the CK high time still moved by 4.9 ps between the two halves of the step deck's record, so the duty loop had not settled there and `ck_high_ps` at ss carries a few ps of doubt. The tt and ss columns predate both cuts of the extraction's cost (design note "Model: cost of the parameter extraction"). The first cut settled the duty loop for 12 ns instead of 24 ns, and its `ck_high_ps` was 60.69 ps at tt and 54.32 ps at ss against 62.06 ps and 59.13 ps before. Its levels and step responses at tt also differ from the older ones (`doc/notes/model-level-sampling.md`).

At ff the extraction now runs (`doc/notes/model-deskew-deck-at-ff.md`). One model bench run at ff (`benches/model/model.py --corner ff --reuse`, run `build/extract/bench_ff`, measuring again the decks of the extraction run `build/extract/ff`) gave 0 errors in 253,312 fixed-code PRBS7 bits over 16 lanes and an eye of 192.4 mV and 0.760 UI over 634 bits at lane 7. Bring-up ended in FAIL in the bring-up case and in all 16 alignment cases, after 6895 to 6944 word clocks, with cause 6 (a deskew range touches an end) on lane 0's even slicer. The deskew line spans 74.8 ps at ff, only 1.2 UI, which leaves little room for a whole eye inside the code range. The same cause at a crossed corner was later traced to a lane whose eye and its neighbour were both cut by the ends of the code range, and training now keeps the wider part there (`doc/notes/logic-bring-up-clipped-eye.md`). Whether this run failed in the same way was not checked. The ramp from ff to ss counted 21,837 failures, and the latency, wake and idle figures were not measured at ff.
