# ==============================================================================
# model_compare.py   model rows against transistor rows
# ==============================================================================

import math
import re

from rows import Row, need_rows
from tables import MeasureError

ROW_LINE = re.compile(r"^row pixel=(\d+) column_signal=(\S+) column_reset=(\S+) "
                      r"held_signal=(\S+) held_reset=(\S+)\s*$")


def read_model_rows(text):
    """Rows that the model printed, each pixel's first read left out."""
    rows, seen = [], set()
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise MeasureError(f"model rows line {number} can't be read: {line!r}")
        try:
            values = [float(field) for field in match.groups()[1:]]
        except ValueError:
            raise MeasureError(f"model rows line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"model rows line {number}: value not finite")
        pixel = int(match.group(1))
        if pixel not in seen:
            seen.add(pixel)
            continue
        rows.append(Row(pixel, *values))
    return rows


def compare(transistor_rows, model_rows, count):
    """Worst difference of the settled CDS output, model against transistors, in mV.

    The model ends where the transistor run ends, so it may hold one row that
    the transistor reader left out for lack of a settled hold; rows are paired
    in order and each pair must read the same pixel.
    """
    need_rows(transistor_rows, count)
    if len(model_rows) < len(transistor_rows):
        raise MeasureError(f"the model gave {len(model_rows)} rows, the transistors {len(transistor_rows)}")
    differences = []
    for index, (transistor, model) in enumerate(zip(transistor_rows, model_rows)):
        if transistor.pixel != model.pixel:
            raise MeasureError(f"row {index}: the model reads pixel {model.pixel}, "
                               f"the transistors pixel {transistor.pixel}")
        differences.append(model.output - transistor.output)
    worst = max(differences, key=abs)
    return {
        "cds_diff_mv": 1e3 * abs(worst),
        "cds_diff_signed_mv": 1e3 * worst,
        "cds_max_mv": 1e3 * max(row.output for row in transistor_rows),
        "rows_compared": len(differences),
    }
