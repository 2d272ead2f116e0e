#!/usr/bin/env python3
# ==============================================================================
# plot_settle.py   hold capacitor settling after the 0.3 V pixel steps
# ==============================================================================

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from runs import DPI, SIZE, arguments, bench_folder, caption, fail, save  # noqa: E402
from settle import TOLERANCE, settle_step  # noqa: E402
from tables import MeasureError, read_table, read_values  # noqa: E402
from waves import check_finished, value_at  # noqa: E402

PROGRAM = "plot_settle"
OUTPUT  = "settle.png"
CORNER  = "tt"
STEPS   = ["rise_top", "fall_top", "rise_bottom", "fall_bottom"]
STYLES  = {"rise": "-", "fall": "--"}
COLORS  = {"top": "tab:blue", "bottom": "tab:red"}
SPAN    = 5e-3      # V, error shown either side of the final value
LEAD    = 0.2e-6    # s shown before each step


def main():
    options = arguments("Settling of the 0.3 V pixel steps on the hold capacitor").parse_args()
    try:
        folder = bench_folder(options.run, "settle", CORNER)
        plan = read_values(folder / "settle_plan.txt", ["tstop", "final_after", "check_at"] + STEPS)
        places = {name.partition("_")[2] for name in STEPS}
        waves = [f"v({node}_{place})" for place in sorted(places) for node in ("col", "hold")]
        table = read_table(folder / "settle.txt", ["time"] + waves)
        check_finished(table["time"], plan["tstop"], "settle")

        curves = []
        for name in STEPS:
            direction, _, place = name.partition("_")
            time, column, hold = table["time"], table[f"v(col_{place})"], table[f"v(hold_{place})"]
            t0 = plan[name]
            seconds, residue, step = settle_step(time, column, hold, t0, plan["final_after"], plan["check_at"],
                                                 +1 if direction == "rise" else -1)
            final = value_at(time, hold, t0 + plan["final_after"])
            shown = (time >= t0 - LEAD) & (time <= t0 + plan["final_after"])
            curves.append((direction, place, step, seconds, time[shown] - t0, hold[shown] - final))
        title = caption([folder])
    except (MeasureError, OSError) as error:
        return fail(PROGRAM, error)

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.axhspan(-TOLERANCE * 1e3, TOLERANCE * 1e3, color="tab:green", alpha=0.15, label="1 mV band")
    axis.axvline(plan["check_at"] * 1e6, color="gray", linestyle=":", label=f"{plan['check_at'] * 1e6:.0f} us")
    for direction, place, step, seconds, after, error in curves:
        axis.plot(after * 1e6, error * 1e3, color=COLORS[place], linestyle=STYLES[direction],
                  label=f"{direction}, {place} ({step * 1e3:+.0f} mV): {seconds * 1e6:.2f} us")

    axis.set_ylim(-SPAN * 1e3, SPAN * 1e3)
    axis.set_xlim(-LEAD * 1e6, plan["final_after"] * 1e6)
    axis.set_xlabel("time after the step (us)")
    axis.set_ylabel("hold minus final value (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=7)
    axis.set_title(f"Settling on the hold capacitor, settle bench, {CORNER}\n{title}", fontsize=10)
    figure.tight_layout()
    save(figure, OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
