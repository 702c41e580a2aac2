# Wire load

Every wire load in coulane is an estimate, because there is no layout yet. Each local net of a leaf cell carries 0.15 fF, and the clock spines, the pad routes and the other lanes' clock route carry estimated RC. Every one of these loads is written with the corner parameter `wire_scale`, so a bench run at `wire_scale = 2` shows how much margin the design keeps if every wire turns out twice as heavy as estimated. The stretch row `slicer_eye_height_wire2x` judges the lane's eye at ss in that setting.

## Running the comparison

`make wire2x` runs every bench of the sign-off at tt and ss with `signoff sim ... --at wire_scale=2.0`, each in its own folder under `build/wire2x/signoff/`, and then writes the tables below from those runs and from a sign-off run at 1x. It takes several hours, because the lane and model benches each take about an hour a corner, so it is not part of CI. You can narrow and point it as follows:

| Variable | Effect |
|---|---|
| `BENCHES` | run only these benches, for example `BENCHES="tx duty offset"` |
| `REFERENCE` | spec folder of the 1x sign-off run (default `build/signoff/coulane/spec`, which `make signoff` leaves) |
| `REFERENCE_NAME` | how the tables name that 1x run |
| `REPORT_ONLY=1` | write the tables from the runs on disk without running anything |

A bench that fails, or that signoff refuses to run, is listed with the reason signoff or the bench gave. A bench without a process corner (the logic bench) is not run.

## Which block loses most

Before the clock divider's change in commit 2b3feb3, the TX clocking lost most. Its 4 GHz divider stopped at ss, so neither the TX testbench nor the lane could run (see the design note on the TX clocking divider at doubled wire loads). With the current divider the TX still works at 2x. With the selector as it was before commit 972935a, the selector eye kept its width and lost 16 % of its height at ss (800 to 671 mV), because the far lane's clock swing dropped from 0.65 to 0.56 V, and the driver's even/odd distortion doubled to 1.16 ps (run folder `build/wire2x/signoff_tx_before_972935a`). The selector now drives its coupling capacitors from two local inverters, and with it the TX at 2x gives a selector eye of 0.926 UI and 831 mV and a distortion of 0.93 ps at ss, and 0.946 UI, 953 mV and 0.50 ps at tt (run folder `build/wire2x/signoff/tx`). These stay inside the 0.8 UI and 4 ps limits, but the tables compare them with 1x figures of the earlier selector, so their changes include the selector's change. The TX clocking draws 14.3 mW at tt and 12.2 mW at ss for 17 lanes, against 13.1 and 11.6 mW at 1x, and its CK duty error at ss grows from -1.2 to -2.2 ps (tx_clocking testbench, run folders `build/wire2x/clocking_now_*`).

The RX clock path now loses most. At ss with doubled wire loads the duty testbench's idle run, which starts from zero charge at deskew code 64, never gets a clock to the slicer pins (CK stays at 0 V and CKB at 0.665 V for 13.25 ns), so the bench stops with too few cycles. In the lane's model extraction at the same setting (run folder `build/wire2x/signoff/lane`), the clock receiver's output swings 0.36 V against 0.49 V at 1x, and after the RX clock spine the data lane's tap swings only 0.25 V (0.17 to 0.42 V) against 0.43 V. The spine's four sections of 20 ohm and 50 fF each load the receiver and filter its small swing. With their capacitance doubled the receiver's swing falls by a quarter and the spine passes 69 % of it instead of 88 %, so the lane gets 40 % less swing. The small swing at the spine tap is the likely reason why the duty testbench loses CK, but the stage where CK stops there was not probed.

The deskew line's delay at code 0 grows from 384 to 500 ps at ss. The extraction's deskew deck records only 1 ns, so at code 96 the expected output edge falls after the end of the record, and the lane stops in its extraction before its runs. In a trial with that record lengthened to 1.4 ns (a wrapper in `build/wire2x/lane_long_deskew.py`, not part of the project), the lane at ss with doubled wire loads trained to deskew code 50 and measured a slicer-input eye of 149.0 mV and 0.689 UI, against 159.9 mV and 0.752 UI at 1x in the sign-off run of 2381fd8 (run folder `build/wire2x/lane_ss_2x_long_deskew`, schematic). CK high before the first compared bit was 50.3 ps in that run, and only 32 bits were compared, with no unique alignment and 10 errors, so the trial gives no error count. The shared clock's power rose from 6.1 to 7.6 mW, and the lane's energy stayed at 0.21 pJ/bit.

The deskew testbench deck, run at 2x through the project's own runner (`tools/sim.py` with a 2x header, run folder `build/wire2x/deskew_ss_2x`), fails at ss in the same way as the extraction. The line still passes the clock at every code, and its falling-edge delay runs from 504 ps at code 0 to 708 ps at code 127, but from code 96 on the rising output edge that the deck looks for lies beyond its 1 ns record, so ngspice reports a failed measurement and the deck gives no figures. At tt the same deck runs through (run folder `build/wire2x/deskew_tt_2x`).

| Deskew figure at tt | 1x | 2x |
|---|---|---|
| range (ps) | 135.5 | 121.5 |
| largest step (ps) | 1.81 | 1.95 |
| delay at code 0 (ps) | 279.0 | 359.0 |
| power (mW) | 0.356 | 0.424 |
| smallest output swing (mV) | 719 | 715 |

The range keeps 59 ps above the 62.5 ps limit at tt, against 73 ps at 1x.

The offset figures move within about half a DAC step, because the wire loads at the slicer inputs are small beside the devices, and the worst seed after trim changes. The duty loop at tt holds CK high within 0.77 ps of half the period (0.60 ps at 1x) and settles 0.85 ns later.

## Figures

The tables are written by `make wire2x`. The 1x figures come from the sign-off run of 2381fd8, which still had the earlier clock divider. The TX testbench at 1x with the current divider and the earlier selector gives the same figures within 0.002 ps and 0.1 mV at tt, ss and ff (run folders `build/wire2x/tx_*_1x`). The TX at 1x was not rerun with the selector of commit 972935a. The duty testbench's 1x figures were not rerun with the current divider. The offset testbench uses no clock divider. The deskew testbench deck does not name `wire_scale` itself, so signoff refuses to run it at 2x, although the line's netlist carries the parameter on every net.

<!-- wire2x tables start -->
The 1x figures come from the clean-clone sign-off run of 2381fd8, and the 2x figures from `make wire2x` in build/wire2x/signoff. Both are schematic runs.

### Margins against the limits

| Row | Corner | Bar | Margin at 1x | Margin at 2x | Unit |
|---|---|---|---|---|---|
| slicer_eye_height | ss | min 60 | 99.85 | no figure | mV |
| slicer_eye_height_wire2x | ss | min 45 | no figure | no figure | mV |
| slicer_eye_width | ss | min 0.5 | 0.2521 | no figure | UI |
| deskew_range | tt | min 62.5 | 73 | no figure | ps |
| deskew_range | ss | min 62.5 | 167.2 | no figure | ps |
| deskew_step | tt | max 4 | 2.19 | no figure | ps |
| deskew_step | ss | max 4 | 0.742 | no figure | ps |
| prbs_corners | ss | max 0 | -189 | no figure |  |
| prbs_bits | ss | min 1000 | -68 | no figure |  |
| model_height_agreement | ss | max 20 | 12.52 | no figure | % |
| model_width_agreement | ss | max 20 | 16.94 | no figure | % |
| duty_ck_high_error | ss | max 3 | 2.128 | no figure | ps |
| lane_ck_high_at_start | ss | max 3 | -1.76 | no figure | ps |
| slicer_offset | ss | max 8 | 4.73 | 3.003 | mV |
| driver_pwd | ss | max 4 | 3.429 | 3.074 | ps |
| duty_ck_high_error | tt | max 3 | 2.402 | 2.234 | ps |
| driver_pwd | tt | max 4 | 3.634 | 3.496 | ps |
| selector_eye_width | ss | min 0.8 | 0.1949 | 0.1264 | UI |
| offset_samples | tt | min 40 | 0 | 0 |  |
| offset_samples | ss | min 40 | 0 | 0 |  |
| slicer_offset | tt | max 8 | 2.704 | 4.287 | mV |

### lane

At tt the bench was not run at 2x.

At ss the 2x run failed: extract.ExtractError: deskew code 96 gives no output edge

| Figure at ss | 1x | 2x | Change | Change (%) |
|---|---|---|---|---|
| bit_errors | 189 | no figure |  |  |
| bits_compared | 932 | no figure |  |  |
| ck_high_at_first_bit_ps | 57.74 | no figure |  |  |
| ck_high_error_at_first_bit_ps | 4.76 | no figure |  |  |
| settled_ck_high_ps | 61.66 | no figure |  |  |
| settle_drift_ps | -0.009 | no figure |  |  |
| settled_start_nodes | 62 | no figure |  |  |
| cpu_s | 4333 | no figure |  |  |
| bits_simulated | 1154 | no figure |  |  |
| cpu_s_per_compared_bit | 4.649 | no figure |  |  |
| eye_height_mv | 159.8 | no figure |  |  |
| eye_width_ui | 0.7521 | no figure |  |  |
| energy_pj_per_bit | 0.2101 | no figure |  |  |
| energy_charged_pj_per_bit | 0.7388 | no figure |  |  |
| data_lane_mw | 2.797 | no figure |  |  |
| clock_lane_mw | 2.923 | no figure |  |  |
| shared_clock_mw | 6.101 | no figure |  |  |
| even_code | 39 | no figure |  |  |
| odd_code | 40 | no figure |  |  |
| deskew_code | 23 | no figure |  |  |
| codes_from_logic | 1 | no figure |  |  |
| model_eye_height_mv | 147.9 | no figure |  |  |
| model_eye_width_ui | 0.7751 | no figure |  |  |
| model_height_error_pct | 7.48 | no figure |  |  |
| model_width_error_pct | 3.06 | no figure |  |  |
| tx_high_mv | 312.9 | no figure |  |  |
| codes_cpu_s | 1144 | no figure |  |  |
| standin_blocks | 0 | no figure |  |  |
| lane_wall_s | 3953 | no figure |  |  |

### tx

| Figure at tt | 1x | 2x | Change | Change (%) |
|---|---|---|---|---|
| selector_eye_width_ui | 0.9942 | 0.946 | -0.0482 | -4.8 |
| selector_eye_height_mv | 939.6 | 952.6 | +13.02 | +1.4 |
| pwd_ps | 0.366 | 0.504 | +0.138 | +37.7 |
| pwd_signed_ps | 0.366 | -0.504 | -0.87 | -237.7 |
| tx_high_mv | 283.8 | 285.2 | +1.4 | +0.5 |
| tx_low_mv | 5 | 5.2 | +0.2 | +4.0 |
| source_ohm | 20.51 | 20.51 | +0 | +0.0 |
| tx_bits | 320 | 320 | +0 | +0.0 |
| standin_blocks | 0 | 0 | +0 |  |
| tx_wall_s | 671.9 | 236.8 | -435.1 | -64.8 |

| Figure at ss | 1x | 2x | Change | Change (%) |
|---|---|---|---|---|
| selector_eye_width_ui | 0.9949 | 0.9264 | -0.0685 | -6.9 |
| selector_eye_height_mv | 800.3 | 831.2 | +30.9 | +3.9 |
| pwd_ps | 0.571 | 0.926 | +0.355 | +62.2 |
| pwd_signed_ps | 0.571 | -0.926 | -1.497 | -262.2 |
| tx_high_mv | 261.1 | 263.6 | +2.5 | +1.0 |
| tx_low_mv | 4.1 | 5 | +0.9 | +22.0 |
| source_ohm | 28.7 | 28.7 | +0 | +0.0 |
| tx_bits | 320 | 320 | +0 | +0.0 |
| standin_blocks | 0 | 0 | +0 |  |
| tx_wall_s | 633.8 | 203.4 | -430.4 | -67.9 |

### deskew

At tt the 2x run failed: SIGNOFF ERROR: the deck of bench deskew never uses {wire_scale}, which this row or its corners set

| Figure at tt | 1x | 2x | Change | Change (%) |
|---|---|---|---|---|
| range_ps | 135.5 | no figure |  |  |
| max_step_ps | 1.81 | no figure |  |  |
| min_step_ps | 0.4256 | no figure |  |  |
| deskew_duty_shift_ps | 1.517 | no figure |  |  |
| deskew_delay_code0_ps | 279 | no figure |  |  |
| deskew_power_mw | 0.3557 | no figure |  |  |
| deskew_min_swing_mv | 719 | no figure |  |  |

At ss the 2x run failed: SIGNOFF ERROR: the deck of bench deskew never uses {wire_scale}, which this row or its corners set

| Figure at ss | 1x | 2x | Change | Change (%) |
|---|---|---|---|---|
| range_ps | 229.7 | no figure |  |  |
| max_step_ps | 3.258 | no figure |  |  |
| min_step_ps | 0.5474 | no figure |  |  |
| deskew_duty_shift_ps | 3.127 | no figure |  |  |
| deskew_delay_code0_ps | 383.6 | no figure |  |  |
| deskew_power_mw | 0.3337 | no figure |  |  |
| deskew_min_swing_mv | 667.8 | no figure |  |  |

### offset

| Figure at tt | 1x | 2x | Change | Change (%) |
|---|---|---|---|---|
| worst_mv | 5.296 | 3.713 | -1.583 | -29.9 |
| samples | 40 | 40 | +0 | +0.0 |
| trim_failures | 0 | 0 | +0 |  |
| dac_step_mv | 3.502 | 3.502 | +0 | +0.0 |
| dac_top_mv | 444.5 | 444.5 | +0 | +0.0 |
| offset_sigma_mv | 15.69 | 15.53 | -0.159 | -1.0 |
| offset_mean_mv | -6.521 | -6.411 | +0.11 | +1.7 |

| Figure at ss | 1x | 2x | Change | Change (%) |
|---|---|---|---|---|
| worst_mv | 3.27 | 4.997 | +1.727 | +52.8 |
| samples | 40 | 40 | +0 | +0.0 |
| trim_failures | 0 | 0 | +0 |  |
| dac_step_mv | 3.329 | 3.329 | +0 | +0.0 |
| dac_top_mv | 422.2 | 422.2 | +0 | +0.0 |
| offset_sigma_mv | 16.64 | 16.53 | -0.106 | -0.6 |
| offset_mean_mv | -6.688 | -6.239 | +0.449 | +6.7 |

### model

At tt the bench was not run at 2x.

At ss the bench was not run at 2x.

### duty

| Figure at tt | 1x | 2x | Change | Change (%) |
|---|---|---|---|---|
| ck_high_code0_ps | 61.98 | 61.81 | -0.165 | -0.3 |
| ck_high_code32_ps | 61.9 | 61.73 | -0.168 | -0.3 |
| ck_high_code64_ps | 61.95 | 61.81 | -0.136 | -0.2 |
| ck_high_code96_ps | 61.93 | 61.78 | -0.143 | -0.2 |
| ck_high_code127_ps | 61.93 | 61.85 | -0.075 | -0.1 |
| ck_high_error_ps | 0.598 | 0.766 | +0.168 | +28.1 |
| ck_high_min_ps | 61.9 | 61.73 | -0.168 | -0.3 |
| ck_high_max_ps | 61.98 | 61.85 | -0.123 | -0.2 |
| ck_high_before_idle_ps | 61.98 | 61.66 | -0.317 | -0.5 |
| ck_high_after_idle_ps | 61.76 | 61.7 | -0.056 | -0.1 |
| settle_ns | 4.64 | 5.49 | +0.85 | +18.3 |
| code_settle_ns | 4.46 | 4.68 | +0.22 | +4.9 |
| duty_bench_cpu_s | 904 | 739 | -165 | -18.3 |

At ss the 2x run failed: the command of bench duty exited with 1: duty: fewer than two whole cycles in the record; see build/wire2x/signoff/duty/spec/duty/ss_wire_scale_2.0/command.log

| Figure at ss | 1x | 2x | Change | Change (%) |
|---|---|---|---|---|
| ck_high_code0_ps | 61.75 | no figure |  |  |
| ck_high_code32_ps | 61.63 | no figure |  |  |
| ck_high_code64_ps | 61.68 | no figure |  |  |
| ck_high_code96_ps | 61.69 | no figure |  |  |
| ck_high_code127_ps | 61.74 | no figure |  |  |
| ck_high_error_ps | 0.872 | no figure |  |  |
| ck_high_min_ps | 61.63 | no figure |  |  |
| ck_high_max_ps | 61.75 | no figure |  |  |
| ck_high_before_idle_ps | 61.74 | no figure |  |  |
| ck_high_after_idle_ps | 61.43 | no figure |  |  |
| settle_ns | 6.58 | no figure |  |  |
| code_settle_ns | 5.09 | no figure |  |  |
| duty_bench_cpu_s | 854 | no figure |  |  |

### logic

Not run at 2x, because the bench has no corner (RTL simulation has no process corner).

### tx_mismatch

At tt the bench was not run at 2x.

At ss the bench was not run at 2x.
<!-- wire2x tables end -->
