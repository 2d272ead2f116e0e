#!/usr/bin/env python3
# ==============================================================================
# plot_cds_gain.py   CDS gain of every row against column difference
# ==============================================================================

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from runs import CORNERS, COLORS, DPI, SIZE, arguments, bench_folder, caption, fail, save  # noqa: E402
from rows import WAVES, read_rows  # noqa: E402
from tables import MeasureError, read_table, read_values  # noqa: E402
from waves import check_finished  # noqa: E402

PROGRAM = "plot_cds_gain"
OUTPUT  = "cds_gain.png"


def main():
    parser = arguments("CDS gain of every row against its column difference, at every corner")
    parser.add_argument("--bench", choices=["cds", "column"], default="cds",
                        help="row bench to read; the column bench has only a few rows")
    options = parser.parse_args()
    try:
        folders, rows = {}, {}
        for corner in CORNERS:
            folder = bench_folder(options.run, options.bench, corner)
            plan = read_values(folder / f"{options.bench}_plan.txt", ["tstop", "rows", "vdd_logic"])
            table = read_table(folder / f"{options.bench}.txt", ["time"] + WAVES)
            check_finished(table["time"], plan["tstop"], options.bench)
            rows[corner] = read_rows(table, plan["vdd_logic"])
            if not rows[corner]:
                raise MeasureError(f"{folder}: no complete row")
            folders[corner] = folder
        title = caption(folders.values())
    except (MeasureError, OSError) as error:
        return fail(PROGRAM, error)

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, judged in rows.items():
        difference = [row.difference * 1e3 for row in judged]
        gain = [row.output / row.difference for row in judged]
        axis.plot(difference, gain, color=COLORS[corner], linestyle="none", marker=".", markersize=4,
                  label=f"{corner} ({len(judged)} rows)")

    axis.set_xlabel("column difference, reset minus signal (mV)")
    axis.set_ylabel("CDS output / column difference")
    axis.set_xlim(left=0)
    axis.ticklabel_format(axis="y", useOffset=False)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"CDS gain per row, {options.bench} bench\n{title}", fontsize=10)
    figure.tight_layout()
    save(figure, OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
