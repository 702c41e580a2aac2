"""Known-answer tests for the offset bench"""
import pathlib
import sys
import tomllib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "offset"))
import offset  # noqa: E402

TRIM = tomllib.loads((ROOT / "tests" / "cases" / "offset_trim.toml").read_text())
RAMP = tomllib.loads((ROOT / "tests" / "cases" / "offset_trip.toml").read_text())["ramp"]
SEARCH = tomllib.loads((ROOT / "tests" / "cases" / "offset_search.toml").read_text())
COLUMNS = ["v(in)", "v(reference)", "v(clock)", "v(q)"]


def ideal_levels():
    return TRIM["dac"]["step"] * numpy.arange(offset.CODES)


def ramp_record(trip=RAMP["trip"], invert=False):
    """Clock, slow ramp and a slicer that reads 1 above its trip point, on a 1 ps grid."""
    period, supply = RAMP["period"], RAMP["supply"]
    cycles = RAMP["cycles"]
    time = numpy.arange(0, (cycles + 2) * period, 1e-12)
    phase = numpy.mod(time, period)
    clock = numpy.clip(numpy.minimum(phase, period / 2 - phase + 10e-12) / 10e-12, 0, 1) * supply
    start = RAMP["reference"] + RAMP["start"]
    level = start + RAMP["step"] * time / period
    q = numpy.zeros_like(time)
    for edge in numpy.arange(1, cycles + 2) * period - period:
        sampled = numpy.interp(edge + 5e-12, time, level)
        high = (sampled - RAMP["reference"] > trip) != invert
        q[time >= edge + 5e-12 + RAMP["delay"]] = supply if high else 0.0
    reference = numpy.full_like(time, RAMP["reference"])
    return {"time": time, "v(in)": level, "v(reference)": reference, "v(clock)": clock, "v(q)": q}


def write_record(path, record):
    names = ["time"] + COLUMNS
    rows = numpy.column_stack([record[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n"
    path.write_text(text)


def measure(record):
    level, reference, highs = offset.decisions(record, "v(clock)", "v(q)", RAMP["supply"],
                                               inputs=("v(in)", "v(reference)"))
    return offset.trip_point(level - reference, highs)


# trim rule

@pytest.mark.parametrize("case", TRIM["case"], ids=[c["name"] for c in TRIM["case"]])
def test_window_and_centre(case):
    code, window, failed = offset.trim(ideal_levels(), case["offset"], case["low"], case["high"])
    print(f"{case['name']}: window {window}, code {code}, failed {failed}")
    assert failed == case["failed"]
    if "window" in case:
        assert list(window) == case["window"]
        assert code == case["code"]
    else:
        assert code is None


def test_offset_of_opposite_sign_moves_the_window_the_other_way():
    codes = [offset.trim(ideal_levels(), shift, 0.060, 0.2095)[0] for shift in (0.014, 0.0, -0.014)]
    print(f"centres for +14, 0 and -14 mV of offset: {codes}")
    assert codes[0] < codes[1] < codes[2]


def test_trim_refuses_a_short_or_garbled_dac():
    with pytest.raises(offset.BenchError):
        offset.trim(ideal_levels()[:127], 0.0, 0.060, 0.2095)
    levels = ideal_levels()
    levels[40] = numpy.nan
    with pytest.raises(offset.BenchError):
        offset.trim(levels, 0.0, 0.060, 0.2095)
    with pytest.raises(offset.BenchError):
        offset.trim(ideal_levels(), 0.0, 0.2095, 0.060)


# worst pick

def test_worst_in_both_orders():
    values = TRIM["worst"]["values"]
    for order in (values, values[::-1]):
        print(f"worst of {order}: {offset.worst(order)}")
        assert offset.worst(order) == TRIM["worst"]["answer"]
    assert offset.worst([0.002, -0.001]) == 0.002
    assert offset.worst([-0.001, 0.002]) == 0.002


def test_worst_fails_without_values():
    with pytest.raises(offset.BenchError):
        offset.worst([])
    with pytest.raises(offset.BenchError):
        offset.worst([0.001, float("nan")])


# trip point

def test_trip_point_of_a_ramp():
    trip = measure(ramp_record())
    print(f"trip point {1000 * trip:.3f} mV, set {1000 * RAMP['trip']:.3f} mV")
    assert trip == pytest.approx(RAMP["trip"], abs=RAMP["tolerance"])


def test_trip_point_keeps_its_sign():
    trip = measure(ramp_record(trip=-RAMP["trip"]))
    print(f"trip point {1000 * trip:.3f} mV, set {-1000 * RAMP['trip']:.3f} mV")
    assert trip == pytest.approx(-RAMP["trip"], abs=RAMP["tolerance"])


def test_trip_point_fails_on_an_inverted_slicer():
    with pytest.raises(offset.BenchError):
        measure(ramp_record(invert=True))


def test_trip_point_fails_when_the_ramp_misses_it():
    with pytest.raises(offset.BenchError):
        measure(ramp_record(trip=0.5))


def test_trip_point_does_not_depend_on_order():
    levels = numpy.array([0.004, -0.002, 0.001, 0.006, -0.005, 0.002])
    highs = levels > 0.0015
    forward = offset.trip_point(levels, highs)
    backward = offset.trip_point(levels[::-1], highs[::-1])
    print(f"trip point {forward} forward, {backward} backward")
    assert forward == backward == pytest.approx(0.0015)


def test_trip_point_from_a_written_record(tmp_path):
    path = tmp_path / "ramp.txt"
    write_record(path, ramp_record())
    record = offset.read_record(path, COLUMNS)
    trip = measure(record)
    print(f"trip point from the file {1000 * trip:.3f} mV")
    assert trip == pytest.approx(RAMP["trip"], abs=RAMP["tolerance"])


# missing or garbled records

def test_missing_record_fails(tmp_path):
    with pytest.raises(offset.BenchError):
        offset.read_record(tmp_path / "none.txt", COLUMNS)


def test_record_without_a_column_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    write_record(path, ramp_record())
    text = path.read_text().replace("v(q)", "v(qb)", 1)
    path.write_text(text)
    with pytest.raises(offset.BenchError):
        offset.read_record(path, COLUMNS)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    write_record(path, ramp_record())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(offset.BenchError):
        offset.read_record(path, COLUMNS)
    lines[100] = " ".join(lines[101].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(offset.BenchError):
        offset.read_record(path, COLUMNS)


def test_output_between_levels_fails():
    record = ramp_record()
    record["v(q)"] = numpy.full_like(record["time"], RAMP["supply"] / 2)
    with pytest.raises(offset.BenchError):
        measure(record)


def test_one_unresolved_decision_is_dropped():
    record = ramp_record()
    period = RAMP["period"]
    middle = (record["time"] > 20.5 * period) & (record["time"] < 21.5 * period)
    record["v(q)"][middle] = RAMP["supply"] / 2
    trip = measure(record)
    print(f"trip point with one decision unresolved {1000 * trip:.3f} mV")
    assert trip == pytest.approx(RAMP["trip"], abs=2 * RAMP["tolerance"])


def test_dac_levels_file(tmp_path):
    path = tmp_path / "levels.txt"
    rows = [f"{code}\t{0.0035 * code:.9e}\t{0.0035 * code + 1e-4:.9e}" for code in range(offset.CODES)]
    path.write_text("Index   level_even      level_odd\n" + "\n".join(rows) + "\n")
    levels = offset.read_levels(path)
    assert levels["even"][37] == pytest.approx(0.1295)
    assert levels["odd"][37] == pytest.approx(0.1296)
    path.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(offset.BenchError):
        offset.read_levels(path)
    path.write_text("\n".join(rows[:5] + ["5\t0.0175\tnan(x)"] + rows[6:]) + "\n")
    with pytest.raises(offset.BenchError):
        offset.read_levels(path)
    with pytest.raises(offset.BenchError):
        offset.read_levels(tmp_path / "none.txt")


# mismatch draw

NETLIST = """.subckt strongarm_slicer in reference clock enable q qb vdd vss
Nin drain_in in tail vdd pmos_slvt l=21n nfin=8
Nref drain_ref reference tail vdd pmos_slvt l=21n nfin=8
Cwire_in in vss {0.15f*wire_scale}
.ends
.subckt reference_dac code0 out vdd vss
Nswitchp0 leg0 codeb0 vdd vdd pmos_lvt l=21n nfin=120
Rleg0 leg0 out {39950*res_scale} m=1
.ends
"""


def test_mismatch_draw_is_fixed_and_per_device():
    first = offset.mismatch_copies(NETLIST, 7)
    assert first == offset.mismatch_copies(NETLIST, 7)
    assert first != offset.mismatch_copies(NETLIST, 8)
    for name in ("strongarm_slicer_even", "strongarm_slicer_odd", "reference_dac_even", "reference_dac_odd"):
        assert f".subckt {name} " in first
    devices = [line for line in first.splitlines() if line.startswith("N")]
    assert len(devices) == 6 and all("delvtrand=" in line for line in devices)
    assert not any("delvtrand" in line for line in first.splitlines() if line[0] in "CR")


def test_mismatch_sigma():
    netlist = NETLIST.replace("Nref", "\n".join(f"Nextra{i} a b c vdd pmos_slvt l=21n nfin=2" for i in range(200))
                              + "\nNref")
    draws = [float(line.split("delvtrand=")[1]) for line in offset.mismatch_copies(netlist, 3).splitlines()
             if "delvtrand=" in line]
    sigma = numpy.std(draws)
    print(f"{len(draws)} draws, sigma {1000 * sigma:.2f} mV")
    assert sigma == pytest.approx(offset.SIGMA, rel=0.15)
    assert abs(numpy.mean(draws)) < 0.2 * offset.SIGMA


# window by bisection

BISECT = TRIM["bisect"]


def solver(tables, log=None):
    """A stand-in for the DAC decks that reads the levels of each side from a table."""
    def solve(pairs, round_number):
        if log is not None:
            log.append(pairs)
        return {side: [tables[side][pair[index]] for pair in pairs] for index, side in enumerate(offset.SLICERS)}
    return solve


@pytest.mark.parametrize("case", TRIM["case"], ids=[c["name"] for c in TRIM["case"]])
def test_window_search_on_a_full_dac_matches_the_rule(case):
    levels = ideal_levels()
    known = dict(enumerate(levels))
    result, needed = offset.window_search(known, case["offset"], case["low"], case["high"])
    print(f"{case['name']}: {result}")
    assert needed == []
    assert result == offset.trim(levels, case["offset"], case["low"], case["high"])


@pytest.mark.parametrize("shift", ["small_shift", "large_shift"])
@pytest.mark.parametrize("case", TRIM["case"], ids=[c["name"] for c in TRIM["case"]])
def test_bisection_matches_the_full_sweep(case, shift):
    drawn = ideal_levels() + 0.0001 * numpy.sin(numpy.arange(offset.CODES))
    nominal = drawn + BISECT[shift]
    tables = {"even": drawn, "odd": drawn - 2e-6}
    offsets = {"even": case["offset"], "odd": -0.5 * case["offset"]}
    windows, solved = offset.search_windows(solver(tables), nominal, offsets, case["low"], case["high"])
    print(f"{case['name']}, nominal {1000 * BISECT[shift]:.3f} mV off: {windows}, {solved} codes solved")
    for side in offset.SLICERS:
        assert list(windows[side]) == ["settled"]
        settled = offset.settled_rule(windows[side]["settled"])
        assert settled == offset.trim(tables[side], offsets[side], case["low"], case["high"])
        assert solved[side] <= BISECT["most_points"]
    if shift == "small_shift" and "window" in case:
        assert max(solved.values()) <= BISECT["warm_points"]


def test_bisection_pairs_the_two_dacs():
    log = []
    tables = {"even": ideal_levels(), "odd": ideal_levels() + 0.0035 * 9}
    offsets = {"even": 0.014, "odd": -0.014}
    windows, _ = offset.search_windows(solver(tables, log), ideal_levels(), offsets, 0.060, 0.2095)
    print(f"pairs {log}, windows {windows}")
    assert windows["even"]["settled"] == (14, 55)
    assert windows["odd"]["settled"] == (13, 54)
    assert all(len(pair) == 2 for pairs in log for pair in pairs)
    assert log[0][0] == (13, 21)


def test_bisection_fails_on_a_non_monotonic_dac():
    drawn = ideal_levels()
    drawn[17], drawn[18] = drawn[18], drawn[17]
    tables = {"even": drawn, "odd": ideal_levels()}
    with pytest.raises(offset.BenchError):
        offset.search_windows(solver(tables), ideal_levels(), {"even": 0.0, "odd": 0.0}, 0.060, 0.2095)
    known = {10: 0.05, 20: 0.04}
    with pytest.raises(offset.BenchError):
        offset.edge(known, lambda level: level > 0.045)


def test_bisection_fails_on_garbled_levels():
    drawn = ideal_levels()
    drawn[18] = numpy.nan
    tables = {"even": drawn, "odd": ideal_levels()}
    with pytest.raises(offset.BenchError):
        offset.search_windows(solver(tables), ideal_levels(), {"even": 0.0, "odd": 0.0}, 0.060, 0.2095)
    with pytest.raises(offset.BenchError):
        offset.edge({130: 0.4}, lambda level: level > 0.1)
    with pytest.raises(offset.BenchError):
        offset.window_search(dict(enumerate(ideal_levels())), 0.0, 0.2095, 0.060)


def test_bisection_fails_on_a_short_answer():
    def solve(pairs, round_number):
        return {"even": [0.1] * (len(pairs) - 1), "odd": [0.1] * len(pairs)}
    with pytest.raises(offset.BenchError):
        offset.search_windows(solve, ideal_levels(), {"even": 0.0, "odd": 0.0}, 0.060, 0.2095)


def test_bisection_fails_when_it_does_not_settle():
    with pytest.raises(offset.BenchError):
        offset.search_windows(solver({"even": ideal_levels(), "odd": ideal_levels()}), ideal_levels() + 0.1,
                              {"even": 0.0, "odd": 0.0}, 0.060, 0.2095, rounds=2)


def test_edge_at_both_ends():
    known = {0: 0.01, 127: 0.45}
    assert offset.edge(known, lambda level: level > 0.0) == (0, None)
    assert offset.edge(known, lambda level: level > 1.0) == (128, None)
    assert offset.edge(known, lambda level: level > 0.2) == (None, 63)
    assert offset.edge({}, lambda level: level > 0.2) == (None, 63)


def test_dac_levels_file_of_one_side(tmp_path):
    path = tmp_path / "levels.txt"
    rows = [f"{code}\t{0.0035 * code:.9e}" for code in range(offset.CODES)]
    path.write_text("Index   level_even\n" + "\n".join(rows) + "\n")
    levels = offset.read_levels(path, sides=("even",))
    assert list(levels) == ["even"]
    assert levels["even"][37] == pytest.approx(0.1295)
    with pytest.raises(offset.BenchError):
        offset.read_levels(path)
    with pytest.raises(offset.BenchError):
        offset.read_levels(path, count=4, sides=("even",))


# reference search with the DAC's dynamics

def search_levels():
    return SEARCH["dac"]["step"] * numpy.arange(offset.CODES)


def run_search(case, tau=SEARCH["dac"]["tau"], levels=None, timing=offset.TIMING):
    levels = search_levels() if levels is None else levels
    result = offset.reference_search(levels, case["offset"], case["low"], case["high"], tau, timing)
    print(f"{case.get('name', 'case')} at {1e9 * tau:.4g} ns: code {result[0]}, up {result[1]}, "
          f"down {result[2]}, failed {result[3]}")
    return result


def test_lag_in_the_middle_of_a_sweep():
    step, lag = SEARCH["dac"]["step"], SEARCH["lag"]
    references = offset.sweep_references(search_levels(), SEARCH["dac"]["tau"])
    code = lag["code"]
    up = (references["up"][code] - step * code) / step
    down = (references["down"][code] - step * code) / step
    print(f"lag at code {code}: up {up} codes, down {down} codes")
    assert up == pytest.approx([-lag["first"], -lag["last"]], abs=lag["tolerance"])
    assert down == pytest.approx([lag["first"], lag["last"]], abs=lag["tolerance"])


def test_hold_starts_from_the_lock_code():
    step, tau = SEARCH["dac"]["step"], SEARCH["dac"]["tau"]
    references = offset.sweep_references(search_levels(), tau)
    timing = offset.TIMING
    residual = references["up"][0, 0] / (step * timing.lock)
    expected = SEARCH["lag"]["hold_share"] * numpy.exp(-timing.uncounted * timing.word / tau)
    print(f"share of the lock code's level left at code 0: {residual:.4g}, expected {expected:.4g}")
    assert residual == pytest.approx(expected, rel=0.01)
    top = references["down"][offset.CODES - 1] / (step * (offset.CODES - 1))
    assert top == pytest.approx([1.0, 1.0], abs=1e-4)


@pytest.mark.parametrize("case", SEARCH["case"] + SEARCH["even"],
                         ids=[c["name"] for c in SEARCH["case"] + SEARCH["even"]])
def test_settled_dac_gives_the_settled_window(case):
    code, up, down, failed = run_search(case, SEARCH["dac"]["settled_tau"])
    settled = offset.trim(search_levels(), case["offset"], case["low"], case["high"])
    assert list(up) == list(down) == case["settled"] == list(settled[1])
    assert settled[0] == case["settled_code"]
    assert code == (case["code"] if case in SEARCH["even"] else case["settled_code"])
    assert not failed


@pytest.mark.parametrize("case", SEARCH["even"], ids=[c["name"] for c in SEARCH["even"]])
def test_even_settled_window_rounds_one_code_above_the_settled_rule(case):
    code, up, _, _ = run_search(case, SEARCH["dac"]["settled_tau"])
    length = up[1] - up[0] + 1
    assert length % 2 == 0
    assert code == up[0] + length // 2 == case["settled_code"] + 1


@pytest.mark.parametrize("case", SEARCH["case"], ids=[c["name"] for c in SEARCH["case"]])
def test_lag_moves_the_up_window_up_and_the_down_window_down(case):
    code, up, down, failed = run_search(case)
    settled = case["settled"]
    assert list(up) == case["up"]
    assert list(down) == case["down"]
    assert code == case["code"]
    assert not failed
    up_shift = 0.5 * (up[0] + up[1] - settled[0] - settled[1])
    down_shift = 0.5 * (down[0] + down[1] - settled[0] - settled[1])
    print(f"up window {up_shift:+.1f} codes, down window {down_shift:+.1f} codes from the settled one")
    assert 1.0 <= up_shift <= 2.0
    assert -2.0 <= down_shift <= -1.0
    assert abs(code - case["settled_code"]) <= 1


@pytest.mark.parametrize("case", SEARCH["case"], ids=[c["name"] for c in SEARCH["case"]])
def test_doubled_time_constant_moves_the_windows_further(case):
    _, up, down, _ = run_search(case, 2 * SEARCH["dac"]["tau"])
    assert list(up) == case["double_tau_up"]
    assert list(down) == case["double_tau_down"]
    assert list(up) != case["up"] and list(down) != case["down"]


def test_shifted_dac_with_the_opposite_offset_gives_the_same_windows():
    case = SEARCH["case"][0]
    shifted = search_levels() + 0.010
    moved = dict(case, offset=case["offset"] - 0.010)
    assert run_search(moved, levels=shifted)[1:3] == run_search(case)[1:3]


@pytest.mark.parametrize("case", SEARCH["flagged"], ids=[c["name"] for c in SEARCH["flagged"]])
def test_window_at_an_end_or_empty_is_flagged(case):
    for tau in (SEARCH["dac"]["settled_tau"], SEARCH["dac"]["tau"]):
        code, up, down, failed = run_search(case, tau)
        assert failed
        if "touches" not in case:
            assert code is None and up == down == (None, None)
        elif case["touches"] == 0:
            assert up[0] == 0
        else:
            assert down[1] == case["touches"] == offset.CODES - 1


def test_tie_keeps_the_first_run_in_each_sweep():
    tie = SEARCH["tie"]
    levels = search_levels()
    levels[tie["raised"]] = tie["raised_level"]
    code, up, down, failed = run_search(tie, SEARCH["dac"]["settled_tau"], levels)
    assert list(up) == tie["up"]
    assert list(down) == tie["down"]
    assert code == tie["code"]
    assert not failed


def test_chosen_code_is_the_mean_of_the_edges_rounded_half_up():
    assert offset.chosen_code((10, 20), (10, 20)) == (15, False)
    assert offset.chosen_code((10, 21), (10, 21)) == (16, False)
    assert offset.chosen_code((12, 21), (9, 18)) == (15, False)
    assert offset.chosen_code((0, 20), (0, 18)) == (10, True)
    assert offset.chosen_code((5, 127), (3, 127)) == (66, True)
    assert offset.chosen_code((None, None), (3, 40)) == (None, True)
    assert offset.chosen_code((3, 40), (None, None)) == (None, True)


def test_search_refuses_garbled_levels_and_timing():
    case = SEARCH["case"][0]
    garbled = search_levels()
    garbled[50] = numpy.nan
    for levels in (search_levels()[:127], garbled, ["x"] * offset.CODES, numpy.ones((2, offset.CODES))):
        with pytest.raises(offset.BenchError):
            run_search(case, levels=levels)
    for tau in (0.0, -6.4e-9, float("nan"), float("inf"), None):
        with pytest.raises(offset.BenchError):
            run_search(case, tau)
    for timing in (offset.Timing(dwell=0), offset.Timing(dwell=-4), offset.Timing(word=0.0),
                   offset.Timing(word=-1e-9), offset.Timing(uncounted=4), offset.Timing(hold=-1),
                   offset.Timing(lock=128)):
        with pytest.raises(offset.BenchError):
            run_search(case, timing=timing)
    with pytest.raises(offset.BenchError):
        run_search(dict(case, low=case["high"], high=case["low"]))


# search by bisection with the nominal lag

@pytest.mark.parametrize("shift", ["small_shift", "large_shift"])
@pytest.mark.parametrize("case", SEARCH["case"] + SEARCH["flagged"],
                         ids=[c["name"] for c in SEARCH["case"] + SEARCH["flagged"]])
def test_bisection_with_the_nominal_lag_matches_the_full_search(case, shift):
    tau = SEARCH["dac"]["tau"]
    drawn = search_levels() + 2e-6 * numpy.sin(numpy.arange(offset.CODES))
    nominal = drawn + BISECT[shift]
    tables = {"even": drawn, "odd": drawn - 2e-6}
    offsets = {"even": case["offset"], "odd": case["offset"] + 0.0035}
    lags = offset.sweep_lags(nominal, tau)
    windows, solved = offset.search_windows(solver(tables), nominal, offsets, case["low"], case["high"], lags)
    print(f"{case['name']}, nominal {1000 * BISECT[shift]:.3f} mV off: {windows}, {solved} codes solved")
    for side in offset.SLICERS:
        code, failed = offset.chosen_code(windows[side]["up"], windows[side]["down"])
        full = offset.reference_search(tables[side], offsets[side], case["low"], case["high"], tau)
        assert (code, windows[side]["up"], windows[side]["down"], failed) == full
        settled = offset.settled_rule(windows[side]["settled"])
        assert settled == offset.trim(tables[side], offsets[side], case["low"], case["high"])
        assert solved[side] <= 3 * BISECT["most_points"]
    if shift == "small_shift" and case in SEARCH["case"]:
        assert max(solved.values()) <= BISECT["warm_search_points"]


def test_bisection_fails_on_a_garbled_lag():
    lags = offset.sweep_lags(search_levels(), SEARCH["dac"]["tau"])
    lags["up"] = lags["up"][:100]
    with pytest.raises(offset.BenchError):
        offset.search_windows(solver({"even": search_levels(), "odd": search_levels()}), search_levels(),
                              {"even": 0.0, "odd": 0.0}, 0.060, 0.2095, lags)
