#!/usr/bin/env python3
"""Run the tx_serialiser bench and check it"""
import argparse
import pathlib
import re
import resource
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(HERE))
import check  # noqa: E402
import sim  # noqa: E402


def deck_text(divider_delay, launch_delay):
    """Return the bench deck with its delays set."""
    text = (HERE / "tx_serialiser.spice").read_text()
    text, count = re.subn(r"^\.param divider_delay=\S+ launch_delay=\S+$",
                          f".param divider_delay={divider_delay}p launch_delay={launch_delay}p", text,
                          flags=re.M)
    if count != 1:
        raise SystemExit("run: the deck has no delay line")
    return text


CLOCKING = """* clocks from the TX clocking block; the other 16 lanes and the spine are lumped on ck and ckb
Vclock clock_source 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)
Rclock clock_source clock_in {100*res_scale}
Vreset reset_source 0 pwl(0 {vdd} 400p {vdd} 415p 0)
Rreset reset_source reset {500*res_scale}
Xclocking clock_in reset ck_driven ckb_driven clock_4g_driven clock_4gb_driven clock_2g_driven
+ clock_2gb_driven clock_1g vdd_clocks 0 tx_clocking
Cother_lanes_ck ck_driven 0 {1.2p*cap_scale}
Cother_lanes_ckb ckb_driven 0 {1.2p*cap_scale}
Cword_clock clock_1g 0 {5f*cap_scale}
.include $ROOT/spice/tx_clocking.spice
"""


def with_clocking(text, folder, corner):
    """Swap the bench clocks for tx_clocking and launch the data from its first 2 GHz edges."""
    start = text.index("* clocks: ck rises")
    end = text.index("* probes for the charge")
    text = text[:start] + CLOCKING + "\n" + text[end:]

    # find the 2 GHz phase after reset in a short run
    probe = ["tx_clocking phase", "Vclocks vdd_clocks 0 {vdd}", CLOCKING]
    probe += [f"C{name} {name}_driven 0 {{3f*cap_scale}}" for name in
              ["ck", "ckb", "clock_4g", "clock_4gb", "clock_2g", "clock_2gb"]]
    probe += [".tran 1p 2.5n 0 1p uic", ".meas tran clock_2g_edge when v(clock_2g_driven)={vdd/2} rise=2",
              ".end"]
    log = sim.run("\n".join(probe) + "\n", folder, "phase", corner)
    match = re.search(r"^clock_2g_edge\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise RuntimeError("no 2 GHz edge after reset")
    edge = float(match.group(1))
    print(f"run: tx_clocking gives a 2 GHz rising edge at {edge * 1e12:.1f} ps", flush=True)
    text, count = re.subn(r"^\.param launch_time=.*$", f".param launch_time={{{edge}+launch_delay-7.5p}}",
                          text, flags=re.M)
    if count != 1:
        raise RuntimeError("the deck has no launch_time line")
    return text.replace(".tran 1p 21n 0 1p uic", ".tran 1p 22.5n 0 1p uic")


def main():
    parser = argparse.ArgumentParser(description="run the tx_serialiser bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--divider-delay", type=float, default=30, help="per divider stage, ps")
    parser.add_argument("--launch-delay", type=float, default=250, help="data after clock_2g, ps")
    parser.add_argument("--clocking", action="store_true", help="use spice/tx_clocking.spice")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()

    # simulate
    folder = pathlib.Path(args.dir)
    print(f"run: {args.corner}, divider delay {args.divider_delay} ps, launch {args.launch_delay} ps",
          flush=True)
    try:
        text = deck_text(args.divider_delay, args.launch_delay)
        if args.clocking:
            text = with_clocking(text, folder, args.corner)
        log = sim.run(text, folder, "tx_serialiser", args.corner)
    except RuntimeError as error:
        sys.exit(f"run: {error}")
    if "serialiser_run_complete" not in log:
        sys.exit(f"run: the simulation ended early, see {folder}/tx_serialiser.log")

    # check
    try:
        figures = check.check(folder, log)
    except check.CheckError as error:
        sys.exit(f"run: {error}")
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if figures["serialiser_errors"] or figures["d_window_violations"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
