#!/usr/bin/env python3
# ==============================================================================
# model_transfer.py   CDS transfer of the column model over the swing
# ==============================================================================

import argparse
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
from model_compare import read_model_rows  # noqa: E402
from tables import MeasureError  # noqa: E402

SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "column.sv", ROOT / "model" / "rows_tb.sv"]

# same row timing as the column bench: rows from 2.6 us after the ramp
RAMP  = 5e-6
FIRST = RAMP + 9.5e-6
ROW   = 7e-6

# A read is exposed from its shutter's release, tick 36 of the row before,
# to its signal sample at tick 30, and its reset sample takes the light of
# the 10 ticks after its release, so its CDS output holds 54 ticks of light.
EXPOSURE = 6.4e-6
HELD     = 5.4e-6

# rated CDS swing, from dark
RATED_SWING = 0.3


# ------------------------------------------------------------------------------
# Light and linearity
# ------------------------------------------------------------------------------
def light_steps(currents):
    """One photocurrent every two rows, from the third row on, each read in
    the second of its rows, whose exposure lies wholly in its light."""
    steps = [(0.0, 0.0)]
    for index, amperes in enumerate(currents):
        steps.append((FIRST + (2 * index + 2) * ROW, amperes))
    return steps


def linearity(charge, output, full_scale=None):
    """Gain of the best-fit line and the worst deviation from it, in % of full scale."""
    charge = np.asarray(charge, float)
    output = np.asarray(output, float)
    if len(charge) < 3 or len(charge) != len(output):
        raise MeasureError("linearity needs three or more points of charge and output")
    if not np.all(np.isfinite(charge)) or not np.all(np.isfinite(output)):
        raise MeasureError("linearity input is not finite")
    slope, offset = np.polyfit(charge, output, 1)
    deviation = output - (offset + slope * charge)
    span = full_scale if full_scale else np.ptp(output)
    if span <= 0:
        raise MeasureError("the output does not move")
    worst = int(np.argmax(np.abs(deviation)))
    return {
        "gain_v_per_fc": float(slope * 1e-15),
        "offset_mv": float(1e3 * offset),
        "inl_pct": float(100 * abs(deviation[worst]) / span),
        "inl_at_mv": float(1e3 * output[worst]),
        "deviation_mv": deviation * 1e3,
    }


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------
def read_parameters(path):
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, text = line.partition("=")
        try:
            values[name.strip()] = float(text)
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: can't be read") from None
    return values


def brightest(values, floor=0.15):
    """Photocurrent over one exposure that takes the column from its reset level to floor."""
    gain, curve = values["sf_gain"], values["sf_curve"]
    fall = values["col_line_v"] - floor
    if fall <= 0:
        raise MeasureError("the column's reset level lies below the floor")
    drop = fall / gain if abs(curve) < 1e-9 else (-gain + np.sqrt(gain ** 2 + 2 * curve * fall)) / curve
    charge = values["c_pd"] * drop + values["c_pd_slope"] * drop ** 2 / 2
    return charge / EXPOSURE


def run_model(params, currents, folder):
    steps = light_steps(currents)
    light = folder / "light.txt"
    light.write_text("".join(f"{t:.12e} {amperes:.6e}\n" for t, amperes in steps))
    stop = FIRST + (2 * len(currents) + 3) * ROW
    program = folder / "rows_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)], check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+model_params={params}", f"+light={light}",
                             f"+stop={stop:.9e}"], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "model_end" not in result.stdout:
        raise MeasureError("the model run failed: " + (result.stdout + result.stderr)[-400:])
    rows = read_model_rows(result.stdout)
    # the first judged row is dark, read before any light is given
    outputs = [row.output for row in rows[1:2 * len(currents):2]]
    if len(outputs) != len(currents):
        raise MeasureError(f"the model gave {len(outputs)} lit rows, {len(currents)} were given")
    return outputs


def rated_linearity(charge, output, rated=RATED_SWING):
    """The best-fit line over the rows from dark to the rated swing."""
    count = sum(1 for value in output if value <= rated)
    if count < 3:
        raise MeasureError(f"{count} rows lie within the rated {1e3 * rated:.0f} mV, need 3")
    return linearity(charge[:count], output[:count]), count


def write_record(path, params, result, currents, outputs, run, floor=True, rated=None):
    charge_fc = [1e15 * amperes * HELD for amperes in currents]
    brightest_text = ("the photocurrent that takes the column to 0.15 V" if floor
                      else f"{1e12 * currents[-1]:.0f} pA")
    lines = [
        ".. generated by doc/model_transfer.py; do not edit",
        "",
        "CDS transfer of the column model",
        "================================",
        "",
        f"The column model was run in Icarus with the parameters of {run}",
        f"({params.name}), over {len(currents)} rows from dark to {brightest_text}.",
        "Each photocurrent is held for two rows and read in the second, whose CDS",
        "output holds the charge of 5.4 us of it, its 6.4 us exposure less the",
        "1.0 us before its reset sample. The",
        "table gives the CDS output against the charge, and its deviation from the",
        "best-fit line over the whole range. The target is 1 % of the span from dark",
        "to the rated 300 mV swing.",
        "",
    ]
    if rated:
        rated_result, count = rated
        lines += [
            f"Over the rated swing ({count} rows from dark to {1e3 * outputs[count - 1]:.0f} mV), the",
            f"worst deviation from its own best-fit line is {rated_result['inl_pct']:.2f} % of that span,",
            f"at {rated_result['inl_at_mv']:.0f} mV. Over the whole range the line's gain is",
        ]
    else:
        lines += ["Over the whole range the line's gain is"]
    lines += [
        f"{1e3 * result['gain_v_per_fc']:.3f} mV/fC, and the worst deviation is {result['inl_pct']:.2f} % of",
        f"the output span, at {result['inl_at_mv']:.0f} mV. The photodiode's junction capacitance grows",
        "as it discharges (c_pd_slope), which bends the transfer beyond the rated swing.",
        "These figures come from the model alone, with parameters fitted to block runs",
        "on the schematic cells and the extracted buffer.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Photocurrent (pA)",
        "     - Charge (fC)",
        "     - CDS output (mV)",
        "     - Deviation (mV)",
    ]
    for amperes, charge, output, deviation in zip(currents, charge_fc, outputs, result["deviation_mv"]):
        lines += [f"   * - {1e12 * amperes:.0f}", f"     - {charge:.2f}", f"     - {1e3 * output:.1f}",
                  f"     - {deviation:+.2f}"]
    path.write_text("\n".join(lines) + "\n")


def plot(path, currents, outputs, result, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    charge = [1e15 * amperes * HELD for amperes in currents]
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})
    transfer.plot(charge, [1e3 * value for value in outputs], marker=".", color="tab:blue")
    transfer.set_ylabel("CDS output (mV)")
    transfer.grid(True, alpha=0.3)
    transfer.set_title(f"CDS transfer, column model with the parameters of\n{run}", fontsize=9)
    error.plot(charge, result["deviation_mv"], marker=".", color="tab:red")
    error.set_xlabel("integrated charge (fC)")
    error.set_ylabel("from line (mV)")
    error.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CDS transfer of the column model over the swing.")
    parser.add_argument("params", type=pathlib.Path, help="model_params.txt of a model bench run")
    parser.add_argument("--run", required=True, help="the command that made the parameters")
    parser.add_argument("--rst", type=pathlib.Path, required=True)
    parser.add_argument("--png", type=pathlib.Path, required=True)
    parser.add_argument("--top", type=float, help="brightest photocurrent in A; default: the column reaches 0.15 V")
    parser.add_argument("--rows", type=int, default=31)
    args = parser.parse_args(argv)

    if not args.params.is_file():
        print(f"model_transfer: {args.params} not found; run the model bench first", file=sys.stderr)
        return 1
    try:
        top = args.top or brightest(read_parameters(args.params))
        currents = list(np.linspace(0, top, args.rows))
        with tempfile.TemporaryDirectory() as folder:
            outputs = run_model(args.params.resolve(), currents, pathlib.Path(folder))
        charge = [amperes * HELD for amperes in currents]
        result = linearity(charge, outputs)
        rated = rated_linearity(charge, outputs)
    except (MeasureError, subprocess.CalledProcessError) as error:
        print(f"model_transfer: {error}", file=sys.stderr)
        return 1
    args.rst.parent.mkdir(parents=True, exist_ok=True)
    write_record(args.rst, args.params, result, currents, outputs, args.run, floor=args.top is None,
                 rated=rated)
    plot(args.png, currents, outputs, result, args.run)
    print(f"gain {1e3 * result['gain_v_per_fc']:.3f} mV/fC, worst deviation {rated[0]['inl_pct']:.2f} % "
          f"of the rated swing and {result['inl_pct']:.2f} % of the whole span; wrote {args.rst} and {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
