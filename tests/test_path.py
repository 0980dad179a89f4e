# ==========================================================================
# test_path.py    Board path impedance with its list of traps
# ==========================================================================

import math

import numpy as np
import pytest

from dockcoil.figures import PATH_PARAMS, path_impedance, trap_impedance, wrap_degrees
from dockcoil.waveform import InputError

FREQUENCY = 20e6
OMEGA     = 2 * math.pi * FREQUENCY
CD        = 5.8e-12

# Four lossless traps at 3, 5, 7 and 9 times the carrier, 470 nH each
INDUCTANCE = 470e-9
HARMONICS  = (3, 5, 7, 9)


def board(traps, loss=0.0, **changes):
    params = {"vdd": 1.8, "f_carrier": FREQUENCY, "l_bond": 0.0, "r_bond": 0.0,
              "traps": traps, "cd": CD}
    for harmonic in HARMONICS:
        capacitance = 1 / ((harmonic * OMEGA) ** 2 * INDUCTANCE)
        params |= {f"l{harmonic}": INDUCTANCE, f"c{harmonic}": capacitance,
                   f"r{harmonic}": loss * math.sqrt(INDUCTANCE / capacitance)}
    return params | changes


def lossless_reactance(traps):
    # Below its resonance a trap is an inductor of omega L / (1 - (omega/omega_0)^2).
    reactance = -1 / (OMEGA * CD)
    for harmonic in HARMONICS[:traps]:
        reactance += OMEGA * INDUCTANCE / (1 - 1 / harmonic ** 2)
    return reactance


def test_names_cover_every_trap():
    assert {f"{part}{harmonic}" for harmonic in HARMONICS for part in "lcr"} <= set(PATH_PARAMS)
    assert "traps" in PATH_PARAMS and "cd" in PATH_PARAMS


def test_capacitor_only():
    impedance = path_impedance(board(0))
    assert impedance.real == pytest.approx(0.0, abs=1e-9)
    assert impedance.imag == pytest.approx(-1 / (OMEGA * CD), rel=1e-9)


@pytest.mark.parametrize("traps", [2, 4])
def test_lossless_traps(traps):
    impedance = path_impedance(board(traps))
    assert impedance.real == pytest.approx(0.0, abs=1e-9)
    assert impedance.imag == pytest.approx(lossless_reactance(traps), rel=1e-9)


def test_two_traps_leave_the_others_out():
    # Values of the 7th and 9th traps must not reach a two-trap board.
    changed = board(2, l7=1e-3, c9=1e-9)
    assert path_impedance(changed) == pytest.approx(path_impedance(board(2)))


def test_lossy_trap_turns_the_path():
    # Q 30 at its own resonance: below it the trap's resistance is about
    # r / (1 - (omega/omega_0)^2)^2, and the extra traps turn the path further
    angles = [np.degrees(np.angle(path_impedance(board(traps, loss=1 / 30)))) for traps in (2, 4)]
    assert -90 < angles[0] < angles[1] < -85
    resistance = sum(math.sqrt(INDUCTANCE * (harmonic * OMEGA) ** 2 * INDUCTANCE) / 30
                     / (1 - 1 / harmonic ** 2) ** 2 for harmonic in HARMONICS)
    assert path_impedance(board(4, loss=1 / 30)).real == pytest.approx(resistance, rel=0.01)


def test_trap_at_resonance_is_its_parallel_resistance():
    capacitance = 1 / (OMEGA ** 2 * INDUCTANCE)
    resistance = 0.5
    impedance = trap_impedance(OMEGA, INDUCTANCE, capacitance, resistance)
    assert impedance.real == pytest.approx(INDUCTANCE / (capacitance * resistance), rel=1e-6)


@pytest.mark.parametrize("traps", [5, -1, 2.5])
def test_traps_out_of_range(traps):
    with pytest.raises(InputError, match="traps"):
        path_impedance(board(traps))


def test_missing_trap_value():
    params = board(4)
    del params["c9"]
    with pytest.raises(KeyError):
        path_impedance(params)


@pytest.mark.parametrize("angle, wrapped", [(180, 180), (-180, 180), (190, -170), (-190, 170), (545, -175)])
def test_wrap_degrees(angle, wrapped):
    assert wrap_degrees(angle) == pytest.approx(wrapped)
