# ==============================================================================
# test_model_run.py   decks of the model bench
# ==============================================================================

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_run  # noqa: E402
import model_standby  # noqa: E402
from loop_run import NetlistError  # noqa: E402
from tables import MeasureError  # noqa: E402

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
