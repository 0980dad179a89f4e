# ==========================================================================
# model_records.py    Long records on the model, beyond CI
# ==========================================================================

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from . import model, qpsk
from .transistor_runs import prbs7
from .waveform import InputError

L1_STEPS = np.linspace(0.9e-6, 1.1e-6, 11)

# The PD decision is centred on the mean residual phase of the search over
# this many coils across the range.
CENTRE_STEPS = np.linspace(0.9e-6, 1.1e-6, 41)
SUPPLY_STEPS = np.linspace(1.62, 1.98, 7)
PRBS_SYMBOLS = 1000
PRBS_SEED = 0b1011010
SETTLE_PERIODS = 16
SYMBOL_PERIODS = 8

# QPSK symbols are drawn from numpy's default generator with this seed.
QPSK_SYMBOLS = 1000
QPSK_SEED = 6174


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def write_data(path, bits):
    path.write_text("".join(f"{bit}\n" for bit in bits))


def board_with(changes):
    """board.spice's values with NAME=VALUE changes in place of its own."""
    board = model.board_values()
    for change in changes:
        name, _, text = change.partition("=")
        if name not in board or not text:
            raise InputError(f"--at {change} is not NAME=VALUE with a board value's name")
        board[name] = model.board_value(name, text)
    return board


# ==========================================================================
# Records
# ==========================================================================

def coil_sweep(vvp, folder, params, board, steps=L1_STEPS):
    rows = []
    for inductance in steps:
        values = dict(board, l1=float(inductance))
        figures, _ = model.run(vvp, folder, params, "trim", log_name="l1.log", **values)
        overswing = figures["tank_v"] + figures["vdd"] / 2 - figures["vdd"]
        rows.append({"l1_uh": round(inductance * 1e6, 4), "code": int(figures["code"]),
                     "best_code": int(figures["best_code"]),
                     "trim_range": int(figures["trim_range"]),
                     "phase_deg": figures["phase_signed_deg"],
                     "coil_pp_ma": figures["coil_pp_ma"],
                     "tank_beyond_rail_v": overswing})
    return rows


def code_table(vvp, folder, params, board):
    _, text = model.run(vvp, folder, params, "codes", **board)
    lines = [line.split() for line in text.splitlines()]
    header = ["code", "half", "phase_deg", "coil_pp_ma", "tank_v", "power_uw"]
    rows = [dict(zip(header, line)) for line in lines if len(line) == 6 and line[0].isdigit()]
    if len(rows) != 64:
        raise InputError(f"the code table has {len(rows)} rows, not 64")
    return rows


def prbs_run(vvp, folder, params, board, code):
    data = folder / "prbs.txt"
    write_data(data, prbs7(PRBS_SEED, PRBS_SYMBOLS))
    figures, _ = model.run(vvp, folder, params, "power", log_name="prbs.log", code=code,
                           data=data.name, settle=SETTLE_PERIODS, trace="prbs_trace.txt",
                           **board)
    return figures


def long_prbs(figures, code):
    return [{"symbols": int(figures["symbols"]), "code": code,
             "power_uw": figures["power_uw"], "energy_nj": figures["energy_nj"],
             "coil_pp_ma": figures["coil_pp_ma"]}]


def qpsk_symbols(count, seed=QPSK_SEED):
    """(DATA, DATA_Q) pairs, one row a symbol."""
    return np.random.default_rng(seed).integers(0, 2, size=(count, 2))


def phase_spread(phases, steps):
    """Standard deviation, worst and common rotation of the received phase, in deg.

    The ideal point of a symbol lags by 90 deg for each of its quarter
    period steps. The rotation is the circular mean of the errors."""
    phases = np.asarray(phases, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if phases.size == 0 or phases.shape != steps.shape:
        raise InputError(f"{phases.size} phases for {steps.size} symbols")
    rotation = qpsk.common_rotation(phases, steps)
    residual = qpsk.phase_errors(phases, steps, rotation)
    return float(np.std(residual)), float(np.max(np.abs(residual))), rotation


def symbol_ends(trace, pairs):
    """Trace rows of each symbol's last carrier period, checked against the symbols."""
    pairs = np.asarray(pairs)
    rows = len(trace["period"])
    if rows != len(pairs) * SYMBOL_PERIODS:
        raise InputError(f"the trace has {rows} periods for {len(pairs)} symbols")
    ends = np.arange(len(pairs)) * SYMBOL_PERIODS + SYMBOL_PERIODS - 1
    for column, name in enumerate(("data", "data_q")):
        if not np.array_equal(trace[name][ends], pairs[:, column]):
            raise InputError(f"the trace's {name} column does not follow the data file")
    return ends


def long_qpsk(vvp, folder, params, board, code, bpsk):
    pairs = qpsk_symbols(QPSK_SYMBOLS)
    data = folder / "qpsk.txt"
    model.write_qpsk(data, pairs)
    figures, _ = model.run(vvp, folder, params, "power", log_name="qpsk.log", code=code,
                           data=data.name, settle=SETTLE_PERIODS, trace="qpsk_trace.txt",
                           qpsk=True, **board)
    trace = model.read_trace(folder / "qpsk_trace.txt")
    ends = symbol_ends(trace, pairs)
    steps = [model.QPSK_STEPS[(first, second)] for first, second in pairs]
    sigma, worst, rotation = phase_spread(trace["coil_phase_deg"][ends], steps)

    print(f"qpsk: {len(pairs)} symbols at code {code}, {figures['power_uw']:.1f} uW, "
          f"{figures['energy_bit_nj']:.4f} nJ a bit (BPSK {bpsk['power_uw']:.1f} uW, "
          f"{bpsk['energy_bit_nj']:.4f} nJ a bit), received phase sigma {sigma:.2f} deg, "
          f"worst {worst:.2f} deg")
    return [{"symbols": int(figures["symbols"]), "code": code,
             "power_uw": figures["power_uw"], "energy_nj": figures["energy_nj"],
             "energy_bit_nj": figures["energy_bit_nj"],
             "phase_sigma_deg": sigma, "phase_worst_deg": worst, "rotation_deg": rotation,
             "coil_pp_ma": figures["coil_pp_ma"],
             "bpsk_power_uw": bpsk["power_uw"], "bpsk_energy_bit_nj": bpsk["energy_bit_nj"]}]


def supply_sweep(vvp, folder, params, board, code):
    data = folder / "prbs.txt"
    write_data(data, prbs7(PRBS_SEED, PRBS_SYMBOLS // 10))
    rows = []
    for supply in SUPPLY_STEPS:
        figures, _ = model.run(vvp, folder, params, "power", log_name="supply.log", code=code,
                               data=data.name, settle=SETTLE_PERIODS, vdd=float(supply),
                               **board)
        rows.append({"vdd": round(float(supply), 3), "power_uw": figures["power_uw"],
                     "coil_pp_ma": figures["coil_pp_ma"],
                     "tank_beyond_rail_v": figures["tank_v"] + supply / 2 - supply})
    return rows


def centre(vvp, folder, params, board):
    rows = coil_sweep(vvp, folder, params, board, CENTRE_STEPS)
    phases = [row["phase_deg"] for row in rows]
    print(f"centre: mean residual phase {np.mean(phases):+.2f} deg, "
          f"{min(phases):+.2f} to {max(phases):+.2f} deg over {len(rows)} coils")
    return rows


RECORDS = ("l1", "codes", "prbs", "supply", "centre", "qpsk")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dockcoil.model_records")
    parser.add_argument("record", choices=RECORDS + ("all",))
    parser.add_argument("params", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="board value in place of board.spice's, for example traps=2")
    arguments = parser.parse_args(argv)
    try:
        out = arguments.out
        out.mkdir(parents=True, exist_ok=True)
        params = arguments.params.resolve()
        board = board_with(arguments.at)
        (out / "board.txt").write_text("".join(f"{name} {value:.9g}\n"
                                               for name, value in board.items()))
        vvp = model.build(out)
        trim, _ = model.run(vvp, out, params, "trim", log_name="trim.log",
                            trace="trim_trace.txt", **board)
        code = int(trim["code"])
        chosen = RECORDS if arguments.record == "all" else (arguments.record,)
        bpsk = None
        for record in chosen:
            if record in ("prbs", "qpsk") and bpsk is None:
                bpsk = prbs_run(vvp, out, params, board, code)
            if record == "l1":
                rows = coil_sweep(vvp, out, params, board)
            elif record == "codes":
                rows = code_table(vvp, out, params, board)
            elif record == "prbs":
                rows = long_prbs(bpsk, code)
            elif record == "qpsk":
                rows = long_qpsk(vvp, out, params, board, code, bpsk)
            elif record == "centre":
                rows = centre(vvp, out, params, board)
            else:
                rows = supply_sweep(vvp, out, params, board, code)
            write_table(out / f"{record}.csv", rows)
            print(f"{record}: {len(rows)} rows in {out / (record + '.csv')}")
    except (InputError, OSError, KeyError) as error:
        print(f"dockcoil.model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
