import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the cutoff | at least 9700, at most 10300 | 9801.4 | Hz | ss_cold | 9801.4 | 9941 | met on the schematic |
| noise_row | at most 100 |  | uVrms |  |  |  | not measured |
"""


def write_run(folder, values, table=TABLE):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "spec" / "table.md").write_text(table)
    return str(folder)


# worst of a row, in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_max_row_takes_largest(order):
    values = [(-51.2, "tt"), (-49.9, "ff_hot")][::order]
    assert datasheet.worst({"max": -40}, values) == (-49.9, "ff_hot")


@pytest.mark.parametrize("order", [1, -1])
def test_min_row_takes_smallest(order):
    values = [(81.5, "ss_cold"), (77.1, "ff_hot")][::order]
    assert datasheet.worst({"min": 50}, values) == (77.1, "ff_hot")


@pytest.mark.parametrize("order", [1, -1])
def test_two_sided_row_takes_nearer_limit(order):
    row = {"min": 9700, "max": 10300}
    high = [(9801.4, "ss_cold"), (10250.0, "ff_hot")][::order]
    assert datasheet.worst(row, high) == (10250.0, "ff_hot")
    low = [(9750.0, "ss_cold"), (10200.0, "ff_hot")][::order]
    assert datasheet.worst(row, low) == (9750.0, "ss_cold")


def test_value_outside_is_worst():
    assert datasheet.worst({"max": 100}, [(120.0, "tt"), (99.0, "ff_hot")]) == (120.0, "tt")


def test_no_values_no_worst():
    assert datasheet.worst({"max": 1}, []) is None


# values.csv

def test_values_read_from_spec_folder(tmp_path):
    folder = write_run(tmp_path, HEADER + "thd,tt,-51.2,dBc,schematic\nthd,ff_hot,-49.9,dBc,schematic\n")
    assert datasheet.read_values(folder) == {"thd": [(-51.2, "tt"), (-49.9, "ff_hot")]}


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no values.csv"):
        datasheet.read_values(str(tmp_path))


@pytest.mark.parametrize("text, message", [
    ("", "first line"),
    ("row;where;value\n", "first line"),
    (HEADER, "no values"),
    (HEADER + "thd,tt,-51.2,dBc\n", "4 fields"),
    (HEADER + "thd,tt,minus fifty,dBc,schematic\n", "not a number"),
    (HEADER + "thd,tt,nan,dBc,schematic\n", "no value"),
])
def test_garbled_values_fail(tmp_path, text, message):
    folder = write_run(tmp_path, text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(folder)


# status from the run's own table

def test_status_and_worst_agree(tmp_path):
    folder = write_run(tmp_path, HEADER)
    table = datasheet.read_table(folder)
    row = {"name": "trim_cutoff", "about": "the cutoff", "min": 9700, "max": 10300}
    assert datasheet.run_status(row, (9801.4, "ss_cold"), table) == "met on the schematic"
    with pytest.raises(datasheet.DatasheetError, match="disagree"):
        datasheet.run_status(row, (9941.0, "ff_hot"), table)


def test_row_not_in_run():
    assert datasheet.run_status({"name": "new_row", "max": 1}, None, []) is None


def test_unmeasured_row_open_with_pending_text(tmp_path):
    folder = write_run(tmp_path, HEADER + "trim_cutoff,ss_cold,9801.4,Hz,schematic\n")
    config = {"spec": [{"name": "trim_cutoff", "about": "the cutoff", "figure": "trim.cutoff_hz", "min": 9700,
                        "max": 10300, "unit": "Hz"},
                       {"name": "noise_row", "figure": "noise.vin_uvrms", "max": 100, "unit": "uVrms"},
                       {"name": "model_cutoff", "figure": "model.cutoff_error_pct", "max": 2, "unit": "%"}]}
    pending = [("felbiquad:spec:noise_row", "not built yet: the noise deck")]
    entries = datasheet.results(config, datasheet.read_values(folder), datasheet.read_table(folder), pending,
                                "felbiquad")
    assert [entry["status"] for entry in entries] == ["met", "open: not built yet: the noise deck",
                                                      "open: not in this run"]
    assert entries[0]["worst"] == "9801.4 Hz" and entries[0]["where"] == "ss_cold"
    assert entries[2]["source"] == "model"


def test_where_text():
    assert datasheet.where_text("ss_cold temp=27 vdd=3.3 sample 4") == "ss_cold, sample 4, 27 C, 3.3 V"
    assert datasheet.where_text("tt cmofs=-0.01") == "tt, cmofs=-0.01"


# model thd sweeps

def test_thd_sweep_read(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("code = 36\nthd_1p0_dbc = -50.0\nthd_0p1_dbc = -80.0\n- Verilator: done\n")
    assert datasheet.read_thd(str(path)) == [(0.1, -80.0), (1.0, -50.0)]


@pytest.mark.parametrize("text", ["code = 36\n", "thd_1p0_dbc = loud\n"])
def test_garbled_thd_sweep_fails(tmp_path, text):
    path = tmp_path / "tt.txt"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_thd(str(path))


# curve files

def test_curve_read(tmp_path):
    path = tmp_path / "response_36"
    path.write_text(" frequency gain_db\n 1.0e+02 -1.5e-01\n 1.1e+02 -1.6e-01\n")
    assert datasheet.read_columns(str(path)) == ([100.0, 110.0], [-0.15, -0.16])


@pytest.mark.parametrize("text", ["", " frequency gain_db\n 1.0e+02 -1.5e-01\n", " frequency gain_db\n 1.0e+02\n 2 3\n"])
def test_garbled_curve_fails(tmp_path, text):
    path = tmp_path / "response_36"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_columns(str(path))


def test_missing_curve_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_columns(str(tmp_path / "response_0"))
