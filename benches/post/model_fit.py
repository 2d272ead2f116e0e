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


def fit_follower(pd, column, pd_reset, column_low, above=0.05):
    """column = col_line_v - sf_gain d - sf_curve d^2 / 2, with d = pd_reset - pd,
    by least squares over the points above column_low and up to 'above' over
    pd_reset."""
    drop = pd_reset - np.asarray(pd, float)
    column = np.asarray(column, float)
    use = (drop >= -above) & (column >= column_low)
    if np.count_nonzero(use) < 10:
        raise MeasureError("fewer than 10 follower points above the column's floor")
    drop, column = drop[use], column[use]
    if np.ptp(drop) < 0.1:
        raise MeasureError(f"the follower points span {1e3 * np.ptp(drop):.3g} mV of photodiode, "
                           "too little to fit")

    curve, slope, level = np.polyfit(drop, column, 2)
    error = np.polyval((curve, slope, level), drop) - column
    return {
        "col_line_v": float(level),
        "sf_gain": float(-slope),
        "sf_curve": float(-2 * curve),
        "sf_fit_residual_mv": 1e3 * float(np.max(np.abs(error))),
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


# ------------------------------------------------------------------------------
# Sample switch
# ------------------------------------------------------------------------------
# design value of the sample's hold capacitor, in F
HOLD_CAPACITANCE = 2e-12

# the column model's time step, in s
MODEL_STEP = 1e-9


def switch_conductance(time, out, hold, start, stop, least_lag=0.5e-3):
    """Conductance of a tracking sample switch against its hold's level,
    g = C dhold/dt / (out - hold), as ln g = a0 + a1 v + a2 v^2 + a3 v^3.

    The logarithm keeps the conductance positive, and the fit even in its
    relative error where the transmission gate's two halves hand over.
    Returns the four coefficients and the largest error of the fit as a
    fraction of the conductance. Only points where the hold lags the output
    by least_lag or more count.
    """
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the ramp {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.arange(start, stop, MODEL_STEP)
    held = np.interp(grid, time, hold)
    lag = np.interp(grid, time, out) - held
    rate = np.gradient(held, grid)
    use = np.abs(lag) >= least_lag
    if np.count_nonzero(use) < 100 or np.ptp(held[use]) < 0.3:
        raise MeasureError("the hold lags the output over too little of the ramp to fit the switch")
    conductance = HOLD_CAPACITANCE * rate[use] / lag[use]
    if np.any(conductance <= 0):
        raise MeasureError("the hold moves away from the output on the ramp")
    coefficients = np.polyfit(held[use], np.log(conductance), 3)[::-1]
    error = np.exp(np.polyval(coefficients[::-1], held[use])) / conductance - 1
    return [float(value) for value in coefficients], float(np.max(np.abs(error)))


def switch_at(coefficients, level):
    a0, a1, a2, a3 = coefficients
    return math.exp(a0 + level * (a1 + level * (a2 + level * a3)))


# ------------------------------------------------------------------------------
# Follower dynamics
# ------------------------------------------------------------------------------
def output_stage(drive, sink, slope, conductance, hold):
    """Output node with one sample branch closed: the class-A stage's current
    sink (exp((drive - out) / slope) - 1) equals the branch's current
    conductance (out - hold). The root lies between hold and drive."""
    low, high = min(hold, drive), max(hold, drive)
    out = 0.5 * (low + high)
    for _ in range(60):
        exponent = min((drive - out) / slope, 60.0)
        grow = math.exp(exponent)
        error = sink * (grow - 1) - conductance * (out - hold)
        if error > 0:
            low = out
        else:
            high = out
        step = out + error / (sink * grow / slope + conductance)
        if not low < step < high:
            step = 0.5 * (low + high)
        if abs(step - out) < 1e-12:
            return step
        out = step
    return out


def follower_response(parameters, target, closed, start_output, start_hold):
    """Hold of one sample branch on the model's follower, one model step a
    sample, by the equations of model/column.sv. The run starts settled at
    start_output with the hold at start_hold."""
    tau, zero = parameters["buf_tau"], parameters["buf_zero"]
    rise, fall = parameters["buf_slew_rise"], parameters["buf_slew_fall"]
    sink, slope = parameters["out_sink"], parameters["out_slope"]
    switch = [parameters[f"sw_log{index}"] for index in range(4)]
    follow = 1 - math.exp(-MODEL_STEP / zero)

    miller, rate, out, hold = start_output, 0.0, start_output, start_hold
    held = np.empty(len(target))
    for index, (level, on) in enumerate(zip(target, closed)):
        wanted = min(max((level - out) / tau, -fall), rise)
        rate += (wanted - rate) * follow
        miller += rate * MODEL_STEP
        drive = miller + zero * rate
        if on:
            branch = 1 / (1 / switch_at(switch, hold) + MODEL_STEP / HOLD_CAPACITANCE)
            out = output_stage(drive, sink, slope, branch, hold)
            hold += (out - hold) * branch * MODEL_STEP / HOLD_CAPACITANCE
        else:
            out = drive
        held[index] = hold
    return held


def minimise(cost, start, spread=0.3, iterations=300):
    """Nelder-Mead search from start; returns the best point and its cost."""
    points = [np.array(start, float)]
    for index in range(len(start)):
        point = np.array(start, float)
        point[index] += spread
        points.append(point)
    costs = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(costs)
        points, costs = [points[i] for i in order], [costs[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = 2 * centre - points[-1]
        reflected_cost = cost(reflected)
        if reflected_cost < costs[0]:
            expanded = 3 * centre - 2 * points[-1]
            expanded_cost = cost(expanded)
            points[-1], costs[-1] = (expanded, expanded_cost) if expanded_cost < reflected_cost \
                else (reflected, reflected_cost)
        elif reflected_cost < costs[-2]:
            points[-1], costs[-1] = reflected, reflected_cost
        else:
            contracted = 0.5 * (centre + points[-1])
            contracted_cost = cost(contracted)
            if contracted_cost < costs[-1]:
                points[-1], costs[-1] = contracted, contracted_cost
            else:
                for index in range(1, len(points)):
                    points[index] = 0.5 * (points[0] + points[index])
                    costs[index] = cost(points[index])
    best = int(np.argmin(costs))
    return points[best], costs[best]


# fitted follower parameters, each searched on a log scale
DYNAMICS = ("buf_tau", "buf_zero", "out_sink", "out_slope")


def fit_follower_dynamics(rows, fixed, start):
    """buf_tau, buf_zero, out_sink and out_slope by least squares on the hold
    at the probe samples of each row.

    rows holds (target, closed, start_output, start_hold, hold, probes) for
    each row, sampled every model step; fixed holds the other parameters and
    start the first guess of the four. Returns the four and the worst
    residual at a probe, in V.
    """
    if len(rows) < 3:
        raise MeasureError(f"{len(rows)} rows: need 3 to fit the follower's dynamics")
    for target, closed, _, _, hold, probes in rows:
        if not len(target) == len(closed) == len(hold) or max(probes) >= len(hold):
            raise MeasureError("a row's waves differ in length or end before its probes")
    if not all(start[name] > 0 for name in DYNAMICS):
        raise MeasureError("the follower's first guess is not positive")

    def residuals(logs):
        parameters = dict(fixed, **{name: math.exp(value) for name, value in zip(DYNAMICS, logs)})
        errors = []
        for target, closed, start_output, start_hold, hold, probes in rows:
            model = follower_response(parameters, target, closed, start_output, start_hold)
            errors.extend(model[probes] - hold[probes])
        return np.array(errors)

    best, _ = minimise(lambda logs: float(np.sum(residuals(logs) ** 2)),
                       [math.log(start[name]) for name in DYNAMICS])
    fitted = {name: math.exp(value) for name, value in zip(DYNAMICS, best)}
    return fitted, float(np.max(np.abs(residuals(best))))
