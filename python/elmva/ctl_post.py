# =====================================================================================================================
# ctl_post.py: post scripts of the control block's benches (slew, stability)
# =====================================================================================================================
# python3 -m elmva.ctl_post slew|stability in the project's root, after each run: reads $SIGNOFF_DIR, prints
# `name = number`; exit 1 and no figure where the records can't give a true figure.

import math
import sys

import numpy as np

from .measure import MeasureError, read_wrdata
from .post import dispatch

F_IF = 10e6               # the slew bench's input frequency
REF_WINDOW = (0.2e-6, 0.6e-6)   # VCTL 1.2 V, settled: the maximum gain whose sign every cycle must keep
FLOOR_WINDOW = (1.9e-6, 2.2e-6)  # VCTL 0 V after the falling ramp: the floor
POINTS = 256              # samples a cycle on the uniform grid


# ---- slew: the gain of each 10 MHz cycle -----------------------------------------------------------------------------
def cycle_gains(t, vi, vo, f0, start, end):
    """(cycle start times, complex gains) of the whole cycles of f0 from `start` to `end`: the output's and the input's
    Fourier terms at f0 over each cycle, out / in."""
    t = np.asarray(t, float)
    if end > t[-1] * (1 + 1e-9) or start < t[0]:
        raise MeasureError(f"cycles: {start:.3g}..{end:.3g} s is not inside the record {t[0]:.3g}..{t[-1]:.3g} s")
    period = 1.0 / f0
    count = int(math.floor((end - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("cycles: no whole cycle in the window")
    starts = start + period * np.arange(count)
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    carrier = np.exp(-1j * phase)
    gains = []
    for s in starts:
        grid = s + period * np.arange(POINTS) / POINTS
        gi = np.mean(np.interp(grid, t, vi) * carrier)
        go = np.mean(np.interp(grid, t, vo) * carrier)
        if abs(gi) == 0:
            raise MeasureError(f"cycles: no input signal in the cycle at {s * 1e6:.3f} us")
        gains.append(go / gi)
    return starts, np.array(gains)


def slew(folder):
    """Each cycle's gain projected on the maximum gain's phase: sign_min = 1 when every cycle keeps its sign;
    gain_min_rel_floor = the smallest projection against the floor's (VCTL 0 V) magnitude."""
    t, (vi, vo, vctl) = read_wrdata(folder / "slew.txt", vectors=3)
    period = 1.0 / F_IF
    starts, gains = cycle_gains(t, vi, vo, F_IF, REF_WINDOW[0], t[-1] - 1e-3 * period)
    ref = np.mean(gains[(starts >= REF_WINDOW[0]) & (starts + period <= REF_WINDOW[1] + 1e-12)])
    floor_cycles = gains[(starts >= FLOOR_WINDOW[0]) & (starts + period <= FLOOR_WINDOW[1] + 1e-12)]
    if len(floor_cycles) == 0 or abs(ref) == 0:
        raise MeasureError("slew: the record has no reference or floor cycles")
    unit = ref / abs(ref)
    projection = np.real(gains * np.conj(unit))
    floor = abs(np.mean(floor_cycles))
    worst = int(np.argmin(projection))
    signs = np.sign(projection)
    at = starts[worst]
    return [f"gain_ref = {abs(ref):.6g}",
            f"gain_floor = {floor:.6g}",
            f"floor_sign = {np.sign(np.real(np.mean(floor_cycles) * np.conj(unit))):.6g}",
            f"cycles = {len(gains)}",
            f"sign_min = {signs.min():.6g}",
            f"gain_min_rel_floor = {projection[worst] / floor:.6g}",
            f"worst_cycle_us = {at * 1e6:.6g}",
            f"worst_cycle_vctl_v = {np.interp(at + period / 2, t, vctl):.6g}"]


# ---- stability: Tian's loop gain and its phase margin ----------------------------------------------------------------
POINTS_VCTL = ("0", "0.1", "0.2", "0.3")   # the stability bench's VCTL values, volts, as its file names spell them


def read_probe(path):
    """(f, v, i) of one probe run: the voltage on the driving side and the probe source's current, complex."""
    f, (vre, vim, ire, iim) = read_wrdata(path, vectors=4)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{path}: the frequencies do not rise from above 0")
    return f, vre + 1j * vim, ire + 1j * iim


def tian(vv, iv, vi, ii):
    """Loop gain from the voltage-injection run (vv, iv) and the current-injection run (vi, ii) of a Tian probe:
    T = -1 / (1 - 1 / (2 (iv vi - vv ii) + vv + ii))."""
    return -1.0 / (1.0 - 1.0 / (2.0 * (iv * vi - vv * ii) + vv + ii))


def phase_margin(f, t):
    """(unity-gain frequency, phase margin in degrees, |T| at the lowest frequency); (None, None, |T0|) when |T|
    never reaches 1. The phase is unwrapped from the lowest frequency, where a loop of negative feedback has T > 0."""
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    if len(f) != len(t) or len(f) < 16:
        raise MeasureError("phase margin: too few points")
    if not np.all(np.isfinite(t)):
        raise MeasureError("phase margin: NaN in the loop gain")
    mag = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    if mag[0] >= 1 and abs(phase[0]) > 30:
        raise MeasureError(f"phase margin: the loop gain's phase is {phase[0]:.0f} deg at {f[0]:.3g} Hz, not near 0 "
                           "(positive feedback, or a probe the wrong way round)")
    if mag[0] < 1:
        return None, None, float(mag[0])
    falls = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(falls) == 0:
        raise MeasureError(f"phase margin: |T| is still {mag[-1]:.3g} at {f[-1]:.3g} Hz, the end of the sweep")
    k = falls[0]
    x = math.log(mag[k]) / (math.log(mag[k]) - math.log(mag[k + 1]))
    fc = math.exp(math.log(f[k]) + x * (math.log(f[k + 1]) - math.log(f[k])))
    ph = phase[k] + x * (phase[k + 1] - phase[k])
    return fc, 180.0 + ph, float(mag[0])


def stability(folder):
    """Phase margin and unity-gain frequency at each VCTL point; the worst margin over the points where |T| reaches 1.
    A point whose loop gain stays below 1 (the clamp idle) has no crossing and is stable at any phase."""
    lines, margins = [], []
    for name in POINTS_VCTL:
        f, vv, iv = read_probe(folder / f"stb_{name}_v.txt")
        f2, vi, ii = read_probe(folder / f"stb_{name}_i.txt")
        if len(f2) != len(f) or not np.allclose(f, f2, rtol=1e-9, atol=0):
            raise MeasureError(f"stability: the two probe runs at VCTL {name} V have different frequencies")
        fc, pm, t0 = phase_margin(f, tian(vv, iv, vi, ii))
        label = name.replace(".", "v")
        lines.append(f"t0_{label} = {t0:.6g}")
        if fc is None:
            lines.append(f"* VCTL {name} V: |T| below 1 at every frequency (the clamp idle), no crossing")
            continue
        lines += [f"ugf_{label}_mhz = {fc / 1e6:.6g}", f"pm_{label}_deg = {pm:.6g}"]
        margins.append((name, pm, fc))
    if not margins:
        raise MeasureError("stability: the loop gain reaches 1 at no VCTL point: no loop engaged, nothing judged")
    name, pm, fc = min(margins, key=lambda m: m[1])
    return lines + [f"phase_margin_deg = {pm:.6g}", f"ugf_mhz = {fc / 1e6:.6g}",
                    f"ugf_max_mhz = {max(m[2] for m in margins) / 1e6:.6g}", f"* worst at VCTL {name} V"]


BENCHES = {"slew": slew, "stability": stability}


def main(argv=None):
    return dispatch("ctl_post", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
