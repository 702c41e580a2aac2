"""Known-answer tests for the RX clock mismatch bench"""
import pathlib
import re
import sys
import tomllib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "rx_clock_mismatch"))
import clockmismatch  # noqa: E402
import rx_clock_mismatch  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOWN = tomllib.loads((CASES / "rx_clock_mismatch.toml").read_text())
NAMES = ["v(xloop0.control)", "v(xloop1.control)"]


def ids(cases):
    return [case["name"] for case in cases]


# offset from the swept operating points

@pytest.mark.parametrize("case", KNOWN["balance"], ids=ids(KNOWN["balance"]))
def test_balance_finds_a_known_crossing(case):
    sweep = numpy.arange(-60.0, 60.25, 0.5) * 1e-3
    control = case["target"] + case["slope_v_per_mv"] * (sweep * 1e3 - case["crossing_mv"])
    control = numpy.clip(control, 0.0, 0.7)
    found = clockmismatch.balance(sweep, control, case["target"])
    print(f"balance: {case['name']}: {found * 1e3:.3f} mV")
    assert found == pytest.approx(case["crossing_mv"] * 1e-3, abs=1e-6)

    # a sweep of twice the input moves the crossing by half
    assert clockmismatch.balance(2 * sweep, control, case["target"]) == pytest.approx(2 * found, abs=1e-6)


def test_balance_fails_without_one_crossing():
    sweep = numpy.linspace(-0.05, 0.05, 21)
    with pytest.raises(clockmismatch.MismatchError, match="0 times"):
        clockmismatch.balance(sweep, numpy.full(21, 0.6), 0.3)
    with pytest.raises(clockmismatch.MismatchError, match="2 times"):
        clockmismatch.balance(sweep, 0.3 + numpy.abs(sweep) * 5 - 0.05, 0.3)


@pytest.mark.parametrize("sweep, control, target, message", [
    ([0.0, 0.02, 0.01], [0.6, 0.3, 0.1], 0.4, "does not increase"),
    ([0.0, 0.01, 0.02], [0.6, 0.3], 0.4, "differ in length"),
    ([0.0, 0.01, 0.02], [0.6, float("nan"), 0.1], 0.4, "not finite"),
    ([0.0, 0.01, 0.02], [0.6, 0.3, 0.1], float("nan"), "target"),
    ([0.0], [0.6], 0.4, "two or more"),
    ([0.0, "x", 0.02], [0.6, 0.3, 0.1], 0.4, "no number"),
], ids=["falling sweep", "short control", "nan control", "nan target", "one point", "garbled"])
def test_balance_refuses_bad_input(sweep, control, target, message):
    with pytest.raises(clockmismatch.MismatchError, match=message):
        clockmismatch.balance(sweep, control, target)


# gain and prediction

@pytest.mark.parametrize("case", KNOWN["gain"], ids=ids(KNOWN["gain"]))
def test_gain_of_known_runs(case):
    slope = clockmismatch.gain(case["high_reference"] * 1e-12, case["high_shifted"] * 1e-12,
                               case["offset_reference"] * 1e-3, case["offset_shifted"] * 1e-3)
    print(f"gain: {case['name']}: {slope * 1e9:.4f} ps/mV")
    assert slope * 1e9 == pytest.approx(case["expect_ps_per_mv"], rel=1e-9)

    # swapping the runs keeps the gain, swapping one pair alone turns its sign
    again = clockmismatch.gain(case["high_shifted"] * 1e-12, case["high_reference"] * 1e-12,
                               case["offset_shifted"] * 1e-3, case["offset_reference"] * 1e-3)
    assert again == pytest.approx(slope, rel=1e-9)
    turned = clockmismatch.gain(case["high_shifted"] * 1e-12, case["high_reference"] * 1e-12,
                                case["offset_reference"] * 1e-3, case["offset_shifted"] * 1e-3)
    assert turned == pytest.approx(-slope, rel=1e-9)


def test_gain_refuses_a_shift_too_small_or_not_finite():
    with pytest.raises(clockmismatch.MismatchError, match="too little"):
        clockmismatch.gain(62e-12, 62.1e-12, 0.0, 0.5e-3)
    with pytest.raises(clockmismatch.MismatchError, match="not finite"):
        clockmismatch.gain(62e-12, float("nan"), 0.0, 0.03)


def test_prediction_follows_offsets():
    highs = clockmismatch.predict(61.8e-12, -1e-3, [-1e-3, 9e-3, -21e-3], 0.1e-9)
    print(f"predict: {highs * 1e12}")
    assert highs * 1e12 == pytest.approx([61.8, 62.8, 59.8], abs=1e-9)
    with pytest.raises(clockmismatch.MismatchError):
        clockmismatch.predict(61.8e-12, -1e-3, [0.0, float("inf")], 0.1e-9)


# spread over seeds

@pytest.mark.parametrize("case", KNOWN["spread"], ids=ids(KNOWN["spread"]))
def test_spread_of_known_seeds(case):
    highs = numpy.array(case["highs"]) * 1e-12
    result = clockmismatch.spread(highs, 62.5e-12)
    print(f"spread: {case['name']}: worst {result.worst * 1e12:.3f} ps at {result.worst_seed}")
    assert result.worst * 1e12 == pytest.approx(case["expect_worst"], abs=1e-9)
    assert result.worst_seed == case["expect_worst_index"]
    assert result.mean * 1e12 == pytest.approx(case["expect_mean"], abs=1e-9)
    assert result.sigma * 1e12 == pytest.approx(case["expect_sigma"], rel=1e-9)

    # the same seeds in the other order give the same worst at the mirrored index
    turned = clockmismatch.spread(highs[::-1], 62.5e-12)
    assert turned.worst == pytest.approx(result.worst)
    assert turned.worst_seed == len(highs) - 1 - case["expect_worst_index"]


def test_spread_refuses_one_seed_or_nan():
    with pytest.raises(clockmismatch.MismatchError):
        clockmismatch.spread([62e-12], 62.5e-12)
    with pytest.raises(clockmismatch.MismatchError):
        clockmismatch.spread([62e-12, float("nan")], 62.5e-12)


# reading the operating-point sweep

def test_read_sweep_of_two_loops():
    sweep, columns = clockmismatch.read_sweep(CASES / "rx_clock_mismatch_sweep.txt", NAMES)
    assert sweep == pytest.approx([0.30, 0.31, 0.32])
    assert columns[NAMES[0]] == pytest.approx([0.60, 0.40, 0.20])
    assert columns[NAMES[1]] == pytest.approx([0.05, 0.30, 0.55])
    assert clockmismatch.balance(sweep, columns[NAMES[0]], 0.5) == pytest.approx(0.305)
    assert clockmismatch.balance(sweep, columns[NAMES[1]], 0.5) == pytest.approx(0.318)


@pytest.mark.parametrize("name, message", [
    ("rx_clock_mismatch_sweep_garbled.txt", "no number"),
    ("rx_clock_mismatch_sweep_one_loop.txt", "lacks"),
    ("rx_clock_mismatch_sweep_short_row.txt", "rows"),
    ("rx_clock_mismatch_sweep_missing.txt", "cannot read"),
    ("crossings_good.log", "header"),
])
def test_read_sweep_refuses_bad_files(name, message):
    with pytest.raises(clockmismatch.MismatchError, match=message):
        clockmismatch.read_sweep(CASES / name, NAMES)


# deck edits

COPIES = """* xtop
.subckt top_m1 a b vdd vss
Xloop a b vdd vss loop_m2
.ends top_m1
* xtop.Xloop
.subckt loop_m2 a b vdd vss
Nin1 m a t vdd pmos_slvt l=21n nfin=2 delvtrand=0.004
Nin1b m a t vdd pmos_slvt l=21n nfin=2
Nin2 f b t vdd pmos_slvt l=21n nfin=2
Nin12 f b t vdd pmos_slvt l=21n nfin=2
.ends loop_m2
"""


def test_shift_reaches_the_matching_devices_alone():
    fresh = COPIES.replace(" delvtrand=0.004", "")
    text = rx_clock_mismatch.set_shift(fresh, "xtop.Xloop", re.compile(r"Nin1[a-z]?"), 0.03)
    shifted = [line.split()[0] for line in text.split("\n") if "delvtrand=0.03" in line]
    assert shifted == ["Nin1", "Nin1b"]
    with pytest.raises(rx_clock_mismatch.BenchError, match="already"):
        rx_clock_mismatch.set_shift(COPIES, "xtop.Xloop", re.compile(r"Nin1[a-z]?"), 0.03)
    with pytest.raises(rx_clock_mismatch.BenchError, match="no copy"):
        rx_clock_mismatch.set_shift(fresh, "xtop.Xother", re.compile(r"Nin1"), 0.03)
    with pytest.raises(rx_clock_mismatch.BenchError, match="matches"):
        rx_clock_mismatch.set_shift(fresh, "xtop.Xloop", re.compile(r"Nout"), 0.03)


def test_loop_copy_is_renamed_and_keeps_its_draws():
    text = rx_clock_mismatch.loop_copy(COPIES, "xtop.Xloop", "loop_seed3")
    lines = text.split("\n")
    assert lines[0] == ".subckt loop_seed3 a b vdd vss"
    assert lines[-1] == ".ends loop_seed3"
    assert "delvtrand=0.004" in lines[1]
    assert len(lines) == 6
    with pytest.raises(rx_clock_mismatch.BenchError, match="holds an instance"):
        rx_clock_mismatch.loop_copy(COPIES, "xtop", "top")


def test_transient_deck_uses_the_copies():
    names = {"xrx_clock": "rx_clock_m1", "xrx_data": "rx_data_lane_m5"}
    deck = rx_clock_mismatch.transient_deck("check", "ss", None, ".subckt rx_clock_m1\n.ends rx_clock_m1", names)
    lines = deck.split("\n")
    clock = [line for line in lines if line.startswith("Xrx_clock ")]
    assert clock and clock[0].endswith(" rx_clock_m1")
    assert any(line.startswith("+ ") and line.endswith(" rx_data_lane_m5") for line in lines)
    assert lines.index(".ends rx_clock_m1") < [k for k, line in enumerate(lines) if line.startswith(".tran")][0]
    nominal = rx_clock_mismatch.transient_deck("nominal", "ss", None, None, None)
    assert "rx_clock_m1" not in nominal and nominal.split("\n")[0] == "duty loop nominal"
