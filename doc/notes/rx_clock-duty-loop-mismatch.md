# RX duty loop: offset under mismatch

## Symptom

The duty loop sets the means of CK and CKB equal at the slicer clock pins, so any offset of its first stage becomes CK high-time error. A shift of 1 mV at the loop's input moves CK high time by about 0.09 ps (half the period over the supply). The duty bench runs nominal devices only, and the lane's eye rows are measured at the slicer input, so neither could see this error.

The new mismatch bench (`benches/rx_clock_mismatch`) gives every device from the clock receiver to the slicer pins its own threshold draw of 10 mV sigma, over 20 fixed seeds, at deskew code 64. With the loop as it was, the worst seed missed the 3 ps of the `duty_ck_high_error` row at ss (schematic):

| Figure | tt | ss |
|---|---|---|
| Worst CK high-time error over the seeds (ps) | 2.954 | 3.424 |
| Sigma of CK high time over the seeds (ps) | 1.178 | 1.237 |
| Sigma of the loop's offset (mV) | 13.6 | 13.9 |
| Nominal CK high time (ps) | 61.975 | 61.769 |
| Check seed, transient against prediction (ps) | 59.546 against 59.576 | 59.076 against 59.260 |

The runs are `build/rxm/base_tt` and `build/rxm/base_ss` (commit 90c394f's cells with this bench). Seed 10 was the worst at both corners.

## Cause

The first stage is a five-transistor amplifier. Its pair, mirror and load were single devices (two fins for each PMOS, one fin for each NMOS), and each moved the loop's input by about 10 mV for a 10 mV shift of its own threshold. Their four draws add up to about 20 mV sigma, about 1.9 ps of CK high time at ss. The loop's systematic error of 0.7 to 0.9 ps at ss comes on top.

## Fix

Each of the four devices is now sixteen copies of itself in parallel, which gives each group sixteen times the gate area and a quarter of the threshold spread.

The larger pair made the loop ring at ss, at about 0.5 GHz. With the sixteen-fold pair and mirror, CK high time kept swinging between 51 and 70 ps, and with the sixteen-fold pair alone it rang by about 1.5 ps for the whole 12 ns run. The larger mirror alone settled as before. An integrator of 60 fF with the same 30 kohm still rang. One of 80 fF with 15 kohm settled, but it halves the slew and settled from zero charge only after about 7 ns, too slowly for the 3 ns settle of the model's extraction. Each half of the pair therefore has a 20 kohm source resistor from the tail, which lowers the pair's transconductance, and the loop then settles without ringing at every corner. These trials are nominal settling runs of 12 ns at code 64 (`build/probe/var_*`, schematic).

Degenerating the pair raised the mirror's and the load's share of the offset, because their current error is now divided by a smaller transconductance, and the loop's offset sigma stayed near 10 mV. The mirror group and the load group each therefore have a 40 kohm source resistor of their own. It lowers each group's transconductance, and lifts the mirror node from the 0.14 V of sixteen bare devices back to 0.25 V at ss, where the second stage's four fins balance at the mirror's voltage as before.

| Device | Before | After | Reason |
|---|---|---|---|
| Nin1, Nin2 | one of 2 fins a side | sixteen of 2 fins a side | a quarter of the threshold spread |
| Rdegen_ck, Rdegen_ckb | none | 20 kohm a side | the pair's transconductance back to that of one pair, so the loop does not ring |
| Nmirror, Nload | one of 1 fin each | sixteen of 1 fin each | a quarter of the threshold spread |
| Rdegen_mirror, Rdegen_load | none | 40 kohm a group | a smaller share of the mirror and load in the offset, and the mirror node at the second stage's balance |
| Nsecond | 4 fins | 4 fins | balances at the lifted mirror voltage |

One-device shifts of 10 mV at ss now move the loop's input by 0.67 and 0.73 mV for one pair device, 0.42 and 0.47 mV for one mirror and one load device, and 0.82 mV for the second stage's NMOS. Their sum over all devices is 4.9 mV sigma. These come from the bench's operating-point deck with one device shifted at a time (schematic).

The resistors add no threshold draw. Their own mismatch is not modelled. A 0.5 % difference of the two 20 kohm resistors would move the loop's input by about 0.2 mV (estimate).

## Bench

`benches/rx_clock_mismatch/rx_clock_mismatch.py` builds the duty bench's deck at code 64 and replaces `rx_clock` and `rx_data_lane` with copies in which every device has its own `delvtrand` draw, as the TX mismatch bench does. A seed draws in the same order on every run, so a seed gives the same shift to the same device.

| Step | Run | Gives |
|---|---|---|
| Nominal | transient of 12 ns from zero charge | CK high time, the settled nodes, the common level of the two averages and `control` |
| Offsets | one DC deck, every seed's copy of the loop with its sense inputs swept about the common level | the differential input at which `control` sits at its settled value, for each seed |
| Gain | transient of 12 ns from the settled nodes, every CK-side pair device shifted by 30 mV | CK high time per millivolt of loop offset |
| Check | transient of 12 ns from the settled nodes, the seed of largest offset, every device drawn | CK high time of that seed |

Each seed's CK high time is the nominal one plus the gain times its offset from the nominal copy's. The check seed's own transient replaces its prediction. The bench fails if the check differs from its prediction by more than 0.5 ps, or if a run still drifts by more than 0.25 ps between its last two windows of 12 cycles. The difference is the part of the error that the rest of the path gives, mostly the phase splitter, and it was 0.4 ps or less in every run so far.

The gain runs measured 0.086 ps/mV at tt and 0.089 ps/mV at ss, within 3 % of half the period over the supply.

The model's extraction solves the same offset deck at its own corner and gives the model bench the sigma of CK high time as half the period over the supply times the offsets' sigma. The model bench draws one CK high-time skew for each of the sixteen lanes from it with its fixed seed, beside the slicer offsets, and each lane's odd slicer samples that much later.

## Figures

The mismatch bench with the new first stage (schematic, `tools/timed.py` CPU seconds of the whole bench):

| Figure | tt | ss |
|---|---|---|
| Worst CK high-time error over the seeds (ps) | 1.183 (seed 8) | 1.320 (seed 8) |
| Sigma of CK high time over the seeds (ps) | 0.372 | 0.380 |
| Sigma of the loop's offset (mV) | 4.69 | 4.74 |
| Nominal CK high time (ps) | 61.996 | 61.800 |
| Gain (ps/mV) | 0.0859 | 0.0886 |
| Check seed 8, transient against prediction (ps) | 61.317 against 61.027 | 61.180 against 60.791 |
| CPU of the bench (s) | 206 | 177 |

The runs are `build/rxm/final_tt` (two workers) and `build/rxm/final_ss` (one worker). Seed 8 is the check seed at both corners, and its own run is the worst figure. Its transient is 0.29 and 0.39 ps longer than the loop's offset predicts, which is the rest of the path's share for that seed.

The duty bench still holds its row, with nominal devices (`signoff sim signoff/coulane.toml duty`, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst CK high-time error over codes 0, 32, 64, 96 and 127 (ps) | 0.596 | 0.835 | 0.443 |
| Same with the first stage of single devices (ps) | 0.60 | 0.87 | 0.42 |
| Settling from zero charge (ns) | 4.64 | 6.58 | 4.02 |
| CPU of the bench (s) | 277 | 228 | 296 |

The runs are `build/rxm/duty_tt`, `build/rxm/duty_ss` and `build/rxm/duty_ff`. The figures of single devices are those of the README's results table before this change.

The planted fault `tests/faults/duty_loop_single_devices.patch` puts the first stage of single devices back. On a patched copy the mismatch bench at ss gives 3.424 ps, seed 10, against the 3 ps row (`build/rxm/fault2_ss`, 137 CPU s).

The lane's cost deck (`benches/lane/lane.py --cost-ns 3`, tt) takes 1.048 times the CPU of the single-device first stage, as the median of three pairs run in turn on one processor (49.7 against 49.1 CPU s, `build/rxm/cost_compare.txt`). The model bench at tt drew skews of -0.37 to +0.91 ps from a CK high sigma of 0.42 ps, and all its cases passed with a latency of 4.332 word clocks (`build/rxm/model_tt`, model).
