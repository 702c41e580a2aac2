# Package channel: victim impedance with two coupled neighbours

The first coupled ladder put both coupling capacitors of the victim on top of a ground capacitance sized for an isolated 50 ohm line. With both aggressors quiet, the victim then carried about 26 % more capacitance than intended and sat near 44.5 ohm. Its conductor loss, which scales as R / 2Z, rose by about 12 %, and the fitted trace came out short of the loss of an isolated line of the same copper.

The ground capacitance of every line is now its share of the line capacitance less two coupling capacitors. Each aggressor also gets a coupling capacitor to `vss` on its outer side, standing for a quiet outer neighbour, so all three lines have the same self capacitance and the same 50 ohm impedance. The fit in `channel/fit_channel.py` solves the loss and the far-end coupling on the three coupled lines together, and `tests/test_channel.py` checks both figures on the generated netlist in ngspice.
