"""Package channel decks"""
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "package_channel.spice"
RUNS = ROOT / "build" / "runs" / "channel"
PORTS = "tx rx aggressor1_tx aggressor1_rx aggressor2_tx aggressor2_rx vss"

# Every end sits in 50 ohm; the victim is driven through its own 50 ohm.
TERMINATIONS = """\
rsource source tx 50
raggressor1_tx aggressor1_tx 0 50
raggressor2_tx aggressor2_tx 0 50
rreceiver rx 0 50
raggressor1_rx aggressor1_rx 0 50
raggressor2_rx aggressor2_rx 0 50
xchannel tx rx aggressor1_tx aggressor1_rx aggressor2_tx aggressor2_rx 0 package_channel
"""


def run(deck, name, folder=RUNS):
    """Run one deck in its own folder with one thread; fail on any ngspice error."""
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"\berror\b|aborted|singular|timestep too small|bail out", line, re.I)]
    if result.returncode != 0 or problems or "run finished" not in log:
        raise RuntimeError(f"ngspice failed in {folder}/{name}.log: " + "; ".join(problems[:3]))
    return folder


def ac_deck(netlist_text, frequency_step, points, cap_scale=1.0):
    """Sweep 1 Hz and then points steps of frequency_step with a 1 V source."""
    return f"""package channel ac
.param cap_scale={cap_scale}
{netlist_text}
vsource source 0 dc 0 ac 1
{TERMINATIONS}
.control
ac lin 1 1 1
wrdata dc.txt v(rx) v(aggressor1_rx) v(aggressor1_tx) v(aggressor2_rx) v(aggressor2_tx)
ac lin {points} {frequency_step:.9g} {points * frequency_step:.9g}
wrdata ac.txt v(rx) v(aggressor1_rx) v(aggressor1_tx) v(aggressor2_rx) v(aggressor2_tx)
echo run finished
.endc
.end
"""


def read_complex(path):
    """Read wrdata columns of complex vectors: frequency, real, imaginary, repeated."""
    table = np.atleast_2d(np.loadtxt(path))
    frequency = table[:, 0]
    values = table[:, 1::3] + 1j * table[:, 2::3]
    return frequency, values


def sweep(netlist_text, name, frequency_step=100e6, points=1500, cap_scale=1.0):
    """Return frequency and the voltage ratios at rx, aggressor ends, DC first."""
    folder = run(ac_deck(netlist_text, frequency_step, points, cap_scale), name)
    f_dc, dc = read_complex(folder / "dc.txt")
    f_ac, ac = read_complex(folder / "ac.txt")
    return np.concatenate([[0.0], f_ac]), np.vstack([dc, ac])


def figures_at(frequency, ratios, f):
    """S21, FEXT and NEXT in dB at f; the 50 ohm source halves every voltage."""
    db = [np.interp(f, frequency, 20 * np.log10(np.abs(2 * column) + 1e-30)) for column in ratios.T]
    return {"s21_db": db[0], "fext1_db": db[1], "next1_db": db[2],
            "fext2_db": db[3], "next2_db": db[4]}


def pulse_deck(netlist_text, delay, bit, edge, stop, step):
    """One bit through 50 ohm; write the received and far-end coupled pulses."""
    flat = bit - edge
    return f"""package channel pulse
.param cap_scale=1
{netlist_text}
vsource source 0 pulse(0 1 {delay:.6g} {edge:.6g} {edge:.6g} {flat:.6g} 1)
{TERMINATIONS}
.control
tran {step:.6g} {stop:.6g} 0 {step:.6g}
linearize v(rx) v(aggressor1_rx)
wrdata pulse.txt v(rx) v(aggressor1_rx)
echo run finished
.endc
.end
"""


def transient_pulse(netlist_text, name, delay, bit, edge, stop, step=1e-12):
    folder = run(pulse_deck(netlist_text, delay, bit, edge, stop, step), name)
    table = np.loadtxt(folder / "pulse.txt")
    return table[:, 0], table[:, 1], table[:, 3]


def trapezoid_spectrum(f, delay, bit, edge):
    """Fourier transform of a unit trapezoid of 50 % width `bit` and linear edges."""
    centre = delay + edge + (bit - edge) / 2
    return bit * np.sinc(f * bit) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def predicted_pulse(frequency, ratios, delay, bit, edge, step):
    """Inverse FFT of the sweep times the source spectrum on a grid of `step`."""
    samples = int(round(1 / (frequency[1] * step)))
    grid = np.fft.rfftfreq(samples, step)
    if not np.allclose(grid[:len(frequency)], frequency, rtol=1e-6, atol=1e-3):
        raise ValueError("sweep is not on the FFT grid")
    spectrum = np.zeros((len(grid), ratios.shape[1]), dtype=complex)
    spectrum[:len(frequency)] = ratios * trapezoid_spectrum(frequency, delay, bit, edge)[:, None]
    time = np.arange(samples) * step
    return time, np.fft.irfft(spectrum, n=samples, axis=0) / step
