#!/usr/bin/env python3
# ==============================================================================
# plot_loop_gain.py   follower loop gain and phase at three common modes
# ==============================================================================

import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MultipleLocator  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from runs import DPI, SIZE, arguments, bench_folder, caption, fail, save  # noqa: E402
from loop import crossing  # noqa: E402
from tables import MeasureError, read_table, read_values  # noqa: E402

PROGRAM = "plot_loop_gain"
OUTPUT  = "loop_gain.png"
CORNER  = "tt"
COLORS  = ["tab:blue", "black", "tab:red"]


def main():
    options = arguments("Loop gain and phase at the lowest, middle and highest common mode").parse_args()
    try:
        folder = bench_folder(options.run, "loop", CORNER)
        vdd = read_values(folder / "loop_ramp.txt", required=["vdd"])["vdd"]
        vcm = read_table(folder / "loop_op.txt", required=["vcm"])["vcm"]
        chosen = [0, int(np.argmin(np.abs(vcm - vdd / 2))), len(vcm) - 1]

        # loop_ac_k.txt holds the sweep at the k-th common mode of loop_op.txt
        sweeps = []
        for k in chosen:
            ac = read_table(folder / f"loop_ac_{k}.txt", required=["frequency", "loopgain"])
            frequency = ac["frequency"].real
            ugb, margin = crossing(frequency, ac["loopgain"])
            sweeps.append((vcm[k], frequency, ac["loopgain"], ugb, margin))
        title = caption([folder])
    except (MeasureError, OSError) as error:
        return fail(PROGRAM, error)

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    for color, (level, frequency, loopgain, ugb, margin) in zip(COLORS, sweeps):
        gain_axis.semilogx(frequency, 20 * np.log10(np.abs(loopgain)), color=color,
                           label=f"vcm {level:.2f} V: UGB {ugb / 1e6:.2f} MHz, PM {margin:.1f} deg")
        phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(loopgain))), color=color)
        phase_axis.plot(ugb, margin - 180, color=color, marker="o", markersize=4)

    gain_axis.axhline(0, color="gray", linewidth=0.8)
    phase_axis.axhline(-180, color="gray", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.yaxis.set_major_locator(MultipleLocator(90))
    for axis in (gain_axis, phase_axis):
        axis.grid(True, alpha=0.3)
    gain_axis.legend(loc="lower left", fontsize=7)

    figure.suptitle(f"rrbuf loop gain with 2 pF, {CORNER}\n{title}", fontsize=10)
    figure.tight_layout()
    save(figure, OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
