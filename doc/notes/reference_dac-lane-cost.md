# Reference DAC cost in the lane transient

## Symptom

The lane bench ran about 80 s of CPU per simulated nanosecond. The two reference DACs of a lane held a third of the lane's devices, although their codes are static during a run.

## Cause

The simulator evaluates every transistor on every time step, whether it switches or not. The resistor string with its NMOS binary tree needed 254 switches and 14 inverter devices (268 transistors) for each DAC.

## Fix

The cell is now a voltage-mode R-2R ladder of seven legs with R = 20 kohm. A code inverter and a large switch inverter drive each 2R leg to vdd or to vss, so the cell holds 28 transistors, 15 resistors and the 500 fF decoupling capacitor. A shunt of 16/9 R at `out` scales the ladder to 0.64 vdd, so code 127 gives 444.5 mV at 0.7 V and the full scale tracks vdd.

The switches (nfin=120 PMOS, nfin=96 NMOS) have about 60 ohm of on resistance, which is 0.15 % of a leg. Each leg resistor is 50 ohm short of 2R, and the termination is 2R plus the on resistance of one NMOS switch. The PMOS to NMOS ratio equalises the two positions near the fast corner, so the residual error makes the major carries slightly smaller at tt and ss and never larger than 3.7 mV at ff.

| Corner | Largest step | Smallest step | Top | Settling to 0.1 step | Power |
|---|---|---|---|---|---|
| tt | 3.501 mV | 3.470 mV | 444.5 mV | 14.8 ns | 26 uW |
| ff | 3.678 mV | 3.675 mV | 466.7 mV | 10.7 ns | 34 uW |

The settling time is measured after one-code steps at code 37 and at the carry from 63 to 64.

## Operating point

Code inverters of nfin=2 in front of the large switches left the ff operating point failing in the DC sweep, and nfin=16 cleared that case. Note that the operating point still reaches convergence through gmin stepping, and that a run can print a singular-matrix warning from a transistor's internal node before gmin stepping recovers. In one ss sweep gmin stepping failed at a single code and the sweep took a wrong point there. You should check the testbench log for these warnings at every corner.
