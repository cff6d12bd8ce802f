# =====================================================================================================================
# test_ctl_post.py: tests of the control block's post scripts (slew, stability)
# =====================================================================================================================

from pathlib import Path

import numpy as np
import pytest

from elmva import ctl_post
from elmva.measure import MeasureError

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"


def write_pairs(path, t, *vectors):
    path.write_text("".join(" ".join(f"{t[k]:.12e} {v[k]:.12e}" for v in vectors) + "\n" for k in range(len(t))))


# ---- slew ------------------------------------------------------------------------------------------------------------
F = 10e6
T = np.arange(0, 5e-6, 0.5e-9)


def gain_profile(dips=()):
    """Gain against time: 10 until 0.6 us, then the floor 0.1; each dip (start, gain) holds for one cycle."""
    g = np.where(T < 0.6e-6, 10.0, 0.1)
    for start, value in dips:
        g = np.where((T >= start) & (T < start + 1 / F), value, g)
    return g


def write_slew(folder, gain, phase=0.0):
    vi = 0.01 * np.sin(2 * np.pi * F * T)
    vo = gain * 0.01 * np.sin(2 * np.pi * F * T + phase)
    write_pairs(folder / "slew.txt", T, vi, vo, np.where(T < 0.6e-6, 1.2, 0.0))


def figures(lines):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in lines if not line.startswith("*"))}


def test_cycle_gains_known_answer():
    vi = 0.01 * np.sin(2 * np.pi * F * T)
    vo = -0.5 * vi
    starts, gains = ctl_post.cycle_gains(T, vi, vo, F, 0.2e-6, 1.2e-6)
    assert len(starts) == 10
    assert np.allclose(gains, -0.5, atol=1e-6)


def test_slew_clean_record_keeps_the_sign(tmp_path):
    folder = tmp_path
    write_slew(folder, gain_profile(), phase=0.3)   # a phase lag common to every cycle is no sign change
    got = figures(ctl_post.slew(folder))
    assert got["sign_min"] == 1
    assert got["gain_ref"] == pytest.approx(10, rel=1e-4)
    assert got["gain_floor"] == pytest.approx(0.1, rel=1e-4)
    assert got["gain_min_rel_floor"] == pytest.approx(1.0, rel=1e-3)


def test_slew_finds_the_deeper_dip_in_either_order(tmp_path):
    for dips in (((1.0e-6, -0.05), (3.0e-6, 0.02)), ((1.0e-6, 0.02), (3.0e-6, -0.05))):
        write_slew(tmp_path, gain_profile(dips))
        got = figures(ctl_post.slew(tmp_path))
        assert got["sign_min"] == -1
        assert got["gain_min_rel_floor"] == pytest.approx(-0.5, rel=1e-3)
        deeper = [start for start, value in dips if value < 0][0]
        assert got["worst_cycle_us"] == pytest.approx(deeper * 1e6, abs=1e-3)


def test_slew_inverted_whole_gain_is_no_sign_change(tmp_path):
    # an amplifier whose gain is negative everywhere keeps its sign: the reference is the maximum gain itself
    write_slew(tmp_path, -gain_profile())
    assert figures(ctl_post.slew(tmp_path))["sign_min"] == 1


def test_slew_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        ctl_post.slew(tmp_path)
    (tmp_path / "slew.txt").write_text((CASES / "slew_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        ctl_post.slew(tmp_path)
    write_pairs(tmp_path / "slew.txt", T[T < 1e-6], *(np.ones((3, int((T < 1e-6).sum())))))
    with pytest.raises(MeasureError):
        ctl_post.slew(tmp_path)   # ends before the floor window


# ---- stability -------------------------------------------------------------------------------------------------------
FREQ = np.logspace(4, np.log10(3e9), 301)


def two_pole(t0, p1, p2, f=FREQ):
    s = 1j * f
    return t0 / ((1 + s / p1) * (1 + s / p2))


def probe_runs(t, zx=1e3, zy=1e6):
    """The four probe records of a loop whose driver is a transconductance gm into zx, loading zy across the break:
    T = gm (zx || zy), so gm is chosen to give the wanted T."""
    gm = t * (1 / zx + 1 / zy)
    y = 1 / zx + 1 / zy
    vy = -(1 / zx) / (gm + y)            # voltage injection: v(x) - v(y) = 1
    vv, iv = vy + 1, vy / zy
    v = 1 / (gm + y)                     # current injection of 1 into x
    return vv, iv, v, v / zy


def expected_pm(t):
    mag = np.abs(t)
    k = np.nonzero(mag < 1)[0][0]
    return 180 + np.degrees(np.unwrap(np.angle(t)))[k]


def test_tian_gives_the_loop_gain():
    t = two_pole(200, 1e5, 60e6)
    assert np.allclose(ctl_post.tian(*probe_runs(t)), t, rtol=1e-9)
    assert np.allclose(ctl_post.tian(*probe_runs(t, zx=50e3, zy=20e3)), t, rtol=1e-9)


def test_phase_margin_known_answer():
    fine = np.logspace(4, np.log10(3e9), 20001)
    t = two_pole(200, 1e5, 20e6, fine)
    fc, pm, t0 = ctl_post.phase_margin(FREQ, two_pole(200, 1e5, 20e6))
    assert t0 == pytest.approx(200, rel=1e-2)
    assert pm == pytest.approx(expected_pm(t), abs=0.3)
    assert fc == pytest.approx(fine[np.nonzero(np.abs(t) < 1)[0][0]], rel=0.01)
    # two equal poles at the crossing's neighbourhood: a margin well under 45 deg
    assert ctl_post.phase_margin(FREQ, two_pole(200, 1e5, 1e6))[1] < 20


def test_phase_margin_no_crossing_and_bad_loops():
    assert ctl_post.phase_margin(FREQ, two_pole(0.5, 1e5, 1e7))[0] is None
    with pytest.raises(MeasureError):
        ctl_post.phase_margin(FREQ, -two_pole(200, 1e5, 20e6))   # positive feedback
    with pytest.raises(MeasureError):
        ctl_post.phase_margin(FREQ, two_pole(1e9, 1e5, 1e12))    # still above 1 at the end


def write_point(folder, name, t):
    vv, iv, vi, ii = probe_runs(t)
    write_pairs(folder / f"stb_{name}_v.txt", FREQ, vv.real, vv.imag, iv.real, iv.imag)
    write_pairs(folder / f"stb_{name}_i.txt", FREQ, vi.real, vi.imag, ii.real, ii.imag)


def test_stability_worst_point_in_either_order(tmp_path):
    loops = {"0": two_pole(200, 1e5, 20e6), "0.1": two_pole(150, 1e5, 60e6), "0.2": two_pole(20, 1e5, 60e6),
             "0.3": two_pole(0.3, 1e5, 60e6)}
    for order in (("0", "0.1"), ("0.1", "0")):
        swapped = dict(loops)
        swapped[order[0]], swapped[order[1]] = loops["0"], loops["0.1"]
        for name, t in swapped.items():
            write_point(tmp_path, name, t)
        got = figures(ctl_post.stability(tmp_path))
        worst = expected_pm(two_pole(200, 1e5, 20e6, np.logspace(4, np.log10(3e9), 20001)))
        assert got["phase_margin_deg"] == pytest.approx(worst, abs=0.3)
        assert "pm_0v3_deg" not in got and got["t0_0v3"] == pytest.approx(0.3, rel=1e-2)


def test_stability_missing_garbled_or_no_loop_fails(tmp_path):
    for name in ctl_post.POINTS_VCTL:
        write_point(tmp_path, name, two_pole(0.5, 1e5, 60e6))
    with pytest.raises(MeasureError):
        ctl_post.stability(tmp_path)      # the loop gain reaches 1 nowhere: nothing judged
    write_point(tmp_path, "0", two_pole(200, 1e5, 20e6))
    ctl_post.stability(tmp_path)
    (tmp_path / "stb_0.2_i.txt").write_text((CASES / "slew_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        ctl_post.stability(tmp_path)
    (tmp_path / "stb_0.2_i.txt").unlink()
    with pytest.raises(MeasureError):
        ctl_post.stability(tmp_path)
