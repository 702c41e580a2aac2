# TX clock buffer: duty error over corners

The first cut used `pmos_lvt` and `nmos_lvt` with equal fins in every stage. Into the 17-lane spine (1.3 pF on each of `ck` and `ckb`), high time minus low time at the far lane was -1.2 ps at tt, -4.7 ps at ss and -0.4 ps at ff, and the CK/CKB skew reached 4.8 ps at ss. The pull-up is relatively weaker at 125 C, so rising edges lag and the spine's RC stretches the lag further at the far lane. Widening the pull-ups cannot fix this, because the ratio that balances ss leaves ff and tt positive (a 1.4 ratio on the last stage gave +8 ps at tt).

An inverter with `pmos_slvt` over `nmos_lvt` and equal fins was measured with a 15 fF load at each corner. Its rising and falling delays differ by 1 % at tt, 0 % at ss and 4 % at ff, against 16 %, 19 % and 11 % for the lvt pair. Every buffer stage now uses that pair. The far-lane duty error is 0.0 ps at tt, -1.4 ps at ss and 0.0 ps at ff, and the skew is at most 1.3 ps.

## Duty error under mismatch

The mismatch bench (`benches/tx_mismatch`) gives every device a threshold offset of 10 mV sigma. The selector's clock switches change branch where CK and CKB cross, so the even/odd distortion at the driver follows the CK high time minus the CKB high time at the lane. This section calls that difference at the far lane, measured at half the supply, d.

### Share of each device

The buffer was run alone with the free divider on its input, the spine and 8 fF on each far-lane pin, first with nominal devices and then with +10 mV on one device at a time (netlists written from the cell's netlist, runs in `build/explore/sens_tt`, schematic). Nominal d is -0.75 ps at tt.

| Devices | Fins | Change of d for +10 mV (ps) |
|---|---|---|
| a0 and a1 | 2 and 3 | 0.21 to 0.24 |
| b0, the always-on gate | 2 | 0.00 to 0.03 |
| b1 | 3 | 0.25 to 0.29 |
| a2 and b2 | 12 | 0.26 to 0.29 |
| a3 and b3 | 48 | 0.28 to 0.32 |
| a4 and b4 | 192 | 0.30 to 0.38 |
| Output stages on CK and CKB | 1280 | 0.24 to 0.29 |
| Cross-coupled pairs x3 and x4 | 12 and 48 | 0.06 to 0.08 |

Every inverting stage moves d by about the same amount. A threshold shift moves both the trip point and the drive of the edge that its device makes, and every stage has edges of about the same speed. The 32 shares add in quadrature to 1.34 ps. A taper with a smaller fanout has faster edges but needs more stages, and by estimate any fanout between 2 and 4 changes the sum by less than 15 %. Resizing therefore cannot remove this share, and only a correction that senses d can.

The buffer is the bench's first instance, so the bench's seeds give it the same draws in this deck. With those draws on the buffer alone (runs `build/explore/open_tt`, `open_ss` and `open_ff`, schematic), d is as follows.

| Figure | tt | ss | ff |
|---|---|---|---|
| Nominal d (ps) | -0.746 | -0.779 | -0.680 |
| Sigma over 20 seeds (ps) | 1.604 | 2.378 | 1.195 |
| Worst seed (ps) | -3.452 | -4.857 | -2.691 |
| Seed 4 (ps) | +2.295 | +3.675 | +1.533 |

The bench's own attribution, with the draws kept under `xbuffer` alone, gives seed 4 a distortion of +2.171 ps at tt and +3.235 ps at ss, against -0.444 and -0.527 ps with nominal devices (runs `build/txmm/attrib_tt` and `attrib_ss`, schematic). Over seeds 1 to 4 the change of distortion from nominal is 0.78 to 0.96 times the change of d at tt and 0.80 to 0.85 times at ss, so d is a fair and slightly pessimistic proxy that costs about 3 CPU s a seed instead of the bench's 15 to 25.

### Third attempt: a duty loop around the buffer

The two earlier attempts on the row `driver_pwd_mismatch` changed the selector (`tx_selector-clock-switch-mismatch.md`). Both loops below trim the clock ahead of the buffer's split into its two paths, from the means of CK and CKB at the far lane. The trim moves CK high time and CKB high time in opposite directions, so it corrects d at twice the rate that it moves either clock's duty.

The first loop was the RX `duty_corrector` cell itself, placed between the clock source and the buffer's input, with its sense inputs on CK and CKB at the far lane. Every device of the buffer and of the loop drew its offset (runs `build/explore/trial_duty_corrector_tt`, 12 ns from zero charge, schematic). With nominal devices the loop brought d from -0.746 to -0.022 ps at tt, but with mismatch it made d larger.

| Seed | Buffer alone (ps) | Buffer with the loop (ps) |
|---|---|---|
| 1 | -0.339 | -4.307 |
| 2 | +0.565 | +0.884 |
| 3 | +0.145 | +1.477 |
| 4 | +2.295 | -2.823 |
| 5 | -2.719 | +1.642 |
| 6 | -0.263 | -0.916 |
| Root mean square | 1.48 | 2.34 |

The loop sets the means of CK and CKB equal, and their difference is 0.7 V times d over the 125 ps period, 5.6 mV for each ps. Each mV of offset at the amplifier's input therefore leaves 0.18 ps of d. The input pair alone gives 14 mV sigma of offset, and by estimate the mirror adds about as much again, so the loop's own error is larger than the buffer's. Larger devices cannot help, because every device draws 10 mV whatever its size. This loop was not kept.

The second loop chops its first stage, so the offset of the input pair and of the mirror changes sign at the chop rate and the integrator averages it out (netlist written by hand, `build/explore/tx_duty_chop.spice`, schematic).

| Part | Circuit | Purpose |
|---|---|---|
| Averages | two RC sections of 25 kohm and 5 fF on each of CK and CKB, as in the RX loop | the mean of each clock, with no offset of their own |
| Input chopper | four transmission gates of one fin per device | swap the two means into the input pair at every chop edge |
| First stage | PMOS slvt pair of 2 fins on a 50 kohm tail, NMOS mirror of 1 fin | compare the two means |
| Mirror chopper | four transmission gates that swap the diode side and the output side of the mirror with the inputs | keep the sign of the signal, so that the offset of the pair and of the mirror alternates |
| Second stage, integrator and trim | as in the RX loop (4 fin NMOS, 40 fF with 30 kohm, adjustable-trip inverter and output inverter) | integrate and trim the clock ahead of the split |

The loop holds 31 transistors, 16 of them chopper switches. The chop rate sets an error of its own, because each swap puts the switches' channel charge on the means and the first stage. With the free divider's 4 GHz output as the chop clock, nominal d settled at +0.32, -1.03 and +2.11 ps at tt, ss and ff (runs `build/explore/trial_tx_duty_chop_tt`, `_ss` and `_ff`). At ff a 4 GHz chop that is not locked to the clock gave +1.43 ps and a 1 GHz chop gave +0.24 ps (runs `build/explore/chopexp_ideal4g_ff` and `chopexp_ideal1g_ff`). The figures below therefore chop at 1 GHz, the rate of `clock_1g` in `tx_clocking`, here from a bench source behind 100 ohm with 10 ps edges. Each run lasts 16 ns from zero charge, and `control` moves by at most 0.03 mV over its last 2 ns (runs `build/explore/chop1g_tt`, `chop1g_ss` and `chop1g_ff`, schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Nominal d (ps) | -0.184 | -0.318 | +0.245 |
| Mean over 20 seeds (ps) | +0.078 | -0.319 | +0.595 |
| Sigma over 20 seeds (ps) | 0.598 | 0.436 | 0.765 |
| Worst seed (ps) | +1.998 (seed 20) | -1.126 (seed 18) | +3.060 (seed 20) |
| Worst seed of the buffer alone (ps) | -3.452 | -4.857 | -2.691 |

With the chop, the input pair moves d by 0.03 to 0.04 ps for 10 mV, and each chopper switch by at most 0.005 ps (tt, one device shifted at a time, runs `build/explore/lsens_tt`, schematic). The two mirror devices move it by 0.21 and 0.27 ps, both in the same direction, and the second stage's three devices by 0.09 to 0.13 ps. They set the level at which the second stage balances, which the mirror chopper does not swap, so they reach the input divided only by the first stage's gain. The trim stage and its output inverter sit inside the loop and move d by at most 0.02 ps for each device. The worst seed, 20, draws -29.8 mV on one mirror device and +6.5 mV on the other. Its d of +2.0 ps at tt and +3.1 ps at ff is far more than the one-device shares predict. The likely cause is that a mirror mismatch that large drives the first stage out of its linear range in one chop phase, so the chopper no longer averages it out. This was not checked further. A first stage with resistor loads has no mirror to mismatch, since the resistors draw no offset, and is the next step, with the second stage taking its input differentially.

From zero charge at tt, d is -3.3 ps in the second ns, within 0.5 ps of its settled value after about 5 ns and within 0.1 ps after about 8 ns (run `build/explore/chop1g_tt/s00`).

The chopped loop was not placed, so the mismatch bench's figures below are those of the buffer without a loop. Placing it needs the following, which was not done.

- `tx_clock_buffer` takes `clock_1g` and its complement as the chop clock, and `tx_clocking` passes them.
- Every deck that holds `tx_clocking` (the lane, the model's extraction, the tx bench and the serialiser bench with `--clocking`) starts from zero charge, so each must start the loop's slow nodes from a short settle deck of `tx_clocking` and its loads at the same corner, as the lane does for the RX duty loop. Without that, the first 5 ns carry up to 3 ps of extra distortion.
- The mismatch bench needs the 2 and 1 GHz dividers and a settle deck for each seed, because the settled state depends on the draws.
- The lane deck grows by 31 transistors.

### The mismatch bench at ff

The bench at ff stopped at seed 10 without a figure, because a crossing at the driver output lay 0.334 UI from its nominal boundary (run `build/present/mm_ff`, schematic). The driver's start of bit 0 is found by correlation at the bit centres, as the middle of the plateau of near-best scores. The driver output keeps rising by about 4 % of its swing over the 100 ps after an edge, so that plateau comes late. With nominal devices the crossings lay 0.16 UI early on average at tt and 0.22 UI at ff, and at ff seed 10 one of them lay 0.334 UI early, past the measurement's limit of a third of a UI. The bench now moves that start by the mean offset of the crossings from their boundaries before it assigns each crossing to a boundary (`centred_start`). Distortion is a difference between parities, so the shift itself does not change it, and the nominal run and seeds 1 to 9 give the same figures as before. The known-answer case `odd_late_1ps_slow_settling` in `tests/test_tx_mismatch.py` puts the correlation's start 0.37 UI late. It fails without the shift and gives the exact 2.000 ps with it.

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst distortion, with its sign (ps) | +2.487 (seed 15) | +3.622 (seed 15) | -1.796 (seed 5) |
| Mean over the seeds (ps) | -0.291 | -0.427 | -0.431 |
| Sigma over the seeds (ps) | 1.316 | 1.888 | 0.982 |
| Nominal devices (ps) | -0.444 | -0.527 | -0.525 |
| Seed 4 (ps) | +1.970 | +2.651 | +1.251 |
| Worst clock lane duty error (ps) | -9.118 | -8.303 | -9.250 |
| CPU time of the run, 21 decks (s) | 420 | 300 | 522 |

The runs are `build/txmm/mm_tt`, `mm_ss` and `mm_ff` (`signoff sim signoff/coulane.toml tx_mismatch --corner C`, schematic). The row holds 4 ps at every corner, ff included, with the smallest worst at ff.

## Status

The row `driver_pwd_mismatch` is met at tt, ss and ff. The buffer's share of the distortion is unchanged, because neither loop is placed. In the buffer deck, with its own offsets drawn, the chopped loop takes the sigma of d from 1.60 to 0.60 ps at tt, from 2.38 to 0.44 ps at ss and from 1.20 to 0.77 ps at ff. Its worst seed at ff (+3.06 ps) is still larger than the buffer's alone (-2.69 ps), so it needs a first stage without a mirror before it is placed, and then a settled start of the TX clock in every deck that holds it.
