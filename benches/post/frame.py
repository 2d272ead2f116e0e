#!/usr/bin/env python3
# ==============================================================================
# frame.py   standby current, wake and first reads of the frame bench
# ==============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tables import MeasureError, read_table, read_values, report  # noqa: E402
from waves import average, check_finished, crossings, last_outside, value_at  # noqa: E402

TICKS = 70
# the lead-in's pixel is reset from here on as a read row's is
RESET_FALL = 31
READ_AFTER = 200e-9
TOLERANCE = 1e-3
SLEW_BAND = 10e-3
BIAS_BAND = 0.02
# rows a frame, from the sequencer's build, and pixels on the column
ROWS = 4
PIXELS = 2
# The row line is read this long after shs rises, once the row has settled.
ROW_PROBE = 1e-6
# A lit pixel's steady read must exceed every dark one's by this much, so
# that a column that reads no light can't match its first reads.
LIGHT_FLOOR = 20e-3
# the output has started to rise once it passes a tenth of its woken level
RISE_FRACTION = 0.1
# standby current over the microsecond that ends 0.1 us before stby falls
STANDBY_WINDOW = (1.1e-6, 0.1e-6)
# The still part of the lead-in, its pixel held in reset, is judged against
# its own level just before a read row's reset would begin, so a wake that
# ends within about 0.5 us of it reads a little short. Each later tick is
# judged against the same tick of a steady row of the same pixel and light,
# with the same shutter, where the pixels have the same history.
STATIC_END = RESET_FALL - 0.5
# The wake is judged over the lead-in. From the first row on, the first hold's
# charge sharing differs from a steady row's, because that hold has sat
# through standby, so it would read as wake.
COMPARE_END = TICKS - 1
# A sample switch's edge kicks the output for some tens of ns, and the lead-in
# has no samples, so the output is not judged this close to any such edge in
# either waveform.
EDGE_GUARD = 100e-9
WAVES = ["v(stby)", "v(shs)", "v(shr)", "v(row0)", "v(buf)", "v(ibias_buf)", "v(hold_sig)", "v(hold_rst)",
         "i(vdd)", "i(vpix)"]


def pixel_at(table, when, logic_mid):
    """Pixel that the decoder reads at when: 1 while row0 is high."""
    return int(value_at(table["time"], table["v(row0)"], when) > logic_mid)


def rows_of(table, mid, logic_mid):
    """Start (shs rise), CDS in V and pixel of every row, in order."""
    time = table["time"]
    starts = crossings(time, table["v(shs)"], mid, +1)
    holds = crossings(time, table["v(shr)"], mid, -1)
    rows = []
    for number, start in enumerate(starts):
        after = [held for held in holds if held > start]
        last = number == len(starts) - 1
        # the run may stop in a row that began after the last one it needs
        if last and (not after or after[0] + READ_AFTER > time[-1]):
            break
        if not after or (number + 1 < len(starts) and after[0] > starts[number + 1]):
            raise MeasureError(f"the row starting at {1e6 * start:.2f} us is never held")
        read = after[0] + READ_AFTER
        rows.append((start, value_at(time, table["v(hold_rst)"], read)
                     - value_at(time, table["v(hold_sig)"], read), pixel_at(table, start + ROW_PROBE, logic_mid)))
    return rows


def first_reads(frames, lit):
    """Each pixel's first read after standby against its second read of the
    same frame, at the same light: the worst error in V over every frame and
    pixel, dark and lit apart, and the second reads' CDS."""
    errors = {False: [], True: []}
    steady = {False: [], True: []}
    for frame, lit_pixel in zip(frames, lit):
        for pixel in range(PIXELS):
            first, second = frame[pixel][1], frame[pixel + PIXELS][1]
            errors[pixel == lit_pixel].append(abs(first - second))
            steady[pixel == lit_pixel].append(second)
    if min(steady[True]) - max(steady[False]) < LIGHT_FLOOR:
        raise MeasureError(f"the lit reads ({1e3 * min(steady[True]):.1f} mV) lie within "
                           f"{1e3 * LIGHT_FLOOR:.0f} mV of the dark ones ({1e3 * max(steady[False]):.1f} mV)")
    return errors, steady


def measure(table, plan):
    time = table["time"]
    row = plan["row"]
    tick = row / TICKS
    mid = 0.5 * plan["vdd_analog"]
    logic_mid = 0.5 * plan["vdd_logic"]

    falls = [fall for fall in crossings(time, table["v(stby)"], mid, -1) if fall > plan["t_start2"]]
    if not falls:
        raise MeasureError("stby never fell after the second start")
    wake = falls[0]

    rows = rows_of(table, mid, logic_mid)
    frames = [[entry for entry in rows if entry[0] < wake], [entry for entry in rows if entry[0] > wake]]
    if [len(frame) for frame in frames] != [ROWS, ROWS]:
        raise MeasureError(f"{len(frames[0])} rows before standby and {len(frames[1])} after it, "
                           f"need {ROWS} and {ROWS}")
    for frame in frames:
        if [entry[2] for entry in frame] != [number % PIXELS for number in range(ROWS)]:
            raise MeasureError("the rows of a frame do not read the pixels in turn from pixel 0")
    if abs(frames[1][0][0] - wake - row) > tick:
        raise MeasureError(f"the first row starts {1e6 * (frames[1][0][0] - wake):.2f} us after "
                           "stby falls, not one row")
    if not frames[0][-1][0] + row < plan["t_swap"] < wake:
        raise MeasureError("the lights do not swap in standby")

    start, stop = wake - STANDBY_WINDOW[0], wake - STANDBY_WINDOW[1]
    standby = average(time, table["i(vdd)"], start, stop)
    pixel = average(time, table["i(vpix)"], start, stop)
    figures = {"standby_na": 1e9 * abs(standby), "pixel_standby_na": 1e9 * abs(pixel) / PIXELS}

    # pixel 1 is lit in the first frame and pixel 0 in the second
    errors, steady = first_reads(frames, [1, 0])
    figures.update({
        "cds_dark_mv": 1e3 * max(abs(value) for value in steady[False]),
        "cds_lit_mv": 1e3 * min(steady[True]),
        "first_dark_mv": 1e3 * max(errors[False]),
        "first_lit_mv": 1e3 * max(errors[True]),
        "first_row_mv": 1e3 * max(errors[False] + errors[True]),
    })

    # A column that never wakes still has a standby current to judge, so the
    # wake's figures are left out alone and their reason printed. The lead-in
    # addresses the last row, so it is compared with that row's read.
    lead_in = frames[1][0][0] - row
    reference = frames[1][-1][0]
    try:
        figures.update(wake_figures(table, wake, lead_in, reference, tick, mid))
    except MeasureError as error:
        print(f"frame: {error}", file=sys.stderr)
    return figures


def wake_error(table, wake, lead_in, steady, tick, mid):
    """Output error from stby falling to the lead-in's last tick.

    lead_in and steady are the starts of the lead-in and of a steady row.
    """
    time = table["time"]
    output = table["v(buf)"]
    first = lead_in + TICKS * tick
    window = (time >= wake) & (time <= lead_in + COMPARE_END * tick)
    sample = time[window]

    static = value_at(time, output, lead_in + STATIC_END * tick)
    reference = np.full(len(sample), static)
    mapped = sample.copy()
    released = (sample >= lead_in + RESET_FALL * tick) & (sample < first)
    mapped[released] = sample[released] - lead_in + steady
    reference[released] = np.interp(mapped[released], time, output)

    edges = np.array(sorted(edge for line in ("v(shs)", "v(shr)") for direction in (+1, -1)
                            for edge in crossings(time, table[line], mid, direction)))
    keep = np.ones(len(sample), dtype=bool)
    for points in (sample, mapped):
        if len(edges):
            nearest = np.abs(points[:, None] - edges[None, :]).min(axis=1)
            keep &= nearest > EDGE_GUARD
    return sample[keep], (output[window] - reference)[keep]


def wake_figures(table, wake, lead_in, steady, tick, mid):
    """Wake, its milestones from stby falling, in us."""
    time = table["time"]
    sample, error = wake_error(table, wake, lead_in, steady, tick, mid)
    wake_seconds = last_outside(sample, error, TOLERANCE, wake)
    slew_seconds = last_outside(sample, error, SLEW_BAND, wake)

    output = table["v(buf)"]
    woken = value_at(time, output, lead_in + COMPARE_END * tick)
    rising = [when for when in crossings(time, output, RISE_FRACTION * woken, +1) if when > wake]
    if not rising:
        raise MeasureError("the output never rose after stby fell")
    rise_seconds = rising[0] - wake

    bias = table["v(ibias_buf)"]
    bias_final = value_at(time, bias, lead_in + STATIC_END * tick)
    bias_window = (time >= wake) & (time <= lead_in + STATIC_END * tick)
    bias_seconds = last_outside(time[bias_window], bias[bias_window] - bias_final,
                                BIAS_BAND * abs(bias_final), wake)
    return {
        "wake_us": 1e6 * wake_seconds,
        "wake_rise_us": 1e6 * rise_seconds,
        "wake_slew_us": 1e6 * slew_seconds,
        "wake_bias_us": 1e6 * bias_seconds,
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))

    def compute():
        plan = read_values(folder / "frame_plan.txt",
                           ["tstop", "t_start2", "t_swap", "light", "row", "vdd_analog", "vdd_logic"])
        table = read_table(folder / "frame.txt", ["time"] + WAVES)
        check_finished(table["time"], plan["tstop"], "frame")
        return measure(table, plan)

    return report("frame", compute)


if __name__ == "__main__":
    sys.exit(main())
