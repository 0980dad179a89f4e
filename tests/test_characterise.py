# ==========================================================================
# test_characterise.py    Block figures for the driver model
# ==========================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dockcoil import characterise
from dockcoil.characterise import (BANK_STATES, DECKS, PARAMETERS, SimulationError, delays,
                                   edge_time, evaluate, latest_before, run_deck,
                                   swing_capacitance, write_parameters)
from dockcoil.waveform import InputError

ROOT      = Path(__file__).resolve().parent.parent
CASES     = Path(__file__).parent / "cases"
VDD       = 1.8
FREQUENCY = 20e6
PERIOD    = 1 / FREQUENCY
OMEGA     = 2 * math.pi * FREQUENCY


def random_grid(stop, seed, largest=0.1e-9):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.05 * largest, largest, int(2.2 * stop / largest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_run(folder, name, time, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [columns[column] for column in columns])
    with open(folder / f"{name}.dat", "w") as handle:
        handle.write(" ".join(f"{column:<15}" for column in names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value: .12e}" for value in row) + "\n")
    (folder / f"{name}.par").write_text(f"vdd {VDD}\nf_carrier {FREQUENCY:g}\n")


def square(time, rises, high, rise, fall, period=PERIOD):
    """0 to VDD square with linear edges; the rising edge starts at each of
    rises and the falling edge high seconds after it."""
    knots, values = [0.0], [0.0]
    for start in rises:
        knots += [start, start + rise, start + high, start + high + fall]
        values += [0.0, VDD, VDD, 0.0]
    knots.append(time[-1])
    values.append(0.0)
    return np.interp(time, knots, values)


# ==========================================================================
# Output stage and DRV pad
# ==========================================================================

def stage_record(ron_p, ron_n, capacitance, stop=300e-9):
    time = random_grid(stop, 3, 0.05e-9)
    load = np.interp(time, [0, 20e-9, 120e-9, 150e-9, 150.3e-9, 170e-9, 270e-9, 300e-9],
                     [0, 0, 10e-3, 10e-3, 0, 0, -10e-3, -10e-3])
    out = np.where(time < 150e-9, VDD - ron_p * load, -ron_n * load)

    # DRV pad: RC step of 65 ps into the given capacitance
    tau = 65e-12
    drv = np.zeros_like(time)
    for start, level in ((10e-9, VDD), (35e-9, 0.0), (60e-9, VDD), (85e-9, 0.0)):
        after = time >= start
        previous = drv[after][0] if after.any() else 0.0
        drv[after] = level + (previous - level) * np.exp(-(time[after] - start) / tau)
    ipad = capacitance * np.gradient(drv, time)
    return time, {"out": out, "drv": drv, "ipad": ipad}


def test_stage_resistance_and_pad_charge(tmp_path):
    time, columns = stage_record(43.0, 22.5, 1.33e-12)
    write_run(tmp_path, "stage", time, columns)
    figures = evaluate(tmp_path, "stage")
    assert figures["ron_p"] == pytest.approx(43.0, rel=1e-3)
    assert figures["ron_n"] == pytest.approx(22.5, rel=1e-3)
    assert figures["c_drv_ext"] == pytest.approx(1.33e-12, rel=5e-3)


def test_pad_charge_sign():
    # A current that leaves the node as it rises is no capacitance.
    time, columns = stage_record(43.0, 22.5, 1.33e-12)
    value = swing_capacitance(time, -columns["ipad"], columns["drv"],
                              ((5e-9, 30e-9), (30e-9, 55e-9)), 0.9 * VDD)
    assert value == pytest.approx(-1.33e-12, rel=5e-3)


def test_pad_without_swing_fails():
    time = random_grid(60e-9, 4)
    with pytest.raises(InputError, match="swings"):
        swing_capacitance(time, np.zeros_like(time), np.full_like(time, 0.9),
                          ((5e-9, 30e-9),), 0.9 * VDD)


# ==========================================================================
# Carrier energy
# ==========================================================================

def test_energy_per_period(tmp_path):
    time = random_grid(470e-9, 5)
    drv = VDD * (np.sin(OMEGA * time) > 0)
    ifront = 0.05e-3 * (1 + np.sin(2 * OMEGA * time))
    istage = 0.3e-3 * (1 + np.sin(OMEGA * time))
    write_run(tmp_path, "power", time, {"drv": drv, "clk40": drv, "ifront": ifront,
                                        "istage": istage})
    figures = evaluate(tmp_path, "power")
    assert figures["e_front"] == pytest.approx(VDD * 0.05e-3 * PERIOD, rel=1e-3)
    assert figures["e_stage"] == pytest.approx(VDD * 0.3e-3 * PERIOD, rel=1e-3)


def test_energy_needs_a_swinging_drv(tmp_path):
    time = random_grid(470e-9, 6)
    flat = np.zeros_like(time)
    write_run(tmp_path, "power", time, {"drv": flat, "clk40": flat, "ifront": flat,
                                        "istage": flat})
    with pytest.raises(InputError, match="DRV"):
        evaluate(tmp_path, "power")


# ==========================================================================
# DRV timing with the board load
# ==========================================================================

def drive_record(duty, rise, fall, delay, sample, stop=670e-9):
    """CLK40 rising every 25 ns from 1 ns; DRV rises delay after every
    other CLK40 mid-crossing; SCLK rises sample after each DRV mid-crossing."""
    time = random_grid(stop, 7, 0.05e-9)
    clock_edges = 1e-9 + np.arange(int(stop / 25e-9) + 1) * 25e-9
    clk40 = square(time, clock_edges, 12.5e-9, 0.3e-9, 0.3e-9)
    drv_middle = clock_edges[1::2] + 0.15e-9 + delay
    # the edge spends its first half getting to mid-swing
    high = duty * PERIOD + rise / 2 - fall / 2
    drv = square(time, drv_middle - rise / 2, high, rise, fall)
    sclk = square(time, drv_middle + sample - 0.1e-9, 10e-9, 0.2e-9, 0.2e-9)
    return time, {"drv": drv, "clk40": clk40, "sclk": sclk}


def test_drive_timing(tmp_path):
    # 10 to 90 % of a linear edge is 0.8 of it.
    time, columns = drive_record(0.485, 0.8e-9, 0.5e-9, 1.4e-9, 14.2e-9)
    write_run(tmp_path, "drive", time, columns)
    figures = evaluate(tmp_path, "drive")
    assert figures["duty"] == pytest.approx(0.485, abs=1e-4)
    assert figures["t_edge"] == pytest.approx(0.8 * (0.8e-9 + 0.5e-9) / 2, rel=1e-3)
    assert figures["t_drv"] == pytest.approx(1.4e-9, abs=2e-12)
    assert figures["t_sample"] == pytest.approx(14.2e-9, abs=2e-12)


def test_sample_is_taken_modulo_the_period(tmp_path):
    # A sampling edge 3 ns before DRV reads 47 ns after it.
    time, columns = drive_record(0.5, 0.6e-9, 0.6e-9, 1.4e-9, -3e-9)
    write_run(tmp_path, "drive", time, columns)
    assert evaluate(tmp_path, "drive")["t_sample"] == pytest.approx(47e-9, abs=2e-12)


def test_edge_time_ignores_rail_ringing():
    time = random_grid(400e-9, 8, 0.02e-9)
    drv = square(time, 10e-9 + np.arange(7) * PERIOD, 25e-9, 1e-9, 1e-9)
    # ringing that crosses the 90 % level after each rising edge
    ring = 0.15 * VDD * np.exp(-np.mod(time - 11e-9, PERIOD) / 1e-9) \
        * np.sin(2 * math.pi * 5e9 * np.mod(time - 11e-9, PERIOD))
    drv = drv + np.where(drv > 0.95 * VDD, ring, 0.0)
    assert edge_time(time, drv, VDD, 0.0, 380e-9) == pytest.approx(0.8e-9, rel=2e-3)


def test_delay_sense_and_order():
    time = random_grid(300e-9, 9)
    reference = VDD * (np.sin(OMEGA * time) > 0)
    signal = VDD * (np.sin(OMEGA * (time - 2e-9)) > 0)
    rising = delays(time, reference, signal, (VDD / 2, VDD / 2), (1, 1), 0, 250e-9, PERIOD)
    assert np.mean(rising) == pytest.approx(2e-9, abs=0.2e-9)
    # the signal's falling edge comes half a period later
    falling = delays(time, reference, signal, (VDD / 2, VDD / 2), (1, -1), 0, 250e-9, PERIOD)
    assert np.mean(falling) == pytest.approx(27e-9, abs=0.2e-9)
    # and seen from the signal, the reference rises 48 ns after it
    back = latest_before(time, signal, reference, (VDD / 2, VDD / 2), (1, 1), 60e-9, 250e-9)
    assert np.mean(back) == pytest.approx(48e-9, abs=0.2e-9)


def test_delay_over_limit_fails():
    time = random_grid(300e-9, 10)
    reference = VDD * (np.sin(OMEGA * time) > 0)
    signal = VDD * (np.sin(OMEGA * (time - 20e-9)) > 0)
    with pytest.raises(InputError, match="over"):
        delays(time, reference, signal, (VDD / 2, VDD / 2), (1, 1), 0, 250e-9, PERIOD / 4)


# ==========================================================================
# TANK node, bank and comparator
# ==========================================================================

CHIP = (1.56e-12, 1.1e-7)
BANKS = {"bank_0": (1.23e-12, 3.1e-6), "bit0": (2.09e-12, 3.6e-6), "bit1": (2.93e-12, 4.0e-6),
         "bit2": (4.59e-12, 4.9e-6), "bit3": (7.93e-12, 6.6e-6), "bit4": (14.45e-12, 9.6e-6),
         "half": (1.64e-12, 3.3e-6)}


def branch(time, capacitance, conductance, amplitude=1.0, vmid=0.9):
    voltage = vmid + amplitude * np.sin(OMEGA * time)
    current = amplitude * (capacitance * OMEGA * np.cos(OMEGA * time)
                           + conductance * np.sin(OMEGA * time))
    return voltage, current


def tank_columns(time, delay, amplitude=1.0):
    tank, ichip = branch(time, *CHIP, amplitude)
    columns = {"tank": tank, "vmid": np.full_like(time, 0.9),
               "zc": VDD * (np.sin(OMEGA * (time - delay)) > 0), "ichip": ichip}
    for state, (capacitance, conductance) in BANKS.items():
        columns[f"v_{state}"], columns[f"i_{state}"] = branch(time, capacitance, conductance)
    return columns


def test_tank_admittances_and_comparator(tmp_path):
    time = random_grid(410e-9, 11)
    write_run(tmp_path, "tank", time, tank_columns(time, 1.8e-9))
    figures = evaluate(tmp_path, "tank")
    assert figures["c_tank_chip"] == pytest.approx(CHIP[0], rel=1e-4)
    assert figures["g_tank_chip"] == pytest.approx(CHIP[1], rel=1e-2)
    assert figures["t_cmp"] == pytest.approx(1.8e-9, abs=0.15e-9)
    assert figures["c_bank_0"] == pytest.approx(BANKS["bank_0"][0], rel=1e-4)
    assert figures["g_bank_0"] == pytest.approx(BANKS["bank_0"][1], rel=1e-3)
    for state in BANK_STATES[1:]:
        added = np.subtract(BANKS[state], BANKS["bank_0"])
        assert figures[f"c_{state}"] == pytest.approx(added[0], rel=1e-3)
        assert figures[f"g_{state}"] == pytest.approx(added[1], rel=2e-2)


def test_tank_comparator_edge(tmp_path):
    # ZC that falls on the tank's rising crossing is half a period late.
    time = random_grid(410e-9, 12)
    write_run(tmp_path, "tank", time, tank_columns(time, 1.8e-9 + PERIOD / 2))
    with pytest.raises(InputError, match="over"):
        evaluate(tmp_path, "tank")


def test_tank_amplitude_checked(tmp_path):
    time = random_grid(410e-9, 13)
    write_run(tmp_path, "tank", time, tank_columns(time, 1.8e-9, amplitude=0.5))
    with pytest.raises(InputError, match="amplitude"):
        evaluate(tmp_path, "tank")


# ==========================================================================
# Static power
# ==========================================================================

def test_static_power(tmp_path):
    time = random_grid(200e-9, 14, 1e-9)
    # start-up spike in the first half is left out
    isup = np.where(time < 20e-9, 1e-3, 4.5e-6)
    write_run(tmp_path, "static", time, {"isup": isup})
    assert evaluate(tmp_path, "static")["p_static"] == pytest.approx(VDD * 4.5e-6, rel=1e-6)


# ==========================================================================
# Bad inputs
# ==========================================================================

def test_short_record_fails(tmp_path):
    time = random_grid(150e-9, 15, 1e-9)
    write_run(tmp_path, "static", time, {"isup": np.full_like(time, 4.5e-6)})
    with pytest.raises(InputError, match="stops"):
        evaluate(tmp_path, "static")


def test_garbled_record_fails(tmp_path):
    shutil.copy(CASES / "characterise_garbled.dat", tmp_path / "static.dat")
    (tmp_path / "static.par").write_text(f"vdd {VDD}\nf_carrier {FREQUENCY:g}\n")
    with pytest.raises(InputError, match="not a number"):
        evaluate(tmp_path, "static")


@pytest.mark.parametrize("name", sorted(DECKS))
def test_missing_files_fail(tmp_path, name):
    with pytest.raises(InputError, match="no such file"):
        evaluate(tmp_path, name)


def test_failed_ngspice_run_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    shutil.copy(CASES / "characterise_broken.sp", deck)
    with pytest.raises(SimulationError, match="ngspice failed"):
        run_deck(deck)


@pytest.mark.parametrize("line, failed", [
    ("Note: Transient op started", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-07", True),
    ("Error: unknown subckt: x1 a 0 no_such_block", True),
    ("Note: Dynamic gmin stepping completed", False),
    ("Note: Simulation executed from .control section", False),
])
def test_log_failures(line, failed):
    assert bool(characterise.FAILURE.search(f"ngspice log\n{line}\nend\n")) == failed


def test_missing_corner_environment(tmp_path, monkeypatch):
    for name in characterise.CORNER_VARIABLES:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        characterise.write_deck(tmp_path, "stage", "characterise_stage.spice", ())
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "dockcoil.characterise",
                             str(tmp_path / "model.par"), "--folder", str(tmp_path)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "model.par").exists()


# ==========================================================================
# Board parts and parameter file
# ==========================================================================

def test_pad_library_takes_the_board_parts():
    text = characterise.pad_library()
    assert ".subckt board_pad_drv drv vdd vss" in text
    assert ".subckt board_pad_tank tank vdd vss" in text
    assert text.count("sky130_fd_pr__nfet_01v8") == 2
    assert text.count("sky130_fd_pr__pfet_01v8") == 2
    assert ".param c_pad" in text


def test_pad_library_fails_without_a_part(tmp_path, monkeypatch):
    board = (ROOT / "spice" / "board.spice").read_text()
    (tmp_path / "board.spice").write_text(board.replace("XDPTANK", "XDPOTHER"))
    monkeypatch.setattr(characterise, "SPICE", tmp_path)
    with pytest.raises(SimulationError, match="XDPTANK"):
        characterise.pad_library()


def test_fsm_library_has_the_root():
    text = characterise.fsm_library()
    assert "$ROOT" not in text
    assert f"{ROOT}/build/rtl/trim_fsm.vvp" in text


def test_parameter_file(tmp_path):
    values = {name: (index + 1) * 1.5e-12 for index, name in enumerate(PARAMETERS)}
    write_parameters(tmp_path / "model.par", values, "ss_hot")
    lines = (tmp_path / "model.par").read_text().splitlines()
    assert lines[0].startswith("#") and "ss_hot" in lines[0]
    assert [line.split()[0] for line in lines[1:]] == list(PARAMETERS)
    assert lines[2] == f"ron_p {3.0e-12:.6e}"
