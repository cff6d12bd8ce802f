# ===================================================================================================================
# test_model_bench.py: model bench decks, compiled-model check and worst range
# ===================================================================================================================
import hashlib
import re

import numpy as np
import pytest

from elmva import model_bench
from elmva.model_bench import (MODEL_KEYS, SPAN, BenchError, code_levels, dac_deck, gains, model_card, worst_of)
from elmva.model_fit import FitError

PARAMS = {k: 1.0 for k in MODEL_KEYS}


def test_code_levels_sign_and_magnitude():
    # -13 = sign 1, magnitude 1101
    assert code_levels(-13, 1.2) == {"vts": 1.2, "vtm3": 1.2, "vtm2": 1.2, "vtm1": 0.0, "vtm0": 1.2}
    assert code_levels(5, 1.08) == {"vts": 0.0, "vtm3": 0.0, "vtm2": 1.08, "vtm1": 0.0, "vtm0": 1.08}


def test_dac_deck_runs_every_code():
    text = dac_deck("h.spice", "c.spice", 1.2, 2.43)
    assert text.count("\nop\n") == len(model_bench.CODES)
    assert "VOP IOP 0 2.43000" in text


def test_model_card_holds_every_parameter_and_refuses_a_missing_one():
    card = model_card(PARAMS)
    assert all(f" {k}=1 " in card + " " for k in MODEL_KEYS)
    partial = dict(PARAMS)
    del partial["vq"]
    with pytest.raises(BenchError):
        model_card(partial)


def test_worst_range_in_either_order():
    hi, lo = (0.06, 0.1, 0), (0.31, 0.2, 0)
    assert worst_of({"hi": hi, "lo": lo}) == lo
    assert worst_of({"lo": lo, "hi": hi}) == lo
    assert worst_of({"hi": lo, "lo": hi}) == lo
    with pytest.raises(BenchError):
        worst_of({})


def test_gains_reads_complex_points(tmp_path):
    rows = [f"1e7 {k + 1.0} {-0.5}" for k in range(len(SPAN))]
    (tmp_path / "g.dat").write_text("\n".join(rows) + "\n")
    g = gains(tmp_path / "g.dat")
    assert g[0] == pytest.approx(1.0 - 0.5j) and len(g) == len(SPAN)
    (tmp_path / "short.dat").write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(FitError):
        gains(tmp_path / "short.dat")
    (tmp_path / "freq.dat").write_text("\n".join(r.replace("1e7", "9e6") for r in rows) + "\n")
    with pytest.raises(FitError):
        gains(tmp_path / "freq.dat")


def test_a_missing_or_stale_compiled_model_fails(tmp_path, monkeypatch):
    source = tmp_path / "elmva.va"
    source.write_text("module elmva_va; endmodule\n")
    osdi, stamp = tmp_path / "elmva.osdi", tmp_path / "elmva.va.sha256"
    monkeypatch.setattr(model_bench, "SOURCE", source)
    monkeypatch.setattr(model_bench, "OSDI", osdi)
    monkeypatch.setattr(model_bench, "STAMP", stamp)
    with pytest.raises(BenchError):
        model_bench.osdi_path()                       # no compiled model
    osdi.write_bytes(b"\0")
    with pytest.raises(BenchError):
        model_bench.osdi_path()                       # no digest
    stamp.write_text("0" * 64 + "\n")
    with pytest.raises(BenchError):
        model_bench.osdi_path()                       # compiled from another source
    stamp.write_text(hashlib.sha256(source.read_bytes()).hexdigest() + "\n")
    assert model_bench.osdi_path() == osdi


def test_main_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert model_bench.main(["law"]) == 1


def test_main_refuses_an_unknown_mode():
    assert model_bench.main(["lawn"]) == 2
    assert model_bench.main(["law", "extra"]) == 2


def test_null_margin_is_the_clamp_above_the_null_in_mv():
    # clamp 0.2006 V over a null of 0.1856 V: 15.0 mV; a clamp below the null gives a negative margin
    above = model_bench.law_figures({"v0": 0.1856, "vfs": 0.74, "vcl": 0.2006}, {"law_err_db": 0.01})
    assert above["null_margin_mv"] == pytest.approx(15.0, abs=1e-9)
    below = model_bench.law_figures({"v0": 0.2006, "vfs": 0.74, "vcl": 0.1856}, {"law_err_db": 0.01})
    assert below["null_margin_mv"] == pytest.approx(-15.0, abs=1e-9)
    with pytest.raises(KeyError):
        model_bench.law_figures({"v0": 0.1856, "vfs": 0.74}, {"law_err_db": 0.01})


def test_span_covers_the_clamp_and_full_control():
    assert SPAN[0] == 0.0 and SPAN[-1] == pytest.approx(1.2) and np.all(np.diff(SPAN) > 0)
    assert np.count_nonzero(SPAN < 0.2) >= 4


def test_every_fitted_parameter_is_a_parameter_of_the_verilog_a_model():
    text = model_bench.SOURCE.read_text()
    declared = set(re.findall(r"parameter real (\w+)", text))
    assert set(MODEL_KEYS) <= declared
    assert "cross(" not in text and "timer(" not in text and "transition(" not in text and "absdelay(" not in text


def test_vctl_sweep_rows_come_in_span_order_either_way():
    from elmva.model_bench import SPAN, on_span
    from elmva.model_fit import FitError
    down = np.column_stack([SPAN[::-1], SPAN[::-1] * 2.0, np.ones(len(SPAN)), np.zeros(len(SPAN))])
    up = on_span(down)
    assert np.allclose(up[:, 0], SPAN) and np.allclose(up[:, 1], 2.0 * SPAN)
    assert np.allclose(on_span(up), up)
    with pytest.raises(FitError):
        on_span(down[:-1])
    with pytest.raises(FitError):
        on_span(down + np.array([0.01, 0, 0, 0]))
