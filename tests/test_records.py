# ==============================================================================
# test_records.py   crossing and loop mismatch records
# ==============================================================================

import pathlib
import shutil
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import crossings  # noqa: E402
import loop_mismatch  # noqa: E402
from crossings import RecordError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "records"
LOOP_ONLY = [("loop", "out_pole_ratio_min")]


@pytest.fixture
def crossing_runs(tmp_path):
    return pathlib.Path(shutil.copytree(CASES / "crossings", tmp_path / "crossings"))


@pytest.fixture
def mismatch_run(tmp_path):
    return pathlib.Path(shutil.copytree(CASES / "loop_mismatch", tmp_path / "loop_mismatch"))


def crossing_table(folder):
    return crossings.tables(folder, [CASES / "crossings.toml"], LOOP_ONLY)


def row_cells(text, first):
    lines = text.splitlines()
    start = lines.index(f"   * - {first}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     -"):
            break
        cells.append(line.removeprefix("     -").strip())
    return cells


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_follows_the_limit(values):
    assert crossings.worst(values, {"min": 0.5}) == 1.0
    assert crossings.worst(values, {"max": 3.0}) == 2.0


def test_crossing_table_known_answer(crossing_runs):
    text = crossing_table(crossing_runs)
    assert "ff_hot (ff, bcs, 85 C, 1.08 V)" in text
    assert "ss_bcs_1v08 (ss, bcs, 0 C, 1.08 V)" in text
    assert row_cells(text, "loop.pm_min_deg (deg)") == [">= 55", "78.8", "50.0, fails"]
    assert row_cells(text, "settle.fall_us (us)") == ["<= 3", "3.40, fails", "2.50"]
    assert row_cells(text, "loop.out_pole_ratio_min") == ["2.64", "2.40"]
    words = " ".join(text.split())
    assert "loop.pm_min_deg at ss_bcs_1v08" in words
    assert "settle.fall_us at ff_hot_1.08" in words


def test_crossing_table_replaces_only_its_part(crossing_runs, tmp_path):
    document = tmp_path / "crossings.rst"
    document.write_text(f"Before\n\n{crossings.BEGIN}\nold\n{crossings.END}\n\nAfter\n")
    crossings.replace_tables(document, crossing_table(crossing_runs))
    text = document.read_text()
    assert text.startswith("Before\n") and text.endswith("\nAfter\n")
    assert "old" not in text and "78.8" in text


def test_document_without_place_fails(crossing_runs, tmp_path):
    document = tmp_path / "crossings.rst"
    document.write_text("No tables here\n")
    with pytest.raises(RecordError):
        crossings.replace_tables(document, crossing_table(crossing_runs))


def test_missing_printed_figure_fails(crossing_runs):
    (crossing_runs / "ss_bcs_1v08_loop/spec/loop/ss_bcs_1v08/command.log").write_text("no figures\n")
    with pytest.raises(RecordError):
        crossing_table(crossing_runs)


def test_garbled_value_fails(crossing_runs):
    path = crossing_runs / "ss_bcs_1v08/spec/values.csv"
    path.write_text(path.read_text().replace("2.5", "2.5.1"))
    with pytest.raises(RecordError):
        crossing_table(crossing_runs)


def test_missing_run_fails(crossing_runs):
    shutil.rmtree(crossing_runs / "ss_bcs_1v08")
    with pytest.raises(RecordError):
        crossing_table(crossing_runs)


def test_command_bench_netlist_is_accepted(crossing_runs):
    path = crossing_runs / "ss_bcs_1v08/spec/values.csv"
    path.write_text(path.read_text().replace(",schematic", ",configured", 1))
    assert "78.8" in crossing_table(crossing_runs)


def test_extracted_run_fails(crossing_runs):
    path = crossing_runs / "ss_bcs_1v08/spec/values.csv"
    path.write_text(path.read_text().replace(",schematic", ",extracted", 1))
    with pytest.raises(RecordError):
        crossing_table(crossing_runs)


def test_configurations_that_disagree_fail(tmp_path):
    other = tmp_path / "other.toml"
    other.write_text('[[spec]]\nname = "settle_fall"\nfigure = "settle.fall_us"\nmax = 4\n')
    with pytest.raises(RecordError):
        crossings.read_configs([CASES / "crossings.toml", other])


# ------------------------------------------------------------------------------
# Loop mismatch
# ------------------------------------------------------------------------------

def mismatch_table(folder, least=2):
    return loop_mismatch.tables(folder, [CASES / "loop_mismatch.toml"], least)


def test_mismatch_table_known_answer(mismatch_run):
    text = mismatch_table(mismatch_run)
    assert row_cells(text, "No mismatch") == ["", "6.45", "2.71", "0.955", "1.01", "78.6", "83.1"]
    assert row_cells(text, "2") == ["2", "-4.25, fails", "4.50", "0.750, fails", "1.00", "78.4", "82.2"]
    words = " ".join(text.split())
    assert "The least saturation margin is -4.25 mV, in sample 2 at 0.15 V." in words
    assert "ugb_low (sample 2)" in words


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_least_margin_in_either_order(order):
    margins = {1: {"loop.sat_margin_low_mv": 2.5, "loop.sat_margin_high_mv": 0.35},
               2: {"loop.sat_margin_low_mv": 1.0, "loop.sat_margin_high_mv": 3.0}}
    others = {figure: 1.0 for figure, _ in loop_mismatch.COLUMNS[2:]}
    samples = {index: dict(margins[index], **others) for index in order}
    rows = {figure: {"name": figure, "min": 0} for figure, _ in loop_mismatch.COLUMNS}
    least, lost, past = loop_mismatch.findings(samples, rows)
    assert least == (0.35, 1, "VDD - 0.15 V")
    assert lost == [] and past == {}


def test_missing_seed_fails(mismatch_run):
    (mismatch_run / "spec/loop/ff_hot_sample_2/header.spice").write_text(".option method=gear\n")
    with pytest.raises(RecordError):
        mismatch_table(mismatch_run)


def test_missing_sample_figure_fails(mismatch_run):
    path = mismatch_run / "spec/values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("gain,ff_hot sample 2")) + "\n")
    with pytest.raises(RecordError):
        mismatch_table(mismatch_run)


def test_too_few_samples_fail(mismatch_run):
    with pytest.raises(RecordError):
        mismatch_table(mismatch_run, least=loop_mismatch.LEAST_SAMPLES)


def test_missing_sample_fails(mismatch_run):
    path = mismatch_run / "spec/values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if "sample 1," not in line) + "\n")
    with pytest.raises(RecordError):
        mismatch_table(mismatch_run, least=1)


# ------------------------------------------------------------------------------
# Crossing configuration
# ------------------------------------------------------------------------------

def test_crossing_configuration_mirrors_readout():
    readout = tomllib.loads((ROOT / "signoff" / "readout.toml").read_text())
    mirror = tomllib.loads((ROOT / "corners" / "crossings.toml").read_text())
    assert mirror["include"] == readout["include"]
    assert mirror["library"] == readout["library"]
    assert mirror["spice"] == readout["spice"]
    benches = {bench["name"]: bench for bench in readout["bench"]}
    for bench in mirror["bench"]:
        assert bench == benches.get(bench["name"]), bench["name"]
    rows = {row["name"]: row for row in readout["spec"]}
    for row in mirror["spec"]:
        if row["name"] in rows:
            assert row == rows[row["name"]], row["name"]
    assert set(rows) <= {row["name"] for row in mirror["spec"]}


def test_heading_names_a_split_logic_supply():
    corners = {"ff_hot": {"process": "ff", "res": "bcs", "temp": 85, "vdd": 1.32,
                          "params": {"vdd_logic": 1.32}}}
    assert crossings.heading("x", "ff_hot", corners) == "ff_hot (ff, bcs, 85 C, 1.32 V)"
    split = crossings.heading("x", "ff_hot vdd=1.32 vdd_logic=1.08", corners)
    assert split == "ff_hot (ff, bcs, 85 C, 1.32 V, logic 1.08 V)"
    swapped = crossings.heading("x", "ff_hot vdd=1.08 vdd_logic=1.32", corners)
    assert swapped == "ff_hot (ff, bcs, 85 C, 1.08 V, logic 1.32 V)"
