# =====================================================================================================================
# test_datasheet_table.py: the datasheet table's reader of sign-off values and its worst sample
# =====================================================================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_table as dt  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_values_reads_corners_samples_and_a_statistic():
    found = dt.values(CASES / "values_samples.csv")
    assert found[("gain", "tt")] == (20.18, "schematic")
    assert [v for v, _ in found[("range_mm", "tt")]] == [31.5, 30.2, 33.0]
    assert found[("sigma_raw", "tt")][0] == pytest.approx(10.86)


@pytest.mark.parametrize("spec, expected", [({"min": 30}, 30.2), ({"max": 32}, 33.0), ({"min": 29, "max": 34}, 33.0)])
def test_worst_in_both_orders(spec, expected):
    runs = [(31.5, "s"), (30.2, "s"), (33.0, "s")]
    assert dt.worst(spec, runs)[0] == expected
    assert dt.worst(spec, runs[::-1])[0] == expected


def test_worst_beyond_a_limit_is_the_one_furthest_out():
    assert dt.worst({"max": 8}, [(9.0, "s"), (12.0, "s"), (1.0, "s")])[0] == 12.0
    assert dt.worst({"max": 8}, [(1.0, "s"), (12.0, "s"), (9.0, "s")])[0] == 12.0


def test_values_refuses_a_run_name_it_does_not_know():
    with pytest.raises(ValueError, match="not understood"):
        dt.values(CASES / "values_garbled.csv")


def test_values_refuses_a_missing_file():
    with pytest.raises(OSError):
        dt.values(CASES / "no_such_values.csv")


def test_number_keeps_two_decimals_from_ten():
    assert dt.number(30.0009) == "30.00" and dt.number(2.2684) == "2.268" and dt.number(-48.19) == "-48.19"
