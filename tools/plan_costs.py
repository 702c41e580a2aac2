#!/usr/bin/env python3
"""Plan costs of the slicer and the driver"""
import argparse
import csv
import math
import pathlib
import re
import sys

import numpy as np
from scipy import optimize, stats

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import lanemeasure  # noqa: E402

Z0 = 50.0
BIT_RATE = 16e9
REFERENCE_MV = 1.0
FIT_LARGEST_MV = 5.0
SAMPLE_AFTER = 25e-12
DECISION_COLUMNS = ["section", "overdrive_mv", "measured", "high_ps", "clock_to_q_ps", "q_at_reset_v",
                    "taken", "right"]


class PlanError(Exception):
    """An input is missing, malformed or out of range."""


# Waveform crossings

def crossings(time, values, level, direction):
    """Times where values cross level upwards (+1) or downwards (-1), interpolated linearly."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise PlanError(f"direction must be +1 or -1, got {direction}")
    v0, v1 = values[index], values[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def first_crossing(time, values, level, start, stop):
    """First crossing of level in either direction between start and stop, or NaN."""
    found = [t for direction in (1, -1) for t in crossings(time, values, level, direction) if start <= t <= stop]
    return min(found) if found else math.nan


# Slicer decisions

def measure_decisions(path, decisions, vdd):
    """Clock to q, q at the reset and the value the retime latch took, for each decision of the schedule."""
    try:
        time, columns = lanemeasure.read_wave(path)
    except lanemeasure.MeasureError as error:
        raise PlanError(str(error)) from None
    missing = [name for name in ("v(clock)", "v(q)", "v(late)") if name not in columns]
    if missing:
        raise PlanError(f"{path} lacks {', '.join(missing)}")
    half = vdd / 2

    # Pair every clock rise with its fall
    rises = crossings(time, columns["v(clock)"], half, 1)
    falls = crossings(time, columns["v(clock)"], half, -1)
    if len(rises) != len(decisions):
        raise PlanError(f"{path}: {len(rises)} clock rises for {len(decisions)} decisions")
    falls = np.array([falls[falls > rise][0] if np.any(falls > rise) else math.nan for rise in rises])
    if not np.all(np.isfinite(falls)):
        raise PlanError(f"{path}: the last clock pulse has no fall")

    rows = []
    for decision, rise, fall in zip(decisions, rises, falls):
        sample_at = rise + decision["period"] + SAMPLE_AFTER
        if sample_at > time[-1]:
            raise PlanError(f"{path} ends before the latch of the decision at {rise:.4g} s is sampled")
        q_cross = first_crossing(time, columns["v(q)"], half, rise, rise + decision["period"])
        taken = int(np.interp(sample_at, time, columns["v(late)"]) > half)
        rows.append({"section": decision["section"], "overdrive_mv": decision["overdrive_mv"],
                     "measured": int(decision["measured"]), "high_ps": (fall - rise) * 1e12,
                     "clock_to_q_ps": (q_cross - rise) * 1e12,
                     "q_at_reset_v": float(np.interp(fall, time, columns["v(q)"])),
                     "taken": taken, "right": int(taken == (decision["overdrive_mv"] > 0))})
    return rows


def write_decisions(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=DECISION_COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def read_decisions(path):
    """Read a decisions table; every column must be there and every number must parse."""
    path = pathlib.Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != DECISION_COLUMNS:
                raise PlanError(f"{path}: columns {reader.fieldnames}, expected {DECISION_COLUMNS}")
            rows = []
            for number, raw in enumerate(reader, start=2):
                try:
                    row = {"section": raw["section"]}
                    for key in ("overdrive_mv", "high_ps", "clock_to_q_ps", "q_at_reset_v"):
                        row[key] = float(raw[key])
                    for key in ("measured", "taken", "right"):
                        row[key] = int(raw[key])
                except (TypeError, ValueError):
                    raise PlanError(f"{path}:{number}: unreadable row {raw}") from None
                rows.append(row)
    except OSError as error:
        raise PlanError(f"cannot read {path}: {error}") from None
    if not rows:
        raise PlanError(f"{path} has no decisions")
    return rows


def measured(rows, section):
    chosen = [row for row in rows if row["section"] == section and row["measured"]]
    if not chosen:
        raise PlanError(f"no measured decisions in section {section}")
    return chosen


def regeneration_delay(overdrive_mv, t0_ps, tau_ps, offset_mv):
    """Clock to q of a regenerative latch: t = t0 + tau ln(V1 / |dV - Vos|), with V1 = 1 mV."""
    return t0_ps + tau_ps * np.log(REFERENCE_MV / np.abs(np.asarray(overdrive_mv, float) - offset_mv))


def fit_regeneration(rows, section):
    """Fit t0, tau and the offset to the finite clock-to-q figures at overdrives up to FIT_LARGEST_MV."""
    points = [(row["overdrive_mv"], row["clock_to_q_ps"]) for row in measured(rows, section)
              if abs(row["overdrive_mv"]) <= FIT_LARGEST_MV and math.isfinite(row["clock_to_q_ps"])]
    if len(points) < 4 or len({np.sign(size) for size, _ in points}) < 2:
        raise PlanError(f"section {section}: {len(points)} timed decisions, both signs needed for a fit")
    sizes, delays = np.array(points).T

    # Keep the offset between the nearest timed overdrives of either sign, which went their own way
    lowest, highest = np.max(sizes[sizes < 0]), np.min(sizes[sizes > 0])
    start = (float(np.median(delays)), 3.0, 0.5 * (lowest + highest))
    bounds = ([-np.inf, 0.0, lowest + 1e-3 * (highest - lowest)], [np.inf, np.inf, highest - 1e-3 * (highest - lowest)])
    (t0, tau, offset), _ = optimize.curve_fit(regeneration_delay, sizes, delays, p0=start, bounds=bounds)
    residual = delays - regeneration_delay(sizes, t0, tau, offset)
    return {"t0_ps": t0, "tau_ps": tau, "offset_mv": offset, "rms_ps": float(np.sqrt(np.mean(residual ** 2))),
            "points": len(points)}


def smallest_resolved_mv(rows, section):
    """Smallest overdrive at and above which every decision of the section reached the latch right."""
    chosen = measured(rows, section)
    sizes = sorted({abs(row["overdrive_mv"]) for row in chosen})
    resolved = math.nan
    for size in reversed(sizes):
        if not all(row["right"] for row in chosen if abs(row["overdrive_mv"]) == size):
            break
        resolved = size
    return resolved


def section_high_ps(rows, section):
    return float(np.median([row["high_ps"] for row in measured(rows, section)]))


def latest_right_ps(rows, section, sign):
    """Latest clock to q of one sign that the latch still took right, or NaN."""
    times = [row["clock_to_q_ps"] for row in measured(rows, section)
             if row["right"] and np.sign(row["overdrive_mv"]) == sign and math.isfinite(row["clock_to_q_ps"])]
    return max(times) if times else math.nan


def window_ps(rows, sections):
    """Time the decision had at least: the latest right clock to q, of the slower direction and section.

    q rises and falls through different devices, so each direction shows its own time, and the decision
    is bounded by the shorter of the two in every section.
    """
    shown = [latest_right_ps(rows, section, sign) for section in sections for sign in (1, -1)]
    if any(math.isnan(value) for value in shown):
        raise PlanError(f"a direction of {', '.join(sections)} has no decision taken right")
    return min(shown)


def extension_ps(rows, sections):
    """How long after the clock falls q can still finish and be taken, for q rising and q falling.

    Each section shows at least its latest right clock to q less its high time, so each direction keeps
    the largest of these, and the decision is bounded by the smaller direction.
    """
    directions = {}
    for sign in (1, -1):
        shown = [latest_right_ps(rows, section, sign) - section_high_ps(rows, section) for section in sections]
        shown = [value for value in shown if not math.isnan(value)]
        if not shown:
            raise PlanError(f"no decision of sign {sign:+d} reached the latch right")
        directions[sign] = max(shown)
    return min(directions.values()), directions


def overdrive_for_time_mv(time_ps, t0_ps, tau_ps):
    """Effective overdrive that the fitted latch resolves in exactly time_ps."""
    return REFERENCE_MV * math.exp(-(time_ps - t0_ps) / tau_ps)


def log10_metastable(eye_height_mv, offset_mv, resolved_mv, noise_mv):
    """log10 of the chance that a decision lands within resolved_mv of the threshold.

    Every sample is placed at the inner edge of the eye, eye_height_mv / 2 less the residual offset from
    the threshold, which bounds the chance from above, and Gaussian input noise of noise_mv rms is added.
    """
    for name, value in (("eye height", eye_height_mv), ("resolved overdrive", resolved_mv), ("noise", noise_mv)):
        if not (math.isfinite(value) and value > 0):
            raise PlanError(f"{name} must be positive, got {value}")
    distance = eye_height_mv / 2 - abs(offset_mv)
    if distance <= resolved_mv:
        return 0.0
    near = stats.norm.logsf((distance - resolved_mv) / noise_mv)
    far = stats.norm.logsf((distance + resolved_mv) / noise_mv)
    return (near + math.log1p(-math.exp(far - near))) / math.log(10)


# Driver echo

def read_params(path):
    """Scalars and tables of a model parameter file; the step tables and their spacing must be there."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlanError(f"cannot read {path}: {error}") from None
    scalars, tables = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+)(?:\[(\d+)\])?\s+(\S+)", line.strip())
        if not match:
            raise PlanError(f"{path}:{number}: unreadable line {line!r}")
        try:
            value = float(match[3])
        except ValueError:
            raise PlanError(f"{path}:{number}: {match[3]!r} is not a number") from None
        if match[2] is None:
            scalars[match[1]] = value
        else:
            tables.setdefault(match[1], {})[int(match[2])] = value
    for key in ("ui_ps", "step_dt_ps", "step_points"):
        if key not in scalars:
            raise PlanError(f"{path} has no {key}")
    arrays = {}
    for name in ("rise_step", "fall_step"):
        table = tables.get(name, {})
        if sorted(table) != list(range(int(scalars["step_points"]))):
            raise PlanError(f"{path}: {name} does not hold entries 0 to {int(scalars['step_points']) - 1}")
        arrays[name] = np.array([table[i] for i in range(len(table))])
    return scalars, arrays


def channel_section():
    sys.path.insert(0, str(ROOT / "channel"))
    import fit_channel
    return fit_channel, fit_channel.fit()[1]


def lane_transfer(frequencies, source_ohm, load_ohm, cap_scale, channel=None):
    """Far-end victim voltage over the source voltage, with every line driven through source_ohm.

    The pads (with cap_scale) belong to the channel, so the source is a plain resistor, and its
    reflection coefficient is (Zs - Z0) / (Zs + Z0).
    """
    fit_channel, section = channel or channel_section()
    f = np.atleast_1d(np.asarray(frequencies, float))
    pad = fit_channel.abcd_shunt(1j * 2 * np.pi * f[:, None, None] * fit_channel.PAD_CAPACITANCE * cap_scale
                                 * np.eye(3))
    matrix = pad @ fit_channel.channel_matrix(f, section, pads=False) @ pad
    a, b, c, d = matrix[:, :3, :3], matrix[:, :3, 3:], matrix[:, 3:, :3], matrix[:, 3:, 3:]
    near = (a + b / load_ohm) + source_ohm * (c + d / load_ohm)
    return np.linalg.solve(near, np.broadcast_to(np.eye(3)[:, :1], near.shape[:-2] + (3, 1)))[:, 0, 0]


def resource_step(step, dt, transfer_ratio):
    """Step response after a change of source: the impulse response filtered by the ratio of transfers.

    transfer_ratio(f) is H_new(f) / H_old(f), scaled to 1 at DC so the settled level stays.
    """
    step = np.asarray(step, float)
    count = 1 << int(math.ceil(math.log2(8 * len(step))))
    impulse = np.zeros(count)
    impulse[:len(step)] = np.diff(step, prepend=0.0)
    frequencies = np.fft.rfftfreq(count, dt)
    filtered = np.fft.irfft(np.fft.rfft(impulse) * transfer_ratio(frequencies), count)
    return np.cumsum(filtered)[:len(step)]


def source_ratio(old_ohm, new_ohm, load_ohm, cap_scale, channel=None):
    channel = channel or channel_section()

    def ratio(frequencies):
        old = lane_transfer(frequencies, old_ohm, load_ohm, cap_scale, channel)
        new = lane_transfer(frequencies, new_ohm, load_ohm, cap_scale, channel)
        dc_old = lane_transfer([0.0], old_ohm, load_ohm, cap_scale, channel)[0]
        dc_new = lane_transfer([0.0], new_ohm, load_ohm, cap_scale, channel)[0]
        return (new / old) * (dc_old / dc_new)
    return ratio


def bit_response(rise, fall, ui_points):
    """A lone one: the rising step, and the falling step one UI later."""
    rise, fall = np.asarray(rise, float), np.asarray(fall, float)
    late = np.concatenate([np.zeros(ui_points), fall[:len(fall) - ui_points]])
    return rise + late


def cursors(response, ui_points, main):
    """The response at the main cursor and at every whole UI from it inside the table."""
    first = main % ui_points
    return response[first::ui_points]


def closure_mv(response, reference, ui_points, main):
    """Peak-distortion closure of the difference between two bit responses, summed over all cursors."""
    difference = np.asarray(response) - np.asarray(reference)
    return 1e3 * float(np.sum(np.abs(cursors(difference, ui_points, main))))


def eye_height_mv(response, ui_points):
    """Peak-distortion eye height of a bit response at its best phase: main cursor less every other |cursor|."""
    response = np.asarray(response, float)
    best, phase_best = -math.inf, 0
    for phase in range(ui_points):
        values = response[phase::ui_points]
        main = int(np.argmax(values))
        height = values[main] - (np.sum(np.abs(values)) - abs(values[main]))
        if height > best:
            best, phase_best = height, phase + main * ui_points
    return 1e3 * best, phase_best


def echo_mv(response, reference, ui_points, main, delay_points):
    """The change of the bit response at the cursor nearest the round trip after the main cursor."""
    index = main + int(round(delay_points / ui_points)) * ui_points
    if index >= len(response):
        raise PlanError(f"the round trip lands at {index}, beyond the table's {len(response)} points")
    return 1e3 * float(response[index] - reference[index])


def driver_costs(params_path, source_ohm, load_ohm, cap_scale, in_range=(28.0, 45.0), channel=None):
    """Echo and eye height of the model's steps with their own source and with sources in the plan's range."""
    channel = channel or channel_section()
    fit_channel = channel[0]
    scalars, arrays = read_params(params_path)
    dt = scalars["step_dt_ps"] * 1e-12
    ui = int(round(scalars["ui_ps"] / scalars["step_dt_ps"]))
    round_trip = 2 * fit_channel.DELAY / dt

    def bit(new_ohm):
        ratio = source_ratio(source_ohm, new_ohm, load_ohm, cap_scale, channel)
        return bit_response(resource_step(arrays["rise_step"], dt, ratio),
                            resource_step(arrays["fall_step"], dt, ratio), ui)

    model = bit_response(arrays["rise_step"], arrays["fall_step"], ui)
    matched = bit(Z0)
    height, main = eye_height_mv(model, ui)
    figures = {"source_ohm": source_ohm, "reflection": (source_ohm - Z0) / (source_ohm + Z0),
               "round_trip_ps": round_trip * scalars["step_dt_ps"], "eye_mv": height,
               "echo_mv": echo_mv(model, matched, ui, main, round_trip)}
    for new_ohm in in_range:
        response = bit(new_ohm)
        figures[f"eye_{new_ohm:g}_mv"] = eye_height_mv(response, ui)[0]
        figures[f"echo_{new_ohm:g}_mv"] = echo_mv(response, matched, ui, main, round_trip)
    return figures


# Command line

def pairs(items, kind=float):
    """CORNER=VALUE arguments as a dictionary."""
    result = {}
    for item in items:
        corner, separator, value = item.partition("=")
        if not separator:
            raise PlanError(f"expected CORNER=VALUE, got {item!r}")
        try:
            result[corner] = kind(value)
        except ValueError:
            raise PlanError(f"{item!r}: {value!r} is not a number") from None
    return result


def slicer_main(args):
    eyes, runs = pairs(args.eye), pairs(args.run, str)
    for corner, folder in runs.items():
        if corner not in eyes:
            raise PlanError(f"no eye height given for {corner}")
        print(f"plan_costs: slicer at {corner} from {folder}", flush=True)
        rows = read_decisions(pathlib.Path(folder) / "decisions.csv")
        sections = [name for name in dict.fromkeys(row["section"] for row in rows) if name != "long"]
        probes = [name for name in sections if name.startswith("probe")]
        long_fit = fit_regeneration(rows, "long")
        lane_fit = fit_regeneration(rows, "lane")
        window = window_ps(rows, ["lane", "lane_short"])
        extension, directions = extension_ps(rows, probes) if probes else (math.nan, {1: math.nan, -1: math.nan})
        resolved = overdrive_for_time_mv(window, lane_fit["t0_ps"], lane_fit["tau_ps"])
        log_chance = log10_metastable(eyes[corner], args.offset_mv, resolved, args.noise_mv)
        figures = {
            "tau_ps": long_fit["tau_ps"], "t0_ps": long_fit["t0_ps"], "offset_mv": long_fit["offset_mv"],
            "fit_rms_ps": long_fit["rms_ps"], "lane_tau_ps": lane_fit["tau_ps"], "lane_t0_ps": lane_fit["t0_ps"],
            "lane_offset_mv": lane_fit["offset_mv"], "lane_fit_rms_ps": lane_fit["rms_ps"],
            "clock_to_q_2mv_ps": float(regeneration_delay(2.0, long_fit["t0_ps"], long_fit["tau_ps"], 0.0)),
            "extension_rising_ps": directions[1], "extension_falling_ps": directions[-1],
            "window_ps": window, "resolved_mv": resolved, "log10_metastable": log_chance,
            "log10_metastable_per_s": log_chance + math.log10(BIT_RATE),
        }
        for section in sections:
            figures[f"{section}_high_ps"] = section_high_ps(rows, section)
            figures[f"{section}_smallest_right_mv"] = smallest_resolved_mv(rows, section)
        for name, value in figures.items():
            print(f"{corner}_{name} = {value:.6g}")


def driver_main(args):
    import sim
    sources = pairs(args.source)
    channel = channel_section()
    for corner, source_ohm in sources.items():
        params = sim.corner_values(corner)["params"]
        path = pathlib.Path(args.params) / f"{corner}.txt"
        print(f"plan_costs: driver at {corner} from {path}", flush=True)
        figures = driver_costs(path, source_ohm, Z0 * params["res_scale"], params["cap_scale"], channel=channel)
        for name, value in figures.items():
            print(f"{corner}_{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="what the slicer's resolve time and the driver's source cost")
    commands = parser.add_subparsers(dest="command", required=True)
    slicer = commands.add_parser("slicer", help="regeneration fit, window and metastable decisions")
    slicer.add_argument("--run", action="append", required=True, help="CORNER=FOLDER of a resolve sweep")
    slicer.add_argument("--eye", action="append", required=True, help="CORNER=HEIGHT_MV of the eye at the slicer")
    slicer.add_argument("--noise-mv", type=float, required=True, help="input noise, rms")
    slicer.add_argument("--offset-mv", type=float, required=True, help="residual offset after trim")
    driver = commands.add_parser("driver", help="echo and eye height against a source in the plan's range")
    driver.add_argument("--source", action="append", required=True, help="CORNER=OHM of the driver's source")
    driver.add_argument("--params", default=str(ROOT / "model" / "params"), help="folder of the parameter files")
    args = parser.parse_args()
    try:
        (slicer_main if args.command == "slicer" else driver_main)(args)
    except PlanError as error:
        sys.exit(f"plan_costs: {error}")


if __name__ == "__main__":
    main()
