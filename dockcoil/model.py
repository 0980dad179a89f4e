# ==========================================================================
# model.py    Build and run the real-number model in Icarus
# ==========================================================================

import math
import re
from pathlib import Path

import numpy as np

from . import process
from .waveform import InputError

ROOT = Path(__file__).resolve().parent.parent

MODEL_SOURCES = ["model/complex_pkg.sv", "model/coil_model.sv"]

BUILD_SECONDS = 300
RUN_SECONDS = 900

FIGURE = re.compile(r"^(\w+) = (\S+)$")

RUNNER = "model/model_run.sv"


def build(folder, top="model_run", top_file=RUNNER):
    """Compiles the model, the FSM and a top into folder/TOP.vvp."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{top}.vvp"
    sources = [ROOT / name for name in MODEL_SOURCES + list(process.FSM_SOURCES) + [top_file]]
    command = (["iverilog", "-g2012", "-Wall", *process.HD_DEFINES, "-s", top, "-o", str(output)]
               + [str(path) for path in sources + process.kit_models()])
    process.run(command, folder, BUILD_SECONDS, log=folder / f"{top}.build.log")
    if not output.is_file():
        raise InputError(f"iverilog wrote no {output}")
    return output


def plusargs(values):
    """+name=value for each value; True gives a bare +name and False none."""
    arguments = []
    for name, value in values.items():
        if value is True:
            arguments.append(f"+{name}")
        elif value is False:
            continue
        elif isinstance(value, float):
            arguments.append(f"+{name}={value:.9g}")
        else:
            arguments.append(f"+{name}={value}")
    return arguments


def parse_figures(text, finished="MODEL DONE"):
    """Reads 'name = number' lines; the run must end with its finish line."""
    lines = text.splitlines()
    if finished not in (line.strip() for line in lines):
        raise InputError(f"the run did not print '{finished}'")
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise InputError(f"figure line '{line.strip()}' has no number") from None
        if not math.isfinite(value):
            raise InputError(f"figure {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures


def run(vvp, folder, params, mode, log_name=None, **values):
    """Runs one model mode; returns its figures and its printed text.

    A power run takes QPSK symbols with qpsk=True and a data file from
    write_qpsk."""
    folder = Path(folder)
    arguments = ["vvp", "-n", str(vvp), f"+params={params}", f"+mode={mode}"] + plusargs(values)
    log = folder / (log_name or f"model_{mode}.log")
    output = process.run(arguments, folder, RUN_SECONDS, log=log)
    if "FATAL" in output:
        raise InputError(f"model run {mode} failed, see {log}")
    return parse_figures(output), output


# ==========================================================================
# Symbols and traces
# ==========================================================================

# quarter periods of lag for each (DATA, DATA_Q)
QPSK_STEPS = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


def write_qpsk(path, pairs):
    """QPSK symbols as the model reads them, one DATA DATA_Q pair a line."""
    lines = []
    for pair in pairs:
        pair = tuple(int(bit) for bit in pair)
        if pair not in QPSK_STEPS:
            raise InputError(f"{pair} is not a QPSK symbol")
        lines.append(f"{pair[0]}{pair[1]}\n")
    Path(path).write_text("".join(lines))


def read_trace(path):
    """A trace file's columns by name, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise InputError(f"{path} is empty")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise InputError(f"{path}: rows do not match the header {' '.join(names)}")
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        raise InputError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(values)):
        raise InputError(f"{path}: a field is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


# ==========================================================================
# Board values
# ==========================================================================

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# board values that the model takes, as board.spice names them
BOARD_VALUES = ("f_carrier", "l1", "q_coil", "c_tank", "traps",
                "l3", "c3", "q3", "l5", "c5", "q5", "l7", "c7", "q7", "l9", "c9", "q9",
                "cd", "l_bond", "r_bond", "c_board", "c_vmid")

# board values that count parts, given to the model as integers
COUNTS = ("traps",)

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)", re.IGNORECASE)
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise InputError(f"'{text}' is not a SPICE number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def board_value(name, text):
    """One board value from its SPICE text; a count must be a whole number."""
    value = spice_number(text)
    if name not in COUNTS:
        return value
    if not value.is_integer():
        raise InputError(f"{name} = {text} is not a whole number")
    return int(value)


def board_values(path=ROOT / "spice/board.spice"):
    """The model's board values, read from the benches' own board."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = PARAM.match(line.strip())
        if match and match.group(1) in BOARD_VALUES:
            if match.group(1) in values:
                raise InputError(f"{path}: {match.group(1)} is given twice")
            values[match.group(1)] = board_value(match.group(1), match.group(2))
    missing = [name for name in BOARD_VALUES if name not in values]
    if missing:
        raise InputError(f"{path}: no value for {', '.join(missing)}")
    return values
