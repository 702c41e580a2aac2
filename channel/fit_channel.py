#!/usr/bin/env python3
"""Package channel fit"""
import argparse
import pathlib

import numpy as np
from scipy.optimize import brentq, nnls

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "spice" / "package_channel.spice"

# Trace
LENGTH = 15e-3                  # m
Z0 = 50.0                       # ohm
EPSILON_EFFECTIVE = 3.4         # microstrip on a build-up film of epsilon_r near 3.5, under solder resist
SPEED_OF_LIGHT = 299792458.0
DELAY = LENGTH * np.sqrt(EPSILON_EFFECTIVE) / SPEED_OF_LIGHT
COPPER_RESISTIVITY = 1.72e-8    # ohm m
TRACE_WIDTH = 5e-6              # fine-line build-up trace
TRACE_THICKNESS = 6e-6
R_DC = COPPER_RESISTIVITY * LENGTH / (TRACE_WIDTH * TRACE_THICKNESS)
LOSS_TANGENT = 0.008
PAD_CAPACITANCE = 150e-15       # pad and ESD at each end, on die

# Targets
F_TARGET = 8e9
LOSS_TARGET_DB = 4.0            # trace alone, pads excluded
FEXT_TARGET_DB = -26.0          # pads included, every end in 50 ohm
CAPACITIVE_TO_INDUCTIVE = 0.6   # kc / kl of an edge-coupled microstrip

# Ladder
SECTIONS = 10
LADDER_SHARE = 0.5              # share of the delay held by the coupled ladder
SKIN_CORNERS = np.array([0.3e9, 3e9, 20e9, 150e9])
DIELECTRIC_CORNERS = np.array([3e9, 30e9])
FIT_BAND = np.geomspace(50e6, 40e9, 200)


def skin_target(f, skin_onset):
    """Internal impedance above R_DC: R_DC at DC, R = X rising as sqrt(f) well above the onset."""
    return R_DC * np.sqrt(1 + 1j * f / skin_onset) - R_DC


def branch(f, corner):
    """Unit first-order branch s / (1 + s) with s = j f / corner.

    As a skin branch it is an R-L parallel pair of unit resistance with R / L = 2 pi corner.
    As a dielectric branch it is an R-C series pair of unit conductance with 1 / (RC) = 2 pi corner.
    """
    s = 1j * f / corner
    return s / (1 + s)


def fit_skin(skin_onset):
    """Fit the skin branch resistances to the sqrt(f) law, real and imaginary parts."""
    basis = np.stack([branch(FIT_BAND, c) for c in SKIN_CORNERS], axis=1)
    target = skin_target(FIT_BAND, skin_onset)
    weight = 1 / np.abs(target)
    matrix = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
    vector = np.concatenate([target.real * weight, target.imag * weight])
    resistances, _ = nnls(matrix, vector)
    return resistances


def fit_dielectric(capacitance):
    """Fit the dielectric branch conductances to G = omega C tan(delta)."""
    basis = np.stack([branch(FIT_BAND, c) for c in DIELECTRIC_CORNERS], axis=1)
    target = 2 * np.pi * FIT_BAND * capacitance * LOSS_TANGENT
    weight = 1 / target
    conductances, _ = nnls(basis.real * weight[:, None], target * weight)
    return conductances


def design(skin_onset, inductive_coupling):
    """Element values of one ladder section, lengths shared over SECTIONS."""
    ladder_delay = LADDER_SHARE * DELAY
    inductance = Z0 * ladder_delay
    capacitance = ladder_delay / Z0

    # Skin branches, then the external inductance that leaves Z0 at the target frequency
    skin = fit_skin(skin_onset)
    skin_inductance = np.sum(
        (skin * branch(F_TARGET, SKIN_CORNERS)).imag) / (2 * np.pi * F_TARGET)

    # Dielectric branches, then the plain capacitance that leaves Z0 at the target frequency
    dielectric = fit_dielectric(DELAY / Z0)
    dielectric_capacitance = np.sum(
        (dielectric * branch(F_TARGET, DIELECTRIC_CORNERS)).imag) / (2 * np.pi * F_TARGET)

    c_coupling = CAPACITIVE_TO_INDUCTIVE * inductive_coupling * capacitance / SECTIONS
    return {
        "r_dc": R_DC / SECTIONS,
        "l_ext": (inductance - skin_inductance) / SECTIONS,
        "r_skin": skin / SECTIONS,
        "l_skin": skin / (2 * np.pi * SKIN_CORNERS) / SECTIONS,
        "c_plain": (capacitance - dielectric_capacitance) / SECTIONS - 2 * c_coupling,
        "g_dielectric": dielectric / SECTIONS,
        "c_dielectric": dielectric / (2 * np.pi * DIELECTRIC_CORNERS) / SECTIONS,
        "k_inductive": inductive_coupling,
        "c_coupling": c_coupling,
        "t_delay": DELAY - ladder_delay,
    }


def self_impedance(f, section):
    """Series branch of one line in one section."""
    omega = 2 * np.pi * f
    branches = [section["r_skin"][k] * branch(f, c) for k, c in enumerate(SKIN_CORNERS)]
    return section["r_dc"] + 1j * omega * section["l_ext"] + np.sum(branches, axis=0)


def self_admittance(f, section):
    """Shunt branch of one line in one section."""
    omega = 2 * np.pi * f
    branches = [section["g_dielectric"][k] * branch(f, c)
                for k, c in enumerate(DIELECTRIC_CORNERS)]
    return 1j * omega * section["c_plain"] + np.sum(branches, axis=0)


# Lines in the order victim, aggressor 1, aggressor 2; each aggressor couples to the victim only
NEIGHBOURS = np.array([[0, 1, 1], [1, 0, 0], [1, 0, 0]])


def series_matrix(f, section):
    """Series impedance matrix of one section: self terms plus the mutual inductance."""
    mutual = 1j * 2 * np.pi * f * section["k_inductive"] * section["l_ext"]
    return (self_impedance(f, section)[:, None, None] * np.eye(3)
            + mutual[:, None, None] * NEIGHBOURS)


def shunt_matrix(f, section):
    """Shunt admittance matrix of one section: self terms plus the coupling capacitors.

    Each aggressor also couples to a quiet outer neighbour, so every line sees two
    coupling capacitors and all three lines have the same self capacitance.
    """
    coupling = 1j * 2 * np.pi * f * section["c_coupling"]
    return (self_admittance(f, section)[:, None, None] * np.eye(3)
            + coupling[:, None, None] * (2 * np.eye(3) - NEIGHBOURS))


def abcd_series(z):
    identity, zero = np.broadcast_to(np.eye(3), z.shape), np.zeros_like(z)
    return np.block([[identity, z], [zero, identity]])


def abcd_shunt(y):
    identity, zero = np.broadcast_to(np.eye(3), y.shape), np.zeros_like(y)
    return np.block([[identity, zero], [y, identity]])


def abcd_line(f, delay):
    """Three uncoupled lossless lines of Z0."""
    theta = 2 * np.pi * f * delay
    identity = np.eye(3)
    cos = np.cos(theta)[:, None, None] * identity
    sin = np.sin(theta)[:, None, None] * identity
    return np.block([[cos, 1j * Z0 * sin], [1j * sin / Z0, cos]])


def channel_matrix(f, section, pads=True):
    """Pads, ladder of pi sections, T lines, pads, as one 6 by 6 ABCD matrix per frequency."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    pad = abcd_shunt(1j * 2 * np.pi * f[:, None, None] * (PAD_CAPACITANCE if pads else 0.0)
                     * np.eye(3))
    half_shunt = abcd_shunt(shunt_matrix(f, section) / 2)
    series = abcd_series(series_matrix(f, section))
    total = pad
    for _ in range(SECTIONS):
        total = total @ half_shunt @ series @ half_shunt
    return total @ abcd_line(f, section["t_delay"]) @ pad


def responses(f, section, pads=True):
    """Far-end and near-end voltages, doubled, with the victim driven and every end in Z0."""
    matrix = channel_matrix(f, section, pads)
    a, b, c, d = matrix[:, :3, :3], matrix[:, :3, 3:], matrix[:, 3:, :3], matrix[:, 3:, 3:]
    far = 2 * np.linalg.inv(a + b / Z0 + c * Z0 + d)
    near = (a + b / Z0) @ far
    return far[:, :, 0], near[:, :, 0]


def loss_db(f, section, pads=False):
    far, _ = responses(f, section, pads)
    return -20 * np.log10(np.abs(far[:, 0]))


def coupling_db(f, section):
    """Far-end and near-end coupling into aggressor 1, pads included."""
    far, near = responses(f, section)
    return 20 * np.log10(np.abs(far[:, 1])), 20 * np.log10(np.abs(near[:, 1]))


def continuous_loss_db(f, section):
    """Loss of one line with the same R, L, G and C spread evenly over the whole delay."""
    omega = 2 * np.pi * f
    outside = 1 - LADDER_SHARE
    z = SECTIONS * self_impedance(f, section) + 1j * omega * Z0 * DELAY * outside
    y = SECTIONS * (self_admittance(f, section) + 2j * omega * section["c_coupling"]) \
        + 1j * omega * DELAY / Z0 * outside
    gamma, impedance = np.sqrt(z * y), np.sqrt(z / y)
    a, b = np.cosh(gamma), impedance * np.sinh(gamma)
    c, d = np.sinh(gamma) / impedance, np.cosh(gamma)
    return -20 * np.log10(np.abs(2 / (a + b / Z0 + c * Z0 + d)))


def fit():
    """Solve the skin onset for the loss and the coupling for the far-end term, in turn."""
    inductive_coupling = 0.0
    for _ in range(6):
        def loss_error(onset):
            return loss_db(F_TARGET, design(onset, inductive_coupling))[0] - LOSS_TARGET_DB
        skin_onset = brentq(loss_error, 1e6, 100e9)

        def fext_error(k):
            return coupling_db(F_TARGET, design(skin_onset, k))[0][0] - FEXT_TARGET_DB
        inductive_coupling = brentq(fext_error, 1e-3, 0.6)
    return skin_onset, design(skin_onset, inductive_coupling)


def spice_text(section):
    """Write the subcircuit: three identical lines, coupled section by section."""
    def number(value):
        return f"{value:.6g}"

    lines = ["* package_channel: generated by channel/fit_channel.py, do not edit",
             "* Regenerate with: python3 channel/fit_channel.py",
             f"* {LENGTH * 1e3:g} mm, {Z0:g} ohm organic-package trace, epsilon_eff {EPSILON_EFFECTIVE:g}, "
             f"delay {DELAY * 1e12:.1f} ps",
             f"* Trace loss {LOSS_TARGET_DB:g} dB at {F_TARGET / 1e9:g} GHz without the pads; "
             f"far-end coupling {FEXT_TARGET_DB:g} dB per aggressor with the pads",
             "* The trace is package, so its values are nominal; only the on-die pads scale with cap_scale.",
             "",
             ".subckt package_channel_series vin vout a1in a1out a2in a2out vss"]
    for name, a, b in (("v", "vin", "vout"), ("a1", "a1in", "a1out"), ("a2", "a2in", "a2out")):
        lines.append(f"* {name}: DC resistance and external inductance of one section")
        lines.append(f"R{name}dc {a} {name}1 {number(section['r_dc'])}")
        lines.append(f"L{name}ext {name}1 {name}2 {number(section['l_ext'])}")
        for k, corner in enumerate(SKIN_CORNERS):
            node_in = f"{name}{k + 2}"
            node_out = b if k == len(SKIN_CORNERS) - 1 else f"{name}{k + 3}"
            lines.append(f"* skin branch, corner {corner / 1e9:g} GHz, for R and X rising as sqrt(f)")
            lines.append(f"R{name}s{k} {node_in} {node_out} {number(section['r_skin'][k])}")
            lines.append(f"L{name}s{k} {node_in} {node_out} {number(section['l_skin'][k])}")
    lines += ["* inductive coupling of each aggressor to the victim",
              f"Km1 Lvext La1ext {number(section['k_inductive'])}",
              f"Km2 Lvext La2ext {number(section['k_inductive'])}",
              ".ends package_channel_series",
              "",
              ".subckt package_channel_shunt v a1 a2 vss params: share=1"]
    for name in ("v", "a1", "a2"):
        lines.append(f"* {name}: ground capacitance, less the two coupling capacitors")
        lines.append(f"C{name} {name} vss {{share*{number(section['c_plain'])}}}")
        for k, corner in enumerate(DIELECTRIC_CORNERS):
            lines.append(f"* dielectric branch, corner {corner / 1e9:g} GHz, for G rising as f")
            lines.append(f"R{name}d{k} {name} {name}d{k} {{{number(1 / section['g_dielectric'][k])}/share}}")
            lines.append(f"C{name}d{k} {name}d{k} vss {{share*{number(section['c_dielectric'][k])}}}")
    lines += ["* capacitive coupling of each aggressor to the victim",
              f"Cm1 v a1 {{share*{number(section['c_coupling'])}}}",
              f"Cm2 v a2 {{share*{number(section['c_coupling'])}}}",
              "* quiet outer neighbour of each aggressor",
              f"Cm3 a1 vss {{share*{number(section['c_coupling'])}}}",
              f"Cm4 a2 vss {{share*{number(section['c_coupling'])}}}",
              ".ends package_channel_shunt",
              "",
              ".subckt package_channel tx rx aggressor1_tx aggressor1_rx aggressor2_tx aggressor2_rx vss",
              "* 150 fF pad and ESD at each end of each line, on die, so it follows cap_scale",
              "Cpad_tx tx vss {150f*cap_scale}",
              "Cpad_rx rx vss {150f*cap_scale}",
              "Cpad_a1tx aggressor1_tx vss {150f*cap_scale}",
              "Cpad_a1rx aggressor1_rx vss {150f*cap_scale}",
              "Cpad_a2tx aggressor2_tx vss {150f*cap_scale}",
              "Cpad_a2rx aggressor2_rx vss {150f*cap_scale}",
              f"* coupled ladder, {SECTIONS} pi sections"]

    def nodes(k):
        if k == 0:
            return "tx aggressor1_tx aggressor2_tx"
        return f"v_{k} a1_{k} a2_{k}"
    for k in range(SECTIONS + 1):
        share = 0.5 if k in (0, SECTIONS) else 1
        lines.append(f"Xshunt{k} {nodes(k)} vss package_channel_shunt share={share}")
        if k < SECTIONS:
            lines.append(f"Xseries{k + 1} {nodes(k).split()[0]} {nodes(k + 1).split()[0]} "
                         f"{nodes(k).split()[1]} {nodes(k + 1).split()[1]} "
                         f"{nodes(k).split()[2]} {nodes(k + 1).split()[2]} vss package_channel_series")
    delay = f"{section['t_delay'] * 1e12:.4g}p"
    lines += [f"* lossless bulk delay, {delay}; rel=10 sets fewer breakpoints in a long transient",
              f"Tv v_{SECTIONS} vss rx vss z0={Z0:g} td={delay} rel=10",
              f"Ta1 a1_{SECTIONS} vss aggressor1_rx vss z0={Z0:g} td={delay} rel=10",
              f"Ta2 a2_{SECTIONS} vss aggressor2_rx vss z0={Z0:g} td={delay} rel=10",
              ".ends package_channel", ""]
    return "\n".join(lines)


def report(skin_onset, section):
    print(f"fit: delay {DELAY * 1e12:.1f} ps (epsilon_eff {EPSILON_EFFECTIVE:g}), "
          f"ladder {LADDER_SHARE * DELAY * 1e12:.1f} ps in {SECTIONS} sections, "
          f"T line {section['t_delay'] * 1e12:.1f} ps")
    print(f"fit: DC resistance {R_DC:.3f} ohm, skin onset {skin_onset / 1e9:.3f} GHz")
    for f in (1e9, 8e9, 30e9):
        fitted = section["r_dc"] * SECTIONS + SECTIONS * np.sum(
            section["r_skin"] * branch(f, SKIN_CORNERS))
        exact = R_DC + skin_target(f, skin_onset)
        print(f"fit: internal impedance at {f / 1e9:g} GHz: {fitted:.2f} ohm fitted, {exact:.2f} ohm law")
    for key, value in section.items():
        print(f"fit: {key} = {np.array2string(np.atleast_1d(value), precision=4)}")
    for f in (4e9, 8e9, 16e9):
        print(f"fit: loss at {f / 1e9:g} GHz: {loss_db(f, section)[0]:.2f} dB trace, "
              f"{loss_db(f, section, pads=True)[0]:.2f} dB with pads, "
              f"{continuous_loss_db(f, section):.2f} dB as one uncoupled continuous line")
    fext, next_ = coupling_db(F_TARGET, section)
    print(f"fit: FEXT {fext[0]:.2f} dB, NEXT {next_[0]:.2f} dB at 8 GHz")


def main():
    parser = argparse.ArgumentParser(description="fit the package channel ladder and write its netlist")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args()
    skin_onset, section = fit()
    report(skin_onset, section)
    pathlib.Path(args.output).write_text(spice_text(section))
    print(f"fit: wrote {args.output}")


if __name__ == "__main__":
    main()
