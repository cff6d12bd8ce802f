# ======================================================================================================================
# measure.py: measures on the waveforms that the benches write
# ======================================================================================================================
# Every function raises MeasureError where its input can't give a true figure; none returns a default.

import math
from pathlib import Path

import numpy as np


# ---- errors and readers ----------------------------------------------------------------------------------------------
class MeasureError(ValueError):
    """The input can't give the figure asked for."""


class NotSettled(MeasureError):
    """The record ends while the value still moves: only a least settling time is known."""


def _numbered_lines(path):
    """(line number, line) of a file that a simulation wrote; a missing file raises MeasureError."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the simulation write it?)")
    return enumerate(path.read_text().splitlines(), 1)


def read_wrdata(path, vectors=1):
    """(t, v) of an ngspice wrdata file, (t, [v1, v2, ...]) for more vectors; every pair on one scale."""
    rows = []
    for number, line in _numbered_lines(path):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * vectors:
            raise MeasureError(f"{path}:{number}: expected {vectors} 'scale value' pairs, got {line!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line!r}") from None
    if len(rows) < 16:
        raise MeasureError(f"{path}: {len(rows)} points, too few for a waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value in the waveform")
    scale = data[:, 0]
    if vectors > 1 and not np.allclose(data[:, 0::2], scale[:, None], rtol=0, atol=0):
        raise MeasureError(f"{path}: the vectors do not share one scale")
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the scale runs backwards")
    values = [data[:, 2 * k + 1] for k in range(vectors)]
    return (scale, values[0]) if vectors == 1 else (scale, values)


def read_values(path, fields):
    """Tuples of `fields` words, the last a finite number, from a file a deck echoed ('*' lines skipped)."""
    found = []
    for number, line in _numbered_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) != fields:
            raise MeasureError(f"{path}:{number}: expected {fields} words, got {line!r}")
        try:
            value = float(words[-1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {words[-1]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {words[-1]} is no finite number")
        found.append((*words[:-1], value))
    if not found:
        raise MeasureError(f"{path}: no values in the file")
    return found


# ---- spectra ---------------------------------------------------------------------------------------------------------
def harmonics(t, v, f0, periods, count=5, points_per_period=512, end=None):
    """Peak amplitudes of harmonics 1..count of f0 over whole periods of (t, v) ending at `end`."""
    # resampled on a uniform grid over exactly `periods` periods: every harmonic on a bin, no window
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if f0 <= 0 or periods < 1:
        raise MeasureError(f"harmonics: f0 = {f0} and periods = {periods} make no window")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("harmonics: NaN in the waveform")
    span = periods / f0
    end = t[-1] if end is None else end
    start = end - span
    if end > t[-1] * (1 + 1e-12) or start < t[0] - 1e-15 * max(1.0, abs(t[0])):
        raise MeasureError(f"harmonics: the record ({t[-1] - t[0]:.4g} s) is shorter than {periods} periods")
    n = periods * points_per_period
    grid = start + np.arange(n) * (span / n)
    samples = np.interp(grid, t, v)
    spectrum = np.fft.rfft(samples) / n
    return [2.0 * abs(spectrum[k * periods]) for k in range(1, count + 1)]


def hd3_dbc(t, v, f0, periods):
    """Third harmonic against the fundamental, in dBc, and the fundamental's peak amplitude."""
    amplitudes = harmonics(t, v, f0, periods, count=3)
    first, third = amplitudes[0], amplitudes[2]
    if first <= 0:
        raise MeasureError("hd3: no fundamental in the waveform")
    if third <= 0:
        return -math.inf, first
    return 20.0 * math.log10(third / first), first


# ---- picks, steps and times ------------------------------------------------------------------------------------------
def largest(records):
    """The record (name..., value) with the largest value; ties keep the first. Raises on an empty list."""
    if not records:
        raise MeasureError("largest: nothing to choose from")
    best = records[0]
    for record in records[1:]:
        if record[-1] > best[-1]:
            best = record
    return best


def adjacent_steps(codes, values):
    """Largest and smallest step between adjacent codes, which must run one by one upwards."""
    codes = np.asarray(codes, float)
    values = np.asarray(values, float)
    if len(codes) != len(values) or len(codes) < 2:
        raise MeasureError("steps: codes and values must pair up, two at least")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise MeasureError("steps: NaN in the codes or values")
    if not np.allclose(np.diff(codes), 1.0, rtol=0, atol=1e-6):
        raise MeasureError(f"steps: the codes do not run one by one ({codes[:3]}...)")
    steps = np.diff(values)
    return float(steps.max()), float(steps.min())


def settle_time(t, v, start, band=0.02):
    """Time from `start` until v stays within band x its final value (the last sample); 0 if it already is."""
    # a record whose last 5 % still moves by more than half the band is not settled
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    final = v[-1]
    if not np.isfinite(final) or final == 0:
        raise MeasureError("settle: the final value is zero or not finite")
    tail = v[t >= t[-1] - 0.05 * (t[-1] - t[0])]
    if np.max(np.abs(tail - final)) > 0.5 * band * abs(final):
        raise NotSettled("settle: still moving at the end of the record")
    outside = np.nonzero(np.abs(v - final) > band * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        raise MeasureError("settle: outside the band at the last sample")
    # linear interpolation of the moment it enters the band for the last time
    level = final + np.sign(v[last] - final) * band * abs(final)
    t0, t1, v0, v1 = t[last], t[last + 1], v[last], v[last + 1]
    entered = t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return max(0.0, entered - start)


def crossing(t, v, level, rising=True):
    """First time v crosses level (rising or falling), linearly interpolated; raises if it never does."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    above = v >= level if rising else v <= level
    hits = np.nonzero(above[1:] & ~above[:-1])[0]
    if len(hits) == 0:
        if above[0]:
            return float(t[0])
        raise MeasureError(f"crossing: never reaches {level}")
    k = hits[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def window_mean(t, v, start, end, points=2000):
    """Mean of v over [start, end] (uniformly resampled); raises if the window is empty or off the record."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if not (t[0] <= start < end <= t[-1]):
        raise MeasureError(f"mean: window {start}..{end} is not inside the record {t[0]}..{t[-1]}")
    grid = np.linspace(start, end, points)
    return float(np.mean(np.interp(grid, t, v)))


def foldback(vin, vout, least_points=8):
    """Largest fall of vout below its running peak while vin rises (V; 0 for a monotonic output)."""
    vin = np.asarray(vin, float)
    vout = np.asarray(vout, float)
    if vin.shape != vout.shape or vin.ndim != 1:
        raise MeasureError("foldback: input and output must be two vectors of one length")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasureError("foldback: NaN in the waveform")
    rising = np.diff(vin) > 0
    worst = None
    start = None
    for k, up in enumerate(np.append(rising, False)):
        if up and start is None:
            start = k
        elif not up and start is not None:
            stretch = vout[start:k + 1]
            if len(stretch) >= least_points:
                fall = float(np.max(np.maximum.accumulate(stretch) - stretch))
                worst = fall if worst is None else max(worst, fall)
            start = None
    if worst is None:
        raise MeasureError(f"foldback: no rising stretch of {least_points} points in the input")
    return worst


def sliding_tone(t, v, f0, start, end, step):
    """(ends, mean, amplitude) of v over one period of f0 sliding in `step` from start + 1/f0 to end: each window's
    mean and the peak amplitude of its f0 component (uniformly resampled, 64 points a period)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    period = 1.0 / f0
    if not (t[0] <= start and start + period < end <= t[-1]):
        raise MeasureError(f"tone: window {start}..{end} is not inside the record {t[0]}..{t[-1]}")
    n = 64
    ends = np.arange(start + period, end + 0.5 * step, step)
    ends = ends[ends <= end]
    means, amps = [], []
    phase = np.exp(-2j * np.pi * np.arange(n) / n)
    for e in ends:
        grid = np.linspace(e - period, e, n, endpoint=False)
        w = np.interp(grid, t, v)
        means.append(np.mean(w))
        amps.append(2.0 * abs(np.sum(w * phase)) / n)
    return ends, np.array(means), np.array(amps)


def last_outside(times, ok):
    """The last time at which ok is False (None where ok holds throughout)."""
    ok = np.asarray(ok, bool)
    bad = np.nonzero(~ok)[0]
    return None if len(bad) == 0 else float(np.asarray(times, float)[bad[-1]])
