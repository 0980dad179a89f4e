# ==========================================================================
# transistor_runs.py    Whole-macro runs beside the driver model
# ==========================================================================

from pathlib import Path

import numpy as np

from .characterise import run_deck, write_deck
from .figures import (DUTY_SKIP_PERIODS, PATH_PARAMS, SETTLED_SHARE, STEADY_PERIODS, TRIM_PERIODS,
                      odd_half_periods, residual_phase, settle_change)
from .waveform import EDGE_SLACK, InputError, Spectrum, read_params, read_record, whole_periods

# --------------------------------------------------------------------------
# Bench timing
# --------------------------------------------------------------------------
# CLK40 of clock.spice crosses mid-swing at 1.15 ns and every 25 ns after.
# RST_N rises 5 ns after the fourth of those crossings in both deck bodies.
# The power run's 0.8 us of carrier leaves the envelope within a few percent
# of its final value, not within 1 %, so the model must replay the same
# window rather than a settled tank.
CLOCK_FIRST   = 1.15e-9
CLOCK_PERIOD  = 25e-9
DATA_DELAY    = 5e-9
EDGE          = 0.3e-9
RESET_EDGES   = 4
SETTLE_EDGES  = 32
SYMBOL_EDGES  = 16
CODE_BITS     = 5

# From the operating point a tuned tank's envelope closes on its final value
# with 2Q/omega, about 120 ns, so the 1 % check between the last two 10-period
# windows needs about 1.5 us, and a detuned tank overshoots on the way. The
# run is 1.7 us long to leave margin.
APPLY_STOP    = 1.7e-6

# Power is taken on random data's statistics. From seed 1110110 the PRBS7
# reverses at 6 of 12 symbol starts, the first counted from the carrier's
# phase, in runs of one to three equal symbols. The link's tester uses it too.
PATTERN_SEED    = 0b1110110
PATTERN_SYMBOLS = 12

MODEL_COLUMNS = ("isup", "icoil", "data", "drv")
APPLY_COLUMNS = ("tank", "drv", "icoil")
MODEL_PARAMS  = ("vdd", "f_carrier")


def clock_edge(index):
    return CLOCK_FIRST + index * CLOCK_PERIOD


RESET_RELEASE = clock_edge(RESET_EDGES - 1) + DATA_DELAY


# ==========================================================================
# Stimulus
# ==========================================================================

def prbs7(seed, count):
    """Bits of the tester's PRBS7: each symbol is the top bit, then the
    register shifts in the exclusive-or of its top two bits."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be 1 to 127")
    state, bits = seed, []
    for _ in range(count):
        top = (state >> 6) & 1
        bits.append(top)
        state = ((state << 1) & 0x7F) | (top ^ ((state >> 5) & 1))
    return bits


def step_source(source, changes, level="{vdd}"):
    """PWL source, low from the start, that steps to each (time, bit) in
    turn with a 0.3 ns edge centred on the time. A bit equal to the one
    before adds no edge."""
    points, previous = ["0 0"], 0
    for middle, bit in changes:
        if bit == previous:
            continue
        points += [f"{middle - EDGE / 2:.6e} {level if previous else 0}",
                   f"{middle + EDGE / 2:.6e} {level if bit else 0}"]
        previous = bit
    return f"{source} 0      PWL(" + "  ".join(points) + ")"


def data_source(bits, first_change, level="{vdd}", source="VDATA   data_s"):
    """Data pin PWL, low until first_change and then one bit a symbol."""
    symbol = SYMBOL_EDGES * CLOCK_PERIOD
    changes = [(first_change + index * symbol, bit) for index, bit in enumerate(bits)]
    return step_source(source, changes, level)


# QPSK pins of a BPSK run
QPSK_LOW = ("VDATAQ  dataq_s 0      0", "VQPSK   qpsk_s 0      0")


def stimulus(code, sources, stop):
    if not 0 <= code < 1 << CODE_BITS:
        raise ValueError(f"code {code} is outside 0 to {(1 << CODE_BITS) - 1}")
    lines = [f".param set{bit} = {(code >> bit) & 1}" for bit in range(CODE_BITS)]
    lines += [f".param t_stop = {stop:.6e}", *sources]
    return "\n".join(lines) + "\n"


# ==========================================================================
# Figures
# ==========================================================================

def coil_pp_ma(record, frequency, stop, periods=STEADY_PERIODS):
    coil = Spectrum(record.time, record["icoil"], frequency)
    return 2 * abs(coil.coefficient(1, stop - periods / frequency, periods)) * 1e3


def window_power_uw(record, vdd, frequency, start, stop):
    """Mean supply power over the whole periods of the window, as the link
    bench takes it."""
    periods = whole_periods(start, stop, 1 / frequency)
    if periods < 1:
        raise InputError("power window is shorter than one period")
    supply = Spectrum(record.time, vdd * record["isup"], frequency)
    return supply.mean(start, periods) * 1e6


def carrier_halves(record, vdd, frequency, stop):
    """Odd DRV half periods of the carrier from reset release to stop,
    skipping its first periods as the duty cycle does."""
    start = RESET_RELEASE + DUTY_SKIP_PERIODS / frequency
    return odd_half_periods(record.time, record["drv"], vdd / 2, start, stop, 0.5 / frequency)


def check_data(record, bits, first_change, vdd):
    """DATA in the record must carry exactly the bits, read mid-symbol."""
    symbol = SYMBOL_EDGES * CLOCK_PERIOD
    middles = first_change + (np.arange(len(bits)) + 0.5) * symbol
    read = (record.at("data", middles) > vdd / 2).astype(int).tolist()
    if read != list(bits):
        raise InputError(f"DATA carries {read}, not the pattern {list(bits)}")


# ==========================================================================
# Runs
# ==========================================================================

INCLUDES = ("board", "macro", "fsm", "setup")


def run_body(folder, name, text):
    folder = Path(folder)
    deck = write_deck(folder, name, f"{name}.spice", INCLUDES, text)
    run_deck(deck)
    return deck.parent


def power_figures(folder, bits, bpsk_start, stop):
    """Figures of a finished model run from the files in folder."""
    folder = Path(folder)
    record = read_record(folder / "model_run.dat", MODEL_COLUMNS)
    params = read_params(folder / "model_run.par", MODEL_PARAMS)
    bpsk_stop = bpsk_start + len(bits) * SYMBOL_EDGES * CLOCK_PERIOD
    if record.stop < stop * (1 - 1e-6) or record.stop < bpsk_stop:
        raise InputError(f"model_run record stops at {record.stop:.4g} s of {stop:.4g} s")
    check_data(record, bits, bpsk_start, params["vdd"])
    frequency = params["f_carrier"]
    if (bpsk_start - RESET_RELEASE) * frequency < STEADY_PERIODS - EDGE_SLACK:
        raise InputError("carrier window is shorter than its steady periods")
    odd, judged = carrier_halves(record, params["vdd"], frequency, bpsk_start)
    return {"power_uw": window_power_uw(record, params["vdd"], frequency, bpsk_start, bpsk_stop),
            "coil_pp_ma": coil_pp_ma(record, frequency, bpsk_start),
            "carrier_odd_halves": odd, "carrier_halves": judged}


def power_run(folder, code, symbols=PATTERN_SYMBOLS, seed=PATTERN_SEED):
    if symbols < 1:
        raise ValueError("power run needs at least one symbol")
    bits = prbs7(seed, symbols)
    symbol = SYMBOL_EDGES * CLOCK_PERIOD
    bpsk_start = clock_edge(RESET_EDGES - 1 + SETTLE_EDGES) + DATA_DELAY
    bpsk_stop = bpsk_start + symbols * symbol
    stop = bpsk_stop + 1e-9
    sources = (data_source(bits, bpsk_start), *QPSK_LOW)
    folder = run_body(folder, "model_run", stimulus(code, sources, stop))
    return power_figures(folder, bits, bpsk_start, stop) | {
        "code": code, "seed": seed, "symbols": symbols, "bits": bits,
        "settle_periods": SETTLE_EDGES // 2,
        "carrier_start_s": RESET_RELEASE, "carrier_stop_s": bpsk_start,
        "bpsk_start_s": bpsk_start, "bpsk_stop_s": bpsk_stop, "symbol_s": symbol}


def apply_figures(folder, stop):
    """Figures of a finished apply run from the files in folder."""
    folder = Path(folder)
    record = read_record(folder / "apply_run.dat", APPLY_COLUMNS)
    params = read_params(folder / "apply_run.par", PATH_PARAMS)
    if record.stop < stop * (1 - 1e-6):
        raise InputError(f"apply_run record stops at {record.stop:.4g} s of {stop:.4g} s")
    frequency = params["f_carrier"]
    end = record.stop
    if (end - RESET_RELEASE) * frequency < 2 * TRIM_PERIODS:
        raise InputError("record holds too few carrier periods after the reset")
    change = settle_change(record, frequency, end)
    if abs(change) >= SETTLED_SHARE:
        raise InputError(f"tank not settled: its amplitude moved {change * 100:.2f} % "
                         f"over the last {TRIM_PERIODS} periods")
    signed = residual_phase(record, params, end)
    odd, judged = carrier_halves(record, params["vdd"], frequency, end)
    return {"phase_deg": abs(signed), "phase_signed_deg": signed,
            "coil_pp_ma": coil_pp_ma(record, frequency, end), "settle_pct": change * 100,
            "carrier_odd_halves": odd, "carrier_halves": judged}


def apply_run(folder, code, stop=APPLY_STOP):
    folder = run_body(folder, "apply_run", stimulus(code, ["VDATA   data_s 0      0"], stop))
    return apply_figures(folder, stop) | {"code": code}
