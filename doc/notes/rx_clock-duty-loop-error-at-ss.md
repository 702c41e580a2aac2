# RX clock duty loop error and settling at ss

## Symptom

At ss the duty loop brings CK high time from 39 ps to about 60 ps, but not to 62.5 ps. The duty bench's idle run at code 64 settles at 59.63 ps (2.87 ps short) after 14.7 ns. The run at code 0, started from that state, ended 10 ns later at 57.95 ps (4.55 ps short) with the loop still moving, so that figure is a transient and not a settled error. At ff the loop settles within 0.5 ps of 62.5 ps at code 64.

## Cause

Two effects add up at ss.

The amplifier has a systematic input offset. Its output, `control`, must sit at 0.384 V at ss to hold the high time, well above the voltage of its diode-connected mirror. Both the NMOS mirror and the PMOS pair of minimum-length fins then carry unequal drain voltages, and their short-channel output conductance needs 18.6 mV between the two averages to balance the currents (settled idle run at ss). That is 1.75 ps of high time. At ff, where `control` settles at 0.283 V, the offset is 0.6 mV. The rest, about 1.1 ps, comes from the waveforms' shape. The means of CK and CKB add up to 14 mV less than the supply, because the two clocks overlap low at their crossings, so equal means do not put the crossings of CK at half the period.

The loop settles slowly because the two 50 kohm, 10 fF sections of each average form a slow pole of about 1.7 ns at ss, close to the integrator's own 3 ns. The loop overshoots by about 4 ps, and its last picosecond takes another 6 to 8 ns. A step of the deskew code from 64 to 0 moves the uncorrected high time by about 27 ps at ss, so a 10 ns run does not reach the settled value.

## Fix

Not done. Trial decks (the cell with its deskew line, splitter and slicers only) showed that a stacked mirror and a stacked input pair, or rvt mirror devices with 25 kohm filter sections, leave the ss offset between 10 and 15 mV. The offset needs an amplifier whose output does not depend on its own level. A folded or cascoded load, or a second gain stage, are the candidates. The filter sections should go to 25 kohm for a faster slow pole (about 2 mV of ripple remains), and the bench's code runs need 15 ns each until the loop is faster.
