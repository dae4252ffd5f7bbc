"""Reading ngspice wrdata tables and finding edges in them."""

import numpy as np


class WaveformError(Exception):
    pass


def load_table(path, scale="time"):
    """Read a table written with wr_singlescale and wr_vecnames set, whose first column is scale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if not header:
                raise WaveformError(f"{path}: empty")
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from error

    if not header or header[0] != scale:
        raise WaveformError(f"{path}: no '{scale}' header line")
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise WaveformError(f"{path}: {rows.shape[1] if rows.size else 0} columns under {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path}: values that are not numbers")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise WaveformError(f"{path}: {scale} runs backwards")
    return {name: rows[:, i] for i, name in enumerate(header)}


def crossings(time, signal, level, direction):
    """Times where signal crosses level, rising (+1) or falling (-1), linearly interpolated."""
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, instant):
    """Signal at one instant, linearly interpolated; the instant must lie inside the record."""
    if instant < time[0] or instant > time[-1]:
        raise WaveformError(f"instant {instant:.4g} s lies outside the record")
    return float(np.interp(instant, time, signal))


def average(time, signal, start, stop):
    """Time average of signal over [start, stop] by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.4g} s to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, signal)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))
