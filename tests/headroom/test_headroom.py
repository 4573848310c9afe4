import os
import re
import stat
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases", "headroom")
SCRIPT = os.path.join(ROOT, "benches", "headroom.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import headroom  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def names(devices):
    return [device.name for device in devices]


def times(rows):
    return [2e-3 + 1e-3 * row / (rows - 1) for row in range(rows)]


def record(path, columns):
    keys = list(columns)
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(keys) + "\n")
        for row, time in enumerate(times(len(columns[keys[0]]))):
            handle.write(f" {time:.10e} " + " ".join(f"{columns[key][row]:.10e}" for key in keys) + "\n")


PATHS = ["xdut.xcore.xgm1", "xdut.xcore.xgm2", "xdut.xcore.xgm3", "xdut.xcore.xgm4"]


def flat(devices, margins, rows=3):
    """A record of every instance where each device sits at its margin in the middle sample only."""
    columns = {"time": times(rows)}
    for path in PATHS:
        instance = path.split(".")[-1]
        for device in devices:
            margin = margins.get((instance, device.name), 0.5)
            columns[headroom.probe(path, device, "vds")] = [1.0] * rows
            columns[headroom.probe(path, device, "vdss")] = [0.5] * rows
            columns[headroom.probe(path, device, "vdss")][rows // 2] = 1.0 - margin
    return columns


# netlist parsing

def test_schematic_devices():
    devices = headroom.transistors(case("schematic.spice"))
    assert names(devices) == ["xmainnp", "xmainpp", "xdiodep", "xslave1p", "xscas1p", "xfixp", "xtrimp"]
    main = devices[1]
    assert (main.model, main.drain, main.gate, main.source, main.bulk) == ("sg13_hv_pmos", "vss", "vtune", "sp", "sp")
    assert names(headroom.checked(devices)) == ["xmainnp", "xmainpp", "xslave1p", "xscas1p"]


def test_design_devices():
    with open(os.path.join(ROOT, "design", "felbiquad_gm.spice")) as handle:
        devices = headroom.checked(headroom.transistors(handle.read()))
    pairs = ["xmainnp", "xmainnn", "xauxnp", "xauxnn", "xmainpp", "xmainpn", "xauxpp", "xauxpn"]
    mirrors = ["xslave1p", "xscas1p", "xslave2p", "xscas2p", "xslave1n", "xscas1n", "xslave2n", "xscas2n",
               "xnslavep", "xnscasp", "xnslaven", "xnscasn"]
    trim_cascodes = ["xfcasp", "xtcasp", "xfcasn", "xtcasn"]
    assert sorted(names(devices)) == sorted(pairs + mirrors + trim_cascodes)


def test_extracted_devices():
    devices = headroom.transistors(case("extracted.spice"))
    assert len(devices) == 10
    assert "x0" in names(devices) and all(device.model.startswith("sg13_hv_") for device in devices)
    # the diode with its gate on the source side, the dummies and the trim pair are left out
    assert names(headroom.checked(devices)) == ["x2", "x3", "x8", "x9"]


def test_other_cells_ignored():
    devices = headroom.transistors(case("extracted.spice"), "felbiquad_cmfb")
    assert names(devices) == ["x0"] and devices[0].gate == "outp"


@pytest.mark.parametrize("name", ["garbled.spice", "unterminated.spice", "empty.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(ValueError):
        headroom.transistors(case(name))


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        headroom.transistors(case("schematic.spice"), "felbiquad_bias")


def test_twice_defined_fails():
    with pytest.raises(ValueError):
        headroom.transistors(case("schematic.spice") * 2)


def test_placements_through_the_hierarchy():
    paths = headroom.placements(case("top.spice"))
    assert paths == ["xdut.xcore.xgm1", "xdut.xcore.xpair.xgm3", "xdut.xcore.xpair.xgm4"]
    assert headroom.placements(case("top.spice"), cell="felbiquad_cmfb") == ["xdut.xcore.xcm1"]


def test_placements_in_the_design():
    with open(os.path.join(ROOT, "design", "felbiquad.spice")) as handle:
        assert headroom.placements(handle.read()) == PATHS


@pytest.mark.parametrize("top, cell", [("felbiquad_chip", "felbiquad_gm"), ("felbiquad", "felbiquad_slicer")])
def test_placements_missing_fails(top, cell):
    with pytest.raises(ValueError):
        headroom.placements(case("top.spice"), top, cell)


def test_nothing_to_check_fails():
    with pytest.raises(ValueError):
        headroom.checked(headroom.transistors(case("diodes.spice")))


# margins

def test_margin_is_vds_less_vdss():
    devices = headroom.checked(headroom.transistors(case("schematic.spice")))
    worst = headroom.least_margins(flat(devices, {("xgm1", "xscas1p"): 0.12}), devices, PATHS)
    margin, device = worst[PATHS[0]]
    assert margin == pytest.approx(0.12, abs=1e-9) and device.name == "xscas1p"
    assert worst[PATHS[1]][0] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.08, 0.21), (0.21, 0.08)])
def test_least_of_two_both_orders(first, second):
    devices = headroom.checked(headroom.transistors(case("extracted.spice")))
    margins = {("xgm3", "x2"): first, ("xgm3", "x9"): second}
    worst = headroom.least_margins(flat(devices, margins), devices, PATHS)
    margin, device = worst[PATHS[2]]
    assert margin == pytest.approx(min(first, second), abs=1e-9)
    assert device.name == ("x2" if first < second else "x9")


def test_negative_margin_kept():
    devices = headroom.checked(headroom.transistors(case("schematic.spice")))
    worst = headroom.least_margins(flat(devices, {("xgm4", "xmainpp"): -0.03}), devices, PATHS)
    assert worst[PATHS[3]][0] == pytest.approx(-0.03, abs=1e-9)


def test_short_record_fails():
    devices = headroom.checked(headroom.transistors(case("schematic.spice")))
    columns = flat(devices, {})
    columns["time"] = [2e-3, 2.2e-3, 2.4e-3]
    with pytest.raises(ValueError):
        headroom.least_margins(columns, devices, PATHS)


def test_missing_vector_fails():
    devices = headroom.checked(headroom.transistors(case("schematic.spice")))
    columns = flat(devices, {})
    del columns[headroom.probe(PATHS[1], devices[0], "vdss")]
    with pytest.raises(ValueError):
        headroom.least_margins(columns, devices, PATHS)


def test_record_round_trip(tmp_path):
    path = tmp_path / "margins.txt"
    record(path, {"a": [1.0, 2.0], "b": [3.0, -4.0]})
    columns = headroom.load(path)
    assert columns["b"] == [3.0, -4.0] and columns["time"] == pytest.approx([2e-3, 3e-3])


def test_ragged_record_fails(tmp_path):
    path = tmp_path / "margins.txt"
    path.write_text(" time a b\n 0 1 2\n 1e-6 1\n")
    with pytest.raises(ValueError):
        headroom.load(path)


def test_empty_record_fails(tmp_path):
    path = tmp_path / "margins.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        headroom.load(path)


# whole command against a stand-in simulator

FAKE = """#!{python}
import os, re, sys
deck = open(sys.argv[-1]).read()
mode = os.environ["FAKE_MODE"]
if mode == "crash":
    sys.exit(1)
if mode == "error":
    print("Error: singular matrix")
    sys.exit(0)
print("trim_code = 41")
vectors = re.search(r"^wrdata margins.txt (.*)$", deck, re.M).group(1).split()
with open("margins.txt", "w") as handle:
    handle.write(" time " + " ".join(vectors) + "\\n")
    for row in range(3):
        values = []
        for vector in vectors:
            low = row == 1 and vector.startswith("@n.xdut.xcore.xgm3.xscas1p.") and vector.endswith("[vdss]")
            values.append(0.9 if low else (1.0 if vector.endswith("[vds]") else 0.5))
        handle.write(f" {{2e-3 + row * 0.5e-3}} " + " ".join(str(value) for value in values) + "\\n")
"""


def run(tmp_path, netlist, mode):
    binary = tmp_path / "bin"
    binary.mkdir(exist_ok=True)
    fake = binary / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    environment = dict(os.environ, PATH=f"{binary}:{os.environ['PATH']}", FAKE_MODE=mode, SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist:
        environment["SIGNOFF_NETLIST"] = os.path.join(CASES, netlist)
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_command_prints_each_instance(tmp_path):
    result = run(tmp_path, "schematic.spice", "pass")
    assert result.returncode == 0, result.stderr
    figures = [float(value) for value in re.findall(r"^sat_margin_mv = (\S+)$", result.stdout, re.M)]
    assert figures == [500.0, 500.0, 100.0, 500.0]
    assert "xgm3 of 4 devices at xscas1p (pmos, gate vbpc, channel outp to s1p)" in result.stdout
    assert "trim_code = 41" in result.stdout
    deck = (tmp_path / "headroom.sp").read_text()
    assert f".include {tmp_path / 'header.spice'}\n" in deck
    assert f".include {os.path.join(CASES, 'schematic.spice')}\n" in deck
    assert "trim_search.inc" in deck and "tran 1u 3m 2m 2u" in deck and "set num_threads=1" in deck
    assert deck.count("\nsave ") == 4 * 4 * 2


@pytest.mark.parametrize("mode", ["crash", "error"])
def test_command_fails_with_simulation(tmp_path, mode):
    result = run(tmp_path, "schematic.spice", mode)
    assert result.returncode != 0 and "sat_margin_mv" not in result.stdout


@pytest.mark.parametrize("netlist", ["empty.spice", "garbled.spice", "missing.spice"])
def test_command_fails_on_bad_netlist(tmp_path, netlist):
    result = run(tmp_path, netlist, "pass")
    assert result.returncode != 0 and "sat_margin_mv" not in result.stdout


def test_command_fails_without_netlist(tmp_path):
    result = run(tmp_path, None, "pass")
    assert result.returncode != 0 and "sat_margin_mv" not in result.stdout
