"""Known-answer tests for the tx_serialiser bench check"""
import pathlib
import sys
import tomllib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "tx_serialiser"))
import check  # noqa: E402

CASE = tomllib.loads((ROOT / "tests" / "cases" / "serialiser_check.toml").read_text())
EXPECTED = CASE["expected"]
CK_PERIOD = 125e-12
WORD = 500e-12


def edges_wave(time, crossings, levels, edge):
    """Wave holding levels[k] after crossings[k], with linear edges centred on each crossing."""
    values = numpy.full(time.shape, float(levels[0]))
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        share = numpy.clip((time - (crossings[k] - edge / 2)) / edge, 0.0, 1.0)
        start = crossings[k] - edge / 2
        values = numpy.where(time >= start, levels[k - 1] + (levels[k] - levels[k - 1]) * share, values)
    return values


def square(time, first_rise, period, high, edge, vdd):
    """Clock rising at first_rise + k period, high for high."""
    rises = first_rise + period * numpy.arange(int(time[-1] / period) + 2)
    crossings = numpy.sort(numpy.concatenate([[-1.0], rises, rises + high]))
    levels = [0.0] + [vdd if k % 2 == 0 else 0.0 for k in range(len(crossings) - 1)]
    return edges_wave(time, crossings, levels, edge)


def data_pin(time, bits, first_window, lead, edge, vdd):
    """A selected pin that changes lead before each window to the bit of that window."""
    crossings = numpy.concatenate([[-1.0], first_window + CK_PERIOD * numpy.arange(len(bits)) - lead])
    levels = [0.0] + [vdd * bit for bit in bits]
    return edges_wave(time, crossings, levels, edge)


def write_run(folder, swap_pairs=False, data_lead=None, drop=None):
    """Write the waves file and log of a synthetic run, and return the log text."""
    vdd, step = CASE["vdd"], CASE["step"]
    time = numpy.arange(0.0, CASE["span"], step)
    launch = CASE["launch_time_word0"]
    lead = CASE["data_lead"] if data_lead is None else data_lead
    bits = check.prbs7(8 * 42)

    # data inputs, one word every 500 ps from 7.5 ps after the launch
    starts = launch + 7.5e-12 + WORD * numpy.arange(42)
    waves = {}
    for i in range(8):
        crossings = numpy.concatenate([[-1.0], starts])
        levels = [0.0] + [vdd * bits[8 * k + i] for k in range(42)]
        waves[f"v(data{i})"] = edges_wave(time, crossings, levels, CASE["data_edge"])

    # clocks
    first = CASE["ck_first_rise"]
    waves["v(ck)"] = square(time, first, CK_PERIOD, CK_PERIOD / 2, CASE["ck_edge"], vdd)
    waves["v(ckb)"] = square(time, first + CK_PERIOD / 2, CK_PERIOD, CK_PERIOD / 2, CASE["ck_edge"], vdd)
    first_4g = first + CASE["clock_4g_after_ck"]
    waves["v(clock_4g)"] = square(time, first_4g, 2 * CK_PERIOD, CK_PERIOD, CASE["ck_edge"], vdd)
    waves["v(clock_2g)"] = square(time, first_4g + CASE["clock_2g_after_4g"], 4 * CK_PERIOD, 2 * CK_PERIOD,
                                  CASE["ck_edge"], vdd)

    # selected pins: the window of ck rise j carries bits 2(j - lag) and 2(j - lag) + 1
    lag = CASE["lag_periods"]
    periods = int(CASE["span"] / CK_PERIOD) + 1
    even = [0] * lag + list(bits[0::2][:periods - lag])
    odd = [0] * lag + list(bits[1::2][:periods - lag])
    if swap_pairs:
        even, odd = odd, even
    d0 = data_pin(time, even, first, lead, CASE["data_edge"], vdd)
    d1 = data_pin(time, odd, first + CK_PERIOD / 2, lead, CASE["data_edge"], vdd)
    waves["v(d0)"], waves["v(d0b)"] = d0, vdd - d0
    waves["v(d1)"], waves["v(d1b)"] = d1, vdd - d1

    names = ["time"] + list(waves)
    table = numpy.column_stack([time] + [waves[name] for name in names[1:]])
    lines = [" ".join(names)] + [" ".join(f"{v:.6e}" for v in row) for row in table]
    (folder / "tx_serialiser_waves.txt").write_text("\n".join(lines) + "\n")

    log = {"current_serialiser": CASE["current_serialiser"], "measured_vdd": vdd,
           "launch_time_word0": launch}
    for pin in ["ck", "ckb", "clock_4g", "clock_4gb", "clock_2g", "clock_2gb"]:
        log[f"charge_{pin}"] = CASE["pin_charge"]
    if drop:
        del log[drop]
    return "\n".join(f"{name} = {value:.6e}" for name, value in log.items()) + "\n"


def test_known_run(tmp_path):
    print("check: a synthetic run with known latency, margin and clock delays")
    figures = check.check(tmp_path, write_run(tmp_path))
    assert figures["serialiser_errors"] == 0
    assert figures["d_window_violations"] == 0
    assert figures["serialiser_bits_compared"] >= EXPECTED["bits_compared_min"]
    assert figures["serialiser_latency_ps"] == pytest.approx(EXPECTED["latency_ps"], abs=0.5)
    assert figures["serialiser_latency_spread_ps"] == pytest.approx(EXPECTED["latency_spread_ps"], abs=0.5)
    assert figures["d_setup_margin_ps"] == pytest.approx(EXPECTED["setup_margin_ps"], abs=1.5)
    assert figures["clock_4g_delay_ps"] == pytest.approx(EXPECTED["clock_4g_delay_ps"], abs=0.5)
    assert figures["clock_2g_delay_ps"] == pytest.approx(EXPECTED["clock_2g_delay_ps"], abs=0.5)
    assert figures["ck_rise_time_ps"] == pytest.approx(EXPECTED["ck_rise_time_ps"], abs=0.5)
    assert figures["serialiser_power_mw"] == pytest.approx(EXPECTED["power_mw"], rel=0.01)
    assert figures["serialiser_clock_pin_power_mw"] == pytest.approx(EXPECTED["clock_pin_power_mw"], rel=0.01)


def test_swapped_pairs_give_errors(tmp_path):
    print("check: each bit pair sent in the wrong order must give bit errors")
    figures = check.check(tmp_path, write_run(tmp_path, swap_pairs=True))
    assert figures["serialiser_errors"] > 10


def test_late_data_violates_window(tmp_path):
    print("check: data changing 10 ps inside its window must count violations")
    figures = check.check(tmp_path, write_run(tmp_path, data_lead=-10e-12))
    assert figures["d_window_violations"] > 0


@pytest.mark.parametrize("name", ["launch_time_word0", "charge_clock_2gb", "measured_vdd"])
def test_missing_log_figure_fails(tmp_path, name):
    print(f"check: a log without {name} must fail")
    with pytest.raises(check.CheckError):
        check.check(tmp_path, write_run(tmp_path, drop=name))


def test_garbled_waves_fail(tmp_path):
    print("check: a waves file with a short row must fail")
    log = write_run(tmp_path)
    path = tmp_path / "tx_serialiser_waves.txt"
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises((check.CheckError, ValueError)):
        check.check(tmp_path, log)


def test_missing_waves_fail(tmp_path):
    print("check: a run folder without waves must fail")
    log = write_run(tmp_path)
    (tmp_path / "tx_serialiser_waves.txt").unlink()
    with pytest.raises(OSError):
        check.check(tmp_path, log)
