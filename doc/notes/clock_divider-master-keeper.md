# Clock divider: master keeper loses pulses at long CK high times

## Symptom

With reset after the master, the first way to set the master under reset was a PMOS keeper on the master, on while the clock was high and gated by the NOR output, which is low under reset and whenever the master is high. The clock window at ss then lost all 16 pulses at 88.9 and 93.9 ps of CK high time, where the cell had kept the whole sweep before (schematic, `build/divider/window_ss_final`).

## Cause

At a CK high time of 89 ps the low phase is 36 ps long. The master falls late in it, and the NOR had not yet risen when the clock rose again, so the keeper came on and pulled the master back up. With a keeper of 4 fins this lost every toggle, and a weaker one moved the reset release point later.

## Fix

The master is now set by a PMOS stack on the local clock and on `resetb` from a one-fin inverter, so it acts only under reset. The window at ss keeps every pulse from 28.8 to 93.9 ps again (`build/divider/window_ss_s1d`).
