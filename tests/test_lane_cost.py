"""Lane bench CPU figures"""
import pathlib
import subprocess
import sys
import tomllib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import lane  # noqa: E402
import lanemeasure  # noqa: E402

CASES = tomllib.loads((ROOT / "tests" / "cases" / "lane_cost.toml").read_text())


@pytest.mark.parametrize("case", CASES["cost"], ids=[case["name"] for case in CASES["cost"]])
def test_cost_known_answer(case):
    print(f"cost: {case['name']}")
    figures = lane.cost_figures(case["cpu_s"], case["bits_simulated"], case["bits_compared"])
    assert figures["cpu_s_per_compared_bit"] == pytest.approx(case["per_bit"], abs=1e-3)
    assert figures["bits_simulated"] == round(case["bits_simulated"])
    assert figures["cpu_s"] == pytest.approx(case["cpu_s"], abs=0.05)
    assert figures["simulated_per_compared_bit"] == pytest.approx(case["ratio"], abs=1e-4)


def test_cost_divides_by_compared_bits():
    # Swap the two bit counts: the figure must follow the compared count alone
    print("cost: simulated and compared counts in both orders")
    start_up = lane.cost_figures(3000.0, 1500.0, 1000)
    assert start_up["cpu_s_per_compared_bit"] == pytest.approx(3.0)
    assert start_up["simulated_per_compared_bit"] == pytest.approx(1.5)
    with pytest.raises(lane.BenchError):
        lane.cost_figures(3000.0, 1000.0, 1500)


@pytest.mark.parametrize("case", CASES["bad"], ids=[case["name"] for case in CASES["bad"]])
def test_cost_refuses_bad_input(case):
    print(f"cost: refuses {case['name']}")
    with pytest.raises(lane.BenchError):
        lane.cost_figures(case["cpu_s"], case["bits_simulated"], case["bits_compared"])


def test_child_cpu_counts_cpu_not_wall_time():
    # Spin one child and idle another: only the spinning one may add CPU seconds
    print("cost: CPU of a spinning and of a sleeping child")
    before = lane.child_cpu()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\n"
                    "while time.process_time() < end: pass"], check=True)
    spun = lane.child_cpu() - before
    before = lane.child_cpu()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(0.6)"], check=True)
    slept = lane.child_cpu() - before
    assert 0.35 <= spun < 1.5
    assert slept < 0.25


@pytest.mark.parametrize("warmup", [2, 3, 6])
@pytest.mark.parametrize("words", [8, 32, 64])
@pytest.mark.parametrize("offset", [0.05e-9, 0.14e-9, 0.45e-9])
def test_run_length_leaves_every_lag_its_bits(words, offset, warmup):
    # Place the RX word clock's rising edges at a range of offsets after the first compared word
    print(f"cost: {words} words after {warmup}, RX word clock {offset * 1e12:.0f} ps after the first compared word")
    total, stop = lane.run_length(words, warmup)
    start = lane.word_edge(warmup)
    edges = start + offset + lane.WORD * numpy.arange(total + 4)
    received = 8 * numpy.count_nonzero(edges < stop)
    assert total == warmup + words + lane.TAIL_WORDS
    assert stop - start == pytest.approx((words + lane.TAIL_WORDS) * lane.WORD)

    # every compared bit at the lag seen at tt and at the tail's own limit, one bit short past it
    for lag in (22, 8 * lane.TAIL_WORDS):
        assert min(8 * words, received - lag) == 8 * words
    assert min(8 * words, received - 8 * lane.TAIL_WORDS - 1) == 8 * words - 1
    assert received - lane.MAX_LAG >= lanemeasure.MIN_OVERLAP


def test_run_length_known_answer():
    print("cost: 64 words stop 34 ns after the first compared word")
    total, stop = lane.run_length(64, 2)
    assert total == 70
    assert stop == pytest.approx(lane.word_edge(2) + 34e-9)
    total, stop = lane.run_length(64, 6)
    assert total == 74
    assert stop == pytest.approx(lane.word_edge(6) + 34e-9)


@pytest.mark.parametrize("corner,process,expected", [("tt", None, 2), ("ff", None, 2), ("ss", None, 3),
                                                     ("ss_wire2x", "ss", 3), ("tt_hot", "tt", 2)])
def test_warmup_words_by_process(monkeypatch, corner, process, expected):
    # The sign-off process name wins over the corner's own name
    print(f"cost: {expected} start-up words at {corner}")
    if process is None:
        monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_PROCESS", process)
    assert lane.warmup_words(corner) == expected


def test_compare_runs_counts_the_tail():
    # Lag 22 and a four-word tail: the lag search covers 504 bits, the count all 512
    print("cost: 512 sent bits at lag 22 with one error in the last word")
    sent = lanemeasure.prbs(7, 512, seed=3)
    received = numpy.concatenate([lanemeasure.prbs(7, 22, seed=9), sent, lanemeasure.prbs(7, 10, seed=5)])
    received[22 + 510] ^= 1
    assert len(received) == 8 * (64 + lane.TAIL_WORDS)
    assert lane.compare_runs(sent, received, "run0") == (1, 512, 22)
    assert lanemeasure.compare_bits(sent, received, lane.MAX_LAG) == (0, 504, 22)


@pytest.mark.parametrize("corner,process,ratio", [("tt", None, 1.1269), ("ff", None, 1.1269), ("ss", None, 1.1425),
                                                  ("ss_wire2x", "ss", 1.1425)])
def test_simulated_per_compared_bit_by_process(monkeypatch, corner, process, ratio):
    # Two runs of 64 compared words with the process's start-up words
    print(f"cost: simulated bit times per compared bit at {corner}")
    if process is None:
        monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_PROCESS", process)
    _, stop = lane.run_length(64, lane.warmup_words(corner))
    figures = lane.cost_figures(1000.0, 2 * stop / lane.UI, 1024)
    assert figures["simulated_per_compared_bit"] == pytest.approx(ratio, abs=1e-4)
    assert figures["simulated_per_compared_bit"] <= 1.15


@pytest.mark.parametrize("stop", [3e-9, 2.2e-9, 10.3e-9])
def test_cost_deck_stops_at_its_length(stop):
    # The deck sends words past its stop, starts from zero charge and stops exactly at the length asked
    print(f"cost: cost deck of {stop * 1e9:.2f} ns")
    setup = lane.cost_setup(stop, "standins", 0.7)
    assert setup["stop"] == stop
    assert lane.word_edge(setup["words"] - 1) >= stop > lane.word_edge(setup["words"] - 2)
    assert setup["settled_nodes"] == {}
    assert (setup["deskew_code"], setup["even_code"], setup["odd_code"]) == (
        lane.COST_CODES["deskew_code"], lane.COST_CODES["even_code"], lane.COST_CODES["odd_code"])
    text = lane.deck(setup, "", True)
    assert f".tran 1p {stop:.4e} 0 {lane.MAX_STEP} uic" in text
    assert ".ic v(vdd_rx_data)" not in text


@pytest.mark.parametrize("stop", [1.5e-9, lane.word_edge(1), float("nan"), True, "3e-9"])
def test_cost_deck_refuses_bad_length(stop):
    print(f"cost: refuses a cost deck of {stop!r}")
    with pytest.raises(lane.BenchError):
        lane.cost_setup(stop, "standins", 0.7)
