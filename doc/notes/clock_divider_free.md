# Free clock divider

`clock_divider_free` is the rebuilt clock divider without its slip path. It keeps the toggle, the reset and the output stage of `clock_divider` and drops the two-flop synchroniser and the four hold gates, so the master transmission gate takes `out` directly. It has 26 devices against 46. It is placed wherever a divider never slips: the three TX dividers in `tx_clocking`, the three RX common dividers in `rx_clock` and the second divider of `rx_deserialiser`. The deserialiser's lane divider, which takes `slip`, stays `clock_divider`.

| Port | Direction | Use |
|---|---|---|
| clock | in | input clock, divided on its rising edge |
| reset | in | high holds `out` low and `outb` high |
| out, outb | out | complementary half-rate clock |
| vdd, vss | supply | |

The slip path loaded both local clock nodes with 8 fins of gates, and its hold gates loaded the master. With the slip cell's sizes the free cell switched about 1 ps earlier, and a reset release ramp that started 8 to 12 ps after a clock edge came too late for that edge, where the slip cell still took it. The input inverter is therefore 2 fins a side in place of 3 and the master set stack 1 fin in place of 2. Every clock-to-out delay then lies within 0.6 ps of the slip cell's at tt, ss and ff, and both cells take a late release at the same edge. Note that the input clock now sees 4 fins in place of 6, so a stage that drives a free divider switches slightly earlier than before.

## Results

The block figures come from the schematic with estimated wire loads and junction areas. The free cell was run on `benches/clock_divider_free/clock_divider_free_tb.spice` and the slip cell on `benches/clock_divider/clock_divider_tb.spice`, both with `tools/sim.py --corner C` (run folders `build/freediv/free_C` and `build/freediv/slip_C`). Both benches load `out` with 12 latch clock pins and the next divider and `outb` with 12 latch clock pins, which covers the deserialiser's second divider and exceeds the load of every TX and RX common divider. The slip bench holds `slip` low until 2.52 ns, after every figure in the table. Skew is `out` rising less `outb` falling, then `out` falling less `outb` rising.

| Figure | Slip tt | Free tt | Slip ss | Free ss | Slip ff | Free ff |
|---|---|---|---|---|---|---|
| Skew out rise, outb fall (ps) | 1.26 | 0.86 | 0.84 | 0.55 | 1.10 | 0.80 |
| Skew out fall, outb rise (ps) | 0.06 | 0.19 | 0.19 | 0.26 | 0.19 | 0.22 |
| Clock to out, rise / fall (ps) | 31.8 / 31.9 | 31.8 / 31.9 | 42.0 / 43.3 | 42.1 / 42.8 | 24.6 / 24.5 | 24.6 / 24.4 |
| Clock to outb, rise / fall (ps) | 31.9 / 30.5 | 31.7 / 31.0 | 43.2 / 41.2 | 42.6 / 41.5 | 24.3 / 23.5 | 24.2 / 23.8 |
| First out rise after release (input rise) | 1 | 1 | 1 | 1 | 1 | 1 |
| First out2 rise of the next divider | 1 | 1 | 1 | 1 | 1 | 1 |
| Out under reset, highest (mV) | 47 | 37 | 41 | 33 | 52 | 41 |
| Power at 8 GHz with its loads (mW) | 0.0406 | 0.0367 | 0.0349 | 0.0316 | 0.0486 | 0.0438 |

The largest clock-to-out difference is `outb` rising at ss, 0.57 ps earlier than in the slip cell. The first `out` rise after the release lies within 0.5 ps of the slip cell's at every corner.

## Reset release close to a clock edge

A reset release is sampled by the first rising edge of the clock, as in the slip cell. Both benches were run at ss with the 15 ps release ramp started between 454 and 486 ps, against the clock edge at 469.7 ps (`tools/sim.py` with `--param release=...` on copies of the two benches, run folders `build/freediv/rel/clock_divider_tb_ss_*` and `free_s2_ss_*`). The table gives the first `out` rise.

| Ramp start (ps) | 454 | 470 | 474 | 478 | 482 | 486 |
|---|---|---|---|---|---|---|
| Slip cell (ps) | 515.5 | 535.4 | 540.7 | 547.7 | 559.8 | 633.2 |
| Free cell (ps) | 514.9 | 534.5 | 539.3 | 545.5 | 554.5 | 630.1 |

The free cell's first cut, with the slip cell's set stack of 2 fins, missed the first edge for ramps that started at 478 and 482 ps (free clock divider note on the late reset release).

At tt (clock edge at 469.0 ps) both cells took the first edge for ramps that started at 474 and 478 ps and the next edge for 482 and 486 ps, and at ff (edge at 468.4 ps) the first edge for 470 and 474 ps and the next for 478 and 482 ps. The first rises of the two cells lie within 7 ps of each other in every one of these runs (`build/freediv/rel/slip_C_*` and `free_s2_C_*`).

## Placement in the lane slice

Flattened through `spice/lane_slice.spice` and its levels, the lane slice holds 1229 transistors with eight slip dividers and 1089 with one slip divider and seven free dividers.

The downstream benches were run at ss before and after the placement, from the schematic (run folders `build/freediv/*_ss_before` and `*_ss_after`).

| Bench | Slip cell | Free cell |
|---|---|---|
| TX clocking: 4, 2 and 1 GHz clocks after the root of CK (ps) | 21.2, 55.3, 548.8 | 21.2, 55.4, 549.3 |
| TX clocking: CK duty error, CK skew, spine delay (ps) | -1.32, 1.26, 13.42 | -1.29, 1.27, 13.42 |
| TX clocking: clock_in capacitance (fF) | 1.69 | 1.59 |
| TX serialiser: errors over 304 bits, first 2 GHz rise after reset (ps) | 0, 1015.2 | 0, 1015.2 |
| TX serialiser: setup margin, 4 GHz and 2 GHz delays (ps) | 26.08, 5.45, 33.72 | 26.06, 5.44, 33.77 |
| Deserialiser: errors, bytes, slip shift (bits), byte offset after reset | 0, 18, 2, 2 | 0, 18, 2, 2 |
| Deserialiser valid window, setup and hold (ps) | 390.5, 138.0, 252.5 | 391.0, 139.0, 252.0 |
| TX: selector eye width (UI), even/odd distortion (ps) | 0.9445, 0.781 | 0.9445, 0.778 |
| TX: retimer setup and hold (ps) | 61.19, 56.54 | 61.78, 56.63 |
| TX mismatch at tt, 20 seeds: worst and sigma of the even/odd distortion (ps) | 3.849, 1.667 | 2.487, 1.316 |

The rows come from `tools/sim.py benches/tx_clocking/tx_clocking_tb.spice --corner ss`, `benches/tx_serialiser/run.py --clocking --corner ss`, `tools/sim.py benches/rx_deserialiser/rx_deserialiser_tb.spice --corner ss` with `check_bytes.py`, and `benches/tx/tx.py --corner ss` (run folders `txclk_ss_*`, `txser_ss_*`, `deser_ss_*` and `tx_ss_*`). The mismatch row comes from `benches/tx_mismatch/tx_mismatch.py --corner tt` (`build/freediv/mm_tt_before` and `mm_tt_after`), whose divider is the TX divider. The free cell has 20 fewer devices to draw, so every later device gets a different draw, and the two columns of that row are not a paired comparison.

## Simulation cost

`benches/tx_clocking/tx_clocking_tb.spice` at ss was timed with its three dividers as free cells and as slip cells, five runs of each in turn, on the fast ngspice build with one thread. The median CPU time fell from 10.64 s to 8.01 s, a ratio of 0.76 (0.72 to 0.96). The slip deck was a copy of the bench that includes the unplaced `tx_clocking` level (`build/freediv/old`). The lane deck was not timed.
