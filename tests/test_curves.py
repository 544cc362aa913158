"""The datasheet curves: reading the model's curve files, the dynamic range and the f_trim interpolation."""

import math

import numpy as np
import pytest

from keiband import curves

CASES = curves.ROOT / "tests" / "cases" / "datasheet" / "made"


def test_model_table_with_two_dither_modes():
    levels, modes = curves.read_model_table(CASES / "model_tt_levels.txt", "level_dbfs")
    assert list(modes) == ["low", "high"]
    assert levels[0] == -60 and levels[-1] == 0 and len(levels) == 13
    assert math.isnan(modes["low"][0]) and modes["low"][levels.tolist().index(-10)] == pytest.approx(46.0)
    assert modes["high"][levels.tolist().index(-45)] == pytest.approx(29.8)


def test_model_table_with_one_mode_and_unsorted_rows(tmp_path):
    path = tmp_path / "tones.txt"
    path.write_text("# tone_mhz sndr_db\n144.25 41.0\n142.25 44.5\n143.25 NaN\n")
    tones, modes = curves.read_model_table(path, "tone_mhz")
    assert tones.tolist() == [142.25, 143.25, 144.25] and list(modes) == [""]
    assert modes[""][0] == 44.5 and math.isnan(modes[""][1]) and modes[""][2] == 41.0


@pytest.mark.parametrize("text", [
    "# level sndr_db\n-10 40\n0 41\n",              # wrong first column
    "# level_dbfs snr_db\n-10 40\n0 41\n",          # not an SNDR column
    "level_dbfs sndr_db\n-10 40\n0 41\n",           # no header line
    "# level_dbfs sndr_db\n-10 40\n0 forty\n",      # garbled number
    "# level_dbfs sndr_a_db sndr_b_db\n-10 40\n",   # too few columns, one row
    "# level_dbfs sndr_db\nnan 40\n0 41\n",         # a gap in the levels
    "",
])
def test_garbled_model_tables_fail(tmp_path, text):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    with pytest.raises(curves.CurveError):
        curves.read_model_table(path, "level_dbfs")


def test_missing_model_table_names_make_model(tmp_path):
    with pytest.raises(curves.CurveError, match="make model"):
        curves.read_model_table(tmp_path / "model_tt_levels.txt", "level_dbfs")


def test_dynamic_range_runs_from_the_lowest_passing_level_to_the_peak():
    levels = np.arange(-60.0, 0.1, 5.0)
    sndr = np.array([np.nan] * 7 + [-2.0, 5.0, 12.0, 20.0, 25.0, 22.0])  # -25 dBFS under 0 dB, peak at -5 dBFS
    assert curves.dynamic_range(levels, sndr) == (15.0, -20.0, -5.0, True)
    # rows in falling order give the same
    assert curves.dynamic_range(levels[::-1], sndr[::-1]) == (15.0, -20.0, -5.0, True)
    # a record without a tone inside the range cuts it there
    gap = sndr.copy()
    gap[9] = np.nan
    assert curves.dynamic_range(levels, gap)[:2] == (5.0, -10.0)
    # passing at the sweep's lowest level: the range is at least the span
    assert curves.dynamic_range([-20.0, -10.0, 0.0], [3.0, 30.0, 20.0]) == (10.0, -20.0, -10.0, False)


def test_dynamic_range_without_a_passing_level_fails():
    with pytest.raises(curves.CurveError):
        curves.dynamic_range([-20.0, -10.0], [np.nan, np.nan])
    with pytest.raises(curves.CurveError):
        curves.dynamic_range([-20.0, -10.0], [-5.0, -1.0])


def test_f_trim_code_for_432_mhz_is_interpolated():
    table = np.array([[0, 440.0, 80, 1e3], [8, 432.0, 80, 1e3], [16, 424.0, 80, 1e3]])
    assert curves.code_for(table) == 8
    assert curves.code_for(table, 436e6) == 4
    assert curves.code_for(table, 427e6) == 13
    table[1, 1] = np.nan
    assert curves.code_for(table, 436e6) == 4
    table[0, 1] = np.nan
    with pytest.raises(curves.CurveError):
        curves.code_for(table)


def test_tables_of_make_curves_are_read_and_a_garbled_one_fails(tmp_path):
    tables, made = curves.read_curves("f0", CASES / "curves_f0_ftrim.txt")
    assert set(tables) == set(curves.CORNERS) and made.startswith("make curves at commit")
    assert tables["tt"][0, 0] == 0 and tables["tt"][-1, 0] == 63
    assert tables["tt"][0, 1] > tables["tt"][-1, 1]  # more code, lower f0
    path = tmp_path / "curves_f0_ftrim.txt"
    path.write_text("# make curves at commit 0\n# corner code f0_mhz q re_z_ohm\ntt 0 460.8 120\n")
    with pytest.raises(curves.CurveError):
        curves.read_curves("f0", path)
    path.write_text("# corner code f0_mhz q re_z_ohm\ntt 0 460.8 120 100\ntt 8 452 130 100\n")
    with pytest.raises(curves.CurveError):
        curves.read_curves("f0", path)
    with pytest.raises(curves.CurveError, match="make curves"):
        curves.read_curves("f0", tmp_path / "none.txt")


def test_plots_are_written(tmp_path):
    levels, modes = curves.read_model_table(CASES / "model_tt_levels.txt", "level_dbfs")
    curves.plot_sndr({("tt", mode): (levels, sndr) for mode, sndr in modes.items()}, tmp_path / "levels.png",
                     "levels", "input level (dBFS)")
    for key, (path, plot, title) in curves.PLOTS.items():
        tables, made = curves.read_curves(key, CASES / curves.TABLES[key].name)
        plot(tables, tmp_path / path.name, title)
    assert all((tmp_path / name).stat().st_size > 1000 for name in
               ["levels.png", "datasheet_f0_ftrim.png", "datasheet_q_qtrim.png", "datasheet_rout.png"])
