"""Whole-period averages of sampled waveforms"""

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the asked figure."""


def check_waveform(t, v):
    """Times and values as float arrays; refuses what cannot be integrated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise MeasureError(f"times and values must be two lists of one length, not {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not a finite number")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("times must rise strictly")
    return t, v


def integral(t, v, start, stop):
    """Trapezoidal integral of v over [start, stop], interpolating at both ends."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def whole_period_mean(t, v, period, start, periods=None):
    """Mean of v over whole periods from start on.

    Takes as many whole periods as the waveform holds after start, or the
    number asked; fewer than one whole period is an error.
    """
    t, v = check_waveform(t, v)
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period}")
    if start < t[0]:
        raise MeasureError(f"start {start} is before the waveform begins at {t[0]}")
    room = int(np.floor((t[-1] - start) / period * (1 + 1e-9)))
    if periods is None:
        periods = room
    if periods < 1 or periods > room:
        raise MeasureError(
            f"{periods} whole periods of {period} from {start} do not fit in a waveform ending at {t[-1]}")
    stop = start + periods * period
    return integral(t, v, start, stop) / (stop - start)
