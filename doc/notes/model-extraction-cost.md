# Model: cost of the parameter extraction

The model bench and the lane bench run the extraction at each corner, the logic bench runs it at tt, and the model bench at ss runs it at ff too for the ramp, so CI runs it eight times. It first cost 25 to 30 CPU minutes a corner, and after a first cut about 750 to 800 CPU s a corner with the stock ngspice. A second cut brought it to 0.45 of that, and a third to 0.305 of it (the median of five pairs of runs at ss), with every model parameter within 0.92 % of the second cut's at tt, ss and ff.

## Where the CPU goes

The extraction at ss with the stock ngspice (`FARM_NGSPICE=0`), each deck timed by `/usr/bin/time` around its ngspice run and the whole extraction by `/usr/bin/time -v` around `benches/model/extract.py --corner ss` with two workers (schematic). The second cut is commit 84e42bb (run `build/extract3/before_ss`), and the third cut is the median of each deck over the five runs `build/extract3/final1_new` to `final5_new`.

| Deck | Second cut (CPU s) | Third cut (CPU s) | Change |
|---|---|---|---|
| Duty loop settle | 14.1 | 14.0 | none |
| Step deck | 79.3 | 57.0 | the selector's clock bias starts settled, no warm-up words, the record 4.56 ns instead of 5.56 ns |
| Deskew codes 0 and 127 | 11.3 | 5.3 | records of 0.9 ns instead of 1.4 ns |
| Deskew, other codes | 33.4 | 19.9 | 9 codes instead of 15 |
| Offsets, nominal DAC and four seeds | 30.5 | 19.5 | the DAC operating point once instead of twice |
| TX selector transient | 9.0 | 9.4 | none |
| Extraction, user and system CPU | 179.1 | 129.9 | |

The deck times of one version move by up to a factor of 2 between runs, because other simulations share the machine (the unchanged duty deck took 10.3 to 17.5 s in the runs of the third cut, and the unchanged offset seeds 16 to 23 s). The step deck's count of time points does not depend on the load. It fell from 3386 to 2787 at ss and from 3584 to 2954 at tt (runs `build/extract3/before_ss` and `final1_new`, `head_tt_fast` and `final_tt_fast`).

The third cut and the extraction of commit f8ceb3f, before the second cut, were run in turn at ss, five times each, each pair one after the other and timed as whole processes:

| Pair | Third cut (CPU s) | Commit f8ceb3f (CPU s) | Ratio | Runs |
|---|---|---|---|---|
| 1 | 111.8 | 366.7 | 0.305 | `build/extract3/final1_new`, `final1_base` |
| 2 | 143.4 | 407.2 | 0.352 | `build/extract3/final2_new`, `final2_base` |
| 3 | 122.5 | 437.6 | 0.280 | `build/extract3/final3_new`, `final3_base` |
| 4 | 142.9 | 417.7 | 0.342 | `build/extract3/final4_new`, `final4_base` |
| 5 | 129.9 | 464.2 | 0.280 | `build/extract3/final5_new`, `final5_base` |

The median ratio is 0.305 (0.305 over the first three pairs as well), and every pair but one was below 0.35. An earlier build of the third cut, which still measured every sixteenth deskew code and stopped the selector deck at 6 ns, gave 0.288, 0.327 and 0.374 (runs `build/extract3/pair1_new` to `pair3_new` and `pair1_base` to `pair3_base`).

## Changes in the third cut

The step deck now starts the TX selector's clock bias settled, and the pattern follows the end of reset without warm-up words at tt and ss. Each bias node of the selector starts at the level of its resistor divider, and the clock buffer on the other plate of its coupling capacitor starts at half the supply. The capacitor then holds the charge that the running clock gives it. In the ss step deck of the clean-clone run of commit ae7ecec, rerun with both bias nodes recorded, the mean of bias1 over each 250 ps window stayed within 3 mV of its level during the pattern (about 512 mV) from 0.25 ns on. bias0, whose buffer sits low for the first 0.1 ns, was 28 mV high at 0.25 to 0.5 ns and 9 mV high at 1.0 to 1.25 ns, and within 3 mV from 1.25 ns on, a nanosecond before the pattern's first edge at the selector output (2.25 ns). During the pattern both means alternate by about 7 mV from window to window with the data. The divider levels are read from the selector's own netlist at the corner's supply. A bias that started at its divider level with the buffer at 0 V was kicked up by 0.5 V at the first clock edge and took 2 ns to settle, and a bias from 0 V took about 1.4 ns (runs `build/extract3/probe_c`, `probe_b` and `probe_a`, fast build, ss). The record is 4.56 ns long at tt and ss instead of 5.56 ns. At ff two warm-up words stay, because without them `odd_shift_ps` moved by 4.5 %, `low_level` by 2.1 % and `selector_to_slicer_ps` by one 3.9 ps step of its search, and one warm-up word gave the same moves (runs `build/extract3/new_ff_fast` and `try6_ff_w1`, against `head_ff_fast`). Two words with the settled bias moved no parameter by more than 0.3 % (run `try6_ff_w2`). The cause of the moves at ff was not found.

The deskew table is measured at every 32nd code instead of every sixteenth, and a code between grid codes adds the five low bits' own steps. Codes 48, 80 and 112 and the check codes 31, 85 and 98 are no longer run, so the deck holds 11 codes instead of 17. The check code 63, on which all five low bits add to grid code 32, stays. On the same records this table differs from the one on every sixteenth code by at most 2.08 ps of 233 ps at ss, 1.25 ps of 137 ps at tt and 0.61 ps of 78 ps at ff (runs `build/extract3/before_ss`, `head_tt_fast` and `head_ff_fast`). Codes 0 and 127 now run for 0.9 ns, and a code whose record holds no output edge with 60 ps after it is run again for 1.4 ns. At ss code 127's output edge comes at 0.71 ns.

The offset bench's `slicer_offsets` takes the nominal DAC levels that the extraction has already solved, so the operating point of the 128 reference codes is run once instead of twice.

## Parameters before and after

Against the second cut, every parameter moved by less than 1 % at each corner. The largest moves were the deskew table, by 0.89 % of its range at ss, 0.91 % at tt and 0.78 % at ff, `odd_shift_ps` by 0.59 % at tt, and `ck_high_ps` by 0.61 % at ss (63.99 to 64.38 ps). Every other parameter moved by less than 0.3 %. The runs are `build/extract3/before_ss` and `final1_new` (stock build), `head_tt_fast` and `final_tt_fast`, and `head_ff_fast` and `final_ff_fast` (fast build, one worker, commit 84e42bb against the third cut). At ss the step deck's CK high time now drifts by 7.8 ps between the halves of its record instead of 4.7 ps, because its first half starts 1 ns earlier, while the second half, which gives `ck_high_ps`, moved by 0.4 ps.

## Second cut

### Where the CPU went

The extraction at ss with the stock ngspice (`FARM_NGSPICE=0`), each deck timed by `/usr/bin/time` around its ngspice run and the whole extraction by `/usr/bin/time -v` around `benches/model/extract.py --corner ss` with two workers (runs `build/extract/base_ss_stock` on commit f8ceb3f and `build/extract/cut2_ss_stock`, schematic):

| Deck | Before (CPU s) | After (CPU s) | Change |
|---|---|---|---|
| Duty loop settle | 145.8 | 33.3 | 3 ns from zero charge instead of 12 ns |
| Step deck | 239.8 | 155.9 | two warm-up words instead of four, the record ends 0.2 ns after its last sample instead of 0.7 ns, only the recorded nodes are saved |
| Deskew table | 308.1 | 64.8 | 17 codes instead of 39, each record stopped after its output edge |
| Offsets, nominal DAC and four seeds | 36.8 | 33.1 | none |
| TX selector transient | 17.6 | 14.6 | none |
| Extraction, user and system CPU | 750.0 | 303.3 | 0.40 of before |

The CPU time of one deck moves by up to 30 % with the load of the shared machine. The same step deck at tt took 181 CPU s in one run and 220 in another, and the run before the cut at ss shared the machine with more simulations than the run after it, so its two unchanged decks took 10 to 20 % more CPU. The second cut and the extraction before it (commit f8ceb3f) were therefore also run in turn at ss, three times each, each pair one after the other, timed as whole processes (runs `build/extract/fb2_new` and `fb2_base`). They took 273 to 343 CPU s (median 293.5) against 607 to 732 CPU s (median 648.8), and the ratio of each pair was 0.450 to 0.468, median 0.452. One more pair gave 0.66 (410.5 against 625.3 CPU s, runs `build/extract/fb_new` and `fb_base`) under a heavier load.

| Corner | Before (CPU s) | After (CPU s) | Ratio | Runs |
|---|---|---|---|---|
| tt | 800.6 | 394.8 | 0.49 | `build/extract/base_tt_stock`, `cut2_tt_stock` |
| ss | 750.0 | 303.3 | 0.40 | `build/extract/base_ss_stock`, `cut2_ss_stock` |
| ff | 764.0 | 380.0 | 0.50 | `build/extract/base_ff_stock`, `cut2_ff_stock` |

The tt and ff runs used one worker. Before the cut they ended in an error after every deck had run, because the step deck was measured before the deskew deck had written its code 0 record. The step deck is now measured after both workers have finished. The fast ngspice build gives the same parameters as the stock one to the last printed digit (runs `build/extract/var2_ss` and `cut2_ss_stock`).

### Changes

The duty loop is settled for 3 ns instead of 12 ns. The step deck then runs the loop on and takes the CK high time from the second half of its own record, where the loop is thrown off by the step deck's clockless start and has not settled at ss (CK high time 11 ps longer than in the first half). That figure hardly depends on the settle before it. At ss it was 63.9, 63.7, 63.8 and 64.0 ps after settles of 12, 8, 6 and 3 ns, and 67.8 ps without a settle (runs `build/extract/base_ss_stock`, `var_duty8`, `var_duty6`, `var_duty3` and `var_duty0`, the last four with the fast build and the other decks taken from `build/extract/new_ss_fast`). The duty deck's own CK high time after 3 ns is 64.2 ps at ss against 61.7 ps after 12 ns, so `ck_high_ps` at ss stays in doubt by a few ps, as before.

The step deck starts the pattern after two warm-up words instead of four. The selector's clock bias settles within 2.2 ns of time 0, and the pattern's first edge is launched at 2.8 ns, after eight zeros. The record ends 0.5 ns after the last tail word's launch, 0.2 ns after the last sample that the measurements take at ss, and 5.6 ns after time 0 instead of 7.1 ns. The clock delays are measured from the end of reset, as before.

The deskew table is measured at every sixteenth code instead of every fourth, as described in "Model: cost of the deskew table". Codes 0 and 127 run for 1.4 ns, and every other code stops 60 ps after an output edge estimated from those two, which cuts most records to about 0.7 ns at ss. Every code's delay is taken from the first input edge after the operating point.

### Parameters before and after

`tools/compare_params.py` compares two parameter files, scalars against their value and tables against their range. At ss the extraction after the cut moved the deskew table by 0.69 % of its range (1.6 ps of 233 ps), `ck_high_ps` by 0.20 % (63.88 to 64.00 ps), `odd_shift_ps` by 0.18 %, and every other parameter by less than 0.04 % (runs `build/extract/base_ss_stock` and `cut2_ss_stock`). At tt the largest moves were 0.60 % (deskew table and `ck_high_ps`), and at ff 1.57 % (`odd_shift_ps`, 0.008 ps of -0.487 ps) and 0.60 % (deskew table), against the extraction before the cut at the same corner (runs `build/extract/base_tt_stock` and `cut2_tt_stock`, `base_ff_stock` and `cut2_ff_stock`).

## What is left

The extraction meets the bound of 0.35 of its cost before the second cut, but not the aim of 0.2. The step deck takes about 44 % of it at ss, and its cost follows its length, because the 2 ps step limit sets most of its time points. The reset takes 1.06 ns of the 4.56 ns record, and the pattern needs its eight leading zeros and the 6.5 bits after its last edge, so a shorter record has to start more of the deck settled. The slicer input still settles from zero charge early in the record (1.7 mV at 0.5 ns, 0.1 mV at 2 ns at ff), and an operating point of the data path, which the TX deck skips because the serialiser's fails at ff, was not tried. The offset seeds take about 15 % and the duty loop settle about 11 %.

## Rejected: a 4 ps step limit in the step deck

The step deck at tt with a 4 ps step limit instead of 2 ps (run `build/extract/tt_step4`, from the same duty nodes as `build/extract/tt`) took 189 s instead of 345 s. The rising and falling steps moved by up to 1.1 % of the swing and the coupled steps by up to 0.3 %, but `rx_ck_ps` moved by 3.7 ps, `rx_common_ps` by 1.7 ps and `tx_divider_ps` by 0.9 ps. The limit stays at 2 ps.

## Rejected: a shorter reset in the step deck

With the reset ending at 0.5 ns instead of 1 ns, so that the record is 0.5 ns shorter, `odd_shift_ps` moved by 3.1 % and `ck_high_ps` by 1.3 % at ss (run `build/extract3/try3_reset05`, fast build, against `before_ss`).

## Rejected: four leading zeros in the pattern

With four zeros before the pattern's first edge instead of eight, and the record cut by the same 0.25 ns, `odd_shift_ps` moved by 20 %, `low_level` by 8.5 % and the rising coupled steps by 4.2 % at ss (run `build/extract3/try4_pattern4`, fast build).

## Rejected: a 2 ns duty loop settle

A settle of 2 ns instead of 3 ns halved the duty deck's CPU at ss. `ck_high_ps` moved by 1.3 % at ss and 0.8 % at tt, and the step deck's drift between the halves of its record grew to 9.3 ps at ss, but at ff `odd_shift_ps` moved by 8.5 % (runs `build/extract3/new1_ss`, stock build, `try5_tt_duty2` and `try7_ff_duty2`, fast build).

## Rejected: a shorter selector deck

The tx_selector transient stopped at 6 ns instead of 11.2 ns gave the same bias settling time at ss and tt (1.875 and 1.5 ns), but at ff it gave 1.25 ns instead of 1.125 ns at 6, 7 and 8 ns, because the figure counts whole clock periods against the mean of the last 20 (runs `build/extract3/sel_ff_6n`, `sel_ff_7n`, `sel_ff_8n` and `sel_ff_11.2n`, fast build). A 5 ns deck fails, because its bench's eye window from 3 ns needs 20 output crossings. The deck keeps its length.
