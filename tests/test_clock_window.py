"""Known-answer tests for the lane divider clock window."""
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "rx_deserialiser"))
import clock_window as cw  # noqa: E402
import lanemeasure as lm  # noqa: E402
import walkmeasure as wm  # noqa: E402

CASES = tomllib.loads((ROOT / "tests" / "cases" / "clock_window.toml").read_text())
PS = 1e-12
VDD = 0.665
EDGE = 10.0


def ids(cases):
    return [case["name"] for case in cases]


def to_seconds(cases):
    return [(high * PS, bad) for high, bad in cases]


@pytest.mark.parametrize("case", CASES["window"], ids=ids(CASES["window"]))
def test_window_known_answer(case):
    # Both input orders give the same window
    print(f"clock_window: {case['name']}")
    for cases in (case["cases"], case["cases"][::-1]):
        low, high, failed = cw.window(to_seconds(cases))
        assert low == pytest.approx(case["low"] * PS)
        assert high == pytest.approx(case["high"] * PS)
        assert failed == case["failed"]


@pytest.mark.parametrize("case", CASES["bad_window"], ids=ids(CASES["bad_window"]))
def test_window_refuses(case):
    print(f"clock_window: {case['name']} is refused")
    with pytest.raises(cw.WindowError):
        cw.window(to_seconds(case["cases"]))


def test_clock_pwl_alternates_periods():
    # Falling source edges at 20 ps, then 120 and 130 ps apart; each low lasts the source high time
    print("clock_window: source of 60 ps with a 5 ps period swing")
    text = cw.clock_pwl(60 * PS, 5 * PS, 400 * PS)
    values = text[len("pwl("):-1].split()
    times = [float(value) for value in values[0::2]]
    falls = times[1::4]
    assert falls[:4] == pytest.approx([20 * PS, 140 * PS, 270 * PS, 390 * PS])
    lows = [end - start for start, end in zip(times[2::4], times[3::4])]
    assert lows[0] == pytest.approx(45 * PS)


def square(time, starts, high):
    """Trapezoid pulses of the given high time at mid level, with EDGE ps edges."""
    values = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - (start - EDGE / 2 * PS)) / (EDGE * PS), 0, 1)
        fall = np.clip((time - (start + high - EDGE / 2 * PS)) / (EDGE * PS), 0, 1)
        values += rise - fall
    return VDD * values


def write_record(path, ck_high, gaps, stopped=False):
    time = np.arange(0, cw.STOP, 0.5 * PS)
    ck = square(time, np.arange(50 * PS, cw.STOP, cw.PERIOD), ck_high * PS)
    starts, edge, index = [], 0.4e-9, 0
    while edge < cw.STOP - 200 * PS:
        starts.append(edge)
        edge += (4 + gaps.get(str(index), 0)) * cw.PERIOD
        index += 1
    divided = square(time, starts, 2 * cw.PERIOD) if not stopped else np.zeros_like(time)
    rows = "\n".join(f"{t:.6e} {a:.6e} {b:.6e}" for t, a, b in zip(time, ck, divided))
    path.write_text("time v(lane_clock) v(clock_2g)\n" + rows + "\n")


@pytest.mark.parametrize("case", CASES["wave"], ids=ids(CASES["wave"]))
def test_measure_known_answer(tmp_path, case):
    print(f"clock_window: record {case['name']}")
    path = tmp_path / "window.txt"
    write_record(path, case["ck_high"], case.get("gaps", {}), case.get("stopped", False))
    result = cw.measure(path, VDD)
    assert result["high_min"] == pytest.approx(case["ck_high"] * PS, abs=0.2 * PS)
    assert result["high_max"] == pytest.approx(case["ck_high"] * PS, abs=0.2 * PS)
    assert (result["lost"], result["added"]) == (case["lost"], case["added"])


def test_measure_missing_column(tmp_path):
    print("clock_window: a record without the divider output fails")
    path = tmp_path / "window.txt"
    write_record(path, 55.0, {})
    text = path.read_text().replace("v(clock_2g)", "v(clock_4g)", 1)
    path.write_text(text)
    with pytest.raises(cw.WindowError):
        cw.measure(path, VDD)


def test_measure_garbled_record(tmp_path):
    print("clock_window: a garbled record fails")
    path = tmp_path / "window.txt"
    write_record(path, 55.0, {})
    lines = path.read_text().splitlines()
    lines[100] = "1.0e-11 nan?? 0.1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises((lm.MeasureError, wm.WalkError, cw.WindowError)):
        cw.measure(path, VDD)


def test_measure_missing_file(tmp_path):
    print("clock_window: a missing record fails")
    with pytest.raises(lm.MeasureError):
        cw.measure(tmp_path / "absent.txt", VDD)


def test_slicer_sources_follow_ck():
    # Even follows each CK rise and odd each CK fall by the slicer's clock to q
    print("clock_window: slicer outputs timed from a 40 ps source high")
    even, odd = cw.slicer_sources(40 * PS, 0.0)
    serial = cw.stimulus.prbs7(2 * len(cw.source_falls(0.0, cw.STOP)))
    rise = 20 * PS + cw.EDGE / 2 + cw.DRIVER_DELAY
    first_even = serial[0::2].index(1)
    first_odd = serial[1::2].index(1)
    even_times = [float(value) for value in even[len("pwl("):-1].split()[0::2]]
    odd_times = [float(value) for value in odd[len("pwl("):-1].split()[0::2]]
    clock_to_q = cw.stimulus.CLOCK_TO_Q
    assert (even_times[1] + even_times[2]) / 2 == pytest.approx(rise + first_even * cw.PERIOD + clock_to_q)
    assert (odd_times[1] + odd_times[2]) / 2 == pytest.approx(rise + first_odd * cw.PERIOD + 40 * PS + clock_to_q)


def write_bytes(path, serial, offset, flips=()):
    """Record with clock_2g every 500 ps from 0.6 ns and data0..7 carrying serial from offset."""
    time = np.arange(0, cw.STOP, 1 * PS)
    rises = np.arange(0.6e-9, cw.STOP, 4 * cw.PERIOD)
    clock = square(time, rises, 2 * cw.PERIOD)
    columns = [time, np.zeros_like(time), clock]
    for bit in range(8):
        values = np.zeros_like(time)
        for k, rise in enumerate(rises):
            index = offset + 8 * k + bit
            value = serial[index] if index < len(serial) else 0
            if (k, bit) in flips:
                value ^= 1
            values[(time >= rise - 250 * PS) & (time < rise + 250 * PS)] = VDD * value
        columns.append(values)
    names = " ".join(["time"] + cw.LEVEL_PROBES + cw.DATA_PROBES)
    path.write_text(names + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in zip(*columns)) + "\n")


@pytest.mark.parametrize("flips,wrong", [((), 0), (((3, 2),), 1), (((2, 0), (5, 7)), 2)])
def test_byte_errors_known_answer(tmp_path, flips, wrong):
    print(f"clock_window: bytes with {wrong} wrong bits")
    serial = cw.stimulus.prbs7(64)
    write_bytes(tmp_path / "window.txt", serial, 3, flips)
    assert cw.byte_errors(tmp_path / "window.txt", VDD, serial) == wrong


def test_byte_errors_missing_data(tmp_path):
    print("clock_window: a record without data7 fails")
    serial = cw.stimulus.prbs7(64)
    path = tmp_path / "window.txt"
    write_bytes(path, serial, 3)
    path.write_text(path.read_text().replace("v(data7)", "v(data8)", 1))
    with pytest.raises(cw.WindowError):
        cw.byte_errors(path, VDD, serial)
