# TX clocking: 4 GHz divider stops with doubled wire loads

## Symptom

With every wire load doubled at ss, the lane bench's model extraction found that the TX 2 GHz clock does not toggle after reset, so the lane stopped before its runs (clean-clone sign-off run of 2381fd8, stretch row `slicer_eye_height_wire2x`). The TX bench shows the same failure at ss with `wire_scale = 2` (`signoff sim signoff/coulane.toml tx --corner ss --at wire_scale=2.0`, run folder kept in `build/wire2x/tx_ss_2x_before`, schematic). The 2 GHz clock rises once after reset and then stays at 0.66 V, so no data launch can be placed. The tx_clocking testbench at the same setting finds no 4 GHz edge after 3 ns (`build/wire2x/clocking_ss_2x`).

## Cause

The spine does not cause it. At the far lane, where the selector's clock pins are, CK still swings from 0.035 to 0.628 V with doubled wire loads (0.009 to 0.658 V at 1x), and the forwarded-clock lane keeps toggling its pad. The selector's coupled clock gate in the far data lane swings from 0.268 to 0.751 V with doubled wire loads against 0.227 to 0.791 V at 1x, so its clock transistors still turn off (probe deck runs `build/wire2x/debug/oldsel_ss_2x` and `oldsel_ss_1x`, with the divider and selector of 2381fd8). The first divider, which makes 4 GHz from CK at the spine root, stops instead. Its local clock swings from rail to rail, but its toggle loop no longer settles within a half period of the 8 GHz clock. In a probe deck of the TX clocking, the spine and the far lane at ss (`build/wire2x/debug`, schematic), the divider's slave node stays between 0.378 and 0.575 V and its master between 0.042 and 0.445 V with doubled wire loads, so its output inverter never switches again after the first edge. At 1x the same nodes already reach only 0.080 to 0.583 V and 0.033 to 0.551 V, so the loop had little margin at ss. The master was fed from the slave node through two transmission gates in series, and the extra 0.15 fF on each node of the loop was enough to stop it.

## Fix

The clock divider now feeds its master from the slave keeper's driven output (commit 2b3feb3, made for the lane divider's lost pulses at ss). With that divider the TX's 4 GHz divider toggles at ss with doubled wire loads, and its slave node swings from 0.023 to 0.639 V in the same probe deck. The TX bench with doubled wire loads then gives a selector eye of 0.996 UI and a distortion of 1.16 ps at ss, and 0.994 UI and 0.73 ps at tt (`make wire2x BENCHES=tx` before the selector's change in commit 972935a, run folders in `build/wire2x/signoff_tx_before_972935a`, schematic). At 1x the TX bench with the current divider gives the same figures as before within 0.002 ps and 0.1 mV (distortion 0.367, 0.569 and 0.399 ps at tt, ss and ff, selector eye 0.994, 0.995 and 0.994 UI; run folders `build/wire2x/tx_tt_1x`, `tx_ss_1x` and `tx_ff_1x`, schematic). The new feed moves the tx_clocking testbench's power by less than 0.01 mW (13.11 mW at tt and 11.59 mW at ss for 17 lanes, run folders `build/wire2x/clocking_old_*` and `clocking_now_*`). The plan's buffer pair after the spine tap was not added, because the far lane's clock keeps more than 0.55 V of swing.

A trial that moved the divider's toggle loop to slvt devices also restored the 4 GHz clock (`build/wire2x/debug/slvt_ss_2x`), but it was not kept because the new feed of the master fixes both the TX and the lane divider.

The 7 fF of local route that each of the other fifteen data lanes adds to the spine now follows `wire_scale`, as the spine's own sections do.

## Next failure

With the TX running, the lane at ss with doubled wire loads now stops in its model extraction, whose deskew deck records 1 ns while the deskew line's delay has grown from 384 to 500 ps at code 0, so code 96 finds no output edge (`signoff sim signoff/coulane.toml lane --corner ss --at wire_scale=2.0 --out build/wire2x/signoff/lane`). The wire-load table gives the figures of a trial with a longer record.
