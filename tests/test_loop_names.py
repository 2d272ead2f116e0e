# ==============================================================================
# test_loop_names.py   loop bench device lists on other netlists
# ==============================================================================

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop_names"
sys.path.insert(0, str(ROOT / "benches"))

import loop_run  # noqa: E402
from loop_run import NetlistError  # noqa: E402

EXPECTED = {
    "inputs": ["x2", "x3"],
    "tail":   ["x0", "x1"],
    "loads":  ["x4", "x5"],
    "output": ["x6"],
    "sink":   ["x7", "x12"],
}


def transistors(name):
    return loop_run.read_transistors((CASES / name).read_text(), "rrbuf")


def roles():
    return loop_run.read_roles((CASES / "roles.sp").read_text())


def mapping(netlist, role_lists=None):
    return loop_run.map_roles(transistors("schematic.spice"), transistors(netlist),
                              role_lists or roles())


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def test_schematic_transistors_and_dummy():
    devices = transistors("schematic.spice")
    assert [device[0] for device in devices][:3] == ["xtail", "xin1", "xin2"]
    assert len(devices) == 9
    assert devices[1] == ("xin1", "sg13_lv_nmos", "fo", "inp", "tail", "vss")
    assert [device[0] for device in devices if loop_run.is_dummy(device)] == ["xdn"]


def test_continuation_line_is_joined():
    output = [device for device in transistors("extracted.spice") if device[0] == "x6"]
    assert output == [("x6", "sg13_lv_pmos", "out", "fd", "vdd", "vdd")]


def test_other_subcircuit_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        loop_run.read_transistors((CASES / "schematic.spice").read_text(), "sample")


def test_deck_roles_in_order():
    assert roles() == {"inputs": ["xin1", "xin2"], "tail": ["xtail"], "loads": ["xld1", "xld2"],
                       "output": ["xout"], "sink": ["xsink", "xsnk2"]}


def test_deck_with_a_named_probe_fails():
    deck = (CASES / "roles.sp").read_text().replace("@n.xa.{$dev}", "@n.xa.xin1")
    with pytest.raises(NetlistError, match="by name"):
        loop_run.read_roles(deck)


# ------------------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------------------
def test_schematic_maps_onto_itself():
    found = mapping("schematic.spice")
    assert found == {role: names for role, names in roles().items()}


def test_extracted_names_split_and_swapped_devices():
    assert mapping("extracted.spice") == EXPECTED


def test_pieces_of_split_nets_count_as_their_net():
    assert mapping("pieces.spice") == EXPECTED


def test_missing_device_fails():
    with pytest.raises(NetlistError, match=r"not in the netlist: xld1 \(sg13_lv_pmos d=fo g=fo"):
        mapping("missing.spice")


def test_device_on_a_foreign_tuple_fails():
    with pytest.raises(NetlistError, match=r"xin1 .*; matching no schematic device: x2 \("):
        mapping("stray.spice")


@pytest.mark.parametrize("first, second", [("sink", "spare"), ("spare", "sink")])
def test_one_tuple_in_two_roles_fails(first, second):
    role_lists = dict(roles())
    role_lists[first] = ["xsink"]
    role_lists[second] = ["xsnk2"]
    with pytest.raises(NetlistError, match="different roles"):
        mapping("extracted.spice", role_lists)


def test_role_naming_no_schematic_device_fails():
    role_lists = dict(roles(), output=["xout", "xmissing"])
    with pytest.raises(NetlistError, match="xmissing"):
        mapping("extracted.spice", role_lists)


def test_dummy_in_a_role_fails():
    with pytest.raises(NetlistError, match="xdn"):
        mapping("extracted.spice", dict(roles(), tail=["xdn"]))


def test_real_deck_maps_onto_the_buffer_schematic():
    deck = loop_run.read_roles(loop_run.DECK.read_text())
    schematic = loop_run.read_transistors(loop_run.SCHEMATIC.read_text(), "rrbuf")
    assert loop_run.map_roles(schematic, schematic, deck) == deck
    assert deck["inp_side"] == ["xm1", "xm3"]


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------
def test_built_deck_holds_netlist_names_and_includes():
    deck = (CASES / "roles.sp").read_text()
    text = loop_run.build_deck(deck, mapping("extracted.spice"), "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0] == deck.splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "set tail      = ( x0 x1 )" in lines
    assert "set sink      = ( x7 x12 )" in lines
    assert [line for line in lines if line.strip() == ".end"] == [".end"]
    assert lines[-1] == ".end"


def test_log_errors():
    assert len(loop_run.log_errors((CASES / "failed_run.log").read_text())) == 2
    assert loop_run.log_errors((CASES / "clean_run.log").read_text()) == []


def run_script(tmp_path, netlist, *args):
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "loop_run.py"), *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_script_fails_on_a_netlist_without_a_buffer_device(tmp_path):
    lines = (ROOT / "cells" / "rrbuf.spice").read_text().splitlines()
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(line for line in lines if not line.startswith("xmo ")) + "\n")
    result = run_script(tmp_path, netlist)
    assert result.returncode == 1
    assert "not in the netlist: xmo (sg13_lv_pmos d=out g=c2" in result.stderr
    assert result.stdout == ""


def test_script_fails_without_a_netlist(tmp_path):
    result = run_script(tmp_path, tmp_path / "absent.spice")
    assert result.returncode == 1
    assert "not found" in result.stderr


def test_script_fails_when_ngspice_reports_an_error(tmp_path):
    (tmp_path / "header.spice").write_text("* empty\n")
    result = run_script(tmp_path, ROOT / "cells" / "rrbuf.spice")
    assert result.returncode == 1
    assert "simulation failed" in result.stderr
    assert result.stdout == ""


def test_script_fails_without_a_run_folder(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    env["SIGNOFF_NETLIST"] = str(ROOT / "cells" / "rrbuf.spice")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_run.py")],
                            cwd=tmp_path, env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
