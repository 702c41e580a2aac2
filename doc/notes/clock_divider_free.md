# Free clock divider

`clock_divider_free` is the rebuilt clock divider without its slip path. It keeps the toggle, the reset and the output stage of `clock_divider` and drops the two-flop synchroniser and the four hold gates, so the master transmission gate takes `out` directly. It has 26 devices against 46. It is placed wherever a divider never slips: the three TX dividers in `tx_clocking`, the three RX common dividers in `rx_clock` and the second divider of `rx_deserialiser`. The deserialiser's lane divider, which takes `slip`, stays `clock_divider`.

| Port | Direction | Use |
|---|---|---|
| clock | in | input clock, divided on its rising edge |
| reset | in | high holds `out` low and `outb` high |
| out, outb | out | complementary half-rate clock |
| vdd, vss | supply | |

The slip path loaded both local clock nodes with 8 fins of gates, so with the slip cell's local clock sizes the free cell switched about 1 ps earlier than the slip cell. The input inverter is therefore 2 fins a side in place of 3 and the buffer's NMOS 2 fins in place of 3, which brings every clock-to-out delay within 1 ps of the slip cell's at tt, ss and ff. Note that the input clock now sees 4 fins in place of 6, so a stage that drives a free divider switches slightly earlier than before.

## Results

The block figures come from the schematic with estimated wire loads and junction areas. The free cell was run on `benches/clock_divider_free/clock_divider_free_tb.spice` and the slip cell on `benches/clock_divider/clock_divider_tb.spice`, both with `tools/sim.py --corner C` (run folders `build/freediv/free_C` and `build/freediv/slip_C`). Both benches load `out` with 12 latch clock pins and the next divider and `outb` with 12 latch clock pins, which covers the deserialiser's second divider and exceeds the load of every TX and RX common divider. The slip bench holds `slip` low until 2.52 ns, after every figure in the table. Skew is `out` rising less `outb` falling, then `out` falling less `outb` rising.

| Figure | Slip tt | Free tt | Slip ss | Free ss | Slip ff | Free ff |
|---|---|---|---|---|---|---|
| Skew out rise, outb fall (ps) | 1.26 | 0.75 | 0.84 | 0.35 | 1.10 | 0.75 |
| Skew out fall, outb rise (ps) | 0.06 | 0.29 | 0.19 | 0.45 | 0.19 | 0.27 |
| Clock to out, rise / fall (ps) | 31.8 / 31.9 | 31.5 / 31.7 | 42.0 / 43.3 | 41.7 / 42.6 | 24.6 / 24.5 | 24.4 / 24.2 |
| Clock to outb, rise / fall (ps) | 31.9 / 30.5 | 31.4 / 30.8 | 43.2 / 41.2 | 42.2 / 41.4 | 24.3 / 23.5 | 24.0 / 23.6 |
| First out rise after release (input rise) | 1 | 1 | 1 | 1 | 1 | 1 |
| First out2 rise of the next divider | 1 | 1 | 1 | 1 | 1 | 1 |
| Out under reset, highest (mV) | 47 | 41 | 41 | 39 | 52 | 46 |
| Power at 8 GHz with its loads (mW) | 0.0406 | 0.0365 | 0.0349 | 0.0314 | 0.0486 | 0.0436 |

The largest clock-to-out difference is `outb` rising at ss, 0.97 ps earlier than the slip cell. The first `out` rise after the release comes 0.6 to 0.8 ps earlier than in the slip cell at every corner, at the same input edge. The reset release window close to a clock edge (clock divider rebuild note, section on reset release) was not measured again for the free cell.

## Placement in the lane slice

Flattened through `spice/lane_slice.spice` and its levels, the lane slice holds 1229 transistors with eight slip dividers and 1089 with one slip divider and seven free dividers.

The downstream benches were run at ss before and after the placement, from the schematic (run folders `build/freediv/*_ss_before` and `*_ss_after`).

| Bench | Slip cell | Free cell |
|---|---|---|
| TX clocking: 4, 2 and 1 GHz clocks after the root of CK (ps) | 21.2, 55.3, 548.8 | 20.9, 54.7, 548.1 |
| TX clocking: CK duty error, CK skew, spine delay (ps) | -1.32, 1.26, 13.42 | -1.29, 1.27, 13.42 |
| TX clocking: clock_in capacitance (fF) | 1.69 | 1.59 |
| TX serialiser: errors over 304 bits, first 2 GHz rise after reset (ps) | 0, 1015.2 | 0, 1014.4 |
| TX serialiser: setup margin, 4 GHz and 2 GHz delays (ps) | 26.08, 5.45, 33.72 | 26.06, 5.09, 33.36 |
| Deserialiser: errors, bytes, slip shift (bits), byte offset after reset | 0, 18, 2, 2 | 0, 18, 2, 2 |
| Deserialiser valid window, setup and hold (ps) | 390.5, 138.0, 252.5 | 390.5, 138.6, 251.9 |
| TX: selector eye width (UI), even/odd distortion (ps) | 0.9445, 0.781 | 0.9444, 0.779 |
| TX: retimer setup and hold (ps) | 61.19, 56.54 | 62.11, 56.28 |

The rows come from `tools/sim.py benches/tx_clocking/tx_clocking_tb.spice --corner ss`, `benches/tx_serialiser/run.py --clocking --corner ss`, `tools/sim.py benches/rx_deserialiser/rx_deserialiser_tb.spice --corner ss` with `check_bytes.py`, and `benches/tx/tx.py --corner ss` (run folders `txclk_ss_*`, `txser_ss_*`, `deser_ss_*` and `tx_ss_*`).

## Simulation cost

`benches/tx_clocking/tx_clocking_tb.spice` at ss was timed with its three dividers as free cells and as slip cells, five runs of each in turn, on the fast ngspice build with one thread. The median CPU time fell from 8.95 s to 6.33 s, a ratio of 0.71 (0.65 to 0.80). The slip deck was a copy of the bench that includes the unplaced `tx_clocking` level (`build/freediv/old`). The lane deck was not timed.
