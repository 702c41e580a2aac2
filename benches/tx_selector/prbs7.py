"""PRBS7 pattern and bench timing for the selector testbench."""

UI = 62.5e-12
CLOCK_START = 0.2e-9
EDGE = 12e-12
BITS = 176


def prbs7(count, state=0x7F):
    """Return count bits of x^7 + x^6 + 1, seeded with all ones."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits
