# ==========================================================================
# test_model.py    Real-number model and its run scripts
# ==========================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from dockcoil import model
from dockcoil.model_bench import percent_error
from dockcoil.transistor_runs import prbs7
from dockcoil.waveform import InputError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ROUND = CASES / "model_round.par"


def read_par(path):
    values = {}
    for line in path.read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, model.build(folder)


# ==========================================================================
# Figure lines and numbers
# ==========================================================================

def test_figures_parse():
    text = "code = 16\npower_uw = 790.2\nnoise line\nMODEL DONE\n"
    assert model.parse_figures(text) == {"code": 16.0, "power_uw": 790.2}


def test_figures_need_finish():
    with pytest.raises(InputError):
        model.parse_figures("code = 16\n")


@pytest.mark.parametrize("line", ["code = sixteen", "power_uw = nan", "power_uw = inf"])
def test_figures_garbled(line):
    with pytest.raises(InputError):
        model.parse_figures(f"{line}\nMODEL DONE\n")


@pytest.mark.parametrize("text, value", [("39p", 39e-12), ("1.0u", 1e-6), ("20e6", 20e6),
                                         ("0.05", 0.05), ("2meg", 2e6), ("3m", 3e-3),
                                         ("470n", 470e-9), ("15f", 15e-15)])
def test_spice_number(text, value):
    assert model.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p39", "1.0x", "{l1}"])
def test_spice_number_garbled(text):
    with pytest.raises(InputError):
        model.spice_number(text)


def test_board_values_missing(tmp_path):
    board = tmp_path / "board.spice"
    board.write_text(".param l1 = 1.0u\n.param c_tank = 39p\n")
    with pytest.raises(InputError):
        model.board_values(board)


def test_model_defaults_match_board():
    text = (ROOT / "model/coil_model.sv").read_text()
    board = model.board_values()
    for name, value in board.items():
        line = next(line for line in text.splitlines()
                    if line.strip().startswith(f"real {name} "))
        default = float(line.split("=")[1].strip(" ;"))
        assert default == pytest.approx(value, rel=1e-9), name


def test_percent_error_both_orders():
    assert percent_error(110.0, 100.0) == pytest.approx(10.0)
    assert percent_error(90.0, 100.0) == pytest.approx(10.0)
    assert percent_error(100.0, 90.0) == pytest.approx(100.0 / 9.0)
    with pytest.raises(InputError):
        percent_error(1.0, 0.0)


# ==========================================================================
# PRBS7
# ==========================================================================

def test_prbs7_starts_with_seed_and_repeats():
    bits = prbs7(0b1011010, 254)
    assert bits[:7] == [1, 0, 1, 1, 0, 1, 0]
    assert bits[7] == 1 ^ 0
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_prbs7_bad_seed():
    with pytest.raises(ValueError):
        prbs7(0, 10)


# ==========================================================================
# Model against an independent phasor sum
# ==========================================================================

def network(values, board, code, half, frequency):
    """Coil current and tank phase of the drive path and tank, in numpy."""
    s = 2j * math.pi * frequency
    omega = 2 * math.pi * board["f_carrier"]
    ron = 0.5 * (values["ron_p"] + values["ron_n"])
    r_coil = omega * board["l1"] / board["q_coil"]

    def trap(l, c, harmonic):
        branch = 2 * math.pi * harmonic * board["f_carrier"] * l / 30 + s * l
        return branch / (1 + s * c * branch)

    bond = board["r_bond"] + s * board["l_bond"]
    bank = values["c_bank_0"] + half * values["c_half"] + sum(
        values[f"c_bit{k}"] for k in range(5) if code >> k & 1)
    loss = values["g_bank_0"] + half * values["g_half"] + sum(
        values[f"g_bit{k}"] for k in range(5) if code >> k & 1)
    chip = 1 / (s * (values["c_tank_chip"] + bank) + values["g_tank_chip"] + loss)
    coil = s * board["l1"] + r_coil + 1 / (s * board["c_vmid"])
    tank = 1 / (s * (board["c_tank"] + board["c_board"]) + 1 / coil + 1 / (bond + chip))
    path = bond + trap(board["l3"], board["c3"], 3) + trap(board["l5"], board["c5"], 5) \
        + 1 / (s * board["cd"])

    # ladder from the tank back to the source
    z_cd = path - bond
    board_node = 1 / (s * board["c_board"] + 1 / (z_cd + tank))
    drv_node = 1 / (s * values["c_drv_ext"] + 1 / (bond + board_node))
    source = values["vdd"] * (1 - np.exp(-2j * math.pi * values["duty"])) / (1j * math.pi)
    v_drv = source * drv_node / (ron + drv_node)
    v_board = v_drv * board_node / (bond + board_node)
    v_tank_board = v_board * tank / (z_cd + tank)
    v_tank = v_tank_board * chip / (bond + chip)
    coil_pp = 2e3 * abs(v_tank_board / coil)
    phase = math.degrees(np.angle(v_tank) - np.angle(v_drv / path))
    return coil_pp, (phase + 180) % 360 - 180


def test_code_table_matches_phasors(runner):
    folder, vvp = runner
    board = model.board_values()
    _, text = model.run(vvp, folder, ROUND, "codes", **board)
    rows = [line.split() for line in text.splitlines()
            if len(line.split()) == 6 and line.split()[0].isdigit()]
    values = read_par(ROUND)
    for code, half in [(0, 0), (16, 1), (31, 1), (9, 0)]:
        row = next(row for row in rows if int(row[0]) == code and int(row[1]) == half)
        coil_pp, phase = network(values, board, code, half, board["f_carrier"])
        assert float(row[2]) == pytest.approx(phase, abs=0.05)
        assert float(row[3]) == pytest.approx(coil_pp, rel=0.005)


def test_coil_current_follows_l1_and_drive(runner):
    folder, vvp = runner
    board = model.board_values()
    low, _ = model.run(vvp, folder, ROUND, "trim", **dict(board, l1=0.9e-6))
    high, _ = model.run(vvp, folder, ROUND, "trim", **dict(board, l1=1.1e-6))
    assert low["code"] > high["code"]
    assert abs(low["phase_signed_deg"]) < 12 and abs(high["phase_signed_deg"]) < 12
    half_drive, _ = model.run(vvp, folder, ROUND, "trim", **dict(board, vdd=0.9))
    full_drive, _ = model.run(vvp, folder, ROUND, "trim", **board)
    assert half_drive["coil_pp_ma"] == pytest.approx(full_drive["coil_pp_ma"] / 2, rel=0.01)


def test_drive_capacitance_power(runner, tmp_path):
    """With C_D open the supply only charges the DRV node and board: C V^2 f."""
    folder, vvp = runner
    values = read_par(ROUND)
    values.update(e_front=0.0, e_stage=0.0, p_static=0.0)
    params = tmp_path / "open.par"
    params.write_text("".join(f"{name} {value:.9e}\n" for name, value in values.items()))
    data = folder / "one.txt"
    data.write_text("0\n" * 4)
    board = dict(model.board_values(), cd=1e-18)
    figures, _ = model.run(vvp, folder, params, "power", code=0, data=data.name, **board)
    expected = (values["c_drv_ext"] + board["c_board"]) * values["vdd"] ** 2 * board["f_carrier"]
    assert figures["power_uw"] == pytest.approx(expected * 1e6, rel=0.03)


def test_missing_parameter_fails(runner, tmp_path):
    folder, vvp = runner
    params = tmp_path / "short.par"
    params.write_text("".join(line + "\n" for line in ROUND.read_text().splitlines()
                              if not line.startswith("c_bit3")))
    data = folder / "one.txt"
    data.write_text("0\n")
    with pytest.raises(InputError):
        model.run(vvp, folder, params, "power", code=0, data=data.name)


def test_garbled_data_fails(runner):
    folder, vvp = runner
    data = folder / "bad.txt"
    data.write_text("0\n1\n2\n")
    with pytest.raises(InputError):
        model.run(vvp, folder, ROUND, "power", code=0, data=data.name)
