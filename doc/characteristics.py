#!/usr/bin/env python3
# ==============================================================================
# characteristics.py   datasheet tables from the bench folders of sign-off runs
# ==============================================================================

"""Writes doc/characteristics.rst: the electrical characteristics with min,
typ and max over the corners, from the figures that each bench printed in
its run folder, and the column model's parameters by corner."""

import argparse
import math
import pathlib
import re
import statistics
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
from offset import measure as offset_of  # noqa: E402
from tables import MeasureError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
LOGS    = ["post.log", "command.log", "run.log"]
FIGURE  = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
OFFSET  = re.compile(r"^tt_vcm_([0-9.]+)_sample_(\d+)$")

# (parameter, bench, figure, unit, scale, digits, limit, corners)
# corners: "all" or "tt" where the specification judges typical alone
ELECTRICAL = [
    ("Supply power, a column",               "power",  "total_uw",           "uW",    1, 2, "<= 24",  "tt"),
    ("Column line current at reset level",   "pixel",  "column_ua",          "uA",    1, 3, ">= 1.0", "all"),
    ("Column reset level",                   "column", "reset_level_v",      "V",     1, 3, ">= 0.5", "all"),
    ("VDD above the column's reset level",   "pixel",  "reset_headroom_v",   "V",     1, 3, ">= 0.15", "all"),
    ("Column slope at reset, to mid-swing",  "pixel",  "reset_slope_ratio",  "",      1, 3, ">= 0.8", "all"),
    ("Photodiode reset kick",                "pixel",  "pd_kick_mv",         "mV",    1, 1, "",       "all"),
    ("Unity-gain frequency at VDD/2",        "loop",   "ugb_mid_mhz",        "MHz",   1, 2, "",       "all"),
    ("Unity-gain frequency, least over CM",  "loop",   "ugb_min_ratio",      "of VDD/2", 1, 3, ">= 0.8", "all"),
    ("Unity-gain frequency, most over CM",   "loop",   "ugb_max_ratio",      "of VDD/2", 1, 3, "<= 1.2", "all"),
    ("Phase margin, least over CM",          "loop",   "pm_min_deg",         "deg",   1, 1, ">= 55",  "all"),
    ("Loop gain, least over CM",             "loop",   "gain_min_db",        "dB",    1, 1, "",       "all"),
    ("Settling of a 0.3 V rise to 1 mV",     "settle", "rise_us",            "us",    1, 2, "<= 3",   "all"),
    ("Settling of a 0.3 V fall to 1 mV",     "settle", "fall_us",            "us",    1, 2, "<= 3",   "all"),
    ("Settling residue at 3 us",             "settle", "residue_mv",         "mV",    1, 3, "",       "all"),
    ("CDS gain, least",                      "cds",    "gain_min",           "",      1, 4, ">= 0.99", "all"),
    ("CDS gain, most",                       "cds",    "gain_max",           "",      1, 4, "<= 1.01", "all"),
    ("Whole-column gain error",              "column", "gain_error_pct",     "%",     1, 2, "<= 1",   "all"),
    ("CDS noise, .noise estimate",           "noise",  "vn_uvrms",           "uV rms", 1, 0, "<= 500 (stretch)", "all"),
    ("Model against transistors, CDS",       "model",  "cds_diff_mv",        "mV",    1, 2, "<= 2 at tt", "all"),
    ("Model against transistors, settling",  "model",  "dyn_diff_mv",        "mV",    1, 2, "<= 2 at tt", "all"),
    ("Model against transistors, frames",    "model",  "frame_diff_mv",      "mV",    1, 2, "<= 2 at tt", "all"),
    ("Reset line released ahead of shr",     "seqcheck", "release_margin_ns", "ns",    1, 1, ">= 0",   "all"),
    ("Standby current, a column",            "frame",  "standby_na",         "nA",    1, 3, "<= 1 at tt, <= 20", "all"),
    ("Standby current, a pixel in reset",    "frame",  "pixel_standby_na",   "nA",    1, 3, "",       "all"),
    ("Wake, stby to the output within 1 mV", "frame",  "wake_us",            "us",    1, 2, "<= 9",   "all"),
    ("First read after standby, to the next", "frame", "first_row_mv",      "mV",    1, 3, "<= 1",   "all"),
    ("Average power, 120 rows at 10 frames/s", "model", "average_uw",        "uW",    1, 3, "<= 0.2 at tt", "all"),
]

MODEL = [
    ("pd_reset_v",    "V",    1,     4), ("c_pd",          "fF",   1e15,  2),
    ("c_pd_slope",    "fF/V", 1e15,  2), ("i_dark",        "fA",   1e15,  0),
    ("i_dark_slope",  "fA/V", 1e15,  0), ("col_line_v",    "V",    1,     4),
    ("sf_gain",       "",     1,     4),
    ("sf_curve",      "1/V",  1,     4), ("col_tau",       "ns",   1e9,   1),
    ("col_slew",      "V/us", 1e-6,  3), ("buf_offset",    "mV",   1e3,   2),
    ("buf_gain",      "",     1,     5), ("buf_tau",       "ns",   1e9,   1),
    ("buf_slew_rise", "V/us", 1e-6,  3), ("buf_slew_fall", "V/us", 1e-6,  3),
    ("buf_zero",      "ns",   1e9,   1), ("out_sink",      "uA",   1e6,   3),
    ("out_slope",     "mV",   1e3,   2), ("sw_log0",       "",     1,     3),
    ("sw_log1",       "1/V",  1,     3), ("sw_log2",       "1/V²", 1,     3),
    ("sw_log3",       "1/V³", 1,     3),
    ("inj_offset",    "mV",   1e3,   3), ("inj_slope",     "",     1,     5),
    ("active_current", "uA",  1e6,   3), ("pixel_current", "uA",   1e6,   3),
    ("standby_current", "nA", 1e9,   3), ("pixel_standby", "nA",   1e9,   3),
    ("wake_start",    "us",   1e6,   2), ("wake_time",     "us",   1e6,   2),
    ("col_slew_level", "V",   1,     3), ("col_slew_slope", "1/V", 1,     3),
    ("buf_slew_slope", "1/V", 1,     3), ("buf_lag",       "ns",   1e9,   1),
    ("out_conductance", "1/V", 1,    3),
]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def figures(folder):
    """Every 'name = number' line that the bench printed in its folder."""
    found = {}
    for name in LOGS:
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    try:
                        found.setdefault(match.group(1), float(match.group(2)))
                    except ValueError:
                        continue
    return found


def figure(run, bench, name, corner):
    folder = pathlib.Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing")
    values = figures(folder)
    if name not in values:
        raise MeasureError(f"{folder} printed no {name}")
    if not math.isfinite(values[name]):
        raise MeasureError(f"{folder}: {name} is not finite")
    return values[name]


def offset_sigma(run):
    """Worst sigma over the common modes of the offset bench's tt samples, in mV."""
    bench = pathlib.Path(run) / "spec" / "offset"
    if not bench.is_dir():
        raise MeasureError(f"{bench} is missing")
    found = {}
    for folder in sorted(bench.iterdir()):
        match = OFFSET.match(folder.name)
        if match:
            vcm = float(match.group(1))
            found.setdefault(vcm, []).append(offset_of(folder, vcm)["vos_mv"])
    if not found or min(len(values) for values in found.values()) < 2:
        raise MeasureError(f"{bench} holds too few tt samples for a sigma")
    sigmas = {vcm: statistics.stdev(values) for vcm, values in found.items()}
    worst = max(sigmas, key=sigmas.get)
    return sigmas[worst], worst, len(found[worst])


def model_parameters(run, corner):
    path = pathlib.Path(run) / "spec" / "model" / corner / "model_params.txt"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, equals, text = line.partition("=")
            if not equals:
                raise MeasureError(f"{path}: can't read {line!r}")
            values[name.strip()] = float(text)
    return values


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def spread(values):
    """min, typ (tt) and max of a corner dictionary."""
    return min(values.values()), values["tt"], max(values.values())


def electrical_table(run, label):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Min", "     - Typ", "     - Max", "     - Unit", "     - Limit"]
    for parameter, bench, name, unit, scale, digits, limit, corners in ELECTRICAL:
        chosen = CORNERS if corners == "all" else ["tt"]
        values = {corner: scale * figure(run, bench, name, corner) for corner in chosen}
        low, typical, high = spread(values)
        text = [f"{value:.{digits}f}" for value in (low, typical, high)]
        if corners == "tt":
            text = ["", text[1], ""]
        lines += [f"   * - {parameter}", *[f"     - {value}" for value in text],
                  f"     - {unit}", f"     - {limit}"]
    sigma, vcm, count = offset_sigma(run)
    lines += ["   * - Follower offset, sigma at the worst common mode", "     - ", f"     - {sigma:.2f}",
              "     - ", "     - mV", f"     - <= 3 ({count} samples at tt, worst at {vcm:g} V)"]
    intro = ["The table below gives each figure as its bench printed it in that run, the least and",
             "the most over the corners tt, ss_cold, ss_hot and ff_hot and the typical at tt. Rows",
             "that the specification judges at typical alone give tt only.", ""]
    return [label, "~" * len(label), ""] + intro + lines + [""]


def model_table(run):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Unit", *[f"     - {corner}" for corner in CORNERS]]
    by_corner = {corner: model_parameters(run, corner) for corner in CORNERS}
    for name, unit, scale, digits in MODEL:
        row = []
        for corner in CORNERS:
            if name not in by_corner[corner]:
                raise MeasureError(f"the model parameters at {corner} hold no {name}")
            row.append(f"{scale * by_corner[corner][name]:.{digits}f}")
        lines += [f"   * - {name}", f"     - {unit}", *[f"     - {value}" for value in row]]
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", type=pathlib.Path, required=True,
                        help="folder of 'signoff run signoff/readout.toml' (the buffer extracted)")
    parser.add_argument("--extracted-run", required=True, help="the command that made it, for the text")
    parser.add_argument("--schematic", type=pathlib.Path, required=True,
                        help="folder of 'signoff sim ... --schematic' over the same benches")
    parser.add_argument("--schematic-run", required=True, help="the command that made it, for the text")
    parser.add_argument("--rst", type=pathlib.Path, required=True, help="the electrical tables")
    parser.add_argument("--model-rst", type=pathlib.Path, required=True, help="the model's parameters by corner")
    args = parser.parse_args(argv)

    try:
        text = [".. generated by doc/characteristics.py from the runs named below; do not edit", ""]
        text += electrical_table(args.extracted, f"With the buffer extracted: {args.extracted_run}")
        text += electrical_table(args.schematic, f"Schematic: {args.schematic_run}")
        model = [".. generated by doc/characteristics.py from the run named below; do not edit", "",
                 f"The parameters below come from the model bench's block runs in {args.extracted_run},",
                 "with the buffer extracted, in the units shown.", ""]
        model += model_table(args.extracted)
    except (MeasureError, OSError, ValueError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    args.rst.write_text("\n".join(text))
    args.model_rst.write_text("\n".join(model))
    print(f"wrote {args.rst} and {args.model_rst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
