# ==============================================================================
# test_model_transfer.py   linearity of the model's CDS transfer
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import model_transfer  # noqa: E402
from tables import MeasureError  # noqa: E402


def test_straight_transfer_has_no_deviation():
    charge = np.linspace(0, 5e-15, 11)
    result = model_transfer.linearity(charge, 0.002 + 50e12 * charge)
    assert result["gain_v_per_fc"] == pytest.approx(0.05)
    assert result["offset_mv"] == pytest.approx(2.0)
    assert result["inl_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_bow_gives_its_deviation(sign):
    # a parabola x^2 on [0, 1] departs from its best-fit line by 1/6 at the ends
    # and 1/12 in the middle; scaled to a 0.25 V span of a 0.3 V ramp
    x = np.linspace(0, 1, 201)
    output = 0.3 * x + sign * 0.01 * (x ** 2)
    result = model_transfer.linearity(x * 1e-15, output)
    line = np.polyval(np.polyfit(x, output, 1), x)
    expected = 100 * np.max(np.abs(output - line)) / np.ptp(output)
    assert result["inl_pct"] == pytest.approx(expected, rel=1e-6)
    assert 0.4 < result["inl_pct"] < 0.6


@pytest.mark.parametrize("charge, output", [([0, 1e-15], [0, 0.05]), ([0, 1e-15, 2e-15], [0, np.nan, 0.1]),
                                            ([0, 1e-15, 2e-15], [0.1, 0.1, 0.1])])
def test_unusable_transfer_fails(charge, output):
    with pytest.raises(MeasureError):
        model_transfer.linearity(charge, output)


def test_light_steps_follow_the_rows():
    # row 0 starts 9.5 us after the ramp, once the 7 us lead-in row is over
    steps = model_transfer.light_steps([0.0, 100e-12])
    assert steps[0] == (0.0, 0.0)
    assert steps[1][0] == pytest.approx(5e-6 + 9.5e-6 + 2 * 7e-6)
    # each light is held for two rows
    assert steps[2] == (pytest.approx(5e-6 + 9.5e-6 + 4 * 7e-6), 100e-12)


def test_brightest_row_reaches_the_floor():
    values = {"sf_gain": 0.8, "sf_curve": 0.0, "col_line_v": 0.75, "c_pd": 20e-15, "c_pd_slope": 0.0}
    # 0.6 V of column is 0.75 V of photodiode, 15 fC over the 6.4 us exposure
    assert model_transfer.brightest(values) == pytest.approx(15e-15 / 6.4e-6, rel=1e-9)


def test_curvature_and_capacitance_slope_need_more_charge():
    values = {"sf_gain": 0.8, "sf_curve": -0.2, "col_line_v": 0.85, "c_pd": 20e-15, "c_pd_slope": 4e-15}
    # 0.8 d - 0.1 d^2 = 0.7 V of column gives d = 1 V, then 20 fC + 2 fC
    assert model_transfer.brightest(values) == pytest.approx(22e-15 / 6.4e-6, rel=1e-9)


def test_reset_level_below_the_floor_fails():
    values = {"sf_gain": 0.8, "sf_curve": 0.0, "col_line_v": 0.1, "c_pd": 20e-15, "c_pd_slope": 0.0}
    with pytest.raises(MeasureError):
        model_transfer.brightest(values)


def test_rated_swing_leaves_the_bend_beyond_it_out():
    # straight to 300 mV, then a knee that a whole-range line would see
    charge = np.linspace(0, 8e-15, 9)
    output = np.where(charge <= 3e-15, 1e14 * charge, 0.3 + 0.5e14 * (charge - 3e-15))
    rated, count = model_transfer.rated_linearity(list(charge), list(output))
    assert count == 4
    assert rated["inl_pct"] == pytest.approx(0.0, abs=1e-9)
    assert rated["gain_v_per_fc"] == pytest.approx(0.1, rel=1e-9)
    assert model_transfer.linearity(list(charge), list(output))["inl_pct"] > 2


def test_rated_swing_with_too_few_rows_fails():
    with pytest.raises(MeasureError):
        model_transfer.rated_linearity([0.0, 1e-15, 2e-15], [0.0, 0.2, 0.4])
