"""The datasheet: signoff's values and report, the pins, the curves and the document from a fixture run."""

import pytest

from keiband import datasheet


def test_values_are_read_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsndr,tt,41.5,dB,schematic\nsndr,ss_1v71_m40,40.2,dB,schematic\n"
                    "tank_cm,tt,-4.4,mV,schematic\ntank_cm,tt,6.2,mV,schematic\n")
    values = datasheet.read_values(path)
    assert values == {"sndr": {"tt": [41.5], "ss_1v71_m40": [40.2]}, "tank_cm": {"tt": [-4.4, 6.2]}}
    text = datasheet.characteristics([{"name": "sndr", "figure": "model.sndr_db", "min": 40, "unit": "dB"},
                                      {"name": "tank_cm", "figure": "cmloop.vcm_err_mv", "unit": "mV"}], values,
                                     {}, {"model": "model", "cmloop": "schematic"})
    assert "| 40.2 (ss_1v71_m40) | 41.5 | 41.5 (tt) | dB | at least 40 |" in text
    assert "| -4.4 | -4.4 / 6.2 | 6.2 | mV |" in text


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


CASES = datasheet.ROOT / "tests" / "cases" / "datasheet"
# a signoff run of the project, cut down to the files the datasheet reads
RUN = datasheet.ROOT / "tests" / "fixtures" / "datasheet" / "run"


def test_pins_are_read_from_the_subckt_with_buses(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt other a b\n.ends\n.subckt keiband vdd vss inp inn lp ln lct clk sinp sinn\n"
                    "+ f_trim0 f_trim1 f_trim2 q_trim0 q_trim1 dout clkout\nx1 a b c\n.ends keiband\n")
    pins = datasheet.read_pins(path)
    assert pins == ["vdd", "vss", "inp", "inn", "lp", "ln", "lct", "clk", "sinp", "sinn", "f_trim[2:0]",
                    "q_trim[1:0]", "dout", "clkout"]
    table = datasheet.pin_table(pins)
    assert "| inp, inn | input |" in table and "| lp, ln, lct | analog |" in table and "| dout | output |" in table
    with pytest.raises(datasheet.DatasheetError, match="gain"):
        datasheet.pin_table(pins + ["gain[1:0]"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pins(tmp_path / "none.spice")
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pins(path)


def test_the_projects_top_level_pins_all_have_a_description():
    pins = datasheet.read_pins()
    assert {"f_trim[5:0]", "q_trim[6:0]", "p_trim[3:0]", "clk", "dout"} <= set(pins)
    datasheet.pin_table(pins)


def test_characteristics_take_min_and_max_over_corners_in_either_order():
    row = {"name": "sndr", "figure": "model.sndr_db", "min": 40, "unit": "dB", "about": "SNDR"}
    views = {"model": "model", "dacpulse": "extracted"}
    for corners in (("tt", "ss_1v71_m40", "ff_1v89_105"), ("ff_1v89_105", "ss_1v71_m40", "tt")):
        figures = {"tt": [42.9], "ss_1v71_m40": [40.1], "ff_1v89_105": [43.5]}
        values = {"sndr": {corner: figures[corner] for corner in corners}}
        text = datasheet.characteristics([row], values, {"sndr": "met"}, views)
        assert "| 40.1 (ss_1v71_m40) | 42.9 | 43.5 (ff_1v89_105) | dB | at least 40 | met |" in text
    mismatch = {"name": "dac_pn_mismatch", "figure": "dacpulse.pn_mismatch_pct", "min": -3, "max": 3, "unit": "%",
                "samples": 40, "about": "mismatch"}
    values = {"dac_pn_mismatch": {"tt, 3sigma of 40 samples": [-2.0, 3.0]}}
    text = datasheet.characteristics([mismatch], values, {}, views)
    assert "| -2 | 0.5 mean | 3 | % |" in text and "tt, 40 mismatch samples" in text and "not judged" in text
    corners = dict(mismatch, name="dac_pn_mismatch_corners", corners=["ss_1v71_m40", "ff_1v89_105"])
    values = {"dac_pn_mismatch_corners": {"ss_1v71_m40, 3sigma of 40 samples": [-0.5, 2.5],
                                          "ff_1v89_105, 3sigma of 40 samples": [-1.5, 1.5]}}
    text = datasheet.characteristics([corners], values, {}, views)
    assert "| ss_1v71_m40, ff_1v89_105, 40 mismatch samples at each, mean and 3 sigma |" in text
    assert "| -1.5 (ff_1v89_105, 3sigma of 40 samples) |  | 2.5 (ss_1v71_m40, 3sigma of 40 samples) |" in text
    text = datasheet.characteristics([row], {}, {}, views)
    assert "not measured in this run" in text


def test_row_status_reads_items_and_the_stretch_note():
    report = {"verdict": "PASS", "checks": {"spec": {
        "items": [{"name": "sndr", "status": "pass"}, {"name": "power", "status": "fail"}],
        "notes": ["stretch row sndr_stretch, missed on the schematic: 42.2 dB (at least 46)"]}}}
    assert datasheet.row_status(report) == {"sndr": "met", "power": "missed", "sndr_stretch": "missed (stretch)"}


def test_views_follow_the_benches_cells():
    cells, drawn = datasheet.bench_cells()
    assert "core" in drawn and "core" in cells["dacac"] and "core" not in cells["chain"]
    assert datasheet.view("dacac", cells, drawn, True) == "extracted"
    assert datasheet.view("dacac", cells, drawn, False) == "schematic"
    assert datasheet.view("chain", cells, drawn, True) == "schematic"
    assert datasheet.view("model", cells, drawn, True).startswith("model, parameters from the extracted")


def test_pending_and_layout_are_read_and_gaps_fail(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\npowerup   the front settles late at ss\n")
    assert datasheet.read_pending(pending) == [("powerup", "the front settles late at ss")]
    pending.write_text("powerup   too slow\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pending(pending)
    assert datasheet.layout_size()[2] > 1000
    layout = tmp_path / "layout.rst"
    layout.write_text("The cell is 132.9 um by 239.3 um,\n31 796 um² (signoff figure core.area_um2).\n")
    assert datasheet.layout_size(layout) == (132.9, 239.3, 31796)
    layout.write_text("no size here\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.layout_size(layout)


def fixture_build(tmp_path):
    import shutil

    build = tmp_path / "build"
    shutil.copytree(CASES / "made", build)
    for corner in datasheet.CORNERS:
        (build / f"model_{corner}_spectrum.png").write_bytes((datasheet.ROOT / "doc" / "core_layout.png").read_bytes())
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / "core_layout.png").write_bytes(b"png")
    return build, doc


def fixture_run(tmp_path, clocked=None):
    """A copy of the fixture run whose model logs also print f0_clocked_error_pct, from the case file unless
    clocked gives other figures by corner."""
    import shutil

    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    if clocked is None:
        lines = [line.split() for line in (CASES / "f0_clocked.txt").read_text().splitlines()
                 if line.strip() and not line.startswith("#")]
        clocked = {corner: float(value) for corner, value in lines}
    for corner, value in clocked.items():
        with open(run / "spec" / "model" / corner / "command.log", "a") as log:
            log.write(f"f0_clocked_error_pct = {value}\n")
    return run


def test_the_centre_frequency_row_names_its_condition_and_the_clocked_error(tmp_path):
    row = {"name": "f0_trimmed", "figure": "trim.f0_error_pct", "min": -0.15, "max": 0.15, "unit": "%"}
    note = datasheet.clocked_f0_note(fixture_run(tmp_path), row)
    assert "impedance peak, comparator held in reset" in note
    assert "-0.231 % at ff_1v89_105" in note and "missed at ff_1v89_105." in note and "trim-clocked-f0" in note
    within = {"tt": -0.131, "ss_1v71_m40": -0.100, "ff_1v89_105": -0.123}
    note = datasheet.clocked_f0_note(fixture_run(tmp_path / "within", within), row)
    assert "so there the row is met at the three corners" in note and "so there the row is missed" not in note
    with pytest.raises(datasheet.DatasheetError, match="f0_clocked_error_pct at tt"):
        datasheet.clocked_f0_note(RUN, row)


def test_datasheet_is_written_from_the_fixture_run(tmp_path):
    build, doc = fixture_build(tmp_path)
    text = datasheet.document(fixture_run(tmp_path), build, doc)
    first = text.splitlines()[0]
    assert first.startswith("*Generated by `make datasheet`") and "verdict PASS" in first and "commit" in first
    assert "1 of its 1 recorded inputs differ" in first
    order = ["# keiband datasheet", "## Features", "## Pins", "### Interface timing", "### Trim",
             "## Operating conditions", "## Electrical characteristics", "## Typical curves", "## Power",
             "## Power-up", "## Noise", "## Layout", "## Open items"]
    places = [text.index(heading + "\n") for heading in order]
    assert places == sorted(places)
    assert "| 42.24 (ff_1v89_105) | 42.88 | 42.88 (tt) | dB | at least 40 | met |" in text
    assert "missed (stretch)" in text
    assert "| f_trim[5:0] |" in text and "| 28, 3, 59 |" in text and "| 7, 4, 12 |" in text
    assert "| tt | 8.30 mW |" in text and "| ff_1v89_105 | 12.48 mW |" in text
    assert "| tt | 17.8 pA/rtHz |" in text
    # the fixture's low mode: 0 dB from -25 dBFS up to the peak at -10 dBFS
    assert "| tt, dither low | 46.0 dB | -10 dBFS | -25 dBFS | 15 dB |" in text
    assert "| tt, dither high | 44.5 dB | -10 dBFS | -45 dBFS | 35 dB |" in text
    assert "| trim-clocked-f0 |" in text
    assert "three corners; the front's AC impedance peak, comparator held in reset." in text
    assert "-0.231 % at ff_1v89_105" in text
    assert "247 kOhm at ss_1v71_m40" in text
    for name in ("spectrum", "levels", "tones", "f0_ftrim", "q_qtrim", "rout"):
        assert (doc / f"datasheet_{name}.png").stat().st_size > 0


def test_a_missing_input_of_the_datasheet_fails_with_its_command(tmp_path):
    run = fixture_run(tmp_path)
    build, doc = fixture_build(tmp_path)
    (build / "model_ss_1v71_m40_tones.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="make model CORNER=ss_1v71_m40"):
        datasheet.document(run, build, doc)
    build, doc = fixture_build(tmp_path / "again")
    (build / "curves_rout.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="make curves"):
        datasheet.document(run, build, doc)
    build, doc = fixture_build(tmp_path / "third")
    with pytest.raises(datasheet.DatasheetError, match="model bench printed no f0_clocked_error_pct"):
        datasheet.document(RUN, build, doc)
    with pytest.raises(datasheet.DatasheetError, match="signoff run"):
        datasheet.document(tmp_path / "norun", build, doc)
    assert datasheet.main(["--run", str(tmp_path / "norun"), "--build", str(build), "--out", str(doc / "d.md")]) == 1
