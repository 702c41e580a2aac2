# Clock receiver: metastable operating point

The self-biased amplifier settles at its own threshold, and the squarer that follows has the same P/N ratio so that it switches at the clock's mean. At the operating point, with no clock on the pad, every stage of the receiver therefore sat at its threshold as well. A deskew line on the spine then put 34 more inverters at mid-rail, and ngspice failed to find the operating point of the receiver bench (singular matrix, then gmin and source stepping failed).

A 400 kohm resistor from the amplifier output to `vss` now offsets the idle bias by a few millivolts. The stages after the amplifier amplify that offset to a full logic level, so an idle clock rests high and the operating point converges. With the clock running, the offset moves the edges by much less than a picosecond.
