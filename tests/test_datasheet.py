import shutil
from pathlib import Path

import pytest

from foster_mux import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet"
RUN = CASE / "foster_mux.sim.step"


def table(lines):
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[1].strip("`")] = dict(zip(header, cells))
    return rows


@pytest.fixture
def rows():
    found, _ = datasheet.read_config(CASE / "case.toml")
    return found


def test_config_rows_in_order(rows):
    assert [row.name for row in rows] == ["settle", "gain", "idle", "spread", "droop", "droop_typical"]
    assert [row.specified for row in rows] == [True, True, True, True, False, False]


def test_minimum_typical_maximum(rows):
    run = datasheet.read_run("R1", RUN)
    result = table(datasheet.characteristics(rows, [run], {}))

    # the worst corner is the slow one for settling and for gain, in opposite directions
    assert (result["settle"]["Min"], result["settle"]["Typ"], result["settle"]["Max"]) == ("120.5", "120.5", "163.5")
    assert (result["gain"]["Min"], result["gain"]["Typ"], result["gain"]["Max"]) == ("80.25", "81.5", "81.5")
    assert result["settle"]["Corners"] == "tt, ss_cold"
    assert result["settle"]["Run"] == "R1"
    assert result["settle"]["Status"] == "met on the schematic"


def test_row_keeps_its_own_corners(rows):
    run = datasheet.read_run("R1", RUN)
    result = table(datasheet.characteristics(rows, [run], {}))
    assert (result["droop_typical"]["Min"], result["droop_typical"]["Max"]) == ("0.18", "0.18")
    assert result["droop_typical"]["Corners"] == "tt"
    assert result["droop"]["Max"] == "0.4"


def test_sampled_row(rows):
    run = datasheet.read_run("R1", RUN)
    result = table(datasheet.characteristics(rows, [run], {}))
    assert result["spread"]["Typ"] == "1.99"
    assert result["spread"]["Corners"] == "tt, sigma of 40 samples"
    assert result["spread"]["Unit"] == "mV, sigma"


def test_views_from_the_run_cells(rows):
    run = datasheet.read_run("R1", RUN)
    result = table(datasheet.characteristics(rows, [run], {}))
    assert result["settle"]["View"] == "extracted core"
    assert result["gain"]["View"] == "schematic"


def test_row_without_figure_names_pending(rows):
    run = datasheet.read_run("R1", RUN)
    result = table(datasheet.characteristics(rows, [run], {"idle": "not built"}))
    assert result["idle"]["Min"] == ""
    assert result["idle"]["Status"] == "pending"


def test_same_corner_from_two_runs_fails(rows):
    run = datasheet.read_run("R1", RUN)
    again = datasheet.read_run("R2", RUN)
    with pytest.raises(datasheet.DatasheetError, match="two runs"):
        datasheet.characteristics(rows, [run, again], {})


def test_missing_values_fail(tmp_path):
    copy = tmp_path / "foster_mux.sim.step"
    shutil.copytree(RUN, copy)
    (copy / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv: missing"):
        datasheet.read_run("R1", copy)


def test_garbled_value_fails(tmp_path):
    copy = tmp_path / "foster_mux.sim.step"
    shutil.copytree(RUN, copy)
    values = copy / "spec" / "values.csv"
    values.write_text(values.read_text().replace("163.5", "163.5.1"))
    with pytest.raises(datasheet.DatasheetError, match="values.csv:3"):
        datasheet.read_run("R1", copy)


def test_command_of_a_sim_folder():
    assert datasheet.describe(RUN) == "signoff sim signoff/foster_mux.toml ac step --corner tt,ss_cold"


def test_region_replaced_and_text_kept():
    text = "intro\n<!-- BEGIN GENERATED area -->\nold\n<!-- END GENERATED area -->\nrest\n"
    result = datasheet.replace_region(text, "area", ["new"])
    assert result == "intro\n<!-- BEGIN GENERATED area -->\nnew\n<!-- END GENERATED area -->\nrest\n"


def test_missing_markers_fail():
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.replace_region("no markers here\n", "area", ["new"])
