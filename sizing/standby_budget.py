#!/usr/bin/env python3
# ==============================================================================
# standby_budget.py   column supply current in standby, device by device
# ==============================================================================
"""Standby supply current of the column, split by the device it enters through.

Every device terminal on vdd is moved onto a node of its own, fed from vdd
through a 0 V source, in copies of the cells. The column runs awake, enters
standby and stays there, and each source's current is averaged over the last
microsecond of the transient, as the frame bench takes the whole column's.

    python3 sizing/standby_budget.py [--corner ff_hot] [--rst doc/standby_budget.rst]
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

CORNERS = {
    "tt":      ("tt", "typ", 1.20, 27),
    "ss_cold": ("ss", "wcs", 1.08, 0),
    "ss_hot":  ("ss", "wcs", 1.08, 85),
    "ff_hot":  ("ff", "bcs", 1.32, 85),
}

# cells whose vdd terminals are split, and their instance paths in the bench
CELLS = {"rrbuf": ["xbuffer"], "colsource": ["xsource"], "sample": ["xsignal", "xreset"]}
STANDBY_AT, STOP = 10e-6, 40e-6
WINDOW = 1e-6


class BudgetError(Exception):
    """The run can't give a budget."""


def split_supply(text, net="vdd"):
    """Subcircuit text with each device's net terminals moved to its own node.

    Returns the new text and the names of the added sources, one a device.
    """
    lines = text.splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    out, sources = [], []
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            out.append(line)
            continue
        name = fields[0].lower()
        count = 4 if name.startswith(("x", "m")) and len(fields) > 5 and fields[5].startswith("sg13_") \
            else 3 if name.startswith("x") else 2
        terminals = fields[1:1 + count]
        if net not in terminals:
            out.append(line)
            continue
        node = f"{net}_{name}"
        fields[1:1 + count] = [node if terminal == net else terminal for terminal in terminals]
        source = f"vsplit_{name}"
        out.append(" ".join(fields))
        out.append(f"{source} {net} {node} 0")
        sources.append(source)
    return "\n".join(out) + "\n", sources


def deck(corner, cells_text):
    process, passives, vdd, temp = CORNERS[corner]
    return f"""* standby budget at {corner}
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.lib {MODELS}/cornerMOShv.lib mos_{process}
.lib {MODELS}/cornerRES.lib res_{passives}
.lib {MODELS}/cornerCAP.lib cap_{passives}
.lib {MODELS}/cornerDIO.lib dio_{process}
.option seed=1 method=gear reltol=1e-4 gmin=1e-15
.temp {temp}
.param vdd={vdd}
.include {ROOT}/cells/pixel3t.spice
{cells_text}
vdd  vdd  0 pwl(0 0 2u {{vdd}})
vpix vpix 0 pwl(0 0 2u {{vdd}})
vgen vgen 0 pwl(0 0 2u {{vdd}})
vst  stby 0 pwl(0 0 {STANDBY_AT} 0 {STANDBY_AT + 1e-9} {{vdd}})
vsel sel_n 0 pwl(0 0 {STANDBY_AT} 0 {STANDBY_AT + 1e-9} {{vdd}})
vrst rst_n 0 0
vshs shs 0 0
vshr shr 0 0
igb  gbuf 0 200n
xmgb gbuf gbuf vgen vgen sg13_lv_pmos w=4.7u l=4u ng=4 as=1.598p ad=1.598p ps=12.12u pd=12.12u
xmcb cbuf gbuf vdd_ref_buf vdd_ref_buf sg13_lv_pmos w=4.7u l=4u ng=4 as=1.598p ad=1.598p ps=12.12u pd=12.12u
xsb  cbuf stby ibias_buf vdd_ref_buf sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsplit_ref_buf vdd vdd_ref_buf 0
igc  gcol 0 250n
xmgc gcol gcol vgen vgen sg13_lv_pmos w=4.7u l=4u ng=4 as=1.598p ad=1.598p ps=12.12u pd=12.12u
xmcc ccol gcol vdd_ref_col vdd_ref_col sg13_lv_pmos w=4.7u l=4u ng=4 as=1.598p ad=1.598p ps=12.12u pd=12.12u
xsc  ccol stby ibias_col vdd_ref_col sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsplit_ref_col vdd vdd_ref_col 0
xdpd    0 pd dpantenna w=4u l=4u
xpix    pd col sel_n rst_n vpix 0 pixel3t
cline   col 0 1p
xsource col ibias_col stby vdd 0 colsource
xbuffer col buf buf ibias_buf stby vdd 0 rrbuf
xsignal buf hold_sig shs vdd 0 sample
xreset  buf hold_rst shr vdd 0 sample
"""


def measure_lines(sources):
    """One measure a source, named by its place in the list."""
    lines = [f"meas tran total avg i(vdd) from={STOP - WINDOW} to={STOP}"]
    lines += [f"meas tran split{index} avg i({source}) from={STOP - WINDOW} to={STOP}"
              for index, source in enumerate(sources)]
    return "\n".join(lines)


def parse(output, names):
    """Averaged currents in A, by source, from ngspice's printed measures."""
    values = {}
    for line in output.splitlines():
        match = re.match(r"^(\S+)\s+=\s+(\S+)", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BudgetError(f"{line.strip()!r} is not a measure") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BudgetError(f"no measure for {', '.join(missing[:5])}")
    return values


def run(corner):
    texts, sources = [], []
    for cell, paths in CELLS.items():
        text, added = split_supply((ROOT / "cells" / f"{cell}.spice").read_text())
        texts.append(text)
        sources += [f"v.{path}.{source}" for path in paths for source in added]
    sources += ["vsplit_ref_buf", "vsplit_ref_col"]
    netlist = deck(corner, "\n".join(texts))
    control = f""".control
set num_threads=1
tran 20n {STOP}
{measure_lines(sources)}
.endc
.end
"""
    with tempfile.TemporaryDirectory() as work:
        work = pathlib.Path(work)
        (work / "budget.sp").write_text(netlist + control)
        (work / ".spiceinit").write_text((MODELS.parent / ".spiceinit").read_text())
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(MODELS.parents[3]),
                           SPICE_USERINIT_DIR=str(work))
        result = subprocess.run(["ngspice", "-b", "budget.sp"], cwd=work, env=environment,
                                capture_output=True, text=True, timeout=1200)
    if result.returncode != 0:
        raise BudgetError(f"ngspice failed at {corner}: {result.stderr[-1000:]}")
    names = [f"split{index}" for index in range(len(sources))]
    values = parse(result.stdout, ["total"] + names)
    return values.pop("total"), {source: values[name] for source, name in zip(sources, names)}


def table(corner, total, values, count=12):
    rows = sorted(values.items(), key=lambda item: -abs(item[1]))
    shown = rows[:count]
    rest = sum(abs(value) for _, value in rows[count:])
    lines = [f".. generated by 'python3 sizing/standby_budget.py --corner {corner} --rst FILE'", "",
             f"The table gives the column's supply current after 30 us of standby at {corner}, by the",
             "device it enters through, on the schematic with ideal controls. The pixel draws from a",
             "supply of its own and is not counted.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Device", "     - Current (nA)"]
    for source, value in shown:
        device = source.split(".")[-1].replace("vsplit_", "")
        cell = source.split(".")[1] if source.count(".") >= 2 else "bench"
        lines += [f"   * - {cell} {device}", f"     - {1e9 * abs(value):.3f}"]
    lines += ["   * - all others", f"     - {1e9 * rest:.3f}",
              "   * - whole column (vdd)", f"     - {1e9 * abs(total):.3f}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ff_hot", choices=sorted(CORNERS))
    parser.add_argument("--rst")
    arguments = parser.parse_args()
    try:
        total, values = run(arguments.corner)
    except (BudgetError, subprocess.TimeoutExpired) as error:
        print(f"standby_budget: {error}", file=sys.stderr)
        return 1
    text = table(arguments.corner, total, values)
    print(text)
    if arguments.rst:
        pathlib.Path(arguments.rst).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
