"""Package channel test"""
import pathlib
import re
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from channel import channel_deck as deck  # noqa: E402

CASE = tomllib.loads((ROOT / "tests" / "cases" / "channel.toml").read_text())
FIGURES = CASE["figures"]
SWEEP = CASE["sweep"]
PULSE = CASE["pulse"]


def report(text):
    print(f"test_channel: {text}", flush=True)


def read_netlist(path):
    """Read the generated netlist and check its header and port order."""
    path = pathlib.Path(path)
    assert path.is_file(), f"{path} is missing; run python3 {CASE['netlist']['generator']}"
    text = path.read_text()
    first = text.splitlines()[0] if text else ""
    assert "generated" in first and CASE["netlist"]["generator"] in first, \
        f"{path} does not say that {CASE['netlist']['generator']} generated it"
    assert f".subckt {CASE['netlist']['subckt']}\n" in text, f"{path} lacks the package_channel ports"
    assert not re.search(r"(?<![\w.])eq(?![\w.])", text), f"{path} names a net eq"
    return text


def sweep(text, name, cap_scale=1.0):
    step = 1 / (SWEEP["samples"] * SWEEP["step"])
    return deck.sweep(text, name, frequency_step=step, points=SWEEP["points"], cap_scale=cap_scale)


def pulse_error(text, name, reference):
    """Largest gap between the transient pulses and the FFT prediction, as a share of the peak."""
    time, received, coupled = deck.transient_pulse(
        text, name, PULSE["delay"], PULSE["bit"], PULSE["edge"], PULSE["stop"], SWEEP["step"])
    grid, predicted = deck.predicted_pulse(*reference, PULSE["delay"], PULSE["bit"],
                                           PULSE["edge"], SWEEP["step"])
    expected_received = np.interp(time, grid, predicted[:, 0])
    expected_coupled = np.interp(time, grid, predicted[:, 1])
    peak = np.max(np.abs(expected_received))
    gap = max(np.max(np.abs(received - expected_received)),
              np.max(np.abs(coupled - expected_coupled)))
    return gap / peak, peak


def evaluate(text, name, reference=None):
    """Measure one netlist; return its figures and the checks it fails."""
    f = FIGURES["frequency"]
    report(f"{name}: ac sweeps with and without pads")
    with_pads = sweep(text, f"{name}_ac")
    trace = sweep(text, f"{name}_ac_trace", cap_scale=0.0)
    figures = deck.figures_at(*with_pads, f)
    figures["trace_loss_db"] = -deck.figures_at(*trace, f)["s21_db"]
    figures["loss_with_pads_db"] = -figures["s21_db"]

    report(f"{name}: pulse transient against the inverse FFT")
    figures["pulse_error"], figures["peak"] = pulse_error(text, f"{name}_pulse", reference or with_pads)
    for key in ("trace_loss_db", "loss_with_pads_db", "fext1_db", "fext2_db", "next1_db", "pulse_error"):
        report(f"{name}: {key} = {figures[key]:.4g}")

    failures = []
    if abs(figures["trace_loss_db"] - FIGURES["trace_loss_db"]) > FIGURES["trace_loss_tolerance_db"]:
        failures.append("trace_loss")
    if abs(figures["loss_with_pads_db"] - FIGURES["loss_with_pads_db"]) > FIGURES["loss_with_pads_tolerance_db"]:
        failures.append("loss_with_pads")
    for key in ("fext1_db", "fext2_db"):
        if abs(figures[key] - FIGURES["fext_db"]) > FIGURES["fext_tolerance_db"]:
            failures.append(key)
    if figures["pulse_error"] > PULSE["tolerance"]:
        failures.append("pulse")
    return figures, failures, with_pads


def double_series_resistance(text):
    """Double every series resistor of the ladder."""
    body = text.split(".subckt package_channel_series", 1)
    series, rest = body[1].split(".ends package_channel_series", 1)
    series = re.sub(r"^(R\S+ \S+ \S+ )(\S+)$", lambda m: f"{m[1]}{2 * float(m[2]):g}",
                    series, flags=re.M)
    return f"{body[0]}.subckt package_channel_series{series}.ends package_channel_series{rest}"


def drop_receive_pad(text):
    """Remove the victim's pad at rx."""
    return re.sub(r"^Cpad_rx .*\n", "", text, flags=re.M)


PLANTED = {
    "doubled_resistance": (double_series_resistance, {"trace_loss", "pulse"}),
    "missing_rx_pad": (drop_receive_pad, {"fext1_db", "pulse"}),
}


@pytest.fixture(scope="module")
def product():
    text = read_netlist(ROOT / CASE["netlist"]["path"])
    return text, evaluate(text, "product")


def test_figures_and_pulse(product):
    _, (figures, failures, _) = product
    report(f"product: NEXT at 8 GHz {figures['next1_db']:.2f} dB (reported, not bound)")
    assert not failures, f"package_channel fails {failures}: {figures}"


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_error_is_caught(product, name):
    text, (_, _, reference) = product
    plant, expected = PLANTED[name]
    planted = plant(text)
    assert planted != text, f"{name} changed nothing"
    report(f"{name}: deliberate error planted in a copy of the netlist")
    _, failures, _ = evaluate(planted, name, reference)
    assert expected <= set(failures), f"{name} escaped {expected - set(failures)}"


def test_missing_netlist_fails(tmp_path):
    report("missing netlist")
    with pytest.raises(AssertionError):
        read_netlist(tmp_path / "package_channel.spice")


def test_garbled_netlist_fails(product):
    text, _ = product
    report("garbled netlist")
    garbled = text[:len(text) // 2]
    with pytest.raises(RuntimeError):
        sweep(garbled, "garbled_ac")
