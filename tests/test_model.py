# ==============================================================================
# test_model.py   column model against its closed forms
# ==============================================================================

import math
import pathlib
import shutil
import subprocess

import pytest

import model_standby
from tables import MeasureError

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"

# Parameters with closed forms for the known bench, SI units. The switch and
# the output stage are fast enough there that the holds follow the follower
# within a step.
KNOWN = {
    "pd_reset_v":    1.13,
    "c_pd":          17e-15,
    "c_pd_slope":    6e-15,
    "i_dark":        0.0,
    "i_dark_slope":  0.0,
    "col_line_v":    0.79,
    "sf_gain":       0.84,
    "sf_curve":      0.12,
    "col_tau":       1e-9,
    "col_slew":      0.9e6,
    "buf_offset":    0.002,
    "buf_gain":      0.998,
    "buf_tau":       120e-9,
    "buf_slew_rise": 1e9,
    "buf_slew_fall": 1e9,
    "inj_offset":    0.002,
    "inj_slope":     -0.01,
    "buf_zero":      1e-12,
    "out_sink":      1.0,
    "out_slope":     0.03,
    "sw_log0":       math.log(1e-2),
    "sw_log1":       0.0,
    "sw_log2":       0.0,
    "sw_log3":       0.0,
    "active_current":  8e-6,
    "pixel_current":   1.2e-6,
    "standby_current": 0.8e-9,
    "pixel_standby":   0.27e-9,
    "wake_start":      2e-6,
    "wake_time":       4e-6,
    "col_slew_level":  0.5,
    "col_slew_slope":  0.0,
    "buf_slew_slope":  0.0,
    "buf_lag":         1e-12,
    "out_conductance": 0.0,
}

DARK = {**KNOWN, "c_pd_slope": 0.0, "i_dark": 5e-12, "i_dark_slope": 2e-9}


def write_parameters(path, values, extra=()):
    lines = ["# column model parameters for a test, SI units"]
    lines += [f"{name} = {value}" for name, value in values.items()]
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    output = tmp_path_factory.mktemp("model") / "known.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(output), str(ROOT / "model" / "column.sv"),
                    str(CASES / "known_tb.sv")], check=True)
    return output


def run(program, params):
    result = subprocess.run(["vvp", "-n", str(program), f"+model_params={params}"],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def printed(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def known(program, tmp_path_factory):
    params = write_parameters(tmp_path_factory.mktemp("known") / "params.txt", KNOWN)
    code, text = run(program, params)
    assert code == 0, text
    return printed(text)


def follower(p, drop):
    return p["col_line_v"] - p["sf_gain"] * drop - 0.5 * p["sf_curve"] * drop ** 2


def test_photodiode_integration(known):
    p = KNOWN
    # c0 d + c1 d^2 / 2 = I t for a capacitance c0 + c1 d
    charge = 500e-12 * 10e-6
    drop = (-p["c_pd"] + math.sqrt(p["c_pd"] ** 2 + 2 * p["c_pd_slope"] * charge)) / p["c_pd_slope"]
    assert known["pd0"] == pytest.approx(p["pd_reset_v"] - drop, abs=1e-4)
    assert known["pd1"] == pytest.approx(p["pd_reset_v"], abs=1e-9)


def test_follower_line_reaches_the_reset_level(known):
    # no clamp below the line: a reset photodiode gives col_line_v itself
    assert known["column_at_reset"] == pytest.approx(0.79, abs=1e-6)


def test_dark_current_grows_with_the_drop(program, tmp_path):
    code, text = run(program, write_parameters(tmp_path / "dark.txt", DARK))
    assert code == 0, text
    p = DARK
    # c_pd dd/dt = i_dark + i_dark_slope d over the 10 us that pixel 1 is dark
    rate = p["i_dark_slope"] / p["c_pd"]
    drop = p["i_dark"] / p["i_dark_slope"] * (math.exp(rate * 10e-6) - 1)
    assert printed(text)["pd1"] == pytest.approx(p["pd_reset_v"] - drop, abs=2e-5)
    # without the slope the drop would be 2.94 mV, not 5.6 mV
    assert drop == pytest.approx(5.6e-3, abs=0.1e-3)


def test_follower_and_buffer_levels(known):
    p = KNOWN
    drop = p["pd_reset_v"] - known["pd0"]
    column = follower(p, drop)
    # 0.29 V below the reset level the curvature alone takes 5 mV off the line
    assert drop == pytest.approx(0.29, abs=0.01)
    assert known["column_read"] == pytest.approx(column, abs=1e-6)
    assert known["buffer_read"] == pytest.approx(p["buf_offset"] + p["buf_gain"] * column, abs=1e-6)


def test_injection_sign_and_size(known):
    p = KNOWN
    level = known["buffer_sampled"]
    assert known["hold_sig"] == pytest.approx(level + p["inj_offset"] + p["inj_slope"] * level, abs=1e-6)
    assert known["cds"] == pytest.approx(-known["hold_sig"], abs=1e-9)


def test_follower_time_constant(known):
    # one time constant after a column step, 63% of the way
    fraction = ((known["buffer_after_tau"] - known["buffer_rise_start"])
                / (known["buffer_high"] - known["buffer_rise_start"]))
    assert fraction == pytest.approx(1 - math.exp(-1), abs=0.01)


def test_column_slew(known):
    fall = known["column_fall_start"] - known["column_after_100ns"]
    assert fall == pytest.approx(KNOWN["col_slew"] * 100e-9, rel=0.02)


def test_column_slew_grows_with_its_level(program, tmp_path):
    # Far above its target dv/dt = -S (1 + s (v - level)), so v - level + 1/s
    # decays at S s. The model's first step sees the select unchanged, so
    # 0.79 V falls for 99 ns, to 0.6902 V against 0.7009 V with no slope.
    code, text = run(program, write_parameters(tmp_path / "sloped.txt", {**KNOWN, "col_slew_slope": 0.5}))
    assert code == 0, text
    values = printed(text)
    start = values["column_fall_start"]
    expected = 0.5 - 2.0 + (start - 0.5 + 2.0) * math.exp(-0.9e6 * 0.5 * 99e-9)
    assert values["column_after_100ns"] == pytest.approx(expected, abs=0.1e-3)
    assert start - values["column_after_100ns"] == pytest.approx(0.0998, abs=0.3e-3)


# each case one change from the known parameters, and what the loader says
BAD = {
    "garbled":       ({}, ["c_pd_extra seventeen"], "can't be read"),
    "not_a_number":  ({"c_pd": "seventeen"}, [], "can't be read"),
    "missing":       ({"buf_tau": None}, [], "buf_tau missing"),
    "twice":         ({}, ["sf_gain = 0.9"], "sf_gain given twice"),
    "negative":      ({"col_slew": -0.9e6}, [], "not positive"),
    "no_sink":       ({"out_sink": 0.0}, [], "not positive"),
    "old_switch":    ({}, ["sw_g0 = 1e-4"], "unknown parameter sw_g0"),
    "unknown":       ({}, ["col_gain = 1"], "unknown parameter col_gain"),
    "removed_clamp": ({}, ["col_clamp_v = 0.78", "col_knee_v = 0.03"], "unknown parameter col_clamp_v"),
    "no_wake":       ({"wake_time": None}, [], "wake_time missing"),
    "no_standby":    ({"standby_current": 0.0}, [], "supply current"),
    "sinking_pixel": ({"pixel_standby": -0.27e-9}, [], "supply current"),
    "wake_reversed": ({"wake_start": 4e-6, "wake_time": 2e-6}, [], "the wake"),
    "no_lag":        ({"buf_lag": 0.0}, [], "out of range"),
    "old_zero_lag":  ({"buf_lag": None}, [], "buf_lag missing"),
    "sinking_stage": ({"out_conductance": -0.1}, [], "out of range"),
    "slew_to_zero":  ({"col_slew_slope": 2.5}, [], "not positive from ground"),
    "tail_to_zero":  ({"buf_slew_slope": 1.5}, [], "not positive from ground"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_parameter_file_fails(program, tmp_path, case):
    changes, extra, message = BAD[case]
    values = {name: changes.get(name, value) for name, value in KNOWN.items() if changes.get(name, value) is not None}
    code, text = run(program, write_parameters(tmp_path / "params.txt", values, extra))
    assert code != 0
    assert "FATAL" in text and message in text


def test_missing_parameter_file_fails(program, tmp_path):
    code, text = run(program, tmp_path / "no_such_file.txt")
    assert code != 0
    assert "FATAL" in text


# ------------------------------------------------------------------------------
# Follower and sample switch
# ------------------------------------------------------------------------------
# Pixel 0 is read throughout. The signal hold first tracks the reset level,
# pixel 0 then integrates while pixel 1 is read, and the hold is switched
# back onto the follower once it reads pixel 0's lower level. Probes fall
# half a step after the model's updates.
SWITCH_BENCH = """
`timescale 1ns/1ps
module switch_tb;
    logic sel       = 1'b1;
    logic pix_rst_n = 1'b0;
    logic shs       = 1'b0;
    logic row0      = 1'b0;
    real  light     = 0.0;
    real  pd0, pd1, column, buffer, hold_sig, hold_rst, cds;
    column_model model (
        .sel (sel), .pix_rst_n (pix_rst_n), .shs (shs), .shr (1'b0), .row0 (row0), .hold (1'b0),
        .light0 (light), .light1 (0.0), .pd0 (pd0), .pd1 (pd1), .column (column), .buffer (buffer),
        .hold_sig (hold_sig), .hold_rst (hold_rst), .cds (cds)
    );
    initial begin
        #1000 pix_rst_n = 1'b1;
        #4000.5 shs = 1'b1;
        #40 $display("charged_40ns = %.9e", hold_sig);
        #4959.5 $display("reset_level = %.9e", buffer);
        $display("charged = %.9e", hold_sig);
        shs   = 1'b0;
        row0  = 1'b1;
        light = 500.0e-12;
        #12000 row0 = 1'b0;
        light = 0.0;
        #5000 $display("signal_level = %.9e", buffer);
        $display("held = %.9e", hold_sig);
        #0.5 shs = 1'b1;
        #100 $display("falling_100ns = %.9e", hold_sig);
        #400 $display("falling_500ns = %.9e", hold_sig);
        $finish;
    end
endmodule
"""


def compile_bench(folder, name, text):
    """A small bench of the model, compiled with Icarus."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    (folder / f"{name}_tb.sv").write_text(text)
    output = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(output), str(ROOT / "model" / "column.sv"),
                    str(folder / f"{name}_tb.sv")], check=True)
    return output


def bench_figures(folder, name, text, parameters):
    """Figures that a small bench of the model prints with the given parameters."""
    output = compile_bench(folder, name, text)
    code, printout = run(output, write_parameters(folder / "params.txt", parameters))
    assert code == 0, printout
    return printed(printout)


@pytest.fixture(scope="module")
def switch_program(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("switch"), "switch", SWITCH_BENCH)


# a strong output stage behind a 50 uS switch, and a weak one behind a fast
# switch whose first stage slews at 0.1 V/us
SWITCHED = {**KNOWN, "sw_log0": math.log(50e-6)}
SINKING  = {**KNOWN, "out_sink": 0.2e-6, "buf_slew_rise": 0.1e6, "buf_slew_fall": 0.1e6}


@pytest.fixture(scope="module")
def switched(switch_program, tmp_path_factory):
    code, text = run(switch_program, write_parameters(tmp_path_factory.mktemp("switched") / "p.txt", SWITCHED))
    assert code == 0, text
    return printed(text)


@pytest.fixture(scope="module")
def sinking(switch_program, tmp_path_factory):
    code, text = run(switch_program, write_parameters(tmp_path_factory.mktemp("sinking") / "p.txt", SINKING))
    assert code == 0, text
    return printed(text)


def test_hold_charges_through_the_switch(switched):
    # from 0 V with the time constant 2 pF / 50 uS = 40 ns
    level = switched["reset_level"]
    assert level == pytest.approx(KNOWN["buf_offset"] + KNOWN["buf_gain"] * KNOWN["col_line_v"], abs=1e-5)
    assert switched["charged_40ns"] / level == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert switched["charged"] == pytest.approx(level, abs=1e-6)


def test_output_stage_sinks_no_more_than_its_current(sinking):
    # A hold above the follower falls on the sink current less the current
    # that the compensation capacitor feeds the output while the Miller node
    # slews down: (0.2 uA - 1.45 pF x 0.1 V/us) / 2 pF = 0.0275 V/us.
    assert sinking["held"] - sinking["signal_level"] > 0.2
    slope = (sinking["falling_100ns"] - sinking["falling_500ns"]) / 400e-9
    assert slope == pytest.approx((0.2e-6 - 1.45e-12 * 0.1e6) / 2e-12, rel=0.02)


def test_strong_output_stage_is_not_current_limited(switched):
    # the same hold behind a 50 uS switch falls several times as fast at first
    assert switched["held"] - switched["falling_100ns"] > 0.1


# ------------------------------------------------------------------------------
# Follower slew
# ------------------------------------------------------------------------------
# Pixel 0 integrates while pixel 1 is read, then is read itself, and the
# follower slews down after the column with no switch closed. Probes fall
# half a step after the model's updates.
SLEW_BENCH = """
`timescale 1ns/1ps
module slew_tb;
    logic row0      = 1'b1;
    logic pix_rst_n = 1'b0;
    real  light     = 0.0;
    real  pd0, pd1, column, buffer, hold_sig, hold_rst, cds;
    column_model model (
        .sel (1'b1), .pix_rst_n (pix_rst_n), .shs (1'b0), .shr (1'b0), .row0 (row0), .hold (1'b0),
        .light0 (light), .light1 (0.0), .pd0 (pd0), .pd1 (pd1), .column (column), .buffer (buffer),
        .hold_sig (hold_sig), .hold_rst (hold_rst), .cds (cds)
    );
    initial begin
        #1000 pix_rst_n = 1'b1;
        light = 500.0e-12;
        #12000 light = 0.0;
        $display("buffer_high = %.9e", buffer);
        row0 = 1'b0;
        #300.5 $display("slewing_300ns = %.9e", buffer);
        #400 $display("slewing_700ns = %.9e", buffer);
        $finish;
    end
endmodule
"""

# a first stage that slews at 0.2 V/us at col_line_v, less by half a volt's worth lower down
SLEWING = {**KNOWN, "buf_slew_rise": 0.2e6, "buf_slew_fall": 0.2e6, "buf_slew_slope": 0.5}


@pytest.fixture(scope="module")
def slewed(tmp_path_factory):
    return bench_figures(tmp_path_factory.mktemp("slew"), "slew", SLEW_BENCH, SLEWING)


def test_follower_slews_on_its_tail_current(slewed):
    # dv/dt = -S (1 + b (v - col_line_v)) while the pair is steered, so
    # v - col_line_v + 1/b decays at S b: 80 mV in 400 ns falls to 76.2 mV
    start, end = slewed["slewing_300ns"], slewed["slewing_700ns"]
    assert slewed["buffer_high"] - start > 0.05
    reference = KNOWN["col_line_v"] - 1 / 0.5
    expected = reference + (start - reference) * math.exp(-0.2e6 * 0.5 * 400e-9)
    assert end == pytest.approx(expected, abs=0.1e-3)
    assert start - end == pytest.approx(0.0762, abs=1e-3)


# ------------------------------------------------------------------------------
# Standby and wake
# ------------------------------------------------------------------------------
# Pixel 0 is selected and held in reset throughout, so the column stands at
# col_line_v once awake. Standby from 1 us to 3 us, then the wake. Probes fall
# half a step after the model's updates.
WAKE_BENCH = """
`timescale 1ns/1ps
module wake_tb;
    logic stby = 1'b0;
    real  pd0, pd1, column, buffer, hold_sig, hold_rst, cds;
    column_model model (
        .sel (1'b1), .pix_rst_n (1'b0), .shs (1'b0), .shr (1'b0), .row0 (1'b0), .hold (1'b0), .stby (stby),
        .light0 (0.0), .light1 (0.0), .pd0 (pd0), .pd1 (pd1), .column (column), .buffer (buffer),
        .hold_sig (hold_sig), .hold_rst (hold_rst), .cds (cds)
    );
    initial begin
        #999.5 $display("awake_buffer = %.9e", buffer);
        $display("awake_supply = %.9e", model.supply_current);
        #0.5 stby = 1'b1;
        #1999.5 $display("standby_buffer = %.9e", buffer);
        $display("standby_column = %.9e", column);
        $display("standby_supply = %.9e", model.supply_current);
        #0.5 stby = 1'b0;
        #1900.5 $display("held_1900ns = %.9e", buffer);
        #1100 $display("rising_3000ns = %.9e", buffer);
        #1100 $display("woken_4100ns = %.9e", buffer);
        $display("woken_supply = %.9e", model.supply_current);
        #2000 $display("settled_6100ns = %.9e", buffer);
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="module")
def woken(tmp_path_factory):
    return bench_figures(tmp_path_factory.mktemp("wake"), "wake", WAKE_BENCH, KNOWN)


def test_standby_grounds_the_column_and_buffer(woken):
    level = KNOWN["buf_offset"] + KNOWN["buf_gain"] * KNOWN["col_line_v"]
    assert woken["awake_buffer"] == pytest.approx(level, abs=1e-3)
    assert woken["standby_buffer"] == 0.0
    assert woken["standby_column"] == pytest.approx(0.0, abs=1e-9)


def test_supply_current_awake_and_in_standby(woken):
    assert woken["awake_supply"] == pytest.approx(8e-6 + 1.2e-6, rel=1e-9)
    assert woken["woken_supply"] == pytest.approx(8e-6 + 1.2e-6, rel=1e-9)
    # two pixels held in reset
    assert woken["standby_supply"] == pytest.approx(0.8e-9 + 2 * 0.27e-9, rel=1e-9)


def test_wake_holds_then_ramps_then_follows(woken):
    level = KNOWN["buf_offset"] + KNOWN["buf_gain"] * KNOWN["col_line_v"]
    # at ground until 2 us, half way at 3 us, at the level from 4 us on
    assert woken["held_1900ns"] == 0.0
    assert woken["rising_3000ns"] == pytest.approx(level / 2, rel=0.01)
    assert woken["woken_4100ns"] == pytest.approx(level, abs=1e-4)
    assert woken["settled_6100ns"] == pytest.approx(level, abs=1e-6)


# ------------------------------------------------------------------------------
# Average power
# ------------------------------------------------------------------------------
# 120 rows and the lead-in are 847 us of a 100 ms frame at 10 frames/s:
# 1.2 V (9.2 uA 847 us + (0.8 nA + 120 x 0.27 nA) 99.153 ms) / 100 ms
KNOWN_POWER = 1.2 * (9.2e-6 * 847e-6 + 33.2e-9 * 99.153e-3) / 0.1


def test_average_power_known_answer(tmp_path):
    params = write_parameters(tmp_path / "params.txt", KNOWN)
    watts = model_standby.average_power(params, 120, [10.0], 1.2)
    assert KNOWN_POWER == pytest.approx(133.0e-9, rel=1e-3)
    assert watts[0] == pytest.approx(KNOWN_POWER, rel=1e-6)


def test_average_power_scales_with_rate_and_supply(tmp_path):
    params = write_parameters(tmp_path / "params.txt", KNOWN)
    slow, fast = model_standby.average_power(params, 120, [1.0, 100.0], 1.2)
    low, = model_standby.average_power(params, 120, [1.0], 0.6)
    # the active part grows with the rate, the standby part barely moves
    assert slow == pytest.approx(1.2 * (9.2e-6 * 847e-6 + 33.2e-9 * (1 - 847e-6)), rel=1e-6)
    assert fast == pytest.approx(1.2 * (9.2e-6 * 847e-6 + 33.2e-9 * (10e-3 - 847e-6)) / 10e-3, rel=1e-6)
    assert low == pytest.approx(slow / 2, rel=1e-9)


def test_average_power_counts_each_pixel_in_standby(tmp_path):
    # the pixels' reset current alone, with no column current at all asleep
    params = write_parameters(tmp_path / "params.txt", {**KNOWN, "standby_current": 1e-30})
    few = model_standby.average_power(params, 10, [1.0], 1.0)[0]
    many = model_standby.average_power(params, 100, [1.0], 1.0)[0]
    assert few == pytest.approx(9.2e-6 * 77e-6 + 10 * 0.27e-9 * (1 - 77e-6), rel=1e-6)
    assert many == pytest.approx(9.2e-6 * 707e-6 + 100 * 0.27e-9 * (1 - 707e-6), rel=1e-6)


@pytest.mark.parametrize("rows, rate, supply", [(120, 2000.0, 1.2), (0, 10.0, 1.2), (120, 0.0, 1.2),
                                                (120, 10.0, 0.0)])
def test_average_power_outside_its_range_fails(tmp_path, rows, rate, supply):
    params = write_parameters(tmp_path / "params.txt", KNOWN)
    with pytest.raises(MeasureError):
        model_standby.average_power(params, rows, [rate], supply)


def test_average_power_without_good_parameters_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_standby.average_power(tmp_path / "no_such_file.txt", 120, [10.0], 1.2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("active_current = eight\n")
    with pytest.raises(MeasureError):
        model_standby.average_power(garbled, 120, [10.0], 1.2)
    missing = write_parameters(tmp_path / "missing.txt", {name: value for name, value in KNOWN.items()
                                                          if name != "pixel_standby"})
    with pytest.raises(MeasureError):
        model_standby.average_power(missing, 120, [10.0], 1.2)
