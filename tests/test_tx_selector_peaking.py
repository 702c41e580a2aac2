"""Peaking inductor of the selector against its operating point"""
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import sim  # noqa: E402

DECK = ROOT / "benches" / "tx_selector" / "tx_selector_peaking.spice"
TOLERANCE = 0.10


def peaking_figures(folder, overrides=None):
    log = sim.run(DECK.read_text(), folder, "tx_selector_peaking", "tt", overrides, timeout=300)
    values = {name: float(value) for name, value in
              re.findall(r"^(peaking_\w+|selector_\w+) = ([-+0-9.eE]+)", log, re.M)}
    print(", ".join(f"{name} {value:.4g}" for name, value in values.items()))
    return values


def test_drawn_inductor_matches_the_tt_operating_point(tmp_path):
    values = peaking_figures(tmp_path)
    required = values["peaking_ro_ohm"] ** 2 * values["peaking_c_ff"] * 1e-15 / 2 * 1e12
    assert values["peaking_l_ph"] == pytest.approx(required, rel=1e-3)
    assert values["peaking_l_ratio"] == pytest.approx(values["peaking_l_drawn_ph"] / values["peaking_l_ph"],
                                                      rel=1e-3)
    assert abs(values["peaking_l_ratio"] - 1) <= TOLERANCE
    assert values["selector_bandwidth_ghz"] > 8


def test_ratio_follows_the_drawn_inductor(tmp_path):
    values = peaking_figures(tmp_path, {"ind_scale": 0.5})
    assert abs(values["peaking_l_ratio"] - 1) > TOLERANCE
