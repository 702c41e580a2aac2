"""Logic bench parser and summary known-answer tests"""
import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import logic  # noqa: E402

CASES = tomllib.loads((ROOT / "tests" / "cases" / "logic.toml").read_text())


def case_figures(**changes):
    figures = {"failures": 0, "bring_up_words": 6000, "data_words": 300, "data_errors": 0, "prbs_errors": 0,
               "flagged": 0, "idle_resume_errors": 0, "wake_words": 26, "restarts_short": 0}
    figures.update(changes)
    return figures


def test_result_line_read():
    figures = logic.parse_result(CASES["good"])
    assert figures["bring_up_words"] == 6456
    assert figures["data_words"] == 917
    assert figures["idle_resume_errors"] == 2
    assert figures["wake_words"] == 26
    assert figures["restarts_short"] == 3


@pytest.mark.parametrize("name", ["no_result", "garbled", "short", "unfinished", "twice"])
def test_bad_result_fails(name):
    with pytest.raises(logic.BenchError):
        logic.parse_result(CASES[name])


def test_flagged_needs_both_failure_cases():
    results = {"calibration_failure": case_figures(flagged=1), "calibration_failure_first": case_figures(flagged=0)}
    assert logic.summarise(results, 2, 0, 0)["calibration_failure_flagged"] == 0
    results = {"calibration_failure": case_figures(flagged=0), "calibration_failure_first": case_figures(flagged=1)}
    assert logic.summarise(results, 2, 0, 0)["calibration_failure_flagged"] == 0
    results = {"calibration_failure": case_figures(flagged=1), "calibration_failure_first": case_figures(flagged=1)}
    assert logic.summarise(results, 2, 0, 0)["calibration_failure_flagged"] == 1


def test_missing_cases_count_against():
    summary = logic.summarise({"r1_shift0": case_figures()}, 3, 0, 0)
    assert summary["failures"] == 2
    assert summary["cases"] == 1
    assert summary["idle_resume_errors"] == 1
    assert summary["calibration_failure_flagged"] == 0


def test_idle_and_short_restarts_summed():
    results = {"idle_resume": case_figures(idle_resume_errors=3, wake_words=40),
               "s1_phase0": case_figures(restarts_short=5), "s1_phase1": case_figures(restarts_short=2),
               "r1_shift0": case_figures(restarts_short=100)}
    summary = logic.summarise(results, 4, 1, 0)
    assert summary["idle_resume_errors"] == 3
    assert summary["wake_word_clocks"] == 40
    assert summary["r11_short_spacing_restarts"] == 7
    assert summary["failures"] == 1
    assert summary["data_words_checked"] == 1200


def test_latency_takes_the_worst_in_either_order():
    results = {"a": case_figures(latency_ps=4010), "b": case_figures(latency_ps=5010)}
    assert logic.summarise(results, 2, 0, 0)["word_latency_ps_max"] == 5010
    results = {"a": case_figures(latency_ps=5010), "b": case_figures(latency_ps=4010)}
    assert logic.summarise(results, 2, 0, 0)["word_latency_ps_max"] == 5010


def test_every_start_shift_is_a_case():
    names = [name for name, _, _ in logic.cases()]
    assert [name for name in names if name.startswith("r1_shift")] == [f"r1_shift{k}" for k in range(16)]
    skews = {name: args for name, args, _ in logic.cases()}
    assert "+skew_ps15=937.5" in skews["r1_shift15"]
    assert "+skew_ps0=62.5" in skews["r1_shift1"]


@pytest.mark.parametrize("shift", [110.0, -110.0])
def test_drift_file_moves_only_the_clock_delay(tmp_path, shift):
    source = tmp_path / "tt.txt"
    source.write_text("# header\nrx_ck_ps 61.645\ntx_divider_ps 77.5\ndeskew_delay_ps[0] 0\n")
    lines = logic.drift_file(source, tmp_path / "drift.txt", shift).read_text().splitlines()
    start = (tmp_path / "drift.start.txt").read_text().splitlines()
    assert lines[1] == f"rx_ck_ps {61.645 + shift:.6g}"
    assert start[1] == "rx_ck_ps 61.645"
    for found in (lines, start):
        assert found[0] == "# header" and found[2:] == ["tx_divider_ps 77.5", "deskew_delay_ps[0] 0",
                                                        "clock_delays_absolute 1"]


def test_short_line_drift_scales_the_table_and_moves_the_start(tmp_path):
    source = tmp_path / "tt.txt"
    source.write_text("rx_ck_ps 600\ndeskew_delay_ps[0] 0\ndeskew_delay_ps[127] 137.2\n")
    lines = logic.drift_file(source, tmp_path / "drift.txt", 70.0, 0.55, 21.0).read_text().splitlines()
    start = (tmp_path / "drift.start.txt").read_text().splitlines()
    assert start[:3] == ["rx_ck_ps 621", "deskew_delay_ps[0] 0", "deskew_delay_ps[127] 75.46"]
    assert lines[:3] == ["rx_ck_ps 691", "deskew_delay_ps[0] 0", "deskew_delay_ps[127] 75.46"]


def test_short_line_table_must_parse(tmp_path):
    source = tmp_path / "tt.txt"
    source.write_text("rx_ck_ps 600\ndeskew_delay_ps[127] long\n")
    with pytest.raises(logic.BenchError):
        logic.drift_file(source, tmp_path / "drift.txt", 70.0, 0.55, 21.0)


@pytest.mark.parametrize("text", ["tx_divider_ps 77.5\n", "rx_ck_ps 1\nrx_ck_ps 2\n", "rx_ck_ps fast\n"])
def test_drift_file_needs_one_clock_delay(tmp_path, text):
    source = tmp_path / "tt.txt"
    source.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.drift_file(source, tmp_path / "drift.txt", 110.0)


def test_wrap_cases_drift_both_ways_and_must_wrap(tmp_path):
    found = {name: (args, expect) for name, args, expect in logic.cases(tmp_path)}
    assert set(logic.WRAP_DRIFTS_PS) <= set(found)
    assert sorted(logic.WRAP_DRIFTS_PS.values())[0] < 0 < sorted(logic.WRAP_DRIFTS_PS.values())[-1]
    for name in logic.WRAP_DRIFTS_PS:
        args, expect = found[name]
        assert f"+params_end={tmp_path / (name + '.txt')}" in args
        assert f"+params={tmp_path / (name + '.start.txt')}" in args
        assert expect == {"wraps": (">=", 1)}
