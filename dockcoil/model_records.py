# ==========================================================================
# model_records.py    Long records on the model, beyond CI
# ==========================================================================

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from . import model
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


def long_prbs(vvp, folder, params, board, code):
    data = folder / "prbs.txt"
    write_data(data, prbs7(PRBS_SEED, PRBS_SYMBOLS))
    figures, _ = model.run(vvp, folder, params, "power", log_name="prbs.log", code=code,
                           data=data.name, settle=SETTLE_PERIODS, trace="prbs_trace.txt",
                           **board)
    return [{"symbols": int(figures["symbols"]), "code": code,
             "power_uw": figures["power_uw"], "energy_nj": figures["energy_nj"],
             "coil_pp_ma": figures["coil_pp_ma"]}]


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


RECORDS = ("l1", "codes", "prbs", "supply", "centre")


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
        for record in chosen:
            if record == "l1":
                rows = coil_sweep(vvp, out, params, board)
            elif record == "codes":
                rows = code_table(vvp, out, params, board)
            elif record == "prbs":
                rows = long_prbs(vvp, out, params, board, code)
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
