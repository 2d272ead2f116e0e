# ==============================================================================
# runs.py   run folders and captions for the datasheet plots
# ==============================================================================

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "post"))
from tables import MeasureError  # noqa: E402

CONFIG  = "signoff/readout.toml"
DEFAULT = ROOT / "build/signoff/readout"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLORS  = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
SIZE    = (6, 3.6)
DPI     = 100

# signoff heads each bench's cells.spice with one comment line a cell
EXTRACTED = re.compile(r"^\*\s*(\w+), extracted\b", re.MULTILINE)


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--run", type=pathlib.Path, default=DEFAULT,
                        help=f"output folder of 'signoff run {CONFIG}' (default {DEFAULT.relative_to(ROOT)})")
    return parser


def bench_folder(run, bench, corner):
    folder = pathlib.Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing")
    return folder


def netlist(folders):
    """'extracted buffer' or 'schematic', the same for every folder plotted."""
    kinds = set()
    for folder in folders:
        cells = pathlib.Path(folder) / "cells.spice"
        if not cells.is_file():
            raise MeasureError(f"{cells} is missing, so the netlist is unknown")
        extracted = EXTRACTED.findall(cells.read_text(errors="replace"))
        kinds.add("extracted buffer" if "rrbuf" in extracted else "schematic")
    if len(kinds) != 1:
        raise MeasureError(f"the folders mix netlists ({', '.join(sorted(kinds))})")
    return kinds.pop()


def caption(folders):
    return f"signoff run {CONFIG}, {netlist(folders)}"


def save(figure, name):
    output = pathlib.Path(__file__).resolve().parent / name
    figure.savefig(output, dpi=DPI)
    try:
        shown = output.relative_to(ROOT)
    except ValueError:
        shown = output
    print(f"wrote {shown} ({output.stat().st_size // 1024} kB)")


def fail(program, error):
    print(f"{program}: {error}", file=sys.stderr)
    return 1
