import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "scripts", "rules.py")

# written out here rather than taken from the script, so that a wrong number there fails
LAYERS = {
    "Activ": (1, 0),
    "NWell": (31, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

TOLERANCE = 0.002


def write(path, boxes, cells=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, box in boxes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *args):
    return subprocess.run([sys.executable, SCRIPT, str(path), *args], capture_output=True, text=True)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        found[name.strip()] = float(value)
    return found


def measure(tmp_path, boxes, code=None):
    result = run(write(tmp_path / "case.gds", boxes))
    got = figures(result)
    if code is not None:
        assert result.returncode == code, result.stderr
    assert result.returncode == (1 if got["violations"] else 0), result.stderr
    return got


# n+ area and its tie

def nplus(x, y, width=2.0, height=2.0):
    return [("Activ", (x, y, x + width, y + height))]


def tie(x, y, width=1.0, height=2.0):
    return [("Activ", (x, y, x + width, y + height)), ("pSD", (x - 0.2, y - 0.2, x + width + 0.2, y + height + 0.2))]


@pytest.mark.parametrize("distance, violations", [(19.0, 0), (20.0, 0), (21.0, 1)])
def test_tie_to_the_right(tmp_path, distance, violations):
    got = measure(tmp_path, nplus(0, 0) + tie(distance, 0), code=violations)
    assert got["lub_worst_um"] == pytest.approx(distance, abs=TOLERANCE)
    assert got["lub_violations"] == violations
    assert got["lub_areas"] == 1 and got["lub_ties"] == 1


@pytest.mark.parametrize("distance, violations", [(19.0, 0), (21.0, 1)])
def test_tie_to_the_left(tmp_path, distance, violations):
    got = measure(tmp_path, nplus(0, 0) + tie(2.0 - distance - 1.0, 0), code=violations)
    assert got["lub_worst_um"] == pytest.approx(distance, abs=TOLERANCE)
    assert got["lub_violations"] == violations


@pytest.mark.parametrize("scale, violations", [(3.8, 0), (4.2, 1)])
def test_diagonal_tie_is_euclidean(tmp_path, scale, violations):
    # a 3-4-5 offset from the far corner, 19 um and 21 um
    got = measure(tmp_path, nplus(0, 0, 1, 1) + tie(3 * scale, 4 * scale, 1, 1), code=violations)
    assert got["lub_worst_um"] == pytest.approx(5 * scale, abs=TOLERANCE)


def test_area_between_two_ties(tmp_path):
    got = measure(tmp_path, nplus(0, 0, 30, 2) + tie(-1.5, 0) + tie(30.5, 0), code=0)
    assert got["lub_worst_um"] == pytest.approx(15.5, abs=TOLERANCE)


@pytest.mark.parametrize("first, second", [(15.0, 18.0), (18.0, 15.0), (15.0, 22.0), (22.0, 15.0)])
def test_worst_of_two_areas(tmp_path, first, second):
    boxes = nplus(0, 0) + tie(first, 0) + nplus(0, 200) + tie(second, 200)
    got = measure(tmp_path, boxes)
    assert got["lub_areas"] == 2
    assert got["lub_worst_um"] == pytest.approx(max(first, second), abs=TOLERANCE)
    assert got["lub_violations"] == (1 if max(first, second) > 20 else 0)


def test_area_in_nwell_not_counted(tmp_path):
    boxes = nplus(0, 0) + tie(19, 0) + nplus(100, 0) + [("NWell", (99, -1, 103, 3))]
    got = measure(tmp_path, boxes, code=0)
    assert got["lub_areas"] == 1
    assert got["lub_worst_um"] == pytest.approx(19.0, abs=TOLERANCE)


def test_pplus_in_nwell_is_not_a_tie(tmp_path):
    boxes = nplus(0, 0) + tie(5, 0) + [("NWell", (4, -1, 7, 3))] + tie(21, 0)
    got = measure(tmp_path, boxes, code=1)
    assert got["lub_ties"] == 1
    assert got["lub_worst_um"] == pytest.approx(21.0, abs=TOLERANCE)


@pytest.mark.parametrize("block", ["nSD.block", "PWell.block"])
def test_blocked_area_not_counted(tmp_path, block):
    boxes = nplus(0, 0) + tie(19, 0) + nplus(100, 0) + [(block, (99, -1, 103, 3))]
    got = measure(tmp_path, boxes, code=0)
    assert got["lub_areas"] == 1
    assert got["lub_worst_um"] == pytest.approx(19.0, abs=TOLERANCE)


def test_pplus_is_not_an_nplus_area(tmp_path):
    got = measure(tmp_path, nplus(0, 0) + tie(19, 0) + tie(200, 0), code=0)
    assert got["lub_areas"] == 1 and got["lub_ties"] == 2


def test_no_tie_fails_without_distance(tmp_path):
    result = run(write(tmp_path / "case.gds", nplus(0, 0)))
    assert result.returncode == 1
    got = figures(result)
    assert got["lub_violations"] == 1
    assert "lub_worst_um" not in got


def test_violation_count_printed_first(tmp_path):
    result = run(write(tmp_path / "case.gds", nplus(0, 0) + tie(21, 0)))
    assert result.returncode == 1
    assert result.stdout.splitlines()[0] == "violations = 1"
    assert "1 violations" in result.stderr


# line pairs

def pair(layer, wide, space, run, narrow=0.2, wide_length=None, wide_left=True):
    wide_length = wide_length or run
    wide_box = (0.0, 0.0, wide, wide_length)
    narrow_box = (wide + space, 0.0, wide + space + narrow, run)
    if not wide_left:
        wide_box = (narrow + space, 0.0, narrow + space + wide, wide_length)
        narrow_box = (0.0, 0.0, narrow, run)
    return [(layer, wide_box), (layer, narrow_box)]


SIDES = [True, False]


@pytest.mark.parametrize("wide_left", SIDES)
@pytest.mark.parametrize("space, violations", [(0.22, 0), (0.215, 1)])
def test_metal1_space(tmp_path, wide_left, space, violations):
    got = measure(tmp_path, pair("Metal1", 1.0, space, 5.0, wide_left=wide_left), code=violations)
    assert got["metal1_wide_violations"] == violations
    assert got["metal1_wide_space_um"] == pytest.approx(space, abs=1e-4)
    assert got["metal2to5_wide_violations"] == 0


@pytest.mark.parametrize("wide_left", SIDES)
@pytest.mark.parametrize("width, violations", [(0.3, 0), (0.305, 1)])
def test_metal1_width_threshold(tmp_path, wide_left, width, violations):
    got = measure(tmp_path, pair("Metal1", width, 0.215, 5.0, wide_left=wide_left), code=violations)
    assert got["metal1_wide_violations"] == violations


@pytest.mark.parametrize("wide_left", SIDES)
@pytest.mark.parametrize("run, violations", [(1.0, 0), (1.005, 1)])
def test_metal1_run_threshold(tmp_path, wide_left, run, violations):
    got = measure(tmp_path, pair("Metal1", 1.0, 0.215, run, wide_length=5.0, wide_left=wide_left), code=violations)
    assert got["metal1_wide_violations"] == violations


@pytest.mark.parametrize("wide_left", SIDES)
@pytest.mark.parametrize("space, violations", [(0.24, 0), (0.235, 1)])
def test_metal2_space(tmp_path, wide_left, space, violations):
    got = measure(tmp_path, pair("Metal2", 1.0, space, 5.0, wide_left=wide_left), code=violations)
    assert got["metal2to5_wide_violations"] == violations
    assert got["metal2to5_wide_space_um"] == pytest.approx(space, abs=1e-4)
    assert got["metal1_wide_violations"] == 0


@pytest.mark.parametrize("width, violations", [(0.39, 0), (0.395, 1)])
def test_metal2_width_threshold(tmp_path, width, violations):
    got = measure(tmp_path, pair("Metal2", width, 0.235, 5.0), code=violations)
    assert got["metal2to5_wide_violations"] == violations


@pytest.mark.parametrize("run, violations", [(1.0, 0), (1.005, 1)])
def test_metal2_run_threshold(tmp_path, run, violations):
    got = measure(tmp_path, pair("Metal2", 1.0, 0.235, run, wide_length=5.0), code=violations)
    assert got["metal2to5_wide_violations"] == violations


@pytest.mark.parametrize("layer", ["Metal3", "Metal4", "Metal5"])
def test_upper_metals_use_metal2_rule(tmp_path, layer):
    got = measure(tmp_path, pair(layer, 1.0, 0.235, 5.0), code=1)
    assert got["metal2to5_wide_violations"] == 1


def test_metal1_rule_is_not_the_metal2_rule(tmp_path):
    boxes = pair("Metal1", 1.0, 0.23, 5.0) + [(layer, (x + 20, y, x2 + 20, y2)) for layer, (x, y, x2, y2)
                                               in pair("Metal2", 0.35, 0.215, 5.0)]
    got = measure(tmp_path, boxes, code=0)
    assert got["metal1_wide_space_um"] == pytest.approx(0.23, abs=1e-4)
    assert "metal2to5_wide_space_um" not in got


def test_topmetal1_not_measured(tmp_path):
    got = measure(tmp_path, pair("TopMetal1", 10.0, 0.5, 60.0, narrow=2.0), code=0)
    assert not any(value for name, value in got.items() if name.endswith("_lines"))


@pytest.mark.parametrize("order", [(0.25, 0.3), (0.3, 0.25)])
def test_least_of_two_spaces(tmp_path, order):
    left, right = order
    boxes = [("Metal1", (0, 0, 1, 5)), ("Metal1", (-left - 0.2, 0, -left, 5)), ("Metal1", (1 + right, 0, 1.2 + right, 5))]
    got = measure(tmp_path, boxes, code=0)
    assert got["metal1_wide_space_um"] == pytest.approx(0.25, abs=1e-4)


@pytest.mark.parametrize("layer", ["Metal1", "Metal3"])
@pytest.mark.parametrize("wide_left", SIDES)
@pytest.mark.parametrize("space, violations", [(0.6, 0), (0.595, 1)])
def test_very_wide_space(tmp_path, layer, wide_left, space, violations):
    got = measure(tmp_path, pair(layer, 10.005, space, 10.005, wide_left=wide_left), code=violations)
    assert got["metal_very_wide_violations"] == violations
    assert got["metal_very_wide_space_um"] == pytest.approx(space, abs=1e-4)


@pytest.mark.parametrize("width, run", [(10.0, 10.005), (10.005, 10.0)])
def test_very_wide_thresholds(tmp_path, width, run):
    got = measure(tmp_path, pair("Metal1", width, 0.595, run, wide_length=20.0), code=0)
    assert got["metal_very_wide_violations"] == 0


@pytest.mark.parametrize("wide_left", SIDES)
@pytest.mark.parametrize("space, violations", [(5.0, 0), (4.995, 1)])
def test_topmetal2_space(tmp_path, wide_left, space, violations):
    got = measure(tmp_path, pair("TopMetal2", 6.0, space, 55.0, narrow=2.0, wide_left=wide_left), code=violations)
    assert got["topmetal2_wide_violations"] == violations
    assert got["topmetal2_wide_space_um"] == pytest.approx(space, abs=1e-4)


@pytest.mark.parametrize("width, run, violations", [(5.0, 55.0, 0), (5.005, 55.0, 1), (6.0, 50.0, 0), (6.0, 50.005, 1)])
def test_topmetal2_thresholds(tmp_path, width, run, violations):
    got = measure(tmp_path, pair("TopMetal2", width, 4.995, run, narrow=2.0, wide_length=60.0), code=violations)
    assert got["topmetal2_wide_violations"] == violations


# broken inputs

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2 and result.stdout == ""
    assert "no such file" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\n" * 20)
    result = run(path)
    assert result.returncode == 2 and result.stdout == ""
    assert "not a GDS" in result.stderr


def test_truncated_file(tmp_path):
    data = write(tmp_path / "whole.gds", nplus(0, 0) + tie(5, 0)).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(data[: len(data) // 2])
    result = run(path)
    assert result.returncode == 2 and result.stdout == ""
    assert "unreadable" in result.stderr


def test_oasis_is_refused(tmp_path):
    layout = db.Layout()
    layout.create_cell("top").shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "case.oas"))
    result = run(tmp_path / "case.oas")
    assert result.returncode == 2 and result.stdout == ""


def test_no_top_cell(tmp_path):
    result = run(write(tmp_path / "empty.gds", [], cells=()))
    assert result.returncode == 2 and result.stdout == ""
    assert "no top cell" in result.stderr


def test_two_top_cells(tmp_path):
    path = write(tmp_path / "two.gds", nplus(0, 0) + tie(21, 0), cells=("one", "two"))
    result = run(path)
    assert result.returncode == 2 and result.stdout == ""
    assert run(path, "--cell", "two").returncode == 1


# layer numbers against the kit's own table

def test_layers_match_the_kit():
    table = os.path.join(os.environ.get("PDK_ROOT", "nokit"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    assert os.path.isfile(table), f"{table}: kit layer table not found"
    with open(table) as handle:
        text = handle.read()
    kit = {name: tuple(int(number) for number in source.split("/"))
           for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)</source>", text)}
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import rules
    for table in (LAYERS, rules.LAYERS):
        for name, pair in table.items():
            assert kit[name if "." in name else f"{name}.drawing"] == pair, name
