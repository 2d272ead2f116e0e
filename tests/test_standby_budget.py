# ==============================================================================
# test_standby_budget.py   standby current split by device
# ==============================================================================

import shutil

import pytest

from standby_budget import BudgetError, parse, run, split_supply

CELL = """.subckt block a b vdd vss
xmp a g vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xmn a g vss vss sg13_lv_nmos w=1u l=1u ng=1
xmq b g vdd vss sg13_lv_nmos w=1u
+    l=1u ng=1
xr  vdd b vss rppd w=0.5u l=10u b=0
xc  b vss cap_cmim w=5u l=5u
.ends block
"""


def test_each_supply_terminal_gets_its_own_source():
    text, sources = split_supply(CELL)
    assert sources == ["vsplit_xmp", "vsplit_xmq", "vsplit_xr"]
    assert "xmp a g vdd_xmp vdd_xmp sg13_lv_pmos" in text
    assert "vsplit_xmp vdd vdd_xmp 0" in text
    assert "xmq b g vdd_xmq vss sg13_lv_nmos w=1u l=1u ng=1" in text
    assert "xr vdd_xmr b vss rppd" not in text and "xr vdd_xr b vss rppd" in text
    assert "xmn a g vss vss" in text
    assert ".subckt block a b vdd vss" in text


def test_parse_reads_every_measure():
    output = "total               =  -8.67e-10\nsplit0              =  -2.5e-10\nsplit1 = 1e-12\n"
    assert parse(output, ["total", "split0", "split1"]) == {"total": -8.67e-10, "split0": -2.5e-10,
                                                           "split1": 1e-12}


def test_parse_missing_measure_fails():
    with pytest.raises(BudgetError):
        parse("total = -8.67e-10\n", ["total", "split0"])


def test_parse_garbled_measure_fails():
    with pytest.raises(BudgetError):
        parse("total = -8.67e-10\nsplit0 = failed\n", ["total", "split0"])


# Every supply path passes exactly one split source, so the parts add up to
# the whole column's current, which the supply delivers with the other sign.
def test_parts_add_up_at_tt():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    total, values = run("tt")
    assert abs(total) > 0.1e-9
    assert sum(values.values()) == pytest.approx(-total, rel=0.01)
