# Flow: setup at the lane FIFO crossing

The `flow` bench (`flow/flow.py`) takes `coulane_tx`, `rx_lane` and `rx_common` through the stock OpenROAD flow on the asap7 platform and times each routed block at the slow (WC) and fast (BC) library corners with the 5 % derate of its SDC. Three attempts were run on this machine, each as `python3 flow/flow.py --dir build/flowN` with two threads a block and the three blocks side by side. Every figure below is from the routed layout of the logic, read from the flow's own reports. None is a schematic or model figure.

## Attempts

| Attempt | Change | coulane_tx setup slow / fast (ps) | rx_lane setup slow / fast (ps) | rx_common setup slow / fast (ps) | Worst hold slow / fast (ps) | CPU s, wall |
|---|---|---|---|---|---|---|
| 1 | First constraints; each block's register read and lane status budgets as first guessed, abc at the 500 ps period, a buffer on every port | -17.7 / 114.3 | -83.7 / 4.7 | -388.1 / -234.4 | 38.6 / 12.3 | 3418, 12.4 min |
| 2 | Inter-block budgets taken from the launches that attempt 1 measured; abc at 200 ps (2 to 5 % fewer cells, the same OR chains in the sequencer); inputs buffered only | 3.0 / 124.9 | -84.0 / 4.7 | -55.7 / 97.7 | 31.4 / 9.3 | 3129, 11.0 min |
| 3 | The marker flag taken from the word handed out, as the logic needs (below); the lanes' `at_target` flags registered in `rx_common`; the counter compares split 570 / 620 ps | 3.0 / 124.9 | -811.7 / -596.3 | 9.3 / 102.1 | 32.4 / 9.6 | 2789, 9.8 min |

Each attempt routed every block with no violation left.

## What failed, and why

**The register read in `rx_common` (attempt 1, -388 ps).** The lane select, the lane's multiplexer and the 16-way OR back to the register port were budgeted as one combinational path of 1100 ps in a 1000 ps word clock. The lane now registers its read data, `rx_common` passes it straight out, and the budgets follow the launches that attempt 1 measured: the lane register out by 138 ps, status flags by 217 ps, kept phases by 162 ps and `at_target` by 398 ps after the word clock at the slow corner.

**The serialiser bytes of `coulane_tx` (attempt 1, -17.7 ps).** The serialiser takes each byte 0 to 250 ps after the 2 GHz edge at its port, so the block's clock tree (119 ps), its flop (94 ps) and the port buffer the flow puts on every output (26 ps) all fall inside those 250 ps. Without the port buffers on outputs, the bytes arrive with 3.0 ps to spare.

**The sequencer in `rx_common` (attempt 2, -55.7 ps).** Each lane's `at_target` is a compare late in the word clock, and the sequencer folds all sixteen through chains of four- and five-input OR gates into its next state. The flags now pass a register in `rx_common` first, so each move settles one word clock longer than `settle_words`. The logic bench passed all 40 of its cases with that register (run `build/logic_v1`, Verilator on parameters extracted at tt).

**The marker flag (attempt 2 is not a valid design).** The first constraints moved `marker_now` onto the registered word (`check_word`) so that it left the lane early. The logic bench then failed 38 of its 40 cases with every user word wrong (run `build/logic_check`). `rx_common` starts and stops the user's words on the same word clock edge as the marker word, so a flag one word late hands out one word off. Attempt 3 takes the flag from the word being handed out, as before.

**The lane FIFO crossing (attempt 3, -811.7 ps at slow and -596.3 ps at fast).** This is what remains. The FIFO restart places each write 250 to 750 ps ahead of its read. The word being read is handed out on the same edge, straight from the FIFO entry through the read multiplexer, the alignment select and the delay select. So the entry has 250 ps to reach every flop that takes it on that edge. It reaches the user-data flops 151.6 ps late and `align.previous` 101.0 ps late at slow, and the marker compare has a further 16-bit equality and the trip into `rx_common`. The bench holds the marker path to the same 250 ps bound as the rest of the crossing, less what `rx_common` needs after the port (650 ps, the status-flag budget), so the -811.7 ps states the whole of what `rx_common` would need as late. The figure is not a guess at how far a real marker would miss. The architecture asks for an entry-to-`rx_common` path of at most 250 ps, and no split of that between the two blocks closes at the slow corner. The word counter compares into the lane's reference search also miss, by 4.6 ps at slow (`references.*`).

## The at_target register taken out again

The register on the lanes' `at_target` flags in attempt 3 changed what the logic trains. On the same ss parameters (the lane bench's extraction of run `build/lane_ss_w4`), lane 7 kept the coarse phase of deskew code 22 (window 8 to 36) with the register and of code 57 (window 44 to 70) without it. The later lock searches start a word later, and another coarse window came out tallest. At code 22 the lane's CK high time before the first compared bit missed its 3 ps row at ss: 3.2 ps in the clean-clone run of commit 1759a8a, and 3.4 ps with a fourth start-up word and 576 bits a run (run `build/lane_ss_w4`, schematic). The extra word moves the first compared bit onto another aggressor pattern rather than onto a settled loop. The register was therefore taken out. Without it, the logic bench passed all 40 cases (run `build/logic_noat`), and the flow run `build/flow5` (only `rx_common` routed again; the other two blocks came from the cache) gives `rx_common` 5,159 cells and setup slacks of -60.2 ps at slow and +98.6 ps at fast, with hold slacks of +43.8 and +15.4 ps and no route violation. The sequencer's 16-way fold of `at_target` is again the worst path of `rx_common`.

## With the reference search's two sweeps

The reference search now keeps a window for each sweep direction and averages their ends (`doc/notes/reference_search-dac-settling.md`). In the flow run `build/flow6` (`rx_lane` and `rx_common` only, two threads each, 1,952 CPU s) `rx_lane` grew to 4,558 cells, 570.3 um2, with setup slacks of -813.6 ps at slow and -596.0 ps at fast at the same FIFO crossing and hold slacks of +24.5 and +4.0 ps. `rx_common` came out at 5,010 cells and met setup by 2.0 ps at slow and 98.0 ps at fast, with hold slacks of +35.6 and +11.2 ps. Both blocks routed with no violation left.

## What would close it (not built)

A read register on the 2 GHz clock between the FIFO and the window leaves only the read multiplexer in the crossing. It holds every word half a word clock longer: the model's worst latency at ss, 4.368 word clocks in the clean-clone run of commit 1c46a2d, would rise to about 4.87 against the specification's 5 (estimate). The marker flag would then have 500 ps from the middle 2 GHz edge to `rx_common`'s word clock edge. At the slow corner the register, the alignment select, the compare, 50 ps of wire and the sequencer's 16-way AND add up to about 530 ps (estimate from the gate delays of attempt 3), so the compare of the older byte of each word would also be taken a 2 GHz cycle early into a register. This changes the lane's alignment window, the latency row and the model, so both setup rows stay in `signoff/pending` with the figures of attempt 3.
