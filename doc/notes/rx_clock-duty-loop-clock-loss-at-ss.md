# RX clock duty loop: clock lost at deskew codes 96 and 127 at ss

## Symptom

At ss the slicer clock stops at deskew codes 96 and 127. CK stays low for the whole run, and `control` climbs to the top of its range (0.63 V after 10 ns) without bringing it back. This happens in a run from zero charge at code 96 (`build/duty2/trial/b2_c96zero`) as well as in runs from code 64's settled state (`build/duty2/final/bench2_ss/code96`, `code127`). Codes 0, 32 and 64 run normally at ss.

## Cause

Probes of the first 1.5 ns at code 96 (`build/duty2/trial/probe96`, schematic) show the deskew line's output switching from rail to rail, but the adjustable stage's internal node `x` no longer falls below about 0.2 V. The cell's output then swings only from 0 to 0.36 V, and the phase splitter stops switching. The clock at the deskew input (`lane_clock`) swings only from 0.10 to 0.53 V in that window. The high pulses that reach the adjustable stage are likely too narrow at this code for the starved pull-down to discharge `x` within them.

Once CK is stuck low, the loop raises `control` to lengthen CK high. That starves the pull-up of `x` further, so the stuck state holds, and the loop cannot leave it. The first cut of the cell has the same adjustable stage. Its bench never ran codes 96 and 127 at ss, so it is not known whether it lost the clock there too.

## Fix

Not done. The adjustable stage needs enough range to pass the deskew line's narrowest pulse at ss, at every code, for every value of `control`, and the loop must not be able to drive itself into a state with no clock. Candidates are stronger keepers, a clamp on the range of `control`, and a deskew line whose output duty at long delays stays near half the period at ss. The duty bench's ss figure at codes 96 and 127 stays open until then.
