# TX serialiser: output latches too weak for the selector

The first retimer used a transmission-gate latch with an nfin=2 output inverter, and it made `d0b` and `d1b` with one more inverter after the output latch. Against the real selector the data inputs are large (slvt data pairs of nfin=40, later nfin=56, which take about 1.7 fC per rising edge at tt, or 2.4 fF). At tt `d1b` reached 90 % of its swing only about 20 ps before `ckb` rose, because the complement came one slow stage after `d1`, and the nfin=2 output gave a 25 ps edge into that load. The check flagged every window.

The latch is now a clocked-inverter (C2MOS) latch with an slvt nfin=4 input stack and an slvt nfin=6 output inverter, so the output is two stages from the clock. Each of `d0`, `d0b`, `d1` and `d1b` has its own output latch, and the complement is taken ahead of those latches, where the data is already settled, so both polarities switch together. At ss the outputs now settle within 10 % of the rail 34 ps after the latch opens, against the 37.5 ps that leaves 25 ps before the selector's window.

The selector's data pairs also kick the inputs by up to 0.1 V when the clock switches. The bench therefore measures settling from each data edge, and ignores these kicks when it counts edges inside a window.
