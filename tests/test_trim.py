# ==========================================================================
# test_trim.py    Trim phase and code figures
# ==========================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dockcoil.figures import wrap_degrees
from dockcoil.post import evaluate
from dockcoil.waveform import InputError

ROOT      = Path(__file__).resolve().parent.parent
VDD       = 1.8
FREQUENCY = 20e6
OMEGA     = 2 * math.pi * FREQUENCY
DONE_AT   = 0.5e-6

# Only C_D, lossless traps shorted
CAPACITOR_ONLY = dict(l_bond=0.0, r_bond=0.0, l3=0.0, c3=15e-12, r3=0.0,
                      l5=0.0, c5=5.39e-12, r5=0.0, cd=6.7e-12)

# Lossless board path: 1 nH bond, traps at 60 and 100 MHz
LOSSLESS = dict(l_bond=1e-9, r_bond=0.0, l3=470e-9, c3=15e-12, r3=0.0,
                l5=470e-9, c5=5.39e-12, r5=0.0, cd=6.7e-12)


def lossless_reactance(params):
    def trap(inductance, capacitance):
        return OMEGA * inductance / (1 - OMEGA**2 * inductance * capacitance)
    return (OMEGA * params["l_bond"] + trap(params["l3"], params["c3"])
            + trap(params["l5"], params["c5"]) - 1 / (OMEGA * params["cd"]))


def build_trim(folder, params, lead_deg, path_deg, stop=1.5e-6, done=True,
               code_start=16, code_end=22):
    """Tank leading DRV by path_deg + lead_deg once settled after done."""
    rng = np.random.default_rng(5)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.01e-9, 0.1e-9, int(stop / 0.05e-9)))))
    time = np.append(time[time < stop], stop)

    drive_phase = 0.4
    tank_phase = np.where(time < DONE_AT + 150e-9, math.radians(path_deg + lead_deg + 60),
                          math.radians(path_deg + lead_deg)) + drive_phase
    columns = {
        "tank": 0.9 + 0.8 * np.sin(OMEGA * time + tank_phase),
        "drv": 0.9 + 1.0 * np.sin(OMEGA * time + drive_phase)
               + 0.2 * np.sin(3 * OMEGA * time),
        "done": np.where(time > DONE_AT, VDD, 0.0) if done else np.zeros_like(time),
    }
    for bit in range(5):
        code = np.where(time > DONE_AT, code_end, code_start)
        columns[f"code{bit}"] = VDD * ((code >> bit) & 1)

    data = np.column_stack([time] + list(columns.values()))
    header = " ".join(f"{name:<15}" for name in ["time"] + list(columns))
    np.savetxt(folder / "trim.dat", data, fmt="% .10e", header=header, comments=" ")
    lines = [f"vdd {VDD}", f"f_carrier {FREQUENCY:g}"] + [f"{name} {value:g}" for name, value in params.items()]
    (folder / "trim.par").write_text("\n".join(lines) + "\n")


# ==========================================================================
# Figures
# ==========================================================================

@pytest.mark.parametrize("lead", [20.0, -35.0])
def test_phase_sign_through_capacitor(tmp_path, lead):
    # Current through C_D leads DRV by 90 degrees.
    build_trim(tmp_path, CAPACITOR_ONLY, lead, 90.0)
    figures = evaluate("trim", tmp_path)
    assert figures["phase_signed_deg"] == pytest.approx(lead, abs=0.05)
    assert figures["phase_deg"] == pytest.approx(abs(lead), abs=0.05)


def test_phase_with_resistive_path(tmp_path):
    # r_bond equal to the C_D reactance puts the current 45 degrees ahead of DRV.
    params = dict(CAPACITOR_ONLY, r_bond=1 / (OMEGA * CAPACITOR_ONLY["cd"]))
    build_trim(tmp_path, params, 20.0, 45.0)
    assert evaluate("trim", tmp_path)["phase_signed_deg"] == pytest.approx(20.0, abs=0.05)


def test_phase_with_traps(tmp_path):
    # r_bond equal to the path reactance puts the current 45 degrees ahead of DRV.
    reactance = lossless_reactance(LOSSLESS)
    assert reactance < 0
    build_trim(tmp_path, dict(LOSSLESS, r_bond=-reactance), 20.0, 45.0)
    assert evaluate("trim", tmp_path)["phase_signed_deg"] == pytest.approx(20.0, abs=0.05)


def test_phase_wraps(tmp_path):
    build_trim(tmp_path, CAPACITOR_ONLY, 175.0, 90.0 + 10.0)
    assert evaluate("trim", tmp_path)["phase_signed_deg"] == pytest.approx(-175.0, abs=0.05)


@pytest.mark.parametrize("angle, wrapped", [(180, 180), (-180, 180), (190, -170), (-190, 170), (545, -175)])
def test_wrap_degrees(angle, wrapped):
    assert wrap_degrees(angle) == pytest.approx(wrapped)


@pytest.mark.parametrize("code", [22, 9])
def test_code_at_end(tmp_path, code):
    build_trim(tmp_path, CAPACITOR_ONLY, 0.0, 90.0, code_end=code)
    assert evaluate("trim", tmp_path)["code"] == code


# ==========================================================================
# Bad inputs
# ==========================================================================

def test_done_never_rises(tmp_path):
    build_trim(tmp_path, CAPACITOR_ONLY, 0.0, 90.0, done=False)
    with pytest.raises(InputError, match="done"):
        evaluate("trim", tmp_path)


def test_record_too_short(tmp_path):
    build_trim(tmp_path, CAPACITOR_ONLY, 0.0, 90.0, stop=DONE_AT + 600e-9)
    with pytest.raises(InputError, match="trim window"):
        evaluate("trim", tmp_path)


def test_cli_missing_code_column(tmp_path):
    build_trim(tmp_path, CAPACITOR_ONLY, 0.0, 90.0)
    data = tmp_path / "trim.dat"
    lines = data.read_text().splitlines()
    lines[0] = lines[0].replace("code3", "codeX")
    data.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, "-m", "dockcoil.post", "trim", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "code3" in result.stderr
