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
# Follower dynamics
# ------------------------------------------------------------------------------
FOLLOWER = {"buf_tau": 130e-9, "buf_zero": 50e-9, "out_sink": 2.6e-6, "out_slope": 0.035,
            "buf_slew_rise": 0.66e6, "buf_slew_fall": 0.51e6,
            **{f"sw_log{index}": value for index, value in enumerate(SWITCH)}}


def test_output_stage_balances_the_switch_current():
    for drive, hold in ((0.8, 0.5), (0.5, 0.8)):
        out = fit.output_stage(drive, 2.6e-6, 0.035, 100e-6, hold)
        source = 2.6e-6 * (math.exp((drive - out) / 0.035) - 1)
        assert source == pytest.approx(100e-6 * (out - hold), abs=1e-12)
        assert min(drive, hold) < out < max(drive, hold)
    # a hold far above the output draws the whole sink current and no more
    out = fit.output_stage(0.3, 2.6e-6, 0.035, 100e-6, 0.8)
    assert 100e-6 * (0.8 - out) == pytest.approx(2.6e-6, rel=1e-3)


def test_follower_hold_slews_on_the_sink_current():
    # the hold starts 0.25 V above a still input and falls at out_sink / 2 pF
    steps = 400
    held = fit.follower_response(FOLLOWER, np.full(steps, 0.6), np.ones(steps, bool), 0.6, 0.85)
    slope = (held[50] - held[150]) / (100 * fit.MODEL_STEP)
    assert slope == pytest.approx(FOLLOWER["out_sink"] / fit.HOLD_CAPACITANCE, rel=0.05)


def follower_rows(parameters):
    """Rows as the buffer run gives them: each switch closes with the hold at
    the previous row's level while the input falls from the reset level."""
    rows, previous = [], 1.05
    for level in (0.825, 0.75, 0.6, 0.45):
        steps = 1100
        target = np.concatenate([np.full(20, 0.825), np.maximum(0.825 - 1e6 * fit.MODEL_STEP * np.arange(steps - 20),
                                                               level)])
        closed = np.arange(steps) >= 20
        hold = fit.follower_response(parameters, target, closed, 0.825, previous)
        rows.append((target, closed, 0.825, previous, hold, [320, 620, 1020]))
        previous = level
    return rows


@pytest.fixture(scope="module")
def fitted_follower():
    fixed = {name: FOLLOWER[name] for name in FOLLOWER if name not in fit.DYNAMICS}
    start = {"buf_tau": 100e-9, "buf_zero": 30e-9, "out_sink": 2e-6, "out_slope": 0.04}
    return fit.fit_follower_dynamics(follower_rows(FOLLOWER), fixed, start)


def test_follower_dynamics_recovered(fitted_follower):
    fitted, residual = fitted_follower
    assert fitted["buf_tau"] == pytest.approx(FOLLOWER["buf_tau"], rel=0.1)
    assert fitted["out_sink"] == pytest.approx(FOLLOWER["out_sink"], rel=0.1)
    assert residual < 0.2e-3


def test_follower_dynamics_needs_rows_and_probes():
    fixed = {name: FOLLOWER[name] for name in FOLLOWER if name not in fit.DYNAMICS}
    start = {name: FOLLOWER[name] for name in fit.DYNAMICS}
    rows = follower_rows(FOLLOWER)
    with pytest.raises(MeasureError):
        fit.fit_follower_dynamics(rows[:2], fixed, start)
    target, closed, output, hold, held, _ = rows[0]
    with pytest.raises(MeasureError):
        fit.fit_follower_dynamics([(target, closed, output, hold, held, [320, 620, 5000])] + rows[1:], fixed, start)
    with pytest.raises(MeasureError):
        fit.fit_follower_dynamics([(target, closed[:500], output, hold, held, [320])] + rows[1:], fixed, start)
    with pytest.raises(MeasureError):
        fit.fit_follower_dynamics(rows, fixed, {**start, "out_sink": -1e-6})
