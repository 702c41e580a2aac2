# Deskew line: duty errors amplified at ss

## Symptom

At ss the duty loop lost the slicer clock at deskew codes 96 and 127 (`rx_clock-duty-loop-clock-loss-at-ss.md`). Trial decks of the line alone showed that the 32-stage line itself could barely carry a clock there. Each deck drove the line from an 8 GHz source through two inverters (nfin=8 and 4) and loaded it with the phase splitter and both slicer clock inputs (`build/clockpath/char`, `transfer.py`, schematic). The table gives the line's output high time for each input high time, in ps.

| Input high | ss code 0 | ss code 64 | ss code 96 | ss code 127 |
|---|---|---|---|---|
| 40.3 | 24.1 | | | |
| 55.3 | | 19.0 | lost | lost |
| 58.3 | | 44.8 | lost | lost |
| 61.3 | | 53.4 | 50.7 | 40.9 |
| 64.3 | | 60.5 | 64.0 | 70.4 |
| 67.3 | | 67.5 | 79.5 | lost |
| 70.3 | | 76.1 | lost | lost |
| 85.3 | 91.3 | | | |

At code 127 a duty error of 1 ps at the input became 10 ps at the output, and an error of 4 ps stopped the clock. At ss the clock at the far spine tap is high for 57.0 ps in the duty bench's deck (`build/clockpath/trial/runs/cd_ss`) and 13 ps short of half the period in the clock receiver's own bench, so at codes 96 and 127 the line's output pulses were too narrow for the duty corrector to pass, whatever its control did.

## Cause

At ss with every load switched in, a node of the 32-stage line did not settle within a half period. Each node then starts its next edge short of the rail, so a short pulse comes out shorter from every stage and a long one longer. Over 34 stages a small gain per stage grows to the factor of 10 above. The delay a load adds per stage is about 7 ps at ss, three times its delay at ff, because the devices are slower and the capacitors 35 % larger at ss than at ff. The range that ff needs therefore sets a node time constant at ss that is too long for the half period.

Moving the duty corrector ahead of the line, so that the loop feeds the line a clock of half the period, was tried first. With the old line the loop then oscillated between the two edges of the line's narrow window at codes 96 and 127 (`build/clockpath/trial/runs/v14_ss_c96`, `v14_ss_c127`). With the new line it rang at every code, because the line's delay sits inside the loop (`build/clockpath/trial/runs/w16_ss_c0`). The corrector therefore stays after the line.

## Fix

The range is now shared by 48 stages of slvt inverters with three fins. Each node carries two thirds of the old line's delay per code, and the slvt devices with three fins drive their own parasitic load faster, so a node settles within the half period at ss. The code bits keep their binary weights.

| Bit | Nodes | Capacitor per node (fF) |
|---|---|---|
| 6 | 24 | 1.000 |
| 5 | 12 | 1.000 |
| 4 | 6 | 1.000 |
| 3 | 4 | 0.784 |
| 2 | 2 (the last two) | 0.784 |
| 1 | 2 (the last two) | 0.451 |
| 0 | 2 (the last two) | 0.271 |

An open plate sits in series with its own wire load and the switch's junction, about 0.2 fF together, so a capacitor C adds a step in proportion to C squared over (C + 0.2 fF). The capacitors of bits 3 to 0 are sized with that rule. The pairs of nodes of each bit alternate along the line, so every bit loads a rising and a falling edge alike.

The same trial deck with the new line (`build/clockpath/char/t2_gf3u15_ss`, schematic):

| Input high | ss code 96 | ss code 127 |
|---|---|---|
| 52.3 | 43.3 | 38.5 |
| 57.3 | 53.1 | 53.0 |
| 62.8 | 61.5 | 63.0 |
| 68.3 | 69.8 | 73.4 |
| 73.3 | 79.7 | 91.8 |

Near half the period a duty error grows by a factor of about 1.4 at code 96 and 1.9 at code 127, and a 10 ps error still passes.

## Cost

The deskew bench (`signoff sim signoff/coulane.toml deskew --corner C`, schematic) gives the new line's figures. The old line's range and step are the datasheet's, from the same bench.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Range, old line (ps) | 132 | 213 | 73 | datasheet |
| Range, new line (ps) | 135.5 | 229.7 | 77.0 | `build/clockpath/signoff_deskew_C` |
| Largest step, old line (ps) | 1.40 | 2.71 | 0.77 | datasheet |
| Largest step, new line (ps) | 1.81 | 3.26 | 0.99 | as the range |
| Smallest step, new line (ps) | 0.43 | 0.55 | 0.37 | as the range |
| Delay at code 0, new line (ps) | 279.0 | 383.7 | 209.4 | as the range |
| Power at code 64, new line (mW) | 0.356 | 0.334 | 0.395 | as the range |

The largest steps come where bit 3 or bit 4 turns on and bits 0 to 2 turn off at codes above 64. There the upper bits add more delay than at low codes, because the edges of a heavily loaded line are slower and give each load more time. The largest step at ss is within the specification's 4 ps but further from the plan's 2.5 ps than before. In the same trial deck at ss, the old line's delay at code 0 was 378 ps and the new line's 386 ps (`build/clockpath/char/t2_orig_ss`, `t2_final_ss`), so the faster stages make up for the 16 added ones. The longest delay at ss, about 615 ps at code 127, stays inside the deskew bench's 1 ns window, which needs the output edge within about 660 ps of the third input edge.
