import pytest

from boxsteer import datasheet

VALUES = """row,where,value,unit,netlist
settling,slow_cold,8.4,ns,extracted
settling,tt,7.62,ns,extracted
settling,fast_hot,7.27,ns,extracted
sfdr,tt vdd=1.08 sample 1,65.2,dBc,schematic
sfdr,tt vdd=1.08 sample 2,65.8,dBc,schematic
sfdr,fast_hot vdd=1.08 sample 1,64.9,dBc,schematic
"""


def test_rows_give_least_typical_and_greatest(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    values = datasheet.read_values(tmp_path)
    assert datasheet.row_summary(values["settling"]) == (7.27, 7.62, 8.4)
    assert datasheet.row_summary(values["sfdr"]) == (64.9, pytest.approx(65.5), 65.8)
    reversed_rows = list(reversed(values["sfdr"]))
    assert datasheet.row_summary(reversed_rows) == (64.9, pytest.approx(65.5), 65.8)


def test_table_lists_every_row_and_marks_the_missing(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    specs = {"settling": {"max": 10, "unit": "ns"}, "glitch": {"max": 2, "stretch": True}}
    table = datasheet.electrical_table(datasheet.read_values(tmp_path), specs, "a run")
    assert "     - <= 10" in table and "     - 8.4" in table
    assert "glitch (stretch)" in table and "no value" in table


@pytest.mark.parametrize("text", ["", "row,where\nsettling,tt\n",
                                  VALUES.replace("7.62", "seven")])
def test_bad_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(ValueError):
        datasheet.read_values(tmp_path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(ValueError):
        datasheet.read_values(tmp_path)


def test_corner_from_the_run_folder(tmp_path):
    assert datasheet.corner_of(tmp_path / "slow_cold_vdd_1.08_sample_3") == "slow_cold"
    assert datasheet.corner_of(tmp_path / "tt") == "tt"
    with pytest.raises(ValueError):
        datasheet.corner_of(tmp_path / "nokit_sample_1")
