"""Sign-off time table"""
import os
import pathlib
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import time_table  # noqa: E402

CASES = tomllib.loads((ROOT / "tests" / "cases" / "time_table.toml").read_text())
ALLOWANCE = {"lane": 3000, "deskew": 1000, "tx": 100}
START = 1.8e9


def lay_out(top, run):
    """Write one run folder with its files' last-write times."""
    folder = top / run["path"]
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in run["files"].items():
        (folder / name).write_text(text)
        moment = START + run["written"].get(name, 0)
        os.utime(folder / name, (moment, moment))


def test_known_runs(tmp_path):
    print("time table: lane, deskew deck and a fault's tx run")
    for run in CASES["run"] + CASES["ignored"]:
        lay_out(tmp_path, run)
    found, problems = time_table.rows(tmp_path, ALLOWANCE)
    assert problems == []
    assert len(found) == len(CASES["run"])
    got = {(row[0], row[1], row[2]): row[3:] for row in found}
    for run in CASES["run"]:
        expect = run["expect"]
        cpu, wall, allowed = got[(expect["fault"], expect["bench"], expect["corner"])]
        assert cpu == pytest.approx(expect["cpu"], abs=1e-6)
        assert wall == pytest.approx(expect["wall"], abs=0.01)
        assert allowed == ALLOWANCE[expect["bench"]]


def test_render_flags_and_sums(tmp_path):
    # The tx fault run takes 150.5 s against 100 allowed, and the lane 2400 against 3000
    print("time table: over-allowance flag, sums and longest run")
    for run in CASES["run"]:
        lay_out(tmp_path, run)
    found, _ = time_table.rows(tmp_path, ALLOWANCE)
    text = time_table.render(found, {"cores": 8})
    tx_row = next(line for line in text.splitlines() if "| tx |" in line)
    lane_row = next(line for line in text.splitlines() if "| lane |" in line)
    assert tx_row.rstrip().endswith("| over |")
    assert not lane_row.rstrip().endswith("| over |")
    total = 2400.0 + 812.25 + 150.5
    assert f"{total:.0f} s" in text
    assert f"at least {total / 8 / 60:.1f} min" in text
    assert f"over 2 cores at least {total / 2 / 60:.1f} min" in text
    assert "Longest run: lane at tt, 1300 s" in text


def test_longest_run_either_order(tmp_path):
    # Swap the wall times of the lane and the deskew deck: the longest must follow
    print("time table: longest run in both orders")
    runs = [dict(run) for run in CASES["run"][:2]]
    runs[0] = {**runs[0], "written": {"command.log.cmd": 0, "command.log": 700},
               "files": {**runs[0]["files"], "timing.json": '{"cpu_s": 2400.0, "wall_s": 700.0, "exit_code": 0}'}}
    for run in runs:
        lay_out(tmp_path, run)
    found, _ = time_table.rows(tmp_path, ALLOWANCE)
    assert "Longest run: deskew at ss, 830 s" in time_table.render(found, {"cores": 8})


@pytest.mark.parametrize("case", CASES["bad"], ids=[case["name"] for case in CASES["bad"]])
def test_refuses_bad_folder(tmp_path, case):
    print(f"time table: refuses {case['name']}")
    lay_out(tmp_path, case)
    found, problems = time_table.rows(tmp_path, ALLOWANCE)
    assert found == []
    assert len(problems) == 1


def test_empty_folder_fails(tmp_path):
    print("time table: an empty sign-off folder fails")
    with pytest.raises(time_table.TableError):
        time_table.rows(tmp_path, ALLOWANCE)


def test_command_exits_nonzero_on_a_problem(tmp_path):
    print("time table: the command fails on a folder it cannot read")
    lay_out(tmp_path, CASES["bad"][0])
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "time_table.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "no timing.json" in done.stdout


@pytest.mark.parametrize("code", [0, 3])
def test_timer_records_grandchildren_and_exit_code(tmp_path, code):
    print(f"timer: a bench that exits with {code}")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "timed.py"),
                           str(ROOT / "tests" / "cases" / "timed_busy.py"), str(code)],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == code
    record = time_table.json.loads((tmp_path / "timing.json").read_text())
    assert record["exit_code"] == code
    assert record["cpu_s"] >= 0.1
    assert record["wall_s"] >= record["cpu_s"] * 0.5


def test_timer_refuses_no_script(tmp_path):
    print("timer: refuses a command that is not a bench script")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "timed.py"), "ls"],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True)
    assert done.returncode != 0
    assert not (tmp_path / "timing.json").exists()
