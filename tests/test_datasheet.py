import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

LAST_WORD = {"name": "last_word", "figure": "read_checkerboard.last_word_us", "unit": "us", "max": 30}
DIFFERENTIAL = {"name": "bitline_differential", "figure": "sense.differential_mv", "unit": "mV", "min": 100}
SWING = {"name": "swing_level", "figure": "wake.swing_mv", "unit": "mV", "min": 180, "max": 220, "stretch": True}
OFFSET = {"name": "offset_sigma", "figure": "offset.offset_mv", "unit": "mV", "max": 10, "samples": 30,
          "statistic": "sigma"}


@pytest.fixture(scope="module")
def values():
    return datasheet.read_values(CASES / "values.csv")


def test_least_typical_greatest(values):
    found = datasheet.summarize(LAST_WORD, values["last_word"])
    assert (found["min"], found["typ"], found["max"]) == (19.98, 20.01, 20.04)
    assert found["missing"] == []


def test_extremes_in_the_other_order(values):
    found = datasheet.summarize(DIFFERENTIAL, values["bitline_differential"])
    assert (found["min"], found["typ"], found["max"]) == (125.3, 139.4, 171.5)


def test_missing_corner_is_not_zero(values):
    found = datasheet.summarize(DIFFERENTIAL, values["bitline_differential"])
    assert found["missing"] == ["sf_hot"]
    assert found["min"] == 125.3


def test_row_without_values_reads_missing():
    found = datasheet.summarize(LAST_WORD, [])
    assert found["missing"] == datasheet.CORNERS
    assert [datasheet.number(found[key]) for key in ("min", "typ", "max")] == ["missing"] * 3


def test_typical_is_the_worse_of_two_at_tt(values):
    found = datasheet.summarize(SWING, values["swing_level"])
    assert (found["min"], found["typ"], found["max"]) == (190.3, 206.2, 235.1)


def test_sampled_row_at_tt_alone(values):
    found = datasheet.summarize(OFFSET, values["offset_sigma"])
    assert (found["min"], found["typ"], found["max"], found["missing"]) == (9.49, 9.49, 9.49, [])


def test_limits():
    assert datasheet.limit_text(LAST_WORD) == "at most 30"
    assert datasheet.limit_text(DIFFERENTIAL) == "at least 100"
    assert datasheet.limit_text(SWING) == "180 to 220 (stretch)"
    assert datasheet.limit_text(OFFSET) == "at most 10 (sigma of 30)"


def test_garbled_value_fails():
    with pytest.raises(datasheet.DatasheetError, match="20.0x4"):
        datasheet.read_values(CASES / "garbled.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no values file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no report"):
        datasheet.report_statuses(tmp_path / "report.json")


def test_rising_crossings_of_three_wakes():
    import numpy as np
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
    en = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 0.0, 0.9])
    # rises through 0.9 V half way between 0 and 1 us and between 4 and 5 us, and reaches it at 7 us; falls are not counted
    assert datasheet.rising_crossings(time, en, 0.9) == pytest.approx([0.5, 4.5, 7.0])


def test_rising_crossings_none_when_flat():
    import numpy as np
    assert len(datasheet.rising_crossings(np.array([0.0, 1.0]), np.array([1.8, 1.8]), 0.9)) == 0
