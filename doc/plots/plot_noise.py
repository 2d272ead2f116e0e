#!/usr/bin/env python3
# ==============================================================================
# plot_noise.py   output noise density at the hold node, by corner
# ==============================================================================

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from runs import COLORS, CORNERS, DPI, SIZE, arguments, bench_folder, caption, fail, save  # noqa: E402
from tables import MeasureError, read_table  # noqa: E402

PROGRAM = "plot_noise"
OUTPUT  = "noise_density.png"


def main():
    options = arguments("Noise density at the hold node while the signal branch tracks").parse_args()
    try:
        folders = {corner: bench_folder(options.run, "noise", corner) for corner in CORNERS}
        spectra = {corner: read_table(folder / "noise.txt", ["frequency", "onoise_spectrum"])
                   for corner, folder in folders.items()}
        title = caption(folders.values())
    except (MeasureError, OSError) as error:
        return fail(PROGRAM, error)

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, spectrum in spectra.items():
        axis.loglog(spectrum["frequency"], spectrum["onoise_spectrum"] * 1e9, color=COLORS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise at hold_sig (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title(f"Output noise density, noise bench (.noise estimate)\n{title}", fontsize=10)
    figure.tight_layout()
    save(figure, OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
