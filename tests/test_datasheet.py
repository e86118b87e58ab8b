import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from doc import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def table():
    rows = datasheet.rows_of(datasheet.CONFIGS)
    return datasheet.results_table(rows, datasheet.read_values([CASES / "datasheet_values.csv"]))


def line(lines, label):
    start = lines.index(f"   * - {label}")
    return lines[start + 1:start + 6]


def test_low_and_high_rows_share_a_line():
    label = "bandwidth, open-loop unity-gain frequency (MHz)"
    assert line(table(), label) == ["     - 3 to 5", "     - 3.297 to 4.662", "     - 3.01 to 4.7", "     - not measured",
                                    "     - model, behavioural loop from schematic blocks and the extracted ILFD"]


def test_a_section_note_follows_its_table():
    lines = table()
    note = lines.index(datasheet.NOTES["ILFD and dividers"])
    assert lines[note - 1] == ""
    assert lines.index("PFD, pump, filter and bias") > note > lines.index("ILFD and dividers")


def test_a_miss_is_bold_and_a_row_at_its_own_temperature_goes_to_its_corner():
    lines = table()
    assert line(lines, "injection phase spread at 15.1 GHz (deg)")[3] == "     - **85.07**"
    assert line(lines, "relock after standby, at 125 °C (µs)")[1] == "     - 1.245"


def test_garbled_value_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values([CASES / "datasheet_garbled.csv"])


def test_a_row_without_a_line_fails():
    rows = datasheet.rows_of(datasheet.CONFIGS)
    rows["unlisted"] = {"name": "unlisted", "figure": "vco.x", "max": 1, "config": "signoff/vielock.toml"}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results_table(rows, {})
