# Deskew line: floating load plates

Each load capacitor has its top plate on a chain node and its bottom plate grounded by an NMOS switch when its code bit is set. The first cut held an open bottom plate at DC with 10 Mohm to `vss`. The plate then sat near 0 V, and every falling edge of the chain node pushed it about 0.3 V below ground, which turned the open switch on in reverse and pumped the plate up over many cycles. The delay drifted for several nanoseconds after a bit was cleared, and at ss the first edges after the operating point came out up to 20 ps later than the settled ones, so the code sweep read steps of the wrong sign.

The open plate is now parked at `vdd` through 1 Mohm. Its swing stays above ground, the open switch stays off, and the plate settles within about 1 ns of a bit being cleared. Note that the plate node also carries its own 0.15 fF wire load in series with the capacitor, which makes the small segments of the low bits less effective than their size suggests. The capacitors of bits 0 to 2 are trimmed up for that.
