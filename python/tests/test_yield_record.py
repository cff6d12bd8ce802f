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


# ---- rows that signoff leaves out of its values (a sample without one) read from the samples' logs ---------------
RANGE_LOGGED = {"name": "range_hi", "figure": "ctlmm.ctrl_range_hi_db", "min": 30, "unit": "dB", "samples": 4}
SIGN_LOGGED = {"name": "sign_hi", "figure": "ctlmm.sign_0v2_hi", "min": 1, "samples": 4}


def test_rows_left_out_of_the_values_are_read_from_the_logs():
    found = yr.logged(CASES / "yield_logs", [RANGE_LOGGED, SIGN_LOGGED], {})
    assert found[("range_hi", "tt")] == {1: 34.4495, 3: 29.8}             # 2 has no number, 4 a garbled one
    assert found[("sign_hi", "tt")] == {1: 1.0, 3: -1.0}
    lines = yr.table([RANGE_LOGGED, SIGN_LOGGED], found, 4)
    assert lines[2] == "| range_hi | tt | >= 30 dB | 2 of 4 | 29.80 (3) | 1: 3 | 2: 2, 4 |"
    assert lines[3].startswith("| sign_hi | tt | >= 1 | 2 of 4 | -1") and "| 1: 3 | 2: 2, 4 |" in lines[3]


def test_a_row_in_the_values_is_not_read_again():
    found = {("range_hi", "tt"): {1: 31.0}}
    assert yr.logged(CASES / "yield_logs", [RANGE_LOGGED], found)[("range_hi", "tt")] == {1: 31.0}


def test_a_missing_run_folder_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nstep_mm,tt sample 1,2.0,mV,schematic\n")
    assert yr.main([str(values), "4", "test", str(tmp_path / "no_such_folder")]) == 1
