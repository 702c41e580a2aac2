# TX clock spine load

## Symptom

In the first lane run at tt, isolated bits never reached the TX pad. The selector's differential output fell to about 0.4 V peak to peak whenever d0 and d1 differed, and the pre-driver did not switch on those bits, so the pad stayed low through patterns such as 1001.

## Cause

The spine carried 60 fF on CK and on CKB for each of the fifteen other data lanes, taken from the plan's estimate, behind 80 ohm of spine resistance. The spine's RC filtered the 8 GHz clock to 0.18 to 0.52 V at the far lane. The selector's clock gates are coupled through capacitors onto a resistor bias, so with that little swing neither clock transistor turned off, and both data pairs steered current into the loads at once.

## Fix

The clock pins of a data lane and the clock lane together load CK with 8.5 fF at tt (`benches/lane/clock_load.spice`). The spine now carries 12 fF for each other lane, which is about 5 fF of pins and 7 fF of local route, and its resistance is that of a 2 um wide upper-metal route (10 ohm in each of four 200 um sections). CK now swings from rail to rail at the far lane with a 15 ps edge, and the TX bench measures a selector eye of 0.99 UI at tt, ss and ff.

Since the selector drives its coupling capacitors from two local inverters (commit 972935a), its clock pins load CK with 0.42 fF at tt instead of 2.39 fF. The same deck without the clock lane now gives 3.85 fF for one data lane at tt (run `build/faultexp/clock_load_data_tt`), so the spine carries 3.9 fF of pins and 7 fF of local route (`{7f*wire_scale}`) for each other lane.
