#!/usr/bin/env python3
"""Slicer resolve-time sweep"""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import plan_costs  # noqa: E402
import sim  # noqa: E402

EDGE = 12e-12
DATA_EDGE = 15e-12
START = 250e-12
PRESET_MV = 20.0
PROBES = ["v(clock)", "v(q)", "v(late)", "v(in)", "v(reference)"]

# Sections: the slicer clock's high time and period, and the overdrives decided in it.
# The long high time lets the smallest overdrives finish, so the regeneration fit sees them.
# The lane sections have the lane's CK: half the period, and 57.5 ps, near the 57.7 ps that the lane at ss had.
# The probes cut the high time until decisions are lost, which shows how long q can still finish after the reset.
LADDER_MV = [0.05, 0.1, 0.2, 0.5, 1, 2, 5]
SECTIONS = [
    {"name": "long", "high": 150e-12, "period": 212.5e-12, "overdrives_mv": [0.1, 0.2, 0.5, 1, 2, 5, 20]},
    {"name": "lane", "high": 62.5e-12, "period": 125e-12, "overdrives_mv": LADDER_MV},
    {"name": "lane_short", "high": 57.5e-12, "period": 125e-12, "overdrives_mv": LADDER_MV},
] + [{"name": f"probe_{high}", "high": high * 1e-12, "period": 125e-12, "overdrives_mv": LADDER_MV}
     for high in (50, 45, 40, 35, 30)]


def schedule():
    """Decisions in order: each measured overdrive follows a preset of the other sign, so q must change."""
    decisions, start = [], START
    for section in SECTIONS:
        for size in section["overdrives_mv"]:
            for sign in (1, -1):
                for overdrive, measured in ((-sign * PRESET_MV, False), (sign * size, True)):
                    decisions.append({"section": section["name"], "start": start, "high": section["high"],
                                      "period": section["period"], "overdrive_mv": overdrive, "measured": measured})
                    start += section["period"]
    return decisions


def clock_pwl(decisions):
    """Inverted clock drive: low (slicer clock high) for each decision's high time."""
    points = ["0 {vdd}"]
    for decision in decisions:
        rise, fall = decision["start"], decision["start"] + decision["high"]
        points += [f"{rise:.5e} {{vdd}}", f"{rise + EDGE:.5e} 0", f"{fall:.5e} 0", f"{fall + EDGE:.5e} {{vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def data_pwl(decisions):
    """Overdrive source: each level set 10 ps into the previous reset phase, held through its decision."""
    points, level = [], decisions[0]["overdrive_mv"] * 1e-3
    points.append(f"0 {level:.6g}")
    for previous, decision in zip(decisions, decisions[1:]):
        change = previous["start"] + previous["high"] + EDGE + 10e-12
        new = decision["overdrive_mv"] * 1e-3
        points += [f"{change:.5e} {level:.6g}", f"{change + DATA_EDGE:.5e} {new:.6g}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def deck(decisions):
    stop = decisions[-1]["start"] + decisions[-1]["period"] + 60e-12
    lines = [
        "strongarm slicer resolve sweep",
        "vsup vdd 0 {vdd}",
        "vslicer vdd_slicer 0 {vdd}",

        # reference from the real dac at code 37, as in the slicer bench
        "vc0 code0 0 {vdd}", "vc1 code1 0 0", "vc2 code2 0 {vdd}", "vc3 code3 0 0",
        "vc4 code4 0 0", "vc5 code5 0 {vdd}", "vc6 code6 0 0",
        "xdac code0 code1 code2 code3 code4 code5 code6 reference vdd 0 reference_dac",

        # input behind the line's parallel termination and the pad
        "vbase base 0 0.13",
        f"vdata source base {data_pwl(decisions)}",
        "rsource source in {25*res_scale}",
        "cpad in 0 {150f*cap_scale}",

        # clock with 12 ps edges through an inverter, as from the phase splitter
        f"vck clock_drive 0 {clock_pwl(decisions)}",
        "Nckp clock clock_drive vdd vdd pmos_lvt l=21n nfin=4",
        "Nckn clock clock_drive 0 0 nmos_lvt l=21n nfin=4",
        "venable enable_source 0 {vdd}",
        "renable enable_source enable {1k*res_scale}",

        "xslicer in reference clock enable q qb vdd_slicer 0 strongarm_slicer",

        # load: the deserialiser's retime latch, open while the clock is low, and one open split flop input,
        # more than either slicer's q carries (the latch alone on even, two flop inputs on odd)
        "Nclockbp clockb clock vdd vdd pmos_lvt l=21n nfin=2",
        "Nclockbn clockb clock 0 0 nmos_lvt l=21n nfin=2",
        "xlate q clockb clock late vdd 0 cmos_latch",
        "xsplit q 0 vdd split vdd 0 c2mos_flop",
        "Clate late 0 {1f*cap_scale}",
        "Csplit split 0 {1f*cap_scale}",

        ".control",
        "set noaskquit",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=9",
        "op",
        "let vreference = v(reference)",
        "alter vbase dc = $&vreference",
        "let reference_mv = 1000 * vreference",
        "print reference_mv",
        "save " + " ".join(PROBES),
        f"tran 0.5p {stop:.5e}",
        "wrdata resolve.txt " + " ".join(PROBES),
        "echo resolve_run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="clock to q of the slicer against input overdrive")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True, help="run folder")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    decisions = schedule()

    # Run the deck
    print(f"resolve sweep: {len(decisions)} decisions at {args.corner} in {folder}", flush=True)
    try:
        log = sim.run(deck(decisions), folder, "resolve", args.corner, timeout=4 * 3600)
    except Exception as error:
        sys.exit(f"resolve sweep: {error}")
    if "resolve_run_complete" not in log:
        sys.exit(f"resolve sweep: {folder}/resolve.log has no end of run")

    # Measure each decision
    vdd = sim.corner_values(args.corner)["vdd"]
    rows = plan_costs.measure_decisions(folder / "resolve.txt", decisions, vdd)
    plan_costs.write_decisions(folder / "decisions.csv", rows)
    for row in rows:
        if row["measured"]:
            print(f"{row['section']:>10} {row['overdrive_mv']:+7.2f} mV  high {row['high_ps']:6.1f} ps  "
                  f"clock to q {row['clock_to_q_ps']:7.2f} ps  taken {row['taken']}  right {row['right']}",
                  flush=True)
    print(f"decisions = {sum(row['measured'] for row in rows)}")
    print(f"wrong_presets = {sum(not row['right'] for row in rows if not row['measured'])}")


if __name__ == "__main__":
    main()
