# ==========================================================================
# process.py    Tool runs and kit paths shared by the logic and the model
# ==========================================================================

import os
import subprocess
from pathlib import Path

from .waveform import InputError

HD_VERILOG  = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
HD_MODELS   = ("primitives.v", "sky130_fd_sc_hd.v")
HD_DEFINES  = ("-DFUNCTIONAL", "-DUNIT_DELAY=")
FSM_SOURCES = ("rtl/trim_fsm.sv",)


def run(command, folder, timeout, log=None, env=None):
    """Run a command, return its standard output, raise on failure."""
    try:
        result = subprocess.run(command, cwd=folder, env=env, timeout=timeout,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace")
    except subprocess.TimeoutExpired:
        raise InputError(f"{command[0]} timed out after {timeout} s") from None
    except OSError as error:
        raise InputError(f"{command[0]}: {error}") from None
    if log is not None:
        Path(log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise InputError(f"{command[0]} exited with {result.returncode}\n{tail}")
    return result.stdout


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise InputError(f"{name} is not set")
    path = Path(value)
    if not path.is_dir():
        raise InputError(f"{name}: no such folder {path}")
    return path


def kit_models():
    folder = environment_path("PDK_ROOT") / HD_VERILOG
    models = [folder / name for name in HD_MODELS]
    for model in models:
        if not model.is_file():
            raise InputError(f"{model}: no such file")
    return models
