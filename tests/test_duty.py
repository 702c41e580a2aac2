"""Known-answer tests for the clock high time measurements."""
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "duty"))
import dutymeasure as dm  # noqa: E402
import lanemeasure as lm  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12


def load(topic):
    return tomllib.loads((CASES / f"duty_{topic}.toml").read_text())


def ids(cases):
    return [case["name"] for case in cases]


@pytest.fixture
def report(capsys):
    def say(text):
        with capsys.disabled():
            print(f" {text}")
    return say


def clock_record(period, high, edge, swing, cycles, first=40.0, step=0.5):
    """Trapezoid clock whose mid-swing crossings are exactly high apart, sampled every step ps."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = first + k * period
        fall = rise + high
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, swing),
                   (fall - edge / 2, swing), (fall + edge / 2, 0.0)]
    stop = first + cycles * period
    time = np.arange(0.0, stop, step)
    corners_t, corners_v = zip(*points)
    return time * PS, np.interp(time, corners_t, corners_v)


# high time

@pytest.mark.parametrize("case", load("high")["case"], ids=ids(load("high")["case"]))
def test_high_time_known(case, report):
    time, values = clock_record(case["period"], case["high"], case["edge"], case["swing"], case["cycles"])
    cycles = dm.high_times(time, values, case["swing"] / 2)
    assert len(cycles.highs) == case["cycles"] - 1
    assert np.allclose(cycles.highs / PS, case["expect_high"], atol=0.05)
    assert np.allclose(np.diff(cycles.rises) / PS, case["period"], atol=0.05)

    # the inverted record gives the low time
    low = dm.high_times(time, case["swing"] - values, case["swing"] / 2)
    assert np.allclose(low.highs / PS, case["period"] - case["expect_high"], atol=0.05)
    mean, drift = dm.settled_high(cycles, 4)
    assert mean / PS == pytest.approx(case["expect_high"], abs=0.05) and abs(drift) < 0.01 * PS
    report(f"high time {case['name']}: {mean / PS:.3f} ps")


def test_high_time_shows_glitch():
    time, values = clock_record(125.0, 50.0, 10.0, 0.7, 6)
    values = values.copy()
    middle = np.nonzero((time > 60 * PS) & (time < 62 * PS))[0]
    values[middle] = 0.0
    cycles = dm.high_times(time, values, 0.35)
    assert len(cycles.highs) == 6 and cycles.highs[0] / PS == pytest.approx(20.0, abs=1.0)
    error, _ = dm.worst_error(cycles.highs, 62.5 * PS)
    assert error / PS > 40


def test_windows_around_an_instant():
    time, values = clock_record(125.0, 62.5, 15.0, 0.7, 20)
    cycles = dm.high_times(time, values, 0.35)
    wake = 1000 * PS
    assert np.all(dm.before(cycles, wake).rises + 62.5 * PS < wake)
    after = dm.first_after(cycles, wake, 4)
    assert after.rises[0] / PS == pytest.approx(1040.0, abs=0.05) and len(after.highs) == 4
    with pytest.raises(dm.DutyError):
        dm.first_after(cycles, wake, 40)


# worst of several

@pytest.mark.parametrize("case", load("high")["worst"], ids=ids(load("high")["worst"]))
def test_worst_error_known(case, report):
    error, value = dm.worst_error([v * PS for v in case["values"]], case["target"] * PS)
    assert error / PS == pytest.approx(case["expect_error"], abs=1e-6)
    assert value / PS == pytest.approx(case["expect_value"], abs=1e-6)
    report(f"worst {case['name']}: {error / PS:.2f} ps at {value / PS:.2f} ps")


@pytest.mark.parametrize("values", [[], [62.5, float("nan")], "garbled", [[1.0, 2.0]]])
def test_worst_error_rejects(values):
    with pytest.raises(dm.DutyError):
        dm.worst_error(values, 62.5)


# settling

@pytest.mark.parametrize("case", load("high")["settle"], ids=ids(load("high")["settle"]))
def test_settle_time_known(case, report):
    k = np.arange(case["cycles"])
    highs = (case["final"] + case["step"] * case["ratio"] ** k) * PS
    cycles = dm.Cycles(k * case["period"] * PS, highs)
    final, _ = dm.settled_high(cycles, case["window"])
    settle = dm.settle_time(cycles, final, case["tolerance"] * PS, case["window"])
    assert settle / PS == pytest.approx(case["expect_settle"], abs=1e-6)
    report(f"settle {case['name']}: {settle / PS / 1000:.3f} ns")


def test_settle_time_rejects_drift():
    k = np.arange(100)
    cycles = dm.Cycles(k * 125 * PS, (50.0 + 0.1 * k) * PS)
    final, _ = dm.settled_high(cycles, 16)
    with pytest.raises(dm.DutyError):
        dm.settle_time(cycles, final, 1 * PS, 16)


def test_settle_time_rejects_short_record():
    k = np.arange(20)
    cycles = dm.Cycles(k * 125 * PS, np.full(20, 62.5 * PS))
    with pytest.raises(dm.DutyError):
        dm.settle_time(cycles, 62.5 * PS, 1 * PS, 16)


# records

@pytest.mark.parametrize("case", load("bad")["record"], ids=ids(load("bad")["record"]))
def test_bad_record_fails(case, tmp_path, report):
    path = tmp_path / "duty.txt"
    path.write_text(case["text"])
    errors = {"MeasureError": lm.MeasureError, "DutyError": dm.DutyError}
    with pytest.raises(errors[case["error"]]):
        time, columns = lm.read_wave(path)
        dm.high_times(time, dm.column(columns, "v(xrx_data.ck)"), 0.35)
    report(f"record {case['name']}: refused")


def test_missing_record_fails(tmp_path):
    with pytest.raises(lm.MeasureError):
        lm.read_wave(tmp_path / "duty.txt")


# bench deck

@pytest.mark.parametrize("corner, pad_high, res_scale", [("tt", 0.284, 1.0), ("ss", 0.261, 1.15), ("ff", 0.301, 0.85)])
def test_deck_pad_level(corner, pad_high, res_scale, report):
    import duty
    text = duty.deck("check", corner, 64, 20e-9, 21e-9)
    pulse = [line for line in text.splitlines() if line.startswith("Vclock")]
    assert len(pulse) == 1
    fields = pulse[0].split("pulse(")[1].rstrip(")").split()
    source_high = float(fields[1])
    termination = 50 * res_scale
    assert source_high * termination / (termination + 50) == pytest.approx(pad_high, abs=1e-3)
    high_time = float(fields[5]) + float(fields[3])
    assert high_time / PS == pytest.approx(62.5, abs=0.01)
    assert "v(vdd_rx_data)" not in text
    report(f"deck {corner}: source {source_high:.3f} V for {pad_high * 1e3:.0f} mV at the pad")


def test_deck_from_settled_state():
    import duty
    text = duty.deck("check", "ss", 0, 0.0, 7e-9, {"xrx_data.xduty.control": 0.4, duty.PAD: 0.1305})
    assert ".ic v(xrx_data.xduty.control)=0.40000" in text
    assert ".ic v(clock_pad)=0.13050" in text
    assert "v(clock_pad)" in [line for line in text.splitlines() if line.startswith("save ")][0]
    assert ".ic v(vdd_rx_data)=0.6650 v(vdd_rx_clock)=0.6650" in text
    assert text.count(".tran") == 1
    with pytest.raises(duty.BenchError):
        duty.deck("check", "nokit", 0, 0.0, 7e-9)


def test_deck_data_and_step(report):
    import duty
    quiet = duty.deck("check", "ss", 64, 0.0, 4e-9)
    busy = duty.deck("check", "ss", 64, 0.0, 4e-9, data=True, max_step=2e-12)
    held = [line for line in quiet.splitlines() if line.startswith("Vdata")]
    assert len(held) == 1 and "pwl" not in held[0]
    assert float(held[0].split()[-1]) == pytest.approx(0.261 * (50 + 57.5) / 57.5, abs=1e-3)
    assert [line for line in busy.splitlines() if line.startswith("Vdata")][0].count("pwl(") == 1
    assert ".tran 1p 4.0000e-09 0 4.000e-12 uic" in quiet
    assert ".tran 1p 4.0000e-09 0 2.000e-12 uic" in busy
    report("deck: data pad held high with 4 ps steps, PRBS7 with 2 ps steps")
