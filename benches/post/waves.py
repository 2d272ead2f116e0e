# ==============================================================================
# waves.py   waveform helpers for the bench post scripts
# ==============================================================================

import numpy as np

from tables import MeasureError


def check_finished(time, stop, name="run"):
    """A transient that ended early gives no figure."""
    if len(time) < 2:
        raise MeasureError(f"{name}: fewer than two time points")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{name}: ends at {time[-1]:.4g} s, before {stop:.4g} s")


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, values))


def crossings(time, values, level, direction):
    """Interpolated times where values cross level, rising (+1) or falling (-1)."""
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for i in index:
        fraction = (level - values[i]) / (values[i + 1] - values[i])
        times.append(float(time[i] + fraction * (time[i + 1] - time[i])))
    return times


def average(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    if not stop > start:
        raise MeasureError("empty averaging window")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, values, start)], values[inside],
                        [value_at(time, values, stop)]))
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start))


def last_outside(time, error, band, start):
    """Time after start at which |error| last leaves the band, in s, or 0 if it never does."""
    after = time >= start
    outside = np.nonzero(after & (np.abs(error) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("still outside the band at the end of the window")
    magnitude = np.abs(error)
    fraction = (magnitude[last] - band) / (magnitude[last] - magnitude[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)
