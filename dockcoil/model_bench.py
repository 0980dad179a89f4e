# ==========================================================================
# model_bench.py    Model and trim command benches
# ==========================================================================

import argparse
import os
import sys
from pathlib import Path

from . import characterise, model, qpsk, transistor_runs
from .report import figures_main
from .waveform import InputError


def corner_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError("SIGNOFF_DIR is not set")
    return Path(folder)


def board_at_corner():
    """Board values of the benches, with this run's coil and corner values."""
    values = model.board_values()
    for name in values:
        given = os.environ.get(f"SIGNOFF_{name.upper()}")
        if given:
            values[name] = model.board_value(name, given)
    return values


def model_parameters(folder):
    values = characterise.characterise(folder / "blocks")
    path = folder / "model.par"
    characterise.write_parameters(path, values, os.environ.get("SIGNOFF_CORNER", "?"))
    return path


def model_trim(folder, params, board):
    vvp = model.build(folder / "model")
    figures, _ = model.run(vvp, folder / "model", params, "trim", **board)
    return vvp, figures


def trimmed(folder):
    """Block values, board and the model's build at this corner, with the
    code that the FSM chose on the model."""
    params = model_parameters(folder)
    board = board_at_corner()
    vvp, trim = model_trim(folder, params, board)
    return params, board, vvp, trim


def percent_error(value, reference):
    if reference <= 0:
        raise InputError(f"reference power {reference} is not positive")
    return 100.0 * abs(value - reference) / reference


# ==========================================================================
# model: average power of the model against the transistors
# ==========================================================================

def model_bench(folder):
    params, board, vvp, trim = trimmed(folder)
    code = int(trim["code"])

    transistors = transistor_runs.power_run(folder / "transistors", code)
    data = folder / "model" / "data.txt"
    data.write_text("".join(f"{bit}\n" for bit in transistors["bits"]))
    settle = transistors["settle_periods"]
    (folder / "model" / "settle.txt").write_text(f"{settle}\n")
    figures, _ = model.run(vvp, folder / "model", params, "power", code=code, data=data.name,
                           settle=settle, trace="trace.txt", **board)

    return {"power_error_pct": percent_error(figures["power_uw"], transistors["power_uw"]),
            "model_power_uw": figures["power_uw"],
            "transistor_power_uw": transistors["power_uw"],
            "model_coil_pp_ma": figures["coil_pp_ma"],
            "transistor_coil_pp_ma": transistors["coil_pp_ma"],
            "code": code,
            "carrier_odd_halves": transistors["carrier_odd_halves"],
            "carrier_halves": transistors["carrier_halves"]}


# ==========================================================================
# trim: code chosen on the model, phase on the transistors
# ==========================================================================

def trim_bench(folder):
    params = model_parameters(folder)
    board = board_at_corner()
    _, trim = model_trim(folder, params, board)
    code = int(trim["code"])

    transistors = transistor_runs.apply_run(folder / "transistors", code)
    return {"phase_deg": transistors["phase_deg"],
            "phase_signed_deg": transistors["phase_signed_deg"],
            "code": code,
            "trim_range": trim["trim_range"],
            "model_phase_deg": trim["phase_signed_deg"],
            "model_best_code": trim["best_code"],
            "coil_pp_ma": transistors["coil_pp_ma"],
            "carrier_odd_halves": transistors["carrier_odd_halves"],
            "carrier_halves": transistors["carrier_halves"]}


# ==========================================================================
# qpsk: the transistors in QPSK at the model's code, the model beside them
# ==========================================================================

def qpsk_bench(folder):
    params, board, vvp, trim = trimmed(folder)
    code = int(trim["code"])

    transistors = qpsk.qpsk_run(folder / "transistors", code)
    data = folder / "model" / "qpsk.txt"
    model.write_qpsk(data, [qpsk.GRAY_PAIRS[index] for index in qpsk.PATTERN])
    figures, _ = model.run(vvp, folder / "model", params, "power", code=code, data=data.name,
                           settle=qpsk.CARRIER_EDGES // 2, qpsk=True, log_name="model_qpsk.log",
                           **board)
    return transistors | {
        "model_power_uw": figures["power_uw"],
        "model_energy_bit_nj": figures["energy_bit_nj"],
        "model_power_error_pct": percent_error(figures["power_uw"], transistors["power_uw"])}


BENCHES = {"model": model_bench, "qpsk": qpsk_bench, "trim": trim_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dockcoil.model_bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    return figures_main(f"dockcoil.model_bench {arguments.bench}",
                        lambda: BENCHES[arguments.bench](corner_folder()),
                        (InputError, RuntimeError, OSError, KeyError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
