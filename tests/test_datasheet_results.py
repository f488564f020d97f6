"""Datasheet tables"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_results  # noqa: E402

CSV = ("row,where,value,unit,netlist\n"
       "lock,tt_27C_1v80,58,,schematic\n"
       "lock,ss_125C_1v71,70,,schematic\n"
       "jitter,tt_27C_1v80,21.77,ps,schematic\n")


def test_values_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CSV)
    table = datasheet_results.read_values(path)
    assert table["lock"]["ss_125C_1v71"][0] == (70, 70)
    assert table["jitter"]["tt_27C_1v80"] == ((21.77, 21.77), "ps", "schematic")
    assert datasheet_results.corners_of(table) == ["tt_27C_1v80", "ss_125C_1v71"]


def test_table_keeps_each_corner_in_its_column(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CSV)
    text = datasheet_results.rst_table("Rows", datasheet_results.read_values(path),
                                       ["tt_27C_1v80", "ss_125C_1v71"])
    lines = text.splitlines()
    start = lines.index("   * - lock")
    assert lines[start + 1:start + 3] == ["     - 58", "     - 70"]
    start = lines.index("   * - jitter (ps)")
    assert lines[start + 1:start + 3] == ["     - 21.77", "     -"]


@pytest.mark.parametrize("text", ["", "row,where,value\nlock,tt,1\n",
                                  "row,where,value,unit,netlist\nlock,tt,abc,,schematic\n",
                                  "row,where,value,unit,netlist\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet_results.ResultsError):
        datasheet_results.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet_results.ResultsError):
        datasheet_results.read_values(tmp_path / "absent.csv")


def test_samples_fold_into_a_range_whatever_their_order(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "duty,tt_27C_1v80_sample_1,50.3,%,schematic\n"
                    "duty,tt_27C_1v80_sample_2,49.6,%,schematic\n"
                    "duty,tt_27C_1v80_sample_3,50.1,%,schematic\n")
    table = datasheet_results.read_values(path)
    assert table["duty"]["tt_27C_1v80"][0] == (49.6, 50.3)
    assert datasheet_results.span((49.6, 50.3)) == "49.6 to 50.3"
