"""Known-answer tests for the timing budget."""
import json
import math
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "budget"))
import budget  # noqa: E402
import lanemeasure  # noqa: E402

CASES = ROOT / "tests" / "cases"
EYE_CASES = tomllib.loads((CASES / "budget.toml").read_text())
NOISE_CASES = tomllib.loads((CASES / "budget_noise.toml").read_text())


def settings(case):
    return {**EYE_CASES["defaults"], **case}


@pytest.fixture
def report(capsys):
    def say(text):
        with capsys.disabled():
            print(f" {text}")
    return say


def write_record(case, folder):
    """PWL slicer input of the case and its bits, in the model's two file formats."""
    s = settings(case)
    ui, high = s["ui"], s["high"]
    bits = lanemeasure.prbs(7, s["bits"], s["seed"])
    starts = 1e-9 + np.arange(bits.size) * ui
    points = [(starts[0] - 2 * ui, high * bits[0])]
    for k in range(1, bits.size):
        if bits[k] == bits[k - 1]:
            continue
        cross, ramp = (s["rise_cross"], s["rise_time"]) if bits[k] else (s["fall_cross"], s["fall_time"])
        centre = starts[k] + cross
        points += [(centre - ramp / 2, high * bits[k - 1]), (centre + ramp / 2, high * bits[k])]
    points.append((starts[-1] + 3 * ui, high * bits[-1]))
    wave = folder / "eye.txt"
    wave.write_text("time v(slicer_in)\n" + "".join(f"{t:.15e} {v:.15e}\n" for t, v in points))
    origins = folder / "eye_bits.txt"
    origins.write_text("".join(f"{t - s['lead']:.15e} {b}\n" for t, b in zip(starts, bits)))
    return wave, origins


# Edges and margin

@pytest.mark.parametrize("case", EYE_CASES["case"], ids=[c["name"] for c in EYE_CASES["case"]])
def test_margin(case, tmp_path, report):
    record = budget.read_record(*write_record(case, tmp_path))
    eye = budget.edges(record)
    assert eye.left_s == pytest.approx(case["left"], abs=1e-15)
    assert eye.right_s == pytest.approx(case["right"], abs=1e-15)
    assert eye.left_slope == pytest.approx(case["left_slope"], rel=1e-6)
    assert eye.right_slope == pytest.approx(case["right_slope"], rel=1e-6)
    assert eye.threshold_v == pytest.approx(settings(case)["high"] / 2, abs=1e-9)

    figures = budget.budget(record, case["noise"], case["jitter"])
    assert figures["left_ber_ui"] * record.ui == pytest.approx(case["left_ber"], abs=2e-16)
    assert figures["right_ber_ui"] * record.ui == pytest.approx(case["right_ber"], abs=2e-16)
    assert figures["margin_ui"] == pytest.approx(case["margin_ui"], abs=2e-6)
    report(f"budget {case['name']}: edges {eye.left_s * 1e12:.3f} and {eye.right_s * 1e12:.3f} ps, "
           f"1e-12 at {figures['left_ber_ui']:.4f} and {figures['right_ber_ui']:.4f} UI, "
           f"margin {figures['margin_ui']:.6f} UI over {figures['bits']} bits")


def test_q_at_1e12(report):
    eye = budget.Edges(0.0, 62.5e-12, 1e10, 1e10, 0.1, 0.2)
    _, _, opening = budget.margin(eye, 1e-12, 1e-12)
    assert (62.5e-12 - opening) / 2e-12 == pytest.approx(7.03448, abs=1e-5)
    report(f"budget: Q at 1e-12 is {(62.5e-12 - opening) / 2e-12:.5f}")


def test_bathtub_three_sigma(report):
    eye = budget.Edges(5e-12, 57.5e-12, 1e10, 5e9, 0.1, 0.2)
    sigma_left, sigma_right = math.sqrt(2) * 1e-12, math.sqrt(5) * 1e-12
    ratio = budget.bathtub([eye.left_s + 3 * sigma_left], eye, sigma_left, sigma_right)[0]
    far = 0.5 * math.erfc((eye.right_s - eye.left_s - 3 * sigma_left) / sigma_right / math.sqrt(2))
    assert ratio == pytest.approx(1.349898e-3 + far, rel=1e-6)
    ratio = budget.bathtub([eye.right_s - 3 * sigma_right], eye, sigma_left, sigma_right)[0]
    assert ratio == pytest.approx(1.349898e-3, rel=1e-6)
    report(f"budget: bathtub 3 sigma inside each edge {ratio:.6e}")


# Inputs that must fail

def test_missing_eye_fails(tmp_path, report):
    wave, origins = write_record(EYE_CASES["case"][0], tmp_path)
    wave.unlink()
    with pytest.raises(budget.BudgetError):
        budget.read_record(wave, origins)
    report("budget: a missing eye record is rejected")


def test_missing_bits_fails(tmp_path, report):
    wave, origins = write_record(EYE_CASES["case"][0], tmp_path)
    origins.unlink()
    with pytest.raises(budget.BudgetError):
        budget.read_record(wave, origins)
    report("budget: a missing bit file is rejected")


def test_garbled_bits_fail(tmp_path, report):
    wave, _ = write_record(EYE_CASES["case"][0], tmp_path)
    with pytest.raises(budget.BudgetError, match="cannot parse"):
        budget.read_record(wave, CASES / "budget_bits_garbled.txt")
    report("budget: a garbled bit file is rejected")


def test_garbled_eye_fails(tmp_path, report):
    _, origins = write_record(EYE_CASES["case"][0], tmp_path)
    with pytest.raises(budget.BudgetError, match="fields"):
        budget.read_record(CASES / "budget_eye_garbled.txt", origins)
    report("budget: a garbled eye record is rejected")


def test_short_record_fails(tmp_path, report):
    wave, origins = write_record(EYE_CASES["case"][0], tmp_path)
    origins.write_text("".join(origins.read_text().splitlines(keepends=True)[:100]))
    with pytest.raises(budget.BudgetError, match="needed"):
        budget.read_record(wave, origins)
    report("budget: a record of too few bits is rejected")


def test_wrong_column_fails(tmp_path, report):
    wave, origins = write_record(EYE_CASES["case"][0], tmp_path)
    wave.write_text(wave.read_text().replace("v(slicer_in)", "v(pad)", 1))
    with pytest.raises(budget.BudgetError, match="slicer_in"):
        budget.read_record(wave, origins)
    report("budget: an eye record without the slicer input is rejected")


def test_closed_eye_fails(tmp_path, report):
    # Give each bit 0.4 of its own level and 0.6 of the last, so a one after a zero lies below a zero after a one.
    wave, origins = write_record(EYE_CASES["case"][0], tmp_path)
    s = settings(EYE_CASES["case"][0])
    bits = lanemeasure.prbs(7, s["bits"], s["seed"])
    starts = 1e-9 + np.arange(bits.size) * s["ui"]
    levels = s["high"] * (0.4 * bits + 0.6 * np.concatenate([[bits[0]], bits[:-1]]))
    points = [(starts[0] - 2 * s["ui"], levels[0])]
    for k in range(1, bits.size):
        points += [(starts[k] - 5e-12, levels[k - 1]), (starts[k] + 5e-12, levels[k])]
    points.append((starts[-1] + 3 * s["ui"], levels[-1]))
    wave.write_text("time v(slicer_in)\n" + "".join(f"{t:.15e} {v:.15e}\n" for t, v in points))
    record = budget.read_record(wave, origins)
    with pytest.raises(budget.BudgetError, match="closed"):
        budget.edges(record)
    report("budget: a closed eye is rejected")


@pytest.mark.parametrize("jitter,noise", [(-1e-12, 1e-3), (1e-12, -1e-3), (math.nan, 1e-3)])
def test_bad_sigma_fails(jitter, noise, report):
    with pytest.raises(budget.BudgetError):
        budget.edge_sigma(jitter, noise, 1e10)
    report(f"budget: jitter {jitter} and noise {noise} are rejected")


# Noise runs

def test_noise_total(report):
    for case in NOISE_CASES["log"]:
        assert budget.noise_total(case["text"]) == pytest.approx(case["noise"], rel=1e-9)
    report("budget: the noise total is read")


@pytest.mark.parametrize("case", NOISE_CASES["bad_log"], ids=[c["name"] for c in NOISE_CASES["bad_log"]])
def test_noise_total_rejects(case, report):
    with pytest.raises(budget.BudgetError):
        budget.noise_total(case["text"])
    report(f"budget: noise log {case['name']} is rejected")


@pytest.mark.parametrize("case", NOISE_CASES["jitter"], ids=[c["name"] for c in NOISE_CASES["jitter"]])
def test_clock_jitter_takes_slower_edge(case, report):
    jitter = budget.clock_jitter(case["noise"], case["rising"], case["falling"])
    assert jitter == pytest.approx(case["jitter"], rel=1e-9, abs=1e-18)
    report(f"budget: {case['name']}: {jitter * 1e12:.3f} ps")


def test_edge_rates(report):
    case = NOISE_CASES["edge"]
    period, high, rise, fall = case["period"], case["high"], case["rise"], case["fall"]
    time, values = [0.0], [0.0]
    for n in range(8):
        start = 10e-12 + n * period
        time += [start, start + rise, start + period / 2, start + period / 2 + fall]
        values += [0.0, high, high, 0.0]
    # Sample finely, as a transient record would be.
    fine = np.arange(0.0, time[-1], 0.25e-12)
    rising, falling = budget.edge_rates(fine, np.interp(fine, time, values), case["level"], 0.0)
    assert rising == pytest.approx(case["rising"], rel=1e-6)
    assert falling == pytest.approx(case["falling"], rel=1e-6)
    report(f"budget: edge rates {rising * 1e-9:.2f} and {falling * 1e-9:.2f} mV/ps")


def test_edge_rates_without_edges_fail(report):
    with pytest.raises(budget.BudgetError, match="two of each"):
        budget.edge_rates(np.arange(10) * 1e-12, np.zeros(10), 0.3, 0.0)
    report("budget: a record without edges is rejected")


# Model bench

def test_model_bench_fails_without_record(tmp_path, report):
    sys.path.insert(0, str(ROOT / "benches" / "model"))
    import model
    fixed = {"eye_file": tmp_path / "eye.txt", "bits_file": CASES / "budget_bits_garbled.txt", "reference_code": 40}
    with pytest.raises(model.ModelError, match="budget"):
        model.margin_budget("tt", tmp_path, fixed)
    write_record(EYE_CASES["case"][0], tmp_path)
    with pytest.raises(model.ModelError, match="cannot parse"):
        model.margin_budget("tt", tmp_path, fixed)
    report("budget: the model bench fails on a missing or garbled eye record")


# Noise decks

def test_noise_decks_avoid_klu(report):
    slicer = budget.slicer_input_deck(40)
    noise, edge = budget.receiver_decks(np.linspace(0.0, 1e-9, 5), np.zeros(5))
    for deck in (slicer, noise):
        assert ".options sparse" in deck and "\nnoise " in deck
    assert ".options sparse" not in edge and "\ntran " in edge
    assert "Vreset reset 0 dc {vdd}" in noise
    assert "Vreset reset 0 PWL(0 {vdd} 100p {vdd} 120p 0)" in edge
    report("budget: both noise decks take the sparse solver, and the receiver decks start with the dividers in reset")


def test_operating_level_rejects(report):
    node = budget.RECEIVER_NODE
    assert budget.operating_level(f"{node} = 3.238219e-01\n", node) == pytest.approx(0.3238219)
    for text in ("", f"{node} = 0.32\n{node} = 0.33\n", f"{node} = 0.3x2\n", f"{node} = nan\n"):
        with pytest.raises(budget.BudgetError):
            budget.operating_level(text, node)
    report("budget: a missing, doubled or garbled operating level is rejected")


# Bathtub plot

def plot_run(tmp_path):
    sys.path.insert(0, str(ROOT / "budget"))
    import bathtub_plot
    case = EYE_CASES["case"][0]
    wave, origins = write_record(case, tmp_path)
    record = budget.read_record(wave, origins)
    figures = budget.budget(record, case["noise"], case["jitter"])
    figures.update({"corner": "tt", "eye_file": str(wave), "bits_file": str(origins),
                    "slicer_noise_mv": case["noise"] * 1e3, "jitter_ps": case["jitter"] * 1e12})
    (tmp_path / "budget").mkdir()
    (tmp_path / "budget" / "budget.json").write_text(json.dumps(figures))
    return bathtub_plot, figures


def test_bathtub_plot_draws(tmp_path, report):
    bathtub_plot, figures = plot_run(tmp_path)
    loaded, record = bathtub_plot.load(tmp_path)
    assert loaded["margin_ui"] == pytest.approx(EYE_CASES["case"][0]["margin_ui"], abs=2e-6)
    out = tmp_path / "bathtub.png"
    bathtub_plot.draw(loaded, record, "known-answer case late_rise", out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    report(f"budget: the bathtub plot redraws {loaded['margin_ui']:.6f} UI")


def test_bathtub_plot_rejects(tmp_path, report):
    bathtub_plot, figures = plot_run(tmp_path)
    path = tmp_path / "budget" / "budget.json"

    # Check that a margin the eye record does not give, a garbled file and a missing one fail.
    path.write_text(json.dumps(figures | {"margin_ui": figures["margin_ui"] + 0.01}))
    with pytest.raises(budget.BudgetError, match="eye record gives"):
        bathtub_plot.load(tmp_path)
    path.write_text(json.dumps(figures)[:-20])
    with pytest.raises(budget.BudgetError, match="cannot read"):
        bathtub_plot.load(tmp_path)
    path.unlink()
    with pytest.raises(budget.BudgetError, match="cannot read"):
        bathtub_plot.load(tmp_path)
    report("budget: the bathtub plot rejects a margin off its record, a garbled and a missing budget file")
