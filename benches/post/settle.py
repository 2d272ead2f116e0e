#!/usr/bin/env python3
# ==============================================================================
# settle.py   settling of pixel steps on the hold capacitor
# ==============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tables import MeasureError, read_table, read_values, report  # noqa: E402
from waves import check_finished, value_at  # noqa: E402

TOLERANCE = 1e-3
MIN_STEP = 0.3
STEP_MATCH = 0.01
# The column is read just before the select edge, which the bench puts at t0.
LEAD = 20e-9


def settle_step(time, column, hold, t0, final_after, check_at, direction):
    """Settling time in s and residue in V of one step starting at t0."""
    column_before = value_at(time, column, t0 - LEAD)
    hold_before = value_at(time, hold, t0 - LEAD)
    column_final = value_at(time, column, t0 + final_after)
    final = value_at(time, hold, t0 + final_after)

    column_step = column_final - column_before
    held_step = final - hold_before
    if direction * column_step < MIN_STEP:
        raise MeasureError(f"column step {1e3 * column_step:.1f} mV, need {'+' if direction > 0 else '-'}{1e3 * MIN_STEP:.0f} mV")
    if abs(held_step - column_step) > STEP_MATCH * abs(column_step):
        raise MeasureError(f"held step {1e3 * held_step:.1f} mV against column step {1e3 * column_step:.1f} mV")

    window = (time >= t0) & (time <= t0 + final_after)
    try:
        seconds = last_outside(time[window], hold[window] - final, t0)
    except MeasureError:
        raise MeasureError("hold never left the 1 mV band") from None
    residue = abs(value_at(time, hold, t0 + check_at) - final)
    return seconds, residue, column_step


def last_outside(time, error, t0):
    """Last time after t0 at which |error| leaves the 1 mV band, in s after t0."""
    outside = np.nonzero(np.abs(error) > TOLERANCE)[0]
    if len(outside) == 0:
        raise MeasureError("the error never left the 1 mV band")
    last = outside[-1]
    if last + 1 < len(time):
        magnitude = np.abs(error)
        fraction = (magnitude[last] - TOLERANCE) / (magnitude[last] - magnitude[last + 1])
        return time[last] + fraction * (time[last + 1] - time[last]) - t0
    return time[last] - t0


def track_step(time, column, hold, t0, final_after):
    """Buffer's own settling in s: hold minus column within 1 mV of its final difference.

    The column's slow drift after a step (leakage at hot corners) moves the
    column and the hold together, so it is left out of this figure.
    """
    window = (time >= t0) & (time <= t0 + final_after)
    difference = hold[window] - column[window]
    final = value_at(time, hold, t0 + final_after) - value_at(time, column, t0 + final_after)
    return last_outside(time[window], difference - final, t0)


def measure(table, plan):
    """Worst rise and fall times (us) and residue (mV) over the planned steps."""
    results = {"rise": [], "fall": []}
    tracking = {"rise": [], "fall": []}
    residues, steps = [], []
    for name, t0 in plan.items():
        direction, _, place = name.partition("_")
        if direction not in results or not place:
            continue
        for node in (f"v(col_{place})", f"v(hold_{place})"):
            if node not in table:
                raise MeasureError(f"no column {node}")
        seconds, residue, step = settle_step(
            table["time"], table[f"v(col_{place})"], table[f"v(hold_{place})"], t0,
            plan["final_after"], plan["check_at"], +1 if direction == "rise" else -1)
        results[direction].append(seconds)
        tracking[direction].append(track_step(
            table["time"], table[f"v(col_{place})"], table[f"v(hold_{place})"], t0,
            plan["final_after"]))
        residues.append(residue)
        steps.append(abs(step))
    if not results["rise"] or not results["fall"]:
        raise MeasureError("the plan needs rising and falling steps")
    return {
        "rise_us": 1e6 * max(results["rise"]),
        "fall_us": 1e6 * max(results["fall"]),
        "buffer_rise_us": 1e6 * max(tracking["rise"]),
        "buffer_fall_us": 1e6 * max(tracking["fall"]),
        "residue_mv": 1e3 * max(residues),
        "step_min_v": min(steps),
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))

    def compute():
        plan = read_values(folder / "settle_plan.txt", ["tstop", "final_after", "check_at"])
        table = read_table(folder / "settle.txt", ["time"])
        check_finished(table["time"], plan["tstop"], "settle")
        return measure(table, plan)

    return report("settle", compute)


if __name__ == "__main__":
    sys.exit(main())
