# ==============================================================================
# test_loop_well.py   tests of the shifter well check
# ==============================================================================

import math
import pathlib
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_well  # noqa: E402
from loop_run import NetlistError  # noqa: E402
from tables import MeasureError  # noqa: E402
from loop_well import WellError  # noqa: E402

FREQUENCY = np.logspace(0, 9, 361)
KIT = {"cj": 1e-16, "vj": 0.5, "mj": 0.5, "cjsw": 4e-16, "php": 0.6, "mjsw": 0.3}


# ------------------------------------------------------------------------------
# Kit figures and capacitance
# ------------------------------------------------------------------------------
def test_kit_figures_are_read_from_the_kit():
    kit = loop_well.kit_junction()
    assert kit["cj"] == pytest.approx(99.77e-18)
    assert kit["vj"] == pytest.approx(0.4547)
    assert kit["mj"] == pytest.approx(0.5)
    assert kit["cjsw"] == pytest.approx(471.3008e-18)
    assert kit["php"] == pytest.approx(0.6372219)
    assert kit["mjsw"] == pytest.approx(0.2842892)


def write_models(folder, bottom, edge):
    (folder / loop_well.BOTTOM_FILE).write_text(bottom + "\n")
    (folder / loop_well.EDGE_FILE).write_text(edge + "\n")
    return folder


def test_continued_card_and_expression_are_read(tmp_path):
    write_models(tmp_path, ".MODEL dsub_2kv_mod D (tnom = 27 cj = 2E-016 vj = 0.4)",
                 ".model doutcaparea_mod d tnom=27\n* note\n+cjsw='(300-20*xds)*1e-18'\n"
                 "+mjsw=0.25\n+php='0.6-0.1*sqrt(xds)'")
    kit = loop_well.kit_junction(tmp_path)
    assert kit == pytest.approx({"cj": 2e-16, "vj": 0.4, "mj": 0.5,
                                 "cjsw": 3e-16, "php": 0.6, "mjsw": 0.25})


@pytest.mark.parametrize("bottom, edge, message", [
    (".model other d (cj=1e-16 vj=0.4)", ".model doutcaparea_mod d (cjsw=1e-16 php=0.6 mjsw=0.3)",
     "no model dsub_2kv_mod"),
    (".model dsub_2kv_mod d (vj=0.4)", ".model doutcaparea_mod d (cjsw=1e-16 php=0.6 mjsw=0.3)",
     "has no cj"),
    (".model dsub_2kv_mod d (cj=1e-16 vj=0.4)", ".model doutcaparea_mod d (cjsw=fast php=0.6 mjsw=0.3)",
     "not a number"),
    (".model dsub_2kv_mod d (cj=1e-16 vj=-0.4)", ".model doutcaparea_mod d (cjsw=1e-16 php=0.6 mjsw=0.3)",
     "out of range"),
])
def test_garbled_kit_fails(tmp_path, bottom, edge, message):
    with pytest.raises(WellError, match=message):
        loop_well.kit_junction(write_models(tmp_path, bottom, edge))


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(WellError, match="kit models"):
        loop_well.kit_junction(tmp_path)


def test_capacitance_at_zero_and_reverse_bias():
    assert loop_well.junction_capacitance(0, 50, 40, KIT) == pytest.approx(50 * 1e-16 + 40 * 4e-16)
    # 1.5 V puts the bottom at (1 + 3)^-0.5, exactly half its zero-bias value
    edge = 40 * 4e-16 / (1 + 1.5 / 0.6) ** 0.3
    assert loop_well.junction_capacitance(1.5, 50, 40, KIT) == pytest.approx(25 * 1e-16 + edge)


def test_forward_biased_well_fails():
    with pytest.raises(WellError, match="forward"):
        loop_well.junction_capacitance(-0.1, 50, 40, KIT)


# ------------------------------------------------------------------------------
# Wells of a layout
# ------------------------------------------------------------------------------
def draw_follower(layout, cell, x, width, port):
    """An n-well of the given width holding one PMOS gate wired up to a labelled Metal3."""
    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x + left, bottom, x + right, top))

    box(loop_well.NWELL, -3, -2, width - 3, 4.5)
    box(loop_well.ACTIV, -1, 0, 2, 2)
    box(loop_well.PSD, -1.2, -0.2, 2.2, 2.2)
    box(loop_well.GATPOLY, 0, -0.3, 1, 4.5)
    for layer in loop_well.WIRING[1:]:
        box(layer, 0.2, 3.5, 0.8, 4.1)
    if port:
        cell.shapes(layout.layer(*loop_well.LABELS[0])).insert(db.DText(port, x + 0.5, 3.8))


def write_layout(path, ports=("inp", "inn"), joined=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    draw_follower(layout, cell, 0, 20, ports[0])
    draw_follower(layout, cell, 10 if joined else 30, 10, ports[1])
    layout.write(str(path))
    return path


def test_wells_are_measured_by_their_port(tmp_path):
    wells = loop_well.well_geometry(write_layout(tmp_path / "two.gds"))
    assert list(wells) == ["inps", "inns"]
    assert wells["inps"] == pytest.approx((20 * 6.5, 2 * (20 + 6.5)))
    assert wells["inns"] == pytest.approx((10 * 6.5, 2 * (10 + 6.5)))


def test_swapped_ports_swap_the_wells(tmp_path):
    wells = loop_well.well_geometry(write_layout(tmp_path / "swapped.gds", ports=("inn", "inp")))
    assert wells["inns"][0] == pytest.approx(130)
    assert wells["inps"][0] == pytest.approx(65)


def test_unlabelled_follower_fails(tmp_path):
    with pytest.raises(WellError, match="no n-well found for inns"):
        loop_well.well_geometry(write_layout(tmp_path / "bare.gds", ports=("inp", None)))


def test_shared_well_fails(tmp_path):
    with pytest.raises(WellError, match="holds gates of inn, inp"):
        loop_well.well_geometry(write_layout(tmp_path / "shared.gds", joined=True))


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(WellError, match="not found"):
        loop_well.well_geometry(tmp_path / "none.gds")
    (tmp_path / "junk.gds").write_bytes(b"not a layout")
    with pytest.raises(WellError):
        loop_well.well_geometry(tmp_path / "junk.gds")


def test_changed_well_is_seen(tmp_path):
    first = write_layout(tmp_path / "first.gds")
    second = write_layout(tmp_path / "second.gds", joined=True)
    assert loop_well.same_wells(first, first)
    assert not loop_well.same_wells(first, second)


# ------------------------------------------------------------------------------
# Netlist and decks
# ------------------------------------------------------------------------------
NETLIST = """* extracted
.subckt rrbuf inp inn out ibias vdd vss
X1 vss inp inps inps sg13_lv_pmos w=1u l=1u
X2 vss inn inns inns sg13_lv_pmos w=1u l=1u
.ends
"""


def test_diodes_go_inside_the_cell():
    text = loop_well.add_wells(NETLIST, {"inps": (52.0, 47.0), "inns": (52.0, 47.0)}, KIT)
    lines = text.splitlines()
    assert lines[1].startswith(".model nwell_edge d") and "cjsw=4.000000e-16" in lines[1]
    ends = lines.index(".ends")
    assert "dwell_inns vss inns dsub_2kv_mod area=52" in lines[:ends]
    assert "dedge_inps vss inps nwell_edge pj=47" in lines[:ends]


def test_missing_node_or_cell_fails():
    with pytest.raises(NetlistError, match="no net inxs"):
        loop_well.add_wells(NETLIST, {"inxs": (52.0, 47.0)}, KIT)
    with pytest.raises(NetlistError, match="no subcircuit"):
        loop_well.add_wells(NETLIST.replace("rrbuf", "other"), {"inps": (52.0, 47.0)}, KIT)


def test_op_deck_replaces_the_control_block():
    deck = "title\nvdd vdd 0 1\n.control\nac dec 10 1 1g\n.endc\n.end\n"
    text = loop_well.op_deck(deck, {"inns": (52.0, 47.0)})
    assert "ac dec" not in text
    assert "let cap = @d.xa.dwell_inns[cd] + @d.xa.dedge_inns[cd]" in text
    assert text.splitlines()[-1] == ".end"
    with pytest.raises(NetlistError, match="no control block"):
        loop_well.op_deck("title\nvdd vdd 0 1\n.end\n", {"inns": (52.0, 47.0)})


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------
def loop_gain(ugb, pm, first_pole=100.0):
    lag = math.radians(180 - pm) - math.atan(ugb / first_pole)
    second_pole = ugb / math.tan(lag)
    s = 1j * FREQUENCY
    gain = abs((1 + 1j * ugb / first_pole) * (1 + 1j * ugb / second_pole))
    return gain / ((1 + s / first_pole) * (1 + s / second_pole))


def write_run(folder, ugb, pm, pole, zero=80e6, vdd=1.2):
    """A loop bench folder whose shifter pole, UGB over common mode and margins are known."""
    from loop import OP_COLUMNS

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_ramp.txt").write_text(f"vdd = {vdd}\ntran_out = 0.15\nop_out = 0.15\n")
    s = 1j * FREQUENCY
    shift = 0.98 * (1 + s / zero) / (1 + s / pole)
    rows = [" ".join(OP_COLUMNS)]
    for k, vcm in enumerate(np.linspace(0.15, vdd - 0.15, len(ugb))):
        rows.append(f"{vcm} 1.4e-05 0.03 2e-05 4e-14 4e-14 1.4e+07 4.5e-05 2.05e-12 4.4e-06 1.7e-14")
        lines = [" frequency loopgain loopgain shift shift"]
        for f, t, h in zip(FREQUENCY, loop_gain(ugb[k], pm[k]), shift):
            lines.append(f" {f:.10e} {t.real:.10e} {t.imag:.10e} {h.real:.10e} {h.imag:.10e}")
        (folder / f"loop_ac_{k}.txt").write_text("\n".join(lines) + "\n")
    (folder / "loop_op.txt").write_text("\n".join(rows) + "\n")
    return folder


def test_figures_take_the_pole_and_ugb_at_the_lowest_common_mode(tmp_path):
    ugb = np.full(37, 1.5e6)
    ugb[0] = 1.2e6
    pm = np.full(37, 75.0)
    pm[20] = 62.0
    figures = loop_well.loop_figures(write_run(tmp_path / "run", ugb, pm, pole=30e6))
    assert figures["pole_mhz"] == pytest.approx(30, rel=0.02)
    assert figures["ugb_mhz"] == pytest.approx(1.2, rel=0.01)
    assert figures["ratio"] == pytest.approx(25, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(62, abs=0.5)


def test_missing_response_fails(tmp_path):
    folder = write_run(tmp_path / "run", np.full(37, 1.5e6), np.full(37, 70.0), pole=30e6)
    (folder / "loop_ac_5.txt").unlink()
    with pytest.raises(MeasureError, match="loop_ac_5.txt: missing"):
        loop_well.loop_figures(folder)


def test_schematic_run_is_refused(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    for name in ("header.spice", "loop_op.txt"):
        (folder / name).write_text("\n")
    (folder / "cells.spice").write_text("* The cells of bench loop\n* rrbuf, schematic\n")
    with pytest.raises(loop_well.RecordError, match="not extracted"):
        loop_well.bench_folder(tmp_path)


def test_script_fails_without_a_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_well.py"),
                             str(tmp_path / "none"), "--gds", str(write_layout(tmp_path / "two.gds"))],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "loop_well:" in result.stderr
