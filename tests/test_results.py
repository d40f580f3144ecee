"""Results table of the stage"""

from pathlib import Path

import pytest

from mazstage.results import ResultsError, read_values, row_limits, table

CASES = Path(__file__).resolve().parent / "cases" / "results"


# Worst figures

def test_worst_sample_and_corner():
    print("\n    reading the worst figure of each row and corner", end="")
    worst = read_values([CASES / "values.csv"], row_limits())
    assert worst[("residue_error", "ff_hot")] == 0.3
    assert worst[("output_cm_mismatch", "tt")] == 12.25
    assert worst[("phase_margin", "ff_hot")] == 64.25
    assert worst[("gain_sigma", "tt")] == 0.0001


def test_table_pairs_extracted_and_schematic():
    print("\n    writing the table with both netlists", end="")
    limits = row_limits()
    extracted = read_values([CASES / "values.csv"], limits)
    schematic = {("residue_error", "tt"): 0.1}
    lines = table(extracted, schematic, limits).splitlines()
    assert lines[0] == "| row | tt | ss_cold | ss_hot | ff_cold | ff_hot |"
    assert "| `residue_error` | 0.2 / 0.1 |  |  |  | 0.3 /  |" in lines
    assert "| `gain_sigma` | 0.01 % /  |  |  |  |  |" in lines
    assert "| `phase_margin` | 70.5 /  |  |  |  | 64.2 /  |" in lines


# Unreadable inputs

def test_garbled_value_fails():
    print("\n    a value that is no number", end="")
    with pytest.raises(ResultsError, match="line 2"):
        read_values([CASES / "garbled.csv"], row_limits())


def test_missing_file_fails():
    print("\n    a missing file", end="")
    with pytest.raises(ResultsError, match="missing"):
        read_values([CASES / "absent.csv"], row_limits())
