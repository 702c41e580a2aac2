# Crossed corners

The three locked corners tie the transistor corner to one end of every other range: slow transistors run hot at the low supply with high passives, and fast transistors run cold at the high supply with low passives. The specification's ranges (0.7 V +/-5 %, -40 to 125 C, resistors and capacitors +/-15 %, the inductor +/-10 %) also allow combinations that none of the locked corners reaches. The four crossings below cover the ones most likely to move a figure the other way. Each block's shortest bench, the lane on transistors and the model with the real logic were run once at each crossing, outside CI.

| Crossing | Process | Supply | Temperature | R, C | L | What it crosses |
|---|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -40 C | +15 % | +10 % | slow transistors at the cold end |
| ff_hot | ff | 0.665 V | 125 C | -15 % | -10 % | fast transistors hot, at the low supply |
| ff_passives_high | ff | 0.735 V | -40 C | +15 % | +10 % | high passives against fast transistors |
| ss_passives_low | ss | 0.665 V | 125 C | -15 % | -10 % | low passives against slow transistors |

The wire-load factor stays at 1 in every crossing.

## Running the crossings

`make crossings` runs `tools/crossings.py`, which writes each crossing's header in the shape that sign-off writes for a locked corner (the process's model file, `.option seed=1`, `.temp`, and `.param` lines for `vdd`, `res_scale`, `cap_scale`, `ind_scale` and `wire_scale`) to `build/crossings/CROSSING/header.spice`. Beside it goes a copy of every leaf-cell netlist in `cells.spice`. Each bench runs in its own folder, `build/crossings/CROSSING/BENCH`, with one thread per ngspice run. `--slots` sets how many ngspice runs go at once (2 by default; the lane and the model take two each). `--crossing` and `--bench` pick a subset, a locked corner name runs that corner as a reference, and `--summary` prints the tables below from the folders.

The script benches (`lane`, `model`, `tx`, `duty`, `offset` and the serialiser's `run.py`) get the header, the netlist and the run folder as `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_DIR`, and every corner value as `SIGNOFF_<NAME>`, as sign-off gives them. They also get `--corner` with the locked corner of the same process, because the duty bench keeps its clock pad level, the offset bench its eye levels and the lane its settle times in tables by corner. The lane and the model extract the model's parameters from the schematics at the crossing itself, and the model's ramp case, run where the process is ss, trains on parameters that it extracts at the locked ff corner in the same command. The decks get the header and the cells ahead of their own body, as sign-off builds a deck bench.

A run fails when ngspice or the script exits non-zero, when the log holds an error line, an abort or a time step too small, or when a figure or closing message that the deck prints is missing. A figure described as an error ("worst error at the check codes") is not an error line. A singular matrix that gmin stepping got past is kept as a warning, since the run still reaches its end. Each figure is held to the rows of the locked limits and of the project's configuration that name it, whatever corners those rows bind, and to the benches' own function checks (no slicer, selector, deserialiser or serialiser bit error, no runt pulse, a monotonic DAC, a divider that divides by 2, no trim failure). A row bound to locked corners of the other process whose figure the bench prints only there, as the ramp case's, reads "not at this process".

The offset bench ran its first 4 of 20 seeds (8 slicers), so the `offset_samples` row, which asks for 40, is not met by these runs and says nothing about the design. The TX bench ran one of its two runs (PRBS7 seed 0x5A, 160 measured bits). The logic bench has no process corner, and the deskew code walk and the training plot are longer runs of benches listed here.

## Results

Every figure below comes from the schematics with estimated wire loads and junction areas, or from the model with parameters that the bench extracted from those schematics at the crossing in the same run, none from a layout. All 76 runs of every bench at the four crossings were made on commit d9c616f in 42 minutes on 8 cores (12,897 CPU s). Three of them were then made again on the commit after it, which keeps the wider of two clipped eyes in training and gives the clock receiver's decks a convergence aid: the model bench and the clock receiver bench at every crossing (5,091 CPU s), and the lane at ff_hot (1,569 CPU s). That commit changes no cell, and its logic takes another path than before only where a refined range touches an end of the code range, which it did in none of the other three lanes' training.

| Row | Limit | ss_cold | ff_hot | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| PRBS7 bit errors on transistors, `lane` (compared bits) | 0 (at least 1000) | 0 (1024) | 0 (1024) | 0 (1024) | 0 (1024) |
| Eye height at the slicer input, `lane` (mV) | at least 60 at ss | 165.8 | 169.0 | 210.8 | 125.0 |
| Eye width at the slicer input, `lane` (UI) | at least 0.5 at ss | 0.728 | 0.739 | 0.690 | 0.651 |
| Model against transistors, eye height, `lane` (%) | at most 20 | 8.87 | 4.93 | 5.14 | 4.89 |
| Model against transistors, eye width, `lane` (%) | at most 20 | 12.64 | 10.06 | 13.32 | 18.13 |
| CK high error from the first compared bit, `lane` (ps) | at most 3 (project row) | 0.91 | 0.62 | 0.72 | 1.08 |
| Energy, `lane` (pJ/bit) | at most 1.4 | 0.216 | 0.275 | 0.308 | 0.260 |
| Timing margin at 1e-12, `model` (UI) | at least 0.3 | 0.713 | 0.733 | 0.704 | 0.673 |
| Latency over 16 alignment offsets, `model` (word clocks) | at most 5 | 4.353 | 4.327 | 4.313 | 4.363 |
| Wake from 10 us idle, `model` (word clocks) | at most 64 | 23 | 23 | 24 | 23 |
| Codes changed by idle and wake, `model` | 0 | 0 | 0 | 0 | 0 |
| Ramp case from ff to this crossing, `model` (failed checks) | 0 at ss (project row) | 0 | not at this process | not at this process | 1 |
| Offset draws ending in FAIL where a settled DAC trains, `model` | 0 (project row) | 0 of 16 | 0 of 16 | 0 of 16 | 0 of 16 |
| Trained reference of the 35 mV slicer against a settled DAC's, `model` (codes) | at most 1 (project row) | 1 | 0 | 1 | 0 |
| Mean trained reference less a settled DAC's, `model` (codes) | -0.5 to 0.5 (project row) | 0.031 | 0.041 | 0.108 | 0.009 |
| Selector eye width, `tx` (UI) | at least 0.8 at ss | 0.899 | 0.865 | 0.826 | 0.892 |
| Driver pulse-width distortion, `tx` (ps) | at most 4 | 0.30 | 0.41 | 0.64 | 1.35 |
| Deskew range, `deskew` (ps) | at least 62.5 | 201.1 | 98.1 | 112.2 | 158.7 |
| Largest deskew step, `deskew` (ps) | at most 4 | 2.30 | 1.31 | 1.20 | 2.28 |
| Slicer offset after trim, `offset` (mV) | at most 8 | 2.98 | 3.98 | 4.66 | 1.72 |
| CK high error at the slicer pins, `duty` (ps) | at most 3 (project row) | 0.34 | 0.56 | 0.13 | 0.84 |

A short run proves no low error rate: each lane run compared 1024 bits, and the margin at 1e-12 is the model's estimate with the noise (1.01 to 1.02 mV rms) and jitter (0.52 to 0.59 ps rms) that it states at each crossing.

## What failed, and what was mended

- **Bring-up at ff_hot.** On commit d9c616f, training on the model ended in FAIL with cause 6 on lane 0's even slicer, so the lane sent its PRBS on codes from the model's own eye (0 errors in 1024 bits, but on codes that the logic had not found) and the model bench counted 17 failures. At ff_passives_high, one of the 16 offset draws of the search cases ended in FAIL with the same cause, and another only in its comparison run with a DAC that settles at once. The deskew line spans 99.6 ps at ff_hot, 1.6 UI, and the eye that training started in and its neighbour were both cut by the ends of the code range. Training now keeps the wider part, as a tracking slot already did (`doc/notes/logic-bring-up-clipped-eye.md`). The model bench then met every row at both crossings, and the lane at ff_hot trained on the logic's codes and compared 1024 bits with 0 errors. The logic bench case `bring_up_short_line` keeps the case: it fails on the logic before the fix with cause 6 and passes with it.
- **The clock receiver's operating point at ss_cold.** The clock receiver bench and the budget's receiver noise deck, which the model bench runs, stopped at ss_cold. Gmin and source stepping failed and the node voltages went to NaN. The receiver biases itself at its trip point. The bench's operating point converged with the receiver or the deskew line on the spine taken out of the deck, but not with both in it, and a node set on the receiver's stages, gmin and source steps of 200, or gear integration did not help. Each deck now gives every node a 10 Gohm shunt (`.options rshunt=1e10`), which draws at most 70 pA and moved the receiver's noise at ss_passives_low by a part in a million. The aid sits in the benches, not in the cell. Both then ran at all four crossings.
- **The ramp case at ss_passives_low, not mended.** The case trains at the locked ff corner and moves every delay to those of ss_passives_low in 20 us. It delivered 13,770 words with none wrong, lost or extra, at a worst latency of 4.113 word clocks, and the link was still ACTIVE at the end. But it accepted only 13,648 of its 14,000 words in the 57,000 word clocks that the testbench allows, because its 51 tracking slots, 5 of them wraps, left the user about a quarter of the link. This is the cost of the tracking slot that the review case C22 records. The line spans 158.7 ps at ss_passives_low against 229.7 at ss, so a code is a smaller step and the eye holds more codes to walk. It stays in `signoff/pending` under `crossed_corners`.

## Block figures

The block benches have no limit of their own beside their function checks. The table lists the figures that the crossings move most, next to the plan's budget for each block. The figures at the locked corners are in the datasheet.

| Block figure | Plan | ss_cold | ff_hot | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| tx_selector swing (mV) | at least 400 | 474 | 429 | 567 | 375 |
| tx_selector clock-pair current at the crossing, share of peak | 0.6 | 0.43 | 0.46 | 0.32 | 0.57 |
| tx_driver high level at the RX end, `tx` bench (mV) | at least 260 at ss | 259 | 268 | 338 | 234 |
| tx_driver source impedance, `tx` bench (ohm) | 28 to 45 | 23.0 | 19.5 | 15.9 | 27.2 |
| strongarm_slicer clock to q, 2 mV (ps) | 30 | 49.7 | 44.6 | 32.0 | 63.0 |
| reference_dac largest step (mV) | 3.5, at most 3.7 at 0.735 V | 3.33 | 3.33 | 3.73 | 3.33 |
| clock_receiver duty error at the far tap (ps) | at most 2 | 0.26 | -0.77 | 3.49 | -12.6 |
| phase_splitter CK to CKB skew (ps) | at most 2 | 0.65 | 1.50 | 0.71 | 1.68 |
| tx_clocking CK duty error (ps) | at most 1 | 0.66 | 1.78 | 0.68 | 1.24 |
| deskew_line largest step (ps) | at most 2.5 at ss | 2.30 | 1.31 | 1.20 | 2.28 |
| deskew_line range (ps) | at least 110 at ff | 201.1 | 98.1 | 112.2 | 158.7 |
| duty loop settling from zero charge (ns) | | 7.00 | 3.85 | 6.54 | 4.41 |

The selector's swing at ss_passives_low is the one block figure that the crossings take below its plan budget where no locked corner does (`doc/notes/tx_selector-swing-at-low-passives.md`). Its load resistors fall to 510 ohm while its triode stack still limits the branch current, so the swing falls with the resistors. The selector eye at the pre-driver stays at 0.956 UI in the selector bench there, and the lane's eye at the slicer input is 125.0 mV and 0.651 UI, the smallest of the four crossings but twice the row. The driver's high level at the RX end falls to 234 mV in the TX bench at ss_passives_low, because the 50 ohm termination falls to 42.5 ohm. The clock receiver's duty error at the far spine tap reaches -12.6 ps at ss_passives_low and 3.49 ps at ff_passives_high. The duty loop takes it out at the slicer pins, where the error is 0.84 and 0.13 ps. The lane at ff_passives_high gave the tallest eye of the four, 210.8 mV, and a width of 0.690 UI.

A singular matrix during an operating point, which gmin stepping then got past, was logged by the DAC bench at ss_cold and ss_passives_low. Each of those runs reached its end with all its figures and a monotonic DAC.

## Results by crossing

Each table lists every figure that a row or a function check judges, and the figures that the block table above compares. The rows are judged at every crossing whatever corners they bind.

### ss_cold

Schematics, and the model with parameters extracted at the crossing in the same run. Run folders `build/crossings/ss_cold/BENCH` of commit d9c616f, and for `model` and `clock_receiver` those of the commit after it (`build/crossings_lane/ff_hot/lane` for the lane at ff_hot).

| Bench | Figure | Value | Limit | Result |
|---|---|---|---|---|
| lane | eye_height_mv | 165.8 | at least 60 | pass |
| lane | eye_width_ui | 0.7282 | at least 0.5 | pass |
| lane | energy_pj_per_bit | 0.2156 | at most 1.4 | pass |
| lane | bit_errors | 0 | at most 0 | pass |
| lane | bits_compared | 1024 | at least 1000 | pass |
| lane | model_height_error_pct | 8.87 | at most 20 | pass |
| lane | model_width_error_pct | 12.64 | at most 20 | pass |
| lane | ck_high_error_at_start_ps | 0.91 | at most 3 | pass |
| model | latency_word_clocks | 4.353 | at most 5 | pass |
| model | wake_word_clocks | 23 | at most 64 | pass |
| model | wake_codes_changed | 0 | at most 0 | pass |
| model | margin_ui_1e12 | 0.7126 | at least 0.3 (goal) | pass |
| model | ramp_failures | 0 | at most 0 | pass |
| model | offset_case_failed | 0 | at most 0 | pass |
| model | offset_case_code_error | 1 | at most 1 | pass |
| model | search_draws_wrong | 0 | at most 0 | pass |
| model | search_draws | 16 | at least 16 | pass |
| model | reference_bias_codes | 0.031 | at least -0.5 and at most 0.5 | pass |
| model | failures | 0 |  |  |
| model | fixed_code_errors | 0 |  |  |
| model | model_eye_height_mv | 162.4 |  |  |
| model | model_eye_width_ui | 0.842 |  |  |
| offset | worst_mv | 2.984 | at most 8 | pass |
| offset | samples | 8 | at least 40 | fail |
| offset | trim_failures | 0 | at most 0 | pass |
| offset | offset_sigma_mv | 20.59 |  |  |
| strongarm_slicer | slicer_errors | 0 | at most 0 | pass |
| strongarm_slicer | slicer_clk_to_q_2mv_ps | 49.65 |  |  |
| strongarm_slicer | slicer_clk_to_q_20mv_ps | 41.47 |  |  |
| strongarm_slicer | kickback_mv | 0.2659 |  |  |
| strongarm_slicer | slicer_power_uw | 31.8 |  |  |
| reference_dac | | | | ran past: Warning: singular matrix:  check nodes n.xdac.nswitchp0#t and vsup#branch |
| reference_dac | dac_monotonic | 1 | at least 1 | pass |
| reference_dac | dac_step_min_mv | 3.301 |  |  |
| reference_dac | dac_step_max_mv | 3.326 |  |  |
| reference_dac | dac_top_mv | 422.3 |  |  |
| reference_dac | dac_settle_ns | 19.54 |  |  |
| clock_divider | divider_max_ok | 1 | at least 1 | pass |
| clock_divider | out_period_ps | 250 |  |  |
| clock_divider | out_outb_skew_ps | 1.541 |  |  |
| clock_divider | slip_short_shift_ps | 125 |  |  |
| clock_divider | slip_long_shift_ps | 125 |  |  |
| clock_gate | runt_pulses | 0 | at most 0 | pass |
| clock_gate | full_pulses | 48 |  |  |
| clock_gate | min_pulse_ps | 61 |  |  |
| clock_gate | disabled_out_max_v | 0.0008 |  |  |
| clock_receiver | pad_swing_mv | 176.3 |  |  |
| clock_receiver | clock_duty_error_ps | 0.264 |  |  |
| clock_receiver | clock_out_duty_error_ps | 0.82 |  |  |
| clock_receiver | clock_receiver_settle_ns | 2.551 |  |  |
| clock_receiver | small_swing_duty_error_ps | -2.077 |  |  |
| phase_splitter | splitter_skew_ps | 0.6476 |  |  |
| phase_splitter | splitter_duty_change_ps | -2.109 |  |  |
| phase_splitter | splitter_delay_ps | 19.05 |  |  |
| tx_driver | tx_high_mv | 262.7 |  |  |
| tx_driver | tx_low_mv | 2.227 |  |  |
| tx_driver | pad_pwd_ps | 4.202 |  |  |
| tx_driver | edge_match_ps | -2.051 |  |  |
| tx_selector_peaking | bias_gate_v | 0.5131 |  |  |
| tx_selector_peaking | peaking_branch_ma | 0.437 |  |  |
| tx_selector_peaking | bias_time_constant_ns | 0.4231 |  |  |
| tx_selector_tran | selector_bit_errors | 0 | at most 0 | pass |
| tx_selector_tran | selector_eye_width_ui | 0.9821 |  |  |
| tx_selector_tran | selector_swing_mv | 474 |  |  |
| tx_selector_tran | clock_pair_crossing_share | 0.4257 |  |  |
| tx_selector_tran | bias_settle_ns | 1.75 |  |  |
| tx_clocking | clock_duty_error_ps | 0.6625 |  |  |
| tx_clocking | ck_skew_ps | 1.124 |  |  |
| tx_clocking | spine_delay_ps | 13.25 |  |  |
| rx_deserialiser | deserialiser_errors | 0 | at most 0 | pass |
| rx_deserialiser | bytes_checked | 18 |  |  |
| rx_deserialiser | slip_shift_bits | 2 |  |  |
| rx_deserialiser | valid_window_ps | 376.2 |  |  |
| package_channel | s21_db_8g | -4.474 |  |  |
| package_channel | fext_db_8g | -25.91 |  |  |
| package_channel | next_db_8g | -21.28 |  |  |
| tx_serialiser | serialiser_errors | 0 | at most 0 | pass |
| tx_serialiser | d_window_violations | 0 |  |  |
| deskew | range_ps | 201.1 | at least 62.5 | pass |
| deskew | max_step_ps | 2.305 | at most 4 | pass |
| deskew | deskew_duty_shift_ps | 2.279 |  |  |
| deskew | deskew_min_swing_mv | 683.1 |  |  |
| duty | ck_high_error_ps | 0.338 | at most 3 | pass |
| duty | ck_high_min_ps | 62.16 |  |  |
| duty | ck_high_max_ps | 62.23 |  |  |
| duty | settle_ns | 7 |  |  |
| tx | selector_eye_width_ui | 0.8987 | at least 0.8 | pass |
| tx | pwd_ps | 0.297 | at most 4 | pass |
| tx | source_ohm | 23.04 |  |  |
| tx | tx_high_mv | 259.4 |  |  |
| tx | tx_low_mv | 3.4 |  |  |

### ff_hot

Schematics, and the model with parameters extracted at the crossing in the same run. Run folders `build/crossings/ff_hot/BENCH` of commit d9c616f, and for `model` and `clock_receiver` those of the commit after it (`build/crossings_lane/ff_hot/lane` for the lane at ff_hot).

| Bench | Figure | Value | Limit | Result |
|---|---|---|---|---|
| lane | eye_height_mv | 169 | at least 60 | pass |
| lane | eye_width_ui | 0.739 | at least 0.5 | pass |
| lane | energy_pj_per_bit | 0.275 | at most 1.4 | pass |
| lane | bit_errors | 0 | at most 0 | pass |
| lane | bits_compared | 1024 | at least 1000 | pass |
| lane | model_height_error_pct | 4.93 | at most 20 | pass |
| lane | model_width_error_pct | 10.06 | at most 20 | pass |
| lane | ck_high_error_at_start_ps | 0.62 | at most 3 | pass |
| model | latency_word_clocks | 4.327 | at most 5 | pass |
| model | wake_word_clocks | 23 | at most 64 | pass |
| model | wake_codes_changed | 0 | at most 0 | pass |
| model | margin_ui_1e12 | 0.7328 | at least 0.3 (goal) | pass |
| model | ramp_failures | none | at most 0 | not at this process |
| model | offset_case_failed | 0 | at most 0 | pass |
| model | offset_case_code_error | 0 | at most 1 | pass |
| model | search_draws_wrong | 0 | at most 0 | pass |
| model | search_draws | 16 | at least 16 | pass |
| model | reference_bias_codes | 0.041 | at least -0.5 and at most 0.5 | pass |
| model | failures | 0 |  |  |
| model | fixed_code_errors | 0 |  |  |
| model | model_eye_height_mv | 175.9 |  |  |
| model | model_eye_width_ui | 0.8609 |  |  |
| offset | worst_mv | 3.982 | at most 8 | pass |
| offset | samples | 8 | at least 40 | fail |
| offset | trim_failures | 0 | at most 0 | pass |
| offset | offset_sigma_mv | 18.97 |  |  |
| strongarm_slicer | slicer_errors | 0 | at most 0 | pass |
| strongarm_slicer | slicer_clk_to_q_2mv_ps | 44.62 |  |  |
| strongarm_slicer | slicer_clk_to_q_20mv_ps | 36.33 |  |  |
| strongarm_slicer | kickback_mv | 0.5553 |  |  |
| strongarm_slicer | slicer_power_uw | 43.62 |  |  |
| reference_dac | dac_monotonic | 1 | at least 1 | pass |
| reference_dac | dac_step_min_mv | 3.266 |  |  |
| reference_dac | dac_step_max_mv | 3.327 |  |  |
| reference_dac | dac_top_mv | 422.2 |  |  |
| reference_dac | dac_settle_ns | 10.69 |  |  |
| clock_divider | divider_max_ok | 1 | at least 1 | pass |
| clock_divider | out_period_ps | 250 |  |  |
| clock_divider | out_outb_skew_ps | 1.131 |  |  |
| clock_divider | slip_short_shift_ps | 125 |  |  |
| clock_divider | slip_long_shift_ps | 125 |  |  |
| clock_gate | runt_pulses | 0 | at most 0 | pass |
| clock_gate | full_pulses | 48 |  |  |
| clock_gate | min_pulse_ps | 61.5 |  |  |
| clock_gate | disabled_out_max_v | 0.0011 |  |  |
| clock_receiver | pad_swing_mv | 174.3 |  |  |
| clock_receiver | clock_duty_error_ps | -0.772 |  |  |
| clock_receiver | clock_out_duty_error_ps | -0.434 |  |  |
| clock_receiver | clock_receiver_settle_ns | 1.66 |  |  |
| clock_receiver | small_swing_duty_error_ps | -1.698 |  |  |
| phase_splitter | splitter_skew_ps | 1.496 |  |  |
| phase_splitter | splitter_duty_change_ps | -1.556 |  |  |
| phase_splitter | splitter_delay_ps | 14.81 |  |  |
| tx_driver | tx_high_mv | 276.3 |  |  |
| tx_driver | tx_low_mv | 3.345 |  |  |
| tx_driver | pad_pwd_ps | 2.524 |  |  |
| tx_driver | edge_match_ps | -1.194 |  |  |
| tx_selector_peaking | bias_gate_v | 0.5131 |  |  |
| tx_selector_peaking | peaking_branch_ma | 0.5632 |  |  |
| tx_selector_peaking | bias_time_constant_ns | 0.2534 |  |  |
| tx_selector_tran | selector_bit_errors | 0 | at most 0 | pass |
| tx_selector_tran | selector_eye_width_ui | 0.9976 |  |  |
| tx_selector_tran | selector_swing_mv | 428.6 |  |  |
| tx_selector_tran | clock_pair_crossing_share | 0.4601 |  |  |
| tx_selector_tran | bias_settle_ns | 1.125 |  |  |
| tx_clocking | clock_duty_error_ps | 1.776 |  |  |
| tx_clocking | ck_skew_ps | 1.352 |  |  |
| tx_clocking | spine_delay_ps | 7.699 |  |  |
| rx_deserialiser | deserialiser_errors | 0 | at most 0 | pass |
| rx_deserialiser | bytes_checked | 18 |  |  |
| rx_deserialiser | slip_shift_bits | 2 |  |  |
| rx_deserialiser | valid_window_ps | 373 |  |  |
| package_channel | s21_db_8g | -4.295 |  |  |
| package_channel | fext_db_8g | -26.1 |  |  |
| package_channel | next_db_8g | -21.14 |  |  |
| tx_serialiser | serialiser_errors | 0 | at most 0 | pass |
| tx_serialiser | d_window_violations | 0 |  |  |
| deskew | range_ps | 98.1 | at least 62.5 | pass |
| deskew | max_step_ps | 1.305 | at most 4 | pass |
| deskew | deskew_duty_shift_ps | 1.501 |  |  |
| deskew | deskew_min_swing_mv | 684 |  |  |
| duty | ck_high_error_ps | 0.558 | at most 3 | pass |
| duty | ck_high_min_ps | 61.94 |  |  |
| duty | ck_high_max_ps | 62.04 |  |  |
| duty | settle_ns | 3.85 |  |  |
| tx | selector_eye_width_ui | 0.8645 | at least 0.8 | pass |
| tx | pwd_ps | 0.407 | at most 4 | pass |
| tx | source_ohm | 19.54 |  |  |
| tx | tx_high_mv | 268.1 |  |  |
| tx | tx_low_mv | 6.6 |  |  |

### ff_passives_high

Schematics, and the model with parameters extracted at the crossing in the same run. Run folders `build/crossings/ff_passives_high/BENCH` of commit d9c616f, and for `model` and `clock_receiver` those of the commit after it (`build/crossings_lane/ff_hot/lane` for the lane at ff_hot).

| Bench | Figure | Value | Limit | Result |
|---|---|---|---|---|
| lane | eye_height_mv | 210.8 | at least 60 | pass |
| lane | eye_width_ui | 0.6904 | at least 0.5 | pass |
| lane | energy_pj_per_bit | 0.308 | at most 1.4 | pass |
| lane | bit_errors | 0 | at most 0 | pass |
| lane | bits_compared | 1024 | at least 1000 | pass |
| lane | model_height_error_pct | 5.14 | at most 20 | pass |
| lane | model_width_error_pct | 13.32 | at most 20 | pass |
| lane | ck_high_error_at_start_ps | 0.72 | at most 3 | pass |
| model | latency_word_clocks | 4.313 | at most 5 | pass |
| model | wake_word_clocks | 24 | at most 64 | pass |
| model | wake_codes_changed | 0 | at most 0 | pass |
| model | margin_ui_1e12 | 0.7043 | at least 0.3 (goal) | pass |
| model | ramp_failures | none | at most 0 | not at this process |
| model | offset_case_failed | 0 | at most 0 | pass |
| model | offset_case_code_error | 1 | at most 1 | pass |
| model | search_draws_wrong | 0 | at most 0 | pass |
| model | search_draws | 16 | at least 16 | pass |
| model | reference_bias_codes | 0.108 | at least -0.5 and at most 0.5 | pass |
| model | failures | 0 |  |  |
| model | fixed_code_errors | 0 |  |  |
| model | model_eye_height_mv | 212.6 |  |  |
| model | model_eye_width_ui | 0.8247 |  |  |
| offset | worst_mv | 4.662 | at most 8 | pass |
| offset | samples | 8 | at least 40 | fail |
| offset | trim_failures | 0 | at most 0 | pass |
| offset | offset_sigma_mv | 20.05 |  |  |
| strongarm_slicer | slicer_errors | 0 | at most 0 | pass |
| strongarm_slicer | slicer_clk_to_q_2mv_ps | 31.98 |  |  |
| strongarm_slicer | slicer_clk_to_q_20mv_ps | 26.4 |  |  |
| strongarm_slicer | kickback_mv | 0.4591 |  |  |
| strongarm_slicer | slicer_power_uw | 47.21 |  |  |
| reference_dac | dac_monotonic | 1 | at least 1 | pass |
| reference_dac | dac_step_min_mv | 3.674 |  |  |
| reference_dac | dac_step_max_mv | 3.725 |  |  |
| reference_dac | dac_top_mv | 466.8 |  |  |
| reference_dac | dac_settle_ns | 19.53 |  |  |
| clock_divider | divider_max_ok | 1 | at least 1 | pass |
| clock_divider | out_period_ps | 250 |  |  |
| clock_divider | out_outb_skew_ps | 1.101 |  |  |
| clock_divider | slip_short_shift_ps | 125 |  |  |
| clock_divider | slip_long_shift_ps | 125 |  |  |
| clock_gate | runt_pulses | 0 | at most 0 | pass |
| clock_gate | full_pulses | 48 |  |  |
| clock_gate | min_pulse_ps | 61.5 |  |  |
| clock_gate | disabled_out_max_v | 0.001 |  |  |
| clock_receiver | pad_swing_mv | 176.2 |  |  |
| clock_receiver | clock_duty_error_ps | 3.49 |  |  |
| clock_receiver | clock_out_duty_error_ps | 3.5 |  |  |
| clock_receiver | clock_receiver_settle_ns | 2.28 |  |  |
| clock_receiver | small_swing_duty_error_ps | 3.149 |  |  |
| phase_splitter | splitter_skew_ps | 0.7087 |  |  |
| phase_splitter | splitter_duty_change_ps | -0.7008 |  |  |
| phase_splitter | splitter_delay_ps | 12.24 |  |  |
| tx_driver | tx_high_mv | 345.5 |  |  |
| tx_driver | tx_low_mv | 3.18 |  |  |
| tx_driver | pad_pwd_ps | 9.556 |  |  |
| tx_driver | edge_match_ps | -4.746 |  |  |
| tx_selector_peaking | bias_gate_v | 0.5671 |  |  |
| tx_selector_peaking | peaking_branch_ma | 0.4943 |  |  |
| tx_selector_peaking | bias_time_constant_ns | 0.4487 |  |  |
| tx_selector_tran | selector_bit_errors | 0 | at most 0 | pass |
| tx_selector_tran | selector_eye_width_ui | 0.9936 |  |  |
| tx_selector_tran | selector_swing_mv | 567.1 |  |  |
| tx_selector_tran | clock_pair_crossing_share | 0.3167 |  |  |
| tx_selector_tran | bias_settle_ns | 1.875 |  |  |
| tx_clocking | clock_duty_error_ps | 0.6818 |  |  |
| tx_clocking | ck_skew_ps | 0.8473 |  |  |
| tx_clocking | spine_delay_ps | 12.59 |  |  |
| rx_deserialiser | deserialiser_errors | 0 | at most 0 | pass |
| rx_deserialiser | bytes_checked | 18 |  |  |
| rx_deserialiser | slip_shift_bits | 2 |  |  |
| rx_deserialiser | valid_window_ps | 374.8 |  |  |
| package_channel | s21_db_8g | -4.474 |  |  |
| package_channel | fext_db_8g | -25.91 |  |  |
| package_channel | next_db_8g | -21.28 |  |  |
| tx_serialiser | serialiser_errors | 0 | at most 0 | pass |
| tx_serialiser | d_window_violations | 0 |  |  |
| deskew | range_ps | 112.2 | at least 62.5 | pass |
| deskew | max_step_ps | 1.198 | at most 4 | pass |
| deskew | deskew_duty_shift_ps | 0.7291 |  |  |
| deskew | deskew_min_swing_mv | 759.4 |  |  |
| duty | ck_high_error_ps | 0.13 | at most 3 | pass |
| duty | ck_high_min_ps | 62.37 |  |  |
| duty | ck_high_max_ps | 62.47 |  |  |
| duty | settle_ns | 6.54 |  |  |
| tx | selector_eye_width_ui | 0.826 | at least 0.8 | pass |
| tx | pwd_ps | 0.64 | at most 4 | pass |
| tx | source_ohm | 15.92 |  |  |
| tx | tx_high_mv | 338.4 |  |  |
| tx | tx_low_mv | 4.5 |  |  |

### ss_passives_low

Schematics, and the model with parameters extracted at the crossing in the same run. Run folders `build/crossings/ss_passives_low/BENCH` of commit d9c616f, and for `model` and `clock_receiver` those of the commit after it (`build/crossings_lane/ff_hot/lane` for the lane at ff_hot).

| Bench | Figure | Value | Limit | Result |
|---|---|---|---|---|
| lane | eye_height_mv | 125 | at least 60 | pass |
| lane | eye_width_ui | 0.6512 | at least 0.5 | pass |
| lane | energy_pj_per_bit | 0.2604 | at most 1.4 | pass |
| lane | bit_errors | 0 | at most 0 | pass |
| lane | bits_compared | 1024 | at least 1000 | pass |
| lane | model_height_error_pct | 4.89 | at most 20 | pass |
| lane | model_width_error_pct | 18.13 | at most 20 | pass |
| lane | ck_high_error_at_start_ps | 1.08 | at most 3 | pass |
| model | latency_word_clocks | 4.363 | at most 5 | pass |
| model | wake_word_clocks | 23 | at most 64 | pass |
| model | wake_codes_changed | 0 | at most 0 | pass |
| model | margin_ui_1e12 | 0.6731 | at least 0.3 (goal) | pass |
| model | ramp_failures | 1 | at most 0 | fail |
| model | offset_case_failed | 0 | at most 0 | pass |
| model | offset_case_code_error | 0 | at most 1 | pass |
| model | search_draws_wrong | 0 | at most 0 | pass |
| model | search_draws | 16 | at least 16 | pass |
| model | reference_bias_codes | 0.009 | at least -0.5 and at most 0.5 | pass |
| model | failures | 0 |  |  |
| model | fixed_code_errors | 0 |  |  |
| model | model_eye_height_mv | 140.7 |  |  |
| model | model_eye_width_ui | 0.8135 |  |  |
| offset | worst_mv | 1.716 | at most 8 | pass |
| offset | samples | 8 | at least 40 | fail |
| offset | trim_failures | 0 | at most 0 | pass |
| offset | offset_sigma_mv | 19.83 |  |  |
| strongarm_slicer | slicer_errors | 0 | at most 0 | pass |
| strongarm_slicer | slicer_clk_to_q_2mv_ps | 62.95 |  |  |
| strongarm_slicer | slicer_clk_to_q_20mv_ps | 51.51 |  |  |
| strongarm_slicer | kickback_mv | 0.3795 |  |  |
| strongarm_slicer | slicer_power_uw | 35.82 |  |  |
| reference_dac | | | | ran past: Warning: singular matrix:  check node n.xslicer.nlatpi#di |
| reference_dac | dac_monotonic | 1 | at least 1 | pass |
| reference_dac | dac_step_min_mv | 3.143 |  |  |
| reference_dac | dac_step_max_mv | 3.332 |  |  |
| reference_dac | dac_top_mv | 422.1 |  |  |
| reference_dac | dac_settle_ns | 10.7 |  |  |
| clock_divider | divider_max_ok | 1 | at least 1 | pass |
| clock_divider | out_period_ps | 250 |  |  |
| clock_divider | out_outb_skew_ps | 0.8415 |  |  |
| clock_divider | slip_short_shift_ps | 125 |  |  |
| clock_divider | slip_long_shift_ps | 125 |  |  |
| clock_gate | runt_pulses | 0 | at most 0 | pass |
| clock_gate | full_pulses | 48 |  |  |
| clock_gate | min_pulse_ps | 60.5 |  |  |
| clock_gate | disabled_out_max_v | 0.0009 |  |  |
| clock_receiver | pad_swing_mv | 174.3 |  |  |
| clock_receiver | clock_duty_error_ps | -12.58 |  |  |
| clock_receiver | clock_out_duty_error_ps | -11.91 |  |  |
| clock_receiver | clock_receiver_settle_ns | 1.928 |  |  |
| clock_receiver | small_swing_duty_error_ps | -16.3 |  |  |
| phase_splitter | splitter_skew_ps | 1.675 |  |  |
| phase_splitter | splitter_duty_change_ps | -3.474 |  |  |
| phase_splitter | splitter_delay_ps | 21.31 |  |  |
| tx_driver | tx_high_mv | 237 |  |  |
| tx_driver | tx_low_mv | 2.476 |  |  |
| tx_driver | pad_pwd_ps | 4.423 |  |  |
| tx_driver | edge_match_ps | -2.094 |  |  |
| tx_selector_peaking | bias_gate_v | 0.5131 |  |  |
| tx_selector_peaking | peaking_branch_ma | 0.5193 |  |  |
| tx_selector_peaking | bias_time_constant_ns | 0.2386 |  |  |
| tx_selector_tran | selector_bit_errors | 0 | at most 0 | pass |
| tx_selector_tran | selector_eye_width_ui | 0.9555 |  |  |
| tx_selector_tran | selector_swing_mv | 374.6 |  |  |
| tx_selector_tran | clock_pair_crossing_share | 0.5678 |  |  |
| tx_selector_tran | bias_settle_ns | 1 |  |  |
| tx_clocking | clock_duty_error_ps | 1.238 |  |  |
| tx_clocking | ck_skew_ps | 1.402 |  |  |
| tx_clocking | spine_delay_ps | 7.812 |  |  |
| rx_deserialiser | deserialiser_errors | 0 | at most 0 | pass |
| rx_deserialiser | bytes_checked | 18 |  |  |
| rx_deserialiser | slip_shift_bits | 2 |  |  |
| rx_deserialiser | valid_window_ps | 372 |  |  |
| package_channel | s21_db_8g | -4.295 |  |  |
| package_channel | fext_db_8g | -26.1 |  |  |
| package_channel | next_db_8g | -21.14 |  |  |
| tx_serialiser | serialiser_errors | 0 | at most 0 | pass |
| tx_serialiser | d_window_violations | 0 |  |  |
| deskew | range_ps | 158.7 | at least 62.5 | pass |
| deskew | max_step_ps | 2.284 | at most 4 | pass |
| deskew | deskew_duty_shift_ps | 3.51 |  |  |
| deskew | deskew_min_swing_mv | 674.2 |  |  |
| duty | ck_high_error_ps | 0.836 | at most 3 | pass |
| duty | ck_high_min_ps | 61.66 |  |  |
| duty | ck_high_max_ps | 61.81 |  |  |
| duty | settle_ns | 4.41 |  |  |
| tx | selector_eye_width_ui | 0.8917 | at least 0.8 | pass |
| tx | pwd_ps | 1.351 | at most 4 | pass |
| tx | source_ohm | 27.21 |  |  |
| tx | tx_high_mv | 234 |  |  |
| tx | tx_low_mv | 6.6 |  |  |
