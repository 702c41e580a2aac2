#!/usr/bin/env python3
"""Bench timer"""
import json
import os
import pathlib
import resource
import subprocess
import sys
import time


def usage_s():
    """User and system CPU seconds of every child process waited for so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv):
    if not argv or not argv[0].endswith(".py"):
        sys.exit("timed: usage: timed.py BENCH_SCRIPT.py [ARGUMENT ...]")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)

    # run the bench, its output passing straight through
    started = time.time()
    before = usage_s()
    code = subprocess.run([sys.executable] + argv).returncode
    record = {"command": " ".join(argv), "cpu_s": round(usage_s() - before, 1),
              "wall_s": round(time.time() - started, 1), "exit_code": code}

    # Write the record beside the bench's own files, where the time table reads it.
    (folder / "timing.json").write_text(json.dumps(record) + "\n")
    sys.exit(code)


if __name__ == "__main__":
    main(sys.argv[1:])
