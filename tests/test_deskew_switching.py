"""Known-answer tests for the deskew line's plate switching count."""
import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "deskew_line"))
import switching  # noqa: E402

CASES = tomllib.loads((ROOT / "tests" / "cases" / "deskew_switching.toml").read_text())
NETLIST = ROOT / "build" / "netlist" / "deskew_line.spice"
UPPER_CARRIES = [31, 63, 95]
MOST_PLATES = 28


def ids(cases):
    return [case["name"] for case in cases]


@pytest.mark.parametrize("case", CASES["case"], ids=ids(CASES["case"]))
def test_known_netlist(case):
    counts = switching.switched_per_step(case["netlist"])
    for code, count in case["expect"].items():
        assert counts[int(code)] == count, f"step from {code}"
    assert max(counts) == case["max"]


@pytest.mark.parametrize("case", CASES["bad"], ids=ids(CASES["bad"]))
def test_bad_netlist(case):
    with pytest.raises(switching.SwitchingError):
        switching.switched_per_step(case["netlist"])


def test_built_line_spreads_every_carry():
    """The built line switches at most 28 plates on any step, and exactly 28 on each upper carry."""
    print(f"reading {NETLIST}")
    counts = switching.switched_per_step(NETLIST.read_text())
    assert max(counts) <= MOST_PLATES
    assert [counts[code] for code in UPPER_CARRIES] == [MOST_PLATES] * 3
    devices = switching.transistors(NETLIST.read_text())
    assert not any(switching.plate_states(devices, 0).values())
    assert all(switching.plate_states(devices, 127).values())
    print(f"largest step switches {max(counts)} plates")
