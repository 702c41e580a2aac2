"""Wire-load report"""
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import wire2x  # noqa: E402


def run(tmp_path, spec, bench, corner, scaled, case):
    """Place a case log where a sign-off run leaves its command log."""
    folder = wire2x.run_folder(spec, bench, corner, scaled)
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "command.log")
    return folder


def test_figures_are_read():
    print("wire2x: figures of a good log")
    figures = wire2x.read_figures((CASES / "wire2x_good.log").read_text())
    assert figures == {"selector_eye_width_ui": 0.9949, "pwd_ps": 0.571, "tx_high_mv": 261.1}


@pytest.mark.parametrize("case", ["wire2x_garbled.log", "wire2x_nan.log"])
def test_garbled_figure_fails(case):
    print(f"wire2x: {case} fails")
    with pytest.raises(wire2x.ReportError):
        wire2x.read_figures((CASES / case).read_text())


@pytest.mark.parametrize("case,reason", [
    ("wire2x_failed.log", "tx: FAILED: run0: data launch 112 to 11112 ps"),
    ("wire2x_traceback.log", "extract.ExtractError: the TX 2 GHz clock does not toggle after reset"),
    ("wire2x_good.log", None)])
def test_failure_reason(case, reason):
    print(f"wire2x: failure of {case}")
    found = wire2x.failure((CASES / case).read_text())
    assert found == reason or (reason is not None and found.startswith(reason))


def test_missing_or_silent_run_is_a_failure(tmp_path):
    print("wire2x: a run without a log or without figures fails")
    assert wire2x.read_run(tmp_path / "absent")["failure"].startswith("no log")
    folder = run(tmp_path, tmp_path, "tx", "ss", True, "wire2x_silent.log")
    assert wire2x.read_run(folder)["failure"].startswith("no figure")


def test_run_folders():
    print("wire2x: run folder names")
    assert wire2x.run_folder("spec", "tx", "ss", True) == pathlib.Path("spec/tx/ss_wire_scale_2.0")
    assert wire2x.run_folder("spec", "tx", "tt", False) == pathlib.Path("spec/tx/tt")


@pytest.mark.parametrize("before,after,delta,percent", [(2.0, 4.0, 2.0, 100.0), (4.0, 2.0, -2.0, -50.0),
                                                         (-2.0, -1.0, 1.0, 50.0), (0.0, 1.0, 1.0, None)])
def test_change(before, after, delta, percent):
    print(f"wire2x: change from {before} to {after}")
    assert wire2x.change(before, after) == (pytest.approx(delta), None if percent is None
                                            else pytest.approx(percent))


def test_margin_sign():
    print("wire2x: margin inside a min and a max bar")
    assert wire2x.margin(159.85, {"min": 60}) == pytest.approx(99.85)
    assert wire2x.margin(50.0, {"min": 60}) == pytest.approx(-10.0)
    assert wire2x.margin(0.571, {"max": 4}) == pytest.approx(3.429)
    assert wire2x.margin(5.0, {"max": 4}) == pytest.approx(-1.0)


def results_with(first, second):
    """Two benches whose margins fall by different amounts."""
    return {("lane", "ss"): {"1x": {"figures": {"eye_height_mv": first[0]}, "failure": None},
                             "2x": {"figures": {"eye_height_mv": first[1]}, "failure": None}},
            ("tx", "ss"): {"1x": {"figures": {"pwd_ps": second[0]}, "failure": None},
                           "2x": {"figures": {"pwd_ps": second[1]}, "failure": None}}}


@pytest.mark.parametrize("lane_pair,tx_pair,worst", [((160.0, 100.0), (0.5, 1.0), "eye_height"),
                                                      ((160.0, 159.0), (0.5, 3.5), "pwd")])
def test_worst_loss_first(lane_pair, tx_pair, worst):
    print(f"wire2x: the worst margin loss is {worst}")
    rows = wire2x.limit_rows(CASES / "wire2x_limits.toml")
    table = wire2x.margins(results_with(lane_pair, tx_pair), rows)
    assert table[0]["row"] == worst
    assert {item["row"] for item in table} == {"eye_height", "eye_height_wire2x", "pwd"}


def test_stretch_row_has_no_1x_margin():
    print("wire2x: a row set at 2x has no 1x margin")
    rows = wire2x.limit_rows(CASES / "wire2x_limits.toml")
    table = wire2x.margins(results_with((160.0, 100.0), (0.5, 1.0)), rows)
    stretch = [item for item in table if item["row"] == "eye_height_wire2x"][0]
    assert stretch["before"] is None
    assert stretch["after"] == pytest.approx(55.0)


def test_lost_figure_is_the_worst_loss():
    print("wire2x: a row without a 2x figure comes first")
    rows = wire2x.limit_rows(CASES / "wire2x_limits.toml")
    results = results_with((160.0, 100.0), (0.5, 3.9))
    results[("tx", "ss")]["2x"] = {"figures": {}, "failure": "tx: FAILED: run0"}
    assert wire2x.margins(results, rows)[0]["row"] == "pwd"


def test_collect_and_tables(tmp_path):
    print("wire2x: tables of a failed and a good run")
    reference = tmp_path / "reference"
    out = tmp_path / "out"
    run(tmp_path, reference, "tx", "tt", False, "wire2x_good.log")
    run(tmp_path, reference, "tx", "ss", False, "wire2x_good.log")
    run(tmp_path, out / "tx" / "spec", "tx", "tt", True, "wire2x_good.log")
    run(tmp_path, out / "tx" / "spec", "tx", "ss", True, "wire2x_failed.log")
    benches = wire2x.bench_list(CASES / "wire2x_config.toml")
    assert benches == [("tx", None), ("logic", "RTL simulation has no process corner")]
    results = wire2x.collect(benches, reference, out)
    assert set(results) == {("tx", "tt"), ("tx", "ss")}
    text = wire2x.tables(results, benches, wire2x.limit_rows(CASES / "wire2x_limits.toml"), "ref", "new")
    assert "At ss the 2x run failed: tx: FAILED: run0" in text
    assert "| pwd_ps | 0.571 | no figure |" in text
    assert "| pwd_ps | 0.571 | 0.571 | +0 | +0.0 |" in text
    assert "no corner (RTL simulation has no process corner)" in text


def test_bench_never_run_is_not_listed(tmp_path):
    print("wire2x: a bench without a 2x run is left out")
    benches = wire2x.bench_list(CASES / "wire2x_config.toml")
    assert wire2x.collect(benches, tmp_path / "reference", tmp_path / "out") == {}


def test_doc_keeps_written_text(tmp_path):
    print("wire2x: the written text around the tables stays")
    doc = tmp_path / "wire-load.md"
    doc.write_text(f"# Wire load\n\nBefore.\n\n{wire2x.START}\nold\n{wire2x.END}\n\nAfter.\n")
    wire2x.write_doc(doc, "new\n")
    assert doc.read_text() == f"# Wire load\n\nBefore.\n\n{wire2x.START}\nnew\n{wire2x.END}\n\nAfter.\n"


@pytest.mark.parametrize("text", ["# Wire load\n", f"{wire2x.END}\n{wire2x.START}\n",
                                  f"{wire2x.START}\n{wire2x.END}\n{wire2x.START}\n"])
def test_doc_without_markers_fails(tmp_path, text):
    print("wire2x: a document without one pair of markers fails")
    doc = tmp_path / "wire-load.md"
    doc.write_text(text)
    with pytest.raises(wire2x.ReportError):
        wire2x.write_doc(doc, "new\n")


def test_missing_corner_after_a_run_is_a_failure(tmp_path):
    print("wire2x: a corner folder missing after the target ran the bench fails, else it was not run")
    reference = tmp_path / "reference"
    out = tmp_path / "out"
    run(tmp_path, reference, "tx", "ss", False, "wire2x_good.log")
    run(tmp_path, out / "tx" / "spec", "tx", "ss", True, "wire2x_good.log")
    benches = wire2x.bench_list(CASES / "wire2x_config.toml")
    assert set(wire2x.collect(benches, reference, out)) == {("tx", "ss")}
    (out / "tx.log").write_text("signoff sim exited 1\n")
    results = wire2x.collect(benches, reference, out)
    assert results[("tx", "tt")]["2x"]["failure"].startswith("no log")
    assert results[("tx", "ss")]["2x"]["failure"] is None


def test_refused_bench_gives_the_sign_off_error(tmp_path):
    print("wire2x: a bench that signoff refused carries signoff's words")
    out = tmp_path / "out"
    out.mkdir()
    (out / "tx.log").write_text("SIGNOFF ERROR: the deck of bench tx never uses {wire_scale}\n")
    benches = wire2x.bench_list(CASES / "wire2x_config.toml")
    results = wire2x.collect(benches, tmp_path / "reference", out)
    assert results[("tx", "ss")]["2x"]["failure"] == "SIGNOFF ERROR: the deck of bench tx never uses {wire_scale}"
    assert results[("tx", "tt")]["1x"]["failure"].startswith("no log")


def test_failed_corner_gives_the_sign_off_reason(tmp_path):
    print("wire2x: a corner whose command exited non-zero carries signoff's reason, the other corner is kept")
    out = tmp_path / "out"
    run(tmp_path, out / "tx" / "spec", "tx", "tt", True, "wire2x_good.log")
    run(tmp_path, out / "tx" / "spec", "tx", "ss", True, "wire2x_silent.log")
    (out / "tx.log").write_text(
        "tx tt wire_scale=2.0: pwd_ps=0.571, pwd_error_ps=0.2, tx_high_mv=261.1\n"
        "tx ss wire_scale=2.0: the command of bench tx exited with 1: tx: too few cycles; see command.log\n")
    benches = wire2x.bench_list(CASES / "wire2x_config.toml")
    results = wire2x.collect(benches, tmp_path / "reference", out)
    assert results[("tx", "ss")]["2x"]["failure"].startswith("the command of bench tx exited with 1: tx: too few")
    assert results[("tx", "tt")]["2x"]["failure"] is None
    assert results[("tx", "tt")]["2x"]["figures"]["pwd_ps"] == pytest.approx(0.571)


def test_rows_from_both_files():
    print("wire2x: rows come from the limits and from the project's own configuration")
    rows = wire2x.limit_rows([CASES / "wire2x_limits.toml", CASES / "wire2x_config.toml"])
    assert set(rows) == {("lane", "eye_height_mv"), ("tx", "pwd_ps")}
    rows = wire2x.limit_rows()
    assert ("duty", "ck_high_error_ps") in rows
    assert ("lane", "eye_height_mv") in rows
