# Logic: bring-up fails where both eyes are clipped by the line

## Symptom

At the crossing ff_hot (ff, 0.665 V, 125 C, passives -15 %), bring-up on the model ended in FAIL with cause 6 on lane 0's even slicer, so the lane bench sent its PRBS on codes taken from the model's own eye, and the model bench counted 17 failures (runs `build/crossings/ff_hot/lane` and `build/crossings/ff_hot/model` of `tools/crossings.py` on commit d9c616f, model). At ff_passives_high (ff, 0.735 V, -40 C, passives +15 %) one of the sixteen offset draws of the search cases ended in FAIL with the same cause on lane 10, and another did so only in its comparison run with a DAC that settles at once.

## Cause

The deskew line spans 99.6 ps at ff_hot (the model's table from the same run), 1.6 UI. The model's eye is 0.861 UI wide, so a whole eye fits in the line only where the line spans at least 1 UI plus the eye, about 116 ps, or where the eye happens to fall well inside. With the clock path's delay at ff_hot, lane 0's refine ran down from the kept coarse phase to code 0 without an error (range 0 to 60), went on up past the gap, and found the neighbouring eye starting at code 69 and running on past code 127. Both eyes were clipped. Training kept neither and ended in FAIL. A tracking slot already kept the wider part in this case (`logic-tracking-wrap.md`, `model-ramp-on-fresh-ff.md`), but training did not.

At the locked ff corner the line spans 77 ps, 1.2 UI, so this was already close. The fixed clock delay ahead of the line (`clock_delay-eye-centre-at-ff.md`) places the eye so that the first eye fits there, and the bring-up at ff passed only with CK between about 10 ps earlier and 4 ps later than extracted (`plan_deskew_range_ff` in `signoff/pending`). The crossings move CK further than that.

## Fix

In training, as in a slot, a lane whose neighbouring eye is clipped at the other end too now keeps whichever of the two eyes has more error-free codes inside the range and centres on that part. The deskew search's separate `keep_wider` input is gone, because the choice no longer depends on whether the lane is training. The sampling point then lies off the kept eye's centre by half of what the end cuts off. Since the kept part is at least half of the line less the gap between the eyes, that is at most a quarter of what the line falls short of one UI plus the error-free width. At ff_hot lane 0 kept codes 0 to 60 against 69 to 127. The gap of 8 codes (6 ps) makes the error-free width about 56.5 ps, so the code lies about 5 ps (6 to 7 codes) off the eye's centre, with at least 23 ps to either edge. Cause 6 is now left for a range that spans the whole line, which means the checks saw no error at any code.

Both testbenches failed any range that touched code 0 or code 127. They now fail such a range only where the line has room for a whole eye beside it. Their test is that the range spans no more of the line, in ps from the model's deskew table, than the line's span less one UI. Where a whole eye fits, no part of an eye that an end cuts can be wider than that.

The logic bench case `bring_up_short_line` shrinks the deskew line at tt to 0.55 of its length (about 1.2 UI) with the RX clock as extracted. On the parameters that the bench extracted at tt (run `build/logic_short` of the fixed tree, model), the logic before the fix ended bring-up in FAIL with cause 6 on lane 0's even slicer, range 54 to 127. With the fix the link came up after 12,180 word clocks with every lane's range clipped at code 127 (from 52 to 56 up to 127), and delivered 314 data words with none wrong.

## Results

The model bench on the fixed logic, run at the crossings by `tools/crossings.py` (run folders under `build/crossings`, model with parameters extracted from the schematics in the same run):

| Crossing | Bring-up (word clocks) | Failures | Draws ending in FAIL | Worst latency (word clocks) |
|---|---|---|---|---|
| ff_hot | 12,066 | 0 | 0 of 16 | 4.327 |
| ff_passives_high | 11,958 | 0 | 0 of 16 | 4.313 |

At ff_hot one draw (draw02, largest offset +42.4 mV) ended in FAIL with cause 3, a clipped reference window, but only in the comparison run with a DAC that settles at once. With the DAC's own settling it came up. The figure `search_draws_only_settled_failed` counts it, and no row reads it.
