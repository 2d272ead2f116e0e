# ==============================================================================
# test_logic.py   sequencer bench, reset test and their summary
# ==============================================================================

import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(autouse=True)
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")


def run_copy(tmp_path, patch=None, drop=None, garble=None):
    for folder in ("rtl", "tb", "model"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=tmp_path, check=True)
    if drop:
        (tmp_path / drop).unlink()
    if garble:
        (tmp_path / garble).write_text("c_pd = seventeen\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work"))
    return subprocess.run(["bash", "tb/run_logic.sh"], cwd=tmp_path, capture_output=True, text=True,
                          env=environment)


def figures(result):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_clean_sequencer_has_no_unknowns(tmp_path):
    result = run_copy(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"reset_unknowns": 0, "reset_wrong_values": 0, "failures": 0}


def test_unreset_counter_is_caught(tmp_path):
    result = run_copy(tmp_path, patch="tests/faults/row_counter_unreset.patch")
    assert result.returncode == 0, result.stderr
    assert figures(result)["reset_unknowns"] > 0


def test_missing_source_fails(tmp_path):
    result = run_copy(tmp_path, drop="rtl/sequencer.sv")
    assert result.returncode != 0
    assert result.stdout == ""


def test_early_signal_sample_is_caught(tmp_path):
    result = run_copy(tmp_path, patch="tests/cases/logic/shs_early.patch")
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0


def test_counters_on_the_raw_enable_are_caught(tmp_path):
    result = run_copy(tmp_path, patch="tests/cases/logic/enable_split.patch")
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0


def test_doubled_light_in_the_model_is_caught(tmp_path):
    result = run_copy(tmp_path, patch="tests/cases/logic/model_light_doubled.patch")
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0


def test_lead_in_releasing_the_reset_early_is_caught(tmp_path):
    result = run_copy(tmp_path, patch="tests/cases/logic/lead_in_release_early.patch")
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0


@pytest.mark.parametrize("rows, builds", [(0, False), (1, True), (120, True), (255, True), (256, False)])
def test_row_count_is_checked_at_elaboration(tmp_path, rows, builds):
    command = ["iverilog", "-g2012", f"-Psequencer.ROWS={rows}", "-o", str(tmp_path / "sequencer.vvp"),
               str(ROOT / "rtl" / "sequencer.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert (result.returncode == 0) == builds, result.stderr


@pytest.mark.parametrize("drop, garble", [("model/params_tt.txt", None), ("model/column.sv", None),
                                          (None, "model/params_tt.txt")])
def test_bench_that_cannot_run_fails(tmp_path, drop, garble):
    result = run_copy(tmp_path, drop=drop, garble=garble)
    assert result.returncode != 0
    assert result.stdout == ""
