# =====================================================================================================================
# test_logic_bench.py: tests of the trim register bench reader
# =====================================================================================================================

from pathlib import Path

import pytest

from elmva import logic_bench as lb
from elmva.logic_bench import ReportError

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# ---- Icarus bench logs ---------------------------------------------------------------------------------------------

def test_bench_log_known_answer():
    figures = lb.read_bench_log(case("logic_bench_out.txt"), ("failures", "checks"))
    assert figures == {"failures": 3, "checks": 12}


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("bench done\n", ""),                      # run cut short
    lambda t: t.replace("checks = 12", "checks = 0"),             # checked nothing
    lambda t: t.replace("failures = 3", "failures = three"),      # garbled
    lambda t: t.replace("failures = 3\n", ""),                    # missing
    lambda t: t + "failures = 0\n",                               # twice
    lambda t: "",                                                 # empty log
])
def test_bench_log_garbled_or_missing_fails(edit):
    with pytest.raises(ReportError):
        lb.read_bench_log(edit(case("logic_bench_out.txt")), ("failures", "checks"))


# ---- routing DRC ---------------------------------------------------------------------------------------------------

def test_drc_count_agrees_with_router_log():
    assert lb.count_drc(case("route_drc.rpt"), case("route_log.txt")) == 2


def test_drc_count_mismatch_or_missing_log_fails():
    with pytest.raises(ReportError):
        lb.count_drc("", case("route_log.txt"))                        # empty report, log says 2
    with pytest.raises(ReportError):
        lb.count_drc(case("route_drc.rpt"), "")                    # no router line
    assert lb.count_drc("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


# ---- OpenSTA logs --------------------------------------------------------------------------------------------------

def test_sta_log_known_answer():
    sta = lb.read_sta_log(case("sta_fast.txt"))
    assert sta["period_ns"] == 40.0
    assert sta["setup_ns"] == -0.31 and sta["hold_ns"] == 2.4
    assert lb.derate_pct(sta["derates"]) == 3.0                    # net 3% is the least of cell 5% and net 3%
    assert lb.derate_pct(lb.read_sta_log(case("sta_slow.txt"))["derates"]) == 5.0


def test_derate_factor_and_sign():
    ten = {("cell", "early"): 0.90, ("cell", "late"): 1.10, ("net", "early"): 0.90, ("net", "late"): 1.10}
    assert lb.derate_pct(ten) == 10.0
    swapped = dict(ten)
    swapped[("cell", "early")], swapped[("cell", "late")] = 1.10, 0.90
    assert lb.derate_pct(swapped) < 0


def test_worst_of_setup_and_hold_in_both_orders():
    lines = lb.flow_figures(case("route_drc.rpt"), case("route_log.txt"), case("sta_slow.txt"), case("sta_fast.txt"))
    assert "slack_slow_ns = 0.8149" in lines                       # hold below setup
    assert "slack_fast_ns = -0.31" in lines                        # setup below hold
    assert "violations = 2" in lines and "period_ns = 40" in lines and "derate_pct = 3" in lines


@pytest.mark.parametrize("edit", [
    lambda t: case("sta_garbled.txt"),
    lambda t: t.replace("readback set_timing_derate -late 1.0500\n", ""),
    lambda t: t.replace("readback period_ns 40.000000\n", ""),
    lambda t: t + "Warning: There are 2 unconstrained endpoints.\n",
    lambda t: t.replace("endpoints 44", "endpoints 0"),
    lambda t: t.replace("-early 0.9500", "-early -data 0.9500"),
])
def test_sta_log_garbled_or_missing_fails(edit):
    with pytest.raises(ReportError):
        lb.read_sta_log(edit(case("sta_slow.txt")))


def test_flow_figures_need_equal_periods_and_sen_clear():
    fast = case("sta_fast.txt").replace("period_ns 40.000000", "period_ns 80.000000")
    with pytest.raises(ReportError):
        lb.flow_figures(case("route_drc.rpt"), case("route_log.txt"), case("sta_slow.txt"), fast)
    with pytest.raises(ReportError):
        lb.flow_figures(case("route_drc.rpt"), case("route_log.txt"), case("sta_slow.txt"), case("sta_fast.txt"),
                        async_texts={"slow": case("async_sen.rpt").replace("sen", "rst_n")})
    lb.flow_figures(case("route_drc.rpt"), case("route_log.txt"), case("sta_slow.txt"), case("sta_fast.txt"),
                    async_texts={"slow": case("async_sen.rpt")})


def test_flow_command_missing_report_fails(tmp_path):
    missing = str(tmp_path / "none.rpt")
    assert lb.main(["flow", "--drc", missing, "--route-log", missing, "--slow", missing, "--fast", missing]) == 1
