# ==============================================================================
# test_light.py   photocurrent schedule read from a row deck
# ==============================================================================

import pathlib

import pytest

import light
from tables import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"


def test_numbers_with_suffixes():
    assert light.evaluate("2.4u + 5u", {}) == pytest.approx(7.4e-6)
    assert light.evaluate("{3meg * 2m}", {}) == pytest.approx(6e3)
    assert light.evaluate("150p * (t > 1u)", {"t": 2e-6}) == pytest.approx(150e-12)
    assert light.evaluate("150p * (t > 1u)", {"t": 0.5e-6}) == 0.0


def test_schedule_of_a_row_deck():
    names, function = light.read_deck([(CASES / "light_rows.sp").read_text()])
    assert names["first"] == pytest.approx(7.4e-6)
    steps = light.schedule(function, names, names["tstop"])
    times = [t for t, _ in steps]
    amperes = [value for _, value in steps]
    assert times == pytest.approx([0.0, 7.4e-6 + 14e-6, 7.4e-6 + 21e-6], abs=2e-12)
    assert amperes == pytest.approx([0.0, 200e-12, 100e-12])


@pytest.mark.parametrize("text", [
    ".param row = 7u\n.func light(t) = 150p * (t > later)\n",
    ".param row = 7u\n.func light(t) = 150p ** (t > row)\n",
    ".param row = 7u\n.func light(t) = __import__('os')\n",
    ".param row = 7u\n",
])
def test_unreadable_or_missing_light_fails(text):
    with pytest.raises(MeasureError):
        names, function = light.read_deck([text])
        light.schedule(function, names, 30e-6)
