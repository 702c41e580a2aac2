"""Bit alignment known-answer tests"""
import pathlib
import sys
import tomllib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bitalign  # noqa: E402

CASES = tomllib.loads((ROOT / "tests" / "cases" / "bitalign.toml").read_text())


def nrz(bits, start, ui, edge, high, step=1e-12, span=None):
    """Trapezoidal NRZ record of a bit sequence that starts at a given time."""
    stop = span if span else start + (len(bits) + 2) * ui
    time = numpy.arange(0.0, stop, step)
    values = numpy.zeros_like(time)
    for index, bit in enumerate(bits):
        left = start + index * ui
        ramp_up = numpy.clip((time - left + edge / 2) / edge, 0, 1)
        ramp_down = numpy.clip((time - left - ui + edge / 2) / edge, 0, 1)
        values += high * bit * (ramp_up - ramp_down)
    return time, values


def pattern(count):
    state = 0x5A
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return numpy.array(bits)


@pytest.mark.parametrize("start", CASES["locate"]["starts"])
def test_locate_finds_the_start(start):
    case = CASES["locate"]
    bits = pattern(case["bits"])
    time, values = nrz(bits, start, case["ui"], case["edge"], case["high"])
    found = bitalign.locate(time, values, bits, case["ui"], case["earliest"], case["latest"])
    print(f"locate: start {start:.4e} found {found:.4e}")
    assert abs(found - start) <= case["tolerance"]


def test_locate_rejects_an_inverted_record():
    case = CASES["locate"]
    bits = pattern(case["bits"])
    time, values = nrz(bits, case["starts"][0], case["ui"], case["edge"], case["high"])
    found = bitalign.locate(time, -values, bits, case["ui"], case["earliest"], case["latest"])
    print(f"locate: inverted record gives {found:.4e}")
    assert abs(found - case["starts"][0]) > case["ui"] / 2


def test_locate_fails_without_the_pattern():
    case = CASES["locate"]
    bits = pattern(case["bits"])
    time = numpy.arange(0.0, 12e-9, 1e-12)
    with pytest.raises(bitalign.AlignError):
        bitalign.locate(time, numpy.zeros_like(time), bits, case["ui"], case["earliest"], case["latest"])


def test_crossings_direction_and_time():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = numpy.array([0.0, 1.0, 0.0, 1.0, 0.0])
    rising = bitalign.crossings(time, values, 0.25, rising=True)
    falling = bitalign.crossings(time, values, 0.25, rising=False)
    print(f"crossings: rising {rising}, falling {falling}")
    assert numpy.allclose(rising, [0.25, 2.25])
    assert numpy.allclose(falling, [1.75, 3.75])


def test_edge_time_of_a_known_ramp():
    case = CASES["edge_time"]
    time = numpy.arange(0.0, 400e-12, 0.5e-12)
    values = numpy.clip((time - 100e-12) / case["ramp"], 0, 1) - numpy.clip((time - 250e-12) / (2 * case["ramp"]), 0, 1)
    found = bitalign.edge_time(time, values, 0.0, 1.0, 0.0)
    print(f"edge_time: {found:.3e} against {case['answer']:.3e}")
    assert abs(found - case["answer"]) <= case["tolerance"]


@pytest.mark.parametrize("damage", ["short", "decreasing", "nan", "mismatch"])
def test_garbled_records_fail(damage):
    time = numpy.arange(0.0, 10.0)
    values = numpy.arange(0.0, 10.0)
    if damage == "short":
        time, values = time[:2], values[:2]
    elif damage == "decreasing":
        time = time[::-1].copy()
    elif damage == "nan":
        values[3] = numpy.nan
    else:
        values = values[:-1]
    print(f"garbled record: {damage}")
    with pytest.raises(bitalign.AlignError):
        bitalign.crossings(time, values, 0.5, rising=True)
