"""Deserialiser byte check"""
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "rx_deserialiser"))
import check_bytes as cb  # noqa: E402
import stimulus  # noqa: E402

CASES = tomllib.loads((ROOT / "tests" / "cases" / "check_bytes.toml").read_text())["bytes"]
PS = 1e-12
VDD = 0.7
FIRST_EDGE = 1.1e-9
WORD = 500 * PS
EDGE = 15 * PS
STOP = 12e-9


def levels(time, changes, values):
    """Logic levels that step to values[k] at changes[k], with EDGE ramps."""
    points_t, points_v = [0.0], [VDD * values[0]]
    for change, old, new in zip(changes, values[:-1], values[1:]):
        points_t += [change - EDGE / 2, change + EDGE / 2]
        points_v += [VDD * old, VDD * new]
    points_t.append(STOP)
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def record(case, serial):
    """Time, clock_2g and data0..7 for one case."""
    time = np.arange(0, STOP, 1 * PS)
    rises = np.arange(FIRST_EDGE, STOP, WORD)
    clock_t, clock_v = [0.0], [0.0]
    for rise in rises:
        clock_t += [rise - EDGE / 2, rise + EDGE / 2, rise + WORD / 2 - EDGE / 2, rise + WORD / 2 + EDGE / 2]
        clock_v += [0.0, VDD, VDD, 0.0]
    clock = np.interp(time, clock_t, clock_v)

    # give the first counted edge, at 1.6 ns, the byte at offset, and move the later ones by the slip
    flips = {tuple(item) for item in case.get("flip", [])}
    data = np.zeros((len(time), 8))
    for bit in range(8):
        values = [0]
        for k, rise in enumerate(rises):
            start = case["offset"] + 8 * (k - 1) + (case["shift"] if rise > cb.SLIP_START else 0)
            value = serial[start + bit] if 0 <= start + bit < len(serial) else 0
            values.append(value ^ ((k, bit) in flips))
        after = case["early_ps"] if bit < 4 else case["late_ps"]
        changes = [rise - WORD + after * PS for rise in rises]
        data[:, bit] = levels(time, changes, values)
    return time, clock, data


def write(path, time, clock, data, columns=8):
    table = [time, clock]
    for bit in range(columns):
        table += [time, data[:, bit]]
    np.savetxt(path, np.column_stack(table), fmt="%.6e")


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_bytes_known_answer(case):
    print(f"check_bytes: {case['name']}")
    result = cb.check(*record(case, stimulus.bits()), stimulus.bits())
    assert result["errors"] == case["errors"]
    assert result["offset_before"] == case["offset"]
    assert result["shift"] == case["shift"]
    assert result["setup"] == pytest.approx(case["setup_ps"] * PS, abs=0.5 * PS)
    assert result["hold"] == pytest.approx(case["hold_ps"] * PS, abs=0.5 * PS)


def test_crossing_direction():
    # A rising ramp through 0.35 V at 10.5 ps, then a falling one at 30.5 ps
    print("check_bytes: crossings by direction")
    time = np.arange(0, 41) * PS
    values = np.interp(time, [0, 10 * PS, 11 * PS, 30 * PS, 31 * PS], [0, 0, VDD, VDD, 0])
    assert cb.crossings(time, values, VDD / 2, rising=True) == pytest.approx([10.5 * PS])
    assert cb.crossings(time, values, VDD / 2, rising=False) == pytest.approx([30.5 * PS])
    assert cb.crossings(time, values, VDD / 2) == pytest.approx([10.5 * PS, 30.5 * PS])


def test_record_round_trip(tmp_path):
    print("check_bytes: a written record reads back")
    case = CASES[0]
    time, clock, data = record(case, stimulus.bits())
    write(tmp_path / "waves.txt", time[::4], clock[::4], data[::4])
    read_time, read_clock, read_data = cb.read_waves(tmp_path / "waves.txt")
    assert read_data.shape == (len(time[::4]), 8)
    assert read_clock == pytest.approx(clock[::4])
    assert read_data[:, 7] == pytest.approx(data[::4, 7])


def test_missing_record_fails(tmp_path):
    print("check_bytes: a missing record is refused")
    with pytest.raises(cb.CheckError):
        cb.read_waves(tmp_path / "waves.txt")


def test_short_record_fails(tmp_path):
    print("check_bytes: seven data columns are refused")
    time, clock, data = record(CASES[0], stimulus.bits())
    write(tmp_path / "waves.txt", time[::8], clock[::8], data[::8], columns=7)
    with pytest.raises(cb.CheckError):
        cb.read_waves(tmp_path / "waves.txt")


def test_garbled_record_fails(tmp_path):
    print("check_bytes: a garbled record is refused")
    (tmp_path / "waves.txt").write_text("0 0.1 0 0.2\n1e-12 ok\n")
    with pytest.raises(cb.CheckError):
        cb.read_waves(tmp_path / "waves.txt")


def test_stopped_clock_fails():
    print("check_bytes: a clock that stops before the slip is refused")
    time, clock, data = record(CASES[0], stimulus.bits())
    clock[time > 2.5e-9] = 0.0
    with pytest.raises(cb.CheckError):
        cb.check(time, clock, data, stimulus.bits())
