# ===================================================================================================================
# model_fit.py: fits of the model's parameters to block simulations
# ===================================================================================================================
import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

DB = 20.0 / math.log(10.0)


class FitError(RuntimeError):
    """A simulation's output can't be read, or a fit is bad or leaves its physical range."""


# ---- reading ngspice's wrdata files ---------------------------------------------------------------------------

def table(path, columns, rows=None):
    """A wrdata file (wr_singlescale) as an array of `columns` columns; refuses a missing, empty, short or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path.name}: no such file (the simulation wrote nothing)")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path.name}: empty")
    try:
        data = np.array([[float(x) for x in line] for line in lines])
    except ValueError:
        raise FitError(f"{path.name}: a line is not numbers") from None
    if data.ndim != 2 or data.shape[1] != columns:
        raise FitError(f"{path.name}: expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path.name}: NaN or infinite values")
    if rows is not None and data.shape[0] != rows:
        raise FitError(f"{path.name}: {data.shape[0]} rows, expected {rows}")
    return data


def check(name, value, low, high):
    """A fitted figure inside its physical range, or a FitError."""
    if not (math.isfinite(value) and low <= value <= high):
        raise FitError(f"{name} = {value:.6g} is outside its physical range {low:g} .. {high:g}")
    return value


# ---- gain cell: the degenerated quad ---------------------------------------------------------------------------

def quad_share(t1, t2, vq, a2):
    """Gain of the quad with tails IY1 = t1 IYn, IY2 = t2 IYn against its value at t1 = 2, t2 = 0.

    Each quad pair carries emitter degeneration Rq with IYn Rq = vq; the diodes carry IX Rd = IY Rq, so the
    transfer is exact at full control and bends below it (architecture, Principle). a2 = 2 VT.
    """
    t1, t2 = np.asarray(t1, float), np.asarray(t2, float)
    return (t1 / (a2 + t1 * vq) - t2 / (a2 + t2 * vq)) * (a2 + 2.0 * vq) / 2.0


def fit_quad(sweeps, a2, max_err_db=0.1):
    """vq and each range's full-control transconductance g0 from gm(VCTL) with the tails measured beside it.

    sweeps: {range: (t1, t2, gm)}; returns ({range: g0}, vq, worst |dB| residual).
    """
    names = sorted(sweeps)

    def residual(p):
        vq, g0 = p[0], p[1:]
        return np.concatenate([np.log(g * quad_share(sweeps[n][0], sweeps[n][1], vq, a2) / sweeps[n][2])
                               for g, n in zip(g0, names)])

    for n in names:
        if np.any(np.asarray(sweeps[n][2]) <= 0):
            raise FitError(f"quad fit, range {n}: transconductance not positive at every point")
    start = [2.0 * a2] + [float(np.max(sweeps[n][2])) for n in names]
    fit = least_squares(residual, start, bounds=([0.0] + [0.0] * len(names), [np.inf] * (1 + len(names))))
    worst = float(np.max(np.abs(fit.fun))) * DB
    if not fit.success or worst > max_err_db:
        raise FitError(f"quad fit: worst residual {worst:.3f} dB (limit {max_err_db} dB)")
    return dict(zip(names, map(float, fit.x[1:]))), float(fit.x[0]), worst


# ---- control law: VCTL -> quad tails ---------------------------------------------------------------------------

LAW = ("v0", "vfs", "kcurv", "pend", "vcl", "kcl", "wcl", "kb", "wb", "dbf", "wdb", "tg")
LAW_LOW = (-0.2, 0.2, -0.9, 1.0, 0.0, 0.0, 1e-5, 0.0, 1e-3, 0.0, 1e-4, 0.8)
LAW_HIGH = (0.6, 2.0, 5.0, 60.0, 0.6, 0.5, 0.05, 0.5, 0.2, 0.3, 0.1, 1.25)
CLAMP_STARTS = [(dv, w) for dv in (0.0, 0.005, -0.005, 0.01) for w in (0.002, 0.0005, 0.008)]  # V, V


def softplus(x, w):
    return w * np.logaddexp(0.0, np.asarray(x, float) / w)


def tails(p, vctl):
    """The model's tails t1, t2 (IY1, IY2 over IYn) against VCTL; p holds LAW, as in model/elmva.va."""
    v0, vfs, kcurv, pend, vcl, kcl, wcl, kb, wb, dbf, wdb, tg = (p[k] for k in LAW)
    dv = np.asarray(vctl, float) - vcl
    vce = vcl + kcl * dv + (1.0 - kcl - kb) * softplus(dv, wcl) + kb * softplus(dv, wb)
    u = np.maximum((vce - v0) / vfs, 1e-9)
    u = u * (1.0 + kcurv * u) / (1.0 + kcurv)
    yp = u / (1.0 + u ** pend) ** (1.0 / pend)
    return tg * softplus(1.0 + yp - dbf, wdb), tg * softplus(1.0 - yp - dbf, wdb)


def law_start(vctl, t1, t2):
    """Starting point: the straight part of y = (t1 - t2) / (t1 + t2) between 0.25 and 0.6."""
    y = (t1 - t2) / (t1 + t2)
    mid = (y > 0.25) & (y < 0.6)
    if np.count_nonzero(mid) < 3:
        raise FitError("control law: fewer than three points with y between 0.25 and 0.6")
    slope, cross = np.polyfit(vctl[mid], y[mid], 1)
    if slope <= 0:
        raise FitError("control law: y does not rise with VCTL")
    v0 = -cross / slope
    floor = float(np.min(y))
    vcl = v0 + floor / slope
    return dict(v0=v0, vfs=1.0 / slope, kcurv=0.0, pend=5.0, vcl=vcl, kcl=0.01, wcl=0.002, kb=0.01, wb=0.02,
                dbf=0.05, wdb=0.01, tg=1.0)


def fit_control(vctl, iy1, iy2, vq, a2, max_err_db=0.25):
    """The control law fitted to the control block's tails, weighted as the gain sees them.

    Residual: the quad's gain share from the model's tails against that from the simulated tails (dB).
    Returns (parameters, IYn in A, worst |dB| residual).
    """
    vctl, iy1, iy2 = (np.asarray(a, float) for a in (vctl, iy1, iy2))
    if not (np.all(np.diff(vctl) > 0) and vctl[0] <= 0.05 and vctl[-1] >= 1.15):
        raise FitError("control law: VCTL must rise from 0 to 1.2 V")
    iyn = 0.5 * (iy1[-1] + iy2[-1])
    if iyn <= 0 or iy2[-1] > 1e-3 * iy1[-1]:
        raise FitError("control law: the control block does not reach full control at the last point")
    t1, t2 = iy1 / iyn, iy2 / iyn
    target = quad_share(t1, t2, vq, a2)
    if np.any(target <= 0):
        raise FitError("control law: the gain changes sign in the span")
    start = law_start(vctl, t1, t2)

    def residual(x):
        m1, m2 = tails(dict(zip(LAW, x)), vctl)
        share = quad_share(m1, m2, vq, a2)
        return np.log(np.maximum(share, 1e-12) / target)

    # A clamp that lands within a few mV of the null leaves local minima; the fit starts from a small fixed
    # grid of clamp positions and widths and keeps the lowest worst residual (the first of equals).
    fit, worst = None, math.inf
    for dvcl, wcl in CLAMP_STARTS:
        begin = dict(start, vcl=start["vcl"] + dvcl, wcl=wcl)
        x0 = np.clip([begin[k] for k in LAW], np.array(LAW_LOW) + 1e-9, np.array(LAW_HIGH) - 1e-9)
        trial = least_squares(residual, x0, bounds=(LAW_LOW, LAW_HIGH))
        err = float(np.max(np.abs(trial.fun))) * DB if trial.success else math.inf
        if err < worst:
            fit, worst = trial, err
    if fit is None or worst > max_err_db:
        raise FitError(f"control law fit: worst residual {worst:.3f} dB (limit {max_err_db} dB)")
    return dict(zip(LAW, map(float, fit.x))), float(iyn), worst


# ---- input stage: the third-order term --------------------------------------------------------------------------

def fit_cubic(vd, di, span, max_rel=2e-3):
    """c1 and the compression voltage a3 (di = c1 (vd - vd^3 / (3 a3^2)) + ...) over |vd| <= span.

    An odd polynomial to the fifth order; a3 = sqrt(c1 / (-3 c3)). Residual relative to the largest di.
    """
    vd, di = np.asarray(vd, float), np.asarray(di, float)
    use = np.abs(vd) <= span * (1 + 1e-9)
    if np.count_nonzero(use) < 7:
        raise FitError("cubic fit: fewer than seven points in the span")
    x, y = vd[use], di[use]
    basis = np.stack([x, x ** 3, x ** 5], axis=1)
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    c1, c3 = coef[0], coef[1]
    rel = float(np.max(np.abs(basis @ coef - y)) / np.max(np.abs(y)))
    if rel > max_rel:
        raise FitError(f"cubic fit: residual {rel:.2e} of full scale (limit {max_rel:g})")
    if c1 <= 0:
        raise FitError(f"cubic fit: slope {c1:.4g} is not positive (swapped input or output)")
    if c3 >= 0:
        raise FitError("cubic fit: the third-order term expands instead of compressing")
    return float(c1), float(math.sqrt(c1 / (-3.0 * c3))), rel


# ---- output buffer -------------------------------------------------------------------------------------------

def slope(x, y):
    """Least-squares slope; refuses a line that is not straight to 0.5 % of its span."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 3:
        raise FitError("slope: fewer than three points")
    k, c = np.polyfit(x, y, 1)
    span = np.max(np.abs(k * (x - np.mean(x))))
    if span <= 0 or np.max(np.abs(k * x + c - y)) > 5e-3 * span:
        raise FitError("slope: the transfer is not straight")
    return float(k)


def fit_buffer(di, vio_loaded, vod_loaded, vod_open, rload):
    """RL, the loaded and open transimpedance and the output resistance from a differential current sweep.

    di pulls current from IOP into ION: V(IOP, ION) = -2 RL di, V(OUTP, OUTN) = -2 zt di.
    """
    rl = -slope(di, vio_loaded) / 2.0
    zt_loaded = -slope(di, vod_loaded) / 2.0
    zt_open = -slope(di, vod_open) / 2.0
    check("rl_ohm", rl, 300.0, 1500.0)
    check("buffer gain", zt_loaded / rl, 0.7, 1.02)
    rout = rload * (zt_open / zt_loaded - 1.0)
    check("rout_ohm", rout, 0.1, 500.0)
    return rl, zt_loaded, zt_open, rout


# ---- trim DAC -------------------------------------------------------------------------------------------------

def fit_step(codes, dout, max_dev=0.25):
    """Output step per code (slope of the offset against the code); refuses a deviation over max_dev steps."""
    codes, dout = np.asarray(codes, float), np.asarray(dout, float)
    if len(codes) < 3 or len(set(codes)) != len(codes):
        raise FitError("step fit: needs three or more distinct codes")
    k, c = np.polyfit(codes, dout, 1)
    if k <= 0:
        raise FitError(f"step fit: a positive code lowers the output ({k:.4g} a code)")
    dev = float(np.max(np.abs(k * codes + c - dout)) / k)
    if dev > max_dev:
        raise FitError(f"step fit: {dev:.3f} steps off the line (limit {max_dev})")
    return float(k), dev


# ---- pole -----------------------------------------------------------------------------------------------------

def fit_pole(freq, mag, f_ref=10e6, max_err_db=0.5):
    """One pole fitted to |H| normalised at f_ref, from f_ref up to the -3 dB point."""
    freq, mag = np.asarray(freq, float), np.asarray(mag, float)
    ref = float(np.interp(f_ref, freq, mag))
    if ref <= 0:
        raise FitError("pole fit: no gain at the reference frequency")
    rel = mag / ref
    below = np.nonzero((freq > f_ref) & (rel < 10 ** (-3.0 / 20)))[0]
    if below.size == 0:
        raise FitError("pole fit: the response does not fall 3 dB inside the sweep")
    use = (freq >= f_ref) & (freq <= freq[below[0]])
    f, r = freq[use], rel[use]

    def residual(p):
        g, fp = p
        return DB * np.log(g / np.sqrt(1.0 + (f / fp) ** 2) / r)

    fit = least_squares(residual, [1.0, float(freq[below[0]])], bounds=([0.5, 1e6], [2.0, 1e12]))
    worst = float(np.max(np.abs(fit.fun)))
    if not fit.success or worst > max_err_db:
        raise FitError(f"pole fit: worst residual {worst:.3f} dB (limit {max_err_db} dB)")
    return float(fit.x[1]), worst


# ---- agreement ------------------------------------------------------------------------------------------------

def gain_error(vctl, g_tr, g_mod):
    """Worst |dB difference| of two complex gains, its VCTL, and the count of points whose real parts differ in sign."""
    g_tr, g_mod = np.asarray(g_tr, complex), np.asarray(g_mod, complex)
    if g_tr.shape != g_mod.shape or g_tr.size == 0:
        raise FitError("gain comparison: the two runs have different points")
    if np.any(np.abs(g_tr) == 0) or np.any(np.abs(g_mod) == 0):
        raise FitError("gain comparison: a zero gain")
    err = DB * np.abs(np.log(np.abs(g_mod) / np.abs(g_tr)))
    k = int(np.argmax(err))
    flips = int(np.count_nonzero(np.sign(g_tr.real) != np.sign(g_mod.real)))
    return float(err[k]), float(np.asarray(vctl, float)[k]), flips
