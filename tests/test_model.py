"""Known-answer tests for the model's extraction, eye, scoreboard and parameter files."""
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "model"))
import extract  # noqa: E402
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEPS = tomllib.loads((CASES / "model_steps.toml").read_text())


@pytest.fixture
def report(capsys):
    def say(text):
        with capsys.disabled():
            print(f" {text}")
    return say


# synthetic records

def ramp_wave(bits, t_bit0, ui, low, high, rise, fall, delay, odd_shift=0.0, dt=0.25e-12, tail=2e-9):
    """Linear edges after each bit boundary, rise and fall with their own 0 to 100 % times."""
    bits = np.asarray(bits)
    time = np.arange(t_bit0 - 1e-9, t_bit0 + len(bits) * ui + tail, dt)
    values = np.full(time.size, low if bits[0] == 0 else high)
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        start = t_bit0 + k * ui + delay + (odd_shift if k % 2 else 0.0)
        span = rise if bits[k] else fall
        fraction = np.clip((time - start) / span, 0.0, 1.0)
        values += (high - low) * fraction * (1 if bits[k] else -1)
    return time, values


def pattern_bits():
    return extract.step_bits(0)


# step extraction

@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_steps_levels_and_edges(scale, report):
    case = STEPS["steps"]
    low, high = case["low"] * scale, case["high"] * scale
    bits = pattern_bits()
    time, values = ramp_wave(bits, case["t_bit0"], case["ui"], low, high, case["rise_ramp"], case["fall_ramp"],
                             case["edge_delay"])
    found = extract.step_responses(time, values, bits, case["t_bit0"])
    report(f"levels {found['low'] * 1e3:.1f} to {found['high'] * 1e3:.1f} mV, origin {found['origin'] * 1e12:.2f} ps")
    assert found["high"] == pytest.approx(high, abs=case["tolerance_v"])
    assert found["low"] == pytest.approx(low, abs=case["tolerance_v"])

    # The origin sits the lead before the mean of the even rising and falling crossings.
    crossing = case["edge_delay"] + (case["rise_ramp"] + case["fall_ramp"]) / 4
    assert found["origin"] == pytest.approx(crossing - extract.STEP_LEAD, abs=case["tolerance_s"])

    # Each step passes half the swing at its own crossing, so swapped edges fail.
    swing = high - low
    dt = extract.STEP_DT
    for name, ramp, sign in [("rise", case["rise_ramp"], 1), ("fall", case["fall_ramp"], -1)]:
        half = case["edge_delay"] + ramp / 2 - found["origin"]
        value = np.interp(half, np.arange(extract.STEP_POINTS) * dt, found[name])
        assert value == pytest.approx(sign * swing / 2, abs=case["tolerance_v"])
        assert found[name][-1] == pytest.approx(sign * swing, abs=1e-9)
    assert found["odd_shift"] == pytest.approx(0.0, abs=case["tolerance_s"])


@pytest.mark.parametrize("sign", [1, -1])
def test_steps_odd_shift(sign, report):
    case = STEPS["steps"]
    bits = pattern_bits()
    shift = sign * case["odd_shift"]
    time, values = ramp_wave(bits, case["t_bit0"], case["ui"], case["low"], case["high"], case["rise_ramp"],
                             case["fall_ramp"], case["edge_delay"], odd_shift=shift)
    found = extract.step_responses(time, values, bits, case["t_bit0"])
    report(f"odd shift {found['odd_shift'] * 1e12:+.2f} ps for {shift * 1e12:+.2f} ps")
    assert found["odd_shift"] == pytest.approx(shift, abs=case["tolerance_s"])


def test_steps_need_edges():
    case = STEPS["steps"]
    bits = np.zeros(64, dtype=np.uint8)
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(extract.ExtractError):
        extract.step_responses(time, np.zeros(time.size), bits, case["t_bit0"])


def test_steps_reject_inverted_record():
    case = STEPS["steps"]
    bits = pattern_bits()
    time, values = ramp_wave(bits, case["t_bit0"], case["ui"], case["low"], case["high"], case["rise_ramp"],
                             case["fall_ramp"], case["edge_delay"])
    with pytest.raises(extract.ExtractError):
        extract.step_responses(time, -values, bits, case["t_bit0"])


# deskew table

# victim timing at the TX pad

@pytest.mark.parametrize("swap", [False, True])
def test_pad_timing(swap, report):
    case = STEPS["pad"]
    rise, fall = (case["fall_ramp"], case["rise_ramp"]) if swap else (case["rise_ramp"], case["fall_ramp"])
    bits = pattern_bits()
    time, values = ramp_wave(bits, case["t_bit0"], 62.5e-12, case["low"], case["high"], rise, fall,
                             case["edge_delay"])
    found = extract.pad_timing(time, values, bits, case["t_bit0"])
    report(f"crossings at {found['victim_edge_s'] * 1e12:.2f} ps, edge {found['edge_s'] * 1e12:.2f} ps, "
           f"high {found['tx_high_v'] * 1e3:.1f} mV")
    assert found["victim_edge_s"] == pytest.approx(case["victim_edge"], abs=case["tolerance_s"])
    assert found["edge_s"] == pytest.approx(case["edge"], abs=case["tolerance_s"])
    assert found["tx_high_v"] == pytest.approx(case["high"], abs=1e-4)
    assert found["tx_low_v"] == pytest.approx(case["low"], abs=1e-4)


def test_pad_timing_wraps_at_the_ui(report):
    case = STEPS["pad"]
    bits = pattern_bits()
    time, values = ramp_wave(bits, case["t_bit0"], 62.5e-12, case["low"], case["high"], case["rise_ramp"],
                             case["fall_ramp"], case["wrap_delay"])
    found = extract.pad_timing(time, values, bits, case["t_bit0"])
    report(f"crossings at {found['victim_edge_s'] * 1e12:.2f} ps across the UI boundary")
    assert found["victim_edge_s"] == pytest.approx(case["wrap_edge"], abs=case["tolerance_s"])


def test_pad_timing_rejects_flat_and_inverted():
    case = STEPS["pad"]
    bits = pattern_bits()
    time, values = ramp_wave(bits, case["t_bit0"], 62.5e-12, case["low"], case["high"], case["rise_ramp"],
                             case["fall_ramp"], case["edge_delay"])
    with pytest.raises(extract.ExtractError):
        extract.pad_timing(time, -values, bits, case["t_bit0"])
    with pytest.raises(extract.ExtractError):
        extract.pad_timing(time, np.full(time.size, case["high"]), bits, case["t_bit0"])


# deskew table

def clock_records(delays, period, first_edge, ramp, stop=1000e-12, dt=0.5e-12):
    """Each code's input clock and an output that follows every input rising edge after its delay."""
    time = np.arange(0.0, stop, dt)
    phase = (time - first_edge + period / 4) % period
    clock = np.clip(np.where(phase < period / 2, phase, period - phase) / ramp, 0.0, 1.0) * 0.7
    records = {}
    for code, delay in delays.items():
        shifted = (time - first_edge - delay + period / 4) % period
        output = np.clip(np.where(shifted < period / 2, shifted, period - shifted) / ramp, 0.0, 1.0) * 0.7
        output[time < first_edge + delay - period / 4] = 0.0
        records[code] = (time, {"v(clock_in)": clock, "v(clock_out)": output})
    return records


def test_line_delays_past_two_periods(report):
    case = STEPS["deskew_records"]
    delays = {int(code): value * 1e-12 for code, value in case["delays"].items()}
    records = clock_records(delays, case["period"], case["first_edge"], case["ramp"])
    found = extract.line_delays(records, 0.7)
    report("delays " + ", ".join(f"{code}: {value * 1e12:.2f} ps" for code, value in found.items()))
    for code, delay in delays.items():
        assert found[code] == pytest.approx(delay, abs=0.1e-12)


def test_line_delays_missing_output():
    case = STEPS["deskew_records"]
    delays = {int(code): value * 1e-12 for code, value in case["delays"].items()}
    records = clock_records(delays, case["period"], case["first_edge"], case["ramp"])
    time, columns = records[2]
    records[2] = (time, {"v(clock_in)": columns["v(clock_in)"], "v(clock_out)": np.zeros(time.size)})
    with pytest.raises(extract.ExtractError):
        extract.line_delays(records, 0.7)


def test_measure_deskew_missing_record(tmp_path):
    with pytest.raises(extract.ExtractError):
        extract.measure_deskew(tmp_path, [0, 4], 0.7)


def test_deskew_stops(report):
    case = STEPS["deskew_stops"]
    delays = {int(code): value * 1e-12 for code, value in case["delays"].items()}
    records = clock_records(delays, 125e-12, case["first_edge"], 15e-12, stop=1400e-12)
    stops = extract.deskew_stops(records, case["codes"], 0.7)
    report("stops " + ", ".join(f"{code}: {value * 1e12:.1f} ps" for code, value in stops.items()))
    first = case["first_edge"] - 125e-12 / 4 + 15e-12 / 2
    span = delays[127] - delays[0]

    # first input edge, code 0 delay, share of the span raised by 0.15, 60 ps margin; code 120 is capped at 1
    for code in case["codes"]:
        share = min(1.0, code / 127 + 0.15)
        assert stops[code] == pytest.approx(first + delays[0] + share * span + 60e-12, abs=0.3e-12)

    # Code 127 no slower than code 0 fails.
    swapped = {0: records[127], 127: records[0]}
    with pytest.raises(extract.ExtractError):
        extract.deskew_stops(swapped, [8], 0.7)


@pytest.mark.parametrize("stop, answer", [(900e-12, True), (690e-12, False), (640e-12, False)])
def test_edge_recorded(stop, answer, report):
    # first input edge at 80 ps, output edge 560 ps later, so 700 ps holds the 60 ps margin and 690 ps does not
    records = clock_records({127: 560e-12}, 125e-12, 80e-12 + 125e-12 / 4 - 15e-12 / 2, 15e-12, stop=stop)
    found = extract.edge_recorded(records[127], 0.7)
    report(f"record to {stop * 1e12:.0f} ps: {'complete' if found else 'short'}")
    assert found is answer


def test_edge_recorded_needs_a_clock():
    records = clock_records({0: 300e-12}, 125e-12, 80e-12, 15e-12, stop=900e-12)
    time, columns = records[0]
    with pytest.raises(extract.ExtractError):
        extract.edge_recorded((time, {"v(clock_in)": np.zeros(time.size), "v(clock_out)": columns["v(clock_out)"]}),
                              0.7)


def line_delay(code, weights, code0, bend):
    """A line whose bits add their weights, plus a bend that grows with the top bits together."""
    delay = code0 + sum(weights[bit] for bit in range(7) if (code >> bit) & 1)
    return delay + bend * (code >> 5) ** 2


def test_deskew_table(report):
    case = STEPS["deskew"]
    weights = np.array(case["weights"]) * 1e-12
    code0 = case["code0"] * 1e-12
    bend = case["bend"] * 1e-12
    codes = extract.DESKEW_GRID + extract.DESKEW_BITS + extract.DESKEW_CHECKS
    delays = {code: line_delay(code, weights, code0, bend) for code in codes}
    table, error = extract.deskew_table(delays)
    report(f"code 127 {table[127] * 1e12:.2f} ps, check error {error * 1e12:.3f} ps")
    assert table[0] == 0.0
    for code in (5, 63, 98, 127):
        assert table[code] == pytest.approx(line_delay(code, weights, code0, bend) - code0, abs=1e-15)
    assert error == pytest.approx(0.0, abs=1e-15)

    # A check code off the rule shows as the error.
    delays[extract.DESKEW_CHECKS[0]] += case["check_extra"] * 1e-12
    _, error = extract.deskew_table(delays)
    assert error == pytest.approx(case["check_extra"] * 1e-12)


# selector bias start

SELECTOR = (CASES / "selector_bias.spice").read_text()


def test_selector_presets(report):
    presets = extract.selector_presets(SELECTOR, 0.7)
    report(", ".join(f"{node} {value:.4f} V" for node, value in presets.items()))

    # Each bias starts at its own divider, bias1 with the upper and lower resistors the other way round.
    assert presets["xtx.xselector.bias0"] == pytest.approx(0.7 * 75 / 100, abs=1e-9)
    assert presets["xtx.xselector.bias1"] == pytest.approx(0.7 * 40 / 100, abs=1e-9)
    assert presets["xtx.xselector.ck_buf"] == pytest.approx(0.35, abs=1e-9)
    assert presets["xtx.xselector.ckb_buf"] == pytest.approx(0.35, abs=1e-9)
    assert len(presets) == 4


@pytest.mark.parametrize("edit", [("R6 bias0 vss", "R6 bias0 other"), ("C2 ckb_buf bias1", "C2 ckb_buf vss"),
                                  ("{75k*res_scale}", "{75k}"), (".subckt tx_selector", ".subckt tx_other")])
def test_selector_presets_need_dividers_and_capacitors(edit):
    with pytest.raises(extract.ExtractError):
        extract.selector_presets(SELECTOR.replace(*edit), 0.7)


def test_channel_deck_starts_the_selector_bias(monkeypatch):
    views, _ = extract.lane.choose_views("transistors")
    monkeypatch.setattr(extract.sim, "cell_netlists", lambda: SELECTOR)
    deck, _ = extract.channel_deck(views, 0.7, 0)
    start = next(line for line in deck.splitlines() if line.startswith(".ic "))
    assert "v(xtx.xselector.bias0)=0.52500" in start
    assert "v(xtx.xselector.bias1)=0.28000" in start
    assert "v(xtx.xselector.ck_buf)=0.35000" in start


def test_warmup_words_by_process(monkeypatch):
    assert extract.warmup_words("ss") == 0
    assert extract.warmup_words("ff") == 2
    bits = extract.step_bits(2)
    assert not bits[:24].any() and list(bits[16:16 + len(extract.PATTERN)]) == extract.PATTERN
    assert len(bits) - len(extract.step_bits(0)) == 16
    monkeypatch.setattr(extract.sim, "corner_values", lambda corner: {"process": "sf", "vdd": 0.7})
    with pytest.raises(extract.ExtractError):
        extract.warmup_words("sf")


# extraction at another corner

def test_extract_apart_environment(tmp_path, monkeypatch):
    seen = []

    def child(command, env, cwd, writes=True, code=0):
        seen.append(env)
        if writes:
            pathlib.Path(command[command.index("--out") + 1]).write_text("ui_ps 62.5\n")
        return subprocess.CompletedProcess(command, code)

    for name, value in {"SIGNOFF_HEADER": "ss.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "0.665",
                        "SIGNOFF_PROCESS": "ss", "SIGNOFF_RES_SCALE": "1.15", "SIGNOFF_CORNER": "ss"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(extract.subprocess, "run", child)
    out = extract.extract_apart("ff", tmp_path / "kept", keep_netlist=True)
    assert out.read_text() == "ui_ps 62.5\n"
    assert sorted(name for name in seen[-1] if name.startswith("SIGNOFF_")) == ["SIGNOFF_NETLIST"]
    extract.extract_apart("tt", tmp_path / "dropped", keep_netlist=False)
    assert not [name for name in seen[-1] if name.startswith("SIGNOFF_")]

    # A child that fails, or ends without its file, fails the extraction.
    monkeypatch.setattr(extract.subprocess, "run", lambda command, env, cwd: child(command, env, cwd, True, 1))
    with pytest.raises(extract.ExtractError):
        extract.extract_apart("ff", tmp_path / "failed")
    monkeypatch.setattr(extract.subprocess, "run", lambda command, env, cwd: child(command, env, cwd, False))
    with pytest.raises(extract.ExtractError):
        extract.extract_apart("ff", tmp_path / "silent")


# parameter files

def test_params_round_trip(tmp_path):
    params = {"ui_ps": 62.5, "rise_step": np.array([0.0, 0.1, 0.2])}
    path = extract.write_params(tmp_path / "p.txt", params, "tests/test_model.py")
    back = extract.read_params(path)
    assert path.read_text().splitlines()[0].startswith("# Generated by tests/test_model.py")
    assert back["ui_ps"] == 62.5
    assert list(back["rise_step"]) == [0.0, 0.1, 0.2]


@pytest.mark.parametrize("text", ["ui_ps sixty\n", "rise_step[0] 1\nrise_step[2] 1\n", "ui_ps\n"])
def test_params_garbled(tmp_path, text):
    path = tmp_path / "p.txt"
    path.write_text(text)
    with pytest.raises(extract.ExtractError):
        extract.read_params(path)


def test_params_missing_file(tmp_path):
    with pytest.raises(OSError):
        extract.read_params(tmp_path / "none.txt")


# eye of the model's record

def linear_params(amplitude, low, rise, fall, lead, points=200):
    t = np.arange(points) * 1.0
    rise_step = amplitude * np.clip((t - lead) / rise, 0, 1)
    fall_step = -amplitude * np.clip((t - lead) / fall, 0, 1)
    zero = np.zeros(points)
    return {"ui_ps": 62.5, "high_level": low + amplitude, "low_level": low, "step_dt_ps": 1.0,
            "step_points": points, "rise_step": rise_step, "fall_step": fall_step,
            "couple_low_rise": zero, "couple_low_fall": zero, "couple_high_rise": zero, "couple_high_fall": zero,
            "tx_divider_ps": 40.0, "tx_latency_ps": 700.0, "odd_shift_ps": 0.0, "selector_to_slicer_ps": 100.0,
            "rx_ck_ps": 60.0, "ck_high_ps": 62.5, "ck_high_wake_ps": 62.5, "rx_common_ps": 50.0,
            "lane_divider_ps": 40.0, "selector_settle_ps": 1500.0, "offset_sigma_mv": 15.0,
            "deskew_delay_ps": np.arange(128) * 1.0, "dac_level": np.arange(128) * 0.0035,
            "offset_even": np.zeros(16), "offset_odd": np.zeros(16), "ck_high_skew_ps": np.zeros(16),
            "dac_tau_ps": 5000.0}


def write_record(folder, time, values, boundaries, bits):
    wave = folder / "eye.txt"
    wave.write_text("time v(slicer_in)\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, values)))
    bits_path = folder / "eye_bits.txt"
    bits_path.write_text("".join(f"{t:.6e} {b}\n" for t, b in zip(boundaries, bits)))
    return wave, bits_path


@pytest.mark.parametrize("amplitude", [0.25, 0.5])
def test_model_eye_synthetic(tmp_path, amplitude, report):
    case = STEPS["eye"]
    ui = case["ui"]
    bits = np.array(extract.lanemeasure.prbs(7, 200, seed=3))
    t_bit0 = 2e-9
    time, values = ramp_wave(bits, t_bit0, ui, case["low"], case["low"] + amplitude, case["rise_ramp"],
                             case["fall_ramp"], case["lead"], dt=1e-12, tail=0.5e-9)
    boundaries = t_bit0 + np.arange(bits.size) * ui
    wave, bits_path = write_record(tmp_path, time, values, boundaries, bits)
    eye, count = model.model_eye(wave, bits_path)
    report(f"eye {eye.height_v * 1e3:.1f} mV {eye.width_ui:.3f} UI over {count} bits")
    assert eye.height_v == pytest.approx(amplitude, abs=case["tolerance_v"])
    assert eye.width_ui == pytest.approx(case["width_ui"], abs=case["tolerance_ui"])


@pytest.mark.parametrize("line", ["2.0e-9 2\n", "2.0e-9\n", "later 1\n"])
def test_model_eye_garbled_bits(tmp_path, line):
    case = STEPS["eye"]
    bits = np.array(extract.lanemeasure.prbs(7, 100, seed=3))
    time, values = ramp_wave(bits, 2e-9, case["ui"], 0.0, 0.25, 20e-12, 20e-12, 40e-12, dt=1e-12)
    wave, bits_path = write_record(tmp_path, time, values, 2e-9 + np.arange(bits.size) * case["ui"], bits)
    bits_path.write_text(bits_path.read_text() + line)
    with pytest.raises(model.ModelError):
        model.model_eye(wave, bits_path)


def test_model_eye_missing_record(tmp_path):
    (tmp_path / "eye_bits.txt").write_text("")
    with pytest.raises((model.ModelError, extract.lanemeasure.MeasureError)):
        model.model_eye(tmp_path / "eye.txt", tmp_path / "eye_bits.txt")


# the SV model itself, in Icarus

ICARUS = shutil.which("iverilog") and shutil.which("vvp")
ANALOG_SOURCES = [ROOT / "model" / "coulane_analog.sv", ROOT / "benches" / "model" / "analog_tb.sv"]


@pytest.fixture(scope="module")
def analog_binary(tmp_path_factory):
    if not ICARUS:
        pytest.fail("Icarus Verilog is not on PATH")
    folder = tmp_path_factory.mktemp("analog")
    binary = folder / "analog_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(f) for f in ANALOG_SOURCES],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return binary


def run_analog(binary, folder, params, extra=()):
    path = extract.write_params(folder / "params.txt", params, "tests/test_model.py")
    return subprocess.run(["vvp", "-n", str(binary), f"+params={path}", "+words=90", "+eye_file=eye.txt",
                           "+eye_bits=eye_bits.txt", "+eye_lane=7", "+eye_span_ps=25000"] + list(extra),
                          capture_output=True, text=True, cwd=folder, timeout=600)


@pytest.mark.parametrize("amplitude", [0.25, 0.5])
def test_sv_model_eye(analog_binary, tmp_path, amplitude, report):
    case = STEPS["eye"]
    params = linear_params(amplitude, case["low"], case["rise_ramp"] * 1e12, case["fall_ramp"] * 1e12,
                           case["lead"] * 1e12)
    result = run_analog(analog_binary, tmp_path, params, [f"+even={round((case['low'] + amplitude / 2) / 0.0035)}",
                                                          f"+odd={round((case['low'] + amplitude / 2) / 0.0035)}"])
    assert result.returncode == 0, result.stdout + result.stderr
    errors = int(re.search(r"errors = (\d+)", result.stdout).group(1))
    ones = int(re.search(r"ones = (\d+)", result.stdout).group(1))
    eye, count = model.model_eye(tmp_path / "eye.txt", tmp_path / "eye_bits.txt")
    report(f"SV model: {errors} errors, eye {eye.height_v * 1e3:.1f} mV {eye.width_ui:.3f} UI over {count} bits")
    assert errors == 0 and ones > 1000
    assert eye.height_v == pytest.approx(amplitude, abs=case["tolerance_v"])
    assert eye.width_ui == pytest.approx(case["width_ui"], abs=case["tolerance_ui"])


@pytest.mark.parametrize("skew, lane7_errs", [(0.0, False), (62.5, True), (-62.5, True)])
def test_sv_model_ck_skew_moves_one_lanes_odd_sample(analog_binary, tmp_path, skew, lane7_errs, report):
    case = STEPS["eye"]
    params = linear_params(0.25, case["low"], case["rise_ramp"] * 1e12, case["fall_ramp"] * 1e12,
                           case["lead"] * 1e12)
    params["ck_high_skew_ps"] = np.where(np.arange(16) == 7, skew, 0.0)
    code = round((case["low"] + 0.125) / 0.0035)
    result = run_analog(analog_binary, tmp_path, params, [f"+even={code}", f"+odd={code}"])
    assert result.returncode == 0, result.stdout + result.stderr
    errors = int(re.search(r"errors = (\d+)", result.stdout).group(1))
    lane7 = int(re.search(r"lane7_errors = (\d+)", result.stdout).group(1))
    report(f"SV model: lane 7 odd sample moved {skew:+.1f} ps: {lane7} errors on lane 7, {errors} in all")
    assert errors == lane7
    assert (lane7 > 100) == lane7_errs


def test_sv_model_wrong_reference_errs(analog_binary, tmp_path):
    params = linear_params(0.25, 0.01, 20, 40, 40)
    result = run_analog(analog_binary, tmp_path, params, ["+even=120", "+odd=40"])
    errors = int(re.search(r"errors = (\d+)", result.stdout).group(1))
    assert errors > 1000


@pytest.mark.parametrize("drop", ["ck_high_ps", "dac_level[127]", "ck_high_skew_ps[15]", "dac_tau_ps"])
def test_sv_model_missing_parameter(analog_binary, tmp_path, drop):
    params = linear_params(0.25, 0.01, 20, 40, 40)
    path = extract.write_params(tmp_path / "params.txt", params, "tests/test_model.py")
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith(drop + " ")))
    result = subprocess.run(["vvp", "-n", str(analog_binary), f"+params={path}"], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    assert "missing" in result.stdout + result.stderr
    assert "errors =" not in result.stdout


def dac_trace(result):
    """Lane 7's even reference (V) at each nanosecond after the code step."""
    trace = re.findall(r"^analog_tb: dac_trace (\d+) ([-+0-9.eE]+)$", result.stdout, re.M)
    assert len(trace) == 31, result.stdout + result.stderr
    return np.array([int(k) for k, _ in trace]) * 1e-9, np.array([float(v) for _, v in trace])


@pytest.mark.parametrize("start, end", [(20, 60), (60, 20)])
def test_sv_model_dac_settles_with_its_time_constant(analog_binary, tmp_path, start, end, report):
    case = STEPS["dac"]
    params = linear_params(0.25, 0.01, 20, 40, 40)
    params["dac_tau_ps"] = case["tau_ps"]
    result = run_analog(analog_binary, tmp_path, params, [f"+even={start}", f"+even_step={end}", "+step_words=10"])
    time, level = dac_trace(result)
    first, last = params["dac_level"][start], params["dac_level"][end]
    expected = last + (first - last) * np.exp(-time / (case["tau_ps"] * 1e-12))
    report(f"SV model DAC {start} to {end}: {level[5] * 1e3:.2f} mV at 5 ns against {expected[5] * 1e3:.2f}")
    assert np.max(np.abs(level - expected)) < case["tolerance_v"]

    # twice the time constant lies outside the tolerance
    slower = last + (first - last) * np.exp(-time / (2 * case["tau_ps"] * 1e-12))
    assert np.max(np.abs(level - slower)) > 4 * case["tolerance_v"]


def test_sv_model_settled_dac_follows_its_code(analog_binary, tmp_path):
    params = linear_params(0.25, 0.01, 20, 40, 40)
    result = run_analog(analog_binary, tmp_path, params, ["+even=20", "+even_step=60", "+step_words=10",
                                                          "+dac_settled"])
    _, level = dac_trace(result)
    assert np.allclose(level, params["dac_level"][60], atol=1e-6)


@pytest.mark.parametrize("tau", [0.0, -100.0])
def test_sv_model_refuses_a_dac_without_a_time_constant(analog_binary, tmp_path, tau):
    params = linear_params(0.25, 0.01, 20, 40, 40)
    params["dac_tau_ps"] = tau
    result = run_analog(analog_binary, tmp_path, params)
    assert "errors =" not in result.stdout
    assert "must be positive" in result.stdout + result.stderr


def test_sv_model_garbled_parameter(analog_binary, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("ui_ps sixty\n")
    result = subprocess.run(["vvp", "-n", str(analog_binary), f"+params={path}"], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    assert "errors =" not in result.stdout
    assert "cannot parse" in result.stdout + result.stderr or "missing" in result.stdout + result.stderr


# scoreboard latency

@pytest.fixture(scope="module")
def scoreboard_binary(tmp_path_factory):
    if not ICARUS:
        pytest.fail("Icarus Verilog is not on PATH")
    binary = tmp_path_factory.mktemp("scoreboard") / "scoreboard.vvp"
    sources = [ROOT / "benches" / "model" / "model_scoreboard.sv", CASES / "model_scoreboard_tb.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(f) for f in sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return binary


SCOREBOARD_CASES = [
    ("four", [], {"worst_latency_ps": 4300, "good": 20, "wrong": 0, "pending": 0, "overdue": 0, "extra": 0}),
    ("two", ["+delay_words=2"], {"worst_latency_ps": 2300, "good": 20}),
    ("slow_first", ["+slow_first=5"], {"worst_latency_ps": 5300, "good": 20}),
    ("slow_last", ["+slow_after=15"], {"worst_latency_ps": 5300, "good": 20}),
    ("dropped", ["+drop=5"], {"pending": 1, "overdue": 1, "delivered": 19}),
    ("late", ["+delay_words=9"], {"overdue": 0, "worst_latency_ps": 9300}),
    ("corrupted", ["+corrupt=9"], {"wrong": 1, "good": 19}),
    ("duplicated", ["+duplicate=19"], {"extra": 1, "good": 20}),
]


@pytest.mark.parametrize("name,plusargs,answer", SCOREBOARD_CASES, ids=[c[0] for c in SCOREBOARD_CASES])
def test_scoreboard(scoreboard_binary, name, plusargs, answer, report):
    result = subprocess.run(["vvp", "-n", str(scoreboard_binary)] + plusargs, capture_output=True, text=True,
                            timeout=120)
    figures = {m.group(1): int(m.group(2)) for m in re.finditer(r"^(\w+) = (-?\d+)$", result.stdout, re.M)}
    report(f"{name}: " + ", ".join(f"{k} {v}" for k, v in figures.items()))
    for key, value in answer.items():
        assert figures[key] == value, key


# training result for the lane bench

def fake_training(monkeypatch, timing):
    """Stand in for the extraction and the model runs, so train() returns after the fixed-code codes."""
    eye = type("Eye", (), {"height_v": 0.18, "width_ui": 0.78})()
    monkeypatch.setattr(model.extract, "extract", lambda corner, folder, jobs: ({"ui_ps": 62.5}, {}, dict(timing)))
    monkeypatch.setattr(model, "fixed_code_run", lambda params, path, folder, lane: {
        "deskew_code": 70, "reference_code": 37, "eye": eye, "eye_bits": 600})

    def no_build(folder):
        raise model.ModelError("no logic build in this test")
    monkeypatch.setattr(model, "build", no_build)


def test_train_returns_victim_timing(monkeypatch, tmp_path, report):
    timing = {"victim_edge_s": 41.5e-12, "edge_s": 28.0e-12, "tx_high_v": 0.301, "tx_low_v": 0.002,
              "cpu_s": 400.0, "wall_s": 250.0}
    fake_training(monkeypatch, timing)
    found = model.train("tt", tmp_path, 7)
    report(f"victim edge {found['victim_edge_s'] * 1e12:.1f} ps, edge {found['edge_s'] * 1e12:.1f} ps, "
           f"high {found['tx_high_v'] * 1e3:.0f} mV, codes from {found['codes_from']}")
    assert found["victim_edge_s"] == timing["victim_edge_s"]
    assert found["edge_s"] == timing["edge_s"]
    assert found["tx_high_v"] == timing["tx_high_v"]
    assert found["deskew_code"] == 70 and found["even_code"] == 37
    assert "cpu_s" not in found


def test_train_needs_victim_timing(monkeypatch, tmp_path):
    fake_training(monkeypatch, {"victim_edge_s": 41.5e-12, "tx_high_v": 0.301})
    with pytest.raises(KeyError):
        model.train("tt", tmp_path, 7)


# absolute clock delays

CLOCK = STEPS["clock_path"]
TAPS = {"tx_buffer": "v(ck)", "tx_pad": "v(tx_clock_pad)", "rx_pad": "v(rx_clock_pad)",
        "receiver": "v(xrx_clock.clock_out)", "spine_tap": "v(lane_clock)", "line_in": "v(xrx_data.delayed)",
        "line_out": "v(xrx_data.deskewed)", "tx_4g": "v(clock_4g)", "rx_4g": "v(xrx_clock.clock_4g)"}


@pytest.fixture(params=["fixed delay", "no fixed delay"])
def taps(request, monkeypatch):
    """The clock taps with a fixed delay before the deskew line, or with the line on the spine tap."""
    found = dict(TAPS)
    if request.param == "no fixed delay":
        found["line_in"] = found["spine_tap"]
    monkeypatch.setattr(extract, "CLOCK_TAPS", found)
    return found


def clock_columns(segments, period=CLOCK["period"], stop=3e-9, dt=0.25e-12, flat=None):
    """Square clocks at every tap, each its path's delay after the source; the 2 and 4 GHz taps divide."""
    time = np.arange(0.0, stop, dt)

    def square(delay, divide=1):
        return np.where(((time - 20e-12 - delay) % (period * divide)) < period * divide / 2, 0.7, 0.0)

    ps = {name: value * 1e-12 for name, value in segments.items()}
    separate = extract.CLOCK_TAPS["line_in"] != extract.CLOCK_TAPS["spine_tap"]
    ps["line_in"] = ps.get("line_in", 0.0) if separate else 0.0
    at = {"tx_buffer": ps["tx_buffer"]}
    for first, second in [("tx_buffer", "tx_spine"), ("tx_spine", "tx_pad"), ("tx_pad", "rx_pad"),
                          ("rx_pad", "receiver"), ("receiver", "spine_tap"), ("spine_tap", "line_in"),
                          ("line_in", "line_out"),
                          ("line_out", "ck"), ("tx_buffer", "tx_4g"), ("tx_4g", "tx_2g"), ("receiver", "rx_4g"),
                          ("rx_4g", "rx_2g")]:
        at[second] = at[first] + ps[second]
    divide = {"tx_4g": 2, "rx_4g": 2, "tx_2g": 4, "rx_2g": 4}
    nodes = dict(extract.CLOCK_TAPS) | {"ck": "v(xrx_data.ck)", "tx_2g": "v(clock_2g)", "rx_2g": "v(rx_clock_2g)"}
    columns = {node: square(at[tap], divide.get(tap, 1)) for tap, node in nodes.items()}
    if flat:
        columns[nodes[flat]] = np.zeros(time.size)
    master = extract.edges(time, square(0.0), 0.35)
    truth = {"rx_ck": at["ck"], "tx_divider": at["tx_2g"], "rx_common": at["rx_2g"]}
    return time, columns, master, truth


def test_clock_delays_sum_the_segments(taps, report):
    time, columns, master, truth = clock_columns(CLOCK["segments"])
    found = extract.clock_delays(time, columns, master, 0.5e-9, CLOCK["channel"] * 1e-12, CLOCK["line"] * 1e-12)
    report(", ".join(f"{name} {value * 1e12:.2f} ps (true {truth[name] * 1e12:.2f})" for name, value in found.items()))
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, abs=0.5e-12)


def test_clock_delays_place_the_line_by_the_deck(taps):
    time, columns, master, truth = clock_columns(CLOCK["segments"])
    line = CLOCK["line"] * 1e-12 - 125e-12
    early = extract.clock_delays(time, columns, master, 0.5e-9, CLOCK["channel"] * 1e-12, line)
    assert early["rx_ck"] == pytest.approx(truth["rx_ck"] - 125e-12, abs=0.5e-12)
    assert early["rx_common"] == pytest.approx(truth["rx_common"], abs=0.5e-12)


@pytest.mark.parametrize("flat", ["receiver", "line_out", "tx_4g"])
def test_clock_delays_need_every_tap(taps, flat):
    time, columns, master, _ = clock_columns(CLOCK["segments"], flat=flat)
    with pytest.raises(extract.ExtractError):
        extract.clock_delays(time, columns, master, 0.5e-9, CLOCK["channel"] * 1e-12, CLOCK["line"] * 1e-12)


@pytest.mark.parametrize("segment, delay", [("receiver", 122.0), ("tx_2g", 3.0)])
def test_clock_segment_near_the_period_end_fails(taps, segment, delay):
    segments = dict(CLOCK["segments"], **{segment: delay})
    time, columns, master, _ = clock_columns(segments)
    with pytest.raises(extract.ExtractError):
        extract.clock_delays(time, columns, master, 0.5e-9, CLOCK["channel"] * 1e-12, CLOCK["line"] * 1e-12)


@pytest.mark.parametrize("phase, total, answer", [(67.7, 318.0, 317.7), (107.0, -17.9, -18.0), (20.0, 21.5, 20.0)])
def test_unwrapped_takes_the_sum_copy(phase, total, answer):
    found = extract.unwrapped(phase * 1e-12, total * 1e-12, "rx_ck_ps")
    assert found == pytest.approx(answer * 1e-12, abs=1e-15)


@pytest.mark.parametrize("total", [330.0, 305.0])
def test_unwrapped_rejects_a_sum_off_the_phase(total):
    with pytest.raises(extract.ExtractError):
        extract.unwrapped(67.7e-12, total * 1e-12, "rx_ck_ps")


def test_line_code0_delay_missing_record(tmp_path):
    with pytest.raises(extract.ExtractError):
        extract.line_code0_delay(tmp_path, 0.7)


@pytest.mark.parametrize("flags", [(1, 0), (0, 1)])
def test_sv_model_ramp_needs_absolute_clocks(analog_binary, tmp_path, flags):
    params = linear_params(0.25, 0.01, 20, 40, 40)
    mid = round(0.135 / 0.0035)
    paths = []
    for index, flag in enumerate(flags):
        marked = dict(params, clock_delays_absolute=1) if flag else params
        paths.append(extract.write_params(tmp_path / f"end{index}.txt", marked, "tests/test_model.py"))
    ramp = [f"+params_end={paths[1]}", "+ramp_start_ps=0", "+ramp_span_ps=10000", f"+even={mid}", f"+odd={mid}"]
    result = run_analog(analog_binary, tmp_path, dict(params, clock_delays_absolute=flags[0]), ramp)
    assert "ramp refused" in result.stdout
    both = dict(params, clock_delays_absolute=1)
    extract.write_params(tmp_path / "end1.txt", both, "tests/test_model.py")
    result = run_analog(analog_binary, tmp_path, both, ramp)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ramp refused" not in result.stdout
    assert int(re.search(r"errors = (\d+)", result.stdout).group(1)) == 0


# mismatch draw of the logic cases

def test_mismatch_draw_keeps_the_offsets_and_scales_the_skews(report):
    params = linear_params(0.25, 0.01, 20, 40, 40)
    draw = model.mismatch_params(params, 15.0, 0.5, seed=7)
    double = model.mismatch_params(params, 15.0, 1.0, seed=7)
    generator = np.random.default_rng(7)
    assert draw["offset_even"] == pytest.approx(generator.normal(0.0, 15.0, 16))
    assert draw["offset_odd"] == pytest.approx(generator.normal(0.0, 15.0, 16))
    assert draw["ck_high_skew_ps"] == pytest.approx(generator.normal(0.0, 0.5, 16))
    assert double["ck_high_skew_ps"] == pytest.approx(2 * draw["ck_high_skew_ps"])
    assert double["offset_odd"] == pytest.approx(draw["offset_odd"])
    assert not np.any(params["ck_high_skew_ps"])
    report(f"skews {np.round(draw['ck_high_skew_ps'], 2)} ps")


# search cases

SEARCH = tomllib.loads((CASES / "model_search.toml").read_text())


def active_log(even, odd):
    """An ACTIVE run's log with the given references of each lane."""
    lines = ["model_tb: link_failed = 0"]
    lines += [f"model_tb: lane {lane} deskew 60 even {even[lane]} odd {odd[lane]} range 40 to 80" for lane in range(16)]
    return {"link_failed": 0.0, "log": "\n".join(lines) + "\n"}


def fail_log(status):
    return {"link_failed": 1.0, "log": f"model_tb: link_failed = 1\nmodel_tb: RX status register {status}\n"}


def nominal_outcome(shift_lane=None, shift=0, side="even"):
    case = SEARCH["active"]
    even, odd = [case["even"]] * 16, [case["odd"]] * 16
    if shift_lane is not None:
        (even if side == "even" else odd)[shift_lane] += shift
    return model.search_outcome(active_log(even, odd))


def test_search_outcome_of_a_fail():
    case = SEARCH["fail"]
    outcome = model.search_outcome(fail_log(case["status"]))
    assert outcome == {"active": False, "lane": case["lane"], "slicer": case["slicer"], "cause": case["cause"]}


def test_search_outcome_of_an_active_run_keeps_even_then_odd():
    case = SEARCH["active"]
    outcome = nominal_outcome(case["higher_lane"], 2, "odd")
    assert outcome["active"]
    assert outcome["codes"][0] == case["even"] and outcome["codes"][16] == case["odd"]
    assert outcome["codes"][16 + case["higher_lane"]] == case["odd"] + 2


@pytest.mark.parametrize("figures", [{"log": "model_tb: link_failed = 1\n"}, {"link_failed": 1.0, "log": ""},
                                     {"link_failed": 0.0, "log": "model_tb: lane 0 deskew 60 even 40\n"},
                                     {"log": "nothing"}])
def test_search_outcome_garbled_fails(figures):
    with pytest.raises(model.ModelError):
        model.search_outcome(figures)


def test_search_figures_count_wrong_results_both_ways():
    case = SEARCH["active"]
    good = nominal_outcome()
    failed = model.search_outcome(fail_log(SEARCH["fail"]["status"]))
    pairs = [("offset_case", nominal_outcome(case["lower_lane"], -1), good),
             ("draw00", failed, good), ("draw01", good, failed), ("draw02", failed, failed),
             ("draw03", nominal_outcome(case["higher_lane"], 2, "odd"), good)]
    figures = model.search_figures(pairs)
    assert figures["offset_case_failed"] == 0
    assert figures["offset_case_code_error"] == 1
    assert figures["search_draws"] == 4
    assert figures["search_draws_failed"] == 2
    assert figures["search_draws_failed_settled"] == 2
    assert figures["search_draws_wrong"] == 1
    assert figures["search_draws_only_settled_failed"] == 1
    assert figures["references_compared"] == 64
    assert figures["reference_code_error"] == 2
    assert figures["reference_bias_codes"] == pytest.approx((2 - 1) / 64, abs=1e-3)


@pytest.mark.parametrize("shift", [3, -3])
def test_search_figures_bias_keeps_its_sign(shift):
    good = nominal_outcome()
    shifted = model.search_outcome(active_log([SEARCH["active"]["even"] + shift] * 16,
                                              [SEARCH["active"]["odd"] + shift] * 16))
    figures = model.search_figures([("offset_case", shifted, good)])
    assert figures["reference_bias_codes"] == pytest.approx(shift)
    assert figures["offset_case_code_error"] == abs(shift)


def test_search_figures_leave_out_what_no_pair_measured():
    failed = model.search_outcome(fail_log(SEARCH["fail"]["status"]))
    figures = model.search_figures([("offset_case", failed, nominal_outcome())])
    assert figures["offset_case_failed"] == 1
    assert "offset_case_code_error" not in figures and "reference_bias_codes" not in figures


def test_search_figures_need_the_offset_case_first():
    with pytest.raises(model.ModelError):
        model.search_figures([("draw00", nominal_outcome(), nominal_outcome())])


def test_offset_draws_are_fixed_and_at_their_mean_and_spread():
    first, again = model.offset_draws(-6.5, 15.7), model.offset_draws(-6.5, 15.7)
    assert len(first) == model.DRAWS and all(d.shape == (32,) for d in first)
    assert all(np.array_equal(a, b) for a, b in zip(first, again))
    values = np.concatenate(model.offset_draws(-6.5, 15.7, count=200))
    assert np.mean(values) == pytest.approx(-6.5, abs=0.5)
    assert np.std(values) == pytest.approx(15.7, rel=0.05)


def test_offset_plusargs_name_every_slicer():
    offsets = np.arange(32) - 16.0
    plusargs = model.offset_plusargs(offsets)
    assert plusargs[0] == "+offset_even0=-16.0000" and plusargs[16] == "+offset_odd0=0.0000"
    assert len(plusargs) == 32


@pytest.mark.parametrize("offsets", [np.zeros(31), np.full(32, np.nan)])
def test_offset_plusargs_refuse_a_short_or_garbled_draw(offsets):
    with pytest.raises(model.ModelError):
        model.offset_plusargs(offsets)
