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


def prepare_copy(folder, patch=None, drop=None, garble=None):
    for name in ("rtl", "tb", "model"):
        shutil.copytree(ROOT / name, folder / name)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=folder, check=True)
    if drop:
        (folder / drop).unlink()
    if garble:
        (folder / garble).write_text("c_pd = seventeen\n")
    return dict(os.environ, SIGNOFF_DIR=str(folder / "work"))


def run_copy(tmp_path, patch=None, drop=None, garble=None):
    environment = prepare_copy(tmp_path, patch, drop, garble)
    return subprocess.run(["bash", "tb/run_logic.sh"], cwd=tmp_path, capture_output=True, text=True,
                          env=environment)


# Each whole bench takes about 40 s in one thread, so the copies run side by side.
PLANTED = {
    "clean":         None,
    "unreset":       "tests/faults/row_counter_unreset.patch",
    "shs_early":     "tests/cases/logic/shs_early.patch",
    "enable_split":  "tests/cases/logic/enable_split.patch",
    "light_doubled": "tests/cases/logic/model_light_doubled.patch",
    "lead_in_early": "tests/cases/logic/lead_in_release_early.patch",
    "shutter_skipped": "tests/cases/logic/shutter_skipped.patch",
}


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    running = {}
    for name, patch in PLANTED.items():
        folder = tmp_path_factory.mktemp(name)
        environment = prepare_copy(folder, patch)
        running[name] = subprocess.Popen(["bash", "tb/run_logic.sh"], cwd=folder, env=environment,
                                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    results = {}
    for name, process in running.items():
        stdout, stderr = process.communicate(timeout=900)
        results[name] = subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)
    return results


def figures(result):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_clean_sequencer_has_no_unknowns(planted):
    result = planted["clean"]
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"reset_unknowns": 0, "reset_wrong_values": 0, "failures": 0}


def test_unreset_counter_is_caught(planted):
    result = planted["unreset"]
    assert result.returncode == 0, result.stderr
    assert figures(result)["reset_unknowns"] > 0


def test_missing_source_fails(tmp_path):
    result = run_copy(tmp_path, drop="rtl/sequencer.sv")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["shs_early", "enable_split", "light_doubled", "lead_in_early", "shutter_skipped"])
def test_planted_case_is_caught(planted, name):
    result = planted[name]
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
