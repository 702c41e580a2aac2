# Slicer tail enable

## Symptom

The slicer gained an `enable` pin so that the logic can idle it while its clock keeps running. A first cut put a PMOS switch of nfin=16 (twice the tail) in series between vdd and the clocked tail device. At ss the 2 mV decision then reached q in 62.8 ps instead of 58.1 ps, and at tt in 43.1 ps instead of 39.9 ps (strongarm_slicer bench, old and new netlists run side by side).

A second cut left the tail alone and gated the clock inverter instead (an NMOS of nfin=16 in series with the inverter's pull-down and a PMOS of nfin=1 that holds clockb high when idle). Its operating point failed at ss and did not finish at tt in the same bench, so it was dropped.

## Cause

The series switch works in its linear region and takes part of the tail's headroom, which is small at 0.665 V, so the integration current falls and the latch starts later.

## Fix

The series switch is now nfin=32, four times the tail. The clock pin sees the same clock inverter in idle and in operation, so its load does not change. The remaining cost and the idle behaviour are in this table (strongarm_slicer bench, schematic).

| Corner | 2 mV clock to q, before | 2 mV clock to q, after | 20 mV, before | 20 mV, after | Power in operation | Power in idle | q droop in idle |
|---|---|---|---|---|---|---|---|
| tt | 39.9 ps | 41.5 ps | 32.7 ps | 34.2 ps | 39.2 uW | 7.4 uW | 4.6 mV |
| ss | 58.1 ps | 60.4 ps | 46.8 ps | 49.0 ps | 34.9 uW | 7.3 uW | 7.1 mV |
| ff | 29.1 ps | 30.3 ps | 24.0 ps | 25.1 ps | 45.8 uW | 8.6 uW | 4.3 mV |

In idle the bench swings the input 20 mV either side of the reference for eight cycles, and q keeps the last decision while qb stays within 1.4 mV of vss, so the slicer does not fire.

The offset with nominal devices did not move by more than the ramp's resolution. The offset bench's untrimmed ramp at 0.5 mV a cycle, both slicers at code 41, gave these trip points less the reference.

| Corner | Even, before | Even, after | Odd, before | Odd, after |
|---|---|---|---|---|
| tt | -0.04 mV | -0.05 mV | +0.19 mV | +0.19 mV |
| ss | -0.11 mV | -0.10 mV | +0.08 mV | +0.08 mV |
| ff | -0.49 mV | +0.01 mV | +0.24 mV | +0.25 mV |
