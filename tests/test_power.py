# ==============================================================================
# test_power.py   analog supply power over whole rows
# ==============================================================================

import numpy as np
import pytest

from power import row_power
from tables import MeasureError

ROW = 7e-6
STEP = 10e-9
HIGH = 1.2


def rows_table(count, current_first, current_second, sel_gap=0.0):
    time = np.arange(0, count * ROW + STEP / 2, STEP)
    phase = np.mod(time, ROW)
    row = np.floor(time / ROW).astype(int)
    shs = np.where(phase < 3e-6, HIGH, 0.0)
    current = np.where(phase < ROW / 2, current_first, current_second)
    current[time < ROW] = -50e-6
    selected_n = np.where(phase >= sel_gap, 0.0, HIGH)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, 1.2),
        "i(vdd)": current,
        "v(shs)": shs,
        "v(sel0_n)": np.where(row % 2 == 0, selected_n, HIGH),
        "v(sel1_n)": np.where(row % 2 == 1, selected_n, HIGH),
    }


def test_known_power_over_whole_rows():
    microwatts, rows = row_power(rows_table(6, -10e-6, -6e-6), 2)
    assert microwatts == pytest.approx(9.6, rel=2e-3)
    assert rows == 3


def test_first_row_left_out():
    table = rows_table(6, -8e-6, -8e-6)
    microwatts, _ = row_power(table, 2)
    assert microwatts == pytest.approx(9.6, rel=1e-3)


def test_too_few_rows_fail():
    with pytest.raises(MeasureError):
        row_power(rows_table(3, -8e-6, -8e-6), 2)


def test_idle_column_fails():
    with pytest.raises(MeasureError):
        row_power(rows_table(6, -8e-6, -8e-6, sel_gap=1e-6), 2)


def test_supply_sinking_fails():
    with pytest.raises(MeasureError):
        row_power(rows_table(6, 8e-6, 8e-6), 2)


def test_unread_odd_rows_fail():
    table = rows_table(6, -8e-6, -8e-6)
    table["v(sel1_n)"] = np.full_like(table["time"], HIGH)
    with pytest.raises(MeasureError):
        row_power(table, 2)
