"""Known-answer tests for the parameter file comparison."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "model"))
import compare_params  # noqa: E402
import extract  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "compare_params.py"


def read(name):
    return extract.read_params(CASES / name)


def test_moves_relative_to_value_and_range():
    found = {name: relative for name, _, _, relative in compare_params.moves(read("params_reference.txt"),
                                                                            read("params_moved.txt"))}
    assert found["ck_high_ps"] == pytest.approx(0.03)
    assert found["rx_ck_ps"] == pytest.approx(0.01)
    assert found["deskew_delay_ps"] == pytest.approx(0.04)
    assert found["ui_ps"] == 0.0


def test_worst_first_in_both_orders():
    forward = compare_params.moves(read("params_reference.txt"), read("params_moved.txt"))
    backward = compare_params.moves(read("params_moved.txt"), read("params_reference.txt"))
    assert forward[0][0] == "deskew_delay_ps"
    assert backward[0][0] == "deskew_delay_ps"
    assert dict((n, r) for n, _, _, r in backward)["ck_high_ps"] == pytest.approx(1.8 / 61.8)


def test_missing_parameter_fails():
    other = read("params_moved.txt")
    del other["rx_ck_ps"]
    with pytest.raises(compare_params.CompareError):
        compare_params.moves(read("params_reference.txt"), other)


def test_table_length_fails():
    other = read("params_moved.txt")
    other["deskew_delay_ps"] = other["deskew_delay_ps"][:2]
    with pytest.raises(compare_params.CompareError):
        compare_params.moves(read("params_reference.txt"), other)


def run(*files):
    return subprocess.run([sys.executable, str(SCRIPT)] + [str(CASES / name) for name in files],
                          capture_output=True, text=True)


def test_script_exit_codes():
    assert run("params_reference.txt", "params_reference.txt").returncode == 0
    moved = run("params_reference.txt", "params_moved.txt")
    assert moved.returncode == 1
    assert "2 of 4 parameters move" in moved.stdout
    assert run("params_reference.txt", "params_garbled.txt").returncode == 1
    assert run("params_reference.txt", "no_such_file.txt").returncode == 1
