# ==============================================================================
# model_compare.py   model rows against transistor rows
# ==============================================================================

import math
import re
from dataclasses import dataclass, field

from rows import Row, need_rows
from tables import MeasureError
from waves import crossings, value_at

ROW_LINE = re.compile(r"^row pixel=(\d+) column_signal=(\S+) column_reset=(\S+) "
                      r"held_signal=(\S+) held_reset=(\S+)\s*$")


def read_model_rows(text, first_reads=False):
    """Rows that the model printed, each pixel's first read left out unless
    first_reads is set."""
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
        if pixel not in seen and not first_reads:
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


# ------------------------------------------------------------------------------
# Frames with standby between
# ------------------------------------------------------------------------------
def compare_frames(transistor_rows, model_rows, count):
    """Worst difference of the settled CDS output over the frame bench's
    rows, model against transistors, in mV.

    transistor_rows are (start, CDS, pixel) as frame.rows_of gives them and
    model_rows every row that the model printed, first reads included. Both
    must hold exactly count rows, paired in order, each pair on one pixel.
    """
    for side, rows in (("transistors", transistor_rows), ("model", model_rows)):
        if len(rows) != count:
            raise MeasureError(f"the {side} read {len(rows)} frame rows, not {count}")

    differences, figures = [], {}
    for index, ((_, output, pixel), model) in enumerate(zip(transistor_rows, model_rows)):
        if pixel != model.pixel:
            raise MeasureError(f"frame row {index}: the model reads pixel {model.pixel}, "
                               f"the transistors pixel {pixel}")
        if not math.isfinite(output):
            raise MeasureError(f"frame row {index}: the transistors' CDS is not finite")
        differences.append(model.output - output)
        figures[f"frame_row{index}_mv"] = 1e3 * output
        figures[f"frame_row{index}_model_mv"] = 1e3 * model.output

    worst = max(range(count), key=lambda index: abs(differences[index]))
    return {"frame_diff_mv": 1e3 * abs(differences[worst]),
            "frame_diff_signed_mv": 1e3 * differences[worst],
            "frame_worst_row": worst,
            "frame_rows_compared": count,
            **figures}


# ------------------------------------------------------------------------------
# Signal hold after the row's step
# ------------------------------------------------------------------------------
PROBE_LINE = re.compile(r"^probe pixel=(\d+) step=(\S+) after=(\S+) hold_sig=(\S+)\s*$")

# delays after a row's start at which the signal hold is compared, in s
PROBE_DELAYS = (0.3e-6, 0.6e-6, 1.0e-6)

# The transistors start a row a few ns behind the model, after the bridges,
# gates and row drivers. A start further off than this means the two runs
# are not on the same clock.
START_MATCH = 50e-9


@dataclass
class Step:
    pixel: int
    start: float
    held: list = field(default_factory=lambda: [None] * len(PROBE_DELAYS))

    @property
    def complete(self):
        return all(value is not None for value in self.held)


def _delay_index(after, number):
    for index, delay in enumerate(PROBE_DELAYS):
        if abs(after - delay) < 1e-12:
            return index
    raise MeasureError(f"model probes line {number}: a probe {1e6 * after:.4g} us after the step was not asked for")


def read_model_steps(text):
    """Row starts that the model printed with its signal hold after each,
    each pixel's first read and the first row after them left out. Only the
    last row may lack probes, where the run's end cut it short, and it is
    then dropped."""
    steps = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("probe "):
            continue
        match = PROBE_LINE.match(line)
        if not match:
            raise MeasureError(f"model probes line {number} can't be read: {line!r}")
        try:
            start, after, held = (float(part) for part in match.groups()[1:])
        except ValueError:
            raise MeasureError(f"model probes line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in (start, after, held)):
            raise MeasureError(f"model probes line {number}: value not finite")
        pixel = int(match.group(1))
        if not steps or steps[-1].start != start:
            if steps and start <= steps[-1].start:
                raise MeasureError(f"model probes line {number}: the row starts go back in time")
            steps.append(Step(pixel, start))
        step = steps[-1]
        if step.pixel != pixel:
            raise MeasureError(f"model probes line {number}: pixel {pixel} in the row of pixel {step.pixel}")
        index = _delay_index(after, number)
        if step.held[index] is not None:
            raise MeasureError(f"model probes line {number}: probe given twice")
        step.held[index] = held

    for step in steps[:-1]:
        if not step.complete:
            raise MeasureError(f"the model's row from {1e6 * step.start:.4g} us lacks probes")
    if steps and not steps[-1].complete:
        steps.pop()

    # The first judged row's signal hold still carries a first read, whose
    # photodiode starts at its power-up level in the transistors and at
    # pd_reset_v in the model, so its step is left out.
    judged, seen, previous_judged = [], set(), False
    for step in steps:
        read_judged = step.pixel in seen
        if read_judged and previous_judged:
            judged.append(step)
        seen.add(step.pixel)
        previous_judged = read_judged
    return judged


def compare_dynamics(table, model_steps, count, logic_high, analog_high=None):
    """Worst difference of the signal hold, model against transistors, in mV,
    at each of PROBE_DELAYS after each judged row's start.

    Both runs are read at the model's times, so a delay that the model leaves
    out counts against it. Each transistor row must start within START_MATCH
    of the model's and read the same pixel. row0 swings on the logic supply
    and shs on the analog supply, which is the logic supply where analog_high
    is not given.
    """
    if len(model_steps) < count - 1:
        raise MeasureError(f"the model gave {len(model_steps)} row starts, need {count - 1}")
    time = table["time"]
    half = logic_high / 2
    sample_half = (logic_high if analog_high is None else analog_high) / 2
    starts = crossings(time, table["v(shs)"], sample_half, +1)

    differences, starts_us = [], {}
    for number, step in enumerate(model_steps):
        nearest = min(starts, key=lambda start: abs(start - step.start), default=None)
        if nearest is None or abs(nearest - step.start) > START_MATCH:
            raise MeasureError(f"no transistor row starts within {1e9 * START_MATCH:.0f} ns "
                               f"of the model's at {1e6 * step.start:.4g} us")
        pixel = int(value_at(time, table["v(row0)"], step.start + PROBE_DELAYS[0]) > half)
        if pixel != step.pixel:
            raise MeasureError(f"row from {1e6 * step.start:.4g} us: the model reads pixel {step.pixel}, "
                               f"the transistors pixel {pixel}")
        worst_here = 0.0
        for delay, model in zip(PROBE_DELAYS, step.held):
            transistor = value_at(time, table["v(hold_sig)"], step.start + delay)
            differences.append((model - transistor, step.start, delay))
            worst_here = max(worst_here, abs(model - transistor))
        starts_us[f"dyn_step{number}_us"] = 1e6 * step.start
        starts_us[f"dyn_step{number}_diff_mv"] = 1e3 * worst_here

    worst, start, delay = max(differences, key=lambda difference: abs(difference[0]))
    figures = {"dyn_diff_mv": 1e3 * abs(worst), "dyn_diff_signed_mv": 1e3 * worst}
    for probe in PROBE_DELAYS:
        at_probe = [abs(difference) for difference, _, after in differences if after == probe]
        figures[f"dyn_diff_{1e9 * probe:.0f}ns_mv"] = 1e3 * max(at_probe)
    figures.update({"dyn_worst_step_us": 1e6 * start, "dyn_worst_after_us": 1e6 * delay,
                    "dyn_steps_compared": len(model_steps)})
    figures.update(starts_us)
    return figures
