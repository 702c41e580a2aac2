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

Local clock buffers now drive the coupling capacitors. Each of CK and CKB passes through two inverters inside the cell (N9 to N16, 3 and then 8 fins) before its 14 fF coupling capacitor, so the switch gate follows an edge that the buffer has sharpened instead of the lane clock's slow tail. The clock pair is still tail-less and class-AB on its resistor bias, and N5 and N6 keep their size.

### How the distortion depends on the gate edge

To compare circuits quickly, the mismatch deck was run with nominal devices and then with a fixed 10 mV `delvtrand` on one device of the data lane's selector (netlist variants written by hand from the cell's netlist, runs in `build/selector/probe_*`). The change in distortion per mV is the sensitivity to that device.

| Circuit | Device shifted | tt (ps/mV) | ss (ps/mV) | Run |
|---|---|---|---|---|
| Cell before this change | N5 | 0.110 | 0.150 | `probe_base` |
| Switching pair on a mirrored tail, 128 fins | N5 | 0.100 | 0.155 | `probe_t128r2` |
| One inverter of 4 fins at each coupling capacitor | N5 | 0.077 | 0.108 | `probe_inv4` |
| One inverter of 8 fins at each coupling capacitor | N5 | 0.066 | | `probe_inv8` |
| Two inverters, 3 then 8 fins | N5 | 0.039 | | `probe_buf` |
| Two inverters, 3 then 8 fins | first inverter, N9 and N10 | 0.023, 0.020 | | `probe_buf` |
| Two inverters, 3 then 8 fins | second inverter, N12 | 0.012 | | `probe_buf` |

### Attempt 2: a switching pair on a tail

N5 and N6 were joined at a common source above a mirrored tail of 128 fins. The pair did not help. Its tail held the branch current constant through each clock edge, but the edge times at the driver (nominal and shifted runs of `probe_base` and `probe_t128r2` at tt) show why the distortion stays. Without a tail, a shift of N5 moves two of the four edge kinds (rising at odd boundaries by +0.68 ps, falling at even boundaries by -0.37 ps, for 10 mV at tt). With the pair, it moves all four edge kinds by about half as much (+0.34, -0.15, -0.28 and +0.23 ps), so the difference between even and odd widths is nearly the same. In both circuits the time shift is the threshold shift divided by the gate's slew where the branch current changes. The pair also failed the swing, because its tail runs in triode with the data switch and the clock switch above it. The swing fell to 384 mV at ss (`build/selector/sb_t128r2_ss`), and the specification's selector has no tail source. The attempt was not kept, and no `tx` or `tx_mismatch` run was made with it.

### Attempt 3: local clock buffers

The lane clock at the selector falls from 0.61 V to 0.22 V in about 12 ps at tt and then takes another 13 ps to reach 0.06 V (nominal run of `probe_base`), and the switch gates changed the branch current in that slow tail. A local buffer slices the lane clock at mid-rail, where it is steepest, and hands the gate a sharp edge. In the nominal runs at tt the falling gate slewed at 23 mV/ps at 0.45 V and at 12 mV/ps at 0.35 V before this change, and at 69 and 56 mV/ps with the buffer. The buffer's own devices add their share, which is still less than the share the switches lose. At tt the selector's estimated sigma falls from 1.56 ps (two switches at 0.110 ps/mV) to 0.73 ps (two switches at 0.039 ps/mV, eight buffer devices at 0.012 to 0.023 ps/mV, each drawn at 10 mV).

The cell's own bench (`benches/tx_selector/tx_selector_tran.spice`, runs `build/selector/a3_sel_tt`, `a3_sel_ss` and `a3_sel_ff`, schematic) gives the following, with the cell before this change in parentheses (runs `build/selector/base_tt`, `base_sel_ss` and `base_sel_ff`).

| Figure | tt | ss | ff |
|---|---|---|---|
| Eye width (UI) | 0.998 (1.000) | 0.950 (0.998) | 0.996 (1.000) |
| Swing (mV) | 488 (482) | 431 (424) | 522 (517) |
| Low-level ripple on equal bits (mV) | 65 (57) | 60 (52) | 60 (65) |
| Clock-pair current at the crossing, share of peak | 0.45 (0.47) | 0.50 (0.51) | 0.41 (0.43) |
| Bias settling (ns) | 1.5 (1.5) | 1.9 (2.1) | 1.1 (1.3) |
| Power (mW) | 0.70 (0.66) | 0.52 (0.49) | 0.94 (0.91) |

The `tx` bench (`signoff sim signoff/coulane.toml tx --corner C`, runs `build/selector/a3_tx_tt`, `a3_tx_ss` and `a3_tx_ff`, schematic) passes its rows at every corner. The figures of the clean-clone sign-off run of 2381fd8 are in parentheses.

| Figure | tt | ss | ff |
|---|---|---|---|
| Selector eye width (UI) | 0.960 (0.994) | 0.943 (0.995) | 0.968 (0.994) |
| Selector eye height, differential (mV) | 956 (940) | 834 (800) | 1019 (986) |
| Even/odd distortion at the driver output (ps) | 0.49 (0.37) | 0.79 (0.57) | 0.67 (0.40) |
| High level at the RX end (mV) | 284 (284) | 264 (261) | 303 (301) |
| Source impedance (ohm) | 20.5 (20.5) | 28.7 (28.7) | 14.8 (14.8) |

The buffer delays the switch gates by about 16 ps (the gate's mid-level crossing lags the lane clock's by 12 ps, where before it led by 4 ps, in the nominal runs of `probe_buf` and `probe_base` at tt), so the selector picks each bit later against the retimer's output latches, and the selector eye loses 0.03 to 0.05 UI. The eye stays above the 0.8 UI limit at ss.

The mismatch bench (`signoff sim signoff/coulane.toml tx_mismatch --corner C`, runs `build/selector/a3_mm_tt` and `a3_mm_ss`, schematic) gives the following, with the runs of the symptom in parentheses. The eight buffer devices take their draws after N6, so seeds keep their draws up to the selector's switches, and the pre-driver, driver and clock lane draw differently from before.

| Figure | tt | ss |
|---|---|---|
| Worst distortion, with its sign (ps) | +4.056 (+5.895), seed 4 | +6.073 (+8.112), seed 4 |
| Mean over the seeds (ps) | -0.143 (0.359) | -0.079 (0.931) |
| Sigma over the seeds (ps) | 1.630 (1.899) | 2.365 (2.479) |
| Nominal devices (ps) | -0.436 (-0.059) | -0.536 (0.407) |
| Next worst seeds (ps) | +3.272 (15), -2.294 (18) | +4.691 (15), -3.303 (18) |
| Worst clock lane duty error (ps) | 7.464 (10.139) | 6.089 (6.949) |
| CPU time of the run, 21 decks (s) | 873 | 913 |

An earlier run at tt with a netlist written by hand (the same devices without junction areas on the buffer, `build/selector/mm_buf_tt`) gave +4.199 ps in seed 4 and a sigma of 1.667 ps.

The worst seed improved by 1.8 ps at tt and 2.0 ps at ss, but the row is still missed at both corners. Seed 4 draws 33.4 mV between N5 and N6, 2.4 times the sigma of that difference. The sigma over the seeds fell less than the sensitivities predict, so the rest of the path now carries most of it.

Seed 4 was run again with the draws kept in one block at a time (the bench's `only` selection through `run_seed`, runs `build/selector/a3_attrib_tt` and `a3_attrib_ss`, schematic). Each figure holds the nominal distortion, -0.436 ps at tt and -0.536 ps at ss.

| Draws kept | tt (ps) | ss (ps) |
|---|---|---|
| Every device | +4.056 | +6.073 |
| Clock buffer | +2.154 | +3.256 |
| Selector | +1.226 | +1.976 |
| Selector clock switches N5 and N6 | +0.796 | +1.343 |
| Selector clock buffers N9 to N16 | -0.176 | -0.276 |

The clock buffer's draws now give seed 4 more than the selector's. Before this change the same draws gave +1.496 ps at tt, with a nominal of -0.059 ps. The likely cause is that the switch gates now follow a mid-rail slice of the lane clock, so the duty error that the clock buffer's mismatch puts on CK reaches the selector more fully than it did through the slow tail. This was not checked further. Holding 4 ps at ss therefore also needs the clock buffer's share to fall, which is outside this cell.

## Status

Not met. The row `driver_pwd_mismatch` stays on the pending list with the figures above. The local clock buffers are kept, because every `tx` row passes at every corner and the worst seed improved at both corners of the row. With them the CK pin of the cell presents 0.42 fF at tt instead of 2.39 fF (`input_clock_ff` of `benches/tx_selector/tx_selector_peaking.spice`, runs `build/selector/a3_peak_tt` and `base_peak_tt`), so the spine carries a lighter load in every lane.
