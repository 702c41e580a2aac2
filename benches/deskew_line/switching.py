#!/usr/bin/env python3
"""Deskew line plate switching per code step"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
CODE_BITS = 7


class SwitchingError(Exception):
    pass


def transistors(netlist, cell="deskew_line"):
    """Drain, gate, source and polarity of every transistor in one subcircuit.

    A resistor between two signal nets passes its level and is taken as a transistor that is always on. A
    resistor to a supply is a weak pull and is left out.
    """
    match = re.search(rf"^\.subckt {cell}\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise SwitchingError(f"no subcircuit {cell}")
    devices = []
    for line in match.group(1).splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Nn" and len(fields) >= 6:
            polarity = "p" if "pmos" in fields[5] else "n" if "nmos" in fields[5] else None
            if polarity is None:
                raise SwitchingError(f"{fields[0]} is neither nmos nor pmos")
            devices.append((fields[0], fields[1], fields[2], fields[3], polarity))
        elif fields and fields[0][0] in "Rr" and len(fields) >= 3 and not {"vdd", "vss"} & set(fields[1:3]):
            devices.append((fields[0], fields[1], "vdd", fields[2], "n"))
    if not devices:
        raise SwitchingError(f"{cell} has no transistors")
    return devices


def settle(devices, inputs):
    """Logic level of every net that a conducting path ties to vdd or vss, for static inputs."""
    levels = dict(inputs, vdd=1, vss=0)
    for _ in range(len(devices) + 1):
        parent = {}

        def root(net):
            while parent.get(net, net) != net:
                net = parent[net]
            return net

        for _, drain, gate, source, polarity in devices:
            if levels.get(gate) == (1 if polarity == "n" else 0):
                parent[root(drain)] = root(source)
        tied = {}
        for net in ("vdd", "vss"):
            tied.setdefault(root(net), set()).add(levels[net])
        if len(tied.get(root("vdd"), ())) > 1:
            raise SwitchingError(f"vdd and vss short for inputs {inputs}")
        nets = {net for device in devices for net in device[1:4]}
        updated = dict(inputs, vdd=1, vss=0)
        for net in nets - set(updated):
            if root(net) in tied:
                updated[net] = next(iter(tied[root(net)]))
        if updated == levels:
            return levels
        levels = updated
    raise SwitchingError("the gates did not settle")


def plate_states(devices, code):
    """On or off for every plate switch (a transistor named Nsw...) at one code."""
    levels = settle(devices, {f"code{bit}": (code >> bit) & 1 for bit in range(CODE_BITS)})
    states = {}
    for name, _, gate, _, _ in devices:
        if name.lower().startswith("nsw"):
            if gate not in levels:
                raise SwitchingError(f"the gate of {name} floats at code {code}")
            states[name] = levels[gate]
    if not states:
        raise SwitchingError("no plate switches (Nsw...)")
    return states


def switched_per_step(netlist):
    """Plates that change state on each step from code to code + 1, as a list indexed by code."""
    devices = transistors(netlist)
    states = [plate_states(devices, code) for code in range(2 ** CODE_BITS)]
    return [sum(states[code][name] != states[code + 1][name] for name in states[code])
            for code in range(2 ** CODE_BITS - 1)]


def main():
    path = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "netlist" / "deskew_line.spice")
    try:
        counts = switched_per_step(path.read_text())
    except (OSError, SwitchingError) as error:
        sys.exit(f"switching: {error}")
    worst = max(range(len(counts)), key=lambda code: counts[code])
    print(f"switching: {path}")
    for code, count in enumerate(counts):
        if count > 8:
            print(f"switching: {code} to {code + 1}: {count} plates")
    print(f"max_plates_switched = {counts[worst]}")
    print(f"worst_step_from = {worst}")


if __name__ == "__main__":
    main()
