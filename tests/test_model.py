# ==============================================================================
# test_model.py   column model against its closed forms
# ==============================================================================

import math
import pathlib
import shutil
import subprocess

import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"


def parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, value = line.partition("=")
            values[name.strip()] = float(value)
    return values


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


@pytest.fixture(scope="module")
def known(program):
    code, text = run(program, CASES / "known_params.txt")
    assert code == 0, text
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def test_photodiode_integration(known):
    p = parameters(CASES / "known_params.txt")
    # c0 d + c1 d^2 / 2 = I t for a capacitance c0 + c1 d
    charge = 500e-12 * 10e-6
    drop = (-p["c_pd"] + math.sqrt(p["c_pd"] ** 2 + 2 * p["c_pd_slope"] * charge)) / p["c_pd_slope"]
    assert known["pd0"] == pytest.approx(p["pd_reset_v"] - drop, abs=1e-4)
    assert known["pd1"] == pytest.approx(p["pd_reset_v"], abs=1e-9)


def clamped(p, drop):
    line = p["col_line_v"] - p["sf_gain"] * drop - 0.5 * p["sf_curve"] * drop ** 2
    # (line - column) (clamp - column) = knee^2 / 4, the lesser root
    return 0.5 * (line + p["col_clamp_v"] - math.sqrt((line - p["col_clamp_v"]) ** 2 + p["col_knee_v"] ** 2))


def test_follower_bends_into_the_clamp_at_the_reset_level(known):
    p = parameters(CASES / "known_params.txt")
    # the line gives 0.79 V and the clamp 0.78 V; the bend takes 15.8 mV off the clamp
    assert known["column_at_reset"] == pytest.approx(clamped(p, 0.0), abs=1e-6)
    assert known["column_at_reset"] == pytest.approx(0.7692, abs=2e-4)


def test_dark_current_grows_with_the_drop(program):
    code, text = run(program, CASES / "known_dark_params.txt")
    assert code == 0, text
    values = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    p = parameters(CASES / "known_dark_params.txt")
    # c_pd dd/dt = i_dark + i_dark_slope d over the 10 us that pixel 1 is dark
    rate = p["i_dark_slope"] / p["c_pd"]
    drop = p["i_dark"] / p["i_dark_slope"] * (math.exp(rate * 10e-6) - 1)
    assert float(values["pd1"]) == pytest.approx(p["pd_reset_v"] - drop, abs=2e-5)
    # without the slope the drop would be 2.94 mV, not 5.6 mV
    assert drop == pytest.approx(5.6e-3, abs=0.1e-3)


def test_follower_and_buffer_levels(known):
    p = parameters(CASES / "known_params.txt")
    drop = p["pd_reset_v"] - known["pd0"]
    column = clamped(p, drop)
    assert known["column_read"] == pytest.approx(column, abs=1e-6)
    assert known["buffer_read"] == pytest.approx(p["buf_offset"] + p["buf_gain"] * column, abs=1e-6)


def test_injection_sign_and_size(known):
    p = parameters(CASES / "known_params.txt")
    level = known["buffer_sampled"]
    assert known["hold_sig"] == pytest.approx(level + p["inj_offset"] + p["inj_slope"] * level, abs=1e-6)
    assert known["cds"] == pytest.approx(-known["hold_sig"], abs=1e-9)


def test_follower_time_constant(known):
    # one time constant after a column step, 63% of the way
    fraction = ((known["buffer_after_tau"] - known["buffer_rise_start"])
                / (known["buffer_high"] - known["buffer_rise_start"]))
    assert fraction == pytest.approx(1 - math.exp(-1), abs=0.01)


def test_column_slew(known):
    p = parameters(CASES / "known_params.txt")
    fall = known["column_fall_start"] - known["column_after_100ns"]
    assert fall == pytest.approx(p["col_slew"] * 100e-9, rel=0.02)


@pytest.mark.parametrize("case", ["params_garbled.txt", "params_missing.txt", "params_twice.txt",
                                  "params_negative.txt", "params_unknown.txt", "no_such_file.txt"])
def test_bad_parameter_file_fails(program, case):
    code, text = run(program, CASES / case)
    assert code != 0
    assert "FATAL" in text
