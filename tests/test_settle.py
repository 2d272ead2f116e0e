# ==============================================================================
# test_settle.py   settling of pixel steps on the hold capacitor
# ==============================================================================

import numpy as np
import pytest

from settle import measure, settle_step, track_step
from tables import MeasureError

STEP = 5e-9
TAU_COLUMN = 0.1e-6


def step_waves(levels, times, taus, gain=1.0, end=30e-6):
    """Column steps between levels at times; the hold follows each with its own time constant."""
    time = np.arange(0, end, STEP)
    column = np.full_like(time, levels[0])
    hold = np.full_like(time, gain * levels[0])
    for k, t0 in enumerate(times):
        after = time >= t0
        start_column, start_hold = column[after][0], hold[after][0]
        column[after] = levels[k + 1] + (start_column - levels[k + 1]) * np.exp(-(time[after] - t0) / TAU_COLUMN)
        hold[after] = gain * levels[k + 1] + (start_hold - gain * levels[k + 1]) * np.exp(-(time[after] - t0) / taus[k])
    return time, column, hold


def test_known_settling_time():
    # An exponential of 0.32 V reaches 1 mV after tau * ln(320).
    time, column, hold = step_waves([0.5, 0.82], [2e-6], [0.3e-6])
    seconds, residue, step = settle_step(time, column, hold, 2e-6, 6e-6, 3e-6, +1)
    assert seconds == pytest.approx(0.3e-6 * np.log(320), rel=0.02)
    assert step == pytest.approx(0.32, rel=1e-3)
    assert residue == pytest.approx(0.32 * np.exp(-10), abs=2e-6)


def test_residue_at_three_microseconds():
    time, column, hold = step_waves([0.82, 0.5], [2e-6], [0.8e-6])
    seconds, residue, _ = settle_step(time, column, hold, 2e-6, 12e-6, 3e-6, -1)
    assert residue == pytest.approx(0.32 * np.exp(-3 / 0.8), rel=0.02)
    assert seconds == pytest.approx(0.8e-6 * np.log(320), rel=0.02)


def test_swapped_direction_fails():
    time, column, hold = step_waves([0.5, 0.82], [2e-6], [0.3e-6])
    with pytest.raises(MeasureError):
        settle_step(time, column, hold, 2e-6, 6e-6, 3e-6, -1)


def test_small_step_fails():
    time, column, hold = step_waves([0.5, 0.76], [2e-6], [0.3e-6])
    with pytest.raises(MeasureError):
        settle_step(time, column, hold, 2e-6, 6e-6, 3e-6, +1)


def test_compressed_hold_fails():
    time, column, hold = step_waves([0.5, 0.82], [2e-6], [0.3e-6], gain=0.97)
    with pytest.raises(MeasureError):
        settle_step(time, column, hold, 2e-6, 6e-6, 3e-6, +1)


def test_still_hold_fails():
    time, column, _ = step_waves([0.5, 0.82], [2e-6], [0.3e-6])
    with pytest.raises(MeasureError):
        settle_step(time, column, np.full_like(time, 0.5), 2e-6, 6e-6, 3e-6, +1)


@pytest.mark.parametrize("order", [(0.2e-6, 0.4e-6), (0.4e-6, 0.2e-6)])
def test_worst_of_two_places(order):
    top = step_waves([0.5, 0.82, 0.5], [2e-6, 12e-6], [order[0], 0.25e-6])
    bottom = step_waves([0.18, 0.5, 0.18], [2e-6, 12e-6], [order[1], 0.25e-6])
    table = {"time": top[0], "v(col_top)": top[1], "v(hold_top)": top[2],
             "v(col_bottom)": bottom[1], "v(hold_bottom)": bottom[2]}
    plan = {"tstop": 30e-6, "final_after": 8e-6, "check_at": 3e-6,
            "rise_top": 2e-6, "fall_top": 12e-6, "rise_bottom": 2e-6, "fall_bottom": 12e-6}
    figures = measure(table, plan)
    assert figures["rise_us"] == pytest.approx(0.4 * np.log(320), rel=0.02)
    assert figures["fall_us"] == pytest.approx(0.25 * np.log(320), rel=0.02)
    assert figures["buffer_rise_us"] > figures["buffer_fall_us"]
    assert figures["buffer_rise_us"] < figures["rise_us"]


def test_plan_without_falling_step_fails():
    time, column, hold = step_waves([0.5, 0.82], [2e-6], [0.3e-6])
    table = {"time": time, "v(col_top)": column, "v(hold_top)": hold}
    with pytest.raises(MeasureError):
        measure(table, {"tstop": 30e-6, "final_after": 6e-6, "check_at": 3e-6, "rise_top": 2e-6})


def drifting_waves(tau_hold, drift, end=20e-6, t0=2e-6, levels=(0.5, 0.82)):
    """A column step that drifts afterwards, and a hold that follows it with an exponential lag."""
    time = np.arange(0, end, STEP)
    after = time >= t0
    column = np.full_like(time, levels[0])
    column[after] = levels[1] + drift * (time[after] - t0)
    lag = np.zeros_like(time)
    lag[after] = (levels[0] - levels[1]) * np.exp(-(time[after] - t0) / tau_hold)
    return time, column, column + lag


def test_buffer_settling_leaves_out_column_drift():
    # A drift of 0.3 mV/us puts the final value 1.8 mV away after 6 us, so the
    # row's figure waits 2.7 us for the column while the buffer's own is
    # tau * ln(320).
    time, column, hold = drifting_waves(0.3e-6, 300.0)
    tracking = track_step(time, column, hold, 2e-6, 6e-6)
    assert tracking == pytest.approx(0.3e-6 * np.log(320), rel=0.02)
    seconds, _, _ = settle_step(time, column, hold, 2e-6, 6e-6, 3e-6, +1)
    assert seconds == pytest.approx(0.8e-3 / 300.0, rel=0.05)


def test_buffer_settling_of_a_falling_step():
    time, column, hold = drifting_waves(0.6e-6, -100.0, levels=(0.82, 0.5))
    tracking = track_step(time, column, hold, 2e-6, 6e-6)
    assert tracking == pytest.approx(0.6e-6 * np.log(320), rel=0.02)


def test_buffer_that_never_lags_fails():
    time, column, _ = drifting_waves(0.3e-6, 0.0)
    with pytest.raises(MeasureError):
        track_step(time, column, column.copy(), 2e-6, 6e-6)
