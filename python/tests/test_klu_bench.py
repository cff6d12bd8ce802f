# =====================================================================================================================
# test_klu_bench.py: the KLU-first command bench: its deck, its figures and its second start
# =====================================================================================================================
import pytest

from elmva import klu_bench
from elmva.klu_bench import BenchError, deck, figures
from elmva.offset_bench import NgspiceFailed

TEXT = "* hd3\n.include spice/elmva.sp\n.include bench/fixture.inc\n.control\nop\n.endc\n.end\n"
LOG = """Using KLU as Direct Linear Solver
gsrc_hi             =  9.968984e+00
s1_hi               =  4.93866e-08 from=  3.00000e-07 to=  5.00000e-07
hd3_note = -47.9
v(outp) = 1.8674294759e+00
Total analysis time (seconds) = 84.9952
No. of Data Rows : 1
"""


def test_deck_puts_header_and_netlist_first_and_names_the_solver():
    klu = deck("hd3", "/h.spice", "/c.spice", "klu", TEXT)
    lines = klu.split("\n")
    assert lines[1] == '.include "/h.spice"' and lines[2] == '.include "/c.spice"' and lines[3] == ".options klu"
    assert f'.include "{klu_bench.ROOT}/spice/elmva.sp"' in lines
    assert f'.include "{klu_bench.ROOT}/bench/fixture.inc"' in lines
    assert ".include spice/elmva.sp" not in lines
    sparse = deck("hd3", "/h.spice", "/c.spice", "sparse", TEXT)
    assert ".options klu" not in sparse


def test_deck_refuses_an_unknown_solver_or_a_missing_include():
    with pytest.raises(BenchError):
        deck("hd3", "/h", "/c", "gauss", TEXT)
    with pytest.raises(BenchError):
        deck("hd3", "/h", "/c", "klu", TEXT.replace("bench/fixture.inc", "bench/nofile.inc"))


def test_figures_read_meas_and_echo_lines_only():
    assert figures(LOG) == ["gsrc_hi = 9.968984e+00", "s1_hi = 4.93866e-08", "hd3_note = -47.9"]
    assert figures("Total analysis time (seconds) = 1\nv(outp) = 1.2\n") == []


def test_usage_and_missing_signoff_fail(monkeypatch):
    assert klu_bench.main([]) == 2
    assert klu_bench.main(["noise"]) == 2
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert klu_bench.main(["hd3"]) == 1


def _signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/c.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(klu_bench.POSTS, "hd3", lambda folder: ["hd3_hi_dbc = -47.901"])


@pytest.mark.parametrize("klu_log,raises", [("", True), ("Error: The operating point could not be simulated\n", False)])
def test_klu_that_stops_or_reports_an_error_gets_the_next_start(monkeypatch, tmp_path, capsys, klu_log, raises):
    _signoff(monkeypatch, tmp_path)
    decks = []

    def fake(folder, name, text):
        decks.append(text)
        log = klu_log + LOG if "klu" in name else LOG
        (folder / f"{name}.log").write_text(log)
        if "klu" in name and raises:
            raise NgspiceFailed("timestep too small")
        return log
    monkeypatch.setattr(klu_bench, "run_deck", fake)
    assert klu_bench.main(["hd3"]) == 0
    out = capsys.readouterr().out
    assert "* solver: sparse (after klu, klu_pivrel stopped)" in out
    assert "gsrc_hi = 9.968984e+00" in out and "hd3_hi_dbc = -47.901" in out
    assert ".options klu\n" in decks[0] and ".options klu pivrel=0.1\n" in decks[1] and ".options klu" not in decks[2]


def test_the_pivoting_start_is_kept_where_it_runs(monkeypatch, tmp_path, capsys):
    _signoff(monkeypatch, tmp_path)

    def fake(folder, name, text):
        if name.endswith("_klu"):
            raise NgspiceFailed("no operating point")
        (folder / f"{name}.log").write_text(LOG)
        return LOG
    monkeypatch.setattr(klu_bench, "run_deck", fake)
    assert klu_bench.main(["hd3"]) == 0
    assert "* solver: klu_pivrel (after klu stopped)" in capsys.readouterr().out


def test_both_solvers_stopping_fails(monkeypatch, tmp_path):
    _signoff(monkeypatch, tmp_path)

    def stops(folder, name, text):
        raise NgspiceFailed("timestep too small")
    monkeypatch.setattr(klu_bench, "run_deck", stops)
    assert klu_bench.main(["hd3"]) == 1


def test_klu_that_runs_through_is_kept(monkeypatch, tmp_path, capsys):
    _signoff(monkeypatch, tmp_path)

    def fine(folder, name, text):
        (folder / f"{name}.log").write_text(LOG)
        return LOG
    monkeypatch.setattr(klu_bench, "run_deck", fine)
    assert klu_bench.main(["hd3"]) == 0
    assert capsys.readouterr().out.startswith("* solver: klu\n")
