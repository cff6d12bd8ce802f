# =====================================================================================================================
# test_stb_bench.py: the stability command bench's deck and its run judgement
# =====================================================================================================================
import pytest

from elmva import stb_bench
from elmva.stb_bench import BenchError, deck

TEXT = "* stability\n.include bench/ctl_stb.inc\n.param vctl=0\n.control\nop\n.endc\n.end\n"


def test_deck_names_the_solver_and_makes_the_include_absolute():
    klu = deck("/h.spice", "/c.spice", "klu", TEXT)
    assert '.include "/h.spice"' in klu and '.include "/c.spice"' in klu
    assert ".options klu" in klu.split("\n")
    assert f'.include "{stb_bench.ROOT}/bench/ctl_stb.inc"' in klu and ".include bench/ctl_stb.inc" not in klu
    sparse = deck("/h.spice", "/c.spice", "sparse", TEXT)
    assert ".options klu" not in sparse
    assert sparse.index('.include "/h.spice"') < sparse.index(".param vctl=0")


def test_deck_refuses_an_unknown_solver_or_a_deck_without_its_include():
    with pytest.raises(BenchError):
        deck("/h", "/c", "gauss", TEXT)
    with pytest.raises(BenchError):
        deck("/h", "/c", "klu", TEXT.replace(".include bench/ctl_stb.inc\n", ""))


def test_main_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert stb_bench.main() == 1
