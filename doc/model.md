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
| Slicers | even at CK, odd at CKB; a one when the input exceeds the DAC level of the code plus the slicer's offset; a disabled slicer holds its last decision |
| Lane divider | divides CK by 4 with start phase `+lane_phase`; each `rx_slip` pulse holds the count for one CK edge |
| Deserialiser | at the falling edge of `rx_lane_clock_2g` the last eight decisions appear on `rx_lane_byte`, bit 0 the oldest (an even decision), as in `spice/rx_deserialiser.spice` |
| RX common dividers | `rx_clock_2g` and `rx_word_clock` `rx_common_ps` after each master edge, start phase `+rx_phase` |

The model leaves out noise, jitter and the slicer's aperture (a slicer decides on the input at its clock's mid-level crossing). A deskew code change moves the next CK edge at once, so a large code jump does not swallow a pulse as the transistor line would.

## Parameters

The parameters are read at time 0 from the file given by `+params=FILE`, one `name value` a line, with tables written as `name[index]`. A missing, unknown or unparsed entry stops the simulation with `$fatal`. `benches/model/extract.py` writes the file at one corner from transistor decks run through `tools/sim.py`, so the signoff header and netlist serve when signoff runs it. `model/params/tt.txt`, `ss.txt` and `ff.txt` are generated copies for the logic bench.

| Parameter | Unit | Source |
|---|---|---|
| `high_level`, `low_level` | V | step deck: slicer input in the last bit of a run of eight or nine equal bits |
| `rise_step[k]`, `fall_step[k]` | V | step deck: mean even-bit edge at the slicer input, `step_dt_ps` apart, from 40 ps before its mid-level crossing |
| `couple_low_*`, `couple_high_*` | V | step deck: far-end response of each quiet neighbour trace to the victim's edges |
| `tx_divider_ps` | ps | step deck: 8 GHz source to the TX 2 GHz clock |
| `tx_latency_ps` | ps | step deck: TX 2 GHz edge to the first bit's step origin at the slicer input |
| `odd_shift_ps` | ps | step deck: odd-bit edges against even-bit edges at the slicer input |
| `selector_to_slicer_ps` | ps | step deck: selector output to slicer input |
| `rx_ck_ps`, `ck_high_ps` | ps | step deck: CK and CKB at the slicers at deskew code 0, starting from the duty loop's nodes after the duty bench's `settled_state` has run it for 24 ns from zero charge |
| `rx_common_ps`, `lane_divider_ps` | ps | step deck: RX common 2 GHz clock, and the divider delay from the clock receiver output |
| `deskew_delay_ps[code]` | ps | deskew deck: every fourth code, code 127, codes 1 and 2 and four check codes; a code between grid codes adds the two low bits' own steps |
| `dac_level[code]` | V | offset bench `dac_levels`, or the reference deck without it |
| `offset_sigma_mv` | mV | offset bench `slicer_offsets` over four seeds, or 15 mV without it |
| `offset_even[i]`, `offset_odd[i]` | mV | zero from extraction; the model bench writes a mismatch draw |
| `ck_high_wake_ps` | ps | equal to `ck_high_ps`, because the slicer clocks keep running in idle |
| `selector_settle_ps` | ps | the tx_selector transient deck (`benches/tx_selector`), the time its clock bias takes to settle |

The step deck is the TX bench's deck (`benches/tx/tx.py`) with runs of eight and nine equal bits, the RX clock path, and an `rx_data_lane` at deskew code 0 as the load of the data trace.

## Plusargs

| Plusarg | Effect |
|---|---|
| `+params=FILE` | parameter file, required |
| `+params_end=FILE`, `+ramp_start_ps=`, `+ramp_span_ps=` | move every delay linearly from the first file to the second over the span |
| `+tx_phase=`, `+rx_phase=` | start phase (0 to 7) of the TX and RX common dividers |
| `+lane_phase=`, `+lane_phaseI=` | start phase (0 to 3) of every lane divider, or of lane I |
| `+skew_psI=` | extra data delay of lane I |
| `+offset_evenI=`, `+offset_oddI=` | slicer offset of lane I in mV, replacing the file's |
| `+eye_file=`, `+eye_bits=`, `+eye_lane=`, `+eye_span_ps=` | record one lane's slicer input every `+eye_step_ps` (1 ps) and its bits from the testbench's trigger on |
| `+sideband_to_tx_ps=`, `+sideband_to_rx_ps=` | sideband delays in `coulane_model` |

## Bench

`benches/model/model.py` is the signoff bench `model`. It extracts the parameters at the corner, draws all 32 slicer offsets from `offset_sigma_mv` with a fixed seed, compiles `benches/model/model_tb.sv` with the logic in Verilator, and runs these cases two at a time:

| Case | Checks |
|---|---|
| bringup | bring-up without FAIL, every refined deskew range clear of codes 0 and 127, 400 data words, 10 us idle with every driver low, wake within 64 word clocks with no code changed |
| alignment0 to alignment15 | the 16 bit offsets between TX word and RX lane (TX divider phase and a one-UI lane skew), each lane at its own divider phase; zero errors and the latency |
| ramp | trained on the ff file, every delay moved to the ss file over 20 us in ACTIVE with tracking on; no accepted word lost, corrupted or later than 5 word clocks |

Latency is the time from the TX word clock edge that accepts a word to the RX word clock edge that delivers it, in word clocks (`benches/model/model_scoreboard.sv`). The bench prints `latency_word_clocks`, `wake_word_clocks`, `wake_codes_changed`, `bringup_word_clocks`, `failures`, the slice lane's codes and the model's eye at lane 7. `train(corner, folder, lane)` in the same file gives the lane bench the codes that the logic finds for one lane with zero offsets, and the model's eye there.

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

The latency misses the specification's 5 word clocks at TX divider phases 1 to 3 (alignment offsets 2 to 7) at both corners, and the spread over the offsets is 0.875 word clocks. At ss the CK high time still moved by 4.9 ps between the two halves of the step deck's record, so the duty loop had not settled there and `ck_high_ps` at ss carries a few ps of doubt. The extraction fails at ff, because its deskew deck stalls there (`doc/notes/model-deskew-deck-at-ff.md`), so the model has no ff parameters and the ramp from ff to ss has not run.
