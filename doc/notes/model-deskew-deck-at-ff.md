# Model: deskew deck stalls at ff

At ff (-40 C, 0.735 V) the extraction's deskew deck stopped with "timestep too small" about 230 to 320 ps into the run, each time on an internal node of a different line (`xline2.m14`, `xline20.m24`, `xline56.m26`, and `xline0.n8` for code 0 alone). Gear integration stalled in the same way, and so did two trial decks, one with its own clock source behind 100 ohm for every line and one that also held the code pins through 1 kohm as the deskew bench does. Both trials were taken out again, so the deck that made the tt and ss tables is the one in the extraction. The same deck runs at tt and ss, and `benches/deskew_line/deskew_line.spice` runs at ff.

The cause is not found yet. The deskew bench runs one line at a time from its operating point, while the extraction puts 37 lines in one circuit. Until this is fixed the extraction has no ff parameters, so `model/params/ff.txt` is missing and the model bench's ramp from ff to ss does not run.
