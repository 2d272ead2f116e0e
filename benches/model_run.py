#!/usr/bin/env python3
# ==============================================================================
# model_run.py   model parameters, model rows and transistor rows
# ==============================================================================

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import frame as frame_bench  # noqa: E402
import light as light_schedule  # noqa: E402
import model_fit as fit  # noqa: E402
import model_standby as standby  # noqa: E402
from loop_run import NetlistError, environment, simulate  # noqa: E402
from model_compare import (PROBE_DELAYS, compare, compare_dynamics, compare_frames, read_model_rows,  # noqa: E402
                           read_model_steps)
from rows import WAVES, read_rows  # noqa: E402
from tables import MeasureError, read_table, read_values, report  # noqa: E402
from waves import check_finished, crossings, value_at  # noqa: E402

PIXEL_DECK   = ROOT / "benches" / "model" / "pixel.sp"
BUFFER_DECK  = ROOT / "benches" / "model" / "buffer.sp"
STANDBY_DECK = ROOT / "benches" / "model" / "standby.sp"
COLUMN_DECK  = ROOT / "benches" / "column.sp"
COLUMN_BENCH = ROOT / "benches" / "column_bench.spice"
FRAME_DECK   = ROOT / "benches" / "frame.sp"
MODEL_FILES  = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "column.sv", ROOT / "model" / "rows_tb.sv"]
FRAME_FILES  = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "column.sv", ROOT / "model" / "frames_tb.sv"]
STDCELLS     = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INCLUDE      = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)

# The follower fit stops where the column nears the rated 0.15 V floor.
COLUMN_FLOOR = 0.12

# The dark hold's slope starts this long after the pixel is reselected. The
# column falls from the other row's level at the column source's slew, and
# the follower couples that fall into the photodiode until it has settled,
# which takes 0.8 us after the brightest cycle.
HOLD_SETTLE = 1.0e-6

# Photodiode b's tail is read from 3 mV down to 0.3 mV above its settled
# level, below the column's slew and above its slower residue.
SETTLE_HIGH = 3e-3
SETTLE_LOW  = 0.3e-3

# waves of the buffer run
BUFFER_WAVES = ["v(in)", "v(out)", "v(hold_sig)", "v(ctl_sig)", "v(row_col)", "v(row_out)", "v(row_hold)",
                "v(ctl_row)"]

# The switch fit starts this long into the ramp, once the follower's own
# step response to the ramp's corner has died out.
RAMP_SETTLE = 0.3e-6

# Rows after the one that charges the hold above the column, and the span
# of each that the fit reads, from ROW_LEAD model steps before its switch
# closes. The follower's steps are read over STEP_SPAN.
ROWS      = 5
ROW_LEAD  = 20
ROW_SPAN  = 1.3e-6
STEP_SPAN = 1.5e-6

# The fit leaves out each row's first 0.12 us, in which the hold shares its
# charge with the output node and the output stage's gate follows through
# the zero resistor. The model has neither node, so it can't follow there.
ROW_SHARING = 0.12e-6

# First guesses of the output stage's exponential slope, near n kT/q, and of
# its conductance over its sink current, in 1/V.
STAGE_SLOPE       = 0.04
STAGE_CONDUCTANCE = 0.1

# Column falls are read from the end of their 5 ns input edge for FALL_SPAN.
EDGE      = 5e-9
FALL_SPAN = 1.5e-6

# The frame bench reads two frames, and the model bench takes its times and
# light from these .param lines of its deck.
FRAMES       = 2
FRAME_PARAMS = ["ramp", "t_reset", "t_start1", "t_start2", "t_swap", "light", "t_stop"]

# Parameters in SI units, and how each is printed as a figure.
PRINTED = [
    ("pd_reset_v",      "pd_reset_v",             1.0),
    ("c_pd",            "c_pd_ff",                1e15),
    ("c_pd_slope",      "c_pd_slope_ff_per_v",    1e15),
    ("i_dark",          "i_dark_fa",              1e15),
    ("i_dark_slope",    "i_dark_slope_fa_per_v",  1e15),
    ("col_line_v",      "col_line_v",             1.0),
    ("sf_gain",         "sf_gain",                1.0),
    ("sf_curve",        "sf_curve_per_v",         1.0),
    ("col_tau",         "col_tau_ns",             1e9),
    ("col_slew",        "col_slew_v_per_us",      1e-6),
    ("col_slew_level",  "col_slew_level_v",       1.0),
    ("col_slew_slope",  "col_slew_slope_per_v",   1.0),
    ("buf_offset",      "buf_offset_mv",          1e3),
    ("buf_gain",        "buf_gain",               1.0),
    ("buf_tau",         "buf_tau_ns",             1e9),
    ("buf_slew_rise",   "buf_slew_rise_v_per_us", 1e-6),
    ("buf_slew_fall",   "buf_slew_fall_v_per_us", 1e-6),
    ("buf_slew_slope",  "buf_slew_slope_per_v",   1.0),
    ("buf_zero",        "buf_zero_ns",            1e9),
    ("buf_lag",         "buf_lag_ns",             1e9),
    ("out_sink",        "out_sink_ua",            1e6),
    ("out_slope",       "out_slope_mv",           1e3),
    ("out_conductance", "out_conductance_per_v",  1.0),
    ("sw_log0",         "sw_log0",                1.0),
    ("sw_log1",         "sw_log1_per_v",          1.0),
    ("sw_log2",         "sw_log2_per_v2",         1.0),
    ("sw_log3",         "sw_log3_per_v3",         1.0),
    ("inj_offset",      "inj_offset_mv",          1e3),
    ("inj_slope",       "inj_slope",              1.0),
    ("active_current",  "active_ua",              1e6),
    ("pixel_current",   "pixel_ua",               1e6),
    ("standby_current", "standby_na",             1e9),
    ("pixel_standby",   "pixel_standby_na",       1e9),
    ("wake_start",      "wake_start_us",          1e6),
    ("wake_time",       "wake_us",                1e6),
]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def with_includes(deck_text, includes, folder):
    """The deck with includes below its title line, and each $ROOT include
    replaced by a copy in folder whose own $ROOT references are resolved."""
    lines = deck_text.splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            source = ROOT / match.group(1)
            if not source.is_file():
                raise NetlistError(f"included file {source} not found")
            copy = folder / source.name
            copy.write_text(source.read_text().replace("$ROOT", str(ROOT)))
            line = f".include {copy}"
        body.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join([lines[0]] + [f".include {path}" for path in includes] + body) + "\n"


def run_deck(folder, name, deck_text, includes):
    errors = simulate(folder, with_includes(deck_text, includes, folder), name)
    if errors:
        raise MeasureError(f"{name} run failed: " + "; ".join(errors[:5]))


def column_deck(text):
    """The column bench's deck, which must write the table that rows.py reads."""
    if "wrdata column.txt" not in text:
        raise MeasureError("the column deck writes no column.txt")
    return text


def frame_deck(text):
    """The frame bench's deck, which must write the table that frame.py reads."""
    if "wrdata frame.txt" not in text:
        raise MeasureError("the frame deck writes no frame.txt")
    return text


def frame_times(text):
    """Times in s and light in A of the frame deck, from its .param lines."""
    names = {}
    for line in text.splitlines():
        match = light_schedule.PARAM.match(line)
        if match:
            names[match.group(1).lower()] = light_schedule.evaluate(match.group(2), names)
    missing = [name for name in FRAME_PARAMS if name not in names]
    if missing:
        raise MeasureError("the frame deck gives no " + ", ".join(missing))
    return {name: names[name] for name in FRAME_PARAMS}


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def pixel_parameters(folder):
    plan = read_values(folder / "pixel_plan.txt",
                       ["tstop", "t_down", "t_up", "sweep", "t_fall", "t_rise", "t_small", "t_back",
                        "t_first", "period", "lit", "cycles", "i_step", "t_sig", "t_rst"])
    table = read_table(folder / "pixel.txt", ["time", "v(pda)", "v(cola)", "v(bufa)", "v(pdb)"])
    time = table["time"]
    check_finished(time, plan["tstop"], "pixel run")

    # Photodiode b, read as the column reads it: its reset level 6.6 us into
    # each read, its signal 3 us into the next read, after integrating cycle
    # k's light for 7 us while the other row was read. Between reselection
    # and the signal's sample it holds in the dark, which gives the dark
    # discharge at each cycle's level.
    cycles = int(plan["cycles"])
    first, period, pd = plan["t_first"], plan["period"], table["v(pdb)"]
    resets, signals, charges, windows, holds, rates = [], [], [], [], [], []
    for k in range(cycles):
        start = first + k * period
        reselect = start + plan["lit"]
        windows.append((start - plan["lit"] + plan["t_rst"], reselect + plan["t_sig"]))
        resets.append(value_at(time, pd, windows[-1][0]))
        signals.append(value_at(time, pd, windows[-1][1]))
        charges.append(k * plan["i_step"] * plan["lit"])
        holds.append(value_at(time, pd, reselect + HOLD_SETTLE))
        rates.append(fit.drop_rate(time, pd, reselect + HOLD_SETTLE, windows[-1][1]))
    pd_reset = float(np.mean(resets))
    reset_spread = 1e3 * float(np.ptp(resets))
    dark_time = windows[0][1] - windows[0][0]
    rate0, rate1 = fit.fit_dark([pd_reset - v for v in holds], rates)
    dark_drops = [rate0 * dark_time + rate1 * fit.drop_area(time, pd, pd_reset, *window) for window in windows]
    c_pd, c_pd_slope, charge_residual = fit.fit_charge(
        [pd_reset - v for v in resets], [pd_reset - v for v in signals], charges, dark_drops)
    # the discharge current c(d) r(d), to first order in the drop d
    i_dark = c_pd * rate0
    i_dark_slope = c_pd * rate1 + c_pd_slope * rate0

    # follower transfer from the two sweeps
    down = (plan["t_down"], plan["t_down"] + plan["sweep"])
    up = (plan["t_up"], plan["t_up"] + plan["sweep"])
    pd_grid, column = fit.sweep_average(time, table["v(pda)"], table["v(cola)"], down, up)
    follower = fit.fit_follower(pd_grid, column, pd_reset, COLUMN_FLOOR)

    # Column settling. The slew comes from the driven fall of column a. The
    # time constant comes from photodiode b after each reselection, because
    # a floating photodiode follows its column through the follower's gate
    # capacitance, as in the column, and slows the column's tail by about a
    # quarter against a driven one. Its excess over its settled level decays
    # with the column's.
    col_slew = fit.step_slew(time, table["v(cola)"], plan["t_fall"], plan["t_rise"], "column fall")
    driven_tau = np.mean([
        fit.step_tau(time, table["v(cola)"], plan["t_small"], plan["t_back"], "column small fall"),
        fit.step_tau(time, table["v(cola)"], plan["t_back"], plan["tstop"], "column small rise"),
    ])
    col_tau = np.mean([
        fit.settling_tau(time, pd, first + k * period + plan["lit"], first + k * period + plan["lit"] + HOLD_SETTLE,
                         SETTLE_LOW, SETTLE_HIGH, f"photodiode b after reselection {k}")
        for k in range(cycles)])

    parameters = {
        "pd_reset_v": pd_reset, "c_pd": c_pd, "c_pd_slope": c_pd_slope, "i_dark": i_dark,
        "i_dark_slope": i_dark_slope,
        "col_line_v": follower["col_line_v"], "sf_gain": follower["sf_gain"],
        "sf_curve": follower["sf_curve"], "col_tau": float(col_tau), "col_slew": col_slew,
    }
    checks = {"sf_fit_residual_mv": follower["sf_fit_residual_mv"],
              "sf_fit_span_v": follower["sf_fit_span_v"],
              "pd_reset_spread_mv": reset_spread,
              "charge_fit_residual_fc": 1e15 * charge_residual,
              "col_driven_tau_ns": 1e9 * float(driven_tau)}
    return parameters, checks


def buffer_parameters(folder, reference):
    """Follower, sample switch and output stage parameters from the buffer
    run, with the column's reset level reference."""
    plan = read_values(folder / "buffer_plan.txt",
                       ["tstop", "small", "large", "t_up", "t_down", "t_fall", "t_rise",
                        "t_level", "dwell", "t_open", "t_rows", "period", "t_track", "t_ramp", "t_floor"])
    table = read_table(folder / "buffer.txt", ["time"] + BUFFER_WAVES)
    time, out = table["time"], table["v(out)"]
    check_finished(time, plan["tstop"], "buffer run")

    step_tau = np.mean([
        fit.step_tau(time, out, plan["t_up"], plan["t_down"], "follower small rise"),
        fit.step_tau(time, out, plan["t_down"], plan["t_fall"] - 3e-6, "follower small fall"),
    ])
    slew_fall = fit.step_slew(time, out, plan["t_fall"], plan["t_rise"], "follower fall")
    slew_rise = fit.step_slew(time, out, plan["t_rise"], plan["t_level"], "follower rise")

    # levels: follower input and output just before the switch opens, and the
    # held step 0.4 us after
    inputs, outputs, held, steps = [], [], [], []
    for index in range(5):
        opens = plan["t_level"] + index * plan["dwell"] + plan["t_open"]
        before = opens - fit.BEFORE
        inputs.append(value_at(time, table["v(in)"], before))
        outputs.append(value_at(time, out, before))
        hold = value_at(time, table["v(hold_sig)"], opens + 0.4e-6)
        held.append(value_at(time, table["v(hold_sig)"], before))
        steps.append(hold - held[-1])
    buf_offset, buf_gain = fit.fit_line(inputs, outputs, "follower levels")
    inj_offset, inj_slope = fit.fit_line(held, steps, "switch injection")

    # switch conductance from the ramp, once the hold's lag has built up
    switch, switch_error = fit.switch_conductance(time, out, table["v(hold_sig)"],
                                                  plan["t_ramp"] + RAMP_SETTLE, plan["t_floor"])

    # Miller node, first stage and output stage from the column rows, each
    # from ROW_LEAD model steps before its switch closes. The rows only fall,
    # so the rise slew comes from the follower's rising steps, whose switch
    # tracks throughout.
    def trace(start, span, wave_in, wave_out, wave_hold, wave_switch, first, probes=()):
        grid = start + fit.MODEL_STEP * np.arange(-ROW_LEAD, round(span / fit.MODEL_STEP))
        switch_wave = np.interp(grid, time, table[wave_switch])
        return fit.Trace(buf_offset + buf_gain * np.interp(grid, time, table[wave_in]),
                         switch_wave > 0.5 * np.max(table[wave_switch]),
                         np.interp(grid, time, table[wave_out]), np.interp(grid, time, table[wave_hold]),
                         first, list(probes))

    closes = crossings(time, table["v(ctl_row)"], 0.5 * np.max(table["v(ctl_row)"]), +1)
    starts = [start for start in closes if start > plan["t_rows"] + plan["period"] / 2]
    if len(starts) != ROWS:
        raise MeasureError(f"the row switch closes {len(starts)} times after the first row, not {ROWS}")
    probes = [ROW_LEAD + round(delay / fit.MODEL_STEP) for delay in PROBE_DELAYS]
    rows = [trace(start, ROW_SPAN, "v(row_col)", "v(row_out)", "v(row_hold)", "v(ctl_row)",
                  ROW_LEAD + round(ROW_SHARING / fit.MODEL_STEP), probes) for start in starts]
    rises = [trace(plan[name], STEP_SPAN, "v(in)", "v(out)", "v(hold_sig)", "v(ctl_sig)", 0)
             for name in ("t_up", "t_rise")]

    fixed = {"col_line_v": reference, "buf_slew_rise": slew_rise,
             **{f"sw_log{index}": value for index, value in enumerate(switch)}}
    start = {"buf_tau": float(step_tau), "buf_zero": float(step_tau) / 2, "buf_lag": float(step_tau) / 5,
             "buf_slew_fall": slew_fall, "buf_slew_slope": 0.0,
             "out_sink": fit.HOLD_CAPACITANCE * float(np.max(-np.diff(rows[0].hold))) / fit.MODEL_STEP,
             "out_slope": STAGE_SLOPE, "out_conductance": STAGE_CONDUCTANCE}
    dynamics, dynamics_rms, dynamics_error = fit.fit_follower_dynamics(rows, fixed, start)
    rise, rise_rms, _ = fit.fit_follower_dynamics(rises, {**fixed, **dynamics}, {"buf_slew_rise": slew_rise},
                                                  fit.RISE, 1)

    parameters = {
        "buf_offset": buf_offset, "buf_gain": buf_gain,
        "inj_offset": inj_offset, "inj_slope": inj_slope,
        **{f"sw_log{index}": value for index, value in enumerate(switch)}, **dynamics, **rise,
    }
    checks = {"buf_step_tau_ns": 1e9 * float(step_tau), "buf_step_slew_rise_v_per_us": 1e-6 * slew_rise,
              "buf_step_slew_fall_v_per_us": 1e-6 * slew_fall, "buf_fit_rms_mv": 1e3 * dynamics_rms,
              "buf_fit_residual_mv": 1e3 * dynamics_error, "buf_rise_fit_rms_mv": 1e3 * rise_rms,
              "sw_fit_residual_pct": 100 * switch_error}
    return parameters, checks


def column_parameters(folder, parameters):
    """Level and slope of the column source's slew from the pixel run's
    column fall and the buffer run's row falls, each from the end of its
    5 ns input edge."""
    pixel_plan = read_values(folder / "pixel_plan.txt", ["t_fall"])
    pixel = read_table(folder / "pixel.txt", ["time", "v(cola)"])
    buffer_plan = read_values(folder / "buffer_plan.txt", ["t_rows", "period"])
    buffer = read_table(folder / "buffer.txt", ["time", "v(row_col)"])

    def fall(table, wave, start):
        grid = start + EDGE + fit.MODEL_STEP * np.arange(round(FALL_SPAN / fit.MODEL_STEP))
        return np.interp(grid, table["time"], table[wave])

    falls = [fall(pixel, "v(cola)", pixel_plan["t_fall"])]
    falls += [fall(buffer, "v(row_col)", buffer_plan["t_rows"] + row * buffer_plan["period"])
              for row in range(2, ROWS + 1)]
    level, slope, error = fit.fit_column_slew(falls, parameters, float(np.mean([f[len(f) // 4] for f in falls])))
    return {"col_slew_level": level, "col_slew_slope": slope}, {"col_fit_residual_mv": 1e3 * error}


def write_parameters(path, parameters):
    lines = ["# column model parameters from the block runs, SI units"]
    for name, _, _ in PRINTED:
        value = parameters[name]
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        lines.append(f"{name} = {value:.9e}")
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Model rows
# ------------------------------------------------------------------------------
def simulate_model(folder, name, files, arguments):
    """Output of a model testbench compiled from files and run in folder
    with the fitted parameters, also written to name.txt."""
    program = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, files)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError("the model does not compile: " + compiled.stderr.strip()[:400])
    log = folder / f"{name}.txt"
    with open(log, "w") as output:
        ran = subprocess.run(["vvp", "-n", str(program), f"+model_params={folder / 'model_params.txt'}",
                              *arguments], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if ran.returncode != 0 or "FATAL" in text.upper() or "model_end" not in text:
        raise MeasureError(f"the model run failed; see {log.name}")
    return text


def run_model(folder, names, light_text, stop):
    steps = light_schedule.schedule(light_text, names, stop)
    (folder / "light.txt").write_text("".join(f"{t:.12e} {amperes:.6e}\n" for t, amperes in steps))
    text = simulate_model(folder, "model_rows", MODEL_FILES,
                          [f"+light={folder / 'light.txt'}", f"+stop={stop:.9e}"])
    return read_model_rows(text), read_model_steps(text)


def run_frames(folder, times):
    """Every row that the model reads over the frame bench's two frames."""
    arguments = [f"+{name}={value:.12e}" for name, value in times.items()]
    return read_model_rows(simulate_model(folder, "model_frames", FRAME_FILES, arguments), first_reads=True)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def main():
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        header = pathlib.Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = pathlib.Path(environment("SIGNOFF_NETLIST")).resolve()
        stdcells = pathlib.Path(environment("PDK_ROOT")) / STDCELLS
        for path in (header, netlist, stdcells):
            if not path.is_file():
                raise NetlistError(f"{path} not found")
    except NetlistError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    includes = [header, netlist, stdcells]

    def compute():
        # block runs and parameters
        run_deck(folder, "pixel", PIXEL_DECK.read_text(), includes)
        run_deck(folder, "buffer", BUFFER_DECK.read_text(), includes)
        run_deck(folder, "standby", STANDBY_DECK.read_text(), includes)
        parameters, checks = pixel_parameters(folder)
        column, column_checks = column_parameters(folder, parameters)
        buffer, buffer_checks = buffer_parameters(folder, parameters["col_line_v"])
        supply, supply_checks, supply_v = standby.standby_parameters(folder)
        for values, figures in ((column, column_checks), (buffer, buffer_checks), (supply, supply_checks)):
            parameters.update(values)
            checks.update(figures)
        write_parameters(folder / "model_params.txt", parameters)
        watts = standby.average_power(folder / "model_params.txt", standby.FRAME_ROWS, [standby.FRAME_RATE],
                                      supply_v)[0]

        # transistor column over the column bench's rows
        column_text = COLUMN_DECK.read_text()
        run_deck(folder, "column", column_deck(column_text), includes)
        plan = read_values(folder / "column_plan.txt", ["tstop", "rows", "vdd_logic", "vdd_analog"])
        table = read_table(folder / "column.txt", ["time"] + WAVES)
        check_finished(table["time"], plan["tstop"], "column run")
        transistor_rows = read_rows(table, plan["vdd_logic"], plan["vdd_analog"])

        # model over the same rows
        names, light_text = light_schedule.read_deck([COLUMN_BENCH.read_text(), column_text])
        model_rows, model_steps = run_model(folder, names, light_text, plan["tstop"])

        figures = compare(transistor_rows, model_rows, int(plan["rows"]))
        figures.update(compare_dynamics(table, model_steps, int(plan["rows"]), plan["vdd_logic"],
                                        plan["vdd_analog"]))

        # Transistor column and model over the frame bench's two frames. The
        # deck's own cell includes come after the run's netlist, so ngspice
        # keeps the netlist's cells and ignores them as redefinitions.
        frame_text = FRAME_DECK.read_text()
        times = frame_times(frame_text)
        run_deck(folder, "frame", frame_deck(frame_text), includes)
        frame_plan = read_values(folder / "frame_plan.txt", ["tstop", "vdd_analog", "vdd_logic"])
        frame_table = read_table(folder / "frame.txt", ["time"] + frame_bench.WAVES)
        check_finished(frame_table["time"], frame_plan["tstop"], "frame run")
        transistor_frames = frame_bench.rows_of(frame_table, frame_plan["vdd_analog"] / 2,
                                                frame_plan["vdd_logic"] / 2)
        figures.update(compare_frames(transistor_frames, run_frames(folder, times), FRAMES * frame_bench.ROWS))

        figures["average_uw"] = 1e6 * watts
        for name, printed, scale in PRINTED:
            figures[printed] = parameters[name] * scale
        figures.update(checks)
        return figures

    return report("model", compute)


if __name__ == "__main__":
    sys.exit(main())
