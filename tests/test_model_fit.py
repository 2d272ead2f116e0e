# ==============================================================================
# test_model_fit.py   model parameters from known waveforms
# ==============================================================================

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


def test_follower_fit_recovers_gain_and_curve():
    pd_reset = 1.13
    pd = np.linspace(0.6, 1.15, 300)
    drop = pd_reset - pd
    column = 0.77 - 0.84 * drop - 0.5 * 0.12 * drop ** 2
    result = fit.fit_follower(pd, column, pd_reset, 0.12)
    # far from any clamp: the line alone, the clamp pushed out of reach
    assert result["col_line_v"] == pytest.approx(0.77, abs=2e-4)
    assert result["sf_gain"] == pytest.approx(0.84, rel=2e-3)
    assert result["sf_curve"] == pytest.approx(0.12, rel=0.05)
    assert result["sf_fit_residual_mv"] < 0.1


def test_follower_fit_recovers_the_clamp():
    pd_reset = 1.2665
    pd = np.linspace(0.4, 1.3, 400)
    drop = pd_reset - pd
    column = fit.clamp(0.80 - 0.8 * drop - 0.5 * 0.1 * drop ** 2, 0.775, 0.04)
    result = fit.fit_follower(pd, column, pd_reset, 0.12)
    assert result["col_line_v"] == pytest.approx(0.80, abs=1e-3)
    assert result["sf_gain"] == pytest.approx(0.80, rel=2e-3)
    assert result["col_clamp_v"] == pytest.approx(0.775, abs=5e-4)
    assert result["col_knee_v"] == pytest.approx(0.04, rel=0.02)
    assert result["sf_fit_residual_mv"] < 0.1


def test_clamp_is_the_lesser_asymptote_either_way():
    assert fit.clamp(0.3, 0.8, 0.01) == pytest.approx(0.3, abs=1e-4)
    assert fit.clamp(1.3, 0.8, 0.01) == pytest.approx(0.8, abs=1e-4)
    assert fit.clamp(0.8, 0.8, 0.04) == pytest.approx(0.78, abs=1e-9)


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
