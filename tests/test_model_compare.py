# ==============================================================================
# test_model_compare.py   model rows against transistor rows
# ==============================================================================

import numpy as np
import pytest

from model_compare import PROBE_DELAYS, compare, compare_dynamics, compare_frames, read_model_rows, read_model_steps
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


# ------------------------------------------------------------------------------
# Frames with standby between
# ------------------------------------------------------------------------------
# CDS outputs of two frames of four rows, pixel 1 lit in the first and pixel
# 0 in the second
FRAME_CDS = [0.0004, 0.0758, 0.0002, 0.0758, 0.0760, 0.0002, 0.0758, 0.0002]


def frame_rows(outputs=FRAME_CDS):
    return [(10e-6 + 7e-6 * index, output, index % 2) for index, output in enumerate(outputs)]


def frame_text(offsets=None, pixels=None, count=8):
    offsets = offsets or {}
    lines = [line(index % 2 if pixels is None else pixels[index], 0.77 - output - offsets.get(index, 0.0), 0.77)
             for index, output in enumerate(FRAME_CDS[:count])]
    return "\n".join(lines + ["model_end = 9.385e-05"]) + "\n"


def test_frames_keep_the_first_reads():
    rows = read_model_rows(frame_text(), first_reads=True)
    assert [row.pixel for row in rows] == [0, 1] * 4
    assert [row.output for row in rows] == pytest.approx(FRAME_CDS)
    assert len(read_model_rows(frame_text())) == 6


def test_known_frame_difference():
    # the first read of the first frame is 1.2 mV low, the second frame's 0.5 mV high
    figures = compare_frames(frame_rows(), read_model_rows(frame_text({0: -1.2e-3, 4: 0.5e-3}), first_reads=True), 8)
    assert figures["frame_diff_mv"] == pytest.approx(1.2, abs=1e-4)
    assert figures["frame_diff_signed_mv"] == pytest.approx(-1.2, abs=1e-4)
    assert figures["frame_worst_row"] == 0
    assert figures["frame_rows_compared"] == 8
    assert figures["frame_row4_mv"] == pytest.approx(76.0)
    assert figures["frame_row4_model_mv"] == pytest.approx(76.5, abs=1e-4)


@pytest.mark.parametrize("first, last", [(0.9e-3, -0.4e-3), (-0.4e-3, 0.9e-3), (-0.9e-3, 0.4e-3), (0.4e-3, -0.9e-3)])
def test_worst_frame_difference_in_either_order(first, last):
    worst = first if abs(first) > abs(last) else last
    figures = compare_frames(frame_rows(), read_model_rows(frame_text({1: first, 7: last}), first_reads=True), 8)
    assert figures["frame_diff_mv"] == pytest.approx(0.9, abs=1e-4)
    assert figures["frame_diff_signed_mv"] == pytest.approx(1e3 * worst, abs=1e-4)
    assert figures["frame_worst_row"] == (1 if worst == first else 7)


def test_frame_rows_must_read_the_same_pixel():
    # the model reads the second frame from pixel 1
    pixels = [0, 1, 0, 1, 1, 0, 1, 0]
    with pytest.raises(MeasureError):
        compare_frames(frame_rows(), read_model_rows(frame_text(pixels=pixels), first_reads=True), 8)


def test_too_few_frame_rows_fail():
    with pytest.raises(MeasureError):
        compare_frames(frame_rows(), read_model_rows(frame_text(count=7), first_reads=True), 8)
    with pytest.raises(MeasureError):
        compare_frames(frame_rows()[:7], read_model_rows(frame_text(), first_reads=True), 8)


@pytest.mark.parametrize("bad", [
    "row pixel=1 column_signal=0.5 column_reset=0.77 held_signal=0.5\n",
    "row pixel=1 column_signal=0.5 column_reset=0.77 held_signal=inf held_reset=0.77\n",
    "row pixel=one column_signal=0.5 column_reset=0.77 held_signal=0.5 held_reset=0.77\n",
])
def test_garbled_frame_rows_fail(bad):
    text = frame_text(count=7) + bad
    with pytest.raises(MeasureError):
        compare_frames(frame_rows(), read_model_rows(text, first_reads=True), 8)


# ------------------------------------------------------------------------------
# Signal hold after the row's step
# ------------------------------------------------------------------------------
HIGH = 1.2
STARTS = [2e-6 + 5e-6 * index for index in range(5)]
# the signal each row's hold moves to, down and up in turn
TARGETS = [0.6, 0.8, 0.5, 0.7, 0.4]
# the transistors start each row this much behind the model
LAG = 5e-9


def transistor_table():
    """Rows of 5 us whose hold moves linearly to its target over 2 us while
    shs is high, from the previous row's level; row k reads pixel k % 2."""
    time = np.arange(0, 27e-6, 10e-9)
    shs = np.zeros_like(time)
    row0 = np.zeros_like(time)
    hold = np.full_like(time, 0.9)
    level = 0.9
    for index, (start, target) in enumerate(zip(STARTS, TARGETS)):
        begin = start + LAG
        tracking = (time >= begin) & (time < begin + 3e-6)
        shs[tracking] = HIGH
        row0[time >= begin] = HIGH * (index % 2)
        after = time >= begin
        hold[after] = level + (target - level) * np.clip((time[after] - begin) / 2e-6, 0, 1)
        level = target
    return {"time": time, "v(shs)": shs, "v(row0)": row0, "v(hold_sig)": hold}


def hold_at(index, delay):
    """The transistor hold of row index at delay after the model's start."""
    level = TARGETS[index - 1] if index else 0.9
    return level + (TARGETS[index] - level) * min(max((delay - LAG) / 2e-6, 0), 1)


def probes_text(offsets, rows=range(5)):
    """Model probes that differ from the transistor hold by offsets[row][delay] volts."""
    lines = []
    for index in rows:
        for number, delay in enumerate(PROBE_DELAYS):
            value = hold_at(index, delay) + offsets.get(index, (0, 0, 0))[number]
            lines.append(f"probe pixel={index % 2} step={STARTS[index]:.9e} after={delay:.3e} hold_sig={value:.9f}")
    return "\n".join(lines) + "\n"


def test_steps_leave_out_the_first_reads_and_the_row_after():
    steps = read_model_steps(probes_text({}))
    assert [step.start for step in steps] == pytest.approx(STARTS[3:])
    assert [step.pixel for step in steps] == [1, 0]


def test_known_dynamic_difference_over_rising_and_falling_steps():
    # row 3 rises and row 4 falls; row 2 starts from a first read and is
    # left out, so its 5 mV counts for nothing
    offsets = {2: (5e-3, -5e-3, 5e-3), 3: (0.3e-3, 1.5e-3, -0.2e-3), 4: (0.0, -0.7e-3, 0.0)}
    figures = compare_dynamics(transistor_table(), read_model_steps(probes_text(offsets)), 3, HIGH)
    assert figures["dyn_diff_mv"] == pytest.approx(1.5, abs=1e-3)
    assert figures["dyn_diff_signed_mv"] == pytest.approx(1.5, abs=1e-3)
    assert figures["dyn_worst_step_us"] == pytest.approx(17.0)
    assert figures["dyn_worst_after_us"] == pytest.approx(0.6)
    assert figures["dyn_diff_300ns_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["dyn_diff_600ns_mv"] == pytest.approx(1.5, abs=1e-3)
    assert figures["dyn_diff_1000ns_mv"] == pytest.approx(0.2, abs=1e-3)
    assert [figures[f"dyn_step{index}_us"] for index in range(2)] == pytest.approx([17.0, 22.0])
    assert figures["dyn_steps_compared"] == 2


def test_hold_is_read_at_the_probes_after_the_step():
    # The hold moves 29.5 mV in each row's first 0.3 us and 30 mV more by
    # 0.6 us, so a read before the step, at another delay or on another edge
    # would differ by tens of mV from a model that copies it.
    assert hold_at(3, 0.3e-6) - 0.5 == pytest.approx(0.0295, abs=1e-9)
    assert hold_at(3, 0.6e-6) - hold_at(3, 0.3e-6) == pytest.approx(0.03, abs=1e-9)
    figures = compare_dynamics(transistor_table(), read_model_steps(probes_text({})), 3, HIGH)
    assert figures["dyn_diff_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, last", [(-0.9e-3, 0.4e-3), (0.4e-3, -0.9e-3)])
def test_worst_difference_in_either_order(first, last):
    offsets = {3: (first, 0.0, 0.0), 4: (0.0, 0.0, last)}
    figures = compare_dynamics(transistor_table(), read_model_steps(probes_text(offsets)), 3, HIGH)
    assert figures["dyn_diff_mv"] == pytest.approx(0.9, abs=1e-3)
    assert figures["dyn_diff_signed_mv"] == pytest.approx(-0.9, abs=1e-3)
    assert figures["dyn_worst_step_us"] == pytest.approx(17.0 if first < 0 else 22.0)


def test_row_cut_short_at_the_end_is_dropped():
    text = probes_text({}) + f"probe pixel=1 step={27e-6:.9e} after={0.3e-6:.3e} hold_sig=0.4\n"
    assert len(read_model_steps(text)) == 2


def test_rows_out_of_step_fail():
    table = transistor_table()
    late = [start + 0.2e-6 for start in STARTS]
    text = probes_text({}).replace(f"step={STARTS[3]:.9e}", f"step={late[3]:.9e}")
    with pytest.raises(MeasureError):
        compare_dynamics(table, read_model_steps(text), 3, HIGH)


def test_rows_must_read_the_same_pixel_in_both_runs():
    table = transistor_table()
    table["v(row0)"] = HIGH - table["v(row0)"]
    with pytest.raises(MeasureError):
        compare_dynamics(table, read_model_steps(probes_text({})), 3, HIGH)


def test_too_few_steps_fail():
    with pytest.raises(MeasureError):
        compare_dynamics(transistor_table(), read_model_steps(probes_text({}, rows=range(4))), 3, HIGH)
    with pytest.raises(MeasureError):
        compare_dynamics(transistor_table(), read_model_steps("model_end = 5e-05\n"), 3, HIGH)


def test_transistor_run_too_short_fails():
    table = {name: values[:2000] for name, values in transistor_table().items()}
    with pytest.raises(MeasureError):
        compare_dynamics(table, read_model_steps(probes_text({})), 3, HIGH)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("hold_sig=", "hold=", 1),
    lambda text: text.replace("after=6.000e-07 hold_sig=0.", "after=6.000e-07 hold_sig=nan", 1),
    lambda text: text.replace("after=6.000e-07 hold_sig=0.", "after=6.000e-07 hold_sig=x", 1),
    lambda text: text.replace("after=6.000e-07", "after=5.000e-07", 1),
    lambda text: "\n".join(line for number, line in enumerate(text.splitlines()) if number != 7) + "\n",
    lambda text: text + text.splitlines()[-1] + "\n",
    lambda text: text.replace("probe pixel=0", "probe pixel=1", 7),
])
def test_garbled_probes_fail(change):
    with pytest.raises(MeasureError):
        read_model_steps(change(probes_text({})))


def test_sample_lines_on_the_analog_supply():
    # shs swings to 0.9 V, row0 to 2 V: a mid-level from the logic supply never meets shs
    table = transistor_table()
    table["v(shs)"] = table["v(shs)"] * 0.9 / HIGH
    table["v(row0)"] = table["v(row0)"] * 2.0 / HIGH
    steps = read_model_steps(probes_text({}))
    assert compare_dynamics(table, steps, 3, 2.0, 0.9)["dyn_steps_compared"] == 2
    with pytest.raises(MeasureError):
        compare_dynamics(table, steps, 3, 2.0)
