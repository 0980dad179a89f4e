# ==========================================================================
# characterise.py    Block simulations that parameterise the driver model
# ==========================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .figures import driver_figures
from .waveform import (InputError, Record, Spectrum, crossings, integral_at, read_params,
                       read_record)

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SPICE   = ROOT / "spice"

CORNER_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                    "SIGNOFF_NETLIST")

# Pad parts of board.spice by element name, placed as subcircuits so that a
# block deck gets the board's own clamps without its traps and tank.
PAD_PARTS = {
    "board_pad_drv":  ("drv",  ("CPDRV", "VDNDRV", "XDNDRV", "VDPDRV", "XDPDRV")),
    "board_pad_tank": ("tank", ("CPTANK", "VDNTANK", "XDNTANK", "VDPTANK", "XDPTANK")),
}

# Lines of an ngspice log that void its run. A transient operating point
# counts, because it can leave a latch metastable or the bias reference off.
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|"
                     r"no such command|unable to open|undefined parameter|cannot open|"
                     r"too (few|many) parameters for subcircuit|unknown subckt|could not find|"
                     r"transient op started",
                     re.I | re.M)

BANK_STATES = ("bank_0", "bit0", "bit1", "bit2", "bit3", "bit4", "half")

PARAMETERS = ("vdd", "ron_p", "ron_n", "c_drv_ext", "e_front", "e_stage", "duty", "t_edge",
              "t_drv", "t_sample", "t_cmp", "c_tank_chip", "g_tank_chip", "c_bank_0", "g_bank_0",
              "c_bit0", "c_bit1", "c_bit2", "c_bit3", "c_bit4",
              "g_bit0", "g_bit1", "g_bit2", "g_bit3", "g_bit4",
              "c_half", "g_half", "p_static")

# --------------------------------------------------------------------------
# Measuring windows, as timed in the deck bodies
# --------------------------------------------------------------------------
STAGE_LOAD     = 10e-3
STAGE_PULLUP   = (20e-9, 120e-9)
STAGE_PULLDOWN = (170e-9, 270e-9)
PAD_EDGES      = ((5e-9, 30e-9), (30e-9, 55e-9))
POWER_START    = 210e-9
POWER_PERIODS  = 5
DRIVE_START    = 310e-9
TANK_START     = 150e-9
TANK_PERIODS   = 5


class SimulationError(RuntimeError):
    pass


# ==========================================================================
# Corner and decks
# ==========================================================================

def corner():
    missing = [name for name in CORNER_VARIABLES if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"corner environment lacks {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SimulationError(f"{name} {os.environ[name]}: no such file")
    return {"name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"])}


def board_params():
    return [line for line in (SPICE / "board.spice").read_text().splitlines()
            if line.lower().startswith(".param")]


def pad_library():
    lines = (SPICE / "board.spice").read_text().splitlines()
    elements = {line.split()[0].upper(): line for line in lines
                if line.strip() and line[0] not in "*.+"}
    text = board_params()
    for name, (node, parts) in PAD_PARTS.items():
        missing = [part for part in parts if part not in elements]
        if missing:
            raise SimulationError(f"board.spice lacks pad parts {', '.join(missing)}")
        text += [f".subckt {name} {node} vdd vss"] + [elements[part] for part in parts] + [".ends"]
    return "\n".join(text) + "\n"


def fsm_library():
    """trim_fsm.spice with the project root written in, as signoff does for a deck."""
    return (SPICE / "trim_fsm.spice").read_text().replace("$ROOT", str(ROOT))


INCLUDES = {
    "board": lambda folder: SPICE / "board.spice",
    "macro": lambda folder: SPICE / "coil_driver.spice",
    "clock": lambda folder: BENCHES / "clock.spice",
    "setup": lambda folder: BENCHES / "setup.spice",
    "drive": lambda folder: BENCHES / "drive_path.spice",
    "pads":  lambda folder: _written(folder / "board_parts.spice", pad_library()),
    "fsm":   lambda folder: _written(folder / "trim_fsm.spice", fsm_library()),
}


def _written(path, text):
    path.write_text(text)
    return path


def write_deck(folder, name, body, includes, extra=""):
    """Wrapper deck: title, corner header, cells, includes, body, and the
    header's parameters again so that the corner's values win over the
    board's defaults."""
    here = corner()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_params = [line for line in here["header"].read_text().splitlines()
                     if line.lower().startswith(".param")]
    lines = [f"dock-coil {name} at {here['name']}",
             f".include {here['header']}",
             f".include {here['netlist']}"]
    lines += [f".include {INCLUDES[kind](folder)}" for kind in includes]
    if extra:
        lines.append(f".include {_written(folder / f'{name}_stimulus.spice', extra)}")
    lines.append(f".include {BENCHES / body}")
    lines += header_params + [".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_deck(deck):
    """ngspice in batch mode, in the deck's folder, with its log beside it."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                              stderr=subprocess.STDOUT, env=os.environ.copy())
    text = log.read_text(errors="replace")
    found = FAILURE.search(text)
    if done.returncode != 0 or found:
        if found:
            start = text.rfind("\n", 0, found.start()) + 1
            end = text.find("\n", found.end())
            reason = text[start:end if end >= 0 else None].strip()[:200]
        else:
            reason = f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {reason}; see {log}")
    return text


# ==========================================================================
# Measurements
# ==========================================================================

def secant_resistance(record, name, window, current):
    """Voltage change across the window over the load current reached. This
    secant from 0 to 10 mA reads a quarter above the slope at zero on the
    pull-up, whose PMOS leaves its linear region well before 10 mA."""
    start, stop = record.at(name, np.array(window))
    return abs(start - stop) / current


def swing_capacitance(time, current, voltage, edges, smallest):
    """Charge over voltage for each edge window, averaged."""
    values = []
    for start, stop in edges:
        charge = float(np.diff(integral_at(time, current, np.array([start, stop])))[0])
        swing = float(np.interp(stop, time, voltage) - np.interp(start, time, voltage))
        if abs(swing) < smallest:
            raise InputError(f"edge from {start:.4g} s swings only {swing:.3g} V")
        values.append(charge / swing)
    return float(np.mean(values))


def energy_per_period(time, current, vdd, start, periods, period):
    stop = start + periods * period
    charge = float(np.diff(integral_at(time, current, np.array([start, stop])))[0])
    return vdd * charge / periods


def window_marker(time, start, stop, level):
    return np.where((time >= start) & (time <= stop), level, 0.0)


def duty(record, vdd, frequency, start):
    """DRV duty at mid-swing by the driver bench's own rule."""
    drv = record["drv"]
    marker = window_marker(record.time, start, record.stop, vdd)
    figures = driver_figures(Record(record.time, {"drv": drv, "carrier_win": marker}),
                             {"vdd": vdd, "f_carrier": frequency})
    return figures["duty_pct"] / 100


def edge_time(time, values, vdd, start, stop):
    """10 to 90 % time, rise and fall averaged. Each edge runs from the last
    crossing of its start level before mid-swing to the first crossing of
    its end level after it, so ringing at the rails is not counted twice."""
    low, middle, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    lows, low_sense = crossings(time, values, low)
    highs, high_sense = crossings(time, values, high)
    mids, mid_sense = crossings(time, values, middle)
    inside = (mids >= start) & (mids <= stop)
    rises, falls = [], []
    for when, sense in zip(mids[inside], mid_sense[inside]):
        before_low = lows[(lows < when) & (low_sense == sense)]
        before_high = highs[(highs < when) & (high_sense == sense)]
        after_low = lows[(lows > when) & (low_sense == sense)]
        after_high = highs[(highs > when) & (high_sense == sense)]
        if sense > 0 and before_low.size and after_high.size:
            rises.append(after_high[0] - before_low[-1])
        elif sense < 0 and before_high.size and after_low.size:
            falls.append(after_low[0] - before_high[-1])
    if not rises or not falls:
        raise InputError("no whole rising and falling edge in the window")
    return 0.5 * (float(np.mean(rises)) + float(np.mean(falls)))


def delays(time, reference, signal, levels, senses, start, stop, longest):
    """From each reference crossing in the window to the next signal
    crossing, both of the given senses. A delay over longest fails."""
    ref_times, ref_sense = crossings(time, reference, levels[0])
    sig_times, sig_sense = crossings(time, signal, levels[1])
    ref_times = ref_times[(ref_sense == senses[0]) & (ref_times >= start) & (ref_times <= stop)]
    sig_times = sig_times[sig_sense == senses[1]]
    found = []
    for when in ref_times:
        later = sig_times[sig_times > when]
        if later.size == 0:
            continue
        found.append(later[0] - when)
    if not found:
        raise InputError("no crossing pair in the window")
    found = np.array(found)
    if np.max(found) > longest:
        raise InputError(f"a delay of {np.max(found):.4g} s is over {longest:.4g} s")
    return found


def latest_before(time, reference, signal, levels, senses, start, stop):
    """From the latest reference crossing before each signal crossing in
    the window to that crossing."""
    ref_times, ref_sense = crossings(time, reference, levels[0])
    sig_times, sig_sense = crossings(time, signal, levels[1])
    ref_times = ref_times[ref_sense == senses[0]]
    sig_times = sig_times[(sig_sense == senses[1]) & (sig_times >= start) & (sig_times <= stop)]
    found = []
    for when in sig_times:
        earlier = ref_times[ref_times < when]
        if earlier.size:
            found.append(when - earlier[-1])
    if not found:
        raise InputError("no crossing pair in the window")
    return np.array(found)


def admittance(time, current, voltage, frequency, start, periods):
    """Fundamental current over fundamental voltage, as (C, G)."""
    current_c1 = Spectrum(time, current, frequency).coefficient(1, start, periods)
    voltage_c1 = Spectrum(time, voltage, frequency).coefficient(1, start, periods)
    if abs(voltage_c1) == 0:
        raise InputError("voltage has no fundamental")
    value = current_c1 / voltage_c1
    return float(value.imag) / (2 * math.pi * frequency), float(value.real)


def amplitude(time, values, frequency, start, periods):
    return abs(Spectrum(time, values, frequency).coefficient(1, start, periods))


# ==========================================================================
# Block figures
# ==========================================================================

def stage_figures(record, params):
    vdd = params["vdd"]
    return {"ron_p": secant_resistance(record, "out", STAGE_PULLUP, STAGE_LOAD),
            "ron_n": secant_resistance(record, "out", STAGE_PULLDOWN, STAGE_LOAD),
            "c_drv_ext": swing_capacitance(record.time, record["ipad"], record["drv"],
                                           PAD_EDGES, 0.9 * vdd)}


def power_figures(record, params):
    vdd, period = params["vdd"], 1 / params["f_carrier"]
    if np.ptp(record["drv"][record.time >= POWER_START]) < 0.9 * vdd:
        raise InputError("DRV does not swing in the energy window")
    return {"e_front": energy_per_period(record.time, record["ifront"], vdd, POWER_START,
                                         POWER_PERIODS, period),
            "e_stage": energy_per_period(record.time, record["istage"], vdd, POWER_START,
                                         POWER_PERIODS, period)}


def drive_figures(record, params):
    vdd, period = params["vdd"], 1 / params["f_carrier"]
    stop = record.stop - period
    middle = (vdd / 2, vdd / 2)
    t_drv = latest_before(record.time, record["clk40"], record["drv"], middle, (1, 1),
                          DRIVE_START, stop)
    if np.max(t_drv) > period / 2:
        raise InputError("DRV rises more than a CLK40 period after its edge")
    t_sample = delays(record.time, record["drv"], record["sclk"], middle, (1, 1),
                      DRIVE_START, stop, period)
    return {"duty": duty(record, vdd, params["f_carrier"], DRIVE_START),
            "t_edge": edge_time(record.time, record["drv"], vdd, DRIVE_START, stop),
            "t_drv": float(np.mean(t_drv)),
            "t_sample": float(np.mean(t_sample))}


def tank_figures(record, params):
    vdd, frequency = params["vdd"], params["f_carrier"]
    period = 1 / frequency
    time = record.time

    swing = amplitude(time, record["tank"], frequency, TANK_START, TANK_PERIODS)
    if not 0.9 < swing < 1.1:
        raise InputError(f"TANK amplitude {swing:.3g} V, not about 1 V")
    results = {}
    results["c_tank_chip"], results["g_tank_chip"] = admittance(
        time, record["ichip"], record["tank"], frequency, TANK_START, TANK_PERIODS)

    # TANK falling through VMID to ZC falling
    crossing = delays(time, record["tank"] - record["vmid"], record["zc"], (0.0, vdd / 2),
                      (-1, -1), TANK_START, record.stop - period / 2, period / 4)
    results["t_cmp"] = float(np.mean(crossing))

    banks = {state: admittance(time, record[f"i_{state}"], record[f"v_{state}"], frequency,
                               TANK_START, TANK_PERIODS) for state in BANK_STATES}
    base_c, base_g = banks["bank_0"]
    results["c_bank_0"], results["g_bank_0"] = base_c, base_g
    for state in BANK_STATES[1:]:
        results[f"c_{state}"] = banks[state][0] - base_c
        results[f"g_{state}"] = banks[state][1] - base_g
    return results


def static_figures(record, params):
    start = record.stop / 2
    charge = float(np.diff(integral_at(record.time, record["isup"],
                                       np.array([start, record.stop])))[0])
    return {"p_static": params["vdd"] * charge / (record.stop - start)}


# --------------------------------------------------------------------------
# Deck bodies: includes, saved columns, stop time and figures
# --------------------------------------------------------------------------
TANK_COLUMNS = (("tank", "vmid", "zc", "ichip") + tuple(f"v_{state}" for state in BANK_STATES)
                + tuple(f"i_{state}" for state in BANK_STATES))

DECKS = {
    "stage":  (("pads",),                 ("out", "drv", "ipad"),               300e-9,
               stage_figures),
    "power":  (("pads", "fsm", "clock"),  ("drv", "clk40", "ifront", "istage"), 470e-9,
               power_figures),
    "drive":  (("board", "clock", "fsm"), ("drv", "clk40", "sclk"),             670e-9,
               drive_figures),
    "tank":   (("pads", "fsm"),           TANK_COLUMNS,                         410e-9,
               tank_figures),
    "static": (("pads", "fsm"),           ("isup",),                            200e-9,
               static_figures),
}


def evaluate(folder, name):
    """Figures of one deck from the record and parameter file in folder."""
    _, columns, stop, figures = DECKS[name]
    folder = Path(folder)
    record = read_record(folder / f"{name}.dat", columns)
    params = read_params(folder / f"{name}.par", ("vdd", "f_carrier"))
    if record.stop < stop * (1 - 1e-6):
        raise InputError(f"{name} record stops at {record.stop:.4g} s of {stop:.4g} s")
    return figures(record, params)


def characterise(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = {"vdd": corner()["vdd"]}
    for name, (includes, _, _, _) in DECKS.items():
        run_deck(write_deck(folder, name, f"characterise_{name}.spice", includes))
        results |= evaluate(folder, name)
    missing = [name for name in PARAMETERS if name not in results]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)}")
    bad = [name for name in PARAMETERS if not math.isfinite(results[name])]
    if bad:
        raise SimulationError(f"non-finite {', '.join(bad)}")
    return {name: float(results[name]) for name in PARAMETERS}


# ==========================================================================
# Parameter file
# ==========================================================================

def write_parameters(path, values, where):
    lines = [f"# dock-coil model parameters at {where}"]
    lines += [f"{name} {values[name]:.6e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dockcoil.characterise")
    parser.add_argument("outfile")
    parser.add_argument("--folder", help="run folder, default $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise SimulationError("no run folder: give --folder or set SIGNOFF_DIR")
        values = characterise(Path(folder) / "characterise")
        here = corner()
        write_parameters(arguments.outfile, values,
                         f"{here['name']}, {here['vdd']:g} V, {here['temp']:g} C")
    except (SimulationError, InputError, OSError) as error:
        print(f"dockcoil.characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
