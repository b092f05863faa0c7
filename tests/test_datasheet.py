"""Datasheet table from a run's figures."""

from pathlib import Path

import pytest

from amacorrelator import datasheet

CASES = Path(__file__).resolve().parent / "cases"
ROWS = [
    {"name": "gain", "figure": "gain.gain_db", "min": 10, "unit": "dB", "about": "gain"},
    {"name": "offset", "figure": "offset.residual_mv", "max": 3, "unit": "mV", "samples": 2, "about": "offset"},
    {"name": "trip", "figure": "trips.rise_v", "min": 2.75, "max": 3.0, "unit": "V", "about": "trip"},
    {"name": "vce", "figure": "headroom.vce_v", "max": 1.5, "unit": "V", "corners": ["tt"], "about": "vce"},
]


def lines():
    found = datasheet.entries(ROWS, datasheet.read_values(CASES / "datasheet_values.csv"), "G")
    return {line[7]: line for line in found}


def test_corners_give_min_typical_and_max():
    gain = lines()["gain"]
    assert gain[1:5] == ["at least 10 dB", "13.6", "15.3", "15.7"]


def test_samples_give_each_corner_its_worst_in_either_order():
    offset = lines()["offset"]
    assert offset[2:5] == ["0.4", "1.8", "2.1"]
    assert "worst of 2 samples" in offset[0]
    assert "search" in offset[5]


def test_two_sided_row_takes_the_figure_nearest_a_bound():
    rows = [ROWS[2]]
    values = {"trip": {"tt": [2.99, 2.8], "slow": [2.76], "fast": [2.8, 2.99]}}
    found = datasheet.entries(rows, values, "G")[0]
    assert found[2:5] == ["2.76", "2.99", "2.99"]
    values["trip"]["tt"].reverse()
    assert datasheet.entries(rows, values, "G")[0][3] == "2.99"


def test_single_corner_row_has_no_spread():
    vce = lines()["vce"]
    assert vce[2:5] == ["-", "1.4", "-"]


def test_missing_row_fails():
    with pytest.raises(datasheet.TableError, match="no figure"):
        datasheet.entries(ROWS + [{"name": "power", "figure": "power.power_mw", "max": 60}],
                          datasheet.read_values(CASES / "datasheet_values.csv"), "G")


def test_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ngain,tt,fifteen\n")
    with pytest.raises(datasheet.TableError):
        datasheet.read_values(path)
    with pytest.raises(datasheet.TableError):
        datasheet.read_values(tmp_path / "none.csv")
    path.write_text("name,corner\ngain,tt\n")
    with pytest.raises(datasheet.TableError):
        datasheet.read_values(path)


def test_unknown_corner_fails():
    with pytest.raises(datasheet.TableError, match="unknown corners"):
        datasheet.entries(ROWS[:1], {"gain": {"ss_hot": [12.0]}}, "G")


def test_readme_block_is_replaced_once():
    text = "intro\n<!-- results begin -->\nold\n<!-- results end -->\nafter\n"
    found = datasheet.replace_block(text, "new\n")
    assert found == "intro\n<!-- results begin -->\nnew\n<!-- results end -->\nafter\n"
    with pytest.raises(datasheet.TableError):
        datasheet.replace_block("no markers", "new\n")
    with pytest.raises(datasheet.TableError):
        datasheet.replace_block(text + text, "new\n")


def test_markdown_row_keeps_its_columns():
    row = datasheet.markdown([lines()["gain"]]).splitlines()[2]
    assert row == "| gain | at least 10 dB | 13.6 | 15.3 | 15.7 | met | transistors, extracted core | G |"


def test_status_marks_a_corner_outside_its_bound():
    assert lines()["offset"][8] == "met"
    rows = [dict(ROWS[1], max=2.0)]
    found = datasheet.entries(rows, datasheet.read_values(CASES / "datasheet_values.csv"), "G")[0]
    assert found[8] == "missed"
    rows = [dict(ROWS[0], stretch=True, min=15.0)]
    found = datasheet.entries(rows, datasheet.read_values(CASES / "datasheet_values.csv"), "G")[0]
    assert found[8] == "missed (stretch)"
