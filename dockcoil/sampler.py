# ==========================================================================
# sampler.py    Quadrature sampler bench, PD decision against ZC's edge
# ==========================================================================

import os
import sys
from pathlib import Path

import numpy as np

from .characterise import SimulationError, run_deck, write_deck
from .figures import LOGIC_SHARE
from .model import spice_number
from .report import figures_main
from .waveform import InputError, crossings, read_params, read_record

COLUMNS = ("clk40", "zc", "pd", "sclk")
PARAMS  = ("vdd", "f_carrier", "step_cap", "reltol")
INCLUDES = ("pads", "clock", "fsm")

EDGE = 0.3e-9

# --------------------------------------------------------------------------
# Sweep
# --------------------------------------------------------------------------
# A first short run finds SCLK. The sweep then moves ZC's falling edge from
# 5 ns before to 5 ns after SCLK in coarse steps, and through the decision
# in fine steps twice, up and down, so that each fine offset meets the flop
# after both a 0 and a 1.
FIND_STOP   = 420e-9
SWEEP_START = 330e-9
COARSE      = np.round(np.arange(-5.0, 5.0 + 1e-9, 0.5), 6) * 1e-9
FINE        = np.round(np.arange(-0.2, 0.2 + 1e-9, 0.02), 6) * 1e-9
FINE_PASSES = 2

# SCLK is locked to CLK40, so its period may wander only by the step.
PERIOD_SLACK = 0.1e-9


# ==========================================================================
# Stimulus
# ==========================================================================

def sweep_offsets():
    passes = [FINE if index % 2 == 0 else FINE[::-1] for index in range(FINE_PASSES)]
    return np.concatenate([COARSE] + passes)


def zc_source(falls, period, level="{vdd}"):
    """ZC high, falling at each given time and rising half a period later,
    with 0.3 ns edges centred on each change."""
    points = ["0 " + level]
    for fall in falls:
        for middle, before, after in ((fall, level, "0"), (fall + period / 2, "0", level)):
            points += [f"{middle - EDGE / 2:.6e} {before}", f"{middle + EDGE / 2:.6e} {after}"]
    return "VZCS    zc_s   0      PWL(" + "  ".join(points) + ")"


def stimulus(source, stop, step_cap, reltol):
    return "\n".join([f".param t_stop = {stop:.6e}", f".param step_cap = {step_cap:.6e}",
                      f".param reltol = {reltol:.6e}", source]) + "\n"


# ==========================================================================
# Figures
# ==========================================================================

def sclk_edges(record, level, start):
    times, sense = crossings(record.time, record["sclk"], level)
    return times[(sense > 0) & (times >= start)]


def next_edges(record, level, period, start, count):
    """count SCLK rising edges from the first one after start, extrapolated
    from the found run, whose edges must be one period apart."""
    found = sclk_edges(record, level, 0.0)
    found = found[found >= found[0] + period] if found.size else found
    if found.size < 3:
        raise InputError("SCLK has fewer than three rising edges in the first run")
    spacing = np.diff(found)
    if np.max(np.abs(spacing - period)) > PERIOD_SLACK:
        raise InputError(f"SCLK edges are {np.min(spacing):.4g} to {np.max(spacing):.4g} s apart, "
                         f"not one period")
    first = found[-1] + np.ceil((start - found[-1]) / period) * period
    return first + np.arange(count) * period


def votes(record, level, period, start):
    """For each SCLK rising edge after start with a ZC falling crossing
    within a quarter period: ZC's offset from SCLK, PD half a period later
    (None between the logic levels), SCLK to the next PD crossing, and
    CLK40's latest falling crossing before SCLK."""
    vdd = 2 * level
    edges = sclk_edges(record, level, start)
    edges = edges[edges + period / 2 <= record.stop]
    zc_times, zc_sense = crossings(record.time, record["zc"], level)
    falls = zc_times[zc_sense < 0]
    pd_times, _ = crossings(record.time, record["pd"], level)
    clock_times, clock_sense = crossings(record.time, record["clk40"], level)
    clock_falls = clock_times[clock_sense < 0]
    rows = []
    for edge in edges:
        near = falls[np.abs(falls - edge) <= period / 4]
        if near.size != 1:
            continue
        value = float(record.at("pd", edge + period / 2))
        read = None if LOGIC_SHARE * vdd < value < (1 - LOGIC_SHARE) * vdd else int(value > level)
        later = pd_times[(pd_times > edge) & (pd_times < edge + period / 2)]
        earlier = clock_falls[clock_falls < edge]
        if earlier.size == 0:
            raise InputError("no CLK40 falling edge before SCLK")
        rows.append((near[0] - edge, read, later[0] - edge if later.size else None,
                     edge - earlier[-1]))
    if not rows:
        raise InputError("no SCLK edge has a ZC falling crossing near it")
    return rows


def decision(rows):
    """Decision offset, the window of offsets that read both ways, and the
    spread of reads. An undecided read counts on both sides."""
    zeros = [offset for offset, read, _, _ in rows if read in (0, None)]
    ones = [offset for offset, read, _, _ in rows if read in (1, None)]
    if not zeros or not ones:
        raise InputError("PD reads the same at every offset of the sweep")
    highest_zero, lowest_one = max(zeros), min(ones)
    offsets = np.array([offset for offset, _, _, _ in rows])
    if not (offsets.min() < lowest_one and highest_zero < offsets.max()):
        raise InputError("the decision lies at the end of the sweep")
    return (highest_zero + lowest_one) / 2, max(0.0, highest_zero - lowest_one)


def sampler_figures(rows, fine_step):
    offset, window = decision(rows)
    delays = np.array([row[3] for row in rows])
    changed = [row[2] for row in rows if row[2] is not None]
    if not changed:
        raise InputError("PD never crosses after SCLK")
    undecided = sum(row[1] is None for row in rows)
    return {"decision_offset_ns": offset * 1e9,
            "window_ns": window * 1e9,
            "resolution_ns": fine_step * 1e9,
            "clk40_to_decision_ns": (float(np.mean(delays)) + offset) * 1e9,
            "clk40_to_sclk_ns": float(np.mean(delays)) * 1e9,
            "sclk_spread_ns": float(np.ptp(delays)) * 1e9,
            "clock_to_pd_ns": float(np.max(changed)) * 1e9,
            "undecided_reads": undecided,
            "votes": len(rows)}


def evaluate(folder, name):
    folder = Path(folder)
    record = read_record(folder / f"{name}.dat", COLUMNS)
    params = read_params(folder / f"{name}.par", PARAMS)
    return record, params


# ==========================================================================
# Bench
# ==========================================================================

def sampler_bench(folder, step_cap, reltol):
    folder = Path(folder)
    find = folder / "find"
    write_deck_run(find, zc_source([], 50e-9), FIND_STOP, step_cap, reltol)
    record, params = evaluate(find, "quad_sampler")
    period, level = 1 / params["f_carrier"], params["vdd"] / 2

    offsets = sweep_offsets()
    edges = next_edges(record, level, period, SWEEP_START, offsets.size)
    stop = edges[-1] + period
    sweep = folder / "sweep"
    write_deck_run(sweep, zc_source(edges + offsets, period), stop, step_cap, reltol)
    record, params = evaluate(sweep, "quad_sampler")
    rows = votes(record, level, period, SWEEP_START - period / 4)
    if len(rows) != offsets.size:
        raise InputError(f"{len(rows)} of {offsets.size} swept periods could be read")
    return sampler_figures(rows, FINE[1] - FINE[0]) | {"step_cap_ns": params["step_cap"] * 1e9,
                                                        "reltol": params["reltol"]}


def write_deck_run(folder, source, stop, step_cap, reltol):
    run_deck(write_deck(folder, "quad_sampler", "quad_sampler.spice", INCLUDES,
                        stimulus(source, stop, step_cap, reltol)))


def main(argv=None):
    def compute():
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SimulationError("SIGNOFF_DIR is not set")
        step = spice_number(os.environ.get("SIGNOFF_STEP_CAP", "20p"))
        reltol = spice_number(os.environ.get("SIGNOFF_RELTOL", "1e-4"))
        return sampler_bench(folder, step, reltol)

    return figures_main("dockcoil.sampler", compute, (SimulationError, InputError, OSError))


if __name__ == "__main__":
    sys.exit(main())
