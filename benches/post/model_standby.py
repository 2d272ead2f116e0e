# ==============================================================================
# model_standby.py   column supply, standby and wake for the model
# ==============================================================================

import pathlib
import re
import subprocess
import tempfile

import numpy as np

from tables import MeasureError, read_table, read_values
from waves import average, check_finished, crossings, last_outside, value_at

ROOT         = pathlib.Path(__file__).resolve().parents[2]
COLUMN_MODEL = ROOT / "model" / "column.sv"

WAVES = ["v(stby)", "v(shs)", "v(col)", "v(buf)", "i(vdd)", "i(vpix)"]
PLAN  = ["tstop", "row", "rows", "t_rows", "t_stby", "t_wake", "vdd_analog"]

# wake band around the output's final level
WAKE_BAND = 1e-3

# The final level is the output's value at the end of the run, so the wake
# must end this long before it for that value to count as settled.
WAKE_MARGIN = 2e-6

# standby current over the 2 us that end 0.1 us before stby falls
STANDBY_WINDOW = (2.1e-6, 0.1e-6)

# The buffer's output is pulled to ground in standby and must stand within
# this of it when stby falls, as the model's wake starts from 0 V.
GROUND_BAND = 10e-3

# the wake's slew is judged between these fractions of the final level
SLEW_FRACTIONS = (0.3, 0.7)

# frames of the average-power figure
FRAME_ROWS = 120
FRAME_RATE = 10.0


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def drawn(time, current, start, stop, name):
    """Mean current that a supply source delivers, from its ngspice branch
    current, which is negative while the source delivers."""
    amperes = -average(time, current, start, stop)
    if not amperes > 0:
        raise MeasureError(f"{name}: the supply delivers {amperes:.3g} A")
    return amperes


def single_edge(time, values, level, direction, name):
    found = crossings(time, values, level, direction)
    if len(found) != 1:
        raise MeasureError(f"{name} {'rises' if direction > 0 else 'falls'} {len(found)} times, not once")
    return found[0]


def wake(time, out, wake_at, band=WAKE_BAND, margin=WAKE_MARGIN):
    """Wake time, from stby falling to the output's staying within band of its
    level at the end of the run, and the start of its rise, where the line
    through its slew points meets ground, both in s after stby falls, and
    the slew in V/s."""
    start_level = value_at(time, out, wake_at - STANDBY_WINDOW[1])
    if abs(start_level) > GROUND_BAND:
        raise MeasureError(f"the output stands at {1e3 * start_level:.3g} mV when stby falls, not at ground")
    final = float(out[-1])
    if final < 10 * GROUND_BAND:
        raise MeasureError(f"the output ends at {1e3 * final:.3g} mV, so the buffer never woke")
    settled = last_outside(time, out - final, band, wake_at)
    if wake_at + settled > time[-1] - margin:
        raise MeasureError(f"the output is not settled {1e6 * margin:.3g} us before the end of the run")

    points = []
    for fraction in SLEW_FRACTIONS:
        found = [t for t in crossings(time, out, fraction * final, +1) if t > wake_at]
        if not found:
            raise MeasureError(f"the output never rises through {100 * fraction:.0f}% of its final level")
        points.append(found[0])
    slew = (SLEW_FRACTIONS[1] - SLEW_FRACTIONS[0]) * final / (points[1] - points[0])
    rise = points[0] - SLEW_FRACTIONS[0] * final / slew - wake_at
    if not 0 <= rise < settled:
        raise MeasureError(f"the wake's rise starts {1e6 * rise:.3g} us after stby falls, outside its "
                           f"{1e6 * settled:.3g} us wake")
    return settled, rise, slew


def standby_parameters(folder):
    """Model parameters and checks from the standby block run in folder."""
    plan = read_values(folder / "standby_plan.txt", PLAN)
    table = read_table(folder / "standby.txt", ["time"] + WAVES)
    time = table["time"]
    check_finished(time, plan["tstop"], "standby run")
    half = plan["vdd_analog"] / 2

    # whole rows after the first, each from its shs rise
    rows = int(plan["rows"])
    if rows < 2:
        raise MeasureError(f"the plan reads {rows} rows, and the first of them does not count")
    starts = crossings(time, table["v(shs)"], half, +1)
    sleeps = single_edge(time, table["v(stby)"], half, +1, "stby")
    wakes = single_edge(time, table["v(stby)"], half, -1, "stby")
    if len(starts) != rows:
        raise MeasureError(f"{len(starts)} rows, not {rows}")
    if not starts[-1] < sleeps < wakes:
        raise MeasureError("the rows, standby and the wake do not follow one another")
    if abs(sleeps - starts[-1] - plan["row"]) > 0.05 * plan["row"]:
        raise MeasureError("standby does not begin one row after the last row starts")
    active = drawn(time, table["i(vdd)"], starts[1], sleeps, "active column")
    pixel = drawn(time, table["i(vpix)"], starts[1], sleeps, "read pixel")

    # end of standby
    window = (wakes - STANDBY_WINDOW[0], wakes - STANDBY_WINDOW[1])
    standby = drawn(time, table["i(vdd)"], *window, "standby column")
    pixel_standby = drawn(time, table["i(vpix)"], *window, "pixel in reset")

    settled, rise, slew = wake(time, table["v(buf)"], wakes)
    parameters = {
        "active_current": active, "pixel_current": pixel, "standby_current": standby,
        "pixel_standby": pixel_standby, "wake_start": rise, "wake_time": settled,
    }
    checks = {"wake_slew_v_per_us": 1e-6 * slew, "wake_level_v": float(table["v(buf)"][-1])}
    return parameters, checks, plan["vdd_analog"]


# ------------------------------------------------------------------------------
# Average power from the model
# ------------------------------------------------------------------------------
POWER_BENCH = """`timescale 1ns/1ps
module average_power_tb;
    real pd0, pd1, column, buffer, hold_sig, hold_rst, cds;
    column_model model (
        .sel (1'b0), .pix_rst_n (1'b0), .shs (1'b0), .shr (1'b0), .row0 (1'b0), .hold (1'b0), .stby (1'b1),
        .light0 (0.0), .light1 (0.0), .pd0 (pd0), .pd1 (pd1), .column (column), .buffer (buffer),
        .hold_sig (hold_sig), .hold_rst (hold_rst), .cds (cds)
    );
    initial begin
        #1;
{lines}
        $finish;
    end
endmodule
"""

POWER_LINE = re.compile(r"^average_power rate=(\S+) watts=(\S+)$")


def average_power(params, rows, rates, supply):
    """Average supply power of one column in W at each frame rate, from the
    column model's own average_power() with the parameters in params."""
    rates = [float(rate) for rate in rates]
    if not rates:
        raise MeasureError("no frame rates given")
    lines = "\n".join(f'        $display("average_power rate=%.9e watts=%.9e", {rate:.9e}, '
                      f"model.average_power({int(rows)}, {rate:.9e}, {float(supply):.9e}));" for rate in rates)
    with tempfile.TemporaryDirectory() as scratch:
        bench = pathlib.Path(scratch) / "average_power_tb.sv"
        program = pathlib.Path(scratch) / "average_power.vvp"
        bench.write_text(POWER_BENCH.replace("{lines}", lines))
        try:
            compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(COLUMN_MODEL), str(bench)],
                                      capture_output=True, text=True)
            if compiled.returncode != 0:
                raise MeasureError("the model does not compile: " + compiled.stderr.strip()[:400])
            ran = subprocess.run(["vvp", "-n", str(program), f"+model_params={params}"],
                                 capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasureError(f"the model's average power can't be run: {error}") from None
    text = ran.stdout + ran.stderr
    if ran.returncode != 0 or "FATAL" in text.upper():
        raise MeasureError("the model's average power failed: " + text.strip()[:400])

    found = [POWER_LINE.match(line) for line in text.splitlines() if line.startswith("average_power")]
    if len(found) != len(rates) or not all(found):
        raise MeasureError("the model printed an unreadable average power")
    watts = [float(match.group(2)) for match in found]
    if not all(np.isfinite(watts)) or min(watts) <= 0:
        raise MeasureError("the model's average power is not a positive number")
    return watts
