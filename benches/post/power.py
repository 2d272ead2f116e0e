#!/usr/bin/env python3
# ==============================================================================
# power.py   analog supply power over whole rows
# ==============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tables import MeasureError, read_table, read_values, report  # noqa: E402
from waves import average, check_finished, crossings  # noqa: E402

# The row selects change over with real edges, so both may be high for a few ns.
SELECT_GAP_LIMIT = 0.01


def row_power(table, min_rows):
    """Mean analog power in uW from the second row start to the last one."""
    time = table["time"]
    half = np.median(table["v(vdd)"]) / 2
    starts = crossings(time, table["v(shs)"], half, +1)
    if len(starts) < min_rows + 2:
        raise MeasureError(f"{len(starts)} row starts, need {min_rows + 2}")

    # first row discarded, whole rows only
    start, stop = starts[1], starts[-1]
    rows = len(starts) - 2

    # row lines swing on the analog supply, and a row is read while its sel_n is low
    selected = np.minimum(table["v(sel0_n)"], table["v(sel1_n)"]) < half
    window = (time >= start) & (time <= stop)
    idle = average(time, (~selected).astype(float), start, stop)
    if not np.any(window) or idle > SELECT_GAP_LIMIT:
        raise MeasureError(f"no row selected for {100 * idle:.2f}% of the window")

    power = -table["v(vdd)"] * table["i(vdd)"]
    microwatts = 1e6 * average(time, power, start, stop)
    if microwatts <= 0:
        raise MeasureError(f"supply delivers {microwatts:.3g} uW")
    return microwatts, rows


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))

    def compute():
        plan = read_values(folder / "power_plan.txt", ["tstop", "rows"])
        table = read_table(folder / "power.txt", ["time", "v(vdd)", "i(vdd)", "v(shs)", "v(sel0_n)", "v(sel1_n)"])
        check_finished(table["time"], plan["tstop"], "power")
        microwatts, rows = row_power(table, int(plan["rows"]))
        return {"total_uw": microwatts, "rows_averaged": rows}

    return report("power", compute)


if __name__ == "__main__":
    sys.exit(main())
