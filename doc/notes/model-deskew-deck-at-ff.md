# Model: deskew deck stalls at ff

At ff (-40 C, 0.735 V) the extraction's first deskew deck stopped with "timestep too small" about 230 to 320 ps into the run, each time on an internal node of a different line (`xline2.m14`, `xline20.m24`, `xline56.m26`, and `xline0.n8` for code 0 alone). That deck put 39 lines in one circuit behind one clock and ran `.tran 1p 1.0n 0 2p`. Gear integration stalled in the same way, and so did two trial decks, one with its own clock source behind 100 ohm for every line and one that also held the code pins through 1 kohm as the deskew bench does.

## Fix

The extraction now measures the table as `benches/deskew_line/deskew_line.spice` does. One line is driven by the same receiver-like inverter, its code pins are held through 1 kohm, and it is loaded with the phase splitter, both slicer clock inverters and the deserialiser's capacitance. Each code runs its own 1 ns transient from its operating point with a 1 ps step (`alter` on the code sources, then `tran 1p 1000p`), and the record of each code is written to its own file. Code 0 is measured from the first input edge. Every later code, in ascending order, takes the first output edge after the third input edge that is no earlier than the previous code's delay less 40 ps, because the delay exceeds two clock periods at ss.

At ff this deck ran all 39 codes (run `build/extract/try_table_ff`, schematic, 201 CPU s). The range to code 127 is 74.8 ps (the deskew bench gives 73 ps as the smaller of its rising and falling ranges), the largest step in the table is 0.70 ps (the bench gives 0.77 ps), and the worst error at the check codes is 0.24 ps.

## Step limit

The same single-line deck with a 2 ps step (`tran 2p 1000p`, run `build/extract/try_table_ff_2p`) stopped with "timestep too small" on the driver's input node `clock_drive` at several codes, 240 to 300 ps into the run. The first deck also allowed 2 ps steps, so the step limit, and not the number of lines, is the likely cause of the stall. The step stays at 1 ps.
