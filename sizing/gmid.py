#!/usr/bin/env python3
# ==============================================================================
# gmid.py   gm/ID tables from sg13_lv device sweeps
# ==============================================================================
"""Sweep sg13_lv_nmos and sg13_lv_pmos in ngspice and write gm/ID tables.

Each table row is one bias point of a 1 um wide single-finger device:
L, VDS, VGS, ID/W, gm/ID, gm/gds, ft and VTH. Magnitudes are used for the
PMOS, so both tables read alike.
"""

import argparse
import csv
import math
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0, 4.0, 8.0]
VDS_V = [0.1, 0.2, 0.3, 0.6]
VGS_STEP = 0.01
VGS_MAX = 1.2
WIDTH_UM = 1.0

CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss_cold": ("mos_ss", 0.0),
    "ss_hot": ("mos_ss", 85.0),
    "ff_hot": ("mos_ff", 85.0),
}

QUANTITIES = ["ids", "gm", "gds", "cgg", "vth"]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(device, section, temp):
    sign = -1.0 if device == "pmos" else 1.0
    lines = [
        f"gm/ID sweep of sg13_lv_{device}",
        f".lib {MODELS}/models/cornerMOSlv.lib {section}",
        f".temp {temp}",
        "vg g 0 0",
    ]
    saves = []
    for i, length in enumerate(LENGTHS_UM):
        for j, vds in enumerate(VDS_V):
            name = f"m{i}_{j}"
            area = WIDTH_UM * 0.34
            perimeter = 2 * (WIDTH_UM + 0.34)
            lines.append(f"vd{name} d{name} 0 {sign * vds}")
            lines.append(
                f"x{name} d{name} g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u "
                f"as={area}p ad={area}p ps={perimeter}u pd={perimeter}u")
            for quantity in QUANTITIES:
                saves.append(f"@n.x{name}.nsg13_lv_{device}[{quantity}]")
    stop = sign * VGS_MAX
    step = sign * VGS_STEP
    lines += [
        ".control",
        "option num_threads=1",
        "save " + " ".join(saves),
        f"dc vg 0 {stop} {step}",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sweep(device, corner, workdir):
    section, temp = CORNERS[corner]
    path = pathlib.Path(workdir) / "sweep.sp"
    path.write_text(deck(device, section, temp))
    init = MODELS / ".spiceinit"
    (pathlib.Path(workdir) / ".spiceinit").write_text(init.read_text())
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(MODELS.parents[2]))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=600)
    data = pathlib.Path(workdir) / "sweep.txt"
    if result.returncode != 0 or not data.exists():
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice sweep of {device} at {corner} failed")
    return parse(data.read_text(), device)


# ------------------------------------------------------------------------------
# Parse and reduce
# ------------------------------------------------------------------------------

def parse(text, device):
    """wrdata writes a sweep column before every vector; keep one of them."""
    rows = []
    width = len(LENGTHS_UM) * len(VDS_V) * len(QUANTITIES)
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        values = [float(x) for x in fields]
        if len(values) != 2 * width:
            raise ValueError(f"unexpected wrdata line with {len(values)} fields")
        vgs = abs(values[0])
        vectors = values[1::2]
        index = 0
        for length in LENGTHS_UM:
            for vds in VDS_V:
                ids, gm, gds, cgg, vth = (abs(v) for v in vectors[index:index + 5])
                index += 5
                rows.append(reduce_point(length, vds, vgs, ids, gm, gds, cgg, vth))
    return rows


def reduce_point(length, vds, vgs, ids, gm, gds, cgg, vth):
    gm_id = gm / ids if ids > 0 else 0.0
    gm_gds = gm / gds if gds > 0 else 0.0
    ft = gm / (2 * math.pi * cgg) if cgg > 0 else 0.0
    return {
        "l_um": length,
        "vds": vds,
        "vgs": round(vgs, 6),
        "id_w": ids / WIDTH_UM,
        "gm_id": gm_id,
        "gm_gds": gm_gds,
        "ft_hz": ft,
        "vth": vth,
    }


def write_table(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0].keys()))
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "sizing" / "tables"))
    args = parser.parse_args(argv)
    corners = args.corner or ["tt", "ss_cold"]
    for corner in corners:
        for device in ("nmos", "pmos"):
            with tempfile.TemporaryDirectory() as workdir:
                rows = run_sweep(device, corner, workdir)
            path = pathlib.Path(args.out) / f"{device}_{corner}.csv"
            write_table(rows, path)
            print(f"wrote {path} ({len(rows)} points)")


if __name__ == "__main__":
    main()
