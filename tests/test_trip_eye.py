"""Known-answer tests for the selector eye at the pre-driver trip points"""
import pathlib
import sys
import tomllib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "tx"))
import tx  # noqa: E402
import trip_eye  # noqa: E402
from lanemeasure import Eye, MeasureError  # noqa: E402

CASES = tomllib.loads((ROOT / "tests" / "cases" / "trip_eye.toml").read_text())
TRAPEZOID = CASES["trapezoid"]
SWEEP = CASES["sweep"]


def trapezoid(bits, low=0.0, high=1.0):
    """Bits with linear edges centred on each boundary."""
    ui, t_first, edge = TRAPEZOID["ui"], TRAPEZOID["t_first"], TRAPEZOID["edge"] * TRAPEZOID["ui"]
    time, values = [0.0], [high if bits[0] else low]
    for index, bit in enumerate(bits):
        start = t_first + index * ui
        level = high if bit else low
        time += [start + edge / 2, start + ui - edge / 2]
        values += [level, level]
    time.append(t_first + len(bits) * ui + ui)
    values.append(values[-1])
    return numpy.array(time), numpy.array(values)


def chain_sweep(trip):
    """Input levels and the output of a non-inverting chain that trips at `trip`."""
    levels = numpy.arange(0, SWEEP["vdd"] + SWEEP["step"] / 2, SWEEP["step"])
    return levels, SWEEP["vdd"] / 2 * (1 + numpy.tanh((levels - trip) / 0.02))


# eye at a fixed threshold

@pytest.mark.parametrize("index", range(len(TRAPEZOID["thresholds"])))
def test_eye_at_a_threshold(index):
    bits = numpy.array(TRAPEZOID["bits"])
    time, values = trapezoid(bits)
    threshold = TRAPEZOID["thresholds"][index]
    eye = trip_eye.eye_at(time, values, bits, TRAPEZOID["t_first"], TRAPEZOID["ui"], threshold)
    print(f"threshold {threshold} V: width {eye.width_ui:.4f} UI, height {eye.height_v:.4f} V")
    assert eye.width_ui == pytest.approx(TRAPEZOID["widths"][index], abs=TRAPEZOID["width_tolerance"])
    assert eye.height_v == pytest.approx(TRAPEZOID["heights"][index], abs=TRAPEZOID["height_tolerance"])
    assert eye.threshold_v == threshold


def test_eye_outside_the_swing_is_closed():
    bits = numpy.array(TRAPEZOID["bits"])
    time, values = trapezoid(bits)
    eye = trip_eye.eye_at(time, values, bits, TRAPEZOID["t_first"], TRAPEZOID["ui"], 1.2)
    print(f"threshold above the swing: width {eye.width_ui} UI, height {eye.height_v:.3f} V")
    assert eye.width_ui == 0.0
    assert eye.height_v < 0


def test_eye_with_inverted_bits_is_closed():
    bits = numpy.array(TRAPEZOID["bits"])
    time, values = trapezoid(bits)
    eye = trip_eye.eye_at(time, values, 1 - bits, TRAPEZOID["t_first"], TRAPEZOID["ui"], 0.5)
    print(f"inverted bits: width {eye.width_ui} UI")
    assert eye.width_ui == 0.0


def test_eye_fails_on_a_garbled_record():
    bits = numpy.array(TRAPEZOID["bits"])
    time, values = trapezoid(bits)
    values[5] = numpy.nan
    with pytest.raises(MeasureError):
        trip_eye.eye_at(time, values, bits, TRAPEZOID["t_first"], TRAPEZOID["ui"], 0.5)
    with pytest.raises(MeasureError):
        trip_eye.eye_at(time, values[:-1] * 0 + 0.5, bits, TRAPEZOID["t_first"], TRAPEZOID["ui"], 0.5)
    with pytest.raises(MeasureError):
        trip_eye.eye_at(time, trapezoid(bits)[1], bits, TRAPEZOID["t_first"], TRAPEZOID["ui"], None)


# trip points

def test_trip_points_of_each_chain():
    in_levels, up = chain_sweep(SWEEP["up_trip"])
    inb_levels, down = chain_sweep(SWEEP["down_trip"])
    sweeps = {"in": (in_levels, {"up": up, "down": numpy.zeros_like(up)}),
              "inb": (inb_levels, {"up": numpy.full_like(down, SWEEP["vdd"]), "down": down})}
    trips = trip_eye.trip_points(sweeps, SWEEP["vdd"])
    print(f"trip points: {trips}")
    assert trips["up"][0] == "in" and trips["down"][0] == "inb"
    assert trips["up"][1] == pytest.approx(SWEEP["up_trip"], abs=SWEEP["tolerance"])
    assert trips["down"][1] == pytest.approx(SWEEP["down_trip"], abs=SWEEP["tolerance"])


def test_trip_points_follow_a_swapped_chain():
    levels, up = chain_sweep(SWEEP["up_trip"])
    _, down = chain_sweep(SWEEP["down_trip"])
    flat = numpy.zeros_like(up)
    sweeps = {"in": (levels, {"up": flat, "down": down}), "inb": (levels, {"up": up, "down": flat})}
    trips = trip_eye.trip_points(sweeps, SWEEP["vdd"])
    print(f"swapped chains: {trips}")
    assert trips["up"][0] == "inb" and trips["down"][0] == "in"
    assert trips["up"][1] == pytest.approx(SWEEP["up_trip"], abs=SWEEP["tolerance"])
    assert trips["down"][1] == pytest.approx(SWEEP["down_trip"], abs=SWEEP["tolerance"])


def test_trip_points_fail_without_an_input():
    levels, up = chain_sweep(SWEEP["up_trip"])
    flat = numpy.zeros_like(up)
    print("one swept pin, then a pin that moves no chain, then two pins on one chain")
    with pytest.raises(MeasureError):
        trip_eye.trip_points({"in": (levels, {"up": up, "down": flat})}, SWEEP["vdd"])
    with pytest.raises(MeasureError):
        trip_eye.trip_points({"in": (levels, {"up": up, "down": flat}),
                              "inb": (levels, {"up": flat, "down": flat})}, SWEEP["vdd"])
    with pytest.raises(MeasureError):
        trip_eye.trip_points({"in": (levels, {"up": up, "down": flat}),
                              "inb": (levels, {"up": up, "down": flat})}, SWEEP["vdd"])


def test_trip_points_fail_on_a_garbled_sweep():
    levels, up = chain_sweep(SWEEP["up_trip"])
    _, down = chain_sweep(SWEEP["down_trip"])
    flat = numpy.zeros_like(up)
    garbled = up.copy()
    garbled[100] = numpy.nan
    twice = numpy.where(levels > 0.6, 0.0, up)
    for bad in (garbled, twice, up[:-5]):
        with pytest.raises(MeasureError):
            trip_eye.trip_points({"in": (levels, {"up": bad, "down": flat}),
                                  "inb": (levels, {"up": flat, "down": down})}, SWEEP["vdd"])


# worst of the chain eyes

@pytest.mark.parametrize("order", [("up", "down"), ("down", "up")])
def test_worst_picks_each_figure_in_both_orders(order):
    narrow, wide = CASES["worst"]["narrow"], CASES["worst"]["wide"]
    eyes = {order[0]: Eye(narrow[0], narrow[1], 0.5, 0.4), order[1]: Eye(wide[0], wide[1], 0.5, 0.4)}
    (width, width_chain), (height, height_chain) = trip_eye.worst(eyes)
    print(f"{order}: width {width} UI from {width_chain}, height {height} V from {height_chain}")
    assert (width, width_chain) == (narrow[1], order[0])
    assert (height, height_chain) == (wide[0], order[1])
    reordered = dict(reversed(list(eyes.items())))
    assert trip_eye.worst(reordered) == trip_eye.worst(eyes)


def test_worst_fails_without_eyes():
    with pytest.raises(MeasureError):
        trip_eye.worst({})


def test_chain_eyes_judge_each_node_at_its_own_trip_point():
    bits = numpy.array(TRAPEZOID["bits"])
    time, high_on_ones = trapezoid(bits)
    _, low_on_ones = trapezoid(1 - bits, low=0.2, high=1.2)
    args = (time, bits, TRAPEZOID["t_first"], TRAPEZOID["ui"])

    # up at 0.3 V and down at 0.65 V, with the second node 0.2 V higher, then the nodes swapped
    for nodes, widths in (({"up": high_on_ones, "down": low_on_ones}, (0.84, 0.96)),
                          ({"up": low_on_ones, "down": high_on_ones}, (0.68, 0.88))):
        eyes = trip_eye.chain_eyes(args[0], nodes, *args[1:], {"up": ("in", 0.3), "down": ("inb", 0.65)})
        print(f"chain eyes: up {eyes['up'].width_ui:.3f} UI, down {eyes['down'].width_ui:.3f} UI")
        assert eyes["up"].width_ui == pytest.approx(widths[0], abs=TRAPEZOID["width_tolerance"])
        assert eyes["down"].width_ui == pytest.approx(widths[1], abs=TRAPEZOID["width_tolerance"])
    with pytest.raises(MeasureError):
        trip_eye.chain_eyes(args[0], {"up": high_on_ones}, *args[1:], {"up": ("in", 0.3), "down": ("inb", 0.65)})
    with pytest.raises(MeasureError):
        trip_eye.chain_eyes(args[0], {"up": high_on_ones, "down": low_on_ones}, *args[1:], {"up": ("in", 0.3)})
    with pytest.raises(MeasureError):
        trip_eye.chain_eyes(args[0], {"up": high_on_ones, "down": numpy.full_like(time, 0.4)}, *args[1:],
                            {"up": ("in", 0.3), "down": ("inb", 0.65)})


# which selector output feeds which pin

def test_predriver_inputs_of_the_data_lane():
    inputs, predriver, lines = tx.predriver_inputs(CASES["lane"]["netlists"], CASES["lane"]["text"])
    print(f"pre-driver inputs {inputs}, lines {lines}")
    assert inputs == {"in": "out", "inb": "outb"}
    assert predriver["up"] == "up" and predriver["down"] == "down"
    assert [line.split()[0] for line in lines] == ["Xpredriver", "Xdriver"]


def test_predriver_inputs_follow_a_swapped_lane():
    text = CASES["lane"]["text"].replace("Xpredriver out outb", "Xpredriver outb out")
    inputs, _, _ = tx.predriver_inputs(CASES["lane"]["netlists"], text)
    print(f"swapped lane: {inputs}")
    assert inputs == {"in": "outb", "inb": "out"}


def test_predriver_inputs_fail_on_a_broken_lane():
    netlists, text = CASES["lane"]["netlists"], CASES["lane"]["text"]
    print("a missing pre-driver, a pre-driver off the selector, a short port list and a missing subcircuit")
    with pytest.raises(MeasureError):
        tx.predriver_inputs(netlists, text.replace("Xpredriver", "Xother"))
    with pytest.raises(tx.BenchError):
        tx.predriver_inputs(netlists, text.replace("Xpredriver out outb", "Xpredriver out x"))
    with pytest.raises(MeasureError):
        tx.predriver_inputs(netlists, text.replace("+ vdd vss tx_predriver", "+ vss tx_predriver"))
    with pytest.raises(MeasureError):
        tx.predriver_inputs(netlists.replace("tx_predriver", "nokit_predriver"), text)


def test_predriver_inputs_of_the_project_lane():
    inputs, _, _ = tx.predriver_inputs(tx.sim.cell_netlists(), tx.DATA_LANE.read_text())
    print(f"project lane: {inputs}")
    assert inputs == {"in": "out", "inb": "outb"}
