"""RX clock mismatch measurements"""
import collections
import math

import numpy

Spread = collections.namedtuple("Spread", "worst worst_seed mean sigma")


class MismatchError(Exception):
    """A mismatch measurement input is missing, malformed or out of range."""


def finite_array(values, name):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MismatchError(f"{name} holds a value that is no number") from None
    if array.ndim != 1 or len(array) < 2:
        raise MismatchError(f"{name} needs two or more values")
    if not numpy.all(numpy.isfinite(array)):
        raise MismatchError(f"{name} holds a value that is not finite")
    return array


def balance(sweep, control, target):
    """Differential input at which the loop's control node crosses its settled value.

    The sweep must increase and cross the target exactly once; the crossing is interpolated linearly.
    """
    sweep = finite_array(sweep, "the sweep")
    control = finite_array(control, "the control record")
    if sweep.shape != control.shape:
        raise MismatchError("the sweep and the control record differ in length")
    if numpy.any(numpy.diff(sweep) <= 0):
        raise MismatchError("the sweep does not increase")
    target = float(target)
    if not math.isfinite(target):
        raise MismatchError("the control target is not finite")
    above = control >= target
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    if len(index) != 1:
        raise MismatchError(f"the control node crosses {target:.4f} V {len(index)} times over the sweep, not once")
    k = index[0]
    return float(sweep[k] + (target - control[k]) / (control[k + 1] - control[k]) * (sweep[k + 1] - sweep[k]))


def gain(high_reference, high_shifted, offset_reference, offset_shifted):
    """CK high time moved per volt of the loop's input offset, from two settled runs."""
    values = [float(value) for value in (high_reference, high_shifted, offset_reference, offset_shifted)]
    if not all(math.isfinite(value) for value in values):
        raise MismatchError("a gain input is not finite")
    step = values[3] - values[2]
    if abs(step) < 1e-3:
        raise MismatchError(f"the shifted run moves the loop offset by {step * 1e3:.2f} mV, too little to "
                            "measure the gain")
    return (values[1] - values[0]) / step


def predict(high_reference, offset_reference, offsets, slope):
    """CK high time of each seed from its loop offset."""
    offsets = finite_array(offsets, "the offsets")
    if not (math.isfinite(high_reference) and math.isfinite(offset_reference) and math.isfinite(slope)):
        raise MismatchError("a prediction input is not finite")
    return high_reference + slope * (offsets - offset_reference)


def spread(highs, target):
    """Worst error from target over the seeds, with its seed index, and the mean and sigma of the highs."""
    highs = finite_array(highs, "the high times")
    errors = numpy.abs(highs - target)
    worst = int(numpy.argmax(errors))
    return Spread(float(errors[worst]), worst, float(numpy.mean(highs)), float(numpy.std(highs, ddof=1)))


def read_sweep(path, names):
    """Sweep column and the named columns of an ngspice wrdata file of a DC sweep."""
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise MismatchError(f"cannot read {path}: {error}") from None
    if not lines or lines[0][:1] != ["v-sweep"]:
        raise MismatchError(f"{path}: the header does not begin with the sweep column")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MismatchError(f"{path} lacks {', '.join(missing)}")
    if len(lines) < 3 or any(len(line) != len(header) for line in lines[1:]):
        raise MismatchError(f"{path}: two or more rows of the header's {len(header)} columns needed")
    try:
        table = numpy.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MismatchError(f"{path} holds a value that is no number") from None
    return table[:, 0], {name: table[:, header.index(name)] for name in names}
