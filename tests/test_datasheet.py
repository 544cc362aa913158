"""The datasheet's reading of signoff's values table."""

import pytest

from keiband import datasheet


def test_values_are_read_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsndr,tt,41.5,dB,schematic\nsndr,ss_1v71_m40,40.2,dB,schematic\n"
                    "tank_cm,tt,-4.4,mV,schematic\ntank_cm,tt,6.2,mV,schematic\n")
    values = datasheet.read_values(path)
    assert values == {"sndr": {"tt": [41.5], "ss_1v71_m40": [40.2]}, "tank_cm": {"tt": [-4.4, 6.2]}}
    text = datasheet.table([{"name": "sndr", "figure": "model.sndr_db", "min": 40, "unit": "dB"},
                            {"name": "tank_cm", "figure": "cmloop.vcm_err_mv", "unit": "mV"}], values)
    assert "| 41.5 | 40.2 |  |" in text and "at least 40" in text
    assert "| -4.4 / 6.2 |" in text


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


def test_long_records_are_read_and_a_gap_fails(tmp_path):
    path = tmp_path / "long.csv"
    header = "corner,tone_mhz,cycles,transistor_sndr_db,transistor_tone_dbfs,model_sndr_db,model_tone_dbfs\n"
    path.write_text("# a note\n" + header + "tt,431.71875,4096,42.73,-5.97,41.60 to 42.91,-6.04\n")
    assert "| tt | 431.71875 | 4096 | 42.73 dB | -5.97 dBFS | 41.60 to 42.91 dB | -6.04 dBFS |" in datasheet.long_records(path)
    path.write_text(header + "tt,431.71875,4096,,-5.97,41.6,-6.04\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.long_records(path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.long_records(tmp_path / "none.csv")
