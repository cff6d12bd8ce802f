# =====================================================================================================================
# test_yield_record.py: the long mismatch runs' record
# =====================================================================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import yield_record as yr  # noqa: E402

CASES = ROOT / "tests" / "cases"
RANGE = {"name": "range_mm", "figure": "ctlmm.r", "min": 30, "unit": "dB"}
STEP = {"name": "step_mm", "figure": "dacmm.s", "max": 3, "unit": "mV"}


def test_worst_is_on_the_failing_side_in_either_order():
    runs = {1: 31.5, 2: 29.2, 4: 33.0}
    assert yr.worst(RANGE, runs) == (2, 29.2)
    assert yr.worst(RANGE, dict(reversed(list(runs.items())))) == (2, 29.2)
    assert yr.worst(STEP, {1: 2.9, 2: 3.4}) == (2, 3.4)
    assert yr.worst(STEP, {2: 3.4, 1: 2.9}) == (2, 3.4)


def test_table_counts_values_misses_and_samples_with_none():
    lines = yr.table([RANGE, STEP], yr.samples(CASES / "values_yield.csv"), 4)
    assert lines[2] == "| range_mm | tt | >= 30 dB | 3 of 4 | 29.20 (2) | 1: 2 | 1: 3 |"
    assert lines[3] == "| step_mm | tt | <= 3 mV | 4 of 4 | 3.4 (2) | 2: 2, 4 | 0: none |"


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(OSError):
        yr.samples(tmp_path / "none.csv")
    with pytest.raises(ValueError):
        yr.samples(CASES / "values_garbled.csv")
    with pytest.raises(ValueError):
        yr.table([{"name": "other", "figure": "x.y", "min": 1}], yr.samples(CASES / "values_yield.csv"), 4)
