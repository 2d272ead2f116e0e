# ==============================================================================
# test_characteristics.py   datasheet tables from run folders
# ==============================================================================

import importlib.util
import pathlib

import pytest

from tables import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("characteristics", ROOT / "doc" / "characteristics.py")
characteristics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characteristics)


def bench(run, name, corner, text, log="post.log"):
    folder = run / "spec" / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)
    return folder


def test_figure_read_from_the_bench_log(tmp_path):
    bench(tmp_path, "settle", "tt", "rise_us = 0.9\nfall_us = 1.03\n")
    assert characteristics.figure(tmp_path, "settle", "fall_us", "tt") == pytest.approx(1.03)


def test_missing_figure_or_folder_fails(tmp_path):
    bench(tmp_path, "settle", "tt", "rise_us = 0.9\n")
    with pytest.raises(MeasureError):
        characteristics.figure(tmp_path, "settle", "fall_us", "tt")
    with pytest.raises(MeasureError):
        characteristics.figure(tmp_path, "settle", "rise_us", "ss_hot")


def test_garbled_figure_is_not_read(tmp_path):
    bench(tmp_path, "settle", "tt", "fall_us = nothing\n")
    with pytest.raises(MeasureError):
        characteristics.figure(tmp_path, "settle", "fall_us", "tt")


def test_spread_takes_typical_from_tt_and_extremes_either_way():
    assert characteristics.spread({"tt": 2.0, "ss_cold": 1.0, "ss_hot": 3.0, "ff_hot": 2.5}) == (1.0, 2.0, 3.0)
    assert characteristics.spread({"tt": 2.0, "ss_cold": 3.0, "ss_hot": 1.0, "ff_hot": 2.5}) == (1.0, 2.0, 3.0)


def offsets(run, vcm, values):
    for number, value in enumerate(values, start=1):
        bench(run, "offset", f"tt_vcm_{vcm}_sample_{number}", f"vin = {vcm}\nvout = {vcm + value}\n",
              log="offset_levels.txt")


@pytest.mark.parametrize("wide, narrow", [(0.15, 0.6), (0.6, 0.15)])
def test_offset_sigma_is_the_worst_common_mode_either_way(tmp_path, wide, narrow):
    offsets(tmp_path, wide, [-0.002, 0.0, 0.002])
    offsets(tmp_path, narrow, [-0.001, 0.0, 0.001])
    sigma, vcm, count = characteristics.offset_sigma(tmp_path)
    assert sigma == pytest.approx(2.0, rel=1e-6)
    assert vcm == wide
    assert count == 3


def test_offset_without_samples_fails(tmp_path):
    (tmp_path / "spec" / "offset").mkdir(parents=True)
    with pytest.raises(MeasureError):
        characteristics.offset_sigma(tmp_path)
