# ----------------------------------------------------------------------------
# test_results.py   results table of a cut-down values.csv
# ----------------------------------------------------------------------------

from pathlib import Path

from lacmix import results

CASES = Path(__file__).parent / "cases"


def cells(text, row):
    line = next(line for line in text.splitlines() if line.startswith(f"| {row} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_worst_value_per_corner_and_what_is_missing():
    text = results.table(CASES / "values.csv", "a test")
    gain = cells(text, "conversion_gain")
    assert gain[1] == ">= 6 dB"
    assert gain[2:4] == ["8.1", "7"]  # the least over f_RF at tt; ss_cold's one value
    assert gain[4] == "not measured"
    offset = cells(text, "if_offset")
    assert offset[3] == "0.67" and offset[2] == ""  # the row is set at ss_cold only
    assert cells(text, "bias_wake (project's own)")[2] == "0.1"
    assert "netlist: schematic" in text
