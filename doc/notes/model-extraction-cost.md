# Model: cost of the parameter extraction

The model bench and the lane bench run the extraction at each corner, the logic bench runs it at tt, and the model bench at ss runs it at ff too for the ramp, so CI runs it eight times. It first cost 25 to 30 CPU minutes a corner, and after a first cut about 750 CPU s a corner with the stock ngspice. It now costs about half of that, with every model parameter at ss within 0.4 % of the first cut's.

## Where the CPU goes

The extraction at ss with the stock ngspice (`FARM_NGSPICE=0`), each deck timed by `/usr/bin/time` around its ngspice run and the whole extraction by `/usr/bin/time -v` around `benches/model/extract.py --corner ss` (runs `build/extract/base_ss_stock` and `build/extract/new_ss_stock`, schematic):

| Deck | Before (CPU s) | Now (CPU s) | Change |
|---|---|---|---|
| Duty loop settle | 145.8 | 66.2 | 6 ns from zero charge instead of 12 ns |
| Step deck | 239.8 | 167.5 | two warm-up words instead of four, the record ends 0.2 ns after its last sample instead of 0.7 ns, only the recorded nodes are saved |
| Deskew table | 308.1 | 91.2 | 24 codes instead of 39, each record stopped after its output edge |
| Offsets, nominal DAC and four seeds | 36.8 | 41.9 | none |
| TX selector transient | 17.6 | 15.7 | none |
| Extraction, user and system CPU | 750.0 | 384.2 | 0.51 of before |

The two runs ran one after the other on a machine shared with other simulations, with 2 workers each. The offsets and the selector deck did not change, so their spread shows the noise of the machine. The fast ngspice build gave the same parameters to the last printed digit at ss (run `build/extract/var_duty6`).

## Changes

The duty loop is settled for 6 ns instead of 12 ns. The step deck then runs the loop on and takes the CK high time from the second half of its own record, where the loop is thrown off by the step deck's clockless start and has not settled at ss (CK high time 11 ps longer than in the first half). That figure hardly depends on the settle before it. At ss it was 63.9, 63.7, 63.8 and 64.0 ps after settles of 12, 8, 6 and 3 ns, and 67.8 ps without a settle (runs `build/extract/base_ss_stock`, `var_duty8`, `var_duty6`, `var_duty3` and `var_duty0`, the last four with the fast build and the other decks taken from `build/extract/new_ss_fast`). The duty deck's own CK high time after 6 ns is 64.5 ps at ss and still drifts by 5.6 ps a window, against 61.7 ps after 12 ns, so `ck_high_ps` at ss stays in doubt by a few ps, as before.

The step deck starts the pattern after two warm-up words instead of four. The selector's clock bias settles within 2.2 ns of time 0, and the pattern's first edge is launched at 2.8 ns, after eight zeros. The record ends 0.5 ns after the last tail word's launch, 0.2 ns after the last sample that the measurements take at ss, and 5.6 ns after time 0 instead of 7.1 ns. The clock delays are measured from the end of reset, as before.

The deskew table is measured at every eighth code instead of every fourth, as described in "Model: cost of the deskew table". Codes 0 and 127 run for 1.4 ns, and every other code stops 60 ps after an output edge estimated from those two, which cuts the records from 1.4 ns to 0.68 ns on average at ss. Every code's delay is taken from the first input edge after the operating point.

## Parameters before and after

`tools/compare_params.py` compares two parameter files, scalars against their value and tables against their range. At ss the rebuilt extraction moved no parameter by more than 0.34 % (the deskew table, 0.43 ps of 233 ps), `ck_high_ps` by 0.19 % (63.88 to 63.76 ps), the coupled rising steps by 0.14 % of their range, `odd_shift_ps` by 0.06 %, and every other parameter by less than 0.05 %.

## What is left

The extraction now costs 0.51 of its cost before this cut, against a bound of 0.35 (262 CPU s at ss), so it misses by about 120 CPU s a corner. The step deck and the duty settle now take two thirds of it. Each simulates the RX clock path and a whole RX data lane, whose deserialiser holds about 390 of the lane's 688 transistors, only as a load on CK. Two further cuts were tried and not kept. A duty settle of 3 ns would save about 33 s, with the CK high time at ss 0.2 % from before but untried at tt and ff. A deskew grid of every sixteenth code would save about 25 s, and on the records at ss it gave a table within 0.95 ps of the grid of four.

## Rejected: a 4 ps step limit in the step deck

The step deck at tt with a 4 ps step limit instead of 2 ps (run `build/extract/tt_step4`, from the same duty nodes as `build/extract/tt`) took 189 s instead of 345 s. The rising and falling steps moved by up to 1.1 % of the swing and the coupled steps by up to 0.3 %, but `rx_ck_ps` moved by 3.7 ps, `rx_common_ps` by 1.7 ps and `tx_divider_ps` by 0.9 ps. The limit stays at 2 ps.
