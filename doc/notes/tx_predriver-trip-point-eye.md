# TX pre-driver: the selector eye at each chain's trip point

## Symptom

The `tx` bench measured the selector eye on out - outb, but the pre-driver decides single-ended. Its up chain takes out and its down chain takes outb, and each chain switches where its first inverter trips. At ss the up chain trips at 0.354 V and the down chain at 0.426 V, while the selector swings from 0.215 to 0.665 V. At those levels the eye was 0.908 and 0.832 UI against 0.945 UI differential (`build/sel/base_ss` measured again with the present bench, schematic), so the margin to the specification's 0.8 UI was 0.032 UI, not 0.145.

## Cause

The selector's outputs rise through the 600 ohm loads in about 13.6 ps (20 to 80 %) at ss and fall through the branch current in about 5.7 ps. Their single-ended crossings therefore bunch up well below mid-swing. A sweep of the decision level over the ss record gave the widest single-ended eye near 0.32 V (0.929 UI) and 0.839 UI at 0.42 V. The down chain's trip point had been placed near mid-swing, where the crossings spread most.

## Measurement

The bench now runs a DC deck at the same corner in the same command (`trip` folder of the run, about 0.5 CPU s). It sweeps each pre-driver input in turn with the other at half the supply and the driver as load. The chain whose output crosses half the supply is the one that the pin feeds, and the input level at that crossing is its trip point. The data lane's netlist tells which selector output ties to which pin. Each chain's input node is then measured at its own trip point with a known-data eye, whose height is twice the smaller margin from the trip point at the best phase. `tx.selector_eye_width_ui` and `tx.selector_eye_height_mv` take the worst chain of the worst run. The bench also prints each chain's figures, its trip point (`predriver_up_trip_v`, `predriver_down_trip_v`) and the differential eye as before (`selector_differential_eye_width_ui`).

`tests/test_trip_eye.py` holds the known-answer tests. They cover a trapezoid record at four fixed thresholds, unequal chain eyes in both orders, a chain fed by the other pin, a lane netlist with swapped outputs, and a missing pin, chain, node or subcircuit, which must fail.

## Fix

The down chain's first inverter keeps its slvt pull-up of 6 fins, and its pull-down is now lvt with 3 fins instead of rvt with 3, so it trips at 0.394 V at ss, 0.400 V at tt and 0.411 V at ff. The lower trip point makes the down output rise earlier and fall later, so the second inverter was re-skewed: its pull-up falls from 16 to 10 fins and its pull-down grows from 10 to 16 fins. The driver's pull-down then again turns on after the pull-up has let go, and lets go before the pull-up turns on.

## Results

Runs `build/sel/base_C` (the cells before both changes, ss measured again with the present bench) and `build/sel/final_C` (this cell with the 116 pH selector inductor), `benches/tx/tx.py --jobs 1`, two runs of 160 bits, schematic.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| selector_eye_width_ui (worst chain) | 0.8550 | 0.8791 | 0.8322 | 0.8659 | 0.8643 | 0.8826 |
| selector_eye_height_mv (worst chain) | 329.2 | 328.8 | 260.6 | 260.2 | 377.2 | 376.5 |
| Up chain eye width (UI) | 0.9032 | 0.9036 | 0.9083 | 0.9078 | 0.9008 | 0.9017 |
| Down chain eye width (UI) | 0.8550 | 0.8791 | 0.8322 | 0.8659 | 0.8643 | 0.8826 |
| Up chain trip point (V) | 0.3657 | 0.3657 | 0.3536 | 0.3536 | 0.3793 | 0.3793 |
| Down chain trip point (V) | 0.4296 | 0.3996 | 0.4262 | 0.3945 | 0.4386 | 0.4106 |
| Differential eye width (UI) | 0.9605 | 0.9601 | 0.9445 | 0.9436 | 0.9698 | 0.9688 |
| pwd_ps | 0.500 | 0.433 | 0.778 | 0.697 | 0.640 | 0.668 |
| tx_high_mv | 283.8 | 284.2 | 263.4 | 263.6 | 303.1 | 303.5 |
| tx_low_mv | 5.3 | 4.9 | 5.0 | 4.9 | 8.3 | 8.1 |
| source_ohm | 20.51 | 20.51 | 28.70 | 28.70 | 14.84 | 14.84 |
| retimer_setup_ps | 78.97 | 79.08 | 61.78 | 61.76 | 91.01 | 91.06 |
| retimer_hold_ps | 41.79 | 41.68 | 56.63 | 56.60 | 30.98 | 30.98 |
| TX pad eye, worst run (UI) | 0.782 | 0.787 | 0.748 | 0.759 | 0.807 | 0.812 |

The margin to 0.8 UI at ss grows from 0.032 to 0.066 UI. The distortion falls at tt and ss and rises by 0.03 ps at ff, where the two runs differ by 0.46 ps. The selector inductor alone moves none of these figures by more than 0.03 ps or 0.2 mV (`build/sel/c4_ss`).

## Rejected attempts

Attempts were screened at ss on a scratch deck, kept outside the project, that drives the pre-driver, driver, channel and termination from the recorded selector outputs of `build/sel/base_ss`. The promising ones were then run in the `tx` bench.

| First inverters (pull-up over pull-down) | Down chain second inverter | Trip points at ss (V) | Worst chain eye (UI) | Distortion (ps) | RX high (mV) | Pad eye (UI) |
|---|---|---|---|---|---|---|
| Both lvt 4 over lvt 4 | 16 over 10 | 0.326, 0.325 | 0.934 | 1.86 | 261.2 | 0.735 |
| Down as the up chain, slvt 4 over lvt 4 | 16 over 10 | 0.354, 0.352 | 0.908 | 1.20 | 261.1 | 0.688 |
| Down slvt 3 over lvt 4 | 16 over 10 | 0.354, 0.336 | 0.908 | 1.25 | 257.4 | 0.655 |
| Down slvt 6 over slvt 4 | 4 over 14 | 0.354, 0.349 | 0.908 | 1.11 | 264.2 | 0.770 |
| Down slvt 6 over slvt 4 | 6 over 16 | 0.354, 0.348 | 0.908 | 0.90 | 263.8 | 0.762 |

The first four rows come from the `tx` bench (`build/sel/trialA_ss`, `trialB_ss`, `trialD_ss` and `after_ss`), the fifth from the scratch deck over both records. Lowering the down chain's trip point to about 0.35 V bought up to 0.04 UI more but cost 0.1 to 0.3 ps of distortion in every sizing of its second inverter that was tried, and a weaker pull-up there lowered the pad eye height by up to 10 mV. The up chain was left as it was. Each of the seven lower trip points and second-inverter sizings tried on it either raised the RX low level or lowered the RX high level on the scratch deck.

## Open

The selector's own even/odd distortion is about 1 ps at its outputs at ss, and in two of the four single-ended records it grows from about 0.5 to 1.1 ps as the decision level moves from 0.42 down to 0.28 V. That limits how far the trip points can follow the eye. The lane and the mismatch benches were not run on this cell.
