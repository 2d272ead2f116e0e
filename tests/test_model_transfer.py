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
    steps = model_transfer.light_steps([0.0, 100e-12])
    assert steps[0] == (0.0, 0.0)
    assert steps[1][0] == pytest.approx(5e-6 + 2.4e-6 + 2 * 7e-6)
    assert steps[2] == (pytest.approx(5e-6 + 2.4e-6 + 3 * 7e-6), 100e-12)


def test_brightest_row_reaches_the_floor():
    values = {"sf_gain": 0.8, "sf_curve": 0.0, "col_line_v": 0.75, "col_clamp_v": 0.95,
              "col_knee_v": 0.04, "c_pd": 20e-15, "c_pd_slope": 0.0}
    # the bend lifts the line by 0.5 mV at the floor, so 0.5995 V of line is
    # 0.749375 V of photodiode, 14.9875 fC over 7 us
    assert model_transfer.brightest(values) == pytest.approx(14.9875e-15 / 7e-6, rel=1e-6)


def test_clamp_below_the_floor_fails():
    values = {"sf_gain": 0.8, "sf_curve": 0.0, "col_line_v": 0.75, "col_clamp_v": 0.1,
              "col_knee_v": 0.04, "c_pd": 20e-15, "c_pd_slope": 0.0}
    with pytest.raises(MeasureError):
        model_transfer.brightest(values)
