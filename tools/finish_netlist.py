#!/usr/bin/env python3
"""Finish an xschem leaf-cell netlist for simulation."""
import re
import sys

SUPPLIES = {"vdd", "vss", "0"}

# Source/drain junction of one fin: the 27 nm fin pitch by a 40 nm source/drain length, and the two
# fin sidewalls along that length. The kit's netlists carry no junction areas, so these are estimates.
FIN_AREA = 27e-9 * 40e-9
FIN_PERIMETER = 2 * 40e-9


def junction_areas(line):
    """Give a transistor the junction area and perimeter of its fins."""
    match = re.search(r"\bnfin=(\d+)", line)
    if not match or "asej=" in line:
        return line
    fins = int(match.group(1))
    area = f"{fins * FIN_AREA:.4g}"
    perimeter = f"{fins * FIN_PERIMETER:.4g}"
    return f"{line} asej={area} adej={area} psej={perimeter} pdej={perimeter}"


def finish(text, cell):
    lines = []
    ports = None
    nets = []
    for line in text.splitlines():
        if line.startswith("**.subckt"):
            line = line[2:]
            ports = line.split()[2:]
        elif line.startswith("**.ends"):
            line = line[2:]
            # add one wire load to every local net
            for net in nets:
                lines.append(f"Cwire_{net} {net} vss {{0.15f*wire_scale}}")
        elif line.strip() == ".end" or line.startswith("** sch_path"):
            continue
        elif line and line[0] in "NRCLXB" and ports is not None:
            if line[0] == "N":
                line = junction_areas(line)
            fields = line.split()
            count = {"N": 4, "R": 2, "C": 2, "L": 2, "B": 2}.get(line[0])
            pins = fields[1:1 + count] if count else []
            if line[0] == "X":
                pins = [f for f in fields[1:] if "=" not in f][:-1]
            for net in pins:
                if net.lower() not in SUPPLIES and net not in nets:
                    nets.append(net)
        lines.append(line)
    if ports is None or not any(l.startswith(".ends") for l in lines):
        sys.exit(f"finish_netlist: {cell}: no subcircuit found")
    if any("IS MISSING" in l for l in lines):
        sys.exit(f"finish_netlist: {cell}: a symbol is missing")
    return "\n".join(lines) + "\n"


def main():
    source, target, cell = sys.argv[1:4]
    text = open(source).read()
    open(target, "w").write(f"* {cell}, netlisted from cells/{cell}/{cell}.sch with wire loads\n"
                            + finish(text, cell))


if __name__ == "__main__":
    main()
