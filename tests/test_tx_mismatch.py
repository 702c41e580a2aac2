"""Known-answer tests for the TX mismatch bench"""
import pathlib
import sys
import tomllib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "tx_mismatch"))
import tx_mismatch  # noqa: E402
import bitalign  # noqa: E402
import lanemeasure  # noqa: E402

CASES = tomllib.loads((ROOT / "tests" / "cases" / "tx_mismatch.toml").read_text())
RECORD = CASES["record"]
FAILURES = (tx_mismatch.BenchError, lanemeasure.MeasureError, bitalign.AlignError)


def ramps(time, starts, rising, low, high, edge, first, tail=0.0, tail_time=1e-12):
    """Wave with linear edges starting at the given times, from the level of the first bit.

    With a tail, the edge covers 1 - tail of the swing and the rest of it more slowly, in tail_time.
    """
    wave = numpy.full_like(time, high if first else low)
    for start, up in zip(starts, rising):
        ramp = numpy.clip((time - start) / edge, 0.0, 1.0)
        settle = numpy.clip((time - start) / tail_time, 0.0, 1.0)
        step = ((1.0 - tail) * ramp + tail * settle) * (high - low)
        wave += step if up else -step
    return wave


def data_wave(time, case):
    """The bench's stream with the case's shifts on one parity of boundaries."""
    bits = tx_mismatch.stream()
    ui = tx_mismatch.UI
    first = tx_mismatch.CLOCK_START + RECORD["latency"] + case.get("delay", 0.0)
    shifted = 0 if case.get("shift_even") else 1
    starts, rising = [], []
    for j in range(1, len(bits)):
        if bits[j] != bits[j - 1]:
            start = first + j * ui - RECORD["edge"] / 2 + (case["shift"] if j % 2 == shifted else 0.0)
            start += case["rise_lag"] if bits[j] else 0.0
            starts.append(start)
            rising.append(bool(bits[j]))
    return ramps(time, starts, rising, RECORD["low"], RECORD["high"], RECORD["edge"], bits[0],
                 case.get("tail", 0.0), case.get("tail_time", 1e-12))


def clock_wave(time, first, high_time, low, high, edge, period=tx_mismatch.PERIOD):
    """Trapezoid clock whose high time at the middle of its swing is high_time."""
    count = int((time[-1] - first) / period) + 1
    starts, rising = [], []
    for k in range(count):
        starts += [first + k * period - edge / 2, first + k * period + high_time - edge / 2]
        rising += [True, False]
    return ramps(time, starts, rising, low, high, edge, False)


def record(case, duty_error=0.0):
    step = RECORD["step"]
    stop = tx_mismatch.CLOCK_START + tx_mismatch.PERIOD * (len(tx_mismatch.stream()) // 2 + 1)
    time = numpy.arange(0.0, stop, step)
    data = data_wave(time, case)
    columns = {"v(xtx.driver_out)": data, "v(tx_pad)": data,
               "v(xtx_clock.driver_out)": clock_wave(time, RECORD["clock_first"],
                                                     tx_mismatch.PERIOD / 2 + duty_error,
                                                     RECORD["clock_low"], RECORD["clock_high"],
                                                     RECORD["clock_edge"]),
               "v(lane_ck)": clock_wave(time, RECORD["lane_clock_first"], tx_mismatch.PERIOD / 2, 0.0,
                                        RECORD["supply"], 10e-12),
               "v(even)": numpy.zeros_like(time), "v(odd)": numpy.zeros_like(time)}
    return time, columns


def write(path, time, columns, names=None):
    names = names or tx_mismatch.RECORD
    rows = numpy.column_stack([time] + [columns[name] for name in names])
    text = " ".join(["time"] + names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows)
    path.write_text(text + "\n")
    return path


@pytest.mark.parametrize("case", CASES["pwd"], ids=[case["name"] for case in CASES["pwd"]])
def test_distortion_of_a_known_shift(case, tmp_path):
    time, columns = record(case)
    result = tx_mismatch.measure(write(tmp_path / "run.txt", time, columns), RECORD["supply"])
    print(f"{case['name']}: pwd {result['pwd'] * 1e12:+.4f} ps, expected {case['pwd'] * 1e12:+.4f} ps")
    assert result["pwd"] == pytest.approx(case["pwd"], abs=RECORD["tolerance"])


@pytest.mark.parametrize("case", CASES["centring"], ids=[case["name"] for case in CASES["centring"]])
def test_start_is_centred_on_the_crossings(case):
    time, columns = record({"shift": 0.0, "rise_lag": 0.0})
    ui = tx_mismatch.UI
    true = tx_mismatch.CLOCK_START + RECORD["latency"] + tx_mismatch.LEAD * ui
    count = len(tx_mismatch.measured_bits())
    threshold = (RECORD["high"] + RECORD["low"]) / 2
    start = tx_mismatch.centred_start(time, columns["v(xtx.driver_out)"], threshold, true + case["offset"] * ui, count)
    print(f"{case['name']}: start {(start - true) / ui:+.4f} UI from the stream's, guessed {case['offset']:+.2f} UI")
    assert abs(start - true) < case["tolerance"] * ui


def test_centring_a_flat_wave_fails():
    time = numpy.arange(0.0, 6e-9, RECORD["step"])
    with pytest.raises(FAILURES):
        tx_mismatch.centred_start(time, numpy.full_like(time, RECORD["high"]), 0.175, 1e-9, 62)


@pytest.mark.parametrize("case", CASES["duty"], ids=[case["name"] for case in CASES["duty"]])
def test_clock_duty_of_a_known_high_time(case):
    time = numpy.arange(0.0, 5e-9, RECORD["step"])
    wave = clock_wave(time, RECORD["clock_first"], tx_mismatch.PERIOD / 2 + case["error"],
                      RECORD["clock_low"], RECORD["clock_high"], RECORD["clock_edge"])
    start = RECORD["clock_first"] + 4 * tx_mismatch.PERIOD
    duty = tx_mismatch.duty_error(time, wave, start, start + 30 * tx_mismatch.PERIOD)
    print(f"{case['name']}: duty error {duty * 1e12:+.4f} ps, expected {case['duty'] * 1e12:+.4f} ps")
    assert duty == pytest.approx(case["duty"], abs=RECORD["tolerance"])


def test_record_duty_reaches_the_measure(tmp_path):
    case = CASES["pwd"][0]
    error = CASES["duty"][0]
    time, columns = record(case, duty_error=error["error"])
    result = tx_mismatch.measure(write(tmp_path / "run.txt", time, columns), RECORD["supply"])
    print(f"duty error through the record {result['duty'] * 1e12:+.4f} ps")
    assert result["duty"] == pytest.approx(error["duty"], abs=RECORD["tolerance"])


@pytest.mark.parametrize("order", [1, -1])
def test_spread_of_unequal_values_in_both_orders(order):
    values = CASES["spread"]["values"][::order]
    mean, sigma, worst = tx_mismatch.spread(values)
    print(f"spread {values}: mean {mean:.4e}, sigma {sigma:.4e}, worst {worst:.4e}")
    assert mean == pytest.approx(CASES["spread"]["mean"], abs=1e-16)
    assert sigma == pytest.approx(CASES["spread"]["sigma"], rel=1e-3)
    assert worst == CASES["spread"]["worst"]


@pytest.mark.parametrize("values", [[], [1e-12], [1e-12, float("nan")], [[1e-12, 2e-12]]])
def test_spread_refuses_missing_or_garbled_figures(values):
    with pytest.raises(tx_mismatch.BenchError):
        tx_mismatch.spread(values)


def test_missing_record_fails(tmp_path):
    with pytest.raises(FAILURES):
        tx_mismatch.measure(tmp_path / "absent.txt", RECORD["supply"])


def test_record_without_a_column_fails(tmp_path):
    time, columns = record(CASES["pwd"][0])
    names = [name for name in tx_mismatch.RECORD if name != "v(xtx_clock.driver_out)"]
    with pytest.raises(FAILURES):
        tx_mismatch.measure(write(tmp_path / "run.txt", time, columns, names), RECORD["supply"])


def test_garbled_record_fails(tmp_path):
    time, columns = record(CASES["pwd"][0])
    path = write(tmp_path / "run.txt", time, columns)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FAILURES):
        tx_mismatch.measure(path, RECORD["supply"])


def test_inverted_data_fails(tmp_path):
    time, columns = record(CASES["pwd"][0])
    inverted = RECORD["high"] - columns["v(tx_pad)"]
    columns["v(tx_pad)"] = columns["v(xtx.driver_out)"] = inverted
    with pytest.raises(FAILURES):
        tx_mismatch.measure(write(tmp_path / "run.txt", time, columns), RECORD["supply"])


def test_clock_with_a_lost_pulse_fails():
    time = numpy.arange(0.0, 5e-9, RECORD["step"])
    wave = clock_wave(time, RECORD["clock_first"], tx_mismatch.PERIOD / 2, 0.0, 0.34, 10e-12)
    wave[(time > 2.0e-9) & (time < 2.2e-9)] = 0.0
    with pytest.raises(tx_mismatch.BenchError):
        tx_mismatch.duty_error(time, wave, 0.6e-9, 4.5e-9)


def test_flat_clock_fails():
    time = numpy.arange(0.0, 5e-9, RECORD["step"])
    with pytest.raises(tx_mismatch.BenchError):
        tx_mismatch.duty_error(time, numpy.full_like(time, 0.2), 0.6e-9, 4.5e-9)


# netlist copies

LIBRARY = """
.subckt leaf a b vdd vss
N1 b a vss vss nmos_lvt l=21n nfin=2
N2 b a vdd vdd pmos_lvt l=21n nfin=2
.ends
.subckt pair a c vdd vss
Xfirst a b vdd vss leaf
Xsecond b c vdd vss leaf
Rwire b vss {1k*res_scale}
.ends
.subckt passive a b
Rx a b {1*res_scale}
.ends
"""


def test_every_device_gets_its_own_draw():
    cells = tx_mismatch.subcircuits(LIBRARY)
    text, names, devices = tx_mismatch.mismatch_copies(cells, [("xone", "pair"), ("xtwo", "pair")], seed=7)
    print(text)
    assert len(devices) == 8
    assert len({shift for _, shift in devices}) == 8
    assert text.count("delvtrand=") == 8
    assert len(set(names.values())) == 2
    assert text.count(".subckt leaf_m") == 4
    again, _, repeat = tx_mismatch.mismatch_copies(cells, [("xone", "pair"), ("xtwo", "pair")], seed=7)
    assert again == text and repeat == devices


def test_draws_follow_the_sigma():
    cells = tx_mismatch.subcircuits(LIBRARY)
    tops = [(f"x{index}", "pair") for index in range(250)]
    _, _, devices = tx_mismatch.mismatch_copies(cells, tops, seed=3, sigma=0.010)
    sigma = numpy.std([shift for _, shift in devices])
    print(f"{len(devices)} draws, sigma {sigma * 1000:.3f} mV")
    assert sigma == pytest.approx(0.010, rel=0.05)


def test_nominal_copies_have_no_draw():
    cells = tx_mismatch.subcircuits(LIBRARY)
    text, _, devices = tx_mismatch.mismatch_copies(cells, [("xone", "pair")], seed=None)
    assert "delvtrand" not in text and len(devices) == 4


@pytest.mark.parametrize("broken", [LIBRARY.replace(".ends\n.subckt passive", ".subckt passive"),
                                    LIBRARY.replace("leaf\n", "missing\n", 1)])
def test_broken_library_fails(broken):
    with pytest.raises(tx_mismatch.BenchError):
        cells = tx_mismatch.subcircuits(broken)
        tx_mismatch.mismatch_copies(cells, [("xone", "pair")], seed=1)


def test_retimer_is_cut_from_the_serialiser():
    text = tx_mismatch.retimed_lane((ROOT / "spice" / "tx_serialiser.spice").read_text(),
                                    (ROOT / "spice" / "tx_data_lane.spice").read_text())
    cells = tx_mismatch.subcircuits(text)
    assert cells["tx_retimed_lane"][0].split()[2:] == ["even", "odd", "ck", "ckb", "pad", "vdd", "vss"]
    body = "\n".join(cells["tx_retimer"][1])
    assert "Xeven_master even ckb ck" in body and "Xlatch_d1b" in body and "held26" not in body


@pytest.mark.parametrize("first, slack", [(82.5e-12, 60.0e-12), (122.5e-12, 20.0e-12), (182.5e-12, 40.0e-12)])
def test_data_slack_to_the_clock(first, slack):
    time = numpy.arange(0.0, 5e-9, RECORD["step"])
    clock = clock_wave(time, first, tx_mismatch.PERIOD / 2, 0.0, RECORD["supply"], 10e-12)
    found = tx_mismatch.data_slack(time, clock, RECORD["supply"], tx_mismatch.stream())
    print(f"clock from {first * 1e12:.1f} ps: data slack {found * 1e12:.2f} ps")
    assert found == pytest.approx(slack, abs=0.1e-12)


def test_data_slack_without_a_clock_fails():
    time = numpy.arange(0.0, 5e-9, RECORD["step"])
    with pytest.raises(tx_mismatch.BenchError):
        tx_mismatch.data_slack(time, numpy.zeros_like(time), RECORD["supply"], tx_mismatch.stream())
