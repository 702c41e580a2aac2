# TX selector: clock switch mismatch sets the distortion

## Symptom

The TX mismatch bench (`benches/tx_mismatch`) gives every device from the clock buffer and retimer to the pad its own threshold draw of 10 mV sigma, over 20 fixed seeds. Its worst even/odd pulse-width distortion at the driver output is above the 4 ps limit at every corner (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst distortion, with its sign (ps) | +5.895 (seed 4) | +8.112 (seed 4) | +4.719 (seed 4) |
| Mean over the seeds (ps) | 0.359 | 0.931 | 0.031 |
| Sigma over the seeds (ps) | 1.899 | 2.479 | 1.666 |
| Nominal devices (ps) | -0.059 | 0.407 | -0.317 |
| Next worst seeds (ps) | +3.019 (15), -2.475 (18) | +4.575 (15), +3.020 (2) | -2.477 (18), +2.273 (15) |
| CPU time of the run, 21 decks (s) | 587 | 585 | 711 |

The runs are `build/mismatch/tt`, `build/mismatch/ss` and `build/mismatch/ff` (`python3 benches/tx_mismatch/tx_mismatch.py --corner tt`, and likewise for ss and ff). The limit row holds tt and ss. The ff run gave the smallest worst of the three, still above 4 ps.

## Cause

Seed 4 at tt was run again with the draws kept in one block at a time and every other device nominal (the bench's `only` selection, called through `run_seed`, runs in `build/mismatch/attrib_tt`, schematic):

| Draws kept | Distortion (ps) |
|---|---|
| Every device | +5.895 |
| Selector | +4.039 |
| Selector clock switches N5 and N6 | +3.669 |
| Selector data pairs N1 to N4 | +0.336 |
| Clock buffer | +1.496 |
| Retimer and output latches | +0.120 |
| Pre-driver and driver | +0.041 |

Over the 20 seeds the distortion follows the difference between the draws of N5 and N6. A straight line through the seeds gives 0.114 ps per mV at tt (correlation 0.88, 0.94 ps sigma left over) and 0.148 ps per mV at ss (correlation 0.87, 1.25 ps left over). The difference of two 10 mV draws has a sigma of 14.1 mV, so the two switches alone give about 1.6 ps sigma at tt and 2.1 ps at ss. The clock buffer's own mismatch gave 1.5 ps of seed 4's distortion by itself, and in the run with every device drawn the CK high time at the lane was 64.38 ps, against 62.57 ps with nominal devices.

N5 and N6 are triode switches without a tail, and their gates are AC coupled from CK and CKB. The branch that carries the current, and so the bit that the selector shows, changes where the two switches conduct equally. A threshold difference moves that point along the clock edges, so the even bit gains time at both of its edges while the odd bit loses it, or the other way round. The shift for each mV is larger at ss, where the clock edges are slower.

## Fix

Not done. The fix belongs in the `tx_selector` cell, which this bench does not change. To hold 4 ps over 20 seeds, the sigma must fall to about 1.6 ps at ss, so the switches' share must fall by about half. Two ways are open:

- Steer the branch current with the difference of CK and CKB, for example through a switching pair above a tail source, so a threshold difference is divided by the differential slew, twice the single-ended one.
- Give the switch gates faster edges at the lane.

Until then the row `driver_pwd_mismatch` stays on the pending list with the figures above.
