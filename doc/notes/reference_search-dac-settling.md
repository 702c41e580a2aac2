# Reference search: the sweep read a DAC that had not settled

## Symptom

With ordinary slicer mismatch a bring-up of sixteen lanes could end in FAIL, cause 3 (reference window empty or clipped), on a slicer whose window lay well inside the DAC's range, and the references that did train sat about two codes high.

## Cause

The reference DAC's output is 20 kohm of ladder in parallel with its 35.6 kohm shunt into the 500 fF decap. The offset bench's `dac_step` (the nominal DAC stepping from code 0 to 64 and back into its clocked slicer, an exponential fitted to the clock-averaged output) gives a first-order time constant of 6.41 ns at tt, 8.48 ns at ss and 4.63 ns at ff, and the fit leaves under 0.01 % of the step. The sweep left the lock code (40 or higher) for code 0 at once, moved up one code every 4 word clocks and counted errors from the second word of each code. The DAC therefore started the sweep tens of millivolts above code 0, and trailed every later code by 0.7 to 2.4 codes over its counted words. A slicer whose trip point lies about 30 mV or more above its reference read its lowest codes error-free, so its longest run started at code 0 and the window was taken as clipped. The same lag moved every window edge, and so every centre, up. Neither the offset bench, which solved settled operating points, nor the model, whose DAC was a table, could see it.

## Runs

The model's DAC now settles on each code with `dac_tau_ps` from `dac_step` at the corner, and `+dac_settled` gives the table DAC for comparison. The search cases train one slicer at +35 mV (lane 5 even) and 16 fixed draws of all 32 offsets at the offset bench's mean and standard deviation, each with the DAC's settling and with a settled DAC. The runs below use the committed parameter files of `model/params` (extracted on this machine by `benches/model/extract.py`, the same files that the model bench extracts in CI) and the logic of commit 3f9877a or the logic of this change, folders `build/dac_search/old_*` and `new_*` (model with the real logic, Verilator).

| Corner | Logic | +35 mV slicer | Draws in FAIL where a settled DAC trains | Trained less settled references, mean and largest (codes) |
|---|---|---|---|---|
| tt | one upward sweep | ACTIVE, 1 code from settled | 1 of 16 (lane 1 odd) | +1.78, 7 |
| ss | one upward sweep | ACTIVE, 2 codes from settled | 4 of 16 | +2.28, 5 |
| ff | one upward sweep | FAIL, cause 3, lane 5 even | 0 of 16 | +1.25, 4 |
| tt | up and down | ACTIVE, 1 code | 0 of 16 | -0.01, 3 |
| ss | up and down | ACTIVE, 0 codes | 0 of 16 | -0.11, 3 |
| ff | up and down | ACTIVE, 0 codes | 0 of 16 | -0.13, 3 |

The +35 mV slicer trained at tt and ss with the earlier logic on these parameter files, although it had failed there on the parameter files committed before them. At tt one draw (lane 1 odd, +40.6 mV) reaches ACTIVE with the new logic but not with a settled DAC. Its window starts at code 0 or code 1 with the data that each run saw there, so the bench counts that case apart. A window edge found over three counted words moves by a code or two with that data, which is why the largest difference stays at 3 codes while the mean is within 0.13 code.

## Fix

The sequencer now holds code 0 for 64 word clocks (7.5 time constants at ss) before the sweep counts, sweeps every code up, holds code 127 for 64 word clocks and sweeps every code down. Each slicer keeps its longest error-free run in each direction. The lag puts the upward run above the settled window and the downward run as far below it, so the reference is set to the mean of the four ends, rounded to the nearest code. A window is clipped where the upward run starts at code 0 or the downward run at code 127, the two codes that the holds settle. The structure is the same: lock, sweep, the tallest of eight coarse phases, centres, the window check, with the same time-outs. The sweeps take 9,216 word clocks in place of 4,096, and bring-up about 11,500 in place of about 6,600.

The offset bench now chooses each code by the same search, emulating the holds, the dwell and the counted words on the nominal DAC's lag with `dac_step`'s time constant, and measures the trip point on transistors at that code. Its worst offset after trim went from 5.30, 3.27 and 3.84 mV at tt, ss and ff (the settled rule, clean-clone run of commit 2381fd8) to 3.70, 5.72 and 4.98 mV (runs `build/offset_final/*`, schematic), with no trim failure at any corner. The new rule rounds a centre half up where the settled rule's centre, `(first + last) // 2`, rounded down, which moves a quarter of the codes one code up.
