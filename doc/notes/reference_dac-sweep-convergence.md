# Reference DAC levels in the offset bench

## Symptom

The offset bench needs the level of all 128 codes of each DAC with its own mismatch draw. A DC sweep of one code node, decoded into the seven code pins by behavioural sources behind 1 kohm, stopped at tt on code 96 with "Timestep too small" at `even_code0`, after gmin stepping and the transient operating point had both failed. The sweep also needed gmin stepping at nearly every code, so it was slower than separate operating points. The same sweep in Gray order, where one bit changes a step, stopped at code 123. Ramping the changing bit over half a code in eight steps stopped at code 3.

## Cause

The kit's BSIM-CMG devices in the DAC lose Newton convergence from any nearby solution when a code inverter changes state, even when its input moves by 90 mV a step. The log shows singular-matrix warnings at the internal nodes of the switch and code-inverter devices before gmin stepping recovers. This matches what the DAC's own testbench has shown at ss.

## Fix

The offset bench solves each code as its own operating point, with the seven code pins on static sources behind 1 kohm that are altered between the points. Every point then converges through dynamic gmin stepping. Because the plain Newton attempt fails at every point, the bench sets `noopiter` so that each point starts with gmin stepping. Both DACs of a draw are solved together, 128 codes in 34 s of CPU time at tt without `noopiter` and in 19 s with it. The levels agree to 10 nV, and the offset bench's figures at tt did not change. The bench checks that every DAC is monotonic and that no step exceeds twice the median, so a point that converges to a wrong solution stops the run.
