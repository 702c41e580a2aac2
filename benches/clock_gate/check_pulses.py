#!/usr/bin/env python3
"""Find runt pulses at the clock gate output."""
import pathlib
import sys

import numpy


def main():
    folder = pathlib.Path(sys.argv[1])
    path = folder / "waves.txt"
    if not path.exists():
        sys.exit(f"check_pulses: no waveforms in {folder}")
    table = numpy.loadtxt(path)
    time, clock, out, enable = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    vdd = numpy.percentile(clock, 95)
    print(f"check_pulses: {len(time)} points, supply {vdd:.3f} V", flush=True)

    # skip the start from zero charge
    keep = time > 0.5e-9
    time, clock, out, enable = time[keep], clock[keep], out[keep], enable[keep]

    # split the output into pulses above 10 % of the supply
    above = out > 0.1 * vdd
    starts = numpy.nonzero(~above[:-1] & above[1:])[0]
    ends = numpy.nonzero(above[:-1] & ~above[1:])[0]
    ends = ends[ends > starts[0]] if len(starts) else ends
    widths = []
    runts = 0
    for start, end in zip(starts, ends):
        peak = out[start:end + 1].max()
        high = time[start:end + 1][out[start:end + 1] > 0.5 * vdd]
        width = high[-1] - high[0] if len(high) else 0.0
        # a full pulse reaches 90 % of the supply and lasts most of a half period
        if peak < 0.9 * vdd or width < 50e-12:
            runts += 1
            print(f"check_pulses: runt at {time[start] * 1e12:.1f} ps, peak {peak:.3f} V, width {width * 1e12:.1f} ps")
        else:
            widths.append(width)
    if not widths:
        sys.exit("check_pulses: no full pulses found")

    # check the output stays low once enable has been low for a clock period
    low = enable < 0.5 * vdd
    changes = time[numpy.nonzero(low[1:] != low[:-1])[0]]
    last_change = changes[numpy.clip(numpy.searchsorted(changes, time) - 1, 0, None)]
    disabled = low & (time - last_change > 125e-12)
    low_max = out[disabled].max()
    print(f"runt_pulses = {runts}")
    print(f"full_pulses = {len(widths)}")
    print(f"min_pulse_ps = {min(widths) * 1e12:.1f}")
    print(f"max_pulse_ps = {max(widths) * 1e12:.1f}")
    print(f"disabled_out_max_v = {low_max:.4f}")


if __name__ == "__main__":
    main()
