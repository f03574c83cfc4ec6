from pathlib import Path

import numpy as np
import pytest

from hooxal import datasheet

CASES = Path(__file__).resolve().parent / "cases"


def test_values_by_row_corner_and_parameters():
    values = datasheet.read_values(CASES / "values.csv")
    assert values[("amplitude_codes", "tt", "code=63")] == pytest.approx(296.2)
    assert values[("amplitude", "slow_cold", "")] == pytest.approx(262.44)


def test_code_series_puts_the_plain_row_at_mid_code():
    values = datasheet.read_values(CASES / "values.csv")
    codes, amplitude = datasheet.code_series(values, ("amplitude", "amplitude_codes"), "tt")
    assert list(codes) == [0, 32, 63]
    assert np.allclose(amplitude, [328.1, 314.23, 296.2])


def test_other_parameters_are_left_out():
    values = datasheet.read_values(CASES / "values.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.code_series(values, ("amplitude_strong_crystal",), "fast_hot")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\namplitude,tt,about 300,mV,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(garbled)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_curves(tmp_path, "tt")


def test_codes_written_as_decimals():
    values = datasheet.read_values(CASES / "values.csv")
    codes, rneg = datasheet.code_series(values, ("negative_resistance",), "tt")
    assert list(codes) == [0, 8]
    assert np.allclose(rneg, [607.05, 561.41])
