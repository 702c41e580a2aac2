# RX deserialiser: fewer transistors

## Cost

The lane deck's CPU time goes almost entirely into evaluating its transistors, and the deserialiser held 380 of the deck's 1413. Only the two clock dividers (148) were needed for the divide and the slip. The other 232 were an inverter and 23 copies of `cmos_latch`, a static latch of 10 transistors that was sized for the TX serialiser's selector inputs. Eight of those latch pairs did nothing but act as flip-flops, and every latch carried a keeper that the deserialiser's rates do not need.

## Design

The split is unchanged. The even retime latch still moves even onto the odd window at each CK rise, each stream is still split by 2 on `clock_4g` and again on `clock_2g`, and every output still holds around the rising edge of `clock_2g`. Two new leaf cells take the place of the latches after the retime stage.

| Cell | Transistors | Use |
|---|---|---|
| `c2mos_flop` | 8 | two clocked inverters in series, taking d at the rising edge of `clock` |
| `c2mos_latch` | 6 | a clocked inverter and an output inverter, open while `clock` is high |

Both keep their state on a gate while closed. In the deserialiser no stored node is left undriven for longer than half a `clock_2g` period (250 ps). With the input held and each cell closed for 2 ns, the stored nodes moved by at most 22 mV at ss (125 C), 6 mV at tt and 5 mV at ff, and every one ended within 24 mV of its rail (`tools/sim.py benches/rx_deserialiser/dynamic_hold_tb.spice --corner C`, runs `build/deser/hold_C`, schematic).

| Stage | Before | After |
|---|---|---|
| Lane clock complement | inverter, 2 | inverter, 2 |
| Lane dividers | 2 `clock_divider`, 148 | 2 `clock_divider`, 148 |
| Even retime | `cmos_latch`, 10 | `cmos_latch`, 10 |
| Split on `clock_4g` | 10 `cmos_latch`, 100 | 4 `c2mos_flop` and 2 `c2mos_latch`, 44 |
| Split on `clock_2g` | 12 `cmos_latch`, 120 | 4 `c2mos_flop` and 4 `c2mos_latch`, 56 |
| Total | 380 | 260 |

The even retime latch stays the static `cmos_latch`, because the slicer's resolve time was measured with it on q and it decides which late decisions are taken. The lane deck falls from 1413 to 1293 transistors.

The odd slicer's q now drives two flop inputs of 2 + 2 fins in place of two latch inputs of 4 + 4 fins, so it carries half the gate load it had. The even slicer's q is loaded as before. The slicer bench and the resolve sweep load q with the retime latch and one open `c2mos_flop` input, which is more than either slicer's q now carries. The offset bench loads its odd slicer with the two split flops.

## Figures

All figures come from the schematics with estimated wire loads. The "before" runs used the tree of commit f8ceb3f and the "after" runs that of commit 600edd2.

The deserialiser bench (`tools/sim.py benches/rx_deserialiser/rx_deserialiser_tb.spice --corner C`, then `check_bytes.py`) found every byte at every corner, with the same slip and the same byte offset after reset. Runs `build/deser/base_tb_C` (tt also `base2_tb_tt`) and `build/deser/final_tb_C`.

| Corner | Byte errors, before / after | Slip shift (bits) | Byte offset after reset | Setup, before / after (ps) | Hold, before / after (ps) | Valid window, before / after (ps) |
|---|---|---|---|---|---|---|
| tt | 0 / 0 of 18 | 2 / 2 | 2 / 2 | 139.4 / 129.9 | 251.9 / 248.5 | 391.3 / 378.3 |
| ss | 0 / 0 of 18 | 2 / 2 | 2 / 2 | 145.8 / 132.4 | 248.0 / 244.4 | 393.8 / 376.8 |
| ff | 0 / 0 of 18 | 2 / 2 | 2 / 2 | 134.5 / 127.7 | 253.5 / 250.0 | 388.0 / 377.7 |

The valid window lost about 13 ps because the outputs `data4` to `data7` now come through the lighter latch, and it stays above the 350 ps of each 500 ps that the RTL's flops are given.

The first split stage takes `even_late` and `odd` at the edges of `clock_4g`. At ss in the same bench, `even_late` changed at least 36.2 ps after such an edge and 81.9 ps before the next (32.3 and 86.8 ps before the change), and `odd` 51.9 and 68.9 ps (46.8 and 74.5 ps). The margins moved by about 4 ps towards hold, which fits the earlier edges of a lighter `clock_4g` (runs `build/deser/probe_old_ss` and `probe_new_ss`, the bench with these nodes written out).

| Corner | Supply power, before / after (uW) |
|---|---|
| tt | 135.1 / 92.4 |
| ss | 125.0 / 83.6 |
| ff | 157.0 / 106.9 |

At tt the supply current fell from 193.1 to 132.0 uA (runs `base2_tb_tt` and `final_tb_tt`, which print it). The supply figures are averages from 2 to 6 ns and include both lane dividers.

The lane divider clock window at ss (`benches/rx_deserialiser/clock_window.py --corner ss`) was run twice on each tree. The bench of commit f8ceb3f counts lost divider pulses from 1 to 3 ns with the slicer outputs held low (runs `build/deser/window_ss_base` and `window_ss_new`). The bench of commit 7ace6c1 also drives PRBS7 slicer outputs timed from CK's edges and counts wrong bits from 1 to 4 ns (runs `build/deser/bytes_ss_base` and `bytes_ss_new`).

| Bench | CK high kept, before (ps) | CK high kept, after (ps) | First failing case |
|---|---|---|---|
| pulses only | 28.8 to 83.9 | 28.8 to 83.9 | 88.9 ps loses all 16 pulses |
| pulses and bytes | 28.9 to 84.1 | 28.9 to 84.1 | 89.1 ps loses all 24 pulses and 40 bits |

Every kept case had no wrong bit, and the three cases whose period moved by 5 ps each cycle lost no pulse and no bit. The upper end of the window is the clock divider's own limit, so a CK high time of 92 ps at ss is not kept by either tree.

The slicer bench (`tools/sim.py benches/strongarm_slicer/strongarm_slicer_tb.spice --corner C`, runs `build/deser/slicer_base_C` and `slicer_new_C`) made no error in 18 decisions at any corner with either load.

| Corner | 2 mV clock to q, before / after (ps) | 20 mV clock to q, before / after (ps) | Slicer power, before / after (uW) |
|---|---|---|---|
| tt | 44.1 / 43.6 | 36.4 / 36.0 | 40.7 / 40.4 |
| ss | 63.5 / 62.9 | 51.9 / 51.5 | 36.1 / 35.8 |
| ff | 32.4 / 32.0 | 26.8 / 26.4 | 47.7 / 47.2 |

The resolve sweep at ss (`benches/strongarm_slicer/resolve_sweep.py --corner ss`, runs `build/deser/resolve_ss_base` and `resolve_ss`, fitted by `tools/plan_costs.py slicer --eye ss=157.3 --noise-mv 1 --offset-mv 3`) gave a regeneration time constant of 5.45 and 5.44 ps and 2 mV resolved in 63.5 and 63.0 ps before and after. The decision has at least 68.3 and 67.3 ps, in which it resolves 0.80 and 0.86 mV, so the chance of a metastable decision stays below 1e-1200 with 1 mV rms noise. The sweep was not run at tt and ff.

The lane bench at tt (`benches/lane/lane.py --corner tt`, runs `build/deser/lane_tt_base` and `build/deser/lane_tt`) trained both trees to the same codes (deskew 52, references 40 and 41) and compared 1024 bits with no error in each. Both found their bytes at a lag of 23, and the eye at the slicer input was 182.8 mV and 0.736 UI in both. The data lane's power fell from 3.553 to 3.506 mW and the link's energy from 0.2628 to 0.2599 pJ/bit.

## CPU time

The deserialiser bench at tt took a median of 35.1 CPU s with the new deserialiser against 52.3 s with the old one, a ratio of 0.67 (three runs of each in turn on the same ngspice build, decks `build/deser/cpu_new` and `build/deser/cpu_old`, whole-process figures). The lane's run 0 deck at tt (decks `build/deser/cpu_lane_new` and `cpu_lane_old`, the same run of each tree as above) took a median of 218.7 CPU s against 234.3 s in three runs of each taken in turn, but the ratios of the pairs ran from 0.89 to 1.12 with a median of 1.07, because other simulations loaded the machine unevenly. Run once more side by side with ngspice's own accounting (runs `build/deser/stats_lane_new` and `stats_lane_old`), both decks took 27728 time points and 84043 and 84383 iterations, on 4194 and 4494 equations, and the new deck spent 205.5 s in the transient against 221.3 s, 180.2 s of it in device load against 194.4 s. That is 7 % less, as expected from 120 fewer of the deck's transistors.

## Status

The sign-off configuration and the lane bench's list of cells must name `c2mos_flop` and `c2mos_latch` before the lane, model, duty and offset benches can run under sign-off with the new deserialiser. The lane bench ran at tt only, and the offset and duty benches ran only as the decks that its extraction and settle step take from them. The offset, duty and model benches themselves, the lane at ss and ff and the resolve sweep at tt and ff were not run with the new cells. Crosstalk onto the dynamic nodes is not simulated, because the deck carries wire loads to ground only, so a layout must keep aggressor wires away from the flops' and latches' stored nodes.
