"""The datasheet's reading of signoff's values table."""

import pytest

from keiband import datasheet


def test_values_are_read_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsndr,tt,41.5,dB,schematic\nsndr,ss_1v71_m40,40.2,dB,schematic\n")
    values = datasheet.read_values(path)
    assert values == {"sndr": {"tt": 41.5, "ss_1v71_m40": 40.2}}
    text = datasheet.table([{"name": "sndr", "figure": "model.sndr_db", "min": 40, "unit": "dB"}], values)
    assert "| 41.5 | 40.2 |  |" in text and "at least 40" in text


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value\nsndr,tt,forty\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("sndr;tt;40\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(headless)
