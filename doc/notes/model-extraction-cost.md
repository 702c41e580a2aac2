# Model: cost of the parameter extraction

The model bench and the lane bench run the extraction at each corner, the logic bench runs it at tt, and the model bench at ss runs it at ff too for the ramp, so CI runs it eight times. It first cost 25 to 30 CPU minutes a corner, and after a first cut about 750 to 800 CPU s a corner with the stock ngspice. It now costs 0.45 of that (the median of three pairs of runs at ss), with every model parameter within 1.6 % of the first cut's at tt, ss and ff.

## Where the CPU goes

The extraction at ss with the stock ngspice (`FARM_NGSPICE=0`), each deck timed by `/usr/bin/time` around its ngspice run and the whole extraction by `/usr/bin/time -v` around `benches/model/extract.py --corner ss` with two workers (runs `build/extract/base_ss_stock` on commit f8ceb3f and `build/extract/cut2_ss_stock`, schematic):

| Deck | Before (CPU s) | Now (CPU s) | Change |
|---|---|---|---|
| Duty loop settle | 145.8 | 33.3 | 3 ns from zero charge instead of 12 ns |
| Step deck | 239.8 | 155.9 | two warm-up words instead of four, the record ends 0.2 ns after its last sample instead of 0.7 ns, only the recorded nodes are saved |
| Deskew table | 308.1 | 64.8 | 17 codes instead of 39, each record stopped after its output edge |
| Offsets, nominal DAC and four seeds | 36.8 | 33.1 | none |
| TX selector transient | 17.6 | 14.6 | none |
| Extraction, user and system CPU | 750.0 | 303.3 | 0.40 of before |

The CPU time of one deck moves by up to 30 % with the load of the shared machine. The same step deck at tt took 181 CPU s in one run and 220 in another, and the run before the cut at ss shared the machine with more simulations than the run after it, so its two unchanged decks took 10 to 20 % more CPU. The present extraction and the one before the cut (commit f8ceb3f) were therefore also run in turn at ss, three times each, each pair one after the other, timed as whole processes (runs `build/extract/fb2_new` and `fb2_base`). They took 273 to 343 CPU s (median 293.5) against 607 to 732 CPU s (median 648.8), and the ratio of each pair was 0.450 to 0.468, median 0.452. One more pair gave 0.66 (410.5 against 625.3 CPU s, runs `build/extract/fb_new` and `fb_base`) under a heavier load.

| Corner | Before (CPU s) | Now (CPU s) | Ratio | Runs |
|---|---|---|---|---|
| tt | 800.6 | 394.8 | 0.49 | `build/extract/base_tt_stock`, `cut2_tt_stock` |
| ss | 750.0 | 303.3 | 0.40 | `build/extract/base_ss_stock`, `cut2_ss_stock` |
| ff | 764.0 | 380.0 | 0.50 | `build/extract/base_ff_stock`, `cut2_ff_stock` |

The tt and ff runs used one worker. Before the cut they ended in an error after every deck had run, because the step deck was measured before the deskew deck had written its code 0 record. The step deck is now measured after both workers have finished. The fast ngspice build gives the same parameters as the stock one to the last printed digit (runs `build/extract/var2_ss` and `cut2_ss_stock`).

## Changes

The duty loop is settled for 3 ns instead of 12 ns. The step deck then runs the loop on and takes the CK high time from the second half of its own record, where the loop is thrown off by the step deck's clockless start and has not settled at ss (CK high time 11 ps longer than in the first half). That figure hardly depends on the settle before it. At ss it was 63.9, 63.7, 63.8 and 64.0 ps after settles of 12, 8, 6 and 3 ns, and 67.8 ps without a settle (runs `build/extract/base_ss_stock`, `var_duty8`, `var_duty6`, `var_duty3` and `var_duty0`, the last four with the fast build and the other decks taken from `build/extract/new_ss_fast`). The duty deck's own CK high time after 3 ns is 64.2 ps at ss against 61.7 ps after 12 ns, so `ck_high_ps` at ss stays in doubt by a few ps, as before.

The step deck starts the pattern after two warm-up words instead of four. The selector's clock bias settles within 2.2 ns of time 0, and the pattern's first edge is launched at 2.8 ns, after eight zeros. The record ends 0.5 ns after the last tail word's launch, 0.2 ns after the last sample that the measurements take at ss, and 5.6 ns after time 0 instead of 7.1 ns. The clock delays are measured from the end of reset, as before.

The deskew table is measured at every sixteenth code instead of every fourth, as described in "Model: cost of the deskew table". Codes 0 and 127 run for 1.4 ns, and every other code stops 60 ps after an output edge estimated from those two, which cuts most records to about 0.7 ns at ss. Every code's delay is taken from the first input edge after the operating point.

## Parameters before and after

`tools/compare_params.py` compares two parameter files, scalars against their value and tables against their range. At ss the extraction after the cut moved the deskew table by 0.69 % of its range (1.6 ps of 233 ps), `ck_high_ps` by 0.20 % (63.88 to 64.00 ps), `odd_shift_ps` by 0.18 %, and every other parameter by less than 0.04 % (runs `build/extract/base_ss_stock` and `cut2_ss_stock`). At tt the largest moves were 0.60 % (deskew table and `ck_high_ps`), and at ff 1.57 % (`odd_shift_ps`, 0.008 ps of -0.487 ps) and 0.60 % (deskew table), against the extraction before the cut at the same corner (runs `build/extract/base_tt_stock` and `cut2_tt_stock`, `base_ff_stock` and `cut2_ff_stock`).

## What is left

The extraction misses the bound of 0.35 of its cost before the cut. The step deck now takes half of it. It simulates the TX, both channels, the RX clock path and a whole RX data lane, whose deserialiser holds about 390 of the lane's 688 transistors only as a load on CK. Starting the step deck with the selector's clock bias at its divider level instead of 0 V would let the pattern start two words earlier and save about 28 s at ss. That was not tried.

## Rejected: a 4 ps step limit in the step deck

The step deck at tt with a 4 ps step limit instead of 2 ps (run `build/extract/tt_step4`, from the same duty nodes as `build/extract/tt`) took 189 s instead of 345 s. The rising and falling steps moved by up to 1.1 % of the swing and the coupled steps by up to 0.3 %, but `rx_ck_ps` moved by 3.7 ps, `rx_common_ps` by 1.7 ps and `tx_divider_ps` by 0.9 ps. The limit stays at 2 ps.
