import pytest

import datasheet
from datasheet import DatasheetError


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_worst_of_a_max_row(values):
    assert datasheet.worst_and_margin({"max": 5.0}, values) == (3.0, 2.0)


@pytest.mark.parametrize("values", [[61.0, 70.0], [70.0, 61.0]])
def test_worst_of_a_min_row(values):
    assert datasheet.worst_and_margin({"min": 60.0}, values) == (61.0, 1.0)


def test_missed_row_has_a_negative_margin():
    assert datasheet.worst_and_margin({"max": 1.0}, [0.5, 2.5]) == (2.5, -1.5)


def test_sample_cell_gives_worst_and_spread():
    # 2, 4, 4, 4, 5, 5, 7, 9: sample standard deviation 2.138
    assert datasheet.corner_cell({"samples": 8, "max": 30}, [2, 4, 4, 4, 5, 5, 7, 9]) == "9 (2.138)"


def test_values_by_corner_and_sample(tmp_path):
    folder = tmp_path / "macro/spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "gain,tt,71.8,dB,schematic\n"
        "offset,tt sample 1,2.5,mV,schematic\n"
        "offset,tt sample 2,-1.0,mV,schematic\n")
    assert datasheet.values_of(tmp_path, "macro") == {"gain": {"tt": [71.8]}, "offset": {"tt": [2.5, -1.0]}}


@pytest.mark.parametrize("line", ["gain,tt,7x,dB,schematic", "gain,tt,nan,dB,schematic", "gain,,1,dB,schematic"])
def test_garbled_value_is_refused(tmp_path, line):
    folder = tmp_path / "macro/spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + line + "\n")
    with pytest.raises(DatasheetError):
        datasheet.values_of(tmp_path, "macro")


def test_missing_run_is_refused(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.values_of(tmp_path, "macro")


def test_section_is_filled_and_filled_again():
    text = "before\n<!-- rows -->\n<!-- /rows -->\nafter\n"
    once = datasheet.fill(text, "rows", "| a |")
    assert once == "before\n<!-- rows -->\n| a |\n<!-- /rows -->\nafter\n"
    assert datasheet.fill(once, "rows", "| b |") == "before\n<!-- rows -->\n| b |\n<!-- /rows -->\nafter\n"


def test_missing_markers_are_refused():
    with pytest.raises(DatasheetError):
        datasheet.fill("no markers\n", "rows", "| a |")
