# ===================================================================================================================
# test_model_fit.py: fits of the model bench on known answers
# ===================================================================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from elmva.model_fit import (LAW, FitError, fit_buffer, fit_control, fit_cubic, fit_pole, fit_quad, fit_step,
                             gain_error, quad_share, table, tails)

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
A2 = 2 * 8.617333262e-5 * 300.15          # 2 VT at 27 C
LAW_TT = dict(v0=0.1859, vfs=0.852, kcurv=-0.079, pend=7.6, vcl=0.2002, kcl=0.0041, wcl=0.0008, kb=0.024,
              wb=0.027, dbf=0.081, wdb=0.0049, tg=1.067)
VCTL = np.round(np.arange(0.0, 1.2001, 0.01), 3)


# ---- reading -----------------------------------------------------------------------------------------------------

def test_table_reads_a_good_file():
    data = table(CASES / "model_wrdata_good.dat", 3, rows=3)
    assert data[1, 1] == pytest.approx(1.0022e-3)


@pytest.mark.parametrize("name", ["model_wrdata_garbled.dat", "model_wrdata_nan.dat", "model_wrdata_short.dat",
                                  "no_such_file.dat"])
def test_table_refuses_garbled_nan_short_or_missing(name):
    with pytest.raises(FitError):
        table(CASES / name, 3)


def test_table_refuses_the_wrong_row_count():
    with pytest.raises(FitError):
        table(CASES / "model_wrdata_good.dat", 3, rows=25)


# ---- quad ---------------------------------------------------------------------------------------------------------

def test_quad_share_is_one_at_full_control_and_bends_below():
    assert quad_share(2.0, 0.0, 0.1, A2) == pytest.approx(1.0)
    # small y: share = y a (a + 2 vq) / (a + vq)^2, 0.57 y for vq = 0.1 V
    y = 0.01
    expect = y * A2 * (A2 + 0.2) / (A2 + 0.1) ** 2
    assert quad_share(1 + y, 1 - y, 0.1, A2) == pytest.approx(expect, rel=1e-3)


def quad_data(vq, g0, sign=1.0):
    y = np.linspace(0.02, 1.0, 25)
    t1, t2 = 1 + y, 1 - y
    return t1, t2, sign * g0 * quad_share(t1, t2, vq, A2)


def test_fit_quad_recovers_vq_and_g0():
    g0, vq, err = fit_quad({"hi": quad_data(0.1, 0.014), "lo": quad_data(0.1, 0.00136)}, A2)
    assert vq == pytest.approx(0.1, rel=1e-3)
    assert g0["hi"] == pytest.approx(0.014, rel=1e-4) and g0["lo"] == pytest.approx(0.00136, rel=1e-4)
    assert err < 0.01


def test_fit_quad_tells_vq_apart_from_twice_vq():
    _, vq, _ = fit_quad({"hi": quad_data(0.2, 0.014)}, A2)
    assert vq == pytest.approx(0.2, rel=1e-3)


def test_fit_quad_refuses_a_swapped_sign():
    with pytest.raises(FitError):
        fit_quad({"hi": quad_data(0.1, 0.014, sign=-1.0)}, A2)


# ---- control law --------------------------------------------------------------------------------------------------

def law_tails(law, iyn=1.0139e-3):
    t1, t2 = tails(law, VCTL)
    t2 = np.where(VCTL >= 1.15, 0.0, t2)          # full control: the dead band takes the off tail to zero
    scale = iyn / (0.5 * (t1[-1] + t2[-1]))
    return t1 * scale, t2 * scale


def test_fit_control_recovers_the_law():
    iy1, iy2 = law_tails(LAW_TT)
    law, iyn, err = fit_control(VCTL, iy1, iy2, 0.1, A2)
    assert law["v0"] == pytest.approx(0.1859, abs=1.5e-3)
    assert law["vcl"] == pytest.approx(0.2002, abs=1e-3)
    assert law["vfs"] == pytest.approx(0.852, rel=0.05)
    assert iyn == pytest.approx(1.0139e-3, rel=1e-6)
    assert err < 0.05


def test_fit_control_finds_a_clamp_next_to_its_null():
    # a clamp 0.8 mV above the null with a sharp knee: one start alone stopped in a local minimum (93.8 dB)
    iy1, iy2 = law_tails(dict(LAW_TT, vcl=LAW_TT["v0"] + 0.8e-3, wcl=1e-4))
    law, _, err = fit_control(VCTL, iy1, iy2, 0.078, A2)
    assert 1e3 * (law["vcl"] - law["v0"]) == pytest.approx(0.8, abs=0.1)
    assert err < 0.05


def test_fit_control_tells_vfs_apart_from_twice_vfs():
    iy1, iy2 = law_tails(dict(LAW_TT, vfs=0.426))
    law, _, _ = fit_control(VCTL, iy1, iy2, 0.1, A2)
    assert law["vfs"] == pytest.approx(0.426, rel=0.05)


def test_fit_control_refuses_swapped_tails():
    iy1, iy2 = law_tails(LAW_TT)
    with pytest.raises(FitError):
        fit_control(VCTL, iy2, iy1, 0.1, A2)


def test_fit_control_refuses_a_law_short_of_full_control():
    iy1, iy2 = law_tails(LAW_TT)
    iy2 = iy2 + 0.1 * iy1
    with pytest.raises(FitError):
        fit_control(VCTL, iy1, iy2, 0.1, A2)


def test_fit_control_refuses_a_falling_sweep():
    iy1, iy2 = law_tails(LAW_TT)
    with pytest.raises(FitError):
        fit_control(VCTL[::-1], iy1, iy2, 0.1, A2)


# ---- input stage --------------------------------------------------------------------------------------------------

def test_fit_cubic_recovers_c1_and_a3():
    vd = np.linspace(-0.1, 0.1, 41)
    c1, a3, rel = fit_cubic(vd, 0.014 * 0.234 * np.tanh(vd / 0.234), 0.07)
    assert c1 == pytest.approx(0.014, rel=1e-4)
    assert a3 == pytest.approx(0.234, rel=2e-3)


def test_fit_cubic_tells_a3_apart_from_twice_a3():
    vd = np.linspace(-0.1, 0.1, 41)
    _, a3, _ = fit_cubic(vd, 0.014 * 0.468 * np.tanh(vd / 0.468), 0.07)
    assert a3 == pytest.approx(0.468, rel=2e-3)


def test_fit_cubic_refuses_a_swapped_sign_or_an_expanding_stage():
    vd = np.linspace(-0.1, 0.1, 41)
    with pytest.raises(FitError):
        fit_cubic(vd, -0.014 * 0.234 * np.tanh(vd / 0.234), 0.07)
    with pytest.raises(FitError):
        fit_cubic(vd, 0.014 * (vd + vd ** 3), 0.07)


# ---- buffer and DAC -----------------------------------------------------------------------------------------------

def test_fit_buffer_known_answer():
    di = np.linspace(-1e-4, 1e-4, 21)
    rl, av, rout = 742.0, 0.98, 29.0
    zt_open = rl * av
    zt_loaded = zt_open * 2e3 / (2e3 + rout)
    got = fit_buffer(di, -2 * rl * di, -2 * zt_loaded * di, -2 * zt_open * di, 2e3)
    assert got[0] == pytest.approx(rl) and got[1] == pytest.approx(zt_loaded) and got[2] == pytest.approx(zt_open)
    assert got[3] == pytest.approx(rout, rel=1e-6)
    with pytest.raises(FitError):                      # swapped output pins
        fit_buffer(di, -2 * rl * di, 2 * zt_loaded * di, 2 * zt_open * di, 2e3)


def test_fit_step_known_answer_and_faults():
    codes = np.array([-15, -8, -1, 0, 1, 8, 15])
    step, dev = fit_step(codes, 2.3e-3 * codes + 1e-3)
    assert step == pytest.approx(2.3e-3) and dev < 1e-9
    with pytest.raises(FitError):                      # a positive code lowers the output
        fit_step(codes, -2.3e-3 * codes)
    reversed_bits = np.array([-15, -1, -8, 0, 8, 1, 15])   # M3 and M0 swapped
    with pytest.raises(FitError):
        fit_step(codes, 2.3e-3 * reversed_bits)


# ---- pole and agreement ---------------------------------------------------------------------------------------------

def test_fit_pole_known_answer():
    f = np.logspace(6, np.log10(3e9), 150)
    fp, err = fit_pole(f, 10.0 / np.sqrt(1 + (f / 700e6) ** 2))
    assert fp == pytest.approx(700e6, rel=1e-3) and err < 1e-3
    with pytest.raises(FitError):                      # never falls 3 dB
        fit_pole(f, 10.0 / np.sqrt(1 + (f / 70e9) ** 2))


def test_gain_error_picks_the_worst_in_either_order():
    vctl = np.array([0.2, 0.7])
    tr = np.array([1.0 + 0j, 1.0 + 0j])
    err, where, flips = gain_error(vctl, tr, np.array([1.1, 1.3]))
    assert err == pytest.approx(20 * math.log10(1.3)) and where == 0.7 and flips == 0
    err, where, _ = gain_error(vctl, tr, np.array([1.3, 1.1]))
    assert err == pytest.approx(20 * math.log10(1.3)) and where == 0.2


def test_gain_error_counts_sign_flips_and_refuses_unequal_runs():
    _, _, flips = gain_error([0.2, 0.7], np.array([1.0, 1.0]), np.array([-1.0, 1.0]))
    assert flips == 1
    with pytest.raises(FitError):
        gain_error([0.2], np.array([1.0]), np.array([1.0, 2.0]))
