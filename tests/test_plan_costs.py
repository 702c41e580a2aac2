"""Known-answer tests for the slicer and driver plan costs"""
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plan_costs  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECISIONS = [
    {"section": "s", "start": 5e-12, "high": 50e-12, "period": 100e-12, "overdrive_mv": 1.0, "measured": True},
    {"section": "s", "start": 105e-12, "high": 50e-12, "period": 100e-12, "overdrive_mv": -1.0, "measured": True},
]


def rows():
    return plan_costs.read_decisions(CASES / "plan_decisions.csv")


def mirrored(table):
    """The same decisions with every sign turned round."""
    result = []
    for row in table:
        row = dict(row)
        row["overdrive_mv"] = -row["overdrive_mv"]
        row["taken"] = 1 - row["taken"]
        result.append(row)
    return result


# crossings

def test_crossings_interpolate_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert np.allclose(plan_costs.crossings(time, values, 0.25, 1), [0.25, 2.5])
    assert np.allclose(plan_costs.crossings(time, values, 0.25, -1), [1.75])


def test_first_crossing_outside_span_is_nan():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 1.0])
    assert math.isnan(plan_costs.first_crossing(time, values, 0.5, 0.6, 2.0))
    assert plan_costs.first_crossing(time, values, 0.5, 0.0, 2.0) == pytest.approx(0.5)


# decisions from a waveform

def test_decisions_from_wave():
    table = plan_costs.measure_decisions(CASES / "plan_wave.txt", DECISIONS, 0.7)
    first, second = table
    assert first["clock_to_q_ps"] == pytest.approx(30.0, abs=0.01)
    assert second["clock_to_q_ps"] == pytest.approx(45.0, abs=0.01)
    assert first["high_ps"] == pytest.approx(50.0, abs=0.01)
    assert (first["taken"], first["right"]) == (1, 1)
    assert (second["taken"], second["right"]) == (0, 1)
    assert first["q_at_reset_v"] == pytest.approx(0.7)
    assert second["q_at_reset_v"] == pytest.approx(0.175, abs=1e-3)


def test_decision_of_the_wrong_sign_is_not_right():
    swapped = [dict(decision, overdrive_mv=-decision["overdrive_mv"]) for decision in DECISIONS]
    table = plan_costs.measure_decisions(CASES / "plan_wave.txt", swapped, 0.7)
    assert [row["right"] for row in table] == [0, 0]


def test_extra_clock_pulse_fails():
    with pytest.raises(plan_costs.PlanError, match="3 clock rises for 2 decisions"):
        plan_costs.measure_decisions(CASES / "plan_wave_extra_pulse.txt", DECISIONS, 0.7)


def test_missing_latch_column_fails():
    with pytest.raises(plan_costs.PlanError, match="lacks v\\(late\\)"):
        plan_costs.measure_decisions(CASES / "plan_wave_no_late.txt", DECISIONS, 0.7)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(plan_costs.PlanError):
        plan_costs.measure_decisions(tmp_path / "none.txt", DECISIONS, 0.7)


def test_decisions_round_trip(tmp_path):
    table = plan_costs.measure_decisions(CASES / "plan_wave.txt", DECISIONS, 0.7)
    plan_costs.write_decisions(tmp_path / "decisions.csv", table)
    again = plan_costs.read_decisions(tmp_path / "decisions.csv")
    assert [row["clock_to_q_ps"] for row in again] == pytest.approx([30.0, 45.0], abs=0.01)


# decision tables

def test_garbled_table_fails():
    with pytest.raises(plan_costs.PlanError, match="unreadable row"):
        plan_costs.read_decisions(CASES / "plan_decisions_garbled.csv")


def test_table_missing_column_fails():
    with pytest.raises(plan_costs.PlanError, match="columns"):
        plan_costs.read_decisions(CASES / "plan_decisions_columns.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(plan_costs.PlanError, match="cannot read"):
        plan_costs.read_decisions(tmp_path / "decisions.csv")


# regeneration

def test_regeneration_law():
    assert plan_costs.regeneration_delay(1.0, 40.0, 5.0, 0.0) == pytest.approx(40.0)
    assert plan_costs.regeneration_delay(math.exp(-1), 40.0, 5.0, 0.0) == pytest.approx(45.0)
    assert plan_costs.regeneration_delay(1.2, 40.0, 5.0, 0.2) == pytest.approx(40.0)
    assert plan_costs.overdrive_for_time_mv(45.0, 40.0, 5.0) == pytest.approx(math.exp(-1))


def test_fit_recovers_tau_t0_and_offset():
    fit = plan_costs.fit_regeneration(rows(), "long")
    assert fit["tau_ps"] == pytest.approx(4.0, abs=1e-3)
    assert fit["t0_ps"] == pytest.approx(50.0, abs=1e-3)
    assert fit["offset_mv"] == pytest.approx(-0.1, abs=1e-4)
    assert fit["points"] == 10


def test_fit_offset_follows_the_sign():
    fit = plan_costs.fit_regeneration(mirrored(rows()), "long")
    assert fit["offset_mv"] == pytest.approx(0.1, abs=1e-4)
    assert fit["tau_ps"] == pytest.approx(4.0, abs=1e-3)


def test_fit_needs_both_signs():
    one_sign = [row for row in rows() if row["overdrive_mv"] > 0]
    with pytest.raises(plan_costs.PlanError, match="both signs"):
        plan_costs.fit_regeneration(one_sign, "long")


def test_smallest_resolved():
    assert plan_costs.smallest_resolved_mv(rows(), "probe_40") == 1.0
    assert plan_costs.smallest_resolved_mv(rows(), "lane") == 0.5


def test_extension_takes_the_shorter_direction():
    extension, directions = plan_costs.extension_ps(rows(), ["lane", "probe_40"])
    assert directions[1] == pytest.approx(50 + 4 * math.log(1 / 0.6) - 40, abs=1e-4)
    assert directions[-1] == pytest.approx(50 + 4 * math.log(1 / 0.9) - 40, abs=1e-4)
    assert extension == pytest.approx(directions[-1])


def test_extension_takes_the_shorter_direction_mirrored():
    extension, directions = plan_costs.extension_ps(mirrored(rows()), ["lane", "probe_40"])
    assert extension == pytest.approx(directions[1])
    assert directions[1] < directions[-1]


def test_window_takes_the_slower_direction():
    # lane: rising 52.04 ps at +0.5 mV, falling 53.67 ps at -0.5 mV
    assert plan_costs.window_ps(rows(), ["lane"]) == pytest.approx(50 + 4 * math.log(1 / 0.6), abs=1e-4)
    assert plan_costs.window_ps(mirrored(rows()), ["lane"]) == pytest.approx(50 + 4 * math.log(1 / 0.6), abs=1e-4)
    # probe: falling only shows 50.42 ps at -1 mV, because -0.5 mV was lost
    assert plan_costs.window_ps(rows(), ["lane", "probe_40"]) == pytest.approx(50 + 4 * math.log(1 / 0.9), abs=1e-4)


def test_window_needs_both_directions():
    one_sign = [row for row in rows() if row["overdrive_mv"] > 0]
    with pytest.raises(plan_costs.PlanError, match="no decision taken right"):
        plan_costs.window_ps(one_sign, ["lane"])


def test_missing_section_fails():
    with pytest.raises(plan_costs.PlanError, match="no measured decisions"):
        plan_costs.extension_ps(rows(), ["lane", "probe_35"])


# metastable decisions

def test_metastable_chance_known_answer():
    # distance 5 - 3 = 2 mV, noise 2 mV: P = Q(0.5) - Q(1.5)
    expected = math.log10(0.3085375387 - 0.0668072013)
    assert plan_costs.log10_metastable(10.0, 3.0, 1.0, 2.0) == pytest.approx(expected, abs=1e-6)
    assert plan_costs.log10_metastable(10.0, -3.0, 1.0, 2.0) == pytest.approx(expected, abs=1e-6)


def test_metastable_chance_far_tail():
    # Q(x) is near phi(x) / x far out, and the nearer edge of the band (39.75 sigma) dominates
    value = plan_costs.log10_metastable(160.0, 0.0, 0.5, 2.0)
    expected = -39.75 ** 2 / 2 / math.log(10) - math.log10(39.75 * math.sqrt(2 * math.pi))
    assert value == pytest.approx(expected, abs=0.01)
    assert plan_costs.log10_metastable(80.0, 0.0, 0.5, 2.0) > value + 100


def test_metastable_chance_rejects_bad_noise():
    with pytest.raises(plan_costs.PlanError, match="noise"):
        plan_costs.log10_metastable(100.0, 0.0, 1.0, 0.0)


# driver

def test_parameter_file_reads():
    scalars, arrays = plan_costs.read_params(CASES / "plan_params_edge.txt")
    assert scalars["ui_ps"] == 62.5
    assert len(arrays["rise_step"]) == 360
    assert arrays["fall_step"][-1] == pytest.approx(-arrays["rise_step"][-1])


def test_short_table_fails():
    with pytest.raises(plan_costs.PlanError, match="fall_step"):
        plan_costs.read_params(CASES / "plan_params_short_table.txt")


def test_garbled_parameter_fails():
    with pytest.raises(plan_costs.PlanError, match="not a number"):
        plan_costs.read_params(CASES / "plan_params_garbled.txt")


@pytest.fixture(scope="module")
def channel():
    return plan_costs.channel_section()


def test_transfer_at_dc(channel):
    fit_channel = channel[0]
    for source, load in ((20.5, 50.0), (45.0, 57.5)):
        value = plan_costs.lane_transfer([0.0], source, load, 1.0, channel)[0]
        assert value.real == pytest.approx(load / (source + fit_channel.R_DC + load), rel=1e-6)
        assert abs(value.imag) < 1e-9


def test_same_source_leaves_the_step(channel):
    _, arrays = plan_costs.read_params(CASES / "plan_params_edge.txt")
    ratio = plan_costs.source_ratio(20.5, 20.5, 50.0, 1.0, channel)
    again = plan_costs.resource_step(arrays["rise_step"], 1e-12, ratio)
    assert np.allclose(again, arrays["rise_step"], atol=1e-9)


def test_echo_shrinks_towards_a_matched_source(channel):
    figures = plan_costs.driver_costs(CASES / "plan_params_edge.txt", 14.8, 50.0, 1.0, (28.0, 45.0), channel)
    assert figures["round_trip_ps"] == pytest.approx(2 * channel[0].DELAY * 1e12)
    assert abs(figures["echo_mv"]) > abs(figures["echo_28_mv"]) > abs(figures["echo_45_mv"])
    assert abs(figures["echo_mv"]) > 1.0
    assert figures["reflection"] == pytest.approx((14.8 - 50) / (14.8 + 50))


def test_bit_response_and_eye():
    rise = np.array([0.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    fall = -rise
    assert np.allclose(plan_costs.bit_response(rise, fall, 2), [0.0, 0.5, 1.0, 0.5, 0.0, 0.0, 0.0, 0.0])
    response = np.array([0.0, 0.0, 1.0, 0.0, 0.2, 0.0, -0.1, 0.0])
    height, main = plan_costs.eye_height_mv(response, 2)
    assert height == pytest.approx(700.0)
    assert main == 2


def test_echo_at_the_round_trip_cursor():
    response = np.zeros(20)
    response[14] = 0.003
    reference = np.zeros(20)
    assert plan_costs.echo_mv(response, reference, 4, 2, 12.4) == pytest.approx(3.0)
    assert plan_costs.echo_mv(reference, response, 4, 2, 11.0) == pytest.approx(-3.0)
    with pytest.raises(plan_costs.PlanError, match="beyond"):
        plan_costs.echo_mv(response, reference, 4, 2, 40.0)


# command line

def test_command_fails_without_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "plan_costs.py"), "slicer", "--run",
                             f"tt={tmp_path}", "--eye", "tt=180", "--noise-mv", "1", "--offset-mv", "3"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_command_rejects_garbled_pair():
    with pytest.raises(plan_costs.PlanError, match="CORNER=VALUE"):
        plan_costs.pairs(["tt20.5"])
