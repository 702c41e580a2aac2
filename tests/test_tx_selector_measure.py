"""Known-answer tests for the selector testbench's measurement"""
import pathlib
import subprocess
import sys
import tomllib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "tx_selector" / "measure.py"
sys.path.insert(0, str(SCRIPT.parent))
import measure  # noqa: E402
from prbs7 import BITS, CLOCK_START, UI, prbs7  # noqa: E402

CASES = tomllib.loads((ROOT / "tests" / "cases" / "tx_selector_measure.toml").read_text())
WAVE, ANSWER, CLOCK = CASES["wave"], CASES["answer"], CASES["clock"]


def data_wave(time, bits, rising_late=True):
    """out and outb for the bits, with linear edges and the rising and falling edges shifted apart."""
    low, high, shift = WAVE["low"], WAVE["high"], WAVE["shift"]
    points, levels = [0.0], [high if bits[0] else low]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        rising = bits[k] == 1
        centre = CLOCK_START + k * UI + (shift if rising == rising_late else -shift)
        half = (WAVE["rise"] if rising else WAVE["fall"]) / 2
        points += [centre - half, centre + half]
        levels += [low if rising else high, high if rising else low]
    points.append(time[-1] + 1)
    levels.append(levels[-1])
    out = numpy.interp(time, points, levels)
    outb = numpy.interp(time, points, [low + high - level for level in levels])
    return out, outb


def add_bumps(time, outb, bits):
    """Triangular bumps on outb inside runs of ones after 4 ns, the taller in the first run of four."""
    bumps = list(WAVE["bumps"])
    k = 0
    while bumps and k < len(bits):
        length = 1
        while k + length < len(bits) and bits[k + length] == bits[k]:
            length += 1
        start = CLOCK_START + k * UI
        wanted = 4 if len(bumps) == 2 else 3
        if bits[k] == 1 and length == wanted and start > 4e-9:
            middle = start + length * UI / 2
            outb += bumps.pop(0) * numpy.clip(1 - numpy.abs(time - middle) / (0.4 * UI), 0, None)
        k += length
    assert not bumps, "the pattern lacks the runs the bumps need"
    return outb


def clock_wave(time, swap=False):
    """Antiphase clock-pair gates, branch currents and settling biases."""
    phase = numpy.sin(2 * numpy.pi * (time - CLOCK_START) / (2 * UI))
    peak = CLOCK["peak_a"]
    half = peak * (0.5 + 0.5 * phase)
    lower = peak * numpy.clip(CLOCK["share"] - (1 - CLOCK["share"]) * phase, 0, None)
    after = numpy.clip(time - CLOCK_START, 0, None)
    bias0 = 0.5 + 0.1 * numpy.exp(-after / 0.5e-9) + 0.2 * phase
    bias1 = 0.5 + 0.1 * numpy.exp(-after / 0.25e-9) - 0.2 * phase
    branches = (-half, lower) if not swap else (-lower, half)
    biases = (bias0, bias1) if not swap else (bias1 + 0.4 * phase, bias0 - 0.4 * phase)
    return biases, branches


def write_record(path, time, columns):
    data = numpy.column_stack([time] + [columns[name] for name in measure.COLUMNS])
    numpy.savetxt(path, data, header=" ".join(["time"] + measure.COLUMNS), comments="")


def record(path, bits=None, swap=False):
    time = numpy.arange(0, CLOCK_START + BITS * UI, WAVE["step"])
    bits = prbs7(BITS) if bits is None else bits
    out, outb = data_wave(time, bits)
    outb = add_bumps(time, outb, bits)
    (bias0, bias1), (branch0, branch1) = clock_wave(time, swap)
    columns = {"out": out, "outb": outb, "ck": 0 * time, "ckb": 0 * time, "bias0": bias0, "bias1": bias1,
               "branch0": branch0, "branch1": branch1, "supply": numpy.full_like(time, WAVE["supply_a"]),
               "vdd": numpy.full_like(time, WAVE["vdd"])}
    write_record(path, time, columns)
    return path


def figures(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()
            if " = " in line}


def test_figures_of_a_known_record(tmp_path):
    values = figures(record(tmp_path / "known.txt"))
    assert values["selector_bit_errors"] == 0
    assert values["selector_bits_measured"] == ANSWER["bits_measured"]
    assert values["selector_eye_width_ui"] == pytest.approx(ANSWER["eye_width_ui"], abs=0.003)
    assert values["selector_swing_mv"] == pytest.approx(ANSWER["swing_mv"], abs=0.5)
    assert values["selector_high_v"] == pytest.approx(ANSWER["high_v"], abs=1e-3)
    assert values["selector_low_v"] == pytest.approx(ANSWER["low_v"], abs=1e-3)
    assert values["selector_ripple_mv"] == pytest.approx(ANSWER["ripple_mv"], abs=0.5)
    assert values["selector_rise_ps"] == pytest.approx(ANSWER["rise_ps"], abs=0.2)
    assert values["selector_fall_ps"] == pytest.approx(ANSWER["fall_ps"], abs=0.2)
    assert values["selector_power_mw"] == pytest.approx(ANSWER["power_mw"], rel=1e-3)
    assert values["clock_pair_crossing_share"] == pytest.approx(CLOCK["share"], abs=0.01)
    assert values["bias_settle_ns"] == pytest.approx(CLOCK["settle_ns"], abs=1e-6)


def test_clock_figures_with_the_branches_swapped(tmp_path):
    values = figures(record(tmp_path / "swapped.txt", swap=True))
    assert values["clock_pair_crossing_share"] == pytest.approx(CLOCK["share"], abs=0.01)
    assert values["bias_settle_ns"] == pytest.approx(CLOCK["settle_ns"], abs=1e-6)


def test_wrong_bits_are_counted(tmp_path):
    bits = prbs7(BITS)
    wrong = list(bits)
    slot = 100
    while wrong[slot - 1] == wrong[slot] or wrong[slot + 1] == wrong[slot]:
        slot += 1
    wrong[slot] = 1 - wrong[slot]
    values = figures(record(tmp_path / "wrong.txt", bits=wrong))
    assert values["selector_bit_errors"] == 1


def test_swapped_outputs_fail_the_bits(tmp_path):
    path = record(tmp_path / "known.txt")
    text = path.read_text().splitlines()
    data = numpy.loadtxt(path, skiprows=1)
    data[:, [1, 2]] = data[:, [2, 1]]
    numpy.savetxt(path, data, header=text[0], comments="")
    values = figures(path)
    assert values["selector_bit_errors"] > 0.9 * values["selector_bits_measured"]


def test_edge_times_keep_rise_and_fall_apart():
    time = numpy.arange(0, CLOCK_START + BITS * UI, WAVE["step"])
    out, _ = data_wave(time, prbs7(BITS))
    rise, fall = measure.edge_times(time, out, WAVE["low"], WAVE["high"])
    print(f"rise {rise * 1e12:.2f} ps, fall {fall * 1e12:.2f} ps")
    assert rise == pytest.approx(ANSWER["rise_ps"] * 1e-12, abs=0.2e-12)
    assert fall == pytest.approx(ANSWER["fall_ps"] * 1e-12, abs=0.2e-12)
    fall_first, rise_first = measure.edge_times(time, WAVE["low"] + WAVE["high"] - out, WAVE["low"], WAVE["high"])
    assert (fall_first, rise_first) == pytest.approx((fall, rise), abs=0.2e-12)


def test_edge_times_fail_on_flat_or_inverted_levels():
    time = numpy.arange(0, 2e-9, WAVE["step"])
    with pytest.raises(SystemExit):
        measure.edge_times(time, numpy.full_like(time, 0.4), WAVE["low"], WAVE["high"])
    with pytest.raises(SystemExit):
        measure.edge_times(time, numpy.full_like(time, 0.4), WAVE["high"], WAVE["low"])


@pytest.mark.parametrize("damage", ["missing", "columns", "short", "text"])
def test_bad_records_fail(tmp_path, damage):
    path = record(tmp_path / "known.txt")
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "columns":
        path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    elif damage == "short":
        path.write_text("\n".join(lines[:500]) + "\n")
    else:
        lines[1000] = "garbled line"
        path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    print(f"{damage}: {result.stdout + result.stderr}")
    assert result.returncode != 0
    assert "measure error" in result.stderr
