# Clock gate: runt pulse at ss

The gate holds `enable` in a latch that is open while the clock is low and ANDs the held value with the clock (NAND and inverter). The first cut had an nfin=1 transmission gate into the latch. After the NAND was widened to pfin=3, nfin=6 and the output inverter to nfin=8, so that the output reaches the rail within the 62.5 ps high time into 5 fF at ss, the held node carried about nine fins of gate. At ss, with `enable` falling 25 ps before a rising clock edge, the held node was still in transition when the latch closed, and the output gave a 37.5 ps pulse that peaked at 0.62 V.

The latch input gate is now nfin=3. The testbench switches `enable` twelve times, from 40 ps before to 62 ps after a rising clock edge, and finds no runt pulse at tt, ss or ff. Every output pulse is between 60 and 62.5 ps wide.
