"""Known-answer tests for the lane measurements."""
import math
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import lanemeasure as lm  # noqa: E402

CASES = ROOT / "tests" / "cases"


def load(topic):
    return tomllib.loads((CASES / f"measure_{topic}.toml").read_text())


def ids(cases):
    return [case["name"] for case in cases]


@pytest.fixture
def report(capsys):
    def say(text):
        with capsys.disabled():
            print(f" {text}")
    return say


# PRBS

def recurrence(order, seed, count):
    # Write the seed out oldest bit first, then apply b[n] = b[n-order] xor b[n-tap]
    back = {7: 6, 31: 28}[order]
    history = [(seed >> j) & 1 for j in reversed(range(order))]
    for _ in range(count):
        history.append(history[-order] ^ history[-back])
    return history[order:]


@pytest.mark.parametrize("case", load("prbs")["case"], ids=ids(load("prbs")["case"]))
def test_prbs_known_bits(case, report):
    first = case["first"]
    bits = lm.prbs(case["order"], len(first), case["seed"])
    assert bits.dtype == np.uint8
    assert bits.tolist() == first
    assert recurrence(case["order"], case["seed"], len(first)) == first
    assert lm.prbs(case["order"], 300, case["seed"]).tolist() == recurrence(case["order"], case["seed"], 300)

    if "period" in case:
        period = case["period"]
        stream = lm.prbs(case["order"], 2 * period + case["order"], case["seed"])
        assert np.array_equal(stream[:period], stream[period:2 * period])
        assert int(stream[:period].sum()) == case["ones_per_period"]
        windows = {tuple(stream[i:i + case["order"]]) for i in range(period)}
        assert len(windows) == period and (0,) * case["order"] not in windows
    report(f"prbs {case['name']}: first {''.join(map(str, first))}")


@pytest.mark.parametrize("case", load("prbs")["bad"], ids=ids(load("prbs")["bad"]))
def test_prbs_rejects(case, report):
    with pytest.raises(lm.MeasureError):
        lm.prbs(case["order"], case["count"], case["seed"])
    report(f"prbs {case['name']}: rejected")


# Waveform files and sampling

def test_read_wave_ngspice_file(tmp_path, report):
    good = load("wave")["good"]
    path = tmp_path / "good.txt"
    path.write_text(good["text"].lstrip("\n"))
    time, columns = lm.read_wave(path)
    assert list(columns) == good["names"]
    assert time.size == good["rows"]
    assert time[-1] == pytest.approx(good["last_time"], rel=1e-12)
    assert columns["v(b)"][-1] == pytest.approx(good["last_b"], rel=1e-12)
    assert columns["v(a)"][1] == pytest.approx(1e-3, rel=1e-12)
    report(f"read_wave good: {time.size} rows, columns {good['names']}")


def test_read_wave_repeated_time(tmp_path, report):
    case = load("wave")["repeated"]
    path = tmp_path / "repeated.txt"
    path.write_text(case["text"].lstrip("\n"))
    time, columns = lm.read_wave(path)
    assert time.size == case["rows"]
    assert list(columns["v(a)"]) == pytest.approx(case["values"], rel=1e-12)
    assert (time[1:] > time[:-1]).all()
    report(f"read_wave repeated time: {time.size} rows kept, values {list(columns['v(a)'])}")


@pytest.mark.parametrize("case", load("wave")["bad"], ids=ids(load("wave")["bad"]))
def test_read_wave_rejects(case, tmp_path, report):
    path = tmp_path / f"{case['name']}.txt"
    path.write_text(case["text"])
    with pytest.raises(lm.MeasureError):
        lm.read_wave(path)
    report(f"read_wave {case['name']}: rejected")


def test_read_wave_missing_file(tmp_path, report):
    with pytest.raises(lm.MeasureError):
        lm.read_wave(tmp_path / "absent.txt")
    report("read_wave missing file: rejected")


def test_sample_ramp(report):
    ramp = load("wave")["ramp"]
    levels = lm.sample(ramp["time"], ramp["values"], ramp["instants"])
    assert np.allclose(levels, ramp["expected"], rtol=0, atol=1e-12)
    for instant in ramp["outside"]:
        with pytest.raises(lm.MeasureError):
            lm.sample(ramp["time"], ramp["values"], [instant])
    with pytest.raises(lm.MeasureError):
        lm.sample(ramp["time"], ramp["values"][:2], ramp["instants"])
    with pytest.raises(lm.MeasureError):
        lm.sample(ramp["time"], ramp["values"], [])
    report(f"sample ramp: {levels.tolist()}")


# Bit comparison

def compare_inputs(case):
    sent = lm.prbs(7, case["sent"], 1)
    stream = lm.prbs(7, case["stream"], 1)
    if case.get("invert"):
        stream = 1 - stream
    received = np.concatenate([np.array(case["prefix"], dtype=np.int64), stream])
    received[case["flips"]] ^= 1
    return sent, received


@pytest.mark.parametrize("case", load("compare")["case"], ids=ids(load("compare")["case"]))
def test_compare_bits(case, report):
    sent, received = compare_inputs(case)
    errors, compared, lag = lm.compare_bits(sent, received, case["max_lag"])
    if "errors" in case:
        assert (errors, compared, lag) == (case["errors"], case["compared"], case["lag"])
    else:
        assert errors >= case["min_error_share"] * compared
        assert lag != case["not_lag"]
    report(f"compare {case['name']}: {errors} errors in {compared} bits at lag {lag}")


@pytest.mark.parametrize("case", load("compare")["bad"], ids=ids(load("compare")["bad"]))
def test_compare_bits_rejects(case, report):
    sent, received = compare_inputs(case)
    with pytest.raises(lm.MeasureError):
        lm.compare_bits(sent, received, case["max_lag"])
    report(f"compare {case['name']}: rejected")


@pytest.mark.parametrize("case", load("lag")["case"], ids=ids(load("lag")["case"]))
def test_compare_at_lag(case, report):
    sent, received = compare_inputs(case)
    found = lm.compare_at_lag(sent, received, case["max_lag"])
    assert found == (case["errors"], case["compared"], case["lag"])
    report(f"compare at lag {case['name']}: {found[0]} errors in {found[1]} bits at lag {found[2]}")


@pytest.mark.parametrize("case", load("compare")["bad"], ids=ids(load("compare")["bad"]))
def test_compare_at_lag_rejects(case, report):
    sent, received = compare_inputs(case)
    with pytest.raises(lm.MeasureError):
        lm.compare_at_lag(sent, received, case["max_lag"])
    report(f"compare at lag {case['name']}: rejected")


# Eye

def eye_inputs(case):
    settings = {**load("eye")["defaults"], **case}
    ui, count, guard = settings["ui"], settings["bits"], 3
    high, post, pre = settings["high"], settings["post"], settings["pre"]
    shift = settings.get("shift_ui", 0.0) * ui
    stream = lm.prbs(7, count + 2 * guard, settings["seed"]).astype(float)

    # Place each bit's edge, settled level and drift towards the next bit
    corners_t, corners_v = [], []
    end = None
    for i in range(1, stream.size - 1):
        settled = high * stream[i] + post * (2 * stream[i - 1] - 1)
        corners_t += [i * ui + shift, (i + settings["edge_ui"]) * ui + shift]
        corners_v += [settled if end is None else end, settled]
        end = settled + pre * (2 * stream[i + 1] - 1)
    corners_t.append((stream.size - 1) * ui + shift)
    corners_v.append(end)

    # Resample on a simulator-like grid of UI/128
    time = np.arange(128, 128 * (stream.size - 1) + 1) * ui / 128 + shift
    values = np.interp(time, corners_t, corners_v) + settings.get("offset", 0.0)
    bits = stream[guard:guard + count].astype(np.uint8)
    if settings.get("all_ones"):
        bits = np.ones_like(bits)
    if settings.get("extra_bits"):
        bits = stream[guard:guard + count + settings["extra_bits"]].astype(np.uint8)
    ui = settings.get("ui_override", ui)
    return time, values, bits, guard * settings["ui"], ui, settings["phases"]


@pytest.mark.parametrize("case", load("eye")["case"], ids=ids(load("eye")["case"]))
def test_eye(case, report):
    result = lm.eye(*eye_inputs(case))
    assert result.height_v == pytest.approx(case["height"], abs=1e-6)
    assert result.width_ui == pytest.approx(case["width"], abs=1e-4)
    assert result.best_phase_ui == pytest.approx(case["best_phase"], abs=1e-9)
    assert result.threshold_v == pytest.approx(case["threshold"], abs=1e-6)
    report(f"eye {case['name']}: height {result.height_v * 1e3:.3f} mV, width {result.width_ui:.4f} UI, "
           f"phase {result.best_phase_ui:.4f} UI, threshold {result.threshold_v * 1e3:.3f} mV")


@pytest.mark.parametrize("case", load("eye")["bad"], ids=ids(load("eye")["bad"]))
def test_eye_rejects(case, report):
    time, values, bits, t_first, ui, phases = eye_inputs(case)
    if case.get("bits") == 0:
        bits = bits[:0]
    with pytest.raises(lm.MeasureError):
        lm.eye(time, values, bits, t_first, ui, phases)
    report(f"eye {case['name']}: rejected")


# Pulse-width distortion

def pwd_inputs(case):
    settings = {**load("pwd")["defaults"], **case}
    ui, count = settings["ui"], settings["bits"]
    low, high = settings["low"], settings["high"]
    d, a, delay = settings["d"], settings.get("a", 0.0), settings["delay"]
    t_first = 10 * ui
    pattern = settings.get("pattern", "prbs")
    if pattern == "clock":
        bits = np.arange(count) % 2 == 0
    elif pattern == "flat":
        bits = np.zeros(count, dtype=bool)
    elif pattern == "step":
        bits = np.arange(count) >= count // 2
    else:
        bits = lm.prbs(7, count, settings["seed"]).astype(bool)

    # Start each edge at its boundary, moved by the distortion and the asymmetry
    corners_t = [t_first - 2 * ui]
    corners_v = [high if bits[0] else low]
    for k in range(1, count):
        if bits[k] == bits[k - 1]:
            continue
        rising = bool(bits[k])
        start = t_first + delay + k * ui + (d if k % 2 else 0.0) + (a if rising else -a)
        edge = settings["rise_time"] if rising else settings["fall_time"]
        corners_t += [start, start + edge]
        corners_v += [low, high] if rising else [high, low]
    corners_t.append(t_first + (count + 2) * ui)
    corners_v.append(corners_v[-1])

    # Resample on a 0.5 ps grid
    time = np.arange(corners_t[0], corners_t[-1], 0.5e-12)
    values = np.interp(time, corners_t, corners_v)
    t_first += settings.get("first_shift_ui", 0) * ui
    return time, values, settings["threshold"], t_first, settings.get("ui_override", ui)


@pytest.mark.parametrize("case", load("pwd")["case"], ids=ids(load("pwd")["case"]))
def test_pwd(case, report):
    result = lm.pwd(*pwd_inputs(case))
    assert result == pytest.approx(case["pwd"], abs=1e-15)
    report(f"pwd {case['name']}: {result * 1e12:+.4f} ps (expected {case['pwd'] * 1e12:+.4f} ps)")


@pytest.mark.parametrize("case", load("pwd")["bad"], ids=ids(load("pwd")["bad"]))
def test_pwd_rejects(case, report):
    with pytest.raises(lm.MeasureError):
        lm.pwd(*pwd_inputs(case))
    report(f"pwd {case['name']}: rejected")


# Energy per bit

def energy_arguments(case):
    def number(value):
        try:
            return float(value)
        except ValueError:
            return value
    powers = [number(case[key]) for key in ("data_lane_w", "clock_lane_w", "shared_w")]
    return powers, case.get("lanes", 16), case.get("bit_rate", 16e9)


@pytest.mark.parametrize("case", load("energy")["case"], ids=ids(load("energy")["case"]))
def test_energy(case, report):
    powers, lanes, bit_rate = energy_arguments(case)
    shared = lm.energy_per_bit(*powers, lanes=lanes, bit_rate=bit_rate)
    charged = lm.energy_per_bit_charged(*powers, bit_rate=bit_rate)
    assert shared * 1e12 == pytest.approx(case["shared_pj"], rel=1e-9)
    assert charged * 1e12 == pytest.approx(case["charged_pj"], rel=1e-9)
    report(f"energy {case['name']}: {shared * 1e12:.7f} pJ/bit shared, {charged * 1e12:.5f} pJ/bit charged")


@pytest.mark.parametrize("case", load("energy")["bad"], ids=ids(load("energy")["bad"]))
def test_energy_rejects(case, report):
    powers, lanes, bit_rate = energy_arguments(case)
    with pytest.raises(lm.MeasureError):
        lm.energy_per_bit(*powers, lanes=lanes, bit_rate=bit_rate)
    if case.get("lanes", 16) > 0:
        with pytest.raises(lm.MeasureError):
            lm.energy_per_bit_charged(*powers, bit_rate=bit_rate)
    report(f"energy {case['name']}: rejected")


# model agreement, worst pick and CK high time at the start

def start_cases(kind):
    return tomllib.loads((CASES / "measure_start.toml").read_text())[kind]


@pytest.mark.parametrize("case", start_cases("error"), ids=ids(start_cases("error")))
def test_relative_error(case, report):
    assert lm.relative_error_pct(case["value"], case["reference"]) == pytest.approx(case["pct"], rel=1e-9)
    report(f"error {case['name']}: {case['pct']:.3f} %")


@pytest.mark.parametrize("bad", [(1.0, 0.0), (1.0, -2.0), ("x", 1.0), (1.0, float("nan")), (None, 1.0)])
def test_relative_error_rejects(bad):
    with pytest.raises(lm.MeasureError):
        lm.relative_error_pct(*bad)


@pytest.mark.parametrize("case", start_cases("worst"), ids=ids(start_cases("worst")))
def test_farthest(case, report):
    assert lm.farthest(case["values"], case["target"]) == case["farthest"]
    report(f"farthest {case['name']}: {case['farthest']}")


@pytest.mark.parametrize("bad", [[], [1.0, float("nan")], "garbled", [[1.0, 2.0]]])
def test_farthest_rejects(bad):
    with pytest.raises(lm.MeasureError):
        lm.farthest(bad, 62.5)


def clock_edges(case):
    rising = np.arange(case["cycles"]) * case["period"]
    return rising, rising + case["high"]


@pytest.mark.parametrize("case", start_cases("clock"), ids=ids(start_cases("clock")))
def test_high_time_before(case, report):
    rising, falling = clock_edges(case)
    high = lm.high_time_before(rising, falling, case["instant"], case["count"])
    assert high == pytest.approx(case["expected"], abs=1e-15)
    swapped = lm.high_time_before(falling, rising, case["instant"], case["count"])
    assert swapped == pytest.approx(case["swapped"], abs=1e-15)
    report(f"high time {case['name']}: {high * 1e12:.1f} ps, swapped {swapped * 1e12:.1f} ps")


def test_high_time_before_needs_cycles():
    case = start_cases("clock")[0]
    rising, falling = clock_edges(case)
    with pytest.raises(lm.MeasureError):
        lm.high_time_before(rising, falling, 2 * case["period"], case["count"])
    with pytest.raises(lm.MeasureError):
        lm.high_time_before(rising[::-1], falling, case["instant"], case["count"])
    with pytest.raises(lm.MeasureError):
        lm.high_time_before([], falling, case["instant"], case["count"])
    with pytest.raises(lm.MeasureError):
        lm.high_time_before(rising, falling, "garbled", case["count"])


def stepped_clock(case):
    rising = np.arange(case["cycles"]) * case["period"]
    highs = np.where(rising < case["step_at"], case["before_high"], case["after_high"])
    return rising, rising + highs


@pytest.mark.parametrize("case", start_cases("after"), ids=ids(start_cases("after")))
def test_high_time_after_and_before_take_their_own_side(case, report):
    rising, falling = stepped_clock(case)
    after = lm.high_time_after(rising, falling, case["instant"], case["count"])
    before = lm.high_time_before(rising, falling, case["instant"], case["count"])
    assert after == pytest.approx(case["expected"], abs=1e-15)
    assert before == pytest.approx(case["before_expected"], abs=1e-15)
    report(f"high time {case['name']}: {after * 1e12:.1f} ps after, {before * 1e12:.1f} ps before")


def test_high_time_after_needs_cycles():
    case = start_cases("after")[0]
    rising, falling = stepped_clock(case)
    with pytest.raises(lm.MeasureError):
        lm.high_time_after(rising, falling, rising[-2], case["count"])
    with pytest.raises(lm.MeasureError):
        lm.high_time_after(rising[::-1], falling, case["instant"], case["count"])
    with pytest.raises(lm.MeasureError):
        lm.high_time_after([], falling, case["instant"], case["count"])
    with pytest.raises(lm.MeasureError):
        lm.high_time_after(rising, falling, "garbled", case["count"])
