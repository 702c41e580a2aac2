# Model: cost of the deskew table

The first extraction put all 128 deskew lines in one deck behind one clock for 1 ns. At tt it had used over 8 CPU minutes without finishing, more than the whole extraction's budget, because the deck held about 13,000 devices.

Taking each code bit alone and summing their steps cost little, but the sum missed the check codes by 3.7 ps at tt and 12.1 ps at ss, because the switched loads interact where the edges are slow. The deck now holds every fourth code, code 127, codes 1 and 2 and four check codes (31, 63, 85, 98), 39 lines in all. A code between grid codes takes the grid code below it plus the two low bits' own steps, and the extraction prints the worst error at the check codes.

The 39 codes now run one at a time on one line, each in its own transient, as the deskew bench runs them, because the deck of 39 lines stalled at ff (`model-deskew-deck-at-ff.md`). This costs 224 to 252 s a corner, and the worst error at the check codes is 0.37 ps at tt, 1.07 ps at ss and 0.24 ps at ff (runs `build/extract/tt`, `ss` and `ff`).
