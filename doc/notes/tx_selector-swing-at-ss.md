# Selector swing at the slow corner

## Symptom

The first cut of the tail-less selector (load 600 ohm, data pairs nmos_slvt nfin=40, clock pair nmos_lvt nfin=30, 10 fF coupling capacitors) gave 434 mV of output swing at tt but only 373 mV at ss, below the 0.4 V that the pre-driver and a CML latch on ASAP7 need.

## Cause

Without a tail source the branch current is set by the load resistor in series with the data transistor and the clock transistor, both in triode. At ss the supply drops to 0.665 V, the transistors are hot and slow, and the load resistor is 15 % higher, so the two transistors took a larger share of the headroom and the low level rose to 0.28 V.

## Fix

The data transistors were widened to nfin=56 and the clock transistors to nfin=40, so the stack drops about 0.1 V less at every corner. The coupling capacitors went to 14 fF to keep about 0.58 V of clock swing on the larger gates. The swing at ss is now 428 mV (tt 485 mV, ff 518 mV), and the low-level ripple stays below 70 mV at every corner.
