# Model: lane clocks lost in Icarus

The first model scheduled each lane divider's output edge from an automatic task that forked a delayed assignment and returned at once. In Icarus only lane 0's `rx_lane_clock_2g` ever toggled, and the PRBS check counted 632 bits where 10,112 were due. The forked thread outlived the task call, and Icarus frees an automatic task's arguments on return, so every delayed assignment read the lane number as 0.

The lane loop now forks its delayed assignments in place, inside the generate block, where the lane index is a constant and the byte waits in a per-lane variable that is written only once per 500 ps. Verilator gave the right result with both versions, so a fixed-code run in Icarus is part of the model's tests.
