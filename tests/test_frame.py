# ==============================================================================
# test_frame.py   standby, wake and first-read figures of the frame bench
# ==============================================================================

import numpy as np
import pytest

from frame import measure
from tables import MeasureError, read_table

STEP = 10e-9
TICK = 100e-9
ROW = 70 * TICK
VDD = 1.2
VDD_LOGIC = 1.1
LEAD_1 = 3.4e-6
LEAD_2 = LEAD_1 + 5 * ROW + 20e-6
STOP = LEAD_2 + 5 * ROW + 0.5e-6
SIGNAL, RESET, SLOPE = 0.72, 0.80, 2e3   # V, V, V/s of the released pixel
DARK, LIT = 0.0005, 0.076                # V of CDS, steady reads

# Reads in order, pixels 0, 1, 0, 1 a frame: pixel 1 is lit in the first
# frame and pixel 0 in the second.
READS = [DARK + 0.0004, LIT + 0.0003, DARK, LIT, LIT - 0.0002, DARK - 0.0001, LIT, DARK]


def row_wave(tau):
    """Output of a steady row at tau seconds after its shs rise."""
    ticks = tau / TICK
    released = RESET - SLOPE * (tau - 35 * TICK)
    return np.where(ticks < 31, SIGNAL, np.where(ticks < 35, RESET, released))


def frame_table(wake_tau=0.3e-6, reads=READS, standby_a=-0.7e-9, pixel_a=-0.6e-9, bias_tau=0.4e-6):
    time = np.arange(0, STOP, STEP)
    starts = [lead + (k + 1) * ROW for lead in (LEAD_1, LEAD_2) for k in range(4)]
    frame_1_end = LEAD_1 + 5 * ROW

    stby = np.where((time >= LEAD_1) & (time < frame_1_end) | (time >= LEAD_2), 0.0, VDD)
    shs = np.zeros_like(time)
    shr = np.zeros_like(time)
    row0 = np.zeros_like(time)
    for number, start in enumerate(starts):
        shs[(time >= start) & (time < start + 30 * TICK)] = VDD
        shr[(time >= start + 41 * TICK) & (time < start + 66 * TICK)] = VDD
        row0[(time >= start) & (time < start + ROW)] = VDD_LOGIC * (number % 2)
    for lead in (LEAD_1, LEAD_2):
        row0[(time >= lead) & (time < lead + ROW)] = VDD_LOGIC

    # each row holds its own signal from its shs fall on
    hold_rst = np.full_like(time, RESET)
    hold_sig = np.full_like(time, RESET)
    for start, cds in zip(starts, reads):
        hold_sig[time >= start + 30 * TICK] = RESET - cds

    buffer = np.zeros_like(time)
    for start in starts:
        inside = (time >= start) & (time < start + ROW)
        buffer[inside] = row_wave(time[inside] - start)
    lead_in = (time >= LEAD_2) & (time < starts[4])
    tau = time[lead_in] - LEAD_2
    buffer[lead_in] = np.where(tau < 35 * TICK, RESET, row_wave(tau))
    awake = time >= LEAD_2
    buffer[awake] -= RESET * np.exp(-(time[awake] - LEAD_2) / wake_tau)

    bias = np.where(awake, 0.45 * (1 - np.exp(-np.clip(time - LEAD_2, 0, None) / bias_tau)), 0.0)
    bias[(time >= LEAD_1) & (time < frame_1_end)] = 0.45
    current = np.where(stby > 0, standby_a, -8e-6)
    pixel = np.where(stby > 0, pixel_a, -1.3e-6)
    return {"time": time, "v(stby)": stby, "v(shs)": shs, "v(shr)": shr, "v(row0)": row0, "v(buf)": buffer,
            "v(ibias_buf)": bias, "v(hold_sig)": hold_sig, "v(hold_rst)": hold_rst,
            "i(vdd)": current, "i(vpix)": pixel}


PLAN = {"tstop": STOP, "t_start2": LEAD_2 - 0.3e-6, "t_swap": LEAD_2 - 10e-6, "light": 300e-12, "row": ROW,
        "vdd_analog": VDD, "vdd_logic": VDD_LOGIC}


def test_known_figures():
    figures = measure(frame_table(), PLAN)
    assert figures["standby_na"] == pytest.approx(0.7, rel=1e-3)
    assert figures["pixel_standby_na"] == pytest.approx(0.3, rel=1e-3)
    assert figures["wake_us"] == pytest.approx(0.3 * np.log(800), rel=0.01)
    assert figures["wake_slew_us"] == pytest.approx(0.3 * np.log(80), rel=0.01)
    assert figures["wake_rise_us"] == pytest.approx(0.3 * np.log(1 / 0.9), abs=0.01)
    assert figures["wake_bias_us"] == pytest.approx(0.4 * np.log(50), rel=0.01)
    assert figures["cds_dark_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["cds_lit_mv"] == pytest.approx(76.0, abs=1e-6)
    assert figures["first_dark_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["first_lit_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["first_row_mv"] == pytest.approx(0.4, abs=1e-6)


# A wake that outlasts the lead-in's still part is judged against the last
# row's read, the row that the lead-in addresses.
def test_wake_past_the_reset_release():
    figures = measure(frame_table(wake_tau=0.8e-6), PLAN)
    assert figures["wake_us"] == pytest.approx(0.8 * np.log(800), rel=0.01)


# Every first read is judged, in either direction, against its own pixel's
# second read of the same frame.
@pytest.mark.parametrize("index", [0, 1, 4, 5])
@pytest.mark.parametrize("error", [-0.0008, 0.0008])
def test_each_first_read_either_side(index, error):
    reads = list(READS)
    reads[index] = reads[index + 2] + error
    for other in {0, 1, 4, 5} - {index}:
        reads[other] = reads[other + 2]
    assert measure(frame_table(reads=reads), PLAN)["first_row_mv"] == pytest.approx(0.8, abs=1e-6)


# A first read that matches the other pixel's steady read is no match.
def test_first_read_against_its_own_pixel():
    reads = list(READS)
    reads[1] = DARK
    assert measure(frame_table(reads=reads), PLAN)["first_lit_mv"] == pytest.approx(75.5, abs=1e-6)


def test_no_light_gives_no_figure():
    reads = [DARK] * 8
    with pytest.raises(MeasureError):
        measure(frame_table(reads=reads), PLAN)


def test_rows_out_of_turn_fail():
    table = frame_table()
    table["v(row0)"] = VDD_LOGIC - table["v(row0)"]
    with pytest.raises(MeasureError):
        measure(table, PLAN)


def test_lights_swapped_outside_standby_fail():
    with pytest.raises(MeasureError):
        measure(frame_table(), dict(PLAN, t_swap=LEAD_2 + 2 * ROW))


def spike(table, at, size=5e-3, width=30e-9):
    near = np.abs(table["time"] - at) < width
    table["v(buf)"] = np.where(near, table["v(buf)"] + size, table["v(buf)"])


# The steady row's shr opens at its tick 66, where the lead-in has no sample.
def test_kick_at_a_sample_edge_is_not_wake():
    table = frame_table()
    spike(table, LEAD_2 + 4 * ROW + 66 * TICK + 20e-9)
    assert measure(table, PLAN)["wake_us"] == pytest.approx(0.3 * np.log(800), rel=0.01)


def test_late_error_away_from_edges_counts():
    table = frame_table()
    spike(table, LEAD_2 + 50 * TICK)
    assert measure(table, PLAN)["wake_us"] == pytest.approx(50 * TICK * 1e6, abs=0.05)


# A column that never wakes in the lead-in gives no wake, but its standby
# current and rows are still judged.
def test_a_wake_past_the_lead_in_gives_no_wake():
    figures = measure(frame_table(wake_tau=2.0e-6), PLAN)
    assert "wake_us" not in figures
    assert figures["standby_na"] == pytest.approx(0.7, rel=1e-3)


def test_missing_second_start_fails():
    plan = dict(PLAN, t_start2=STOP - 1e-6)
    with pytest.raises(MeasureError):
        measure(frame_table(), plan)


def test_missing_row_fails():
    table = frame_table()
    table["v(shs)"] = np.where(table["time"] < LEAD_1 + 2 * ROW, 0.0, table["v(shs)"])
    with pytest.raises(MeasureError):
        measure(table, PLAN)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "frame.txt"
    path.write_text("time v(buf)\n0 0.1\n1e-9 nonsense\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "v(buf)"])
