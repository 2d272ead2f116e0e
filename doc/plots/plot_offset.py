#!/usr/bin/env python3
# ==============================================================================
# plot_offset.py   follower offset of every mismatch sample, by common mode
# ==============================================================================

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from runs import DPI, SIZE, arguments, caption, fail, save  # noqa: E402
from offset import measure  # noqa: E402
from tables import MeasureError  # noqa: E402

PROGRAM = "plot_offset"
OUTPUT  = "offset_histogram.png"
CORNER  = "tt"
SAMPLE  = re.compile(rf"^{CORNER}_vcm_([0-9.]+)_sample_(\d+)$")


def offsets(run):
    """Offset in mV of each sample folder of the offset bench, by common mode."""
    bench = pathlib.Path(run) / "spec" / "offset"
    if not bench.is_dir():
        raise MeasureError(f"{bench} is missing")
    found, folders = {}, []
    for folder in sorted(bench.iterdir()):
        match = SAMPLE.match(folder.name)
        if match:
            vcm = float(match.group(1))
            found.setdefault(vcm, []).append(measure(folder, vcm)["vos_mv"])
            folders.append(folder)
    if not found:
        raise MeasureError(f"{bench} holds no {CORNER} sample folders")
    counts = {len(values) for values in found.values()}
    if len(counts) != 1:
        raise MeasureError(f"the common modes hold unequal numbers of samples ({sorted(counts)})")
    return found, folders


def main():
    options = arguments("Histogram of the follower's offset over its mismatch samples").parse_args()
    try:
        found, folders = offsets(options.run)
        title = caption(folders)
    except (MeasureError, OSError) as error:
        return fail(PROGRAM, error)

    every = np.concatenate([np.asarray(values) for values in found.values()])
    edges = np.linspace(np.floor(every.min()) - 0.5, np.ceil(every.max()) + 0.5, 25)
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for vcm, values in sorted(found.items()):
        sigma = np.std(values, ddof=1)
        axis.hist(values, bins=edges, histtype="step", linewidth=1.2,
                  label=f"{vcm:g} V: mean {np.mean(values):+.2f}, sigma {sigma:.2f} mV")
    axis.set_xlabel("output minus input (mV)")
    axis.set_ylabel("samples")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=7, title="common mode", title_fontsize=7)
    count = len(next(iter(found.values())))
    axis.set_title(f"Follower offset, offset bench, {CORNER}, {count} samples a common mode\n{title}",
                   fontsize=10)
    figure.tight_layout()
    save(figure, OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
