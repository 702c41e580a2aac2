# RX clock duty loop error and settling at ss

## Symptom

At ss the duty loop brings CK high time from 39 ps to about 60 ps, but not to 62.5 ps. The duty bench's idle run at code 64 settles at 59.63 ps (2.87 ps short) after 14.7 ns. The run at code 0, started from that state, ended 10 ns later at 57.95 ps (4.55 ps short) with the loop still moving, so that figure is a transient and not a settled error. At ff the loop settles within 0.5 ps of 62.5 ps at code 64.

## Cause

Two effects add up at ss.

The amplifier has a systematic input offset. Its output, `control`, must sit at 0.384 V at ss to hold the high time, well above the voltage of its diode-connected mirror. Both the NMOS mirror and the PMOS pair of minimum-length fins then carry unequal drain voltages, and their short-channel output conductance needs 18.6 mV between the two averages to balance the currents (settled idle run at ss). That is 1.75 ps of high time. At ff, where `control` settles at 0.283 V, the offset is 0.6 mV. The rest, about 1.1 ps, comes from the waveforms' shape. The means of CK and CKB add up to 14 mV less than the supply, because the two clocks overlap low at their crossings, so equal means do not put the crossings of CK at half the period.

The loop settles slowly because the two 50 kohm, 10 fF sections of each average form a slow pole of about 1.7 ns at ss, close to the integrator's own 3 ns. The loop overshoots by about 4 ps, and its last picosecond takes another 6 to 8 ns. A step of the deskew code from 64 to 0 moves the uncorrected high time by about 27 ps at ss, so a 10 ns run does not reach the settled value.

## Fix

The amplifier now has a second stage, so the first stage's output sits at its mirror's voltage in balance at any level of `control`. In a DC trial of the cell alone at ss (`build/duty2/amp`, schematic), the input that holds `control` at 0.384 V is 1.1 mV, where the settled loop of the first cut needed 18.6 mV. The integration moved to a 40 fF Miller capacitor around the second stage, with 30 kohm in series for a zero near the crossover. The filter sections went to 25 kohm and 5 fF, which cut their delay to a quarter and leaves about 10 mV of 8 GHz ripple, well inside the pair's linear range. The integrator keeps the ripple off `control`.

The bench's code runs were also thrown off by the clock receiver's restart. A run started from the loop's settled nodes but with the pad at zero, so the receiver's coupling capacitor held the wrong charge and the receiver missed edges for about 2 ns. In a trial at ss at code 32 with a 60 fF integrator, CK high time fell to 45 ps and was still 1.8 ps short after 8 ns (`build/duty2/trial/T1_c32`). Starting the pad at its mean as well, the same run stayed within 0.5 ps of its end value from 3.6 ns on (`build/duty2/trial/T4_c32`).

The waveform-shape term remains, because the loop still senses the means. At ss it leaves CK high time about 0.8 ps short of 62.5 ps. The figures are in `rx_clock-duty-loop.md`.
