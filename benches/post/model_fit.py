# ==============================================================================
# model_fit.py   model parameters from the block runs
# ==============================================================================

import math
from dataclasses import dataclass, field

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


def settling_tau(time, values, start, stop, low, high, name="settling"):
    """Time constant of an exponential tail that has settled at stop: a line
    through ln(values - settled) over the samples from start to stop, from
    where the excess last falls below high to where it first falls to low."""
    settled = value_at(time, values, stop)
    inside = (time > start) & (time < stop)
    time, excess = time[inside], values[inside] - settled
    above = np.nonzero(excess >= high)[0]
    first = above[-1] + 1 if len(above) else 0
    ends = np.nonzero((np.arange(len(excess)) > first) & (excess <= low))[0]
    if not len(ends) or ends[0] - first < 4:
        raise MeasureError(f"{name}: fewer than 4 samples settle from {1e3 * high:.3g} to {1e3 * low:.3g} mV")
    use = slice(first, ends[0])
    slope, _ = np.polyfit(time[use], np.log(excess[use]), 1)
    if not slope < 0:
        raise MeasureError(f"{name}: the tail does not decay")
    return float(-1 / slope)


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
# Least squares
# ------------------------------------------------------------------------------
def least_squares(residuals, start, iterations=40, step=1e-4):
    """Levenberg-Marquardt search from start for the least sum of squares of
    residuals(x), with a forward-difference Jacobian. Returns the best point
    and its residuals."""
    x = np.array(start, float)
    error = residuals(x)
    cost = float(error @ error)
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(x)))
        for index in range(len(x)):
            moved = x.copy()
            moved[index] += step
            jacobian[:, index] = (residuals(moved) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        for _ in range(12):
            trial = x - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), gradient)
            trial_error = residuals(trial)
            trial_cost = float(trial_error @ trial_error)
            if trial_cost < cost:
                break
            damping *= 4
        else:
            break
        gain = (cost - trial_cost) / cost
        x, error, cost = trial, trial_error, trial_cost
        damping = max(damping / 3, 1e-7)
        if gain < 1e-9:
            break
    return x, error


# ------------------------------------------------------------------------------
# Column line
# ------------------------------------------------------------------------------
# The column's follower is off more than KNEE exponential scales above its
# target.
KNEE = 2.0


def column_slew(level, parameters):
    """Column source's slew at a column level, growing with its drain voltage."""
    slew = parameters["col_slew"] * (1 + parameters["col_slew_slope"] * (level - parameters["col_slew_level"]))
    if not slew > 0:
        raise MeasureError(f"the column's slew is not positive at {level:.3g} V")
    return slew


def column_step(now, target, parameters, step=MODEL_STEP):
    """The column one step on. The source sinks its slew's current and the
    follower sources it times exp((target - v) / a), with a = slew col_tau,
    which is solved exactly over the step at the present slew."""
    tau = parameters["col_tau"]
    scale = column_slew(now, parameters) * tau
    late = (now - target) / scale - step / tau
    floor = math.log(-math.expm1(-step / tau))
    return target + scale * (max(late, floor) + math.log1p(math.exp(-abs(late - floor))))


def column_response(parameters, start, target, count):
    """The column over count model steps from start toward a still target."""
    column = np.empty(count)
    level = start
    for index in range(count):
        level = column_step(level, target, parameters)
        column[index] = level
    return column


def fit_column_slew(falls, parameters, start_level, knee=KNEE):
    """col_slew_level and col_slew_slope by least squares on column falls,
    with col_tau and col_slew as measured.

    Each fall is sampled every model step from the end of its input edge and
    ends settled, so its last sample is its target. Only samples more than
    knee times col_slew col_tau above the target count, where the source
    alone sets the fall. Returns the two and the worst residual, in V.
    """
    if len(falls) < 2:
        raise MeasureError(f"{len(falls)} column falls: need 2 to fit the column's slew")
    above = knee * parameters["col_slew"] * parameters["col_tau"]
    slewing = [np.nonzero(fall[1:] - fall[-1] > above)[0] for fall in falls]
    if sum(len(samples) >= 20 for samples in slewing) < 2:
        raise MeasureError(f"fewer than 2 column falls slew for 20 ns more than {1e3 * above:.3g} mV "
                           "above their targets")

    def residuals(x):
        trial = dict(parameters, col_slew_level=x[0], col_slew_slope=x[1])
        try:
            return np.concatenate([(column_response(trial, fall[0], fall[-1], len(fall) - 1) - fall[1:])[samples]
                                   for fall, samples in zip(falls, slewing)])
        except MeasureError:
            return np.full(sum(len(samples) for samples in slewing), 1.0)

    best, error = least_squares(residuals, [start_level, 0.0])
    return float(best[0]), float(best[1]), float(np.max(np.abs(error)))


# ------------------------------------------------------------------------------
# Follower dynamics
# ------------------------------------------------------------------------------
# design value of the buffer's compensation capacitor, in F
MILLER_CAPACITANCE = 1.45e-12


def stage_current(out, drive, rate, parameters):
    """Current that the output stage gives the sample branches: the PMOS,
    exponential in its gate drive, less the sink, which grows with the
    output, and less the compensation capacitor's current into the output."""
    sink, slope = parameters["out_sink"], parameters["out_slope"]
    grow = math.exp(min((drive - out) / slope, 60.0))
    load = 1 + parameters["out_conductance"] * (out - parameters["col_line_v"])
    return sink * (grow - load) - MILLER_CAPACITANCE * rate


def output_stage(drive, rate, parameters, branch=0.0, hold=0.0):
    """Output node where the stage's current equals the branch's,
    branch (out - hold). The current falls as the output rises, so the root
    is bracketed and found by Newton steps that bisect when they leave it."""
    sink, slope = parameters["out_sink"], parameters["out_slope"]

    def error(out):
        return stage_current(out, drive, rate, parameters) - branch * (out - hold)

    low, high = min(hold, drive) - 0.1, max(hold, drive) + 0.1
    for _ in range(60):
        if error(low) > 0:
            break
        low -= 0.1
    for _ in range(60):
        if error(high) < 0:
            break
        high += 0.1
    out = drive
    for _ in range(60):
        value = error(out)
        if value > 0:
            low = out
        else:
            high = out
        falling = sink * math.exp(min((drive - out) / slope, 60.0)) / slope \
            + sink * parameters["out_conductance"] + branch
        step = out + value / falling
        if not low < step < high:
            step = 0.5 * (low + high)
        if abs(step - out) < 1e-12:
            return step
        out = step
    return out


def rest_drive(level, parameters):
    """Drive that holds the output at level with no branch closed."""
    load = 1 + parameters["out_conductance"] * (level - parameters["col_line_v"])
    if not load > 0:
        raise MeasureError(f"the output stage's sink is not positive at {level:.3g} V")
    return level + parameters["out_slope"] * math.log(load)


def first_stage(error, level, parameters):
    """Miller node's rate for an input error: the input pair's tanh. Its
    slew scales with the tail current, which grows with the common mode at
    level, while the constant-gm stage holds its small-signal gain, so a
    small error is integrated over buf_tau at every level."""
    limit = parameters["buf_slew_rise"] if error > 0 else parameters["buf_slew_fall"]
    tail = 1 + parameters["buf_slew_slope"] * (level - parameters["col_line_v"])
    if not tail > 0:
        raise MeasureError(f"the buffer's slew is not positive at {level:.3g} V")
    return limit * tail * math.tanh(error / (limit * tail * parameters["buf_tau"]))


def follower_response(parameters, target, closed, start_output, start_hold):
    """Output and hold of one sample branch on the model's follower, one
    model step a sample, by the equations of model/column.sv. The run starts
    at rest at start_output with the hold at start_hold."""
    zero = parameters["buf_zero"]
    follow = -math.expm1(-MODEL_STEP / parameters["buf_lag"])
    switch = [parameters[f"sw_log{index}"] for index in range(4)]

    miller, rate, out, hold = rest_drive(start_output, parameters), 0.0, start_output, start_hold
    outs, holds = np.empty(len(target)), np.empty(len(target))
    for index, (level, on) in enumerate(zip(target, closed)):
        rate += (first_stage(level - out, max(level, out), parameters) - rate) * follow
        miller += rate * MODEL_STEP
        drive = miller + zero * rate
        if on:
            branch = 1 / (1 / switch_at(switch, hold) + MODEL_STEP / HOLD_CAPACITANCE)
            out = output_stage(drive, rate, parameters, branch, hold)
            hold += (out - hold) * branch * MODEL_STEP / HOLD_CAPACITANCE
        else:
            out = output_stage(drive, rate, parameters)
        outs[index], holds[index] = out, hold
    return outs, holds


@dataclass
class Trace:
    """A block run's follower input, switch, output and hold, sampled every
    model step, which the fit compares from sample first on. probes are
    samples whose hold residual is reported."""
    target: np.ndarray
    closed: np.ndarray
    out: np.ndarray
    hold: np.ndarray
    first: int = 0
    probes: list = field(default_factory=list)


# Follower parameters that the column rows fit, and the rise slew, which the
# follower's rising steps fit. All but the slope of the slews are positive
# and searched on a log scale.
DYNAMICS = ("buf_tau", "buf_zero", "buf_lag", "buf_slew_fall", "buf_slew_slope", "out_sink", "out_slope",
            "out_conductance")
RISE = ("buf_slew_rise",)
LINEAR = ("buf_slew_slope",)

# The output counts half as much as the hold, which the model is judged on.
OUTPUT_WEIGHT = 0.5


def fit_follower_dynamics(traces, fixed, start, names=DYNAMICS, least=3):
    """The follower's parameters in names by least squares on the output and
    hold of each trace.

    fixed holds the other parameters and start the first guess. Returns the
    fitted parameters, the rms residual over the traces and the worst hold
    residual at a probe, both in V.
    """
    if len(traces) < least:
        raise MeasureError(f"{len(traces)} traces: need {least} to fit the follower's {', '.join(names)}")
    for trace in traces:
        if not len(trace.target) == len(trace.closed) == len(trace.out) == len(trace.hold):
            raise MeasureError("a trace's waves differ in length")
        if not 0 <= trace.first < len(trace.hold) - 10 or any(probe >= len(trace.hold) for probe in trace.probes):
            raise MeasureError("a trace ends before its fit or its probes")
    if not all(start[name] > 0 for name in names if name not in LINEAR):
        raise MeasureError("the follower's first guess is not positive")

    def unpack(x):
        return dict(fixed, **{name: value if name in LINEAR else math.exp(value) for name, value in zip(names, x)})

    # A trial outside the model's range counts as 1 V everywhere.
    def residuals(x):
        errors = []
        try:
            parameters = unpack(x)
            for trace in traces:
                out, hold = follower_response(parameters, trace.target, trace.closed, trace.out[0], trace.hold[0])
                errors.append(hold[trace.first:] - trace.hold[trace.first:])
                errors.append(OUTPUT_WEIGHT * (out[trace.first:] - trace.out[trace.first:]))
        except (MeasureError, OverflowError, ZeroDivisionError):
            return np.full(sum(2 * (len(trace.hold) - trace.first) for trace in traces), 1.0)
        return np.concatenate(errors)

    best, error = least_squares(residuals, [start[name] if name in LINEAR else math.log(start[name])
                                            for name in names])
    fitted = unpack(best)
    worst = 0.0
    for trace in traces:
        _, hold = follower_response(fitted, trace.target, trace.closed, trace.out[0], trace.hold[0])
        for probe in trace.probes:
            worst = max(worst, abs(hold[probe] - trace.hold[probe]))
    return {name: fitted[name] for name in names}, float(np.sqrt(np.mean(error ** 2))), worst
