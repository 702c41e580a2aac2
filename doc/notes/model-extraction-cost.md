# Model: cost of the parameter extraction

The model bench and the lane bench both run the extraction at their corner, so it runs six times in every CI run. It cost 25 to 30 CPU minutes a corner, most of it in the duty loop's settle (24 ns, about 13 minutes), the step deck (about 8), the offsets over four seeds (about 4) and the deskew table (about 3). With two cores and 120 minutes it must come to about 8 CPU minutes a corner.

## Changes

| Deck | Before | Now |
|---|---|---|
| Duty loop settle | 24 ns from zero charge | 12 ns from zero charge |
| Step deck | 7 warm-up words, 3 tail words and 2 ns, 10.6 ns in all | 4 warm-up words, 1 tail word and 1 ns, 7.1 ns in all |
| Deskew table | 39 lines in one deck, 1 ns | one line, 39 codes, each its own 1 ns transient |
| Offsets | offset bench, four seeds | offset bench, four seeds (its own runs are now cheaper) |

The TX selector's clock bias settles within 1.25 to 2.1 ns over the corners, so the first pattern word, launched 3.3 ns after time 0, meets a settled TX. The last step response and level sample end about 3.3 ns after that launch, and the record ends at 7.1 ns, about 0.5 ns later.

The duty loop is settled for 12 ns only. The step deck runs the loop on for its own 7.1 ns, takes CK timing from the second half of its record and reports the change from the first half. A duty deck that ends before its own drift check passes is accepted and the check's message goes into the sources, but a deck that did not run to its end fails the extraction. The CK high time in the duty deck at tt moved from 64.2 ps at 10 ns to 62.6 ps at 12 ns, and at ff from 63.1 ps to 62.5 ps. At tt the step deck then gave `ck_high_ps` 60.69 ps with a change of -0.24 ps from the first half of its record, against 62.06 ps from the 24 ns settle of the earlier extraction. The loop overshoots before it settles, so a small change between the halves does not prove it settled, and `ck_high_ps` carries about 1.4 ps of doubt at tt from the shorter settle. At ss the duty deck's own check failed (the high time still drifted by -2.92 ps a window at 12 ns), and the step deck gave 54.32 ps with -2.66 ps from its first half, against 59.13 ps with +4.94 ps after the earlier 24 ns settle. Neither settle reaches the loop's settled value at ss, where the loop's last picosecond takes 6 to 8 ns more (`rx_clock-duty-loop-error-at-ss.md`), so `ck_high_ps` at ss stays in doubt by several ps until the loop settles faster or `DUTY_SETTLE_STOP` in `benches/model/extract.py` grows.

The offsets keep four seeds (eight slicers), because the offset bench's untrimmed ramp now costs 12 to 15 s a seed. The spread is given with its count of slicers, 18.5 mV rms at tt, 18.3 mV at ss and 18.8 mV at ff, each over eight slicers.

## Cost

The CPU time is the extraction's children's, from `resource.getrusage`, and the deck times are the wall times of single-threaded runs, both on a machine shared with other runs (schematic).

| Deck | tt | ss | ff |
|---|---|---|---|
| Duty loop settle, 12 ns (s) | 268 | 266 | 264 |
| Step deck (s) | 345 | 306 | 326 |
| Deskew table, 39 codes (s) | 224 | 230 | 252 |
| Offsets, nominal DAC and four seeds (s) | about 50 | 54 | about 66 |
| TX selector transient (s) | 12 | 14 | 17 |
| Extraction, CPU (s) | 897 | 852 | 894 |

The ff and ss figures come from one run each (`build/extract/ff`, `build/extract/ss`). The tt run (`build/extract/tt`) reused its duty deck from an earlier attempt in the same folder, so its 629 CPU s are the other decks' and the duty deck's 268 s are added. The extraction now costs about 15 CPU minutes a corner, half of its cost before, and misses the 8 minutes.

## What is left

The duty settle still runs the duty bench's own deck with PRBS data and a 2 ps step limit. A deck with the data pad held high and a 4 ps limit changed CK high time by less than the last digit at ss for under half the CPU time, which would save about 130 s a corner once the duty bench takes it.

The deskew deck spends 6 s a code. Each transient runs 1 ns, which the latest output edge at ss needs, while at ff the edges end before 550 ps. A 2 ps step limit stalls at ff (`model-deskew-deck-at-ff.md`), so the step stays at 1 ps.

## Rejected: a 4 ps step limit in the step deck

The step deck at tt with a 4 ps step limit instead of 2 ps (run `build/extract/tt_step4`, from the same duty nodes as `build/extract/tt`) took 189 s instead of 345 s. The rising and falling steps moved by up to 1.1 % of the swing and the coupled steps by up to 0.3 %, but `rx_ck_ps` moved by 3.7 ps, `rx_common_ps` by 1.7 ps and `tx_divider_ps` by 0.9 ps. The limit stays at 2 ps.
