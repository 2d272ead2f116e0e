# ==============================================================================
# test_rows.py   row extraction, CDS gain and column gain error
# ==============================================================================

import numpy as np
import pytest

import cds
import column
from rows import read_rows
from tables import MeasureError

ROW = 7e-6
STEP = 20e-9
HIGH = 1.2
RESET_LEVEL = 0.8


def sequence(differences, gain=1.0, offset=0.002, first_row_pixel=0):
    """Sequencer-like waveforms with one column difference a row."""
    time = np.arange(0, (len(differences) + 0.5) * ROW, STEP)
    row = np.minimum((time // ROW).astype(int), len(differences) - 1)
    phase = np.mod(time, ROW)
    shs = np.where(phase < 3.0e-6, HIGH, 0.0)
    shr = np.where((phase >= 3.6e-6) & (phase < 6.6e-6), HIGH, 0.0)
    level = RESET_LEVEL - np.asarray(differences)[row]
    col = np.where(phase < 3.1e-6, level, RESET_LEVEL)
    buffered = offset + RESET_LEVEL + gain * (col - RESET_LEVEL)

    hold_sig = np.empty_like(time)
    hold_rst = np.empty_like(time)
    held_sig = held_rst = buffered[0]
    for i in range(len(time)):
        if shs[i] > 0:
            held_sig = buffered[i]
        if shr[i] > 0:
            held_rst = buffered[i]
        hold_sig[i], hold_rst[i] = held_sig, held_rst
    row0 = np.where((row + first_row_pixel) % 2 == 1, HIGH, 0.0)
    return {"time": time, "v(col)": col, "v(hold_sig)": hold_sig, "v(hold_rst)": hold_rst,
            "v(shs)": shs, "v(shr)": shr, "v(row0)": row0}


def test_rows_known_values_and_first_reads_dropped():
    rows = read_rows(sequence([0.10, 0.20, 0.05, 0.15]), HIGH)
    assert len(rows) == 2
    assert [row.pixel for row in rows] == [0, 1]
    assert rows[0].difference == pytest.approx(0.05, abs=1e-6)
    assert rows[1].difference == pytest.approx(0.15, abs=1e-6)
    assert rows[0].output == pytest.approx(0.05, abs=1e-6)


def test_cds_gain_known_answer():
    differences = [0.1, 0.1] + list(np.linspace(0.048, 0.305, 10))
    figures = cds.measure(read_rows(sequence(differences, gain=0.995), HIGH), 10)
    assert figures["gain_min"] == pytest.approx(0.995, abs=1e-4)
    assert figures["gain_max"] == pytest.approx(0.995, abs=1e-4)
    assert figures["rows_judged"] == 10


@pytest.mark.parametrize("differences", [[0.1, 0.1, 0.3, 0.049, 0.1, 0.1], [0.1, 0.1, 0.049, 0.3, 0.1, 0.1]])
def test_cds_picks_worst_in_either_order(differences):
    table = sequence(differences)
    # an injection-like error that is fixed in volts, so the smallest difference has the worst gain
    table["v(hold_sig)"] = table["v(hold_sig)"] - 0.0005
    figures = cds.measure(read_rows(table, HIGH), 4)
    assert figures["gain_max"] == pytest.approx(1 + 0.0005 / 0.049, abs=1e-4)
    assert figures["gain_min"] == pytest.approx(1 + 0.0005 / 0.3, abs=1e-4)


@pytest.mark.parametrize("differences", [[0.1, 0.1] + list(np.linspace(0.06, 0.305, 10)),
                                         [0.1, 0.1] + list(np.linspace(0.048, 0.24, 10)),
                                         [0.1, 0.1] + list(np.linspace(0.02, 0.305, 10))])
def test_cds_unreached_range_fails(differences):
    with pytest.raises(MeasureError):
        cds.measure(read_rows(sequence(differences), HIGH), 10)


def test_cds_too_few_rows_fail():
    with pytest.raises(MeasureError):
        cds.measure(read_rows(sequence([0.1, 0.1] + list(np.linspace(0.048, 0.305, 10))), HIGH), 11)


def test_column_gain_error_and_reset_level():
    figures = column.measure(read_rows(sequence([0.0, 0.0, 0.1, 0.3, 0.05, 0.2], gain=0.98), HIGH), 4)
    assert figures["gain_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["reset_level_v"] == pytest.approx(RESET_LEVEL, abs=1e-6)


def test_column_dark_row_against_smallest_difference():
    table = sequence([0.0, 0.0, 0.0, 0.1, 0.2, 0.3])
    table["v(hold_rst)"] = table["v(hold_rst)"] + 0.001
    figures = column.measure(read_rows(table, HIGH), 4)
    assert figures["gain_error_pct"] == pytest.approx(2.0, abs=0.01)


def test_column_needs_two_bright_rows():
    with pytest.raises(MeasureError):
        column.measure(read_rows(sequence([0.0, 0.0, 0.01, 0.02, 0.03, 0.2]), HIGH), 4)


@pytest.mark.parametrize("logic, analog", [(1.0, 3.0), (3.0, 1.0)])
def test_sample_lines_judged_on_the_analog_supply(logic, analog):
    # With the supplies three times apart, taking a line's threshold from the
    # other supply either finds no sample edge or reads every row as pixel 0.
    expected = read_rows(sequence([0.10, 0.20, 0.05, 0.15]), HIGH)
    table = sequence([0.10, 0.20, 0.05, 0.15])
    table["v(shs)"] = table["v(shs)"] * analog / HIGH
    table["v(shr)"] = table["v(shr)"] * analog / HIGH
    table["v(row0)"] = table["v(row0)"] * logic / HIGH
    rows = read_rows(table, logic, analog)
    assert [row.pixel for row in rows] == [row.pixel for row in expected] == [0, 1]
    assert [row.output for row in rows] == pytest.approx([row.output for row in expected])
