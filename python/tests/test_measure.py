# ======================================================================================================================
# test_measure.py: known answers and bad input for the waveform measures
# ======================================================================================================================
import math

import numpy as np
import pytest

from elmva.measure import (foldback, MeasureError, NotSettled, adjacent_steps, crossing, harmonics, hd3_dbc, largest,
                           read_values, read_wrdata, settle_time, window_mean)

F = 10e6


def uneven_time(periods, points=4000, seed=7):
    """A simulator-like time axis: uneven steps over `periods` periods of 10 MHz."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * (periods / F) / steps.sum()


def test_hd3_known_answer():
    t = uneven_time(10)
    v = 0.5 * np.sin(2 * np.pi * F * t) + 0.005 * np.sin(2 * np.pi * 3 * F * t + 0.3)
    dbc, peak = hd3_dbc(t, v, F, 8)
    assert dbc == pytest.approx(-40.0, abs=0.05)   # a factor of 2 in the third would read -34 or -46
    assert peak == pytest.approx(0.5, rel=1e-3)


def test_harmonics_window_ends_where_asked():
    t = uneven_time(20, points=8000)
    v = np.where(t < 10 / F, 0.1, 0.4) * np.sin(2 * np.pi * F * t)
    assert harmonics(t, v, F, 4, count=1, end=9 / F)[0] == pytest.approx(0.1, rel=2e-3)
    assert harmonics(t, v, F, 4, count=1)[0] == pytest.approx(0.4, rel=2e-3)


def test_harmonics_refuse_a_short_record_and_nan():
    t = uneven_time(5)
    v = np.sin(2 * np.pi * F * t)
    with pytest.raises(MeasureError):
        harmonics(t, v, F, 8)
    v[10] = np.nan
    with pytest.raises(MeasureError):
        harmonics(t, v, F, 4)


def test_read_wrdata_one_and_two_vectors(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("".join(f"{k * 1e-9:.6e} {k * 0.5:.6e} {k * 1e-9:.6e} {-k:.6e}\n" for k in range(20)))
    t, (a, b) = read_wrdata(path, vectors=2)
    assert a[4] == pytest.approx(2.0) and b[4] == pytest.approx(-4.0)
    with pytest.raises(MeasureError):
        read_wrdata(path)          # one vector asked, two written


@pytest.mark.parametrize("text", ["", "0 1\n" * 3, "0 1\nx y\n" + "1 2\n" * 20, "0 nan\n" * 20])
def test_read_wrdata_refuses_short_garbled_or_nan(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt")


def test_largest_in_both_orders():
    a, b = ("up", "xcore.xq1h", 1.2), ("swing", "xctl.xq1", 1.5)
    assert largest([a, b]) == b
    assert largest([b, a]) == b
    with pytest.raises(MeasureError):
        largest([])


def test_read_values(tmp_path):
    path = tmp_path / "v.txt"
    path.write_text("* run device volts\nup q1 1.25\nup q2 0.8\n")
    assert read_values(path, 3) == [("up", "q1", 1.25), ("up", "q2", 0.8)]
    path.write_text("up q1\n")
    with pytest.raises(MeasureError):
        read_values(path, 3)
    path.write_text("up q1 nan\n")
    with pytest.raises(MeasureError):
        read_values(path, 3)
    path.write_text("* nothing\n")
    with pytest.raises(MeasureError):
        read_values(path, 3)


def test_adjacent_steps_known_answer_and_order():
    codes = np.arange(-15, 16)
    values = 2.3 * codes
    values[20] += 0.5          # one step of 2.8 after it... and 1.8 before the next
    biggest, smallest = adjacent_steps(codes, values)
    assert biggest == pytest.approx(2.8) and smallest == pytest.approx(1.8)
    reversed_values = -values[::-1]
    biggest_r, smallest_r = adjacent_steps(codes, reversed_values)
    assert biggest_r == pytest.approx(2.8) and smallest_r == pytest.approx(1.8)
    with pytest.raises(MeasureError):
        adjacent_steps(codes[::-1], values)      # codes running down
    with pytest.raises(MeasureError):
        adjacent_steps(codes, np.full(31, np.nan))


def test_settle_time_known_answer():
    t = np.linspace(0, 20e-6, 20001)
    tau = 1e-6
    v = 1.0 - np.exp(-t / tau)
    # within 2% once exp(-t/tau) < 0.02: t = tau ln 50 = 3.912 us, counted from start = 1 us
    assert settle_time(t, v, 1e-6) * 1e6 == pytest.approx(math.log(50) - 1, abs=0.01)
    assert settle_time(t, v, 10e-6) == 0.0
    with pytest.raises(NotSettled):
        settle_time(t[:2000], v[:2000], 0)      # still rising at the end


def test_crossing_rising_and_falling():
    t = np.linspace(0, 1, 101)
    assert crossing(t, t * 2, 0.9) == pytest.approx(0.45)
    assert crossing(t, 1 - t, 0.25, rising=False) == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        crossing(t, t, 5)


def test_window_mean():
    t = np.linspace(0, 1e-6, 1001)
    v = 0.01 + 0.1 * np.sin(2 * np.pi * F * t)
    assert window_mean(t, v, 0.2e-6, 0.6e-6) == pytest.approx(0.01, abs=1e-5)
    with pytest.raises(MeasureError):
        window_mean(t, v, 0.5e-6, 2e-6)


def triangle(points=4001, periods=2, amplitude=1.0):
    t = np.linspace(0.0, periods * 1e-6, points)
    phase = (t * 1e6) % 1.0
    return t, amplitude * np.interp(phase, [0, 0.25, 0.75, 1.0], [0, 1, -1, 0])


def test_foldback_of_a_monotonic_output_is_zero():
    _t, vin = triangle()
    assert foldback(vin, 2.0 * vin) == 0.0
    assert foldback(vin, np.tanh(3.0 * vin)) == 0.0


def test_foldback_known_fall_and_scale():
    _t, vin = triangle()
    out = np.where(vin > 0.8, 1.6 - vin, vin)          # folds back by 0.2 over the last 0.2 of the input
    assert foldback(vin, out) == pytest.approx(0.2, abs=2e-3)
    assert foldback(vin, 2.0 * out) == pytest.approx(0.4, abs=4e-3)
    # a falling output on the falling input is no fold-back; an inverted output is
    assert foldback(vin, -out) > 0.9


def test_foldback_picks_the_worst_stretch_in_either_order():
    _t, vin = triangle()
    small = np.where(vin > 0.9, 1.8 - vin, vin)        # 0.1 fall
    large = np.where(vin > 0.7, 1.4 - vin, vin)        # 0.3 fall
    first = np.arange(len(vin)) < len(vin) // 2
    assert foldback(vin, np.where(first, small, large)) == pytest.approx(0.3, abs=3e-3)
    assert foldback(vin, np.where(first, large, small)) == pytest.approx(0.3, abs=3e-3)


def test_foldback_garbled_inputs_fail():
    _t, vin = triangle()
    with pytest.raises(MeasureError):
        foldback(vin, vin[:-1])
    bad = vin.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        foldback(vin, bad)
    with pytest.raises(MeasureError):
        foldback(np.linspace(1, 0, 100), np.zeros(100))   # no rising stretch
