# Model: cost of the deskew table

The first extraction put all 128 deskew lines in one deck behind one clock for 1 ns. At tt it had used over 8 CPU minutes without finishing, more than the whole extraction's budget, because the deck held about 13,000 devices.

Taking each code bit alone and summing their steps cost little, but the sum missed the check codes by 3.7 ps at tt and 12.1 ps at ss, because the switched loads interact where the edges are slow. The deck now holds every fourth code, code 127, codes 1 and 2 and four check codes (31, 63, 85, 98), 39 lines in all. A code between grid codes takes the grid code below it plus the two low bits' own steps, and the extraction prints the worst error at the check codes.

The codes run one at a time on one line, each in its own transient, as the deskew bench runs them, because the deck of 39 lines stalled at ff (`model-deskew-deck-at-ff.md`). With every fourth code this cost 224 to 308 s a corner with the stock ngspice.

The deck now holds every sixteenth code, code 127, codes 1, 2, 4 and 8 and the four check codes, 17 codes in all, and a code between grid codes adds the four low bits' own steps. On the records of the extraction at ss (run `build/extract/base_ss_stock`, schematic) this table differs from the one on every fourth code by at most 0.95 ps of the 233 ps range, and at ff (run `build/extract/try_ff_deskew`) by at most 0.29 ps of 78 ps. Every eighth code with three low bits gave 0.16 and 0.06 ps.

Each delay now counts from the first input edge after the operating point, as code 0 always did. The third edge, which the later codes used before, gave delays 0.16 to 0.43 ps longer at ss. Codes 0 and 127 run first for 1.4 ns, and every other code stops 60 ps after an output edge that is estimated from the two, with 15 % of their span added. A stop that falls short leaves no output edge and fails the extraction. The records at ss then average 0.68 ns instead of 1.4 ns. The worst error at the check codes is 0.35 ps at tt, 0.45 ps at ss and 0.18 ps at ff (runs `build/extract/var2_tt`, `var2_ss` and `var2_ff`, fast build).

The deck now holds every 32nd code, code 127, codes 1, 2, 4, 8 and 16 and check code 63, 11 codes in all, and a code between grid codes adds the five low bits' own steps. On the same records this table differs from the one on every sixteenth code by at most 2.08 ps of 233 ps at ss, 1.25 ps of 137 ps at tt and 0.61 ps of 78 ps at ff, and the error at code 63 is 0.47, 0.41 and 0.17 ps (see "Model: cost of the parameter extraction").
