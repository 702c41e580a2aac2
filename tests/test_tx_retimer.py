"""Known-answer tests for the TX bench's retimer window"""
import pathlib
import sys
import tomllib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "tx"))
import tx  # noqa: E402
import bitalign  # noqa: E402

CASE = tomllib.loads((ROOT / "tests" / "cases" / "tx_retimer.toml").read_text())
TIME = numpy.arange(0.0, 3.5e-9, 0.5e-12)


def ramps(crossings, rising_first, vdd, edge):
    """Wave that starts low or high and toggles with a linear edge centred on each crossing."""
    level = 0.0 if rising_first else vdd
    values = numpy.full(TIME.shape, level)
    for crossing in crossings:
        target = vdd - level
        share = numpy.clip((TIME - (crossing - edge / 2)) / edge, 0.0, 1.0)
        values = numpy.where(TIME >= crossing - edge / 2, level + (target - level) * share, values)
        level = target
    return values


def clock_wave():
    clock = CASE["clock"]
    rises = clock["first_edge"] + clock["period"] * numpy.arange(clock["edges"])
    crossings = numpy.sort(numpy.concatenate([rises, rises + clock["high_time"]]))
    return ramps(crossings, True, clock["vdd"], clock["edge"])


def data_wave(name):
    clock = CASE["clock"]
    toggles = numpy.array(CASE[name]["toggles"])
    crossings = clock["first_edge"] + clock["period"] * toggles + CASE[name]["delay"]
    return ramps(crossings, True, clock["vdd"], clock["edge"])


def margins(inputs, clock=None):
    vdd = CASE["clock"]["vdd"]
    return tx.retimer_margins(TIME, clock_wave() if clock is None else clock, inputs, vdd / 2,
                              CASE["clock"]["start"])


@pytest.mark.parametrize("order", [("even", "odd"), ("odd", "even")])
def test_worst_setup_and_hold_over_both_inputs(order):
    setup, hold = margins([data_wave(name) for name in order])
    print(f"retimer window with inputs {order}: setup {setup * 1e12:.2f} ps, hold {hold * 1e12:.2f} ps")
    assert setup == pytest.approx(CASE["answer"]["setup"], abs=CASE["answer"]["tolerance"])
    assert hold == pytest.approx(CASE["answer"]["hold"], abs=CASE["answer"]["tolerance"])


def test_one_input_alone():
    setup, hold = margins([data_wave("even")])
    print(f"retimer window with even alone: setup {setup * 1e12:.2f} ps, hold {hold * 1e12:.2f} ps")
    period = CASE["clock"]["period"]
    assert setup == pytest.approx(period - CASE["even"]["delay"], abs=CASE["answer"]["tolerance"])
    assert hold == pytest.approx(CASE["even"]["delay"], abs=CASE["answer"]["tolerance"])


def test_rising_edges_only():
    clock = CASE["clock"]["vdd"] - clock_wave()
    setup, hold = margins([data_wave("even"), data_wave("odd")], clock=clock)
    print(f"retimer window on the inverted clock: setup {setup * 1e12:.2f} ps, hold {hold * 1e12:.2f} ps")
    high_time = CASE["clock"]["high_time"]
    assert setup == pytest.approx(high_time - CASE["even"]["delay"], abs=CASE["answer"]["tolerance"])
    assert hold == pytest.approx(CASE["odd"]["delay"] - high_time, abs=CASE["answer"]["tolerance"])


def test_fails_without_input_changes():
    flat = numpy.zeros(TIME.shape)
    with pytest.raises(tx.BenchError):
        margins([flat, flat])


def test_fails_on_a_garbled_record():
    even = data_wave("even")
    even[len(even) // 2] = numpy.nan
    with pytest.raises(bitalign.AlignError):
        margins([even, data_wave("odd")])
