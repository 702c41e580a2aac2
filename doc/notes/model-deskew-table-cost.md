# Model: cost of the deskew table

The first extraction put all 128 deskew lines in one deck behind one clock for 1 ns. At tt it had used over 8 CPU minutes without finishing, more than the whole extraction's budget, because the deck held about 13,000 devices.

The line's codes switch separate loads, so each code bit adds its own delay. The deck now holds code 0, each code bit alone and five check codes (31, 63, 85, 96, 127), and every code's delay is the sum of its bits' steps. The extraction prints the worst difference between that sum and the check codes, so a line whose bits interact shows up in the bench output.
