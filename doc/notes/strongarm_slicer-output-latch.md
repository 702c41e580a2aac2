# Slicer output latch

## Symptom

The first cut put a NAND SR latch behind the two output inverters of the StrongARM. At ss it decided a 2 mV input correctly, but q fell 74 ps after the clock edge (q rose after 60 ps), because a falling q waits for qb to rise through the other NAND first. That leaves q valid for only about 50 ps of the 125 ps cycle.

A second cut drove q low straight from the latch output and kept the state with keepers that were switched off while a driver acted (a keeper PMOS gated by latch_in in series with the pull-up keeper). It made 6 errors in 18 decisions at ss, all on 2 mV inputs against the previous decision.

## Cause

The gated keeper PMOS hangs on latch_in only. Its channel is on or off depending on the stored state, so latch_in carried more gate capacitance than latch_ref whenever q was high. The StrongARM then favoured the previous decision by more than 2 mV.

## Fix

Each output now has a direct driver pair (PMOS pull-up from the buffered opposite latch node, NMOS pull-down from the latch node itself) and an ungated weak keeper inverter of nfin=1 from the other output. Both latch nodes see the same load in every state. At ss a 2 mV decision now reaches q in 58 ps, rising or falling, with no errors over the pattern.
