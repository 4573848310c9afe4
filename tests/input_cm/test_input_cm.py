import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases", "input_cm")
SCRIPT = os.path.join(ROOT, "scripts", "input_cm.py")
OFFSETS = "--offsets=" + ",".join(["-50m", "-45m", "-40m", "-35m", "-30m", "-25m", "-20m", "-15m", "-10m", "-5m", "0",
                                   "5m", "10m", "15m", "20m", "25m", "30m", "35m", "40m", "45m", "50m"])


def run(function_log, thd_log, *extra):
    return subprocess.run([sys.executable, SCRIPT, *extra, function_log, thd_log], capture_output=True, text=True)


def edges(output):
    values = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    return float(values["range_low_mv"]), float(values["range_high_mv"])


def case(name):
    return os.path.join(CASES, name)


def rewrite(tmp_path, name, change):
    with open(case(name)) as handle:
        text = change(handle.read())
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def keep(test):
    return lambda text: "".join(line + "\n" for line in text.splitlines() if test(line))


def mirror(text):
    # every offset changes sign, so the range must come out reversed
    def negate(match):
        offset = match.group(1)
        return "cmofs=" + (offset if offset == "0.0" else offset[1:] if offset.startswith("-") else "-" + offset)
    return re.sub(r"cmofs=(\S+?)(?=[:;\s]|$)", negate, text)


def raise_gain(text):
    return re.sub(r"gain_db=(\S+?),", lambda match: f"gain_db={float(match.group(1)) + 0.3:.4f},", text)


def test_range_of_the_recorded_sweep():
    result = run(case("function.log"), case("thd.log"), OFFSETS)
    assert result.returncode == 0, result.stderr
    assert edges(result.stdout) == (-15.0, 35.0)
    assert "note:" not in result.stdout


def test_mirrored_offsets_give_the_mirrored_range(tmp_path):
    result = run(rewrite(tmp_path, "function.log", mirror), rewrite(tmp_path, "thd.log", mirror), OFFSETS)
    assert result.returncode == 0, result.stderr
    assert edges(result.stdout) == (-35.0, 15.0)


def test_gain_is_judged_as_printed_not_against_zero_offset(tmp_path):
    # the error column does not move, the printed gain does
    result = run(rewrite(tmp_path, "function.log", raise_gain), case("thd.log"), OFFSETS)
    assert result.returncode == 0, result.stderr
    assert edges(result.stdout) == (-30.0, 20.0)


def test_thd_above_the_limit_ends_the_range(tmp_path):
    thd_log = rewrite(tmp_path, "thd.log", lambda text: text.replace("thd_dbc=-49.807,", "thd_dbc=-39.9,"))
    result = run(case("function.log"), thd_log, OFFSETS)
    assert result.returncode == 0, result.stderr
    assert edges(result.stdout) == (-15.0, 5.0)


def test_a_gap_ends_the_range_even_where_farther_offsets_pass(tmp_path):
    function_log = rewrite(tmp_path, "function.log", lambda text: text.replace("gain_db=-0.2688,", "gain_db=-0.6,"))
    result = run(function_log, case("thd.log"), OFFSETS)
    assert result.returncode == 0, result.stderr
    assert edges(result.stdout) == (0.0, 35.0)


def test_a_range_that_reaches_the_sweep_end_says_so(tmp_path):
    inner = keep(lambda line: not re.search(r"cmofs=-?[1-5][05]m:", line))
    result = run(rewrite(tmp_path, "function.log", inner), rewrite(tmp_path, "thd.log", inner))
    assert result.returncode == 0, result.stderr
    assert edges(result.stdout) == (-5.0, 5.0)
    assert result.stdout.count("note: the range reaches the end of the sweep") == 2


def test_zero_offset_out_of_limits_fails(tmp_path):
    function_log = rewrite(tmp_path, "function.log", lambda text: text.replace("gain_db=-0.1766,", "gain_db=-0.6,"))
    result = run(function_log, case("thd.log"), OFFSETS)
    assert result.returncode != 0
    assert "zero offset misses a limit" in result.stderr


@pytest.mark.parametrize("name, change", [
    ("function.log", lambda text: text.replace("gain_db=0.0049,", "gain_db=none,")),
    ("function.log", lambda text: text.replace("gain_db=0.0049, ", "")),
    ("function.log", lambda text: text.replace("trim_code=29, gain_db=-0.1766", "gain_db=-0.1766")),
    ("function.log", lambda text: text.replace("cmofs=25m", "cmofs=25q")),
    ("function.log", lambda text: text + text.splitlines()[0] + "\n"),
    ("function.log", lambda text: ""),
    ("thd.log", keep(lambda line: "cmofs=-25m" not in line)),
    ("thd.log", lambda text: text.replace("thd_dbc=-50.756,", "thd_dbc=-5x.756,")),
    ("thd.log", lambda text: text.replace("thd tt cmofs=", "function tt cmofs=")),
])
def test_garbled_or_missing_input_fails(tmp_path, name, change):
    logs = {"function.log": case("function.log"), "thd.log": case("thd.log")}
    logs[name] = rewrite(tmp_path, name, change)
    result = run(logs["function.log"], logs["thd.log"], OFFSETS)
    assert result.returncode != 0
    assert "input_cm.py:" in result.stderr


def test_an_offset_missing_from_both_logs_fails(tmp_path):
    drop = keep(lambda line: "cmofs=50m" not in line)
    result = run(rewrite(tmp_path, "function.log", drop), rewrite(tmp_path, "thd.log", drop), OFFSETS)
    assert result.returncode != 0
    assert "no run at cmofs 50 mV" in result.stderr


def test_a_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "absent.log"), case("thd.log"), OFFSETS)
    assert result.returncode != 0
    assert "input_cm.py:" in result.stderr
