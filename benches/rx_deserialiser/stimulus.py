#!/usr/bin/env python3
"""Slicer stimulus for the deserialiser testbench."""
import pathlib

PERIOD = 125e-12
CYCLES = 96
CLOCK_TO_Q = 30e-12
EDGE = 15e-12
START = 20e-12
SOURCE_DELAY = 10e-12


def prbs7(count, seed=0x5A):
    """Return count bits of PRBS7 (x^7 + x^6 + 1) from a fixed seed."""
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def bits():
    """Serial bits in time order: even at each rising edge, odd at each falling edge."""
    return prbs7(2 * CYCLES)


def pwl(values, first_edge, vdd="vdd"):
    """PWL with mid crossings CLOCK_TO_Q after each decision edge."""
    points = ["0 0"]
    level = 0
    for k, value in enumerate(values):
        if value == level:
            continue
        middle = first_edge + k * PERIOD + CLOCK_TO_Q
        points.append(f"{(middle - EDGE / 2) * 1e12:.2f}p {{{level}*{vdd}}}")
        points.append(f"{(middle + EDGE / 2) * 1e12:.2f}p {{{value}*{vdd}}}")
        level = value
    return " ".join(points)


def main():
    serial = bits()
    # lane_clock rises at the falling edge of its inverted source plus the inverter delay
    rising = START + PERIOD / 2 + EDGE / 2 + SOURCE_DELAY
    falling = rising + PERIOD / 2
    text = ("* slicer decisions, written by stimulus.py\n"
            f"veven even_source 0 pwl({pwl(serial[0::2], rising)})\n"
            f"vodd odd_source 0 pwl({pwl(serial[1::2], falling)})\n")
    path = pathlib.Path(__file__).with_name("stimulus.spice")
    path.write_text(text)
    print(f"stimulus: {len(serial)} bits written to {path}")


if __name__ == "__main__":
    main()
