# ==============================================================================
# test_model_standby.py   column supply, standby and wake from known waves
# ==============================================================================

import math

import numpy as np
import pytest

import model_standby as standby
from tables import MeasureError

PLAN = {"tstop": 102e-6, "row": 7e-6, "rows": 3, "t_rows": 9e-6, "t_stby": 30e-6, "t_wake": 90e-6,
        "vdd_analog": 1.2}
STEP = 10e-9
EDGE = 5e-9

# wake of the known output: at ground for 2 us, a 0.5 V/us slew to 0.1 V
# short of 0.8 V, then a 100 ns tail, 1 mV from it after 100 ns ln(100)
TAIL = 100e-9
KNOWN_START = 2e-6
KNOWN_WAKE = 3.4e-6 + TAIL * math.log(100)


def pulses(time, edges, high):
    """A line high between each pair of edges, with 10 ns ramps centred on them."""
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise - EDGE, 0.0), (rise + EDGE, high), (fall - EDGE, high), (fall + EDGE, 0.0)]
    points.append((1.0, 0.0))
    return np.interp(time, *zip(*points))


def woken(after, final=0.8, from_above=False):
    """Output after stby falls."""
    slew = 0.5e6
    peak = final + 0.1 if from_above else final - 0.1
    ramp = np.clip(after - KNOWN_START, 0, None) * slew
    tail_from = KNOWN_START + peak / slew
    tail = final + (peak - final) * np.exp(-np.clip(after - tail_from, 0, None) / TAIL)
    return np.where(after < tail_from, np.minimum(ramp, peak), tail)


def waves(**changes):
    time = np.arange(0, PLAN["tstop"] + STEP / 2, STEP)
    stby_on, stby_off = PLAN["t_stby"], PLAN["t_wake"]
    starts = [PLAN["t_rows"] + k * PLAN["row"] for k in range(changes.get("rows", 3))]
    asleep = (time >= stby_on) & (time < stby_off)
    first = (time >= starts[0]) & (time < starts[0] + PLAN["row"])

    # The first row draws more, and standby starts high and decays, so a
    # window in the wrong place reads another current.
    vdd = np.where(first, 20e-6, 8e-6)
    vdd = np.where(asleep, 0.8e-9 + 5e-9 * np.exp(-(time - stby_on) / 5e-6), vdd)
    pixel = np.where(asleep, 0.27e-9, np.where(first, 3e-6, 1.2e-6))
    output = np.where(time < stby_on, 0.8, changes.get("ground", 0.0))
    after = time >= stby_off
    output = np.where(after, woken(time - stby_off, from_above=changes.get("from_above", False)), output)
    if "tail" in changes:
        output = np.where(after, 0.8 - 0.8 * np.exp(-(time - stby_off) / changes["tail"]), output)
    return {
        "time": time,
        "v(stby)": pulses(time, changes.get("stby", [(stby_on, stby_off)]), 1.2),
        "v(shs)": pulses(time, [(start, start + 3e-6) for start in starts], 1.2),
        "v(col)": np.where(asleep, 0.0, 0.8),
        "v(buf)": output,
        "i(vdd)": -vdd * changes.get("vdd_sign", 1),
        "i(vpix)": -pixel,
    }


def write(folder, table, plan=PLAN, drop=None, garble=False):
    names = [name for name in table if name != drop]
    lines = [" ".join(names)]
    lines += [" ".join(f"{table[name][index]:.12e}" for name in names) for index in range(len(table["time"]))]
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (folder / "standby.txt").write_text("\n".join(lines) + "\n")
    (folder / "standby_plan.txt").write_text("".join(f"{name} = {value}\n" for name, value in plan.items()))
    return folder


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return standby.standby_parameters(write(tmp_path_factory.mktemp("standby"), waves()))


def test_active_currents_over_whole_rows_after_the_first(measured):
    parameters, _, _ = measured
    assert parameters["active_current"] == pytest.approx(8e-6, rel=1e-3)
    assert parameters["pixel_current"] == pytest.approx(1.2e-6, rel=1e-3)


def test_standby_currents_at_the_end_of_standby(measured):
    parameters, _, supply = measured
    assert parameters["standby_current"] == pytest.approx(0.8e-9, rel=1e-3)
    assert parameters["pixel_standby"] == pytest.approx(0.27e-9, rel=1e-3)
    assert supply == 1.2


def test_wake_time_and_start(measured):
    parameters, checks, _ = measured
    assert parameters["wake_time"] == pytest.approx(KNOWN_WAKE, abs=5e-9)
    assert parameters["wake_start"] == pytest.approx(KNOWN_START, abs=5e-9)
    assert checks["wake_slew_v_per_us"] == pytest.approx(0.5, rel=1e-3)
    assert checks["wake_level_v"] == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("from_above, settled", [(False, KNOWN_WAKE), (True, 3.8e-6 + TAIL * math.log(100))])
def test_wake_from_either_side(tmp_path, from_above, settled):
    # a 0.1 V overshoot slews 0.4 us longer and takes the same tail
    parameters, _, _ = standby.standby_parameters(write(tmp_path, waves(from_above=from_above)))
    assert parameters["wake_time"] == pytest.approx(settled, abs=5e-9)
    assert parameters["wake_start"] == pytest.approx(KNOWN_START, abs=5e-9)


def test_supply_sign_is_the_delivered_current():
    time = np.linspace(0, 1e-6, 11)
    assert standby.drawn(time, np.full(11, -2e-6), 0, 1e-6, "supply") == pytest.approx(2e-6)
    with pytest.raises(MeasureError):
        standby.drawn(time, np.full(11, 2e-6), 0, 1e-6, "supply")


# ------------------------------------------------------------------------------
# Runs that give no figure
# ------------------------------------------------------------------------------
BROKEN = {
    "stby_twice":     dict(table={"stby": [(30e-6, 50e-6), (60e-6, 90e-6)]}),
    "stby_never_low": dict(table={"stby": [(30e-6, 200e-6)]}),
    "fourth_row":     dict(table={"rows": 4}),
    "no_ground":      dict(table={"ground": 0.05}),
    "slow_tail":      dict(table={"tail": 2e-6}),
    "sinking_supply": dict(table={"vdd_sign": -1}),
    "no_pixel_wave":  dict(drop="i(vpix)"),
    "garbled":        dict(garble=True),
    "no_plan_value":  dict(plan={name: value for name, value in PLAN.items() if name != "t_wake"}),
    "cut_short":      dict(plan={**PLAN, "tstop": 110e-6}),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_run_fails(tmp_path, case):
    options = dict(BROKEN[case])
    table = waves(**options.pop("table", {}))
    with pytest.raises(MeasureError):
        standby.standby_parameters(write(tmp_path, table, **options))


@pytest.mark.parametrize("missing", ["standby.txt", "standby_plan.txt"])
def test_missing_file_fails(tmp_path, missing):
    write(tmp_path, waves())
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError):
        standby.standby_parameters(tmp_path)
