#!/usr/bin/env python3
"""Check the deserialiser's bytes against the bits sent."""
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import stimulus

SLIP_START = 7.0e-9
SLIP_TIME = 8.2e-9
SETTLE_TIME = 1.5e-9


def crossings(time, values, level, rising=None):
    """Times where values cross level, linearly interpolated."""
    above = values > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def alignment(bytes_seen, serial):
    """Offset into serial of the first byte, fitting the most bytes."""
    best = None
    for offset in range(-8, len(serial)):
        errors = 0
        for n, byte in enumerate(bytes_seen):
            start = offset + 8 * n
            if start < 0 or start + 8 > len(serial):
                errors += 8
                continue
            errors += sum(b != s for b, s in zip(byte, serial[start:start + 8]))
        if best is None or errors < best[1]:
            best = (offset, errors)
    return best


def main():
    folder = pathlib.Path(sys.argv[1])
    path = folder / "waves.txt"
    if not path.exists():
        sys.exit(f"check_bytes: no waveforms in {folder}")
    table = numpy.loadtxt(path)
    time = table[:, 0]
    clock = table[:, 1]
    data = table[:, 3::2]
    if data.shape[1] != 8:
        sys.exit("check_bytes: expected eight data columns")
    level = 0.5 * clock.max()
    print(f"check_bytes: {len(time)} points, threshold {level:.3f} V", flush=True)

    # sample each byte at the rising edge of clock_2g
    edges = crossings(time, clock, level, rising=True)
    edges = edges[(edges > SETTLE_TIME) & (edges < time[-1] - 0.3e-9)]
    samples = [[int(numpy.interp(edge, time, data[:, i]) > level) for i in range(8)] for edge in edges]
    serial = stimulus.bits()
    before = [s for e, s in zip(edges, samples) if e < SLIP_START]
    after = [s for e, s in zip(edges, samples) if e > SLIP_TIME]
    if len(before) < 4 or len(after) < 4:
        sys.exit("check_bytes: too few bytes captured")
    offset_before, errors_before = alignment(before, serial)
    offset_after, errors_after = alignment(after, serial)
    first_after = len(edges) - len(after)
    shift = (offset_after - 8 * first_after) - offset_before
    print(f"check_bytes: {len(before)} bytes before the slip at offset {offset_before}, "
          f"{len(after)} after at offset {offset_after - 8 * first_after}", flush=True)

    # find the valid window of all eight outputs around each capture edge
    changes = sorted(numpy.concatenate([crossings(time, data[:, i], level) for i in range(8)]))
    changes = numpy.array(changes)
    setup = []
    hold = []
    for edge in edges:
        earlier = changes[changes < edge]
        later = changes[changes > edge]
        if len(earlier) and len(later):
            setup.append(edge - earlier[-1])
            hold.append(later[0] - edge)
    print(f"deserialiser_errors = {errors_before + errors_after}")
    print(f"bytes_checked = {len(before) + len(after)}")
    print(f"slip_shift_bits = {shift}")
    print(f"byte_offset_after_reset = {offset_before % 8}")
    print(f"setup_ps = {min(setup) * 1e12:.1f}")
    print(f"hold_ps = {min(hold) * 1e12:.1f}")
    print(f"valid_window_ps = {(min(setup) + min(hold)) * 1e12:.1f}")


if __name__ == "__main__":
    main()
