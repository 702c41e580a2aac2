# Model: deskew deck stalls at ff

At ff (-40 C, 0.735 V) the extraction's deskew deck stopped with "timestep too small" about 230 to 320 ps into the run, each time on an internal node of a different line (`xline2.m14`, `xline20.m24`, `xline56.m26`, and `xline0.n8` for code 0 alone). Gear integration stalled in the same way, and so did a deck in which every line had its own clock source behind 100 ohm. The same deck runs at tt and ss, and `benches/deskew_line/deskew_line.spice` runs at ff.

The cause is not found yet. The two decks differ in that the extraction ties the code pins straight to the supply and ground and starts from the operating point with all lines in one circuit, while the deskew bench drives the code pins through 1 kohm from their own sources, runs one line, and sets `.option noinit`. Until this is fixed the extraction has no ff parameters, so `model/params/ff.txt` is missing and the model bench's ramp from ff to ss does not run.
