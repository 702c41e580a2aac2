"""Known-answer tests for the deskew walk's pulse counting."""
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "deskew_walk"))
import deskew_walk as dw  # noqa: E402
import lanemeasure as lm  # noqa: E402
import walkmeasure as wm  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
VDD = 0.7
PERIOD = 125.0
EDGE = 15.0
CODES = [63, 64, 63]
STEPS = len(CODES) - 1
INPUT_FIRST = 85.0


def load(topic):
    return tomllib.loads((CASES / f"deskew_walk_{topic}.toml").read_text())


def ids(cases):
    return [case["name"] for case in cases]


@pytest.fixture
def report(capsys):
    def say(text):
        with capsys.disabled():
            print(f" {text}")
    return say


def trapezoids(pulses, time):
    """Clock of unit swing from (rise, fall) mid-swing crossings, EDGE-long ramps."""
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, 1.0), (fall - EDGE / 2, 1.0), (fall + EDGE / 2, 0.0)]
    corners_t, corners_v = zip(*points)
    return np.interp(time, corners_t, corners_v)


def walk_record(path, case):
    """Write a walk record as ngspice's wrdata writes it; return the number of input periods."""
    stop = (dw.SETTLE + STEPS * dw.WORD + dw.TAIL) / PS
    time = np.arange(0.0, stop, 0.5)
    count = int((stop - INPUT_FIRST) / PERIOD)
    input_rises = INPUT_FIRST + PERIOD * np.arange(count)
    clock_in = trapezoids([(rise, rise + PERIOD / 2) for rise in input_rises], time)

    # number the CK pulses from the walk's start
    first = int(np.ceil((dw.SETTLE / PS - INPUT_FIRST - case["delay"]) / PERIOD))
    missing = {first + k for k in case["missing"]}
    highs = {first + pulse["pulse"]: pulse["high"] for pulse in case.get("reshaped", [])}
    pulses = [(rise + case["delay"], rise + case["delay"] + highs.get(n, case["high"]))
              for n, rise in enumerate(input_rises) if n not in missing]
    rises = [rise for rise, _ in pulses]
    ck = trapezoids([(rise, fall) for rise, fall in pulses if fall + EDGE < stop], time)

    # add each runt as a triangle in CK's low phase
    crossings = list(rises)
    for runt in case["runts"]:
        start = input_rises[first + runt["pulse"]] + case["delay"] + runt["offset"]
        ck += np.interp(time, [start, start + runt["width"] / 2, start + runt["width"]], [0.0, runt["peak"], 0.0],
                        left=0.0, right=0.0)
        if runt["peak"] > 0.5:
            crossings.append(start + runt["width"] / 2 * 0.5 / runt["peak"])
    crossings = sorted(crossings)

    # divide CK's own crossings by 4
    divider = [(crossings[k] + 20.0, crossings[k + 2] + 20.0) for k in range(0, len(crossings) - 2, 4)]
    clock_2g = trapezoids(divider, time)

    columns = [time * PS, VDD * clock_in, VDD * ck, VDD * ck, VDD * (1.0 - ck), VDD * clock_2g,
               np.full(len(time), 0.4)]
    header = "time " + " ".join(dw.PROBES)
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.6e")
    return count


# known records

@pytest.mark.parametrize("case", load("records")["case"], ids=ids(load("records")["case"]))
def test_walk_record(case, tmp_path, report):
    walk_record(tmp_path / "walk.txt", case)
    result = dw.measure(tmp_path / "walk.txt", VDD, CODES)
    for key, name in [("ck", "v(xrx_data.ck)"), ("ckb", "v(xrx_data.ckb)"), ("divider", "v(clock_2g)")]:
        _, lost, added = result[name]
        assert [lost, added] == case["expect"][key], key
    assert result["lost"] == case["expect_lost"]
    assert result["added"] == case["expect_added"]
    assert result["input_rises"] == pytest.approx((STEPS * dw.WORD + dw.TAIL) / (PERIOD * PS), abs=1)
    if not case["runts"] and not case.get("reshaped"):
        assert result["high_min"] / PS == pytest.approx(case["high"], abs=0.2)
        assert result["high_change"] / PS < 0.2
    assert result["high_before"] / PS == pytest.approx(case["high"], abs=0.2)
    assert result["tap_high"] / PS == pytest.approx(PERIOD / 2, abs=0.2)
    assert result["tap_swing"] == pytest.approx(VDD, abs=1e-3)
    if "carries" in case:
        found = [(before, after, round(low / PS, 1), round(high / PS, 1))
                 for before, after, low, high in result["carries"]]
        assert found == [tuple(carry) for carry in case["carries"]]
    report(f"{case['name']}: lost {result['lost']}, added {result['added']}, CK high change"
           f" {result['high_change'] / PS:.2f} ps")


def test_quarter_threshold_counts_the_low_runt(tmp_path, report):
    """The low runt is caught by a threshold at a quarter of the supply, so its case can catch that error."""
    case = next(case for case in load("records")["case"] if case["name"] == "runt_below_threshold")
    walk_record(tmp_path / "walk.txt", case)
    time, columns = lm.read_wave(tmp_path / "walk.txt")
    edges = wm.rising_edges(time, columns["v(xrx_data.ck)"], VDD / 4)
    first, last = dw.SETTLE, dw.SETTLE + STEPS * dw.WORD + dw.TAIL
    assert wm.count_pulses(edges, dw.PERIOD, 1, first, last) == (0, 1)
    report("quarter-supply threshold counts the low runt once")


def test_divider_ratio_matters():
    edges = 1e-9 + dw.PERIOD * 4 * np.arange(20)
    assert wm.count_pulses(edges, dw.PERIOD, 4, 0.0, 1.0) == (0, 0)
    assert wm.count_pulses(edges, dw.PERIOD, 2, 0.0, 1.0) == (38, 0)
    assert wm.count_pulses(edges, dw.PERIOD, 8, 0.0, 1.0) == (0, 76)


@pytest.mark.parametrize("case", load("records")["change"], ids=ids(load("records")["change"]))
def test_high_change(case):
    assert wm.largest_high_change(np.array(case["highs"]) * PS) / PS == pytest.approx(case["expect"])


# walk plan

def test_walk_codes():
    assert wm.walk_codes(62, 65) == [62, 63, 64, 65, 64, 63, 62]
    assert len(wm.walk_codes(0, 127)) - 1 == 254
    for low, high in [(65, 62), (-1, 3), (120, 128), (5, 5)]:
        with pytest.raises(wm.WalkError):
            wm.walk_codes(low, high)


def test_code_pins_change_after_word_edge():
    """Bit 6 rises and bit 0 falls on the 63 to 64 step, 300 ps after the first word-clock edge."""
    text = dw.code_source(6, [63, 64, 63], VDD)
    values = [float(v) for v in text.removeprefix("pwl(").removesuffix(")").split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0.0
    start = dw.SETTLE + dw.CODE_DELAY
    assert np.interp(start - 1e-13, times, levels) == 0.0
    assert np.interp(start + dw.CODE_EDGE, times, levels) == pytest.approx(VDD)
    assert np.interp(start + dw.WORD + dw.CODE_EDGE, times, levels) == pytest.approx(0.0)
    low = dw.code_source(0, [63, 64], VDD)
    assert low.startswith(f"pwl(0.000000e+00 {VDD:.4g}")


# records that must fail

@pytest.mark.parametrize("record", load("bad")["record"], ids=ids(load("bad")["record"]))
def test_bad_record(record, tmp_path):
    path = tmp_path / "walk.txt"
    path.write_text(record["text"])
    with pytest.raises((lm.MeasureError, wm.WalkError)):
        dw.measure(path, VDD, CODES)


def test_missing_record(tmp_path):
    with pytest.raises(lm.MeasureError):
        dw.measure(tmp_path / "absent.txt", VDD, CODES)


def test_dead_output_fails(tmp_path):
    """A CK that never crosses mid-supply is an error, never zero pulses lost."""
    case = {"delay": 100.0, "high": 60.0, "missing": [], "runts": []}
    walk_record(tmp_path / "walk.txt", case)
    text = (tmp_path / "walk.txt").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[3] = "0.1"
    (tmp_path / "walk.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(wm.WalkError):
        dw.measure(tmp_path / "walk.txt", VDD, CODES)


# carries and the kept window

@pytest.mark.parametrize("case", load("records")["carry"], ids=ids(load("records")["carry"]))
def test_carry_steps(case):
    assert wm.carry_steps(wm.walk_codes(case["low"], case["high"])) == case["expect"]


def test_carry_steps_refuses_a_jump():
    for codes in [[63, 65, 64], [64], [10, 10]]:
        with pytest.raises(wm.WalkError):
            wm.carry_steps(codes)


@pytest.mark.parametrize("case", load("records")["range"], ids=ids(load("records")["range"]))
def test_high_range(case):
    starts = np.array(case["starts"]) * PS
    highs = np.array(case["highs"]) * PS
    low, high = wm.high_range(starts, highs, case["first"] * PS, case["last"] * PS)
    assert [low / PS, high / PS] == pytest.approx(case["expect"])


def test_high_range_refuses_an_empty_span():
    with pytest.raises(wm.WalkError):
        wm.high_range([100e-12, 225e-12], [60e-12, 61e-12], 300e-12, 400e-12)
    with pytest.raises(wm.WalkError):
        wm.high_range([100e-12, 225e-12], [60e-12], 0.0, 400e-12)


@pytest.mark.parametrize("case", load("records")["margin"], ids=ids(load("records")["margin"]))
def test_window_margin(case):
    window = (case["window"][0] * PS, case["window"][1] * PS)
    margin = wm.window_margin(case["shortest"] * PS, case["longest"] * PS, window)
    assert margin / PS == pytest.approx(case["expect"])


def test_window_margin_refuses_bad_input():
    for shortest, longest, window in [(70.0, 50.0, (32.0, 92.0)), (40.0, 80.0, (92.0, 32.0)),
                                      (float("nan"), 80.0, (32.0, 92.0))]:
        with pytest.raises(wm.WalkError):
            wm.window_margin(shortest * PS, longest * PS, (window[0] * PS, window[1] * PS))


def test_step_time_follows_the_code_pins():
    """A carry's span starts when the code pins move, so a narrow pulse just after it is counted."""
    text = dw.code_source(0, [63, 64, 63], VDD)
    values = [float(v) for v in text.removeprefix("pwl(").removesuffix(")").split()]
    assert values[2] == pytest.approx(dw.step_time(1))
    assert values[6] == pytest.approx(dw.step_time(2))


def test_narrow_tap_is_counted_at_its_own_middle(tmp_path, report):
    """A tap that swings 0.1 to 0.3 V never crosses mid-supply, yet its pulses and swing are measured."""
    case = {"delay": 150.0, "high": 60.0, "missing": [], "runts": []}
    walk_record(tmp_path / "walk.txt", case)
    lines = (tmp_path / "walk.txt").read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[1] = f"{0.1 + 0.2 * float(row[1]) / VDD:.6e}"
    (tmp_path / "walk.txt").write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    result = dw.measure(tmp_path / "walk.txt", VDD, CODES)
    assert result["tap_swing"] == pytest.approx(0.2, abs=1e-3)
    assert result["tap_high"] / PS == pytest.approx(PERIOD / 2, abs=0.2)
    assert result["lost"] == 0
    report(f"tap of {result['tap_swing']:.2f} V swing, high {result['tap_high'] / PS:.2f} ps")
