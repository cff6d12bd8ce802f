# =====================================================================================================================
# test_datasheet_table.py: the datasheet table's reader of sign-off values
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
    assert found[("vce_pair", "slow_cold")] == (0.32785, "schematic")     # a run at set conditions (a row's at)


def test_samples_print_as_their_span_in_any_order(tmp_path):
    spec = [{"name": "range_mm", "figure": "ctlmm.r", "min": 30, "unit": "dB"}]
    found = dt.values(CASES / "values_samples.csv")
    line = dt.table(spec, found)[2]
    assert "30.20 to 33.00 (3 samples)" in line
    found[("range_mm", "tt")] = found[("range_mm", "tt")][::-1]
    assert dt.table(spec, found)[2] == line


def test_values_refuses_a_run_name_it_does_not_know():
    with pytest.raises(ValueError, match="not understood"):
        dt.values(CASES / "values_garbled.csv")


def test_values_refuses_a_missing_file():
    with pytest.raises(OSError):
        dt.values(CASES / "no_such_values.csv")


def test_number_keeps_two_decimals_from_ten():
    assert dt.number(30.0009) == "30.00" and dt.number(2.2684) == "2.268" and dt.number(-48.19) == "-48.19"


def test_views_name_the_extraction_and_refuse_an_unknown_netlist():
    ac = {"name": "gain", "figure": "ac.g"}
    assert dt.view(ac, "configured") == "extracted"
    assert dt.view({"name": "m", "figure": "model.e"}, "configured") == "model, extracted"
    assert dt.view({"name": "r", "figure": "rules_ctl.x"}, "configured") == "layout"
    assert dt.view({"name": "l", "figure": "logic.f"}, "configured") == "RTL"
    assert dt.view({"name": "ls_delay", "figure": "ls.d"}, "layout", "ls") == "ls alone, extracted"
    assert dt.view(ac, "schematic") == "schematic blocks"
    with pytest.raises(ValueError, match="not understood"):
        dt.view(ac, "netlist of elsewhere")


def test_main_refuses_a_block_without_its_values_path(capsys):
    assert dt.main(["a.csv", "b.csv", "run", "ls"]) == 2
