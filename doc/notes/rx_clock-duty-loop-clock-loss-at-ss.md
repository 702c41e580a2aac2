# RX clock duty loop: clock lost at deskew codes 96 and 127 at ss

## Symptom

At ss the slicer clock stops at deskew codes 96 and 127. CK stays low for the whole run, and `control` climbs to the top of its range (0.63 V after 10 ns) without bringing it back. This happens in a run from zero charge at code 96 (`build/duty2/trial/b2_c96zero`) as well as in runs from code 64's settled state (`build/duty2/final/bench2_ss/code96`, `code127`). Codes 0, 32 and 64 run normally at ss.

## Cause

Probes of the first 1.5 ns at code 96 (`build/duty2/trial/probe96`, schematic) show the deskew line's output switching from rail to rail, but the adjustable stage's internal node `x` no longer falls below about 0.2 V. The cell's output then swings only from 0 to 0.36 V, and the phase splitter stops switching. The clock at the deskew input (`lane_clock`) swings only from 0.10 to 0.53 V in that window. The high pulses that reach the adjustable stage are likely too narrow at this code for the starved pull-down to discharge `x` within them.

Once CK is stuck low, the loop raises `control` to lengthen CK high. That starves the pull-up of `x` further, so the stuck state holds, and the loop cannot leave it. The first cut of the cell has the same adjustable stage. Its bench never ran codes 96 and 127 at ss, so it is not known whether it lost the clock there too.

## Fix

The narrow pulses came from the deskew line, not from the loop. Trial decks of the line alone at ss showed that it multiplied a duty error at its input by about 10 at code 127 and about 5 at code 96, and lost the clock for an input error of 4 ps (`deskew_line-duty-gain-at-ss.md`). The clock it received from the spine was short of half the period, so its output pulses at those codes were narrower than the adjustable stage could pass at any value of `control`.

The line was rebuilt with 48 faster stages, which multiply a duty error near half the period by about 1.9 at code 127 and 1.4 at code 96 and still pass a 10 ps error. A fixed delay (`clock_delay`, four inverters) now drives the line's input from the spine tap, so the line always receives a rail-to-rail clock. The duty corrector stays between the line and the phase splitter. A trial with the corrector ahead of the line rang or oscillated, because the line's delay and duty gain then sit inside the loop (`build/clockpath/trial/runs/v14_ss_c96`, `w16_ss_c0`).

With the line's output near half the period at every code, the loop no longer has a state without a clock that it drives itself into. A missing clock reads as CK stuck low or high, which moves `control` toward the value that lets the stage pass pulses again. The stage's input now carries pulses near half the period at every code, so that move brings the clock back. Two runs of the duty bench's deck at ss and code 127, from zero charge with `control` started at 0 V and at 0.665 V, both lost the clock during the receiver's start and then settled at 61.75 and 61.77 ps (`build/clockpath/trial/runs/final_ss_c127_c0`, `final_ss_c127_c1`, schematic).

The duty bench now gives every code at ss (`build/clockpath/duty_ss`, schematic):

| Code | CK high (ps) |
|---|---|
| 0 | 61.75 |
| 32 | 61.63 |
| 64, after wake | 61.68 |
| 96 | 61.69 |
| 127 | 61.74 |

The worst error from 62.5 ps over all five codes is 0.87 ps at ss, against 3 ps.
