# ==============================================================================
# test_model_compare.py   model rows against transistor rows
# ==============================================================================

import pytest

from model_compare import compare, read_model_rows
from rows import Row
from tables import MeasureError


def line(pixel, signal, reset):
    return (f"row pixel={pixel} column_signal={signal:.6f} column_reset=0.770000 "
            f"held_signal={signal:.6f} held_reset={reset:.6f}")


def transistor(pixel, output):
    return Row(pixel, 0.77 - output, 0.77, 0.77 - output, 0.77)


def model_text(outputs):
    # first reads of both pixels, then the judged rows
    lines = [line(0, 0.5, 0.77), line(1, 0.5, 0.77)]
    lines += [line(index % 2, 0.77 - output, 0.77) for index, output in enumerate(outputs)]
    return "\n".join(lines + ["model_end = 5e-05"]) + "\n"


def test_first_reads_are_left_out():
    rows = read_model_rows(model_text([0.0, 0.1]))
    assert [row.pixel for row in rows] == [0, 1]
    assert rows[1].output == pytest.approx(0.1)


@pytest.mark.parametrize("outputs", [[0.1002, 0.3015], [0.3015, 0.1002]])
def test_worst_difference_in_either_order(outputs):
    expected = [0.1, 0.3]
    if outputs[0] > 0.2:
        expected.reverse()
    transistors = [transistor(index % 2, value) for index, value in enumerate(expected)]
    figures = compare(transistors, read_model_rows(model_text(outputs)), 2)
    assert figures["cds_diff_mv"] == pytest.approx(1.5, abs=1e-3)
    assert figures["cds_diff_signed_mv"] == pytest.approx(1.5, abs=1e-3)


def test_sign_of_the_difference():
    transistors = [transistor(0, 0.2), transistor(1, 0.3)]
    figures = compare(transistors, read_model_rows(model_text([0.198, 0.3])), 2)
    assert figures["cds_diff_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["cds_diff_signed_mv"] == pytest.approx(-2.0, abs=1e-3)


def test_rows_must_read_the_same_pixel():
    transistors = [transistor(1, 0.2), transistor(0, 0.3)]
    with pytest.raises(MeasureError):
        compare(transistors, read_model_rows(model_text([0.2, 0.3])), 2)


def test_too_few_rows_fail():
    transistors = [transistor(0, 0.2), transistor(1, 0.3)]
    with pytest.raises(MeasureError):
        compare(transistors, read_model_rows(model_text([0.2])), 2)
    with pytest.raises(MeasureError):
        compare(transistors[:1], read_model_rows(model_text([0.2, 0.3])), 2)


@pytest.mark.parametrize("bad", [
    "row pixel=0 column_signal=0.5 column_reset=0.77 held_signal=0.5\n",
    "row pixel=0 column_signal=0.5 column_reset=0.77 held_signal=nan held_reset=0.77\n",
    "row pixel=0 column_signal=0.5 column_reset=0.77 held_signal=x held_reset=0.77\n",
])
def test_garbled_model_rows_fail(bad):
    with pytest.raises(MeasureError):
        read_model_rows(model_text([0.1, 0.2]) + bad)
