# Offset bench CPU cost

## Where the time went

Each of the 20 seeds ran three decks: the operating points of both DACs at all 128 codes, the untrimmed ramp (32 steps of 4 mV and five lead and tail cycles) and the trimmed ramp (24 steps of 0.5 mV and the same five cycles). The nominal DAC sweep came on top once a corner. The decks of seed 1 at tt from the run `tt2`, run again one at a time with `/usr/bin/time` while another deck ran beside them, took these CPU times (schematic).

| Deck | Before | After |
|---|---|---|
| DAC levels of one seed | 19.2 to 21.9 s (128 codes, both DACs) | 0.6 s (4 codes, both DACs) |
| Untrimmed ramp | 18.1 to 19.1 s (37 cycles) | 12.1 s (stopped after 26 cycles) |
| Trimmed ramp | 14.4 s (29 cycles) | 9.1 s (stopped after 19 cycles) |
| Nominal DAC sweep, once a corner | 19.2 s (both DACs) | 9.9 s (one DAC) |

The "after" ramps stopped four cycles after both slicers read 1, the setting of the run `tt`. The bench now stops three cycles after (run `tt3`).

## Changes

The window rule needs the DAC levels at the two window edges only, because the DAC is monotonic. The bench therefore sweeps all 128 codes once a corner with nominal devices, checks that every step is positive and below twice the median, and predicts each slicer's window from those levels and the slicer's untrimmed offset. It then solves the drawn DACs at the codes either side of both predicted edges, four operating points that serve both DACs together. Where these codes do not bracket an edge, bisection between the solved codes continues, which needs at most seven more points an edge. Mismatch moved the levels of seed 1 at tt by 3.0 uV at most, so at tt, ss and ff every slicer of every seed needed exactly the four points. The four points of seed 1 equal the full sweep's levels at the same codes to the last printed digit. The solved levels must rise with the code, and a garbled or falling level stops the run. For seed 1 the bench also sweeps both drawn DACs over all 128 codes and stops if the window rule on that sweep gives a different window, code or flag. The progress output says so for seed 1.

Each ramp now stops three cycles after both slicers have read 1 (`stop` and `resume` in the deck's control section). The decisions after that point are all 1 for a working slicer and cannot move the best split, so the trip points are unchanged. The stops watch the ramp's source node rather than time. A stop on time adds a breakpoint, which changed the time steps from that point on (the reference moved by 0.6 uV and the outputs by 80 uV in seed 18). Watching the source, the record up to the stop is identical to the full ramp's record in every printed value (seed 18 at tt).

## Results

Every figure of every seed (untrimmed offset, window, code and offset after trim) and the summary figures (sigma and mean of the untrimmed offsets, DAC step and top) are identical to the runs before the change (schematic, 20 seeds, 40 slicers a corner). The runs are in build/offset and build/offsetcpu.

| Corner | Run before | CPU before | Run after | CPU after | Worst after trim |
|---|---|---|---|---|---|
| tt | `tt2` | 1169 s | `tt` | 536 s | 5.30 mV |
| tt | `tt2` | 1169 s | `tt3` | 465 s | 5.30 mV |
| ff | `ff` | 1238 s | `ff` | 483 s | 3.84 mV |
| ss | `ss` | 945 s | `ss` | 386 s | 3.27 mV |

The `ff` run after the change stopped its ramps four cycles after both slicers read 1, and the `ss` run three cycles after. The `ff` and `ss` runs before the change predate the `noopiter` option in the DAC decks, which saved 40 % of the DAC time. All CPU figures were taken on a machine shared with other runs, and the same deck varied by 15 % between runs.

## Rejected: a longer time step on the ramps

A time step limit of 4 ps instead of 2 ps cut the ramps by 40 % and left seed 1's decisions unchanged. Over all seeds at tt it turned over one untrimmed decision in seed 8 (even) and one in seed 18 (even), each the decision nearest the slicer's trip point. Both slicers then took a trim code one or two steps away, and the worst offset after trim went from 5.30 mV to 3.70 mV. The trimmed ramps moved by one 0.5 mV step in nine slicers. At 8 ps the trimmed ramp stopped on a timestep too small at the pad. The limit stays at 2 ps.

The worst figure at tt therefore rests on one decision of seed 18 (even), at -20.18 mV less the reference, which reads 0 with the 2 ps limit and 1 with the 4 ps limit. Because the untrimmed ramp steps by 4 mV and a trim code by 3.5 mV, such a decision moves the chosen code by one or two.
