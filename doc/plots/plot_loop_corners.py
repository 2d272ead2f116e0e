#!/usr/bin/env python3
# ==============================================================================
# plot_loop_corners.py   gm and unity-gain frequency over common mode, by corner
# ==============================================================================

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from runs import CORNERS, COLORS, DPI, SIZE, arguments, bench_folder, caption, fail, save  # noqa: E402
from tables import MeasureError, read_table  # noqa: E402

PROGRAM = "plot_loop_corners"
OUTPUT  = "loop_corners.png"


def main():
    options = arguments("Input gm and unity-gain frequency against common mode at every corner").parse_args()
    try:
        folders = {corner: bench_folder(options.run, "loop", corner) for corner in CORNERS}
        data = {corner: read_table(folder / "loop_summary.txt", required=["vcm", "gm_s", "ugb_hz"])
                for corner, folder in folders.items()}
        title = caption(folders.values())
    except (MeasureError, OSError) as error:
        return fail(PROGRAM, error)

    figure, (gm_axis, ugb_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharex=True)
    for corner, table in data.items():
        gm_axis.plot(table["vcm"], table["gm_s"] * 1e6, color=COLORS[corner], marker=".", markersize=3,
                     label=corner)
        ugb_axis.plot(table["vcm"], table["ugb_hz"] / 1e6, color=COLORS[corner], marker=".", markersize=3,
                      label=corner)

    gm_axis.set_ylabel("gm of M1 + M3 (uS)")
    ugb_axis.set_ylabel("unity-gain frequency (MHz)")
    for axis in (gm_axis, ugb_axis):
        axis.set_xlabel("input common mode (V)")
        axis.set_ylim(bottom=0)
        axis.grid(True, alpha=0.3)
    gm_axis.set_ylim(top=1.3 * max(table["gm_s"].max() for table in data.values()) * 1e6)
    ugb_axis.set_ylim(top=1.3 * max(table["ugb_hz"].max() for table in data.values()) / 1e6)
    ugb_axis.legend(loc="lower center", ncol=2, fontsize=8)

    figure.suptitle(f"rrbuf gm and UGB, loop bench\n{title}", fontsize=10)
    figure.tight_layout()
    save(figure, OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
