"""Known-answer tests for the crossed-corner script"""
import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases"
ROWS = tomllib.loads((CASES / "crossings_rows.toml").read_text())
DECK = (CASES / "crossings_deck.spice").read_text()


def log(name):
    return (CASES / f"crossings_{name}.log").read_text()


# headers

def test_cold_slow_header():
    text = crossings.header("ss_cold", crossings.CROSSINGS["ss_cold"], pdk="/kit")
    lines = text.splitlines()
    assert lines[0] == "* ss_cold"
    assert ".include /kit/asap7/models/ngspice/7nm_SS.pm" in lines
    assert ".temp -40" in lines
    assert ".param vdd=0.665" in lines
    assert ".param res_scale=1.15" in lines
    assert ".param cap_scale=1.15" in lines
    assert ".param ind_scale=1.1" in lines
    assert ".param wire_scale=1.0" in lines


def test_hot_fast_header():
    text = crossings.header("ff_hot", crossings.CROSSINGS["ff_hot"], pdk="/kit")
    assert "7nm_FF.pm" in text and "7nm_SS.pm" not in text
    assert ".temp 125\n" in text
    assert ".param vdd=0.665\n" in text
    assert ".param res_scale=0.85\n" in text
    assert ".param ind_scale=0.9\n" in text


def test_passives_against_transistors():
    high = crossings.CROSSINGS["ff_passives_high"]
    low = crossings.CROSSINGS["ss_passives_low"]
    assert (high["process"], high["vdd"], high["temp"]) == ("ff", 0.735, -40)
    assert (low["process"], low["vdd"], low["temp"]) == ("ss", 0.665, 125)
    assert high["params"]["res_scale"] == high["params"]["cap_scale"] == 1.15
    assert high["params"]["ind_scale"] == 1.10
    assert low["params"]["res_scale"] == low["params"]["cap_scale"] == 0.85
    assert low["params"]["ind_scale"] == 0.90


def test_header_refuses_bad_corner():
    with pytest.raises(crossings.CrossingError):
        crossings.header("x", {"process": "nokit", "vdd": 0.7, "temp": 25, "params": {}})
    corner = dict(crossings.CROSSINGS["ss_cold"], params={"res_scale": 1.15, "cap_scale": 1.15})
    with pytest.raises(crossings.CrossingError):
        crossings.header("x", corner)


def test_environment_names_the_crossing(tmp_path):
    env = crossings.environment("ff_hot", crossings.CROSSINGS["ff_hot"], tmp_path)
    assert env["SIGNOFF_HEADER"] == str(tmp_path / "header.spice")
    assert env["SIGNOFF_NETLIST"] == str(tmp_path / "cells.spice")
    assert env["SIGNOFF_PROCESS"] == "ff"
    assert float(env["SIGNOFF_VDD"]) == 0.665
    assert float(env["SIGNOFF_TEMP"]) == 125
    assert float(env["SIGNOFF_RES_SCALE"]) == 0.85


# logs

def test_figures_skip_loop_values_and_notes():
    figures = crossings.read_figures(log("good"))
    assert figures["delay_ps"] == 1.0
    assert figures["swing_mv"] == 3.0
    assert figures["after_loop"] == 0.665
    assert figures["out_span"] == pytest.approx(4.99e-10)
    assert "loop_value" not in figures
    assert "Stack" not in figures
    assert "TEMP" not in figures


def test_expected_figures_and_marker():
    names, marker = crossings.expected(DECK)
    assert names == ["delay_ps", "after_loop", "swing_mv"]
    assert marker == "deck done"


def test_complete_log_passes():
    crossings.check_deck_log(DECK, log("good"))


@pytest.mark.parametrize("name", ["no_marker", "no_figure", "garbled", "error"])
def test_broken_log_fails(name):
    with pytest.raises(crossings.CrossingError):
        crossings.check_deck_log(DECK, log(name))


def test_error_lines_against_figures_named_error():
    assert crossings.problems("Error: measure  after_loop  :  failed") != []
    assert crossings.problems("model: FAILED: ngspice failed in x.log: Error: Transient op failed") != []
    assert crossings.problems("model: deskew from deskew deck, one line at 11 codes, "
                              "worst error at the check codes 1.37 ps") == []


def test_needed_figure_missing_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.check_deck_log(DECK, log("good"), needs=["selector_bit_errors"])


def test_deck_without_end_check_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.check_deck_log("title\n.tran 1p 1n\n.end\n", "")


# limits

@pytest.mark.parametrize("case", ROWS["case"])
def test_judge(case):
    verdicts = crossings.judge(case["figures"], ROWS["spec"], "bench")
    assert {v["row"]: v["verdict"] for v in verdicts} == case["verdicts"]


def test_row_of_another_process_missing_is_not_a_failure():
    by_row = lambda figures, process: {v["row"]: v["verdict"]
                                       for v in crossings.judge(figures, ROWS["spec"], "bench", process)}
    assert by_row({"range_ps": 77.0, "step_ps": 1.0}, "ff")["ss_only"] == "not at this process"
    assert by_row({"range_ps": 77.0, "step_ps": 1.0}, "ss")["ss_only"] == "missing"
    # printed at a process the row does not bind, the figure is still judged, both ways
    assert by_row({"range_ps": 77.0, "step_ps": 1.0, "ramp_failures": 2}, "ff")["ss_only"] == "fail"
    assert by_row({"range_ps": 77.0, "step_ps": 1.0, "ramp_failures": 0}, "ff")["ss_only"] == "pass"
    # a row bound to no corner stays missing at any process
    assert by_row({"step_ps": 1.0}, "ff")["low_bound"] == "missing"


def test_lane_and_model_are_run():
    for bench in ("lane", "model"):
        assert crossings.BENCHES[bench]["command"][0] == f"benches/{bench}/{bench}.py"
        assert crossings.BENCHES[bench]["dir_option"]
    rows = {row["figure"] for row in crossings.limits()}
    assert {"lane.bit_errors", "lane.eye_height_mv", "model.margin_ui_1e12"} <= rows


def test_judge_keeps_other_benches_apart():
    verdicts = crossings.judge({"range_ps": 0.0}, ROWS["spec"], "other")
    assert [(v["row"], v["verdict"]) for v in verdicts] == [("other_bench", "fail")]


def test_locked_rows_reach_the_short_benches():
    rows = crossings.limits()
    figures = {row["figure"] for row in rows}
    for figure in ["tx.pwd_ps", "tx.selector_eye_width_ui", "deskew.range_ps", "deskew.max_step_ps",
                   "offset.worst_mv", "duty.ck_high_error_ps", "strongarm_slicer.slicer_errors"]:
        assert figure in figures


def test_recovered_singular_matrix_is_a_warning():
    text = log("good").replace("Stack = 0", "Warning: singular matrix:  check node x.n1\nStack = 0")
    crossings.check_deck_log(DECK, text)
    assert crossings.warnings(text) == ["Warning: singular matrix:  check node x.n1"]
