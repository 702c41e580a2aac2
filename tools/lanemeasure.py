"""Lane measurements."""
import collections
import math
import pathlib

import numpy as np

MIN_OVERLAP = 32
TAPS = {7: 6, 31: 28}

Eye = collections.namedtuple("Eye", "height_v width_ui best_phase_ui threshold_v")


class MeasureError(Exception):
    """A measurement input is missing, malformed or out of range."""


def _finite_array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def _bit_array(name, bits):
    try:
        array = np.asarray(bits)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not an array: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array of bits")
    if array.dtype.kind not in "biuf" or not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} holds a value other than 0 or 1")
    return array.astype(np.uint8)


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} must be finite, not {value!r}")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, not {value!r}")
    return number


def _record(time, values):
    time = _finite_array("time", time)
    values = _finite_array("values", values)
    if time.size != values.size:
        raise MeasureError(f"time has {time.size} points and values {values.size}")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must hold at least two strictly increasing points")
    return time, values


def prbs(order, count, seed=1):
    """Return `count` bits of PRBS7 or PRBS31 from a Fibonacci LFSR started at state `seed`."""
    if order not in TAPS:
        raise MeasureError(f"PRBS order must be 7 or 31, not {order!r}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise MeasureError(f"bit count must be a non-negative integer, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise MeasureError(f"seed must be an integer, not {seed!r}")
    mask = (1 << order) - 1
    if not 0 < seed <= mask:
        raise MeasureError(f"seed must lie in 1..{mask}, not {seed}")

    # Shift the new bit in at bit 0, so bit j holds the bit sent j + 1 steps ago
    state = int(seed)
    tap = TAPS[order]
    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & mask
        bits[n] = new
    return bits


def read_wave(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into time and named columns."""
    try:
        path = pathlib.Path(path)
        text = path.read_text()
    except (TypeError, OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    # Check the header
    names = lines[0][1].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise MeasureError(f"{path}: header must be time and at least one vector, got {names}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in {names} (wr_singlescale unset?)")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    # Parse the rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(row)
    table = np.array(rows)

    time = table[:, 0]
    bad = np.nonzero(np.diff(time) < 0)[0]
    if bad.size:
        raise MeasureError(f"{path}:{lines[bad[0] + 2][0]}: time decreases")

    # Keep the last of rows that print the same time, because ngspice steps past a breakpoint by less
    # than the printed precision.
    keep = np.append(np.diff(time) > 0, True)
    table = table[keep]
    if len(table) < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
    return table[:, 0], {name: table[:, column] for column, name in enumerate(names) if column}


def sample(time, values, instants):
    """Interpolate the record linearly at the given instants, which must lie inside it."""
    time, values = _record(time, values)
    try:
        points = np.asarray(instants, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"instants are not numeric: {error}") from None
    if points.size == 0:
        raise MeasureError("no instants to sample")
    if not np.all(np.isfinite(points)):
        raise MeasureError("an instant is not finite")
    if points.min() < time[0] or points.max() > time[-1]:
        raise MeasureError(
            f"instants {points.min():.6g}..{points.max():.6g} s leave the record "
            f"{time[0]:.6g}..{time[-1]:.6g} s")
    return np.interp(points, time, values)


def compare_bits(sent, received, max_lag):
    """Return (errors, compared, lag) at the unique lag 0..max_lag of received with fewest errors."""
    sent = _bit_array("sent", sent)
    received = _bit_array("received", received)
    if isinstance(max_lag, bool) or not isinstance(max_lag, (int, np.integer)) or max_lag < 0:
        raise MeasureError(f"max_lag must be a non-negative integer, not {max_lag!r}")

    # Compare the same count of bits at every lag so the counts are comparable
    compared = min(sent.size, received.size - max_lag)
    if compared < MIN_OVERLAP:
        raise MeasureError(f"only {compared} bits overlap at lag {max_lag}, need {MIN_OVERLAP}")
    errors = np.array([np.count_nonzero(sent[:compared] != received[lag:lag + compared])
                       for lag in range(max_lag + 1)])

    best = int(np.argmin(errors))
    ties = np.nonzero(errors == errors[best])[0]
    if ties.size > 1:
        raise MeasureError(f"lags {ties.tolist()} tie at {errors[best]} errors")
    return int(errors[best]), int(compared), best


def compare_at_lag(sent, received, max_lag):
    """Return (errors, compared, lag): the lag that compare_bits finds, then every sent bit received at it.

    The lag is judged over the bits that every lag up to max_lag covers, so each lag is scored on the same
    count, and the errors are then counted over every sent bit that the received bits hold at that lag.
    """
    sent = _bit_array("sent", sent)
    received = _bit_array("received", received)
    _, _, lag = compare_bits(sent, received, max_lag)
    compared = min(sent.size, received.size - lag)
    return int(np.count_nonzero(sent[:compared] != received[lag:lag + compared])), int(compared), lag


def _opening(time, values, bits, t_first, ui, offsets):
    """Return lowest one and highest zero at each offset, NaN where a column lacks either."""
    starts = t_first + np.arange(bits.size) * ui
    lowest_one = np.full(offsets.size, np.nan)
    highest_zero = np.full(offsets.size, np.nan)
    for column, offset in enumerate(offsets):
        instants = starts + offset
        inside = (instants >= time[0]) & (instants <= time[-1])
        levels = np.interp(instants[inside], time, values)
        ones = levels[bits[inside] == 1]
        zeros = levels[bits[inside] == 0]
        if ones.size and zeros.size:
            lowest_one[column] = ones.min()
            highest_zero[column] = zeros.max()
    return lowest_one, highest_zero


def eye(time, values, bits, t_first, ui, phases=64):
    """Return the known-data eye (height_v, width_ui, best_phase_ui, threshold_v) at one node."""
    time, values = _record(time, values)
    bits = _bit_array("bits", bits)
    ui = _positive("ui", ui)
    t_first = _number("t_first", t_first)
    if isinstance(phases, bool) or not isinstance(phases, (int, np.integer)) or phases < 4:
        raise MeasureError(f"phases must be an integer of at least 4, not {phases!r}")
    if not (bits == 1).any() or not (bits == 0).any():
        raise MeasureError("the bits need both ones and zeros")

    # Check the record covers every bit at every phase
    sample(time, values, [t_first, t_first + (bits.size - (1 / phases)) * ui])

    # Find the widest inner opening over phases
    steps = np.arange(-phases, 2 * phases)
    lowest_one, highest_zero = _opening(time, values, bits, t_first, ui, steps * ui / phases)
    primary = slice(phases, 2 * phases)
    opening = (lowest_one - highest_zero)[primary]
    height = float(opening.max())
    best = int(np.argmax(opening))

    # Take the middle of a flat top so a plateau does not pull the phase to its start
    run = best
    while run + 1 < phases and opening[run + 1] == height:
        run += 1
    best = (best + run) // 2
    threshold = float((lowest_one[phases + best] + highest_zero[phases + best]) / 2)
    if height <= 0:
        return Eye(height, 0.0, best / phases, threshold)

    # Walk both ways from the best phase while a sample at the threshold still separates
    # the bits. Steps past the UI edge keep each bit's label, so an eye that straddles
    # the edge is measured whole.
    margin = np.minimum(lowest_one - threshold, threshold - highest_zero)
    margin = np.where(np.isnan(margin), -np.inf, margin)
    centre = phases + best
    right = centre
    while right + 1 < steps.size and right + 1 - centre < phases and margin[right + 1] > 0:
        right += 1
    left = centre
    while left - 1 >= 0 and centre - (left - 1) < phases and margin[left - 1] > 0:
        left -= 1
    span = float(right - left)

    # Interpolate the margin's zero on each side
    for inner, outer in ((right, right + 1), (left, left - 1)):
        if 0 <= outer < steps.size and -np.inf < margin[outer] <= 0:
            span += margin[inner] / (margin[inner] - margin[outer])
    return Eye(height, float(min(span / phases, 1.0)), best / phases, threshold)


def pwd(time, values, threshold, t_first, ui):
    """Return even/odd pulse-width distortion in seconds (mean even minus mean odd bit width)."""
    time, values = _record(time, values)
    ui = _positive("ui", ui)
    threshold = _number("threshold", threshold)
    t_first = _number("t_first", t_first)

    # Find threshold crossings
    high = values >= threshold
    edges = np.nonzero(high[1:] != high[:-1])[0]
    if edges.size == 0:
        raise MeasureError(f"the waveform never crosses {threshold} V")
    v0, v1 = values[edges], values[edges + 1]
    crossings = time[edges] + (threshold - v0) / (v1 - v0) * (time[edges + 1] - time[edges])
    rising = v1 > v0

    # Assign each crossing to its nearest nominal boundary
    boundary = np.rint((crossings - t_first) / ui)
    error = crossings - (t_first + boundary * ui)
    keep = boundary >= 0
    boundary, error, rising = boundary[keep], error[keep], rising[keep]
    if error.size and np.max(np.abs(error)) > ui / 3:
        worst = error[np.argmax(np.abs(error))]
        raise MeasureError(f"a crossing lies {worst / ui:+.3f} UI from its boundary; "
                           "t_first is not aligned with the data")

    # Average each parity per polarity, then the polarities
    means = {}
    for parity in (0, 1):
        for polarity in (True, False):
            chosen = (boundary % 2 == parity) & (rising == polarity)
            if not chosen.any():
                raise MeasureError(f"no {'rising' if polarity else 'falling'} crossing "
                                   f"at an {'odd' if parity else 'even'} boundary")
            means[parity, polarity] = error[chosen].mean()
    even = (means[0, True] + means[0, False]) / 2
    odd = (means[1, True] + means[1, False]) / 2
    return float(2 * (odd - even))


def _power(name, value):
    number = _number(name, value)
    if number < 0:
        raise MeasureError(f"{name} must not be negative, not {value!r}")
    return number


def energy_per_bit(data_lane_w, clock_lane_w, shared_w, lanes=16, bit_rate=16e9):
    """Return the link's energy per bit in joules, with the clock path shared by `lanes` lanes."""
    data = _power("data_lane_w", data_lane_w)
    clock = _power("clock_lane_w", clock_lane_w)
    shared = _power("shared_w", shared_w)
    lanes = _positive("lanes", lanes)
    return (data + (clock + shared) / lanes) / _positive("bit_rate", bit_rate)


def energy_per_bit_charged(data_lane_w, clock_lane_w, shared_w, bit_rate=16e9):
    """Return the energy per bit in joules with the whole clock path charged to one data lane."""
    return energy_per_bit(data_lane_w, clock_lane_w, shared_w, lanes=1, bit_rate=bit_rate)


def relative_error_pct(value, reference):
    """Error of a value against a reference, in percent of the reference, unsigned."""
    value = _number("value", value)
    reference = _number("reference", reference)
    if reference <= 0:
        raise MeasureError(f"reference must be positive, not {reference}")
    return abs(value - reference) / reference * 100


def farthest(values, target):
    """The value farthest from target; the first of equals wins."""
    array = _finite_array("values", values)
    target = _number("target", target)
    return float(array[int(np.argmax(np.abs(array - target)))])


def cycles(rising, falling):
    """Each cycle's rising crossing and high time: a rising crossing and the first falling crossing after it."""
    rising = _finite_array("rising", rising)
    falling = _finite_array("falling", falling)
    if np.any(np.diff(rising) <= 0) or np.any(np.diff(falling) <= 0):
        raise MeasureError("crossing times must increase")
    found = []
    for rise in rising:
        later = falling[falling > rise]
        if later.size:
            found.append((rise, later[0] - rise))
    return found


def high_time_after(rising, falling, instant, count):
    """Mean high time of the first count whole cycles that start at or after an instant."""
    instant = _number("instant", instant)
    highs = [high for rise, high in cycles(rising, falling) if rise >= instant]
    if len(highs) < count:
        raise MeasureError(f"{len(highs)} whole cycles after {instant:.4e} s, {count} needed")
    return float(np.mean(highs[:count]))


def high_time_before(rising, falling, instant, count):
    """Mean high time of the last count whole cycles that end before an instant."""
    instant = _number("instant", instant)
    highs = [high for rise, high in cycles(rising, falling) if rise + high <= instant]
    if len(highs) < count:
        raise MeasureError(f"{len(highs)} whole cycles before {instant:.4e} s, {count} needed")
    return float(np.mean(highs[-count:]))
