# ===================================================================================================================
# test_model_runs.py: spectra, fit file and records of the model runs
# ===================================================================================================================
import json
import math
from pathlib import Path

import numpy as np
import pytest

from elmva.model_bench import MODEL_KEYS, BenchError, code_levels
from elmva.model_runs import (RunError, amplitudes, harmonics, load_fit, op_values, range_rows, replace_section,
                              uniform)

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"


def test_amplitudes_known_answer():
    n, periods = 2000, 10
    k = np.arange(n)
    x = 0.3 + 0.5 * np.sin(2 * np.pi * periods * k / n) + 0.01 * np.cos(2 * np.pi * 3 * periods * k / n)
    a = amplitudes(x)
    assert a[0] == pytest.approx(0.3) and a[periods] == pytest.approx(0.5) and a[3 * periods] == pytest.approx(0.01)


def test_harmonics_of_a_compressed_sine():
    # tanh(u sin): HD3 -> u^2 / 12 for small u
    n, periods, u = 4000, 10, 0.1
    x = np.tanh(u * np.sin(2 * np.pi * periods * np.arange(n) / n))
    h1, h3 = harmonics(x, periods)
    assert h3 / h1 == pytest.approx(u ** 2 / 12, rel=0.02)
    assert h1 == pytest.approx(u, rel=0.01)


def test_uniform_refuses_a_window_outside_the_record():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(RunError):
        uniform(t, np.sin(t), 0.5e-6, 2e-6, 100)


def test_load_fit_known_and_refused(tmp_path):
    good = tmp_path / "fit.json"
    good.write_text(json.dumps({"corner": "tt", "params": {k: 1.5 for k in MODEL_KEYS}}))
    params, record = load_fit(good)
    assert params["a_hi"] == 1.5 and record["corner"] == "tt"
    with pytest.raises(RunError):
        load_fit(CASES / "model_fit_partial.json")
    with pytest.raises(RunError):
        load_fit(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    with pytest.raises(RunError):
        load_fit(garbled)


def test_replace_section_rewrites_only_its_own(tmp_path):
    doc = tmp_path / "records.md"
    replace_section(doc, "a", "first A")
    replace_section(doc, "b", "first B")
    replace_section(doc, "a", "second A")
    text = doc.read_text()
    assert "second A" in text and "first A" not in text and "first B" in text
    assert text.count("<!-- a -->") == 1 and text.index("<!-- a -->") < text.index("<!-- b -->")


# ---- calibration record: code pins and the operating-point reader ------------------------------------------------

def test_code_levels_sign_and_order():
    assert list(code_levels(5, 1.2).values()) == [0.0, 0.0, 1.2, 0.0, 1.2]      # TS low, TM = 0101
    assert list(code_levels(-8, 1.2).values()) == [1.2, 1.2, 0.0, 0.0, 0.0]     # TS high, TM = 1000
    assert code_levels(-1, 1.2) != code_levels(1, 1.2)


@pytest.mark.parametrize("code", [16, -16, 2.5])
def test_code_levels_refuses_a_code_out_of_range(code):
    with pytest.raises(BenchError):
        code_levels(code, 1.2)


def test_op_values_known_answer(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(outp0)-v(outn0) = -3.94200e-02\n\nv(outp1)-v(outn1) = 2.000e-03\n")
    assert list(op_values(path, 2)) == [pytest.approx(-0.03942), pytest.approx(0.002)]


@pytest.mark.parametrize("text", ["v(a) = 1e-3\n",                      # one of two
                                  "v(a) = 1e-3\nv(b) = nan\n",          # not finite
                                  "v(a) = 1e-3\nv(b) = x1\n",           # garbled
                                  "v(a) = 1e-3\nError: no such vector\n"])
def test_op_values_refuses_a_short_or_garbled_print(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(RunError):
        op_values(path, 2)


def test_op_values_refuses_a_missing_print(tmp_path):
    with pytest.raises(RunError):
        op_values(tmp_path / "op.txt", 2)


def test_range_rows_marks_a_failed_range():
    results = {"hi": {"a": np.array([1.0, 2.0])}}
    rows = range_rows(np.array([0.5, 1.0]), "{:.1f}", results, (("a", "{:.2f}"),))
    assert rows == ["| 0.5 | 1.00 | failed |", "| 1.0 | 2.00 | failed |"]
