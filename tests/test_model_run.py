# ==============================================================================
# test_model_run.py   decks of the model bench
# ==============================================================================

import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import frame  # noqa: E402
import model_run  # noqa: E402
import model_standby  # noqa: E402
from loop_run import NetlistError  # noqa: E402
from tables import MeasureError  # noqa: E402
from test_model import KNOWN, write_parameters  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def test_includes_go_below_the_title_and_root_is_resolved(tmp_path):
    text = model_run.with_includes((CASES / "root_deck.sp").read_text(), ["/kit/header.spice", "/run/cells.spice"],
                                   tmp_path)
    lines = text.splitlines()
    assert lines[0].startswith("deck with a project include")
    assert lines[1:3] == [".include /kit/header.spice", ".include /run/cells.spice"]
    assert lines[3] == f".include {tmp_path / 'root_included.spice'}"
    assert "$ROOT" not in text
    assert f"{ROOT}/build/sequencer.vvp" in text
    copy = (tmp_path / "root_included.spice").read_text()
    assert "$ROOT" not in copy and f"{ROOT}/build/sequencer.vvp" in copy


def test_missing_include_fails(tmp_path):
    with pytest.raises(NetlistError):
        model_run.with_includes((CASES / "missing_deck.sp").read_text(), [], tmp_path)


def test_column_deck_must_write_its_table():
    assert "wrdata column.txt" in model_run.column_deck((ROOT / "benches" / "column.sp").read_text())
    with pytest.raises(MeasureError):
        model_run.column_deck("title\n.end\n")


def test_printed_parameters_are_the_models_own():
    text = (ROOT / "model" / "column.sv").read_text()
    names = re.findall(r'^\s*\d+:\s+return "(\w+)";', text, re.MULTILINE)
    count = int(re.search(r"localparam int COUNT = (\d+);", text).group(1))
    assert len(names) == count
    printed = [name for name, _, _ in model_run.PRINTED]
    assert len(printed) == len(set(printed)) and set(printed) == set(names)


def test_standby_deck_writes_what_the_measurement_reads():
    text = model_run.STANDBY_DECK.read_text()
    saved = re.search(r"^wrdata standby\.txt (.+)$", text, re.MULTILINE).group(1).split()
    assert saved == model_standby.WAVES
    echoed = re.findall(r'^echo "(\w+) = \$&\w+" >>? standby_plan\.txt$', text, re.MULTILINE)
    assert echoed == model_standby.PLAN


def test_buffer_rows_keep_the_columns_timing():
    # 100 ns ticks of the sequencer: a row of LAST_TICK + 1 ticks and the
    # signal sample until SHS_FALL
    sequencer = (ROOT / "rtl" / "sequencer.sv").read_text()
    ticks = {name: int(value) for name, value in
             re.findall(r"localparam logic \[\d+:0\] (\w+)\s*=\s*\d+'d(\d+);", sequencer)}
    deck = model_run.BUFFER_DECK.read_text()
    params = dict(re.findall(r"^\.param (\w+)\s*=\s*(\S+)$", deck, re.MULTILINE))
    assert params["period"] == f"{(ticks['LAST_TICK'] + 1) // 10}u"
    assert params["t_track"] == f"{ticks['SHS_FALL'] // 10}u"


# ------------------------------------------------------------------------------
# Frame bench
# ------------------------------------------------------------------------------
FRAME_PARAMS = """frame deck
.param ramp     = 2u
.param row      = 7u
.param t_reset  = {ramp + 0.45u}
.param t_start1 = {ramp + 1.05u}
.param t_start2 = {t_start1 + 5 * row + 20u}
.param t_swap   = {t_start2 - 10u}
.param t_stop   = {t_start2 + 5 * row + 0.8u}
.param light    = 300p
"""

# A pixel is released by its shutter at tick 36 of the row before its own,
# and its row samples the signal at tick 30 and, after the reset that ends at
# tick 40, the reset level at tick 50, both while it is lit, so it integrates
# for 6.4 and 1.0 us before them.
SIGNAL_TIME = 6.4e-6
RESET_TIME  = 1.0e-6


def test_frame_times_from_the_deck_params():
    times = model_run.frame_times(FRAME_PARAMS)
    assert times == pytest.approx({"ramp": 2e-6, "t_reset": 2.45e-6, "t_start1": 3.05e-6, "t_start2": 58.05e-6,
                                   "t_swap": 48.05e-6, "light": 300e-12, "t_stop": 93.85e-6})
    assert list(times) == model_run.FRAME_PARAMS


def test_frame_deck_without_a_time_fails():
    with pytest.raises(MeasureError):
        model_run.frame_times(FRAME_PARAMS.replace(".param t_swap", "* t_swap"))


def test_frame_deck_writes_what_the_comparison_reads():
    text = model_run.FRAME_DECK.read_text()
    assert model_run.frame_deck(text) == text
    saved = re.search(r"^wrdata frame\.txt (.+)$", text, re.MULTILINE).group(1).split()
    assert saved == frame.WAVES
    echoed = re.findall(r'^echo "(\w+) = \$&\w+" >>? frame_plan\.txt$', text, re.MULTILINE)
    assert {"tstop", "vdd_analog", "vdd_logic"} <= set(echoed)
    assert set(model_run.frame_times(text)) == set(model_run.FRAME_PARAMS)
    with pytest.raises(MeasureError):
        model_run.frame_deck("title\n.end\n")


@pytest.fixture(scope="module")
def frame_rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("frames")
    write_parameters(folder / "model_params.txt", KNOWN)
    times = model_run.frame_times(model_run.FRAME_DECK.read_text())
    return times, model_run.run_frames(folder, times)


def test_model_reads_both_frames_with_the_lights_swapped(frame_rows):
    times, rows = frame_rows
    p = KNOWN

    def drop(seconds):
        # c0 d + c1 d^2 / 2 = I t for a capacitance c0 + c1 d
        charge = times["light"] * seconds
        return (-p["c_pd"] + math.sqrt(p["c_pd"] ** 2 + 2 * p["c_pd_slope"] * charge)) / p["c_pd_slope"]

    def follower(d):
        return p["sf_gain"] * d + 0.5 * p["sf_curve"] * d ** 2

    lit = p["buf_gain"] * (1 + p["inj_slope"]) * (follower(drop(SIGNAL_TIME)) - follower(drop(RESET_TIME)))
    # a tick more or less of light moves a lit read by 1.5 mV
    assert lit == pytest.approx(0.0781, abs=1e-3)
    assert [row.pixel for row in rows] == [0, 1] * 4
    expected = [0.0, lit, 0.0, lit, lit, 0.0, lit, 0.0]
    assert [row.output for row in rows] == pytest.approx(expected, abs=0.1e-3)


@pytest.mark.parametrize("change", [
    lambda times: {name: value for name, value in times.items() if name != "t_swap"},
    lambda times: {**times, "t_swap": times["t_start2"] + 1e-6},
    lambda times: {**times, "t_reset": times["ramp"] / 2},
])
def test_frame_bench_without_good_times_fails(tmp_path, change):
    write_parameters(tmp_path / "model_params.txt", KNOWN)
    times = model_run.frame_times(FRAME_PARAMS)
    with pytest.raises(MeasureError):
        model_run.run_frames(tmp_path, change(times))
