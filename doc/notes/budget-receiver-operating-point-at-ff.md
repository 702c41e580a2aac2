# Budget: clock receiver decks at ff

The timing budget runs two decks of the whole RX clock block, a `.noise` deck for the clock receiver's output noise and a transient deck for its slew rates. At ss and tt both ran. At ff ngspice found no operating point in either deck with the common dividers free (reset low). In the noise deck, with the sparse solver, dynamic gmin stepping, true gmin stepping and source stepping all failed and the transient operating point stopped on a time step too small at the receiver's bias node. In the transient deck, with KLU, the initial operating point stopped the same way. More gmin and source steps (`gminsteps=200 srcsteps=200`) did not help. The cause inside the dividers has not been traced. The receiver's own metastable operating point was fixed earlier with its offset resistor (design note "Clock receiver: metastable operating point").

The noise deck now holds the dividers in reset, and the transient deck starts with reset high and releases it at 100 ps, well before the edges are measured in the second half of its 2 ns. Both decks then run at ss, tt and ff. With reset held, the receiver's output noise and operating level at ss and tt were unchanged in every printed digit (5.987 mV rms at 0.3238 V at ss, 5.562 mV rms at 0.3355 V at tt), because the dividers only load the receiver's output buffer. At ff the noise is 5.204 mV rms at 0.3484 V. These are schematic runs of the decks by hand at a DAC code of 64 with a made-up 8 GHz pad wave for the transient deck, run folders `build/budget_try`.
