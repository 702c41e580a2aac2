"""Lane bench sources"""
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import lane  # noqa: E402

BITS = [1, 0, 0, 1, 1, 0, 1, 0, 1]
UI = 100e-12
EDGE = 15e-12
HIGH = 0.7


def simulate(tmp_path, lines, stop):
    deck = ["source test", *lines, f".tran 1p {stop} 0 1p", ".control", "run",
            "wrdata out.txt v(old) v(new)", ".endc", ".end"]
    (tmp_path / "test.spice").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "test.spice"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    table = numpy.loadtxt(tmp_path / "out.txt")
    return table[:, 0], table[:, 1], table[:, 3]


def test_b_source_follows_the_pwl_and_holds_its_last_value(tmp_path):
    # Write one bit sequence both ways and run well past its last corner
    print("sources: B-source against the PWL voltage source")
    starts = UI * numpy.arange(len(BITS))
    waveform = lane.bit_pwl(BITS, starts, EDGE, HIGH)
    lines = [f"Vold old 0 {waveform}", lane.bench_source("new", "new", waveform), "Rold old 0 1k", "Rnew new 0 1k"]
    time, old, new = simulate(tmp_path, lines, 2e-9)
    assert numpy.max(numpy.abs(new - old)) < 0.005

    # Check each bit at its centre, then the level long after the last bit
    centres = starts + UI / 2
    levels = numpy.interp(centres, time, new)
    assert levels == pytest.approx(HIGH * numpy.array(BITS), abs=0.001)
    assert new[-1] == pytest.approx(HIGH * BITS[-1], abs=0.001)
    assert new[time > 1.5e-9].max() - new[time > 1.5e-9].min() < 0.001


def test_b_source_scales_by_its_factor(tmp_path):
    print("sources: scaled B-source for the reset")
    waveform = lane.pwl([(0, 1), (200e-12, 1), (220e-12, 0)])
    lines = [".param vdd=0.7", "Vold old 0 pwl(0 0.7 200p 0.7 220p 0)", lane.bench_source("new", "new", waveform, "{vdd}*"),
             "Rold old 0 1k", "Rnew new 0 1k"]
    time, old, new = simulate(tmp_path, lines, 1e-9)
    assert numpy.interp(100e-12, time, new) == pytest.approx(0.7, abs=0.001)
    assert new[-1] == pytest.approx(0.0, abs=0.001)
    assert numpy.max(numpy.abs(new - old)) < 0.005


def test_quiet_source_stays_a_voltage_source():
    print("sources: a DC aggressor stays a voltage source")
    assert lane.bench_source("aggressor1", "aggressor1_source", "dc 0") == "Vaggressor1 aggressor1_source 0 dc 0"


@pytest.mark.parametrize("waveform", ["pwl()", "pwl(0 0 1e-9)"])
def test_garbled_pwl_fails(waveform):
    print(f"sources: refuses {waveform}")
    with pytest.raises(lane.BenchError):
        lane.bench_source("data0", "data0_source", waveform)
