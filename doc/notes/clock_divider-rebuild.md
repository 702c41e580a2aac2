# Clock divider: rebuild with 46 devices

The divider is a master-slave toggle on dynamic nodes. The master (`toggle_master`) takes `out` through a transmission gate while the clock is low. While the clock is high, two slave gates copy the NOR of the master (`toggle_masterb`) onto `toggle_slave_a` and its inverse (`toggle_master_copy`) onto `toggle_slave_b`, and `outb` and `out` each come from one inverter on one of these nodes. Both slave nodes are written from driven nodes that settled during the low phase, through equal gates in the same clock phase, so `out` and `outb` start switching at the same time. The input clock sees one inverter of 3 fins, as before.

You can use the cell exactly as the old one. Its ports and their order are unchanged.

| Port | Direction | Use |
|---|---|---|
| clock | in | input clock, divided on its rising edge |
| reset | in | high holds `out` low and `outb` high |
| slip | in | a rising edge swallows one input cycle |
| out, outb | out | complementary half-rate clock |
| vdd, vss | supply | |

## Reset

Reset acts after the master, as in the old cell. The NOR holds `toggle_masterb` low, so the slave gates write `out` low. While the clock is high, a PMOS stack on `resetb` sets the master, so a release during the high phase changes nothing until the master has taken `out` in the next low phase. A release during the low phase lets the NOR rise at once. The first rise of `out` therefore comes at the first input rise after the release, as in the old cell. With no input clock, as in every divider behind another divider, `Nreset_slave_a` and `Nreset_slave_b` hold the slave nodes, so `out` is low under reset from an all-zero start. The synchroniser is not reset, so such a divider passes `out` into its master through the PMOS half of the master gate alone until its first clock pulse writes `sync_slave`. From an all-zero start the master then sits near the PMOS threshold, and the first edge was still the right one on every bench run for this note. From a random start with a held hold gate, a divider without an input clock can start one cycle late, in the old cell as in the new one.

## Slip

A slip is taken as in the old cell. Two flip-flops on the local clock (`sync_*`, `delay_*`) sample `slip` at each rising edge. For one low phase after the rise that first sees `slip` high, `sync_q` is high and `delay_q` is still low, and the four hold gates in series with the master input are off. The master then keeps its value, so the next rising edge leaves `out` unchanged and one input cycle is swallowed. A pulse of any length swallows exactly one cycle. Note that the sampled level has half a clock cycle to settle before it may close the master, where the old cell's hold multiplexer gave it nearly a full cycle. Swallowed and kept edges fall on the same input edges as with the old cell (`edge_after_short` and `edge_after_long` agree within 5 ps at every corner). With the 125 ps slip pulse moved in 10 ps steps over one input period at ss, both cells swallow the input cycle after the rise at 2.72 ns for a pulse that starts up to 2590 ps, and the one after the rise at 2.845 ns for a later start, and every later edge of the two cells lies within 5 ps (run folders `build/divider/slip_old_ss_*` and `slip_new_ss_*`).

## Device count

The synchroniser and the hold gates take 20 of the 46 devices, the toggle with its reset 22 and the local clock 4. A cell of about 25 devices is possible only without the second flip-flop of the slip path, and then a slip edge close to a clock edge can give zero or two swallows, so that path was kept. Only the deserialiser's 4 GHz divider uses `slip`, so the other seven instances are now `clock_divider_free`, the same divider without the slip path (free clock divider note).

The lane slice, flattened through `spice/lane_slice.spice` and its levels, holds eight dividers (three in `tx_clocking`, three in `rx_clock`, two in `rx_deserialiser`).

| | Old cell | New cell |
|---|---|---|
| Devices in one divider | 74 | 46 |
| Transistors of the eight dividers | 592 | 368 |
| Transistors of the lane slice | 1413 | 1189 |

## Results

Every figure comes from the schematic with estimated wire loads and junction areas. The block figures come from `benches/clock_divider/clock_divider_tb.spice`, run with `tools/sim.py --corner C`, the old cell of commit f8ceb3f given through `SIGNOFF_NETLIST`. The bench loads `out` with 12 latch clock pins and the next divider and `outb` with 12 latch clock pins, which is the deserialiser's 2 GHz divider with the next divider added. Skew is `out` rising less `outb` falling, then `out` falling less `outb` rising.

| Figure | Old tt | New tt | Old ss | New ss | Old ff | New ff |
|---|---|---|---|---|---|---|
| Skew out rise, outb fall (ps) | -1.71 | 1.26 | -2.42 | 0.84 | -1.50 | 1.10 |
| Skew out fall, outb rise (ps) | 0.10 | 0.06 | 2.57 | 0.19 | -0.29 | 0.19 |
| Clock to out, rise / fall (ps) | 34.8 / 35.8 | 31.8 / 31.9 | 46.7 / 49.9 | 42.0 / 43.3 | 26.8 / 27.4 | 24.6 / 24.5 |
| Clock to outb, rise / fall (ps) | 35.7 / 36.6 | 31.9 / 30.5 | 47.3 / 49.2 | 43.2 / 41.2 | 27.7 / 28.3 | 24.3 / 23.5 |
| First out rise after release (input rise) | 1 | 1 | 1 | 1 | 1 | 1 |
| First out2 rise of the next divider | 1 | 1 | 1 | 1 | 1 | 1 |
| Slip shift, short and long pulse (ps) | 125.0, 125.0 | 125.0, 125.0 | 125.0, 125.0 | 125.0, 125.0 | 125.0, 125.0 | 125.0, 125.0 |
| Power at 8 GHz with its loads (mW) | 0.0493 | 0.0406 | 0.0427 | 0.0349 | 0.0590 | 0.0486 |

The run folders are `build/divider/bench_old_tt`, `_ss`, `_ff` and `build/divider/news1d_tt`, `_ss`, `_ff`. The power is the divider's own supply over 1 to 2.5 ns, which includes charging the latch clock pins. The supply current at 8 GHz at tt is therefore 70 uA for the old cell and 58 uA for the new one.

Under reset `out` stays at or below 52 mV at every corner, against 1 mV for the old cell. The master is set while the clock is high, and its charge reaches `out` through the master gate when the clock falls. The bump grew with the width of the set stack in the sizing runs.

The clock window at ss (`benches/rx_deserialiser/clock_window.py --corner ss --jobs 2`, run folders `build/divider/window_ss_old` and `build/divider/window_ss_s1d`) was extended by a case at 95 ps of source high time. The old cell keeps every pulse from 28.8 to 83.9 ps of CK high time and loses all 16 at 88.9 and 93.9 ps. The new cell keeps every pulse over the whole sweep, 28.8 to 93.9 ps, and in the three cases whose period moves by 5 ps each cycle.

## Simulation cost

Two block decks at ss were timed side by side, each run in turn with the old and the new cell, on the fast ngspice build with one thread. The figures are medians of the CPU seconds of whole runs.

| Deck | Dividers | Old cell (s) | New cell (s) | New over old |
|---|---|---|---|---|
| `benches/tx_clocking/tx_clocking_tb.spice`, 5 pairs | 3 | 10.99 | 7.49 | 0.64 (0.55 to 0.79) |
| `benches/rx_deserialiser/rx_deserialiser_tb.spice`, 3 pairs | 2 | 42.13 | 38.49 | 0.91 (0.85 to 0.97) |

The decks are those of the run folders `build/divider/txclk_ss_old`, `txclk_ss_new`, `deser_ss_old` and `deser_ss_new`. The lane deck was not timed. Its transistor count falls by 16 %, which at 87 % of its CPU in device evaluation would save about 14 % of a lane run, an estimate that no run has checked.

## Downstream benches at ss

| Bench | Old cell | New cell |
|---|---|---|
| Deserialiser: errors, bytes, slip shift (bits), byte offset after reset | 0, 18, 2, 2 | 0, 18, 2, 2 |
| Deserialiser valid window (ps) | 393.8 | 390.5 |
| TX serialiser: errors over 304 bits, first 2 GHz rise after reset (ps) | 0, 1081.5 | 0, 1070.4 |
| TX serialiser: 4 GHz and 2 GHz divider delays (ps) | 44.5, 45.8 | 40.7, 41.7 |
| TX clocking: 4, 2 and 1 GHz clocks after ck (ps) | 72.3, 149.8, 214.6 | 63.2, 130.1, 186.7 |

The deserialiser rows come from `tools/sim.py benches/rx_deserialiser/rx_deserialiser_tb.spice --corner ss` and `check_bytes.py` (run folders `build/divider/deser_ss_old` and `deser_ss_new`), the serialiser rows from `benches/tx_serialiser/run.py --clocking --corner ss` (`build/divider/txser_ss_old` and `txser_ss_new`), the clocking row from `tools/sim.py benches/tx_clocking/tx_clocking_tb.spice --corner ss` (`build/divider/txclk_ss_old` and `txclk_ss_new`), whose clock buffer and spine figures did not move. The deskew code walk at ss (`benches/deskew_walk/deskew_walk.py --corner ss`, run folders `build/divider/walk_ss_old` and `walk_ss`) walks across the three upper code-bit carries with CK high from 37.0 to 86.4 ps. The old cell loses 1 lane divider pulse on the walk from 62 to 65, and the new cell loses none. With the new cell, `signoff sim signoff/coulane.toml tx --corner ss` gave a selector eye width of 0.9445 UI and an even/odd distortion of 0.776 ps (run folder `build/divider/signoff_tx_ss`).

## Reset release close to a clock edge

A reset release is sampled by the first rising edge of the clock. The block bench was run at ss with the 15 ps release ramp moved in steps towards the clock edge at 470 ps. The old cell still gives its first rise at that edge for a ramp that starts up to 466 ps, and the new cell for one that starts up to 482 ps, with a late first rise (run folders `build/divider/rel_old_ss_*` and `rel_fin_ss_*`). A release whose ramp starts between 3 ps before and 12 ps after a clock edge therefore starts the new cell one input cycle earlier than the old one. In 4 ps steps the old cell's limit lies between 462 and 466 ps at tt and at ff, and the new cell's between 478 and 482 ps at tt and between 474 and 478 ps at ff, with the clock edge at 469 ps (run folders `build/divider/rel_oldtt_tt_*`, `rel_fintt_tt_*`, `rel_oldff_ff_*` and `rel_finff_ff_*`). The divider bench starts its release ramp 70 ps and the deserialiser bench about 45 ps before a clock edge at the divider, and both cells start at the same edge there. The TX serialiser, lane and TX benches start theirs 20 ps before an edge of the clock source, ahead of the TX clock buffer. The edge at the divider pin was not measured in those benches, but in the TX serialiser bench both cells gave their first 2 GHz rise after the same input edge. The RX dividers of the lane deck get their clocks at a phase that the channel and the deskew code set, so there a release inside this window is possible.
