"""Measurements on waveforms that the benches write (ngspice `wrdata` files).

Every function raises MeasureError on input that can't give a true figure: a missing file, a line that does not
parse, NaN, too few points, a record shorter than the periods asked for. None of them returns a default.
"""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """The input can't give the figure asked for."""


def read_wrdata(path):
    """Time and value columns of an ngspice `wrdata` file of one vector: (t, v) as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the simulation write it?)")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: expected 'time value', got {line!r}")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line!r}") from None
    if len(rows) < 16:
        raise MeasureError(f"{path}: {len(rows)} points, too few for a waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value in the waveform")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1]


def harmonics(t, v, f0, periods, count=5, points_per_period=512):
    """Peak amplitudes of harmonics 1..count of f0 over the last `periods` whole periods of (t, v).

    The record is resampled on a uniform grid (linear interpolation of the simulator's points) and
    transformed over exactly `periods` periods, so every harmonic falls on a bin and no window is needed.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if f0 <= 0 or periods < 1:
        raise MeasureError(f"harmonics: f0 = {f0} and periods = {periods} make no window")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("harmonics: NaN in the waveform")
    span = periods / f0
    end = t[-1]
    start = end - span
    if start < t[0] - 1e-15 * max(1.0, abs(t[0])):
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
