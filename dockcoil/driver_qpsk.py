# ==========================================================================
# driver_qpsk.py    DRV pulses through QPSK steps and mode changes
# ==========================================================================

import os
import sys
from pathlib import Path

import numpy as np

from .characterise import SimulationError, run_deck, write_deck
from .figures import DUTY_SKIP_PERIODS, duty_cycle
from .qpsk import GRAY_PAIRS, PATTERN, QUARTER_DEG
from .report import figures_main
from .transistor_runs import CLOCK_PERIOD, clock_edge, step_source
from .waveform import InputError, crossings, read_params, read_record

COLUMNS  = ("drv", "rst_n", "tx_en", "trim_en", "qpsk_en", "data", "data_q")
PARAMS   = ("vdd", "f_carrier", "step_cap")
INCLUDES = ("board", "clock", "drive")
PINS     = {"rst_n": "VRST    rst_s", "tx_en": "VTX     tx_s", "trim_en": "VTRIM   trim_s",
            "qpsk_en": "VQPSK   qpsk_s", "data": "VDATA   data_s", "data_q": "VDATAQ  dataq_s"}

# --------------------------------------------------------------------------
# Schedule, in CLK40 rising edges
# --------------------------------------------------------------------------
# Every change comes either 5 ns after a rising edge, as the tester's do, or
# 5 ns after a falling edge, so that each half of the phase state meets it.
# Each event is held for 4 edges, two carrier periods.
OFFSETS       = (5e-9, 17.5e-9)
HOLD_EDGES    = 4
RESET_EDGE    = 3
TX_EDGE       = 7
QPSK_EDGE     = 8
STEPS_EDGE    = 20
DUTY_EDGES    = 16
MODE_PHASES   = (1, 3)
MODE_PINS     = ("qpsk_en", "trim_en", "tx_en")

# A step, or a mode change, is judged on the pulses that start from the last
# DRV crossing before it to this long after it. That holds the half period
# that it stretches and leaves out the next event's, 100 ns later.
JUDGED_AFTER = 50e-9


PARTS = ("steps", "modes")


def schedule(part):
    """Pin changes as (time, pin, level), the steps as (time, from, to) in
    phase indices, the mode changes as (time, pin, phase index), the window
    of the held 90 deg carrier for the duty cycle, and the end. The steps
    part holds every step and the held carrier, the modes part the mode
    pins."""
    if part not in PARTS:
        raise InputError(f"no schedule part {part!r}")
    changes, steps, modes, duty = [], [], [], None

    def at(edge, offset, pin, level):
        changes.append((clock_edge(edge) + offset, pin, level))

    at(RESET_EDGE, OFFSETS[0], "rst_n", 1)
    at(TX_EDGE, OFFSETS[0], "tx_en", 1)
    at(QPSK_EDGE, OFFSETS[0], "qpsk_en", 1)
    edge, phase = STEPS_EDGE, 0

    def send(offset, index):
        nonlocal phase
        for pin, level in zip(("data", "data_q"), GRAY_PAIRS[index]):
            at(edge, offset, pin, level)
        steps.append((clock_edge(edge) + offset, phase, index))
        phase = index

    # every step from every phase, then a held 90 deg carrier
    if part == "steps":
        for offset in OFFSETS:
            for index in PATTERN:
                send(offset, index)
                edge += HOLD_EDGES
        send(OFFSETS[0], 1)
        duty = (clock_edge(edge + HOLD_EDGES), clock_edge(edge + HOLD_EDGES + DUTY_EDGES))
        edge += 2 * HOLD_EDGES + DUTY_EDGES
        return changes, steps, modes, duty, clock_edge(edge)

    # each mode pin at 90 and 270 deg, and back
    for index in MODE_PHASES:
        for offset in OFFSETS:
            send(offset, index)
            edge += HOLD_EDGES
            for pin in MODE_PINS:
                active = 1 if pin == "trim_en" else 0
                at(edge, offset, pin, active)
                modes.append((clock_edge(edge) + offset, pin, index))
                edge += HOLD_EDGES
                at(edge, offset, pin, 1 - active)
                edge += HOLD_EDGES
            send(offset, 0)
            edge += HOLD_EDGES
    return changes, steps, modes, duty, clock_edge(edge)


def pin_sources(changes):
    """One PWL source a pin, low from the start, with 0.3 ns edges centred on
    each change."""
    ordered = sorted(changes)
    return [step_source(source, [(time, level) for time, name, level in ordered if name == pin])
            for pin, source in PINS.items()]


# ==========================================================================
# Figures
# ==========================================================================

def pulses_after(times, change, stop):
    """DRV pulses that run from the last crossing before change to
    JUDGED_AFTER after it, each to its own end. A pulse that has not ended
    by stop, the record's end, counts with its length so far, so a DRV
    that stops toggling is judged too."""
    before = np.nonzero(times <= change)[0]
    if before.size == 0:
        raise InputError(f"DRV has not toggled before {change:.4g} s")
    following = times[before[-1]:]
    starts = following[following <= change + JUDGED_AFTER]
    ends = np.append(following[1:], stop)[:starts.size]
    return ends - starts


def driver_qpsk_figures(record, params, part, steps, modes, duty):
    level = params["vdd"] / 2
    times, sense = crossings(record.time, record["drv"], level)
    figures = {}

    # Every pulse once the carrier runs
    first = steps[0][0] - DUTY_SKIP_PERIODS / params["f_carrier"]
    judged = times[times >= first]
    if judged.size < 2:
        raise InputError("DRV does not toggle after the carrier starts")
    figures["min_pulse_ns"] = float(np.min(np.diff(judged))) * 1e9

    if part == "modes":
        return figures | mode_figures(times, record.stop, modes)

    # Steps, by their size, the stretched half period and the shortest pulse
    for size in (0, 1, 2, 3):
        chosen = [time for time, old, new in steps if (new - old) % len(GRAY_PAIRS) == size]
        if not chosen:
            raise InputError(f"no step of {size * QUARTER_DEG:.0f} deg in the schedule")
        widths = np.concatenate([pulses_after(times, time, record.stop) for time in chosen])
        name = f"step_{size * QUARTER_DEG:.0f}"
        figures[f"{name}_longest_ns"] = float(np.max(widths)) * 1e9
        figures[f"{name}_shortest_ns"] = float(np.min(widths)) * 1e9

    figures["duty_90_pct"] = duty_cycle(times, sense, *duty) * 100
    return figures


def mode_figures(times, stop, modes):
    """Shortest pulse after each mode pin's change at 90 and 270 deg."""
    figures = {}
    for pin in MODE_PINS:
        for index in MODE_PHASES:
            chosen = [time for time, name, phase in modes if name == pin and phase == index]
            if not chosen:
                raise InputError(f"no change of {pin} at phase {index} in the schedule")
            widths = np.concatenate([pulses_after(times, time, stop) for time in chosen])
            figures[f"{pin}_{index * QUARTER_DEG:.0f}_shortest_ns"] = float(np.min(widths)) * 1e9
    return figures


# ==========================================================================
# Bench
# ==========================================================================

def driver_qpsk_bench(folder, part):
    changes, steps, modes, duty, end = schedule(part)
    stop = end + HOLD_EDGES * CLOCK_PERIOD
    stimulus = "\n".join([f".param t_stop = {stop:.6e}", *pin_sources(changes)]) + "\n"
    deck = write_deck(folder, "driver_qpsk", "driver_qpsk.spice", INCLUDES, stimulus)
    run_deck(deck)
    record = read_record(deck.parent / "driver_qpsk.dat", COLUMNS)
    params = read_params(deck.parent / "driver_qpsk.par", PARAMS)
    if record.stop < stop * (1 - 1e-6):
        raise InputError(f"driver_qpsk record stops at {record.stop:.4g} s of {stop:.4g} s")
    check_pins(record, params["vdd"], changes)
    return driver_qpsk_figures(record, params, part, steps, modes, duty) | {
        "step_cap_ns": params["step_cap"] * 1e9}


def check_pins(record, vdd, changes):
    """Each pin must hold its scheduled level 1 ns after each change."""
    for time, pin, level in changes:
        if (record.at(pin, [time + 1e-9])[0] > vdd / 2) != bool(level):
            raise InputError(f"{pin} is not {level} after {time:.4g} s")


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv

    def compute():
        folder = os.environ.get("SIGNOFF_DIR")
        if len(arguments) != 1 or arguments[0] not in PARTS:
            raise InputError(f"give one part of {', '.join(PARTS)}")
        if not folder:
            raise SimulationError("SIGNOFF_DIR is not set")
        return driver_qpsk_bench(Path(folder), arguments[0])

    return figures_main("dockcoil.driver_qpsk", compute, (SimulationError, InputError, OSError))


if __name__ == "__main__":
    sys.exit(main())
