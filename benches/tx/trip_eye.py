"""Selector eye at the pre-driver trip points"""
import re

import numpy as np

import lanemeasure
from lanemeasure import Eye, MeasureError

CHAINS = ("up", "down")
FOLLOW_V = 1e-3


def eye_at(time, values, bits, t_first, ui, threshold, phases=64):
    """Return the known-data eye that a decision at a fixed threshold sees.

    The height is twice the smaller margin from the threshold to the lowest one and the highest zero at the
    best phase, and the width is the span of phases over which both margins stay positive.
    """
    time, values = lanemeasure._record(time, values)
    bits = lanemeasure._bit_array("bits", bits)
    ui = lanemeasure._positive("ui", ui)
    t_first = lanemeasure._number("t_first", t_first)
    threshold = lanemeasure._number("threshold", threshold)
    if isinstance(phases, bool) or not isinstance(phases, (int, np.integer)) or phases < 4:
        raise MeasureError(f"phases must be an integer of at least 4, not {phases!r}")
    if not (bits == 1).any() or not (bits == 0).any():
        raise MeasureError("the bits need both ones and zeros")
    lanemeasure.sample(time, values, [t_first, t_first + (bits.size - (1 / phases)) * ui])

    # margin to the threshold at every phase, one UI either side of the bit
    steps = np.arange(-phases, 2 * phases)
    lowest_one, highest_zero = lanemeasure._opening(time, values, bits, t_first, ui, steps * ui / phases)
    margin = np.minimum(lowest_one - threshold, threshold - highest_zero)
    margin = np.where(np.isnan(margin), -np.inf, margin)

    # take the middle of a flat top, as the free-threshold eye does
    primary = margin[phases:2 * phases]
    best = int(np.argmax(primary))
    height = float(primary[best])
    run = best
    while run + 1 < phases and primary[run + 1] == height:
        run += 1
    best = (best + run) // 2
    if height <= 0:
        return Eye(2 * height, 0.0, best / phases, threshold)

    # walk both ways while the threshold separates the bits, then interpolate each zero
    centre = phases + best
    right = centre
    while right + 1 < steps.size and right + 1 - centre < phases and margin[right + 1] > 0:
        right += 1
    left = centre
    while left - 1 >= 0 and centre - (left - 1) < phases and margin[left - 1] > 0:
        left -= 1
    span = float(right - left)
    for inner, outer in ((right, right + 1), (left, left - 1)):
        if 0 <= outer < steps.size and -np.inf < margin[outer] <= 0:
            span += margin[inner] / (margin[inner] - margin[outer])
    return Eye(2 * height, float(min(span / phases, 1.0)), best / phases, threshold)


def instance_pins(level_text, instance, subckt_ports):
    """Map each port of a subcircuit to the node that an instance in a level netlist ties it to."""
    lines = []
    for line in level_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = [line.split() for line in lines if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} instances named {instance} in the level netlist, need exactly one")
    nodes = found[0][1:-1]
    if len(nodes) != len(subckt_ports):
        raise MeasureError(f"{instance} ties {len(nodes)} nodes, its subcircuit has {len(subckt_ports)} ports")
    return dict(zip(subckt_ports, nodes))


def subckt_ports(netlist_text, name):
    """Port names of one subcircuit in a netlist."""
    found = re.findall(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", netlist_text, re.M | re.I)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} definitions of {name} in the netlists, need exactly one")
    return found[0].split()


def crossing(sweep, output, level):
    """Input level at which an output crosses a level, which it must do exactly once."""
    sweep = lanemeasure._finite_array("sweep", sweep)
    output = lanemeasure._finite_array("output", output)
    if sweep.size != output.size or sweep.size < 2 or np.any(np.diff(sweep) <= 0):
        raise MeasureError("a trip sweep needs matching, strictly rising input and output points")
    above = output > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size != 1:
        raise MeasureError(f"the output crosses {level:.3f} V {index.size} times over the sweep, not once")
    k = int(index[0])
    return float(sweep[k] + (level - output[k]) * (sweep[k + 1] - sweep[k]) / (output[k + 1] - output[k]))


def trip_points(sweeps, vdd):
    """Find the input pin and trip point of each chain from DC sweeps of each input pin.

    sweeps maps an input pin to (input levels, {chain: chain output}). The chain fed by a pin is the one whose
    output swings across half the supply while that pin alone is swept.
    """
    vdd = lanemeasure._positive("vdd", vdd)
    trips = {}
    for pin, (levels, outputs) in sweeps.items():
        moved = [chain for chain in CHAINS
                 if chain in outputs and np.ptp(lanemeasure._finite_array(chain, outputs[chain])) > vdd / 2]
        if len(moved) != 1:
            raise MeasureError(f"sweeping {pin} moves {len(moved)} chains ({', '.join(moved) or 'none'}), not one")
        chain = moved[0]
        if chain in trips:
            raise MeasureError(f"pins {trips[chain][0]} and {pin} both feed the {chain} chain")
        trips[chain] = (pin, crossing(levels, outputs[chain], vdd / 2))
    missing = [chain for chain in CHAINS if chain not in trips]
    if missing:
        raise MeasureError(f"no swept pin feeds the {' and '.join(missing)} chain")
    return trips


def polarity(time, values, bits, t_first, ui):
    """+1 when the node is higher on ones than on zeros at the bit centres, -1 when lower."""
    bits = lanemeasure._bit_array("bits", bits)
    centres = lanemeasure.sample(time, values, t_first + (np.arange(bits.size) + 0.5) * ui)
    if not (bits == 1).any() or not (bits == 0).any():
        raise MeasureError("the bits need both ones and zeros")
    difference = centres[bits == 1].mean() - centres[bits == 0].mean()
    if abs(difference) < FOLLOW_V:
        raise MeasureError("the node does not follow the bits")
    return 1 if difference > 0 else -1


def chain_eyes(time, nodes, bits, t_first, ui, trips):
    """Eye of each chain's input node at that chain's trip point.

    nodes maps each chain to its recorded input node's samples; a node that falls on ones is judged against
    the inverted bits.
    """
    bits = lanemeasure._bit_array("bits", bits)
    eyes = {}
    for chain in CHAINS:
        if chain not in nodes or chain not in trips:
            raise MeasureError(f"the {chain} chain has no recorded input or no trip point")
        sign = polarity(time, nodes[chain], bits, t_first, ui)
        seen = bits if sign > 0 else 1 - bits
        eyes[chain] = eye_at(time, nodes[chain], seen, t_first, ui, trips[chain][1])
    return eyes


def worst(eyes):
    """Narrowest width and lowest height over the chains, each with the chain that sets it."""
    if not eyes:
        raise MeasureError("no chain eyes to compare")
    narrow = min(eyes, key=lambda chain: eyes[chain].width_ui)
    low = min(eyes, key=lambda chain: eyes[chain].height_v)
    return (eyes[narrow].width_ui, narrow), (eyes[low].height_v, low)
