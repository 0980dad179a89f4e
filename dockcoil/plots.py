# ==========================================================================
# plots.py    Datasheet plots from the plot runs
# ==========================================================================

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .qpsk import PATTERN, QPSK_COLUMNS, QPSK_PARAMS, constellation, ideal_degrees, symbol_window
from .transistor_runs import CLOCK_PERIOD, SYMBOL_EDGES
from .waveform import InputError, read_params, read_record

PERIOD = 50e-9
SIZE = (6.0, 3.2)
DPI = 100


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise InputError(f"{path}: no rows")
    return rows


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    values = np.array([[float(field) for field in line.split()] for line in lines[1:] if line])
    return {name: values[:, index] for index, name in enumerate(names)}


def save(figure, path, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ==========================================================================
# Plots
# ==========================================================================

def envelope_plot(runs, out):
    folder = runs / "model/spec/model/tt"
    record = read_record(folder / "transistors/model_run.dat", ("isup", "icoil", "data"))
    trace = read_trace(folder / "model/trace.txt")
    settle = float((folder / "model/settle.txt").read_text())
    symbols = len((folder / "model/data.txt").read_text().split())

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(record.time * 1e6, record["icoil"] * 1e3, lw=0.4, color="0.6",
              label="coil current, transistors")
    start = settle * PERIOD
    model_time = start + (trace["period"] - trace["period"][0] + 0.5) * PERIOD
    axis.plot(model_time * 1e6, trace["coil_pp_ma"] / 2, color="C0", label="envelope, model")
    axis.plot(model_time * 1e6, -trace["coil_pp_ma"] / 2, color="C0")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("coil current (mA)")
    axis.legend(loc="lower right", fontsize=7)
    save(figure, out / "plot_envelope.png", f"tt, code chosen on the model, {symbols} PRBS symbols "
         "(make plots: model bench, extracted core, and the model)")


def waveform_plot(runs, out):
    folder = runs / "trim/spec/trim/tt_l1_1.0u"
    record = read_record(folder / "transistors/apply_run.dat", ("tank", "drv", "icoil"))
    stop = record.time[-1]
    keep = record.time >= stop - 2 * PERIOD
    time = (record.time[keep] - (stop - 2 * PERIOD)) * 1e9

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time, record["drv"][keep], label="DRV")
    axis.plot(time, record["tank"][keep], label="TANK")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.legend(loc="upper right", fontsize=7)
    save(figure, out / "plot_waveforms.png", "tt, L1 1.0 uH, trimmed code "
         "(make plots: trim bench, extracted core)")


def trim_plot(runs, out):
    trace = read_trace(runs / "records/trim_trace.txt")
    periods = trace["period"] - trace["period"][0]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.0), sharex=True)
    top.step(periods, trace["bank"] + 0.5 * trace["half"], where="post")
    top.set_ylabel("bank code")
    bottom.step(periods, trace["phase_deg"], where="post", color="C1")
    bottom.axhline(0, color="0.6", lw=0.5)
    bottom.set_ylabel("tank phase (deg)")
    bottom.set_xlabel("carrier periods after TRIM_EN")
    save(figure, out / "plot_trim.png", "tt, L1 1.0 uH (make plots: FSM RTL on the model)")


def supply_plot(runs, out):
    rows = read_table(runs / "records/supply.csv")
    supply = [float(row["vdd"]) for row in rows]

    figure, left = plt.subplots(figsize=SIZE)
    left.plot(supply, [float(row["power_uw"]) for row in rows], "o-", label="power")
    left.set_xlabel("supply (V)")
    left.set_ylabel("average power, random BPSK (uW)")
    right = left.twinx()
    right.plot(supply, [float(row["coil_pp_ma"]) for row in rows], "s-", color="C1",
               label="coil current")
    right.set_ylabel("coil current (mA pp)")
    left.legend(loc="upper left", fontsize=7)
    right.legend(loc="lower right", fontsize=7)
    save(figure, out / "plot_supply.png", "tt block values (make plots: the model)")


def coil_plot(runs, out):
    rows = read_table(runs / "records/l1.csv")

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([float(row["l1_uh"]) for row in rows], [float(row["phase_deg"]) for row in rows],
              "o-")
    axis.axhline(12, color="0.5", lw=0.6, ls="--")
    axis.axhline(-12, color="0.5", lw=0.6, ls="--")
    axis.set_xlabel("L1 (uH)")
    axis.set_ylabel("residual phase after trim (deg)")
    save(figure, out / "plot_coil.png", "tt block values, FSM RTL on the model (make plots)")


def qpsk_plot(runs, out):
    folder = runs / "qpsk/spec/qpsk/tt_vdd_1.8/transistors"
    record = read_record(folder / "model_run.dat", QPSK_COLUMNS)
    params = read_params(folder / "model_run.par", QPSK_PARAMS)
    first_change, stop = symbol_window(len(PATTERN))
    symbol = SYMBOL_EDGES * CLOCK_PERIOD
    _, coil, reference, _, rotation = constellation(record, params, PATTERN, first_change, symbol)

    # phase over each carrier period, from two symbols before the first
    starts = np.arange(first_change - 2 * symbol, stop - PERIOD, PERIOD)
    phase = np.degrees(np.angle(coil.coefficient(1, starts, 1) / reference))
    # angles drawn from -135 to 225 deg, so that no sent point sits on the cut
    def drawn(angle):
        return (np.asarray(angle) + 135) % 360 - 135

    phase = drawn(phase - rotation)
    ideal = drawn([ideal_degrees(0)] * 2 + [ideal_degrees(index) for index in PATTERN])
    ideal_times = first_change + (np.arange(len(ideal)) - 2) * symbol

    figure, axis = plt.subplots(figsize=SIZE)
    axis.step((ideal_times - first_change) * 1e6, ideal, where="post", color="0.6", lw=0.8,
              label="sent point")
    axis.plot((starts + PERIOD / 2 - first_change) * 1e6, phase, ".", ms=3, color="C0",
              label="coil current, each carrier period")
    axis.set_yticks([-90, 0, 90, 180])
    axis.set_xlabel("time from the first symbol (us)")
    axis.set_ylabel("coil current angle (deg)")
    axis.legend(loc="lower left", fontsize=7)
    save(figure, out / "plot_qpsk.png", "tt, 1.8 V, code chosen on the model, 17 QPSK symbols "
         "(make plots: qpsk bench, extracted core)")


PLOTS = (envelope_plot, waveform_plot, trim_plot, supply_plot, coil_plot, qpsk_plot)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dockcoil.plots")
    parser.add_argument("runs", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)
    try:
        for plot in PLOTS:
            plot(arguments.runs, arguments.out)
    except (InputError, OSError, KeyError, ValueError) as error:
        print(f"dockcoil.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
