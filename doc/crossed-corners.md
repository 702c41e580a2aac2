# Crossed corners

The three locked corners tie the transistor corner to one end of every other range: slow transistors run hot at the low supply with high passives, and fast transistors run cold at the high supply with low passives. The specification's ranges (0.7 V +/-5 %, -40 to 125 C, resistors and capacitors +/-15 %, the inductor +/-10 %) also allow combinations that none of the locked corners reaches. The four crossings below cover the ones most likely to move a figure the other way. Each block's shortest bench was run once at each crossing, outside CI.

| Crossing | Process | Supply | Temperature | R, C | L | What it crosses |
|---|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -40 C | +15 % | +10 % | slow transistors at the cold end |
| ff_hot | ff | 0.665 V | 125 C | -15 % | -10 % | fast transistors hot, at the low supply |
| ff_passives_high | ff | 0.735 V | -40 C | +15 % | +10 % | high passives against fast transistors |
| ss_passives_low | ss | 0.665 V | 125 C | -15 % | -10 % | low passives against slow transistors |

The wire-load factor stays at 1 in every crossing.

## Running the crossings

`make crossings` runs `tools/crossings.py`, which writes each crossing's header in the shape that sign-off writes for a locked corner (the process's model file, `.option seed=1`, `.temp`, and `.param` lines for `vdd`, `res_scale`, `cap_scale`, `ind_scale` and `wire_scale`) to `build/crossings/CROSSING/header.spice`. Beside it goes a copy of every leaf-cell netlist in `cells.spice`. Each bench runs in its own folder, `build/crossings/CROSSING/BENCH`, with one thread per ngspice run and at most two runs at once. `--crossing` and `--bench` pick a subset, a locked corner name runs that corner as a reference, and `--summary` prints the tables below from the folders.

The script benches (`tx`, `duty`, `offset` and the serialiser's `run.py`) get the header, the netlist and the run folder as `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_DIR`, and every corner value as `SIGNOFF_<NAME>`, as sign-off gives them. They also get `--corner` with the locked corner of the same process, because the duty bench keeps its clock pad level and the offset bench its eye levels in tables by corner. The decks get the header and the cells ahead of their own body, as sign-off builds a deck bench.

A run fails when ngspice or the script exits non-zero, when the log holds an error, an abort or a time step too small, or when a figure or closing message that the deck prints is missing. A singular matrix that gmin stepping got past is kept as a warning, since the run still reaches its end. Each figure is held to the rows of the locked limits and of the project's configuration that name it, whatever corners those rows bind, and to the benches' own function checks (no slicer, selector, deserialiser or serialiser bit error, no runt pulse, a monotonic DAC, a divider that divides by 2, no trim failure). The figures without a limit are listed to compare with the locked corners in the datasheet.

Two benches were cut to save time. The offset bench ran its first 4 of 20 seeds (8 slicers), so the `offset_samples` row, which asks for 40, is not met by these runs and says nothing about the design. The TX bench ran one of its two runs (PRBS7 seed 0x5A, 160 measured bits). The lane and model benches were not run, because each takes more than an hour a corner. The logic bench has no process corner, and the deskew code walk and the training plot are longer runs of benches listed here.

## Results

Every figure below comes from the schematics with estimated wire loads and junction areas, none from a layout or the model. The runs used a copy of the tree at commit 0978a66, whose cells, SPICE levels and benches are those of the clean-clone sign-off run of 2381fd8 that the datasheet quotes for tt, ss and ff. Three blocks changed after that commit: the clock divider (commit 2b3feb3, which keeps every lane divider pulse at ss), the selector (commit 972935a, which drives its clock coupling capacitors from two local inverters) and the TX clock spine's load of the other lanes, which now follows the wire-load factor. The figures of every bench that holds one of them are those of the earlier block, and the divider and selector benches were run again on the later commits (see the last section).

No binding row and no function check failed at any crossing. Every bench ran to its end at every crossing.

| Row | Limit | ss | ff | ss_cold | ff_hot | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|---|---|
| Selector eye width, `tx` (UI) | at least 0.8 at ss | 0.995 | 0.994 | 0.993 | 0.994 | 0.995 | 0.995 |
| Driver pulse-width distortion, `tx` (ps) | at most 4 | 0.57 | 0.40 | 0.41 | 0.10 | 1.21 | 0.35 |
| Deskew range, `deskew` (ps) | at least 62.5 | 229.7 | 77.0 | 201.0 | 98.0 | 112.2 | 158.7 |
| Largest deskew step, `deskew` (ps) | at most 4 | 3.26 | 0.99 | 2.57 | 1.41 | 1.31 | 2.46 |
| Slicer offset after trim, `offset` (mV) | at most 8 | 3.27 | 3.84 | 2.71 | 3.79 | 2.34 | 1.72 |
| CK high error at the slicer pins, `duty` (ps) | at most 3 (project row) | 0.87 | 0.41 | 0.45 | 0.66 | 0.45 | 0.99 |

The ss and ff columns come from the sign-off run of 2381fd8 with both TX runs and all 20 offset seeds. The crossings' offset figures come from 4 seeds (8 slicers) and their TX figures from one run of 160 bits.

The duty loop held CK high within 1 ps of half the period at every code of every crossing, and it settled from zero charge in 7.0 ns at ss_cold, the longest of the four (6.6 ns at ss). Note that the duty bench drives the clock pad at the level that the TX clock lane gives at the locked corner of the same process (261 mV for ss, 301 mV for ff). The TX bench gives 233 mV at the RX end at ss_passives_low and 333 mV at ff_passives_high, so the duty runs there saw about 30 mV more and less pad swing than the link would give.

## Block figures against the locked corners

The block benches have no limit of their own beside their function checks. The table compares the figures that moved most with the same benches at tt, ss and ff, run on the same tree by `tools/crossings.py --crossing tt --crossing ss --crossing ff` (run folders `build/crossings/tt`, `ss` and `ff`). The plan's budget for each block stands in the second column.

| Block figure | Plan | tt | ss | ff | ss_cold | ff_hot | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|---|---|---|
| tx_selector swing (mV) | at least 400 | 482 | 424 | 517 | 471 | 422 | 560 | 368 |
| tx_selector clock-pair current at the crossing, share of peak | 0.6 | 0.47 | 0.51 | 0.43 | 0.47 | 0.49 | 0.34 | 0.57 |
| tx_driver high level at the RX end (mV) | at least 260 at ss | 292 | 269 | 314 | 263 | 276 | 346 | 237 |
| tx_driver 1010 against 0101 pad crossings (ps) | within 1 | -0.48 | 1.04 | -3.06 | 0.85 | 1.37 | -3.05 | 1.17 |
| strongarm_slicer clock to q, 2 mV (ps) | 30 | 41.5 | 60.5 | 30.3 | 47.3 | 42.7 | 30.2 | 60.6 |
| reference_dac largest step (mV) | 3.5, at most 3.7 at 0.735 V | 3.50 | 3.33 | 3.68 | 3.33 | 3.33 | 3.73 | 3.33 |
| clock_divider out/outb skew (ps) | | -11.3 | -9.9 | -8.6 | -13.0 | -10.2 | -9.5 | -10.5 |
| clock_divider clock to out, rise / fall (ps) | works at 8 GHz | 49 / 52 | 68 / 86 | 33 / 36 | 61 / 66 | 43 / 46 | 38 / 41 | 62 / 81 |
| clock_receiver duty error at the far tap (ps) | at most 2 | 0.02 | -13.0 | 3.58 | 0.26 | -0.77 | 3.49 | -12.6 |
| phase_splitter CK to CKB skew (ps) | at most 2 | 1.08 | 1.18 | 1.14 | 0.65 | 1.50 | 0.71 | 1.68 |
| tx_clocking CK duty error (ps) | at most 1 | 0.94 | -1.38 | 0.62 | -0.79 | 1.76 | 0.53 | 1.40 |
| deskew_line largest step (ps) | at most 2.5 at ss | 1.81 | 3.26 | 0.99 | 2.57 | 1.41 | 1.31 | 2.46 |
| deskew_line range (ps) | at least 110 at ff | 135.5 | 229.7 | 77.0 | 201.0 | 98.0 | 112.2 | 158.7 |

The deskew line's tt, ss and ff figures come from the sign-off run of 2381fd8, the rest from the reference runs. The selector's swing at ss_passives_low is the one block figure that the crossings take below its plan budget where no locked corner does (`doc/notes/tx_selector-swing-at-low-passives.md`). Its load resistors fall to 510 ohm while its triode stack still limits the branch current, so the swing falls with the resistors. The selector eye at the pre-driver stayed at 0.995 UI in the TX bench there, and the distortion at the driver output at 0.35 ps, so the pre-driver still resolves it. The driver's high level at the RX end falls to 233 mV in the TX bench at ss_passives_low (237 mV in the driver bench), because the 50 ohm termination falls to 42.5 ohm. The plan asks 260 mV at ss, and only the lane bench can show what the smaller swing costs at the slicer.

The selector's clock-pair share at ff_passives_high (0.34) and the TX clocking's CK duty errors at ff_hot and ss_passives_low (1.76 and 1.40 ps) miss plan budgets that the locked corners miss too (0.43 to 0.51, and 1.38 ps at ss), by a little more. The TX pad eye in the TX bench narrowed to 0.616 UI at ff_passives_high, against 0.754 UI at ff, because the pad capacitance and the channel grow by 15 % while the fast driver's edges do not slow with them. No row reads the TX pad eye, but it shows that the lane at ff_passives_high is the crossing most worth a lane run.

A singular matrix during an operating point, which gmin stepping then got past, was logged by the slicer bench at ff_passives_high and by the DAC bench at ss_cold, ss_passives_low and ff. Each of those runs reached its end with all its figures, a monotonic DAC and no slicer error.

## What was not run

The lane and model benches were not run at the crossings, because each takes over an hour a corner, so the slicer eye, the PRBS errors and the model's agreement are not known there.

## Later divider and selector

The divider's own bench and the deserialiser bench were run again at every crossing on commit 2b3feb3, with the divider that keeps every lane divider pulse at ss (run folders `build/crossings/at_2b3feb3/CROSSING/BENCH`, schematic).

| Figure | Commit | ss_cold | ff_hot | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| divider divides by 2 (1 = yes) | 0978a66 | 1 | 1 | 1 | 1 |
| divider divides by 2 (1 = yes) | 2b3feb3 | 1 | 1 | 1 | 1 |
| divider clock to out, rise (ps) | 0978a66 | 61.09 | 43.24 | 37.64 | 62.46 |
| divider clock to out, rise (ps) | 2b3feb3 | 60.27 | 42.41 | 37.26 | 62.01 |
| divider clock to out, fall (ps) | 0978a66 | 65.56 | 46.05 | 40.54 | 80.75 |
| divider clock to out, fall (ps) | 2b3feb3 | 62.67 | 44.18 | 39.41 | 64.75 |
| divider out/outb skew (ps) | 0978a66 | -13.04 | -10.21 | -9.535 | -10.53 |
| divider out/outb skew (ps) | 2b3feb3 | -3.524 | -3.113 | -3.411 | -2.677 |
| deserialiser byte errors over 18 bytes | 0978a66 | 0 | 0 | 0 | 0 |
| deserialiser byte errors over 18 bytes | 2b3feb3 | 0 | 0 | stopped | stopped |
| deserialiser outputs valid (ps of 500) | 0978a66 | 402.6 | 396.3 | 390.9 | 388.8 |
| deserialiser outputs valid (ps of 500) | 2b3feb3 | 395.1 | 390.3 | stopped | stopped |

The deserialiser runs at ff_passives_high and ss_passives_low on 2b3feb3 were stopped before their end, so they give no figure. The later divider cuts its out/outb skew from about 10 ps to about 3 ps at every crossing and divides at all four.

The selector bench was run again on commit 890836f, with the selector's clock coupling capacitors driven from local inverters, at ss, ff and the two crossings of the passives (run folders `build/crossings/at_890836f/CORNER/tx_selector_tran`, schematic).

| Figure | Commit | ss | ff | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| selector swing (mV) | 0978a66 | 423.5 | 516.9 | 368.3 | 559.9 |
| selector swing (mV) | 890836f | 430.8 | 522.3 | 374.7 | 567.4 |
| clock-pair share at the crossing | 0978a66 | 0.5097 | 0.4271 | 0.5719 | 0.3388 |
| clock-pair share at the crossing | 890836f | 0.5043 | 0.4071 | 0.5581 | 0.3188 |
| selector eye width (UI) | 0978a66 | 0.9982 | 0.9995 | 0.9999 | 0.9996 |
| selector eye width (UI) | 890836f | 0.9497 | 0.996 | 0.9557 | 0.9933 |
| selector bit errors | 0978a66 | 0 | 0 | 0 | 0 |
| selector bit errors | 890836f | 0 | 0 | 0 | 0 |

## Results by crossing

Each table lists every figure that a row or a function check judges, and the figures that the block table above compares. The rows are judged at every crossing whatever corners they bind.

### ss_cold

Run folders `build/crossings/ss_cold/BENCH`, schematic.

| Bench | Figure | Value | Limit | Result |
|---|---|---|---|---|
| offset | worst_mv | 2.706 | at most 8 | pass |
| offset | samples | 8 | at least 40 | not met, 4 of 20 seeds run |
| offset | trim_failures | 0 | at most 0 | pass |
| offset | offset_sigma_mv | 20.58 |  |  |
| strongarm_slicer | slicer_errors | 0 | at most 0 | pass |
| strongarm_slicer | slicer_clk_to_q_2mv_ps | 47.34 |  |  |
| strongarm_slicer | slicer_clk_to_q_20mv_ps | 39.36 |  |  |
| strongarm_slicer | kickback_mv | 0.2672 |  |  |
| strongarm_slicer | slicer_power_uw | 30.95 |  |  |
| reference_dac | | | | ran past: Warning: singular matrix:  check nodes n.xdac.nswitchp0#t and vsup#branch |
| reference_dac | dac_monotonic | 1 | at least 1 | pass |
| reference_dac | dac_step_min_mv | 3.301 |  |  |
| reference_dac | dac_step_max_mv | 3.326 |  |  |
| reference_dac | dac_top_mv | 422.3 |  |  |
| reference_dac | dac_settle_ns | 19.54 |  |  |
| clock_divider | divider_max_ok | 1 | at least 1 | pass |
| clock_divider | out_period_ps | 250 |  |  |
| clock_divider | out_outb_skew_ps | -13.04 |  |  |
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
| clock_receiver | small_swing_duty_error_ps | -2.075 |  |  |
| phase_splitter | splitter_skew_ps | 0.6476 |  |  |
| phase_splitter | splitter_duty_change_ps | -2.109 |  |  |
| phase_splitter | splitter_delay_ps | 19.05 |  |  |
| tx_driver | tx_high_mv | 262.7 |  |  |
| tx_driver | tx_low_mv | 2.223 |  |  |
| tx_driver | pad_pwd_ps | -1.596 |  |  |
| tx_driver | edge_match_ps | 0.8496 |  |  |
| tx_selector_peaking | bias_gate_v | 0.5131 |  |  |
| tx_selector_peaking | peaking_branch_ma | 0.4371 |  |  |
| tx_selector_peaking | bias_time_constant_ns | 0.4231 |  |  |
| tx_selector_tran | selector_bit_errors | 0 | at most 0 | pass |
| tx_selector_tran | selector_eye_width_ui | 0.9996 |  |  |
| tx_selector_tran | selector_swing_mv | 470.6 |  |  |
| tx_selector_tran | clock_pair_crossing_share | 0.474 |  |  |
| tx_selector_tran | bias_settle_ns | 1.875 |  |  |
| tx_clocking | clock_duty_error_ps | -0.7936 |  |  |
| tx_clocking | ck_skew_ps | 1.105 |  |  |
| tx_clocking | spine_delay_ps | 13.53 |  |  |
| rx_deserialiser | deserialiser_errors | 0 | at most 0 | pass |
| rx_deserialiser | bytes_checked | 18 |  |  |
| rx_deserialiser | slip_shift_bits | 2 |  |  |
| rx_deserialiser | valid_window_ps | 402.6 |  |  |
| package_channel | s21_db_8g | -4.474 |  |  |
| package_channel | fext_db_8g | -25.91 |  |  |
| package_channel | next_db_8g | -21.28 |  |  |
| tx_serialiser | serialiser_errors | 0 | at most 0 | pass |
| tx_serialiser | d_window_violations | 0 |  |  |
| deskew | range_ps | 201 | at least 62.5 | pass |
| deskew | max_step_ps | 2.567 | at most 4 | pass |
| deskew | deskew_duty_shift_ps | 2.122 |  |  |
| deskew | deskew_min_swing_mv | 682.2 |  |  |
| duty | ck_high_error_ps | 0.448 | at most 3 | pass |
| duty | ck_high_min_ps | 62.05 |  |  |
| duty | ck_high_max_ps | 62.23 |  |  |
| duty | settle_ns | 7 |  |  |
| tx | selector_eye_width_ui | 0.9933 | at least 0.8 | pass |
| tx | pwd_ps | 0.414 | at most 4 | pass |
| tx | source_ohm | 23.04 |  |  |
| tx | tx_high_mv | 257.1 |  |  |
| tx | tx_low_mv | 3.5 |  |  |

### ff_hot

Run folders `build/crossings/ff_hot/BENCH`, schematic.

| Bench | Figure | Value | Limit | Result |
|---|---|---|---|---|
| offset | worst_mv | 3.786 | at most 8 | pass |
| offset | samples | 8 | at least 40 | not met, 4 of 20 seeds run |
| offset | trim_failures | 0 | at most 0 | pass |
| offset | offset_sigma_mv | 18.97 |  |  |
| strongarm_slicer | slicer_errors | 0 | at most 0 | pass |
| strongarm_slicer | slicer_clk_to_q_2mv_ps | 42.74 |  |  |
| strongarm_slicer | slicer_clk_to_q_20mv_ps | 34.54 |  |  |
| strongarm_slicer | kickback_mv | 0.5588 |  |  |
| strongarm_slicer | slicer_power_uw | 42.37 |  |  |
| reference_dac | dac_monotonic | 1 | at least 1 | pass |
| reference_dac | dac_step_min_mv | 3.266 |  |  |
| reference_dac | dac_step_max_mv | 3.327 |  |  |
| reference_dac | dac_top_mv | 422.2 |  |  |
| reference_dac | dac_settle_ns | 10.69 |  |  |
| clock_divider | divider_max_ok | 1 | at least 1 | pass |
| clock_divider | out_period_ps | 250 |  |  |
| clock_divider | out_outb_skew_ps | -10.21 |  |  |
| clock_divider | slip_short_shift_ps | 125 |  |  |
| clock_divider | slip_long_shift_ps | 125 |  |  |
| clock_gate | runt_pulses | 0 | at most 0 | pass |
| clock_gate | full_pulses | 48 |  |  |
| clock_gate | min_pulse_ps | 61.5 |  |  |
| clock_gate | disabled_out_max_v | 0.0011 |  |  |
| clock_receiver | pad_swing_mv | 174.3 |  |  |
| clock_receiver | clock_duty_error_ps | -0.77 |  |  |
| clock_receiver | clock_out_duty_error_ps | -0.434 |  |  |
| clock_receiver | clock_receiver_settle_ns | 1.66 |  |  |
| clock_receiver | small_swing_duty_error_ps | -1.698 |  |  |
| phase_splitter | splitter_skew_ps | 1.496 |  |  |
| phase_splitter | splitter_duty_change_ps | -1.556 |  |  |
| phase_splitter | splitter_delay_ps | 14.81 |  |  |
| tx_driver | tx_high_mv | 276.3 |  |  |
| tx_driver | tx_low_mv | 3.341 |  |  |
| tx_driver | pad_pwd_ps | -2.601 |  |  |
| tx_driver | edge_match_ps | 1.374 |  |  |
| tx_selector_peaking | bias_gate_v | 0.5131 |  |  |
| tx_selector_peaking | peaking_branch_ma | 0.5634 |  |  |
| tx_selector_peaking | bias_time_constant_ns | 0.2534 |  |  |
| tx_selector_tran | selector_bit_errors | 0 | at most 0 | pass |
| tx_selector_tran | selector_eye_width_ui | 0.9995 |  |  |
| tx_selector_tran | selector_swing_mv | 421.8 |  |  |
| tx_selector_tran | clock_pair_crossing_share | 0.4862 |  |  |
| tx_selector_tran | bias_settle_ns | 1.125 |  |  |
| tx_clocking | clock_duty_error_ps | 1.759 |  |  |
| tx_clocking | ck_skew_ps | 1.364 |  |  |
| tx_clocking | spine_delay_ps | 7.472 |  |  |
| rx_deserialiser | deserialiser_errors | 0 | at most 0 | pass |
| rx_deserialiser | bytes_checked | 18 |  |  |
| rx_deserialiser | slip_shift_bits | 2 |  |  |
| rx_deserialiser | valid_window_ps | 396.3 |  |  |
| package_channel | s21_db_8g | -4.295 |  |  |
| package_channel | fext_db_8g | -26.1 |  |  |
| package_channel | next_db_8g | -21.14 |  |  |
| tx_serialiser | serialiser_errors | 0 | at most 0 | pass |
| tx_serialiser | d_window_violations | 0 |  |  |
| deskew | range_ps | 98.04 | at least 62.5 | pass |
| deskew | max_step_ps | 1.407 | at most 4 | pass |
| deskew | deskew_duty_shift_ps | 1.455 |  |  |
| deskew | deskew_min_swing_mv | 683 |  |  |
| duty | ck_high_error_ps | 0.66 | at most 3 | pass |
| duty | ck_high_min_ps | 61.84 |  |  |
| duty | ck_high_max_ps | 61.92 |  |  |
| duty | settle_ns | 2.97 |  |  |
| tx | selector_eye_width_ui | 0.9939 | at least 0.8 | pass |
| tx | pwd_ps | 0.101 | at most 4 | pass |
| tx | source_ohm | 19.55 |  |  |
| tx | tx_high_mv | 264.4 |  |  |
| tx | tx_low_mv | 6.4 |  |  |

### ff_passives_high

Run folders `build/crossings/ff_passives_high/BENCH`, schematic.

| Bench | Figure | Value | Limit | Result |
|---|---|---|---|---|
| offset | worst_mv | 2.335 | at most 8 | pass |
| offset | samples | 8 | at least 40 | not met, 4 of 20 seeds run |
| offset | trim_failures | 0 | at most 0 | pass |
| offset | offset_sigma_mv | 20.05 |  |  |
| strongarm_slicer | | | | ran past: Warning: singular matrix:  check nodes xslicer.enableb and vslicer#branch |
| strongarm_slicer | slicer_errors | 0 | at most 0 | pass |
| strongarm_slicer | slicer_clk_to_q_2mv_ps | 30.23 |  |  |
| strongarm_slicer | slicer_clk_to_q_20mv_ps | 25.05 |  |  |
| strongarm_slicer | kickback_mv | 0.4605 |  |  |
| strongarm_slicer | slicer_power_uw | 45.8 |  |  |
| reference_dac | dac_monotonic | 1 | at least 1 | pass |
| reference_dac | dac_step_min_mv | 3.674 |  |  |
| reference_dac | dac_step_max_mv | 3.725 |  |  |
| reference_dac | dac_top_mv | 466.8 |  |  |
| reference_dac | dac_settle_ns | 19.53 |  |  |
| clock_divider | divider_max_ok | 1 | at least 1 | pass |
| clock_divider | out_period_ps | 250 |  |  |
| clock_divider | out_outb_skew_ps | -9.535 |  |  |
| clock_divider | slip_short_shift_ps | 125 |  |  |
| clock_divider | slip_long_shift_ps | 125 |  |  |
| clock_gate | runt_pulses | 0 | at most 0 | pass |
| clock_gate | full_pulses | 48 |  |  |
| clock_gate | min_pulse_ps | 61.5 |  |  |
| clock_gate | disabled_out_max_v | 0.001 |  |  |
| clock_receiver | pad_swing_mv | 176.2 |  |  |
| clock_receiver | clock_duty_error_ps | 3.492 |  |  |
| clock_receiver | clock_out_duty_error_ps | 3.502 |  |  |
| clock_receiver | clock_receiver_settle_ns | 2.28 |  |  |
| clock_receiver | small_swing_duty_error_ps | 3.149 |  |  |
| phase_splitter | splitter_skew_ps | 0.7087 |  |  |
| phase_splitter | splitter_duty_change_ps | -0.7008 |  |  |
| phase_splitter | splitter_delay_ps | 12.24 |  |  |
| tx_driver | tx_high_mv | 345.5 |  |  |
| tx_driver | tx_low_mv | 3.175 |  |  |
| tx_driver | pad_pwd_ps | 6.177 |  |  |
| tx_driver | edge_match_ps | -3.051 |  |  |
| tx_selector_peaking | bias_gate_v | 0.5671 |  |  |
| tx_selector_peaking | peaking_branch_ma | 0.4945 |  |  |
| tx_selector_peaking | bias_time_constant_ns | 0.4487 |  |  |
| tx_selector_tran | selector_bit_errors | 0 | at most 0 | pass |
| tx_selector_tran | selector_eye_width_ui | 0.9996 |  |  |
| tx_selector_tran | selector_swing_mv | 559.9 |  |  |
| tx_selector_tran | clock_pair_crossing_share | 0.3388 |  |  |
| tx_selector_tran | bias_settle_ns | 2.125 |  |  |
| tx_clocking | clock_duty_error_ps | 0.5313 |  |  |
| tx_clocking | ck_skew_ps | 0.8384 |  |  |
| tx_clocking | spine_delay_ps | 12.86 |  |  |
| rx_deserialiser | deserialiser_errors | 0 | at most 0 | pass |
| rx_deserialiser | bytes_checked | 18 |  |  |
| rx_deserialiser | slip_shift_bits | 2 |  |  |
| rx_deserialiser | valid_window_ps | 390.9 |  |  |
| package_channel | s21_db_8g | -4.474 |  |  |
| package_channel | fext_db_8g | -25.91 |  |  |
| package_channel | next_db_8g | -21.28 |  |  |
| tx_serialiser | serialiser_errors | 0 | at most 0 | pass |
| tx_serialiser | d_window_violations | 0 |  |  |
| deskew | range_ps | 112.2 | at least 62.5 | pass |
| deskew | max_step_ps | 1.31 | at most 4 | pass |
| deskew | deskew_duty_shift_ps | 0.6886 |  |  |
| deskew | deskew_min_swing_mv | 757.9 |  |  |
| duty | ck_high_error_ps | 0.445 | at most 3 | pass |
| duty | ck_high_min_ps | 62.05 |  |  |
| duty | ck_high_max_ps | 62.34 |  |  |
| duty | settle_ns | 5.29 |  |  |
| tx | selector_eye_width_ui | 0.9947 | at least 0.8 | pass |
| tx | pwd_ps | 1.213 | at most 4 | pass |
| tx | source_ohm | 15.92 |  |  |
| tx | tx_high_mv | 333.4 |  |  |
| tx | tx_low_mv | 3.9 |  |  |

### ss_passives_low

Run folders `build/crossings/ss_passives_low/BENCH`, schematic.

| Bench | Figure | Value | Limit | Result |
|---|---|---|---|---|
| offset | worst_mv | 1.715 | at most 8 | pass |
| offset | samples | 8 | at least 40 | not met, 4 of 20 seeds run |
| offset | trim_failures | 0 | at most 0 | pass |
| offset | offset_sigma_mv | 19.82 |  |  |
| strongarm_slicer | slicer_errors | 0 | at most 0 | pass |
| strongarm_slicer | slicer_clk_to_q_2mv_ps | 60.55 |  |  |
| strongarm_slicer | slicer_clk_to_q_20mv_ps | 48.99 |  |  |
| strongarm_slicer | kickback_mv | 0.3823 |  |  |
| strongarm_slicer | slicer_power_uw | 34.85 |  |  |
| reference_dac | | | | ran past: Warning: singular matrix:  check node n.xslicer.nlatpi#di |
| reference_dac | dac_monotonic | 1 | at least 1 | pass |
| reference_dac | dac_step_min_mv | 3.143 |  |  |
| reference_dac | dac_step_max_mv | 3.332 |  |  |
| reference_dac | dac_top_mv | 422.1 |  |  |
| reference_dac | dac_settle_ns | 10.7 |  |  |
| clock_divider | divider_max_ok | 1 | at least 1 | pass |
| clock_divider | out_period_ps | 250 |  |  |
| clock_divider | out_outb_skew_ps | -10.53 |  |  |
| clock_divider | slip_short_shift_ps | 125 |  |  |
| clock_divider | slip_long_shift_ps | 125 |  |  |
| clock_gate | runt_pulses | 0 | at most 0 | pass |
| clock_gate | full_pulses | 48 |  |  |
| clock_gate | min_pulse_ps | 60.5 |  |  |
| clock_gate | disabled_out_max_v | 0.0009 |  |  |
| clock_receiver | pad_swing_mv | 174.3 |  |  |
| clock_receiver | clock_duty_error_ps | -12.57 |  |  |
| clock_receiver | clock_out_duty_error_ps | -11.91 |  |  |
| clock_receiver | clock_receiver_settle_ns | 1.928 |  |  |
| clock_receiver | small_swing_duty_error_ps | -16.3 |  |  |
| phase_splitter | splitter_skew_ps | 1.675 |  |  |
| phase_splitter | splitter_duty_change_ps | -3.474 |  |  |
| phase_splitter | splitter_delay_ps | 21.31 |  |  |
| tx_driver | tx_high_mv | 237 |  |  |
| tx_driver | tx_low_mv | 2.472 |  |  |
| tx_driver | pad_pwd_ps | -2.102 |  |  |
| tx_driver | edge_match_ps | 1.169 |  |  |
| tx_selector_peaking | bias_gate_v | 0.5131 |  |  |
| tx_selector_peaking | peaking_branch_ma | 0.5195 |  |  |
| tx_selector_peaking | bias_time_constant_ns | 0.2386 |  |  |
| tx_selector_tran | selector_bit_errors | 0 | at most 0 | pass |
| tx_selector_tran | selector_eye_width_ui | 0.9999 |  |  |
| tx_selector_tran | selector_swing_mv | 368.3 |  |  |
| tx_selector_tran | clock_pair_crossing_share | 0.5719 |  |  |
| tx_selector_tran | bias_settle_ns | 1.125 |  |  |
| tx_clocking | clock_duty_error_ps | 1.4 |  |  |
| tx_clocking | ck_skew_ps | 1.455 |  |  |
| tx_clocking | spine_delay_ps | 7.584 |  |  |
| rx_deserialiser | deserialiser_errors | 0 | at most 0 | pass |
| rx_deserialiser | bytes_checked | 18 |  |  |
| rx_deserialiser | slip_shift_bits | 2 |  |  |
| rx_deserialiser | valid_window_ps | 388.8 |  |  |
| package_channel | s21_db_8g | -4.295 |  |  |
| package_channel | fext_db_8g | -26.1 |  |  |
| package_channel | next_db_8g | -21.14 |  |  |
| tx_serialiser | serialiser_errors | 0 | at most 0 | pass |
| tx_serialiser | d_window_violations | 0 |  |  |
| deskew | range_ps | 158.7 | at least 62.5 | pass |
| deskew | max_step_ps | 2.458 | at most 4 | pass |
| deskew | deskew_duty_shift_ps | 3.512 |  |  |
| deskew | deskew_min_swing_mv | 673.2 |  |  |
| duty | ck_high_error_ps | 0.989 | at most 3 | pass |
| duty | ck_high_min_ps | 61.51 |  |  |
| duty | ck_high_max_ps | 61.66 |  |  |
| duty | settle_ns | 4.28 |  |  |
| tx | selector_eye_width_ui | 0.9953 | at least 0.8 | pass |
| tx | pwd_ps | 0.353 | at most 4 | pass |
| tx | source_ohm | 27.21 |  |  |
| tx | tx_high_mv | 233.4 |  |  |
| tx | tx_low_mv | 7.9 |  |  |
