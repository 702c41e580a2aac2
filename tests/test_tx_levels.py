"""Known-answer tests for the TX bench's run levels"""
import pathlib
import sys
import tomllib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "tx"))
import tx  # noqa: E402
import lanemeasure  # noqa: E402

CASE = tomllib.loads((ROOT / "tests" / "cases" / "tx_levels.toml").read_text())["staircase"]


def staircase(bits):
    """Flat bits whose level moves by one step at each place in a run."""
    ui, t_first = CASE["ui"], CASE["t_first"]
    time, values = [0.0], [CASE["low"]]
    place = 0
    for index, bit in enumerate(bits):
        place = place + 1 if index and bits[index - 1] == bit else 0
        level = CASE["high"] + CASE["step"] * place if bit else CASE["low"] - CASE["step"] * place
        start = t_first + index * ui
        time += [start + 0.5e-12, start + ui - 0.5e-12]
        values += [level, level]
    return numpy.array(time), numpy.array(values)


@pytest.mark.parametrize("where", ["last", "middle"])
def test_levels_of_a_staircase(where):
    bits = numpy.array(CASE["bits"])
    time, values = staircase(bits)
    high, low = tx.run_levels(time, values, bits, CASE["t_first"], CASE["ui"], where=where)
    print(f"run levels at the {where} bit: high {high:.4f} V, low {low:.4f} V")
    assert high == pytest.approx(CASE[where][0], abs=CASE["tolerance"])
    assert low == pytest.approx(CASE[where][1], abs=CASE["tolerance"])


def test_levels_follow_the_bits_not_the_record():
    bits = numpy.array(CASE["bits"])
    time, values = staircase(bits)
    high, low = tx.run_levels(time, values, 1 - bits, CASE["t_first"], CASE["ui"])
    print(f"run levels with the bits inverted: high {high:.4f} V, low {low:.4f} V")
    assert high < low


def test_levels_fail_without_a_long_run_of_zeros():
    bits = numpy.array([1, 1, 1, 1, 1, 0, 1, 0, 0, 1, 1, 0])
    time, values = staircase(bits)
    with pytest.raises(tx.BenchError):
        tx.run_levels(time, values, bits, CASE["t_first"], CASE["ui"])


def test_levels_fail_outside_the_record():
    bits = numpy.array(CASE["bits"])
    time, values = staircase(bits)
    with pytest.raises(tx.BenchError):
        tx.run_levels(time, values, bits, time[-1] + CASE["ui"], CASE["ui"])


def test_levels_fail_on_a_garbled_record():
    bits = numpy.array(CASE["bits"])
    time, values = staircase(bits)
    values[len(values) // 2] = numpy.nan
    with pytest.raises(lanemeasure.MeasureError):
        tx.run_levels(time, values, bits, CASE["t_first"], CASE["ui"])
