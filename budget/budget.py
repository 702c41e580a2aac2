#!/usr/bin/env python3
"""Timing budget at 1e-12"""
import argparse
import collections
import json
import math
import pathlib
import re
import sys

import numpy
from scipy import stats

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import lanemeasure  # noqa: E402
import sim  # noqa: E402

UI = 62.5e-12
# The model writes each bit's step origin, which lies this long before the bit's mid-level crossing.
STEP_LEAD = 40e-12
TARGET_BER = 1e-12
PHASES = 250
MIN_BITS = 127
EYE_COLUMN = "v(slicer_in)"

# The StrongARM slicer has no DC operating point that stands for its integration phase, so its own noise is
# an assumption, the figure the slicer resolve-time note uses.
SLICER_DEVICE_NOISE_V = 1e-3
# Stages in no noise run, RX and TX both, as one assumed random jitter.
UNSIMULATED_JITTER_S = 0.5e-12
# The driver's source impedance at the TX end of the channel, matched to the trace.
DRIVER_OHMS = 50.0
NOISE_BAND = (1e6, 100e9)
NOISE_POINTS_PER_DECADE = 20
RECEIVER_NODE = "v(xclock.xreceiver.amplified)"
RECEIVER_STOP = 2e-9

Record = collections.namedtuple("Record", "time values bits t_first ui")
Edges = collections.namedtuple("Edges", "left_s right_s left_slope right_slope threshold_v height_v")


class BudgetError(Exception):
    pass


# eye record

def read_bits(path):
    """Step origins (s) and values of the bits that the model wrote; an unparsed line fails."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read the eye bits {path}: {error}") from None
    times, values = [], []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2 or fields[1] not in ("0", "1"):
            raise BudgetError(f"{path}:{number}: cannot parse {line!r}")
        try:
            instant = float(fields[0])
        except ValueError:
            raise BudgetError(f"{path}:{number}: cannot parse {line!r}") from None
        if not math.isfinite(instant):
            raise BudgetError(f"{path}:{number}: time is not finite")
        times.append(instant)
        values.append(int(fields[1]))
    if not values:
        raise BudgetError(f"{path} holds no bits")
    return numpy.array(times), numpy.array(values, dtype=numpy.uint8)


def read_record(wave_path, bits_path, ui=UI, lead=STEP_LEAD):
    """The model's slicer input and the bits whose eye lies wholly inside it, from its first mid-level crossing."""
    try:
        time, columns = lanemeasure.read_wave(wave_path)
    except lanemeasure.MeasureError as error:
        raise BudgetError(str(error)) from None
    if EYE_COLUMN not in columns:
        raise BudgetError(f"{wave_path} has no {EYE_COLUMN} column")
    origins, bits = read_bits(bits_path)
    gaps = numpy.diff(origins)
    if gaps.size and (numpy.abs(gaps - ui) > 0.25 * ui).any():
        raise BudgetError(f"{bits_path}: bit origins are not one UI apart")

    # Keep each bit whose sampling window, one UI either side, lies inside the record.
    crossings = origins + lead
    inside = (crossings - ui >= time[0]) & (crossings + 2 * ui <= time[-1])
    count = int(inside.sum())
    if count < MIN_BITS:
        raise BudgetError(f"{count} bits lie inside the record {wave_path}, {MIN_BITS} needed")
    kept = bits[inside]
    if kept.all() or not kept.any():
        raise BudgetError("the recorded bits need both ones and zeros")
    return Record(time, columns[EYE_COLUMN], kept, float(crossings[inside][0]), ui)


# deterministic eye

def envelope(record, phases=PHASES):
    """Sampling offsets from -1 to 2 UI, with the lowest one and the highest zero at each."""
    offsets = numpy.arange(-phases, 2 * phases) * record.ui / phases
    starts = record.t_first + numpy.arange(record.bits.size) * record.ui
    ones = record.bits == 1
    lowest_one = numpy.empty(offsets.size)
    highest_zero = numpy.empty(offsets.size)
    for column, offset in enumerate(offsets):
        levels = numpy.interp(starts + offset, record.time, record.values)
        lowest_one[column] = levels[ones].min()
        highest_zero[column] = levels[~ones].max()
    return offsets, lowest_one, highest_zero


def edges(record, phases=PHASES):
    """Deterministic eye edges at the threshold of the tallest opening, and the eye's slope at each."""
    offsets, lowest_one, highest_zero = envelope(record, phases)

    # Find the tallest opening inside the UI and take its middle as the threshold.
    primary = slice(phases, 2 * phases)
    opening = (lowest_one - highest_zero)[primary]
    best = phases + int(numpy.argmax(opening))
    height = float(opening.max())
    if height <= 0:
        raise BudgetError(f"the model's eye is closed ({height * 1e3:.1f} mV at its tallest)")
    threshold = float((lowest_one[best] + highest_zero[best]) / 2)
    margin = numpy.minimum(lowest_one - threshold, threshold - highest_zero)

    # Walk out to the first sample on each side where the eye no longer separates the bits.
    def crossing(direction):
        inner = best
        while margin[inner + direction] > 0:
            inner += direction
            if abs(inner - best) >= phases or not 0 < inner < offsets.size - 1:
                raise BudgetError("the model's eye does not close within one UI of its centre")
        outer = inner + direction
        slope = (margin[inner] - margin[outer]) / (offsets[1] - offsets[0])
        return float(offsets[inner] + direction * margin[inner] / slope), float(slope)

    left, left_slope = crossing(-1)
    right, right_slope = crossing(+1)
    return Edges(left, right, left_slope, right_slope, threshold, height)


# dual-Dirac bathtub

def edge_sigma(jitter_s, noise_v, slope_v_per_s):
    """Total random sigma in time at one eye edge, the noise turned into time by the edge's slope."""
    for name, value in (("jitter", jitter_s), ("noise", noise_v)):
        if not math.isfinite(value) or value < 0:
            raise BudgetError(f"{name} sigma must be finite and not negative, not {value!r}")
    if not slope_v_per_s > 0:
        raise BudgetError(f"the eye's slope at its edge must be positive, not {slope_v_per_s!r}")
    return math.hypot(jitter_s, noise_v / slope_v_per_s)


def bathtub(instants, eye, sigma_left, sigma_right):
    """Bit-error ratio against sampling instant, each edge a Dirac with a Gaussian tail."""
    instants = numpy.asarray(instants, dtype=float)
    return (stats.norm.sf((instants - eye.left_s) / sigma_left)
            + stats.norm.sf((eye.right_s - instants) / sigma_right))


def margin(eye, sigma_left, sigma_right, ber=TARGET_BER):
    """Sampling instants where each tail falls to the target ratio, and the opening between them."""
    if not 0 < ber < 0.5:
        raise BudgetError(f"the target ratio must lie between 0 and 0.5, not {ber!r}")
    q = stats.norm.isf(ber)
    left = eye.left_s + q * sigma_left
    right = eye.right_s - q * sigma_right
    return float(left), float(right), float(right - left)


# noise runs

def noise_total(log, name="onoise_total"):
    """The integrated noise (V rms) that a noise run printed; a missing or garbled figure fails."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BudgetError(f"the noise run printed {len(found)} {name} figures, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise BudgetError(f"cannot parse {name} = {found[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{name} = {value!r} is not a positive noise")
    return value


def noise_control(output, source, printed=""):
    start, stop = NOISE_BAND
    return (f".control\nop\n{printed}noise {output} {source} dec {NOISE_POINTS_PER_DECADE} {start:g} {stop:g}\n"
            "print inoise_total onoise_total\n.endc\n.end\n")


def dac_code_sources(code):
    if not 0 <= code < 128:
        raise BudgetError(f"reference code {code} is outside 0 to 127")
    return "".join(f"Vcode{bit} code{bit} 0 dc {{vdd*{(code >> bit) & 1}}}\n" for bit in range(7))


def slicer_input_deck(reference_code):
    """Noise between the slicer's input and its reference, from the driver's impedance through the channel."""
    return ("* slicer input noise\n"
            "* KLU breaks the noise analysis, so this deck takes the older sparse solver.\n"
            ".options sparse\n"
            f".include $ROOT/spice/package_channel.spice\n"
            "Vsupply vdd 0 dc {vdd}\nVground vss 0 dc 0\n"
            f"Vdriver driver 0 dc 0 ac 1\nRdriver driver tx {DRIVER_OHMS}\n"
            f"Raggressor1 aggressor1_tx 0 {DRIVER_OHMS}\nRaggressor2 aggressor2_tx 0 {DRIVER_OHMS}\n"
            "Xchannel tx pad aggressor1_tx aggressor1_rx aggressor2_tx aggressor2_rx vss package_channel\n"
            "Xtermination pad vdd vss rx_termination\n"
            "Xtermination1 aggressor1_rx vdd vss rx_termination\n"
            "Xtermination2 aggressor2_rx vdd vss rx_termination\n"
            "Rroute pad slicer_in {2*res_scale}\nCroute slicer_in vss {6f*wire_scale}\n"
            + dac_code_sources(reference_code)
            + "Xdac code0 code1 code2 code3 code4 code5 code6 reference vdd vss reference_dac\n"
            "* both slicers in reset, as the input sees them between decisions\n"
            "Vclock clock 0 dc 0\nVenable enable 0 dc {vdd}\n"
            "Xslicer_even slicer_in reference clock enable even evenb vdd vss strongarm_slicer\n"
            "Xslicer_odd slicer_in reference clock enable odd oddb vdd vss strongarm_slicer\n"
            + noise_control("v(slicer_in, reference)", "vdriver"))


def receiver_pad_pwl(time, pad):
    """A PWL source text that starts at the pad's mean level and then replays its record from time 0."""
    mean = float(numpy.mean(pad))
    start = time[0]
    points = [(0.0, mean), (20e-12, mean)] + [(t - start + 40e-12, v) for t, v in zip(time, pad)]
    return "PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


# A 10 Gohm shunt on every node lets the receiver's operating point converge at ss, -40 C and 0.665 V, where it
# failed with NaN node voltages; it draws at most 70 pA a node and moved the noise by a part in a million at ss.
RECEIVER_SHUNT = ".options rshunt=1e10\n"


def receiver_decks(pad_time, pad_values):
    """Noise deck and edge deck of the clock receiver's first stage, which biases itself at its trip point."""
    common = ("* clock receiver {title}\n"
              "{options}"
              ".include $ROOT/spice/package_channel.spice\n"
              ".include $ROOT/spice/rx_clock.spice\n"
              "Vsupply vdd 0 dc {{vdd}}\nVground vss 0 dc 0\n"
              "{source}"
              "Xclock pad reset lane_clock clock_1g clock_2g vdd vss rx_clock\n")
    noise = common.format(
        title="noise", options="* KLU breaks the noise analysis, so this deck takes the older sparse solver.\n"
                               ".options sparse\n" + RECEIVER_SHUNT,
        source="* Hold the dividers in reset, because the operating point does not converge at ff with them free.\n"
               "Vreset reset 0 dc {vdd}\n"
               f"Vdriver driver 0 dc 0 ac 1\nRdriver driver tx {DRIVER_OHMS}\n"
               f"Raggressor1 aggressor1_tx 0 {DRIVER_OHMS}\nRaggressor2 aggressor2_tx 0 {DRIVER_OHMS}\n"
               "Xchannel tx pad aggressor1_tx aggressor1_rx aggressor2_tx aggressor2_rx vss package_channel\n"
               "Xtermination1 aggressor1_rx vdd vss rx_termination\n"
               "Xtermination2 aggressor2_rx vdd vss rx_termination\n")
    noise += noise_control(RECEIVER_NODE, "vdriver", f"print {RECEIVER_NODE}\n")
    edge = common.format(
        title="edges", options=RECEIVER_SHUNT,
        source="* Release the dividers after the operating point, which does not converge at ff with them free.\n"
               "Vreset reset 0 PWL(0 {vdd} 100p {vdd} 120p 0)\n"
               "* the pad replays its own record from the step deck\n"
               f"Vpad pad 0 {receiver_pad_pwl(pad_time, pad_values)}\n")
    edge += (".control\nset wr_singlescale\nset wr_vecnames\n"
             f"tran 0.25p {RECEIVER_STOP:g} 0 0.5p\n"
             f"wrdata edges.txt {RECEIVER_NODE}\n.endc\n.end\n")
    return noise, edge


def operating_level(log, node):
    found = re.findall(rf"^\s*{re.escape(node)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BudgetError(f"the noise run printed {len(found)} operating levels of {node}, one expected")
    try:
        level = float(found[0])
    except ValueError:
        raise BudgetError(f"cannot parse {node} = {found[0]!r}") from None
    if not math.isfinite(level):
        raise BudgetError(f"{node} = {level!r} is not a level")
    return level


def edge_rates(time, values, level, after):
    """Mean rising and falling slew (V/s) where the record crosses the level after an instant."""
    time, values = numpy.asarray(time, dtype=float), numpy.asarray(values, dtype=float)
    keep = time >= after
    time, values = time[keep], values[keep]
    above = values >= level
    changes = numpy.nonzero(above[1:] != above[:-1])[0]
    slopes = (values[changes + 1] - values[changes]) / (time[changes + 1] - time[changes])
    rising, falling = slopes[slopes > 0], -slopes[slopes < 0]
    if rising.size < 2 or falling.size < 2:
        raise BudgetError(f"the record crosses {level:.3f} V on {rising.size} rising and {falling.size} "
                          "falling edges, two of each needed")
    return float(rising.mean()), float(falling.mean())


def clock_jitter(noise_v, rising_v_per_s, falling_v_per_s):
    """Noise over slew, on the slower of the two edges."""
    slowest = min(rising_v_per_s, falling_v_per_s)
    if not slowest > 0 or not noise_v >= 0:
        raise BudgetError(f"cannot turn {noise_v!r} V over {slowest!r} V/s into jitter")
    return noise_v / slowest


def slicer_noise(corner, folder, reference_code):
    """Noise at the slicer from the input network's run, and the slicer's own assumed noise, in quadrature."""
    log = sim.run(slicer_input_deck(reference_code), folder, "slicer_input", corner, timeout=600)
    network = noise_total(log)
    return {"network_v": network, "device_v": SLICER_DEVICE_NOISE_V,
            "total_v": math.hypot(network, SLICER_DEVICE_NOISE_V)}


def receiver_jitter(corner, folder, pad_time, pad_values):
    """The clock receiver's first stage: its noise over its own slew at its trip point."""
    noise_deck, edge_deck = receiver_decks(pad_time, pad_values)
    log = sim.run(noise_deck, folder, "receiver_noise", corner, timeout=600)
    noise = noise_total(log)
    level = operating_level(log, RECEIVER_NODE)
    sim.run(edge_deck, folder, "receiver_edges", corner, timeout=600)
    try:
        time, columns = lanemeasure.read_wave(pathlib.Path(folder) / "edges.txt")
    except lanemeasure.MeasureError as error:
        raise BudgetError(str(error)) from None
    rising, falling = edge_rates(time, columns[RECEIVER_NODE], level, RECEIVER_STOP / 2)
    return {"noise_v": noise, "level_v": level, "rising_v_per_s": rising, "falling_v_per_s": falling,
            "jitter_s": clock_jitter(noise, rising, falling)}


# budget

def budget(record, noise_v, jitter_s, ber=TARGET_BER):
    """Edges, sigmas and the margin at the target ratio for one eye record."""
    eye = edges(record)
    sigma_left = edge_sigma(jitter_s, noise_v, eye.left_slope)
    sigma_right = edge_sigma(jitter_s, noise_v, eye.right_slope)
    left, right, opening = margin(eye, sigma_left, sigma_right, ber)
    return {"left_ui": eye.left_s / record.ui, "right_ui": eye.right_s / record.ui,
            "width_ui": (eye.right_s - eye.left_s) / record.ui,
            "left_slope_mv_per_ps": eye.left_slope * 1e-9, "right_slope_mv_per_ps": eye.right_slope * 1e-9,
            "threshold_v": eye.threshold_v, "height_v": eye.height_v,
            "sigma_left_ps": sigma_left * 1e12, "sigma_right_ps": sigma_right * 1e12,
            "left_ber_ui": left / record.ui, "right_ber_ui": right / record.ui,
            "margin_ui": opening / record.ui, "q": float(stats.norm.isf(ber)), "ber": ber,
            "bits": int(record.bits.size)}


def pad_record(steps_path):
    """The RX clock pad from the extraction's step deck, its second half, where the clocks run."""
    try:
        time, columns = lanemeasure.read_wave(steps_path)
    except lanemeasure.MeasureError as error:
        raise BudgetError(str(error)) from None
    if "v(rx_clock_pad)" not in columns:
        raise BudgetError(f"{steps_path} has no v(rx_clock_pad) column")
    keep = time >= (time[0] + time[-1]) / 2
    return time[keep], columns["v(rx_clock_pad)"][keep]


def run(corner, folder, wave_path, bits_path, steps_path, reference_code):
    """The whole budget at one corner: both noise runs, the eye's edges and the margin; written as JSON."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = read_record(wave_path, bits_path)
    slicer = slicer_noise(corner, folder / "slicer", reference_code)
    pad_time, pad_values = pad_record(steps_path)
    receiver = receiver_jitter(corner, folder / "receiver", pad_time, pad_values)
    jitter = math.hypot(receiver["jitter_s"], UNSIMULATED_JITTER_S)
    figures = budget(record, slicer["total_v"], jitter)
    figures.update({"corner": corner, "eye_file": str(pathlib.Path(wave_path).resolve()),
                    "bits_file": str(pathlib.Path(bits_path).resolve()),
                    "t_first_s": record.t_first, "ui_s": record.ui,
                    "slicer_network_noise_mv": slicer["network_v"] * 1e3,
                    "slicer_device_noise_mv": slicer["device_v"] * 1e3,
                    "slicer_noise_mv": slicer["total_v"] * 1e3,
                    "receiver_noise_mv": receiver["noise_v"] * 1e3, "receiver_level_v": receiver["level_v"],
                    "receiver_rising_mv_per_ps": receiver["rising_v_per_s"] * 1e-9,
                    "receiver_falling_mv_per_ps": receiver["falling_v_per_s"] * 1e-9,
                    "receiver_jitter_ps": receiver["jitter_s"] * 1e12,
                    "unsimulated_jitter_ps": UNSIMULATED_JITTER_S * 1e12, "jitter_ps": jitter * 1e12})
    (folder / "budget.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def statements(figures):
    """Lines that state the margin as an estimate, with what it assumes and rests on."""
    f = figures
    return [
        f"margin at {f['ber']:.0e} is a model estimate from {f['bits']} bits of the model's eye at lane 7 "
        f"(no random noise in the model), dual-Dirac with Q = {f['q']:.2f}",
        f"deterministic eye {f['left_ui']:.3f} to {f['right_ui']:.3f} UI at {f['threshold_v'] * 1e3:.1f} mV, "
        f"slopes {f['left_slope_mv_per_ps']:.2f} and {f['right_slope_mv_per_ps']:.2f} mV/ps",
        f"noise at the slicer {f['slicer_noise_mv']:.3f} mV rms: input network {f['slicer_network_noise_mv']:.3f} "
        f"mV from a noise run at this corner, slicer devices {f['slicer_device_noise_mv']:.1f} mV assumed",
        f"random jitter {f['jitter_ps']:.3f} ps rms: clock receiver {f['receiver_jitter_ps']:.3f} ps "
        f"({f['receiver_noise_mv']:.3f} mV over {min(f['receiver_rising_mv_per_ps'], f['receiver_falling_mv_per_ps']):.2f} "
        f"mV/ps, noise and edge runs at this corner), other stages {f['unsimulated_jitter_ps']:.2f} ps assumed",
        f"sigma {f['sigma_left_ps']:.3f} ps at the left edge and {f['sigma_right_ps']:.3f} ps at the right",
    ]


def main():
    parser = argparse.ArgumentParser(description="timing budget at 1e-12 from the model's eye")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--eye", required=True, help="the model's eye.txt")
    parser.add_argument("--bits", required=True, help="the model's eye_bits.txt")
    parser.add_argument("--steps", required=True, help="the extraction's steps.txt")
    parser.add_argument("--reference-code", type=int, required=True)
    args = parser.parse_args()
    print(f"budget: {args.corner} from {args.eye}", flush=True)
    try:
        figures = run(args.corner, args.dir, args.eye, args.bits, args.steps, args.reference_code)
    except (BudgetError, RuntimeError) as error:
        sys.exit(f"budget: FAILED: {error}")
    for line in statements(figures):
        print(f"budget: {line}")
    print(f"margin_ui_1e12 = {figures['margin_ui']:.4f}")


if __name__ == "__main__":
    main()
