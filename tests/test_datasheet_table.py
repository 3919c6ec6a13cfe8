"""Datasheet table against known values."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_table  # noqa: E402

ROWS = ROOT / "tests" / "cases" / "datasheet_rows.toml"


def write_values(path, records):
    path.write_text("row,where,value,unit,netlist\n"
                    + "".join(f"{row},{where},{value},dB,schematic\n" for row, where, value in records))
    return path


def table_line(table, about):
    return next(line for line in table.splitlines() if line.startswith(f"| {about} |"))


@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_and_greatest_in_either_order(tmp_path, order):
    records = [("gain", "tt", 16.9), ("gain", "ss_hot", 15.2), ("gain", "ff_cold", 17.8),
               ("noise", "tt", 2.5), ("noise", "ff_hot", 3.1)][::order]
    values = datasheet_table.read_values(write_values(tmp_path / "values.csv", records))
    table, unmet = datasheet_table.build_table(datasheet_table.read_rows(ROWS), values)
    cells = [cell.strip() for cell in table_line(table, "Gain").split("|")]
    assert cells[3:6] == ["15.2", "16.9", "17.8"]
    assert cells[-2] == "met"
    cells = [cell.strip() for cell in table_line(table, "Noise figure").split("|")]
    assert cells[3:6] == ["2.5", "2.5", "3.1"]
    assert unmet == ["intercept"]


def test_missed_rows_are_unmet(tmp_path):
    records = [("gain", "tt", 10.0), ("gain", "ss_hot", 12.0), ("noise", "tt", 4.6),
               ("intercept", "tt", -20.0)]
    values = datasheet_table.read_values(write_values(tmp_path / "values.csv", records))
    table, unmet = datasheet_table.build_table(datasheet_table.read_rows(ROWS), values)
    assert table_line(table, "Gain").endswith("| unmet |")
    assert table_line(table, "Noise figure").endswith("| unmet |")
    assert table_line(table, "Intercept").endswith("| unmet (stretch) |")
    assert unmet == ["gain", "noise", "intercept"]


def test_markers_are_replaced(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text(f"before\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\nafter\n")
    datasheet_table.replace_between_markers(document, "| new |\n")
    assert document.read_text() == f"before\n{datasheet_table.BEGIN}\n| new |\n{datasheet_table.END}\nafter\n"
    document.write_text("no markers\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.replace_between_markers(document, "| new |\n")


@pytest.mark.parametrize("text", ["", "row,value\ngain,1\n", "row,where,value\ngain,tt,abc\n",
                                  "row,where,value\ngain,tt,nan\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(path)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "missing.csv")
