#!/usr/bin/env python3
# ==============================================================================
# plot_average_power.py   average column power against frame rate
# ==============================================================================

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from runs import CONFIG, DPI, SIZE, arguments, bench_folder, fail, netlist, save  # noqa: E402
from model_standby import FRAME_RATE, FRAME_ROWS, average_power  # noqa: E402
from tables import MeasureError, read_values  # noqa: E402

PROGRAM = "plot_average_power"
OUTPUT  = "average_power.png"
CORNER  = "tt"
RATES   = np.logspace(0, 2, 41)


def main():
    parser = arguments("Average power of one column against frame rate, from the column model")
    parser.add_argument("--command", default=f"signoff run {CONFIG}",
                        help="the command that made the run folder, for the title")
    options = parser.parse_args()
    try:
        folder = bench_folder(options.run, "model", CORNER)
        params = folder / "model_params.txt"
        if not params.is_file():
            raise MeasureError(f"{params} is missing")
        supply = read_values(folder / "standby_plan.txt", ["vdd_analog"])["vdd_analog"]
        rates = list(RATES) + [FRAME_RATE]
        watts = average_power(params.resolve(), FRAME_ROWS, rates, supply)
        source = f"{options.command}, {netlist([folder])}"
    except (MeasureError, OSError) as error:
        return fail(PROGRAM, error)

    microwatts = 1e6 * np.array(watts[:-1])
    marked = 1e6 * watts[-1]
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.loglog(RATES, microwatts, color="black")
    axis.plot([FRAME_RATE], [marked], "o", color="tab:red",
              label=f"{FRAME_RATE:g} frames/s: {marked:.3f} uW")
    axis.set_xlabel("frame rate (frames/s)")
    axis.set_ylabel("average power per column (uW)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title(f"Column model, {FRAME_ROWS} rows, block-run currents at {CORNER} and {supply:g} V\n{source}",
                   fontsize=9)
    figure.tight_layout()
    save(figure, OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
