# =====================================================================================================================
# test_ctlmm_bench.py: the ctlmmpu command bench's deck, its figures and its second start
# =====================================================================================================================
import pytest

from elmva import ctlmm_bench, klu_bench
from elmva.ctlmm_bench import FIGURES, BenchError, deck, figures
from elmva.offset_bench import NgspiceFailed

TEXT = ("* ctlmmpu\n.include spice/elmva.sp\n.include bench/fixture.inc\n.options method=gear\n.control\n"
        "tran 5n 9.5u 0 5n uic\n.endc\n.end\n")
VALUES = {"gain_1v2_hi_db": 20.1971, "gain_1v1_hi_db": 20.1927, "gain_0v2_hi_db": -22.2467,
          "gain_1v2_lo_db": -0.0227684, "gain_0v2_lo_db": -42.4727, "ctrl_range_hi_db": 42.4438,
          "ctrl_range_lo_db": 42.4499, "droop_1v1_hi_db": 0.00442257, "sign_0v2_hi": 1, "sign_0v2_lo": -1}
LOG = "is_h12 = 4.87e-09 from= 5.0e-06 to= 5.5e-06\n" + "".join(f"{k} = {v}\n" for k, v in VALUES.items())


def test_deck_takes_header_netlist_and_the_start_s_steps():
    first = deck("/h.spice", "/c.spice", 0, TEXT)
    assert first.index('.include "/h.spice"') < first.index('.include "/c.spice"') < first.index(".options")
    assert f'.include "{klu_bench.ROOT}/spice/elmva.sp"' in first and ".include spice/elmva.sp" not in first
    assert f'.include "{klu_bench.ROOT}/bench/fixture.inc"' in first and ".options klu" not in first
    assert "tran 5n 9.5u 0 5n uic" in first
    second = deck("/h.spice", "/c.spice", 1, TEXT)
    assert "tran 2n 9.5u 0 2n uic" in second and "tran 5n" not in second


def test_deck_refuses_a_missing_include_or_transient():
    with pytest.raises(BenchError):
        deck("/h", "/c", 0, TEXT.replace("bench/fixture.inc", "bench/nofile.inc"))
    with pytest.raises(BenchError):
        deck("/h", "/c", 0, TEXT.replace("tran 5n 9.5u 0 5n uic", "tran 5n 9u 0 5n uic"))


def test_figures_read_every_value_with_its_sign():
    found = figures(LOG)
    assert found["ctrl_range_hi_db"] == pytest.approx(42.4438)
    assert found["gain_0v2_hi_db"] == pytest.approx(-22.2467)
    assert found["sign_0v2_hi"] == 1 and found["sign_0v2_lo"] == -1
    assert list(found) == list(FIGURES)


@pytest.mark.parametrize("bad", ["ctrl_range_lo_db = 42.4499\n", "droop_1v1_hi_db = 0.00442257\n"])
def test_a_missing_figure_fails(bad):
    with pytest.raises(BenchError):
        figures(LOG.replace(bad, ""))


@pytest.mark.parametrize("old,new", [("ctrl_range_hi_db = 42.4438", "ctrl_range_hi_db = nan"),
                                     ("sign_0v2_hi = 1\n", "sign_0v2_hi = 0\n"),
                                     ("gain_1v2_hi_db = 20.1971", "gain_1v2_hi_db = 20.1971\ngain_1v2_hi_db = 20.2")])
def test_a_garbled_figure_fails(old, new):
    with pytest.raises(BenchError):
        figures(LOG.replace(old, new))


def test_main_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert ctlmm_bench.main() == 1


def _signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/c.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_a_first_start_that_stops_gets_the_second(monkeypatch, tmp_path, capsys):
    _signoff(monkeypatch, tmp_path)
    decks = []

    def stops_once(folder, name, text):
        decks.append(text)
        if len(decks) == 1:
            raise NgspiceFailed("timestep too small")
        return LOG
    monkeypatch.setattr(ctlmm_bench, "run_deck", stops_once)
    assert ctlmm_bench.main() == 0
    out = capsys.readouterr().out
    assert "second start" in out and "ctrl_range_hi_db = 42.4438" in out and "sign_0v2_lo = -1" in out
    assert "tran 5n" in decks[0] and "tran 2n" in decks[1]


def test_two_starts_that_stop_fail(monkeypatch, tmp_path):
    _signoff(monkeypatch, tmp_path)

    def stops(folder, name, text):
        raise NgspiceFailed("timestep too small")
    monkeypatch.setattr(ctlmm_bench, "run_deck", stops)
    assert ctlmm_bench.main() == 1
