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


def alignment(bytes_seen, serial, offsets=None):
    """Offset into serial of the first byte, fitting the most bytes."""
    best = None
    for offset in offsets if offsets is not None else range(-8, len(serial)):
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


class CheckError(Exception):
    pass


def read_waves(path):
    """Time, clock_2g and the eight data columns of a wrdata record."""
    if not path.exists():
        raise CheckError(f"no waveforms in {path.parent}")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from error
    if table.shape[1] != 18:
        raise CheckError(f"{path}: expected the clock and eight data columns, found {table.shape[1]} columns")
    return table[:, 0], table[:, 1], table[:, 3::2]


def check(time, clock, data, serial):
    """Errors, slip shift, byte offset and the valid window of the bytes sampled at clock_2g's rising edges."""
    level = 0.5 * clock.max()

    # sample each byte at the rising edge of clock_2g
    edges = crossings(time, clock, level, rising=True)
    edges = edges[(edges > SETTLE_TIME) & (edges < time[-1] - 0.3e-9)]
    samples = [[int(numpy.interp(edge, time, data[:, i]) > level) for i in range(8)] for edge in edges]
    before = [s for e, s in zip(edges, samples) if e < SLIP_START]
    after = [s for e, s in zip(edges, samples) if e > SLIP_TIME]
    if len(before) < 4 or len(after) < 4:
        raise CheckError("too few bytes captured")
    offset_before, errors_before = alignment(before, serial)

    # Search the bytes after the slip within a byte of their place without it, because PRBS7 repeats
    # after 127 bits and a free search can match a whole period early.
    first_after = len(edges) - len(after)
    expected = offset_before + 8 * first_after
    offset_after, errors_after = alignment(after, serial, range(expected - 8, expected + 9))

    # find the valid window of all eight outputs around each capture edge
    changes = numpy.sort(numpy.concatenate([crossings(time, data[:, i], level) for i in range(8)]))
    setup = []
    hold = []
    for edge in edges:
        earlier = changes[changes < edge]
        later = changes[changes > edge]
        if len(earlier) and len(later):
            setup.append(edge - earlier[-1])
            hold.append(later[0] - edge)
    if not setup:
        raise CheckError("no output changes around the capture edges")
    return {"level": level, "before": len(before), "after": len(after), "offset_before": offset_before,
            "offset_after": offset_after - 8 * first_after, "errors": errors_before + errors_after,
            "shift": (offset_after - 8 * first_after) - offset_before, "setup": min(setup), "hold": min(hold)}


def main():
    folder = pathlib.Path(sys.argv[1])
    try:
        time, clock, data = read_waves(folder / "waves.txt")
        print(f"check_bytes: {len(time)} points, threshold {0.5 * clock.max():.3f} V", flush=True)
        result = check(time, clock, data, stimulus.bits())
    except CheckError as error:
        sys.exit(f"check_bytes: {error}")
    print(f"check_bytes: {result['before']} bytes before the slip at offset {result['offset_before']}, "
          f"{result['after']} after at offset {result['offset_after']}", flush=True)
    print(f"deserialiser_errors = {result['errors']}")
    print(f"bytes_checked = {result['before'] + result['after']}")
    print(f"slip_shift_bits = {result['shift']}")
    print(f"byte_offset_after_reset = {result['offset_before'] % 8}")
    print(f"setup_ps = {result['setup'] * 1e12:.1f}")
    print(f"hold_ps = {result['hold'] * 1e12:.1f}")
    print(f"valid_window_ps = {(result['setup'] + result['hold']) * 1e12:.1f}")


if __name__ == "__main__":
    main()
