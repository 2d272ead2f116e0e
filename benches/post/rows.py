# ==============================================================================
# rows.py   column and held values of each sequencer row
# ==============================================================================

import os
import pathlib
from dataclasses import dataclass

from tables import MeasureError, read_table, read_values, report
from waves import check_finished, crossings, value_at

WAVES = ["v(col)", "v(hold_sig)", "v(hold_rst)", "v(shs)", "v(shr)", "v(row0)"]

# The held values are read between shr falling (tick 66) and the next row (tick 70).
HOLD_READ_DELAY = 0.2e-6


@dataclass
class Row:
    pixel: int
    column_signal: float
    column_reset: float
    held_signal: float
    held_reset: float

    @property
    def difference(self):
        return self.column_reset - self.column_signal

    @property
    def output(self):
        return self.held_reset - self.held_signal


def read_rows(table, logic_high, analog_high=None):
    """Every complete row, each pixel's first read left out.

    row0 swings on the logic supply and the sample lines on the analog supply,
    which is the logic supply where analog_high is not given.
    """
    time = table["time"]
    half = logic_high / 2
    sample_half = (logic_high if analog_high is None else analog_high) / 2
    signal_samples = crossings(time, table["v(shs)"], sample_half, -1)
    reset_samples = crossings(time, table["v(shr)"], sample_half, -1)

    rows, seen = [], set()
    for t_signal in signal_samples:
        later = [t for t in reset_samples if t > t_signal]
        if not later or later[0] + HOLD_READ_DELAY > time[-1]:
            break
        t_reset = later[0]
        pixel = int(value_at(time, table["v(row0)"], t_signal) > half)
        if pixel not in seen:
            seen.add(pixel)
            continue
        read_at = t_reset + HOLD_READ_DELAY
        rows.append(Row(
            pixel=pixel,
            column_signal=value_at(time, table["v(col)"], t_signal),
            column_reset=value_at(time, table["v(col)"], t_reset),
            held_signal=value_at(time, table["v(hold_sig)"], read_at),
            held_reset=value_at(time, table["v(hold_rst)"], read_at),
        ))
    return rows


def need_rows(rows, count):
    if len(rows) < count:
        raise MeasureError(f"{len(rows)} rows judged, need {count}")


def run(bench, measure):
    """Read a row bench's plan and waveforms from $SIGNOFF_DIR and print its figures."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))

    def compute():
        plan = read_values(folder / f"{bench}_plan.txt", ["tstop", "rows", "vdd_logic", "vdd_analog"])
        table = read_table(folder / f"{bench}.txt", ["time"] + WAVES)
        check_finished(table["time"], plan["tstop"], bench)
        return measure(read_rows(table, plan["vdd_logic"], plan["vdd_analog"]), int(plan["rows"]))

    return report(bench, compute)
