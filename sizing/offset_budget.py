#!/usr/bin/env python3
# ==============================================================================
# offset_budget.py   buffer offset broken down by device
# ==============================================================================
"""Input-referred offset sigma of the rrbuf follower, device by device.

Each matched pair adds sqrt(2) times one device's error, taken to the input
through its gm over the input pair's gm at the follower's operating point:

    sigma_vos(pair) = sqrt(2) * sqrt((gm * sVT)^2 + (ID * sI)^2) / gm_in * k

sVT = A_VT / sqrt(W L) is the kit's threshold figure, and the relative
current error sI adds its mobility figure A_B / sqrt(W L) and its width and
length spreads dW / W and dL / L (sg13g2_moslv_mismatch.lib). The width term
dominates in a narrow device, 1.6% at W = 0.25 um. k carries a device's path to the
summing node: 1 for the pairs, the fold sources and the mirror, the shifted
pair's share of gm_in for the level shifter, times gm_source/gm_follower for
its current sources, and gds of the device below over gm for a cascode.

    python3 sizing/offset_budget.py [--corner tt ...] [--vcm V ...]
                                    [--seeds build/offset_seeds] [--rst doc/offset.rst]
"""

import argparse
import csv
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# ------------------------------------------------------------------------------
# Kit mismatch figures
# ------------------------------------------------------------------------------
MISMATCH_LIB = MODELS / "models/sg13g2_moslv_mismatch.lib"

CORNERS = {
    "tt":      ("mos_tt", 1.20, 27),
    "ss_cold": ("mos_ss", 1.08, 0),
    "ss_hot":  ("mos_ss", 1.08, 85),
    "ff_hot":  ("mos_ff", 1.32, 85),
}

# ------------------------------------------------------------------------------
# Matched pairs of the signal path
# ------------------------------------------------------------------------------
# (label, device A, device B, path) where path names how the error reaches
# the summing node
PAIRS = [
    ("direct pair",             "xm1",   "xm2",   "input"),
    ("shifted pair",            "xm3",   "xm4",   "input"),
    ("level-shifter followers", "xmls1", "xmls2", "shifter"),
    ("level-shifter sources",   "xmlb1", "xmlb2", "shifter_source"),
    ("fold sources",            "xmf1",  "xmf2",  "fold"),
    ("fold cascodes",           "xmc1",  "xmc2",  "cascode_p"),
    ("mirror",                  "xmn1",  "xmn2",  "fold"),
    ("mirror cascodes",         "xmnc1", "xmnc2", "cascode_n"),
]
CASCODE_BELOW = {"xmc1": "xmf1", "xmc2": "xmf2", "xmnc1": "xmn1", "xmnc2": "xmn2"}
# The clamp takes the shifted gate once the follower is cut off at the top.
SHIFTER_NODE = {"xmlb1": ("xmls1", "xmk1"), "xmlb2": ("xmls2", "xmk2")}


def read_mismatch(path=MISMATCH_LIB):
    """A_VT in V um, A_beta (relative) in um, dW and dL in m, by device type."""
    text = pathlib.Path(path).read_text()
    figures = {}
    for device in ("nmos", "pmos"):
        values = {}
        for name in ("delvto", "factuo", "dw", "dl"):
            match = re.search(rf"sg13g2_lv_{device}_{name}_mm\s*=\s*([0-9.eE+-]+)", text)
            if not match:
                raise ValueError(f"{path} gives no {name} figure for sg13_lv_{device}")
            values[name] = float(match.group(1))
        figures[device] = values
    return figures


def read_devices(path):
    """Type, W and L in um of each MOS line of a subcircuit file."""
    devices = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split(";")[0].split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        model = fields[5]
        if not model.startswith("sg13_lv_"):
            continue
        params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        devices[fields[0].lower()] = {
            "type": model.split("_")[-1],
            "w": float(params["w"].rstrip("u")),
            "l": float(params["l"].rstrip("u")),
        }
    return devices


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def deck(corner, vcm_list, names):
    section, vdd, temp = CORNERS[corner]
    probes = []
    for name in names:
        model = "nsg13_lv_nmos" if names[name] == "nmos" else "nsg13_lv_pmos"
        for quantity in ("gm", "ids", "gds"):
            probes.append(f"@n.xa.{name}.{model}[{quantity}]")
    lines = [
        "offset budget operating points",
        f".lib {MODELS}/models/cornerMOSlv.lib {section}",
        f".lib {MODELS}/models/cornerRES.lib res_typ",
        f".lib {MODELS}/models/cornerCAP.lib cap_typ",
        f".include {ROOT}/cells/rrbuf.spice",
        f".temp {temp}",
        ".option method=gear reltol=1e-4 gmin=1e-15",
        f"vdd  vdd  0  {vdd}",
        "ira  vdd  bias  0.2u",
        "vcm  inp  0  0.6",
        "xa   inp  out  out  bias  0  vdd  0  rrbuf",
        "cl   out  0  2p",
        ".control",
        "set num_threads=1",
    ]
    for index, vcm in enumerate(vcm_list):
        lines += [f"alter vcm dc = {vcm}", "op",
                  f"echo \"vcm {vcm}\" >> points.txt"]
        for probe in probes:
            lines.append(f"let value = {probe}")
            lines.append(f"echo \"{probe} $&value\" >> points.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_points(corner, vcm_list, devices):
    names = {name: info["type"] for name, info in devices.items()}
    with tempfile.TemporaryDirectory() as work:
        work = pathlib.Path(work)
        (work / "budget.sp").write_text(deck(corner, vcm_list, names))
        (work / ".spiceinit").write_text((MODELS / ".spiceinit").read_text())
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(MODELS.parents[2]))
        result = subprocess.run(["ngspice", "-b", "budget.sp"], cwd=work, env=env,
                                capture_output=True, text=True, timeout=600)
        points = work / "points.txt"
        if result.returncode != 0 or not points.exists():
            raise RuntimeError(f"ngspice failed at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return parse_points(points.read_text())


def parse_points(text):
    points, current = {}, None
    pattern = re.compile(r"@n\.xa\.(\w+)\.nsg13_lv_[np]mos\[(\w+)\]\s+(\S+)")
    for line in text.splitlines():
        if line.startswith("vcm "):
            current = points.setdefault(float(line.split()[1]), {})
            continue
        match = pattern.match(line)
        if not match or current is None:
            raise ValueError(f"unreadable operating-point line: {line!r}")
        name, quantity, value = match.groups()
        current.setdefault(name, {})[quantity] = abs(float(value))
    if not points:
        raise ValueError("no operating point was written")
    return points


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def device_sigma(name, devices, mismatch, point):
    """Current error of one device in A: sqrt((gm sVT)^2 + (ID sI)^2)."""
    info = devices[name]
    area = info["w"] * info["l"]
    figures = mismatch[info["type"]]
    gm, ids = point[name]["gm"], point[name]["ids"]
    svt = figures["delvto"] / math.sqrt(area)
    relative = math.sqrt((figures["factuo"] / math.sqrt(area)) ** 2
                         + (figures["dw"] * 1e6 / info["w"]) ** 2
                         + (figures["dl"] * 1e6 / info["l"]) ** 2)
    return math.hypot(gm * svt, ids * relative)


def budget(devices, mismatch, point):
    """(label, sigma in mV) of each pair, and their root sum of squares."""
    gm_direct = point["xm1"]["gm"]
    gm_shifted = point["xm3"]["gm"]
    gm_in = gm_direct + gm_shifted
    rows = []
    for label, first, second, path in PAIRS:
        current = device_sigma(first, devices, mismatch, point)
        if path == "input" or path == "fold":
            referred = current / gm_in
        elif path == "shifter":
            referred = current / point[first]["gm"] * gm_shifted / gm_in
        elif path == "shifter_source":
            node = sum(point[name]["gm"] for name in SHIFTER_NODE[first])
            referred = current / node * gm_shifted / gm_in
        else:
            below = CASCODE_BELOW[first]
            referred = current / point[first]["gm"] * point[below]["gds"] / gm_in
        rows.append((label, math.sqrt(2) * referred * 1e3))
    total = math.sqrt(sum(sigma ** 2 for _, sigma in rows))
    return rows, total


def read_seeds(folder):
    """Worst offset sigma of each seed's run, from its values.csv, by seed."""
    seeds = {}
    for run in sorted(pathlib.Path(folder).glob("seed_*")):
        path = run / "spec/values.csv"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing")
        with open(path, newline="") as handle:
            values = [float(row["value"]) for row in csv.DictReader(handle)
                      if row["row"] == "offset_spread"]
        if not values:
            raise ValueError(f"{path} holds no offset_spread value")
        seeds[int(run.name.split("_")[1])] = max(values)
    if not seeds:
        raise ValueError(f"{folder} holds no seed_N run")
    return seeds


def rst_table(caption, header, rows):
    lines = [caption, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def write_rst(path, corners, tables, seeds):
    lines = [
        ".. ==============================================================================",
        ".. offset.rst   buffer offset budget and seed record",
        ".. ==============================================================================",
        ".. Generated by sizing/offset_budget.py (make offset-budget); edit the script, not this file.",
        "",
        "Buffer offset",
        "=============",
        "",
        "1. Budget by device",
        "-------------------",
        "",
        "The tables below give the follower's input-referred offset sigma pair by",
        "pair, from the kit's mismatch figures and each device's gm at the",
        "schematic operating point (`python3 sizing/offset_budget.py`, ngspice",
        "operating points of cells/rrbuf.spice as a follower with 2 pF), at",
        "0.15 V, VDD/2 and VDD - 0.15 V. The offset bench's sigma at the",
        "configured seed is the row's figure in the README.",
        "",
    ]
    for corner in corners:
        header = ["Pair"] + [f"{vcm} V" for vcm, _budget in tables[corner]]
        rows = [[label] + [f"{rows[index][1]:.2f}" for _vcm, (rows, _total) in tables[corner]]
                for index, (label, *_rest) in enumerate(PAIRS)]
        rows.append(["Total"] + [f"{total:.2f}" for _vcm, (_rows, total) in tables[corner]])
        lines += rst_table(f"Offset sigma in mV at {corner}, by common mode:", header, rows)
    if seeds:
        lines += [
            "2. Offset bench at further seeds",
            "--------------------------------",
            "",
            "Each run below is `signoff sim signoff/readout.toml offset --corner tt",
            "--seed N` (make offset-seeds, schematic), 30 samples at each of five",
            "common modes. The worst sigma of the five is given against the 3 mV row.",
            "",
        ]
        rows = [[str(seed), f"{value:.2f}", f"{3.0 - value:.2f}"] for seed, value in sorted(seeds.items())]
        lines += rst_table("Worst offset sigma by seed:", ["Seed", "Sigma (mV)", "Margin (mV)"], rows)
        least = min(3.0 - value for value in seeds.values())
        lines += [f"The least margin over these seeds is {least:.2f} mV.", ""]
    pathlib.Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", nargs="+", default=["tt"], choices=sorted(CORNERS))
    parser.add_argument("--vcm", type=float, nargs="+",
                        help="common modes in V (default 0.15 V, VDD/2 and VDD - 0.15 V)")
    parser.add_argument("--netlist", default=str(ROOT / "cells/rrbuf.spice"))
    parser.add_argument("--seeds", help="folder of seed_N runs of the offset bench")
    parser.add_argument("--rst", help="write the tables to this file")
    args = parser.parse_args(argv)

    devices = read_devices(args.netlist)
    mismatch = read_mismatch()
    tables = {}
    for corner in args.corner:
        vdd = CORNERS[corner][1]
        vcm_list = args.vcm or [0.15, round(vdd / 2, 3), round(vdd - 0.15, 3)]
        points = operating_points(corner, vcm_list, devices)
        tables[corner] = [(vcm, budget(devices, mismatch, points[vcm])) for vcm in vcm_list]
        print(f"Offset sigma by pair in mV, {corner}, schematic operating point")
        print("| Pair | " + " | ".join(f"vcm {vcm} V" for vcm in vcm_list) + " |")
        print("|" + "---|" * (len(vcm_list) + 1))
        for index, (label, *_rest) in enumerate(PAIRS):
            cells = " | ".join(f"{rows[index][1]:.2f}" for _vcm, (rows, _total) in tables[corner])
            print(f"| {label} | {cells} |")
        totals = " | ".join(f"**{total:.2f}**" for _vcm, (_rows, total) in tables[corner])
        print(f"| total | {totals} |")

    seeds = read_seeds(args.seeds) if args.seeds else {}
    for seed, value in sorted(seeds.items()):
        print(f"seed {seed}: worst sigma {value:.2f} mV, margin {3.0 - value:.2f} mV")
    if args.rst:
        write_rst(args.rst, args.corner, tables, seeds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
