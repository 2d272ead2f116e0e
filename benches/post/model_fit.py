# ==============================================================================
# model_fit.py   model parameters from the block runs
# ==============================================================================

import math

import numpy as np

from tables import MeasureError
from waves import crossings, value_at

BEFORE = 20e-9


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
def _levels(time, values, t_step, t_end):
    start = value_at(time, values, t_step - BEFORE)
    final = value_at(time, values, t_end - BEFORE)
    return start, final


def _crossing(time, values, level, direction, t_step, t_end, name):
    inside = (time >= t_step - BEFORE) & (time <= t_end)
    found = crossings(time[inside], values[inside], level, direction)
    if not found:
        raise MeasureError(f"{name}: the step never crosses {level:.4g} V")
    return found[0]


def _fractions(time, values, t_step, t_end, low, high, least, name, purpose):
    """The step's size and the times at which it passes low and high of it."""
    start, final = _levels(time, values, t_step, t_end)
    change = final - start
    if abs(change) < least:
        raise MeasureError(f"{name}: step of {1e3 * change:.3g} mV is too small {purpose}")
    direction = 1 if change > 0 else -1
    t_low = _crossing(time, values, start + low * change, direction, t_step, t_end, name)
    t_high = _crossing(time, values, start + high * change, direction, t_step, t_end, name)
    return change, t_low, t_high


def step_tau(time, values, t_step, t_end, name="step", least=1e-3):
    """First-order time constant from the 10% and 90% times of a step."""
    _, t10, t90 = _fractions(time, values, t_step, t_end, 0.1, 0.9, least, name, "to time")
    return (t90 - t10) / math.log(9)


def step_slew(time, values, t_step, t_end, name="step", least=0.05):
    """Slew in V/s between the 30% and 70% points of a large step."""
    change, t30, t70 = _fractions(time, values, t_step, t_end, 0.3, 0.7, least, name, "for a slew")
    return 0.4 * abs(change) / (t70 - t30)


# ------------------------------------------------------------------------------
# Static transfers
# ------------------------------------------------------------------------------
def sweep_average(time, x, y, down, up, points=200):
    """y against x from a falling and a rising sweep of x, averaged at each x.

    The two sweeps lag by equal amounts in opposite directions, so the lag
    cancels in the average.
    """
    curves = []
    for start, stop in (down, up):
        inside = (time >= start) & (time <= stop)
        xs, ys = x[inside], y[inside]
        if len(xs) < 10:
            raise MeasureError("a sweep holds fewer than 10 points")
        order = np.argsort(xs)
        curves.append((xs[order], ys[order]))
    low = max(curve[0][0] for curve in curves)
    high = min(curve[0][-1] for curve in curves)
    if not high > low:
        raise MeasureError("the sweeps do not overlap")
    grid = np.linspace(low, high, points)
    return grid, np.mean([np.interp(grid, *curve) for curve in curves], axis=0)


def clamp(line, column_clamp, knee):
    """Smooth lesser of the follower's line and the select switch's clamp:
    (line - col) (clamp - col) = knee^2 / 4, a hyperbola with both as asymptotes."""
    return 0.5 * (line + column_clamp - np.sqrt((line - column_clamp) ** 2 + knee ** 2))


def _follower_at(drop, column, column_clamp, knee):
    """Quadratic line fitted through the points that the clamp maps to column,
    each weighted by the clamp's slope, and the largest column error."""
    line = column + knee ** 2 / (4 * (column_clamp - column))
    slope = 0.5 * (1 - (line - column_clamp) / np.sqrt((line - column_clamp) ** 2 + knee ** 2))
    coefficients = np.polyfit(drop, line, 2, w=slope)
    error = clamp(np.polyval(coefficients, drop), column_clamp, knee) - column
    return float(np.sqrt(np.mean(error ** 2))), coefficients, float(np.max(np.abs(error)))


def fit_follower(pd, column, pd_reset, column_low, above=0.05):
    """column = clamp(col_line_v - sf_gain d - sf_curve d^2 / 2, col_clamp_v,
    col_knee_v), with d = pd_reset - pd, over the points above column_low and
    up to 'above' over pd_reset.

    The clamp and its knee are searched on a grid, then on a finer grid around
    the best; the line follows from each by weighted least squares."""
    drop = pd_reset - np.asarray(pd, float)
    column = np.asarray(column, float)
    use = (drop >= -above) & (column >= column_low)
    if np.count_nonzero(use) < 10:
        raise MeasureError("fewer than 10 follower points above the column's floor")
    drop, column = drop[use], column[use]
    top = float(np.max(column))

    best = None
    clamps = top + np.geomspace(2e-4, 0.3, 40)
    knees = np.geomspace(1e-3, 0.4, 40)
    for spread in (2.0, 1.4, 1.15, 1.05):
        for column_clamp in clamps:
            for knee in knees:
                rms, coefficients, worst = _follower_at(drop, column, column_clamp, knee)
                if best is None or rms < best[0]:
                    best = (rms, coefficients, worst, column_clamp, knee)
        _, _, _, column_clamp, knee = best
        clamps = top + np.geomspace((column_clamp - top) / spread, (column_clamp - top) * spread, 21)
        knees = np.geomspace(knee / spread, knee * spread, 21)

    _, (curve, slope, level), worst, column_clamp, knee = best
    return {
        "col_line_v": float(level),
        "sf_gain": float(-slope),
        "sf_curve": float(-2 * curve),
        "col_clamp_v": float(column_clamp),
        "col_knee_v": float(knee),
        "sf_fit_residual_mv": 1e3 * worst,
        "sf_fit_span_v": float(np.max(drop)),
    }


def fit_line(x, y, name):
    """Offset and slope of a least-squares line."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or np.ptp(x) <= 0:
        raise MeasureError(f"{name}: fewer than two distinct points")
    slope, offset = np.polyfit(x, y, 1)
    return float(offset), float(slope)


# ------------------------------------------------------------------------------
# Photodiode
# ------------------------------------------------------------------------------
def drop_area(time, pd, pd_reset, start, stop):
    """Time integral of the drop pd_reset - pd from start to stop, in V s."""
    inside = (time > start) & (time < stop)
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[value_at(time, pd, start)], pd[inside], [value_at(time, pd, stop)]])
    drop = pd_reset - v
    return float(np.sum((drop[1:] + drop[:-1]) / 2 * np.diff(t)))


def drop_rate(time, pd, start, stop):
    """Least-squares rate of the drop -d pd/dt from start to stop, in V/s."""
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 points from {start:.4g} to {stop:.4g} s")
    slope, _ = np.polyfit(time[inside], pd[inside], 1)
    return float(-slope)


def fit_dark(drops, rates):
    """Dark drop rate r0 + r1 d against the drop d below the reset level,
    from holds at three or more levels spanning 50 mV or more."""
    drops, rates = np.asarray(drops, float), np.asarray(rates, float)
    if len(drops) != len(rates):
        raise MeasureError("the dark holds' drops and rates differ in number")
    if len(drops) < 3 or np.ptp(drops) < 0.05:
        raise MeasureError(f"{len(drops)} dark holds over {1e3 * np.ptp(drops) if len(drops) else 0:.3g} mV: "
                           "need 3 over 50 mV")
    r1, r0 = np.polyfit(drops, rates, 1)
    return float(r0), float(r1)


def fit_charge(starts, ends, charges, dark_drops):
    """c_pd and c_pd_slope from integration cycles.

    Cycle k starts at drop starts[k] below the reset level and ends at
    ends[k], having taken charges[k] of light, of which dark_drops[k] volts
    came from the dark discharge:
    c_pd (e' - s) + c_pd_slope (e'^2 - s^2) / 2 = charge, e' = e - dark drop.
    Returns c_pd, c_pd_slope and the largest charge residual.
    """
    starts, ends, charges, dark = (np.asarray(x, float) for x in (starts, ends, charges, dark_drops))
    if not len(starts) == len(ends) == len(charges) == len(dark):
        raise MeasureError("the cycles' starts, ends, charges and dark drops differ in number")
    if len(charges) < 5 or np.count_nonzero(charges > 0) < 4:
        raise MeasureError(f"{len(charges)} cycles, {np.count_nonzero(charges > 0)} of them lit: need 5 and 4")
    lit_ends = ends - dark
    moved = lit_ends - starts
    if np.max(moved) < 0.05:
        raise MeasureError(f"the photodiode moved {1e3 * np.max(moved):.3g} mV at most, too little to fit")
    matrix = np.column_stack([moved, (lit_ends ** 2 - starts ** 2) / 2])
    solution, *_ = np.linalg.lstsq(matrix, charges, rcond=None)
    c_pd, c_pd_slope = (float(x) for x in solution)
    if c_pd <= 0:
        raise MeasureError(f"photodiode capacitance {c_pd:.3g} F is not positive")
    residual = float(np.max(np.abs(matrix @ solution - charges)))
    return c_pd, c_pd_slope, residual
