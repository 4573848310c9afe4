import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "benches", "spectrum.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spectrum  # noqa: E402


def record(path, tones, step=0.5e-6, stop=4e-3, start=1.9e-3, names=("outd", "ind", "cm1", "cm2")):
    count = round((stop - start) / step)
    with open(path, "w") as handle:
        handle.write(" ".join(("time",) + names) + "\n")
        for index in range(count + 1):
            time = start + index * step
            values = [sum(amp * math.sin(2 * math.pi * freq * time + phase) for amp, freq, phase in tones.get(name, []))
                      for name in names]
            handle.write(" ".join(f"{value:.12e}" for value in [time] + values) + "\n")


def run(directory, *args):
    return subprocess.run([sys.executable, SCRIPT, *args], cwd=directory, env=dict(os.environ, SIGNOFF_DIR=str(directory)),
                          capture_output=True, text=True)


def figures(output):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in output.splitlines() if "=" in line}


def test_known_thd_and_ripple(tmp_path):
    tones = {"outd": [(0.5, 1e3, 0.3), (0.0025, 2e3, 1.0), (0.005, 3e3, -0.4)], "ind": [(0.5, 1e3, 0.0)],
             "cm1": [(0.002, 2e3, 0.2)], "cm2": [(0.0005, 2e3, 0.0), (0.01, 1e3, 0.0)]}
    record(tmp_path / "record.txt", tones)
    result = run(tmp_path, "thd", "record.txt", "1000")
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    expected = 10 * math.log10((0.0025 ** 2 + 0.005 ** 2) / 0.25)
    assert got["thd_dbc"] == pytest.approx(expected, abs=0.05)
    assert got["hd2_dbc"] == pytest.approx(-46.02, abs=0.05)
    assert got["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert got["cm1_ripple_mv"] == pytest.approx(2.0, abs=0.01)
    assert got["cm2_ripple_mv"] == pytest.approx(0.5, abs=0.01)


def test_gain_sign_of_ratio(tmp_path):
    record(tmp_path / "record.txt", {"outd": [(0.25, 1e3, 0.0)], "ind": [(0.5, 1e3, 0.0)]})
    low = figures(run(tmp_path, "gain", "record.txt", "1000", "gain").stdout)["gain_db"]
    record(tmp_path / "record.txt", {"outd": [(0.5, 1e3, 0.0)], "ind": [(0.25, 1e3, 0.0)]})
    high = figures(run(tmp_path, "gain", "record.txt", "1000", "gain").stdout)["gain_db"]
    assert low == pytest.approx(-6.0206, abs=0.01)
    assert high == pytest.approx(6.0206, abs=0.01)


def test_tone_between_harmonics_is_not_counted(tmp_path):
    record(tmp_path / "record.txt", {"outd": [(0.5, 1e3, 0.0), (0.05, 1.5e3, 0.0)], "ind": [(0.5, 1e3, 0.0)]})
    got = figures(run(tmp_path, "thd", "record.txt", "1000").stdout)
    assert got["thd_dbc"] < -100


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "short_row", "no_column", "uneven", "too_short"])
def test_bad_record_fails(tmp_path, damage):
    path = tmp_path / "record.txt"
    record(path, {"outd": [(0.5, 1e3, 0.0)], "ind": [(0.5, 1e3, 0.0)]})
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        lines[100] = lines[100].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "short_row":
        lines[100] = " ".join(lines[100].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    elif damage == "no_column":
        path.write_text("\n".join(" ".join(line.split()[:1] + line.split()[2:]) for line in lines) + "\n")
    elif damage == "uneven":
        del lines[500]
        path.write_text("\n".join(lines) + "\n")
    elif damage == "too_short":
        path.write_text("\n".join(lines[:400]) + "\n")
    result = run(tmp_path, "thd", "record.txt", "1000")
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_function_gain_and_attenuation(tmp_path):
    record(tmp_path / "passband.txt", {"outd": [(0.099, 1e3, -0.1)], "ind": [(0.1, 1e3, 0.0)]})
    record(tmp_path / "stopband.txt", {"outd": [(0.0062, 4e4, -2.0)], "ind": [(0.1, 4e4, 0.0)]},
           step=0.1e-6, stop=1.1e-3, start=1.0e-3)
    got = figures(run(tmp_path, "function", "passband.txt", "1000", "stopband.txt", "40000").stdout)
    assert got["gain_db"] == pytest.approx(20 * math.log10(0.99), abs=0.005)
    assert got["atten_db"] == pytest.approx(20 * math.log10(0.99 / 0.062), abs=0.01)


def test_function_needs_both_records(tmp_path):
    record(tmp_path / "passband.txt", {"outd": [(0.099, 1e3, 0.0)], "ind": [(0.1, 1e3, 0.0)]})
    result = run(tmp_path, "function", "passband.txt", "1000", "stopband.txt", "40000")
    assert result.returncode != 0
    assert "atten_db" not in result.stdout


def test_one_period_window(tmp_path):
    tones = {"outd": [(0.5, 1e3, 0.3), (0.0025, 2e3, 1.0), (0.005, 3e3, -0.4)], "ind": [(0.5, 1e3, 0.0)]}
    record(tmp_path / "record.txt", tones, stop=1.4e-3, start=0.2e-3)
    result = run(tmp_path, "thd", "record.txt", "1000", "--periods", "1")
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["thd_dbc"] == pytest.approx(10 * math.log10((0.0025 ** 2 + 0.005 ** 2) / 0.25), abs=0.05)
    assert got["hd2_dbc"] == pytest.approx(-46.02, abs=0.05)
    assert got["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)
    # the same 1.2 periods hold no two
    result = run(tmp_path, "thd", "record.txt", "1000")
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_one_period_function(tmp_path):
    record(tmp_path / "passband.txt", {"outd": [(0.099, 1e3, -0.1)], "ind": [(0.1, 1e3, 0.0)]}, stop=1.25e-3, start=0.2e-3)
    record(tmp_path / "stopband.txt", {"outd": [(0.0062, 4e4, -2.0)], "ind": [(0.1, 4e4, 0.0)]},
           step=0.1e-6, stop=0.25e-3, start=0.19e-3)
    got = figures(run(tmp_path, "function", "passband.txt", "1000", "stopband.txt", "40000", "--periods", "1").stdout)
    assert got["gain_db"] == pytest.approx(20 * math.log10(0.99), abs=0.005)
    assert got["atten_db"] == pytest.approx(20 * math.log10(0.99 / 0.062), abs=0.01)


@pytest.mark.parametrize("periods", [["--periods"], ["--periods", "x"], ["--periods", "0"], ["--periods", "1.5"]])
def test_bad_periods_fail(tmp_path, periods):
    record(tmp_path / "record.txt", {"outd": [(0.5, 1e3, 0.0)], "ind": [(0.5, 1e3, 0.0)]})
    result = run(tmp_path, "thd", "record.txt", "1000", *periods)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


# describing-function cubic

def sweep_of(function, low=-0.5, high=0.5, count=201):
    return [(low + (high - low) * k / (count - 1), function(low + (high - low) * k / (count - 1))) for k in range(count)]


def test_cubic_of_a_pure_cubic():
    assert spectrum.describing_cubic(sweep_of(lambda x: 4e-6 * x - 2e-7 * x ** 3), 0.5) == pytest.approx(-2e-7, rel=1e-3)


def test_cubic_of_a_fifth_power():
    # x^5 at amplitude A has b3 = 5 A^5 / 16, so g3 = 1.25 A^2
    assert spectrum.describing_cubic(sweep_of(lambda x: 1e-6 * x ** 5), 0.5) == pytest.approx(1e-6 * 1.25 * 0.25, rel=2e-3)


def test_cubic_ignores_order_and_even_terms():
    points = sweep_of(lambda x: 3e-6 * x ** 2 + 1e-7 * x ** 3)
    assert spectrum.describing_cubic(list(reversed(points)), 0.4) == pytest.approx(1e-7, rel=1e-3)


def test_cubic_sign_and_amplitude():
    points = sweep_of(lambda x: x ** 3 + x ** 5)
    small, large = spectrum.describing_cubic(points, 0.2), spectrum.describing_cubic(points, 0.5)
    assert small == pytest.approx(1 + 1.25 * 0.04, rel=2e-3)
    assert large == pytest.approx(1 + 1.25 * 0.25, rel=2e-3)
    assert spectrum.describing_cubic([(x, -i) for x, i in points], 0.5) == pytest.approx(-large)


@pytest.mark.parametrize("points, amplitude", [
    (sweep_of(lambda x: x ** 3, -0.3, 0.3), 0.5),
    (sweep_of(lambda x: x ** 3, 0.0, 0.5), 0.5),
    (sweep_of(lambda x: x ** 3)[:5], 0.5),
    ([(0.1, 1.0)] * 20, 0.05),
    (sweep_of(lambda x: x ** 3), 0.0),
])
def test_cubic_refuses_a_short_or_garbled_sweep(points, amplitude):
    with pytest.raises(ValueError):
        spectrum.describing_cubic(points, amplitude)
