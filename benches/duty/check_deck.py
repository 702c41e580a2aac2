#!/usr/bin/env python3
"""Duty bench deck check against PRBS data"""
import argparse
import concurrent.futures
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import duty  # noqa: E402
import dutymeasure  # noqa: E402

# Settle from zero charge at one code in the bench's own deck and in the deck with PRBS7 data and 2 ps steps.
VARIANTS = {"bench": (duty.BENCH_DATA, duty.BENCH_STEP), "prbs": (True, 2e-12)}
LIMIT = 0.2e-12


def settle(corner, folder, code, variant):
    data, step = VARIANTS[variant]
    _, _, cycles = duty.simulate(f"check_{variant}", corner, folder / variant, code, 0.0, duty.SETTLE_STOP,
                                 None, data, step)
    return dutymeasure.settled_high(cycles, duty.WINDOW_CYCLES)


def main():
    parser = argparse.ArgumentParser(description="compare the duty bench deck with PRBS data and 2 ps steps")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--code", type=int, default=duty.IDLE_CODE)
    parser.add_argument("--dir", default=str(duty.ROOT / "build" / "duty" / "check_deck"))
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(settle, args.corner, folder, args.code, name) for name in VARIANTS}
            highs = {name: future.result() for name, future in futures.items()}
    except (duty.BenchError, RuntimeError, dutymeasure.DutyError) as error:
        sys.exit(f"check_deck: {error}")
    for name, (high, drift) in highs.items():
        print(f"check_deck: {name}: CK high {high * 1e12:.3f} ps, drifting {drift * 1e12:.3f} ps")
    difference = highs["bench"][0] - highs["prbs"][0]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"check_deck_difference_ps = {difference * 1e12:.3f}")
    print(f"check_deck_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    if abs(difference) > LIMIT:
        sys.exit(f"check_deck: the bench deck moves CK high time by more than {LIMIT * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
