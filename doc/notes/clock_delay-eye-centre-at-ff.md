# Clock delay: eye centre at the end of the deskew range at ff

## Symptom

On the model with the logic, bring-up at ff ended in FAIL with failure cause 6 (lane 0, even slicer), because a refined deskew range touched code 0. The deskew line spanned 74.8 ps at ff, 1.2 UI. The model's eye centre sat about 11.5 ps into the line (code 20), and its next copy near 74 ps.

## Cause

The zero-error window is about 0.7 UI wide, so a lane trains only where one copy of the eye centre lies at least about 22 ps from both ends of the line. A one-bit slip moves the word by one UI, so the copies repeat every 62.5 ps along the line. Where the copies fall is set by the whole RX clock path's delay, taken modulo one UI. At tt and ss the line spans 2.2 and 3.7 UI, so some copy always fits. At ff it spans only 1.2 UI, and with the clock path as it was no copy lay far enough from both ends.

## Fix

Each RX data lane now has a fixed delay, the `clock_delay` cell, between the spine tap (`clock_in`) and the deskew line:

| Stage | Devices | Reason |
|---|---|---|
| 1 | lvt inverter, nfin=2 each | the spine tap's budgeted gate load, the same as the deskew line's input stage that the tap drove before |
| 2, 3 | lvt inverters, nfin=2 | fan-out of one, so rise and fall stay matched |
| 4 | lvt inverter, nfin=2 | drives the deskew line's input stage |

The four stages keep the clock's polarity, and since the stages are equal, each edge passes two rising and two falling transitions. The cell also brings the spine's slow clock, which swings only from 0.10 to 0.53 V at ss while the receiver starts, to the rail, so the deskew line is driven as in its own bench. Its first stage slices the spine's slow edges a little away from mid-supply, which lengthens the high time by 1.3 to 2.0 ps. The duty loop removes that with the rest of the path's error.

Measured in the duty bench's deck at code 64 from the spine tap to the cell's output at mid-supply (`build/clockpath/trial/runs/cd_tt`, `cd_ss`, `cd_ff`, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Delay of a rising edge (ps) | 26.1 | 35.9 | 20.1 |
| Delay of a falling edge (ps) | 27.6 | 37.2 | 22.0 |
| High time at the spine tap (ps) | 62.6 | 57.0 | 64.0 |
| High time at the cell's output (ps) | 64.2 | 58.3 | 66.0 |

To centre the eye at ff, the clock had to arrive about 37 ps later there (or one UI more than that). The rebuilt deskew line (`deskew_line-duty-gain-at-ss.md`) is about 17 ps slower at code 0 at ff than the old one, and the cell adds about 21 ps, which together give the 37 ps. A first version with twelve stages and a slower 48-stage line delayed the clock path by 62 ps more at ff and gave almost the same codes one UI further on (`build/clockpath/model_ff_v1`), so the shorter cell was kept.

## Results

Each corner was run with `benches/model/model.py --corner C --jobs 2` on the model with the real logic, with parameters extracted from the schematics in the same run.

| Corner | Run | Line range (ps) | Lane 7 code | Lane 7 refined range | Codes over 16 lanes | Bring-up |
|---|---|---|---|---|---|---|
| tt | `build/clockpath/model_tt` | 137.2 | 56 (58.7 ps) | 33 to 79 | 54 to 56 | no failure |
| ss | `build/clockpath/model_ss` | 233.2 | 23 (41.5 ps) | 10 to 37 | 22 and 23, 57 and 58 | no failure |
| ff | `build/clockpath/model_ff` | 77.9 | 54 (32.4 ps) | 15 to 93 | 52 to 54 | no failure |

At ff every lane's refined range stays at least 13 codes from code 0 and 34 codes from code 127. At ss two lanes kept the next copy of the eye, one UI further on. The worst latency over the 16 alignment offsets is 4.303 word clocks at tt, 4.329 at ss and 4.284 at ff, and wake takes 23, 23 and 24 word clocks with no code changed.

The ramp case, which trains on the ff parameters and then moves every delay to the ss ones in ACTIVE, ended with no failure, no wrong or lost word, 5 wraps to a neighbouring eye and 52 tracking slots (`build/clockpath/model_ss/runs/ramp/ramp_abs.log`). The model bench itself could not run that case from this folder, because it hands the ss parameter file to the model by a path relative to the project while the model runs in its own folder. The case was therefore run again by hand with the same binary and arguments and absolute paths.

## Alternatives

A delay in the shared clock, ahead of the spine, would give the same shift with one cell for all sixteen lanes. It would not regenerate each lane's tap, however, and the spine's clock would still reach the deskew lines at its reduced swing. A longer deskew line cannot reach 1.7 UI at ff without more stages, because the largest step at ss must stay within 4 ps and each stage's load must settle within a half period at ss. The added delay makes the clock drift a little more with supply and temperature between tracking slots. The cell's delay spreads by about 16 ps from ff to ss, which is small beside the deskew line's own 174 ps spread at code 0 (209 ps at ff, 384 ps at ss, from the deskew bench).
