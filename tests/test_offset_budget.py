# ==============================================================================
# test_offset_budget.py   offset budget by device
# ==============================================================================

import math

import pytest

from offset_budget import PAIRS, budget, parse_points, read_mismatch, read_seeds

MISMATCH = {"nmos": {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9},
            "pmos": {"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9}}


def devices_and_point(gm_in=10e-6, mirror_gm=4e-6, mirror_w=1.0):
    """Every device of the budget, all silent but the direct pair and the mirror."""
    devices, point = {}, {}
    for _label, first, second, _path in PAIRS:
        for name in (first, second):
            kind = "pmos" if name.startswith(("xmls", "xmlb", "xmf", "xmc")) else "nmos"
            devices[name] = {"type": kind, "w": 100.0, "l": 100.0}
            point[name] = {"gm": 1e-12, "ids": 1e-15, "gds": 1e-15}
    for name in ("xmk1", "xmk2"):
        point[name] = {"gm": 1e-6, "ids": 0.0, "gds": 0.0}
    devices["xm1"] = {"type": "nmos", "w": 4.0, "l": 4.0}
    point["xm1"] = {"gm": gm_in, "ids": 0.5e-6, "gds": 1e-9}
    point["xm3"] = {"gm": 0.0, "ids": 0.0, "gds": 0.0}
    devices["xmn1"] = {"type": "nmos", "w": mirror_w, "l": 4.0}
    point["xmn1"] = {"gm": mirror_gm, "ids": 0.5e-6, "gds": 1e-9}
    return devices, point


def test_direct_pair_known_answer():
    # 3.9 mV um over 4 um gives 0.975 mV a device, and the mobility, width and
    # length spreads add ID times their root sum of squares as a current error.
    devices, point = devices_and_point()
    rows, _ = budget(devices, MISMATCH, point)
    direct = dict(rows)["direct pair"]
    relative = math.sqrt((0.005 / 4) ** 2 + (0.004 / 4) ** 2 + (0.002 / 4) ** 2)
    expected = math.sqrt(2) * math.hypot(1e-5 * 0.0039 / 4, 0.5e-6 * relative) / 1e-5 * 1e3
    assert direct == pytest.approx(expected, rel=1e-6)


def test_mirror_scales_with_its_gm_over_input_gm():
    devices, point = devices_and_point(mirror_gm=4e-6)
    low = dict(budget(devices, MISMATCH, point)[0])["mirror"]
    devices, point = devices_and_point(mirror_gm=8e-6)
    high = dict(budget(devices, MISMATCH, point)[0])["mirror"]
    assert 1.7 < high / low < 2.0


def test_narrow_mirror_is_worse():
    devices, point = devices_and_point(mirror_w=0.25)
    narrow = dict(budget(devices, MISMATCH, point)[0])["mirror"]
    devices, point = devices_and_point(mirror_w=1.0)
    wide = dict(budget(devices, MISMATCH, point)[0])["mirror"]
    assert narrow > 1.9 * wide


def test_total_is_root_sum_of_squares():
    devices, point = devices_and_point()
    rows, total = budget(devices, MISMATCH, point)
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for _, value in rows)))
    assert total >= max(value for _, value in rows)


def test_kit_figures_are_read():
    figures = read_mismatch()
    assert figures["nmos"]["delvto"] == pytest.approx(0.0039)
    assert figures["pmos"]["delvto"] == pytest.approx(0.0022)


def test_missing_kit_figure_fails(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(ValueError):
        read_mismatch(path)


def test_garbled_operating_point_fails():
    with pytest.raises(ValueError):
        parse_points("vcm 0.15\n@n.xa.xm1.nsg13_lv_nmos[gm] nan?\nsomething else\n")
    with pytest.raises(ValueError):
        parse_points("")


def test_seed_runs(tmp_path):
    for seed, values in ((2, (1.2, 1.8)), (3, (2.1, 1.0))):
        folder = tmp_path / f"seed_{seed}/spec"
        folder.mkdir(parents=True)
        lines = ["row,where,value,unit,netlist"]
        lines += [f'offset_spread,"tt vcm={vcm}",{value},mV,schematic'
                  for vcm, value in zip((0.15, 0.6), values)]
        (folder / "values.csv").write_text("\n".join(lines) + "\n")
    assert read_seeds(tmp_path) == {2: 1.8, 3: 2.1}


def test_missing_seed_run_fails(tmp_path):
    with pytest.raises(ValueError):
        read_seeds(tmp_path)
    (tmp_path / "seed_5").mkdir()
    with pytest.raises(FileNotFoundError):
        read_seeds(tmp_path)
