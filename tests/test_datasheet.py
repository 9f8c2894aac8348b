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
    assert result["settle"]["View"] == "extracted ota_core; schematic bias"
    assert result["gain"]["View"] == "schematic ota_core"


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


# VIEWS OF A RECORDED RUN
# tests/fixtures/foster_mux_run is the record of one signoff run of signoff/foster_mux.toml (see its README).

RECORD = Path(__file__).parent / "fixtures" / "foster_mux_run"
CONFIG = RECORD / "foster_mux.toml"     # the configuration that the recorded run ran
WHOLE = "extracted bias, lvlshift, mux4, ota_core, outsw, seldrv, vddl_det"


@pytest.fixture(scope="module")
def recorded():
    found, _ = datasheet.read_config(CONFIG)
    run = datasheet.read_run("R1", RECORD)
    return table(datasheet.characteristics(found, [run], {}))


@pytest.mark.parametrize("row, view", [
    ("wakeup", WHOLE),
    ("dc_gain", "extracted bias, ota_core, outsw"),
    ("bias_startup", "extracted bias, ota_core"),
    ("mux_on_resistance", "extracted lvlshift, mux4, outsw, seldrv, vddl_det"),
    ("model_slew_up", WHOLE),
    ("model_settle_error", f"model against transistors ({WHOLE})"),
    ("model_wakeup", f"model against transistors ({WHOLE})"),
])
def test_recorded_views(recorded, row, view):
    assert recorded[row]["View"] == view


def test_a_cell_marked_otherwise_changes_the_view(tmp_path):
    copy = tmp_path / "foster_mux"
    shutil.copytree(RECORD, copy)
    for cells in (copy / "spec" / "gain").glob("*/cells.spice"):
        cells.write_text(cells.read_text().replace("* ota_core, extracted by Magic", "* ota_core"))
    found, _ = datasheet.read_config(CONFIG)
    result = table(datasheet.characteristics(found, [datasheet.read_run("R1", copy)], {}))
    assert result["dc_gain"]["View"] == "extracted bias, outsw; schematic ota_core"


def test_a_cell_extracted_at_some_corners_only_fails(tmp_path):
    copy = tmp_path / "foster_mux"
    shutil.copytree(RECORD, copy)
    cells = copy / "spec" / "gain" / "tt" / "cells.spice"
    cells.write_text(cells.read_text().replace("* ota_core, extracted by Magic", "* ota_core"))
    with pytest.raises(datasheet.DatasheetError, match="ota_core extracted in some runs"):
        datasheet.read_run("R1", copy)


# AREA

def test_drawn_block_takes_the_place_of_its_estimate(tmp_path):
    folder = tmp_path / "mux4"
    folder.mkdir()
    (folder / "report.json").write_text('{"verdict": "PASS", "not_run": [], "figures": {"mux4.area_um2": 1494.8}}')
    drawn = {"mux4": datasheet.drawn_area(folder, "mux4")}
    estimate = {"factor": 2.0, "blocks": {"mux4": {"copies": 1, "area_um2": 900.0},
                                          "lvlshift": {"copies": 7, "area_um2": 700.0}}}
    lines = datasheet.area_lines(drawn, estimate)
    assert any(line.startswith("| mux4 | 1 | 1495 | drawn") for line in lines)
    assert not any("| mux4 | 1 | 900 |" in line for line in lines)
    assert lines[-1].startswith("| all blocks | | 2195 |")


def test_drawn_block_counts_its_copies(tmp_path):
    folder = tmp_path / "lvlshift"
    folder.mkdir()
    (folder / "report.json").write_text('{"verdict": "PASS", "not_run": [], "figures": {"lvlshift.area_um2": 246.86}}')
    drawn = {"lvlshift": datasheet.drawn_area(folder, "lvlshift")}
    estimate = {"factor": 2.0, "blocks": {"lvlshift": {"copies": 7, "area_um2": 700.0}}}
    lines = datasheet.area_lines(drawn, estimate)
    assert any(line.startswith("| lvlshift | 7 | 1728 | drawn, 7 times") for line in lines)
    assert lines[-1].startswith("| all blocks | | 1728 |")


def test_drawn_block_without_its_area_fails(tmp_path):
    folder = tmp_path / "outsw"
    folder.mkdir()
    (folder / "report.json").write_text('{"verdict": "PASS", "figures": {}}')
    with pytest.raises(datasheet.DatasheetError, match="outsw.area_um2"):
        datasheet.drawn_area(folder, "outsw")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.drawn_area(tmp_path / "none", "bias")
