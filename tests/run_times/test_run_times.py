import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import run_times  # noqa: E402


def make_run(root, bench, corner, seconds, log=True, name="run"):
    folder = root / "felbiquad.sim" / "spec" / bench / corner
    folder.mkdir(parents=True)
    command = folder / f"{name}.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (1000, 1000))
    if log:
        (folder / f"{name}.log").write_text("done\n")
        os.utime(folder / f"{name}.log", (1000 + seconds, 1000 + seconds))


def test_known_times(tmp_path):
    make_run(tmp_path, "thd", "tt", 120)
    make_run(tmp_path, "thd", "ss_cold", 300)
    make_run(tmp_path, "noise", "tt", 60)
    rows = run_times.table(run_times.runs(str(tmp_path)))
    assert rows[0] == ("thd", 2, pytest.approx(7.0), pytest.approx(5.0), "ss_cold")
    assert rows[1] == ("noise", 1, pytest.approx(1.0), pytest.approx(1.0), "tt")


def test_longest_in_either_order(tmp_path):
    make_run(tmp_path, "trim", "a_first", 600)
    make_run(tmp_path, "trim", "b_second", 60)
    assert run_times.table(run_times.runs(str(tmp_path)))[0][4] == "a_first"
    other = tmp_path / "other"
    make_run(other, "trim", "a_first", 60)
    make_run(other, "trim", "b_second", 600)
    assert run_times.table(run_times.runs(str(other)))[0][4] == "b_second"


def test_command_bench_counted(tmp_path):
    make_run(tmp_path, "trim", "tt", 900, name="command")
    make_run(tmp_path, "thd", "tt", 60)
    rows = run_times.table(run_times.runs(str(tmp_path)))
    assert rows[0] == ("trim", 1, pytest.approx(15.0), pytest.approx(15.0), "tt")


def test_missing_command_log_fails(tmp_path):
    make_run(tmp_path, "trim", "tt", 900, log=False, name="command")
    with pytest.raises(ValueError):
        run_times.runs(str(tmp_path))


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "thd", "tt", 120, log=False)
    with pytest.raises(ValueError):
        run_times.runs(str(tmp_path))


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path, "thd", "tt", -5)
    with pytest.raises(ValueError):
        run_times.runs(str(tmp_path))


def test_no_runs_fails(tmp_path):
    with pytest.raises(ValueError):
        run_times.runs(str(tmp_path))
