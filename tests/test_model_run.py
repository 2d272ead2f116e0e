# ==============================================================================
# test_model_run.py   decks of the model bench
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_run  # noqa: E402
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
