# ==============================================================================
# test_model_fit.py   model parameters from known waveforms
# ==============================================================================

import math

import numpy as np
import pytest

import model_fit as fit
from tables import MeasureError

STEP = 1e-9


def exponential_step(start, final, tau, t_step, end):
    time = np.arange(0, end, STEP)
    values = np.where(time < t_step, start, final + (start - final) * np.exp(-(time - t_step) / tau))
    return time, values


def slewed_step(start, final, slew, t_step, end):
    time = np.arange(0, end, STEP)
    direction = np.sign(final - start)
    moved = start + direction * slew * np.clip(time - t_step, 0, None)
    values = np.minimum(moved, final) if direction > 0 else np.maximum(moved, final)
    return time, values


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("start, final", [(0.6, 0.61), (0.61, 0.6)])
def test_time_constant_of_a_step_either_way(start, final):
    time, values = exponential_step(start, final, 120e-9, 1e-6, 4e-6)
    assert fit.step_tau(time, values, 1e-6, 4e-6) == pytest.approx(120e-9, rel=0.02)


@pytest.mark.parametrize("start, final", [(0.75, 0.45), (0.45, 0.75)])
def test_slew_of_a_step_either_way(start, final):
    time, values = slewed_step(start, final, 0.8e6, 1e-6, 3e-6)
    assert fit.step_slew(time, values, 1e-6, 3e-6) == pytest.approx(0.8e6, rel=0.01)


def test_step_too_small_gives_no_figure():
    time, values = exponential_step(0.6, 0.6002, 100e-9, 1e-6, 3e-6)
    with pytest.raises(MeasureError):
        fit.step_tau(time, values, 1e-6, 3e-6)
    with pytest.raises(MeasureError):
        fit.step_slew(time, values, 1e-6, 3e-6)


def test_step_outside_the_run_gives_no_figure():
    time, values = exponential_step(0.6, 0.61, 100e-9, 1e-6, 3e-6)
    with pytest.raises(MeasureError):
        fit.step_tau(time, values, 1e-6, 5e-6)


def test_settling_tau_of_a_tail_after_a_slew():
    # a 50 mV slew, then an exponential tail of 55 ns from 10 mV
    time = np.arange(0, 2e-6, STEP)
    tail = 0.01 * np.exp(-(time - 0.1e-6) / 55e-9)
    values = 0.7 + np.where(time < 0.1e-6, 0.05 - 0.4e6 * time, tail)
    assert fit.settling_tau(time, values, 0, 1.5e-6, 0.3e-3, 3e-3) == pytest.approx(55e-9, rel=0.01)


def test_settling_tau_needs_a_decaying_tail():
    time = np.arange(0, 2e-6, STEP)
    with pytest.raises(MeasureError):
        fit.settling_tau(time, np.full(len(time), 0.7), 0, 1.5e-6, 0.3e-3, 3e-3)
    # a tail that starts below the window
    with pytest.raises(MeasureError):
        fit.settling_tau(time, 0.7 + 0.2e-3 * np.exp(-time / 55e-9), 0, 1.5e-6, 0.3e-3, 3e-3)


# ------------------------------------------------------------------------------
# Static transfers
# ------------------------------------------------------------------------------
def test_sweep_average_cancels_equal_lags():
    # y = 2 x, lagging the sweep by 3 mV on the way down and up
    time = np.linspace(0, 2, 2001)
    x = np.where(time < 1, 1 - time, time - 1)
    y = 2 * x + np.where(time < 1, 0.003, -0.003)
    grid, average = fit.sweep_average(time, x, y, (0, 0.999), (1.001, 2))
    assert np.allclose(average, 2 * grid, atol=1e-6)


@pytest.mark.parametrize("curve", [0.12, -0.05])
def test_follower_fit_recovers_gain_and_curve(curve):
    pd_reset = 1.2665
    pd = np.linspace(0.4, 1.3, 400)
    drop = pd_reset - pd
    column = 0.85 - 0.86 * drop - 0.5 * curve * drop ** 2
    result = fit.fit_follower(pd, column, pd_reset, 0.12)
    assert result["col_line_v"] == pytest.approx(0.85, abs=1e-6)
    assert result["sf_gain"] == pytest.approx(0.86, rel=1e-6)
    assert result["sf_curve"] == pytest.approx(curve, rel=1e-6)
    assert result["sf_fit_residual_mv"] < 1e-6


def test_follower_fit_keeps_to_the_floor_and_the_top():
    # a bend below the floor and above the reset level must not reach the fit
    pd_reset = 1.2665
    pd = np.linspace(0.2, 1.4, 600)
    drop = pd_reset - pd
    column = 0.85 - 0.86 * drop
    column = np.where(column < 0.12, 0.12 - 0.1 * (0.12 - column), column)
    column = np.where(drop < -0.05, 0.85 + 0.86 * 0.05, column)
    result = fit.fit_follower(pd, column, pd_reset, 0.12)
    assert result["sf_gain"] == pytest.approx(0.86, rel=1e-3)
    assert result["sf_fit_residual_mv"] < 0.5
    assert result["sf_fit_span_v"] == pytest.approx((0.85 - 0.12) / 0.86, abs=5e-3)


def test_follower_fit_residual_is_the_worst_error():
    pd = np.linspace(0.4, 1.3, 400)
    column = 0.85 - 0.86 * (1.2665 - pd)
    column[200] += 0.004
    result = fit.fit_follower(pd, column, 1.2665, 0.12)
    assert 3.0 < result["sf_fit_residual_mv"] < 4.0


def test_follower_fit_needs_a_span():
    pd = np.linspace(1.2, 1.25, 100)
    with pytest.raises(MeasureError):
        fit.fit_follower(pd, 0.85 - 0.86 * (1.2665 - pd), 1.2665, 0.12)


def test_follower_fit_needs_points_above_the_floor():
    pd = np.linspace(0.6, 1.15, 300)
    with pytest.raises(MeasureError):
        fit.fit_follower(pd, np.full_like(pd, 0.05), 1.13, 0.12)


def test_line_needs_two_distinct_points():
    assert fit.fit_line([0.2, 0.8], [0.1, 0.4], "line") == pytest.approx((0.0, 0.5))
    with pytest.raises(MeasureError):
        fit.fit_line([0.5, 0.5], [0.1, 0.2], "line")


# ------------------------------------------------------------------------------
# Photodiode
# ------------------------------------------------------------------------------
def cycles(c0, c1, currents, dark_drop=0.0, lit=7e-6):
    """Each cycle from the reset level: c0 e' + c1 e'^2 / 2 = I lit, and the
    dark discharge adds dark_drop volts: e = e' + dark_drop."""
    charges = np.array(currents, float) * lit
    lit_ends = np.array([(-c0 + np.sqrt(c0 * c0 + 2 * c1 * q)) / c1 for q in charges])
    ends = lit_ends + dark_drop
    return np.zeros_like(ends), ends, charges


CURRENTS = [0, 200e-12, 400e-12, 600e-12, 800e-12, 1200e-12]


def test_capacitance_and_its_slope():
    starts, ends, charges = cycles(13e-15, 4e-15, CURRENTS)
    c_pd, c_pd_slope, residual = fit.fit_charge(starts, ends, charges, np.zeros_like(ends))
    assert c_pd == pytest.approx(13e-15, rel=1e-6)
    assert c_pd_slope == pytest.approx(4e-15, rel=1e-5)
    assert residual < 1e-20


def test_dark_drop_is_taken_off_before_the_fit():
    starts, ends, charges = cycles(13e-15, 4e-15, CURRENTS, dark_drop=0.01)
    c_pd, c_pd_slope, _ = fit.fit_charge(starts, ends, charges, np.full_like(ends, 0.01))
    assert c_pd == pytest.approx(13e-15, rel=1e-6)
    assert c_pd_slope == pytest.approx(4e-15, rel=1e-5)
    # left in, it would read as a smaller capacitance; of the wrong sign, a larger one
    c_low, _, _ = fit.fit_charge(starts, ends, charges, np.zeros_like(ends))
    c_high, _, _ = fit.fit_charge(starts, ends, charges, np.full_like(ends, 0.02))
    assert c_low < 12.5e-15 and c_high > 13.5e-15


def test_capacitance_scales_with_the_charge_given():
    starts, ends, charges = cycles(13e-15, 4e-15, CURRENTS)
    c_pd, _, _ = fit.fit_charge(starts, ends, 2 * charges, np.zeros_like(ends))
    assert c_pd == pytest.approx(26e-15, rel=1e-6)


def test_photodiode_that_barely_moves_gives_no_figure():
    starts, ends, charges = cycles(13e-15, 4e-15, [0, 1e-12, 2e-12, 3e-12, 4e-12])
    with pytest.raises(MeasureError):
        fit.fit_charge(starts, ends, charges, np.zeros_like(ends))


def test_too_few_lit_cycles_give_no_figure():
    starts, ends, charges = cycles(13e-15, 4e-15, [0, 0, 0, 600e-12, 1200e-12])
    with pytest.raises(MeasureError):
        fit.fit_charge(starts, ends, charges, np.zeros_like(ends))


def test_cycle_lists_of_unequal_length_give_no_figure():
    starts, ends, charges = cycles(13e-15, 4e-15, CURRENTS)
    with pytest.raises(MeasureError):
        fit.fit_charge(starts, ends, charges[:-1], np.zeros_like(ends))


def test_drop_rate_of_a_ramp_and_its_sign():
    time = np.linspace(0, 10e-6, 1001)
    falling = 1.2 - 0.1 * time / 10e-6
    assert fit.drop_rate(time, falling, 2e-6, 7e-6) == pytest.approx(1e4, rel=1e-9)
    assert fit.drop_rate(time, 2.4 - falling, 2e-6, 7e-6) == pytest.approx(-1e4, rel=1e-9)
    with pytest.raises(MeasureError):
        fit.drop_rate(time, falling, 2e-6, 12e-6)
    with pytest.raises(MeasureError):
        fit.drop_rate(time, falling, 2e-6, 2.005e-6)


def test_dark_rate_line_either_order():
    drops = [0.0, 0.15, 0.3, 0.6]
    rates = [100 - 40 * d for d in drops]
    assert fit.fit_dark(drops, rates) == pytest.approx((100, -40), rel=1e-9)
    assert fit.fit_dark(drops[::-1], rates[::-1]) == pytest.approx((100, -40), rel=1e-9)


def test_dark_rate_needs_three_holds_apart():
    with pytest.raises(MeasureError):
        fit.fit_dark([0.0, 0.3], [1.0, 2.0])
    with pytest.raises(MeasureError):
        fit.fit_dark([0.0, 0.01, 0.02], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        fit.fit_dark([0.0, 0.1, 0.2], [1.0, 2.0])


def test_drop_area_of_a_ramp():
    time = np.linspace(0, 10e-6, 1001)
    pd = 1.2 - 0.1 * time / 10e-6
    # the drop rises from 0.02 to 0.07 V between 2 and 7 us: 0.225 V us
    assert fit.drop_area(time, pd, 1.2, 2e-6, 7e-6) == pytest.approx(0.225e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        fit.drop_area(time, pd, 1.2, 2e-6, 12e-6)


# ------------------------------------------------------------------------------
# Sample switch
# ------------------------------------------------------------------------------
# ln of the conductance in S against the hold level, about 90 to 450 uS over the range
SWITCH = [-8.23, 5.84, -17.74, 11.06]


def ramp_through_switch(coefficients, slope=-0.3e6, top=1.05, bottom=0.15):
    """Output ramp and the hold that follows it through the switch, 0.1 ns steps."""
    step = 0.1e-9
    time = np.arange(0, (bottom - top) / slope, step)
    out = top + slope * time
    hold = np.empty_like(out)
    hold[0] = top
    for index in range(1, len(time)):
        hold[index] = hold[index - 1] + step * fit.switch_at(coefficients, hold[index - 1]) \
            * (out[index - 1] - hold[index - 1]) / fit.HOLD_CAPACITANCE
    return time, out, hold


def test_switch_conductance_from_a_ramp():
    time, out, hold = ramp_through_switch(SWITCH)
    coefficients, error = fit.switch_conductance(time, out, hold, 0.3e-6, time[-1])
    for level in (0.2, 0.5, 0.8, 1.0):
        assert fit.switch_at(coefficients, level) == pytest.approx(fit.switch_at(SWITCH, level), rel=0.01)
    assert error < 0.01


def test_switch_conductance_scales_with_the_lag():
    # a hold lagging twice as far is half the conductance
    time, out, hold = ramp_through_switch(SWITCH)
    coefficients, _ = fit.switch_conductance(time, out + (out - hold), hold, 0.3e-6, time[-1])
    assert fit.switch_at(coefficients, 0.6) == pytest.approx(fit.switch_at(SWITCH, 0.6) / 2, rel=0.01)


def test_switch_conductance_needs_a_lag_and_the_ramp():
    time, out, hold = ramp_through_switch(SWITCH)
    with pytest.raises(MeasureError):
        fit.switch_conductance(time, out, out.copy(), 0.3e-6, time[-1])
    with pytest.raises(MeasureError):
        fit.switch_conductance(time, out, hold, 0.3e-6, time[-1] + 1e-6)
    with pytest.raises(MeasureError):
        fit.switch_conductance(time, hold, out, 0.3e-6, time[-1])


# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------
def test_least_squares_finds_an_exponential():
    time = np.linspace(0, 1e-6, 200)
    values = 0.3 * np.exp(-time / 120e-9) + 0.02

    def residuals(x):
        return x[0] * np.exp(-time / (x[1] * 1e-9)) + x[2] - values

    best, error = fit.least_squares(residuals, [0.2, 80.0, 0.0])
    assert best == pytest.approx([0.3, 120.0, 0.02], rel=1e-4, abs=1e-6)
    assert np.max(np.abs(error)) < 1e-8


# ------------------------------------------------------------------------------
# Column line
# ------------------------------------------------------------------------------
COLUMN = {"col_tau": 40e-9, "col_slew": 1.0e6, "col_slew_level": 0.5, "col_slew_slope": 0.4}


def test_column_falls_at_the_source_slew_far_above_its_target():
    # at 0.8 V the slew is 1 V/us (1 + 0.4 x 0.3) = 1.12 V/us
    column = fit.column_response(COLUMN, 0.8, 0.2, 20)
    assert (0.8 - column[9]) / 10e-9 == pytest.approx(1.12e6, rel=0.01)


def test_column_slew_grows_with_its_level():
    flat = fit.column_response({**COLUMN, "col_slew_slope": 0.0}, 0.8, 0.2, 300)
    sloped = fit.column_response(COLUMN, 0.8, 0.2, 300)
    # dv/dt = -S (1 + s (v - level)) far above the target: v - level + 1/s decays at S s
    expected = 0.5 - 1 / 0.4 + (0.8 - 0.5 + 1 / 0.4) * math.exp(-1e6 * 0.4 * 300e-9)
    assert sloped[-1] == pytest.approx(expected, abs=0.5e-3)
    assert flat[-1] == pytest.approx(0.8 - 0.3, abs=0.5e-3)


def test_column_settles_with_col_tau_near_its_target():
    column = fit.column_response(COLUMN, 0.602, 0.6, 200)
    # 2 mV is a small part of a = slew col_tau, so the tail is first order
    assert (column[99] - 0.6) / 2e-3 == pytest.approx(math.exp(-100 / 40), rel=0.03)
    assert (column[199] - 0.6) / (column[99] - 0.6) == pytest.approx(math.exp(-100 / 40), rel=0.02)


def test_column_step_is_exact_for_any_step():
    # one 1 ns step against 1000 steps of 1 ps over the same nanosecond
    fine = 0.75
    for _ in range(1000):
        fine = fit.column_step(fine, 0.6, COLUMN, 1e-12)
    assert fit.column_step(0.75, 0.6, COLUMN) == pytest.approx(fine, abs=2e-6)


def test_column_rises_within_a_few_scales_in_one_step():
    # The follower sources exp(0.5 V / a) times the source's current, so one
    # step leaves a ln(col_tau / step) to go, with a = 0.92 V/us x 40 ns at 0.3 V.
    column = fit.column_response(COLUMN, 0.3, 0.8, 1)
    scale = 0.92e6 * 40e-9
    assert column[0] == pytest.approx(0.8 + scale * math.log(-math.expm1(-1 / 40)), abs=1e-4)
    assert 0.8 - column[0] == pytest.approx(0.136, abs=0.001)


def column_falls(parameters):
    return [fit.column_response(parameters, 0.82, target, 1500) for target in (0.6, 0.45, 0.37)]


def test_column_slew_level_and_slope_recovered():
    level, slope, error = fit.fit_column_slew(column_falls(COLUMN), {**COLUMN, "col_slew_slope": 0.0}, 0.6)
    assert level == pytest.approx(COLUMN["col_slew_level"], abs=0.01)
    assert slope == pytest.approx(COLUMN["col_slew_slope"], rel=0.02)
    assert error < 0.1e-3


def test_column_slew_fit_needs_slewing_falls():
    falls = column_falls(COLUMN)
    with pytest.raises(MeasureError):
        fit.fit_column_slew(falls[:1], COLUMN, 0.6)
    small = [fit.column_response(COLUMN, 0.62, 0.6, 500) for _ in range(3)]
    with pytest.raises(MeasureError):
        fit.fit_column_slew(small, COLUMN, 0.6)


def test_column_slew_must_stay_positive():
    with pytest.raises(MeasureError):
        fit.column_slew(-2.0, COLUMN)


# ------------------------------------------------------------------------------
# Follower dynamics
# ------------------------------------------------------------------------------
FOLLOWER = {"buf_tau": 110e-9, "buf_zero": 80e-9, "buf_lag": 25e-9, "buf_slew_rise": 0.63e6,
            "buf_slew_fall": 0.59e6, "buf_slew_slope": 0.43, "out_sink": 3.3e-6, "out_slope": 0.06,
            "out_conductance": 0.26, "col_line_v": 0.825,
            **{f"sw_log{index}": value for index, value in enumerate(SWITCH)}}


def test_first_stage_is_the_input_pairs_tanh():
    p = FOLLOWER
    # small errors integrate at 1 / buf_tau either way, large ones slew
    assert fit.first_stage(1e-4, 0.825, p) == pytest.approx(1e-4 / p["buf_tau"], rel=1e-3)
    assert fit.first_stage(-1e-4, 0.825, p) == pytest.approx(-1e-4 / p["buf_tau"], rel=1e-3)
    assert fit.first_stage(0.5, 0.825, p) == pytest.approx(p["buf_slew_rise"], rel=1e-5)
    assert fit.first_stage(-0.5, 0.825, p) == pytest.approx(-p["buf_slew_fall"], rel=1e-5)
    # 0.3 V below the reset level the tail carries 1 - 0.43 x 0.3 of its current
    assert fit.first_stage(-0.5, 0.525, p) == pytest.approx(-p["buf_slew_fall"] * (1 - 0.129), rel=1e-5)
    # while a small error still integrates at 1 / buf_tau there and 0.2 V above
    assert fit.first_stage(-1e-4, 0.525, p) == pytest.approx(-1e-4 / p["buf_tau"], rel=1e-3)
    assert fit.first_stage(1e-4, 1.025, p) == pytest.approx(1e-4 / p["buf_tau"], rel=1e-3)
    # at one linear range the pair gives tanh(1) of its slew
    error = p["buf_slew_fall"] * p["buf_tau"]
    assert fit.first_stage(-error, 0.825, p) == pytest.approx(-p["buf_slew_fall"] * math.tanh(1), rel=1e-6)


def test_rest_drive_holds_the_output_without_current():
    for level in (0.3, 0.6, 0.825, 1.0):
        drive = fit.rest_drive(level, FOLLOWER)
        assert fit.stage_current(level, drive, 0.0, FOLLOWER) == pytest.approx(0.0, abs=1e-15)
    # the sink grows with the output, so the drive rises above it
    assert fit.rest_drive(0.825, FOLLOWER) == pytest.approx(0.825)
    assert fit.rest_drive(0.5, FOLLOWER) < 0.5 < 1.0 < fit.rest_drive(1.0, FOLLOWER)


def test_miller_current_enters_the_output_on_a_fall():
    drive = fit.rest_drive(0.7, FOLLOWER)
    # the compensation capacitor takes 1.45 pF x 0.5 V/us = 0.725 uA out of
    # the output while the Miller node rises and gives it back while it falls
    assert fit.stage_current(0.7, drive, 0.5e6, FOLLOWER) == pytest.approx(-0.725e-6, rel=1e-6)
    assert fit.stage_current(0.7, drive, -0.5e6, FOLLOWER) == pytest.approx(0.725e-6, rel=1e-6)


def test_output_stage_balances_the_switch_current():
    for drive, hold, rate in ((0.8, 0.5, 0.0), (0.5, 0.8, 0.0), (0.6, 0.5, -0.4e6)):
        out = fit.output_stage(drive, rate, FOLLOWER, 100e-6, hold)
        assert fit.stage_current(out, drive, rate, FOLLOWER) == pytest.approx(100e-6 * (out - hold), abs=1e-12)
    # a hold far above the output draws the whole sink current at that level and no more
    out = fit.output_stage(0.3, 0.0, FOLLOWER, 100e-6, 0.8)
    sink = FOLLOWER["out_sink"] * (1 + FOLLOWER["out_conductance"] * (out - FOLLOWER["col_line_v"]))
    assert 100e-6 * (0.8 - out) == pytest.approx(sink, rel=1e-3)


def test_follower_hold_slews_on_the_sink_less_the_miller_current():
    # the hold starts 0.25 V above a still input; the first stage slews the
    # Miller node down, whose capacitor feeds the output, so the hold falls
    # at (out_sink (1 + c (v - col_line_v)) - 1.45 pF x slew) / 2 pF
    p = FOLLOWER
    steps = 400
    out, held = fit.follower_response(p, np.full(steps, 0.6), np.ones(steps, bool), 0.6, 0.85)
    slope = (held[50] - held[150]) / (100 * fit.MODEL_STEP)
    level = 0.5 * (out[50] + out[150])
    slew = p["buf_slew_fall"] * (1 + p["buf_slew_slope"] * (level - p["col_line_v"]))
    sink = p["out_sink"] * (1 + p["out_conductance"] * (level - p["col_line_v"]))
    assert slope == pytest.approx((sink - fit.MILLER_CAPACITANCE * slew) / fit.HOLD_CAPACITANCE, rel=0.05)


def test_follower_settles_at_its_input():
    steps = 3000
    target = np.concatenate([np.full(20, 0.825), np.full(steps - 20, 0.45)])
    out, held = fit.follower_response(FOLLOWER, target, np.ones(steps, bool), 0.825, 0.825)
    assert out[-1] == pytest.approx(0.45, abs=1e-5)
    assert held[-1] == pytest.approx(0.45, abs=1e-5)


def follower_rows(parameters):
    """Rows as the buffer run gives them: each switch closes with the hold at
    the previous row's level while the input falls from the reset level."""
    rows, previous = [], 1.05
    for level in (0.825, 0.75, 0.6, 0.45):
        steps = 1100
        target = np.concatenate([np.full(20, 0.825), np.maximum(0.825 - 1e6 * fit.MODEL_STEP * np.arange(steps - 20),
                                                               level)])
        closed = np.arange(steps) >= 20
        out, hold = fit.follower_response(parameters, target, closed, 0.825, previous)
        rows.append(fit.Trace(target, closed, out, hold, 140, [320, 620, 1020]))
        previous = level
    return rows


@pytest.fixture(scope="module")
def fitted_follower():
    fixed = {name: FOLLOWER[name] for name in FOLLOWER if name not in fit.DYNAMICS}
    start = {"buf_tau": 90e-9, "buf_zero": 50e-9, "buf_lag": 20e-9, "buf_slew_fall": 0.5e6, "buf_slew_slope": 0.0,
             "out_sink": 2.5e-6, "out_slope": 0.04, "out_conductance": 0.1}
    return fit.fit_follower_dynamics(follower_rows(FOLLOWER), fixed, start)


def test_follower_dynamics_recovered(fitted_follower):
    fitted, rms, worst = fitted_follower
    for name in ("buf_tau", "buf_slew_fall", "out_sink"):
        assert fitted[name] == pytest.approx(FOLLOWER[name], rel=0.05)
    assert fitted["buf_slew_slope"] == pytest.approx(FOLLOWER["buf_slew_slope"], abs=0.05)
    assert rms < 0.05e-3
    assert worst < 0.1e-3


def test_rise_slew_recovered_alone():
    steps = 1500
    target = np.concatenate([np.full(20, 0.45), np.full(steps - 20, 0.75)])
    closed = np.ones(steps, bool)
    out, hold = fit.follower_response(FOLLOWER, target, closed, 0.45, 0.45)
    fixed = {name: FOLLOWER[name] for name in FOLLOWER if name not in fit.RISE}
    fitted, rms, _ = fit.fit_follower_dynamics([fit.Trace(target, closed, out, hold)], fixed,
                                               {"buf_slew_rise": 0.4e6}, fit.RISE, 1)
    assert fitted["buf_slew_rise"] == pytest.approx(FOLLOWER["buf_slew_rise"], rel=0.01)
    assert rms < 0.05e-3


def test_follower_dynamics_needs_rows_and_probes():
    fixed = {name: FOLLOWER[name] for name in FOLLOWER if name not in fit.DYNAMICS}
    start = {name: FOLLOWER[name] for name in fit.DYNAMICS}
    rows = follower_rows(FOLLOWER)
    with pytest.raises(MeasureError):
        fit.fit_follower_dynamics(rows[:2], fixed, start)
    row = rows[0]
    with pytest.raises(MeasureError):
        fit.fit_follower_dynamics([fit.Trace(row.target, row.closed, row.out, row.hold, 140, [320, 5000])] + rows[1:],
                                  fixed, start)
    with pytest.raises(MeasureError):
        fit.fit_follower_dynamics([fit.Trace(row.target, row.closed[:500], row.out, row.hold, 140)] + rows[1:],
                                  fixed, start)
    with pytest.raises(MeasureError):
        fit.fit_follower_dynamics([fit.Trace(row.target, row.closed, row.out, row.hold, 1095)] + rows[1:],
                                  fixed, start)
    with pytest.raises(MeasureError):
        fit.fit_follower_dynamics(rows, fixed, {**start, "out_sink": -1e-6})
