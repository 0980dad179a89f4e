# ==========================================================================
# qpsk.py    QPSK transmit figures from the whole-macro run
# ==========================================================================

import math

import numpy as np

from .figures import RECOVERY_SHARE, STEADY_PERIODS, SYMBOL_PERIODS, envelope, recovery, wrap_degrees
from .transistor_runs import (CLOCK_PERIOD, DATA_DELAY, RESET_EDGES, RESET_RELEASE, SYMBOL_EDGES,
                              clock_edge, data_source, run_body, stimulus, window_power_uw)
from .waveform import EDGE_SLACK, InputError, Spectrum, crossings, read_params, read_record

QPSK_COLUMNS = ("isup", "icoil", "data", "data_q", "drv")
QPSK_PARAMS  = ("vdd", "f_carrier")

# (DATA, DATA_Q) of each phase index, Gray coded
GRAY_PAIRS      = ((0, 0), (0, 1), (1, 1), (1, 0))
POINTS          = len(GRAY_PAIRS)
QUARTER_DEG     = 360.0 / POINTS
BITS_PER_SYMBOL = 2

# Index k delays every DRV edge by k quarter periods. Spectrum.coefficient
# integrates x exp(-j w t), so that lag reads as an angle 90 k degrees below
# the reference carrier's.
PHASE_SIGN = -1

# Every pair of consecutive phases once, so each step of 0, 90, 180 and 270
# deg comes four times, as in random data.
PATTERN = (0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0)

# The envelope reference is taken after 1.5 us of carrier, because 0.8 us
# from rest leaves a tuned tank at about 0.97 of its final amplitude.
CARRIER_EDGES = 60

# Below this length of the mean unit phasor the points cancel and give no
# common rotation to take out.
ROTATION_FLOOR = 1e-6


def ideal_degrees(index):
    return wrap_degrees(PHASE_SIGN * QUARTER_DEG * index)


# ==========================================================================
# Checks
# ==========================================================================

def phase_indices(symbols):
    """Sent symbols as a list of phase indices 0 to 3."""
    try:
        values = list(symbols)
        indices = [int(value) for value in values]
    except (TypeError, ValueError):
        raise InputError("symbols must be phase indices 0 to 3") from None
    if not indices:
        raise InputError("no symbols sent")
    for value, index in zip(values, indices):
        if isinstance(value, bool) or index != value or not 0 <= index < POINTS:
            raise InputError(f"symbol {value!r} is not a phase index 0 to {POINTS - 1}")
    return indices


def check_columns(record):
    if not np.all(np.isfinite(record.time)):
        raise InputError("record time is not finite")
    missing = [name for name in QPSK_COLUMNS if name not in record.columns]
    if missing:
        raise InputError(f"record has no columns {', '.join(missing)}")
    for name in QPSK_COLUMNS:
        if not np.all(np.isfinite(record[name])):
            raise InputError(f"column '{name}' holds a non-finite value")


def read_pairs(record, times, vdd):
    """(DATA, DATA_Q) at each time against vdd/2."""
    data = record.at("data", times) > vdd / 2
    data_q = record.at("data_q", times) > vdd / 2
    return [(int(bit), int(bit_q)) for bit, bit_q in zip(data, data_q)]


def check_run(record, params, symbols, first_change, symbol_s):
    """Phase indices of the sent symbols, once the record is found to hold
    the reference carrier at phase 0 and every symbol's Gray pair on the
    data pins, read mid-symbol."""
    indices = phase_indices(symbols)
    check_columns(record)
    missing = [name for name in QPSK_PARAMS if name not in params]
    if missing:
        raise InputError(f"missing parameters {', '.join(missing)}")
    vdd, frequency = params["vdd"], params["f_carrier"]
    if not (math.isfinite(frequency) and frequency > 0):
        raise InputError(f"carrier frequency is {frequency:g} Hz")
    period = 1 / frequency

    # Timing
    if not math.isfinite(first_change):
        raise InputError("first change is not finite")
    if not (math.isfinite(symbol_s) and symbol_s >= SYMBOL_PERIODS * period * (1 - EDGE_SLACK)):
        raise InputError("symbol is shorter than its decision periods")
    stop = first_change + len(indices) * symbol_s
    if record.stop < stop * (1 - 1e-12):
        raise InputError(f"record stops at {record.stop:.4g} s, before the last symbol "
                         f"ends at {stop:.4g} s")
    if (first_change - RESET_RELEASE) * frequency < STEADY_PERIODS - EDGE_SLACK:
        raise InputError("carrier window is shorter than its steady periods")
    reference_start = first_change - STEADY_PERIODS * period
    if reference_start < record.start:
        raise InputError("record starts after the reference carrier")

    # Data pins
    if read_pairs(record, [first_change - STEADY_PERIODS * period / 2], vdd) != [GRAY_PAIRS[0]]:
        raise InputError("DATA, DATA_Q are not at phase 0 over the reference carrier")
    middles = first_change + (np.arange(len(indices)) + 0.5) * symbol_s
    read = read_pairs(record, middles, vdd)
    sent = [GRAY_PAIRS[index] for index in indices]
    if read != sent:
        raise InputError(f"DATA, DATA_Q carry {read}, not the pattern {sent}")
    return indices


# ==========================================================================
# Constellation
# ==========================================================================

def reference_carrier(coil, first_change):
    """Coil fundamental over the steady periods that end at the first change."""
    c1 = coil.coefficient(1, first_change - STEADY_PERIODS * coil.period, STEADY_PERIODS)
    if abs(c1) == 0:
        raise InputError("coil current has no fundamental in the reference carrier")
    return complex(c1)


def symbol_angles(coil, reference, first_change, symbol_s, count, periods=SYMBOL_PERIODS):
    """Coil angle over the last periods of each symbol, in degrees from
    the reference phasor, wrapped to (-180, 180]."""
    ends = first_change + (np.arange(count) + 1) * symbol_s
    phasors = coil.coefficient(1, ends - periods * coil.period, periods)
    if np.any(np.abs(phasors) == 0):
        raise InputError("coil current has no fundamental in a symbol")
    return np.array([wrap_degrees(angle) for angle in np.angle(phasors / reference, deg=True)])


def common_rotation(angles, indices):
    """Circular mean of the received angles less their ideal points."""
    offsets = np.radians(np.asarray(angles) - PHASE_SIGN * QUARTER_DEG * np.asarray(indices))
    mean = np.mean(np.exp(1j * offsets))
    if abs(mean) < ROTATION_FLOOR:
        raise InputError("received points cancel and give no common rotation")
    return math.degrees(np.angle(mean))


def decide(angles, rotation):
    """Phase index of the ideal point nearest each angle less the rotation."""
    return [int(round(wrap_degrees(angle - rotation) / (PHASE_SIGN * QUARTER_DEG))) % POINTS
            for angle in angles]


def phase_errors(angles, indices, rotation):
    """Angles less the rotation and their ideal points, wrapped."""
    return np.array([wrap_degrees(angle - rotation - ideal_degrees(index))
                     for angle, index in zip(angles, indices)])


def constellation(record, params, symbols, first_change, symbol_s):
    """Phase indices of a checked run, the coil current's Spectrum, the
    reference phasor, each symbol's received angle and the common rotation."""
    indices = check_run(record, params, symbols, first_change, symbol_s)
    coil = Spectrum(record.time, record["icoil"], params["f_carrier"])
    reference = reference_carrier(coil, first_change)
    angles = symbol_angles(coil, reference, first_change, symbol_s, len(indices))
    return indices, coil, reference, angles, common_rotation(angles, indices)


def received_points(record, params, symbols, first_change, symbol_s):
    """Received angle of each symbol from the reference, and the common
    rotation, both in degrees."""
    _, _, _, angles, rotation = constellation(record, params, symbols, first_change, symbol_s)
    return angles, rotation


# ==========================================================================
# Envelope
# ==========================================================================

def phase_steps(indices):
    """Step at each symbol start in quarter periods, from phase 0 before
    the first symbol."""
    return [(index - previous) % POINTS for previous, index in zip([0] + indices[:-1], indices)]


def envelope_recovery(coil, record, indices, first_change, symbol_s):
    """Worst recovery time after the symbol starts that step the phase,
    whether every one recovered, and the number of steps."""
    times, values = envelope(coil, record)

    # Threshold from windows wholly inside the reference carrier. The first
    # symbol can step the phase, so windows that reach past the first change
    # are left out.
    half = coil.period / 2
    reference_start = first_change - STEADY_PERIODS * coil.period
    steady = (times - half >= reference_start) & (times + half <= first_change)
    if not steady.any():
        raise InputError("no envelope samples in the reference carrier")
    threshold = RECOVERY_SHARE * float(np.mean(values[steady]))

    # Recovery after each step
    starts = first_change + np.arange(len(indices)) * symbol_s
    stepped = starts[np.array(phase_steps(indices)) != 0]
    if stepped.size == 0:
        raise InputError("pattern holds no phase step")
    boundaries = np.append(stepped[1:], first_change + len(indices) * symbol_s)
    worst, unrecovered = 0.0, False
    for step, boundary in zip(stepped, boundaries):
        time, recovered = recovery(times, values, threshold, step, boundary, coil.period)
        worst = max(worst, time)
        unrecovered |= not recovered
    return worst, unrecovered, int(stepped.size)


# ==========================================================================
# Figures
# ==========================================================================

def qpsk_figures(record, params, symbols, first_change, symbol_s):
    indices, coil, reference, angles, rotation = constellation(record, params, symbols,
                                                               first_change, symbol_s)
    vdd, frequency = params["vdd"], params["f_carrier"]
    count = len(indices)
    figures = {"coil_pp_ma": 2 * abs(reference) * 1e3, "symbols": count}

    # Decisions
    decisions = decide(angles, rotation)
    figures["symbol_errors"] = sum(decided != index for decided, index in zip(decisions, indices))
    figures["common_rotation_deg"] = rotation

    # Phase over each symbol's last period
    last = symbol_angles(coil, reference, first_change, symbol_s, count, periods=1)
    errors = phase_errors(last, indices, rotation)
    worst = int(np.argmax(np.abs(errors)))
    figures["phase_error_deg"] = abs(float(errors[worst]))
    figures["phase_error_signed_deg"] = float(errors[worst])
    figures["phase_error_symbol"] = worst

    # Envelope recovery
    time, unrecovered, steps = envelope_recovery(coil, record, indices, first_change, symbol_s)
    figures["envelope_ns"] = time * 1e9
    figures["envelope_unrecovered"] = unrecovered
    figures["steps"] = steps

    # Power
    power_uw = window_power_uw(record, vdd, frequency, first_change, first_change + count * symbol_s)
    figures["power_uw"] = power_uw
    figures["energy_symbol_nj"] = power_uw * 1e-6 * symbol_s * 1e9
    figures["energy_bit_nj"] = figures["energy_symbol_nj"] / BITS_PER_SYMBOL
    return figures


# ==========================================================================
# Run
# ==========================================================================

def symbol_window(count):
    """First data change and stop of a run of count symbols."""
    first_change = clock_edge(RESET_EDGES - 1 + CARRIER_EDGES) + DATA_DELAY
    return first_change, first_change + count * SYMBOL_EDGES * CLOCK_PERIOD + 1e-9


def shortest_pulse(record, level, start, stop):
    times, _ = crossings(record.time, record["drv"], level)
    inside = times[(times >= start) & (times <= stop)]
    if inside.size < 2:
        raise InputError("DRV does not toggle in the symbol window")
    return float(np.min(np.diff(inside)))


def qpsk_run(folder, code, symbols=PATTERN):
    """The whole macro at a stored code with QPSK_EN high: the carrier, then
    the symbols, each as its Gray pair on DATA and DATA_Q."""
    indices = phase_indices(symbols)
    symbol = SYMBOL_EDGES * CLOCK_PERIOD
    first_change, stop = symbol_window(len(indices))
    sources = (data_source([GRAY_PAIRS[index][0] for index in indices], first_change),
               data_source([GRAY_PAIRS[index][1] for index in indices], first_change,
                           source="VDATAQ  dataq_s"),
               "VQPSK   qpsk_s 0      {vdd}")
    folder = run_body(folder, "model_run", stimulus(code, sources, stop))
    record = read_record(folder / "model_run.dat", QPSK_COLUMNS)
    params = read_params(folder / "model_run.par", QPSK_PARAMS)
    if record.stop < stop * (1 - 1e-6):
        raise InputError(f"model_run record stops at {record.stop:.4g} s of {stop:.4g} s")
    figures = qpsk_figures(record, params, indices, first_change, symbol)
    pulse = shortest_pulse(record, params["vdd"] / 2, first_change, stop)
    return figures | {"min_pulse_ns": pulse * 1e9, "code": code}
