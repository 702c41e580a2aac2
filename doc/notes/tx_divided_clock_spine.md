# TX divided clock spine and buffer

The TX 4 GHz and 2 GHz clocks come from the shared dividers in `tx_clocking` and reach the sixteen data lanes' serialisers on a spine of their own beside the CK spine. Each of the four nets (`clock_4g`, `clock_4gb`, `clock_2g`, `clock_2gb`) runs on 800 um of 2 um wide upper metal in four sections of 10 ohm and 50 fF. The slice's data lane sits at the far end, and the other fifteen lanes hang at the taps, four, four, four and three of them. Each of those lanes adds its serialiser pins and 7 fF of local route. Every resistor follows `res_scale` and every route capacitor `wire_scale`.

The pins of one data lane were measured at the clock's mid level with its complement at rest (`benches/lane/divided_clock_load.spice`, schematic, runs `build/txclocks/load_tt` and `load_ss`). The operating point of that deck fails at ff, as that of the serialiser does at -40 C. The spine takes the larger net of each pair at tt, 1.5 fF on the 4 GHz pair and 3.2 fF on the 2 GHz pair.

| Net | tt (fF) | ss (fF) |
|---|---|---|
| clock_4g | 1.36 | 1.29 |
| clock_4gb | 1.47 | 1.31 |
| clock_2g | 3.14 | 2.94 |
| clock_2gb | 2.29 | 2.18 |

Each net of the 4 GHz pair carries about 330 fF at tt and each net of the 2 GHz pair about 356 fF. With doubled wire loads the pairs carry about 630 and 660 fF. That is far more than the divider's own output inverter (nfin=5 over nfin=4) is sized for.

## Buffer

Each pair has its own buffer of four inverters a side, the leaf cell `tx_divided_clock_buffer`, with pmos_slvt over nmos_lvt of equal fins as in the CK buffer. Its schematic is written by `cells/tx_divided_clock_buffer/make_schematic.py`, and `tx_clocking` places two of them.

| Stage | Fins (p and n each) | Reason |
|---|---|---|
| 1 | 2 | The divider sees less than its next divider's clock input, so a weaker divider still drives it |
| 2 | 10 | fanout of 5 |
| 3 | 48, with a cross-coupled pair of 12 | fanout of 5, and the pair pulls the crossings of the two outputs together against the divider's own skew |
| 4 | 384 | the spine root; at 160 the far lane's edges took 50 ps from 20 to 80 % at ss and the 4 GHz clock stopped 17 mV short of the rail |

At the far lane the edges take about 28 ps from 20 to 80 % at ss and 50 ps with doubled wire loads. The 1 GHz divider still takes the 2 GHz divider's own output, so the word clock does not wait for the buffer.

## Retimer window

The serialiser's retimer samples the 4:2 outputs on the rising edge of CK at the lane. Those outputs move a divider delay, a buffer delay, a spine delay and a 4:2 delay after the CK edge that moved the divider, less CK's own spine delay. With the first divider clocked from `ck`, the buffer and spine added about 74 ps at ss, so the 4:2 outputs moved 131 ps after CK and only 6.2 ps after the next edge (retimer hold 6.2 ps, run `build/txclocks/tx_t1_ss`, with the last stage at 160 fins).

The first divider now takes `clock_in`, the clock ahead of the 8 GHz buffer. The divided clocks' buffers and spines then stand in for the CK buffer's six inverters and its spine, which drive a similar load, so the two paths track over process, temperature and wire load. The divider's input adds about 0.5 fF to `clock_in`.

The tx bench reports the window as `retimer_setup_ps` and `retimer_hold_ps`. They are the shortest times from a mid-level crossing of the retimer's even or odd input to the next rising edge of CK at the lane, and from that edge to the next crossing. The latch's own setup and hold times are not subtracted.

| Corner | Setup before (ps) | Hold before (ps) | Setup after (ps) | Hold after (ps) |
|---|---|---|---|---|
| tt | 80.84 | 41.03 | 76.53 | 44.01 |
| ss | 62.05 | 56.79 | 57.92 | 59.70 |
| ss, wire_scale 2 | 47.52 | 64.61 | 30.20 | 80.88 |
| ff | 92.49 | 30.40 | 88.89 | 32.93 |

The before column is the tx bench on commit f8ceb3f with the window measurement added (runs `build/txclocks/tx_before_margin_*`), and the after column is the same bench with the spine and buffer (runs `build/txclocks/tx_after_*`). All are schematic figures from `signoff sim signoff/coulane.toml tx`. The smallest margin over the four cases moves from 30.4 ps (hold at ff) to 30.2 ps (setup at ss with doubled wire loads), because with doubled wire loads the divided clocks' path slows by more than CK's does.

## Results

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | ss 2x before | ss 2x after |
|---|---|---|---|---|---|---|---|---|
| Selector eye width (UI) | 0.9605 | 0.9604 | 0.9445 | 0.9444 | 0.9702 | 0.9688 | 0.9277 | 0.9278 |
| Driver distortion (ps) | 0.493 | 0.497 | 0.774 | 0.780 | 0.633 | 0.667 | 0.915 | 0.909 |
| 4 GHz clock at the far lane (V) | | -0.003 to 0.704 | | -0.001 to 0.667 | | -0.003 to 0.740 | | 0.020 to 0.648 |
| Data launch after the 2 GHz clock (ps) | 171 to 172 | 186 | 134 to 137 | 155 | 195 to 197 | 207 | 113 to 115 | 135 to 136 |

Before the change the divided clocks drove only the slice's serialiser, so the before column has no sixteen-lane load. The 2 GHz clock reaches the rail at every corner.

The TX shared clock path draws 3.9 mA more at tt (9.44 to 13.39 mA) and 3.8 mA more at ss (9.00 to 12.76 mA). These figures come from copies of the tx bench's run0 deck with `tx_clocking` on its own supply, averaged from 4 to 12 ns (runs `build/txclocks/shared_before_*` and `shared_after_*`, schematic). Short lane runs of eight measured words (`benches/lane/lane.py --runs 1 --words 8`, schematic) charge `vdd_tx_shared` as follows. Their eyes at the slicer input (187.1 mV and 0.742 UI at tt, 160.7 mV and 0.733 UI at ss) and their 0 errors in 64 bits do not change (runs `build/txclocks/lane_before_*` and `lane_after_*`).

| Corner | TX shared clock path before (mW) | After (mW) | Energy per bit before (pJ/bit) | After (pJ/bit) |
|---|---|---|---|---|
| tt | 6.61 | 9.36 | 0.2695 | 0.2803 |
| ss | 5.98 | 8.49 | 0.2146 | 0.2244 |

The tx_clocking testbench, whose divided clocks now drive the same spines, gives 15.84, 14.06 and 17.01 mW at tt, ss and ff against 13.12, 11.59 and 13.91 mW before. Its CK duty error moves from 0.94 to 1.05 ps at tt, from -1.22 to -1.30 ps at ss and from 0.62 to 0.81 ps at ff, because the divider's input now loads `clock_in` (runs `build/txclocks/clk_before_*` and `clk_after_*`, schematic).

The tx_mismatch bench, whose 4 GHz divider now takes `clock_in` as well, gives a worst distortion over 20 seeds of 4.092 ps at tt and 6.051 ps at ss, against 4.107 and 6.059 ps with the divider on `ck` (`signoff sim` runs `build/txclocks/mm_after_*` and `mm_before_*`, schematic).
