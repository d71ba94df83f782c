# ----------------------------------------------------------------------------
# test_datasheet.py : tables and template of the datasheet writer
# ----------------------------------------------------------------------------

import pytest

import datasheet

HEADER = "row,where,value,unit,netlist\n"
ROWS = {
    "f3db":   {"name": "f3db", "about": "Calibrated corner", "figure": "cal.f3db_mhz", "min": 3.8, "max": 4.2,
               "unit": "MHz"},
    "im3":    {"name": "im3", "about": "IM3", "figure": "im3.im3_db", "min": 55, "unit": "dB"},
    "noise":  {"name": "noise", "about": "Noise", "figure": "noise.vn_uvrms", "max": 120, "unit": "uV",
               "stretch": True},
}


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return datasheet.read_values(path)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_least_typical_and_greatest_in_both_orders(tmp_path):
    rising = values(tmp_path, "f3db,ss_cold,3.954,MHz,schematic\nf3db,tt,4.002,MHz,schematic\n"
                              "f3db,ff_hot,4.027,MHz,schematic\n")
    falling = values(tmp_path, "f3db,ff_hot,4.027,MHz,schematic\nf3db,tt,4.002,MHz,schematic\n"
                               "f3db,ss_cold,3.954,MHz,schematic\n")
    for table in (rising, falling):
        assert datasheet.summarise(table, "f3db") == (("ss_cold", 3.954), 4.002, ("ff_hot", 4.027))


def test_row_at_one_corner_has_no_typical(tmp_path):
    table = values(tmp_path, "im3,ss_cold,77.337,dB,schematic\n")
    assert datasheet.summarise(table, "im3") == (("ss_cold", 77.337), None, ("ss_cold", 77.337))


def test_limits_are_written_with_their_sense():
    assert datasheet.limit_text(ROWS["f3db"]) == ">= 3.8, <= 4.2"
    assert datasheet.limit_text(ROWS["im3"]) == ">= 55"
    assert datasheet.limit_text(ROWS["noise"]) == "<= 120"


def test_table_names_bench_source_and_stretch(tmp_path):
    table = values(tmp_path, "noise,tt,105.3,uV,schematic\nnoise,ss_hot,125.9,uV,schematic\n")
    text = datasheet.row_table(ROWS, table)
    assert "Noise (stretch) (noise)" in text
    assert "105.3 (tt)" in text and "125.9 (ss_hot)" in text
    assert "noise, schematic, extracted integrator" in text


def test_numbers_keep_four_digits():
    assert datasheet.number(46.0) == "46"
    assert datasheet.number(3.954032) == "3.954"
    assert datasheet.number(0.00035064) == "0.0003506"


def test_template_is_filled():
    assert datasheet.render("a @@one@@ b @@two@@\n", {"one": "1\n", "two": "2"}) == "a 1 b 2\n"


def test_sample_ranges(tmp_path):
    for index, (code, corner, ripple) in enumerate([(2, 3.943, 0.94), (3, 3.966, 0.59)], 1):
        folder = tmp_path / f"ss_cold_sample_{index}"
        folder.mkdir()
        (folder / "run.log").write_text(f"code = {code}\nf3db_mhz = {corner}\nripple_db = {ripple}\n")
    count, ranges = datasheet.sample_ranges(tmp_path)
    assert count == 2
    assert ranges == {"code": (2, 3), "f3db_mhz": (3.943, 3.966), "ripple_db": (0.59, 0.94)}


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="No such file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        values(tmp_path, "f3db,tt,4.0 MHz,MHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="not finite"):
        values(tmp_path, "f3db,tt,nan,MHz,schematic\n")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nf3db,4.0\n")
    with pytest.raises(datasheet.DatasheetError, match="no header"):
        datasheet.read_values(path)


def test_row_without_value_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="has no value"):
        datasheet.summarise(values(tmp_path, "im3,tt,88,dB,schematic\n"), "f3db")


def test_row_in_no_configuration_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="in no configuration"):
        datasheet.row_table(ROWS, values(tmp_path, "gain,tt,0,dB,schematic\n"))


def test_unfilled_placeholder_fails():
    with pytest.raises(datasheet.DatasheetError, match="three have no field"):
        datasheet.render("@@one@@ @@three@@", {"one": "1"})


def test_sample_log_without_figure_fails(tmp_path):
    folder = tmp_path / "ss_cold_sample_1"
    folder.mkdir()
    (folder / "run.log").write_text("code = 2\nf3db_mhz = 3.95\n")
    with pytest.raises(datasheet.DatasheetError, match="no ripple_db"):
        datasheet.sample_ranges(tmp_path)


def test_verdicts_are_read(tmp_path):
    (tmp_path / "one").mkdir()
    (tmp_path / "one" / "report.json").write_text('{"verdict": "OPEN"}')
    assert datasheet.verdicts(tmp_path, ["one"]) == "one SIGNOFF OPEN"


def test_missing_verdict_fails(tmp_path):
    (tmp_path / "one").mkdir()
    (tmp_path / "one" / "report.json").write_text('{"name": "one"}')
    with pytest.raises(datasheet.DatasheetError, match="no verdict"):
        datasheet.verdicts(tmp_path, ["one"])


def test_sample_codes_are_worded_for_one_code_and_for_a_range():
    assert datasheet.codes_text(2, 2) == "Every sample found code 2"
    assert datasheet.codes_text(1, 3) == "Their codes range from 1 to 3"


def test_status_in_both_senses():
    assert datasheet.status(ROWS["f3db"], 3.954, 4.027) == "met"
    assert datasheet.status(ROWS["f3db"], 3.7, 4.0) == "missed"
    assert datasheet.status(ROWS["f3db"], 4.0, 4.3) == "missed"
    assert datasheet.status(ROWS["noise"], 85.3, 125.9) == "missed"
    assert datasheet.status(ROWS["im3"], 77.3, 97.9) == "met"


def test_core_area_is_read(tmp_path):
    (tmp_path / "lrc_integrator").mkdir()
    (tmp_path / "lrc_integrator" / "report.json").write_text('{"figures": {"lrc_integrator.area_um2": 131280.4}}')
    assert datasheet.core_area(tmp_path) == "131,280 um2"


def test_missing_core_area_fails(tmp_path):
    (tmp_path / "lrc_integrator").mkdir()
    (tmp_path / "lrc_integrator" / "report.json").write_text('{"figures": {}}')
    with pytest.raises(datasheet.DatasheetError, match="no area"):
        datasheet.core_area(tmp_path)
