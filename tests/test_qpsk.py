# ==========================================================================
# test_qpsk.py    QPSK figures on synthetic whole-macro records
# ==========================================================================

import math

import numpy as np
import pytest

from dockcoil import qpsk
from dockcoil.transistor_runs import RESET_RELEASE
from dockcoil.waveform import InputError, Record, read_record

VDD       = 1.8
FREQUENCY = 20e6
PERIOD    = 1 / FREQUENCY
OMEGA     = 2 * math.pi * FREQUENCY
SYMBOL    = 400e-9
FIRST     = RESET_RELEASE + 1.5e-6
EDGE      = 0.3e-9
AMPLITUDE = 7.5e-3
PHASE     = 0.7
COIL_LAG  = 6e-9
DIP       = 0.2
TAU       = 40e-9
I_QPSK    = 450e-6
I_CARRIER = 700e-6
PARAMS    = {"vdd": VDD, "f_carrier": FREQUENCY}

# Every pair of consecutive phase indices once
PATTERN = (0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0)
STEPS   = 12

# (DATA, DATA_Q) by phase index
PAIRS = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}


# ==========================================================================
# Synthetic record
# ==========================================================================

def random_grid(stop, seed=11, smallest=0.05e-9, largest=0.25e-9):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(2.4 * stop / (smallest + largest)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < stop]


def pin_knots(bits, first):
    """One data pin holding bits from first, 0.3 ns edges centred on each
    change. It holds its last level past the last knot."""
    times, values, level = [0.0], [0.0], 0.0
    for index, bit in enumerate(bits):
        middle = first + index * SYMBOL
        times += [middle - EDGE / 2, middle + EDGE / 2]
        values += [level, VDD * bit]
        level = VDD * bit
    return np.array(times), np.array(values)


def build(symbols=PATTERN, coil_symbols=None, pin_symbols=None, offsets=None, slips=None,
          taus=None, reference_shift=0.0, first=FIRST, tail=1e-9):
    """Synthetic QPSK run. From COIL_LAG after each change the coil is
    delayed by a quarter period for each phase index of coil_symbols and
    turned by offsets[index] degrees, and by slips[index] more over the
    symbol's last carrier period. At each phase step its amplitude
    restarts at DIP of full scale and closes with taus[index], TAU unless
    given. The carrier before the first symbol is turned by reference_shift
    degrees. Returns the record and the pieces (begin, tau, phase) of the
    steps."""
    coil_symbols = symbols if coil_symbols is None else coil_symbols
    pin_symbols = symbols if pin_symbols is None else pin_symbols
    offsets = offsets or {}
    slips = slips or {}
    taus = taus or {}
    count = len(symbols)
    end = first + count * SYMBOL
    stop = end + tail
    begins = first + np.arange(count) * SYMBOL + COIL_LAG
    slip_spans = [(first + (index + 1) * SYMBOL - PERIOD, first + (index + 1) * SYMBOL, degrees)
                  for index, degrees in slips.items()]

    # Grid holding every knot
    data_knots = pin_knots([PAIRS[k][0] for k in pin_symbols], first)
    q_knots = pin_knots([PAIRS[k][1] for k in pin_symbols], first)
    time = np.unique(np.concatenate((random_grid(stop), data_knots[0], q_knots[0], begins,
                                     [first, end, stop],
                                     [when for span in slip_spans for when in span[:2]])))
    time = time[time <= stop]

    # Delay and turn of each segment, the carrier first
    segment = np.searchsorted(begins, time, side="right")
    delays = np.array([0.0] + [k * PERIOD / 4 for k in coil_symbols])
    turns = np.radians([reference_shift] + [offsets.get(index, 0.0) for index in range(count)])
    delay, turn = delays[segment], turns[segment]
    for opening, closing, degrees in slip_spans:
        turn = turn + np.where((time >= opening) & (time < closing), math.radians(degrees), 0.0)

    # Amplitude, restarting at each step
    pieces = []
    amplitude = np.full_like(time, AMPLITUDE)
    for index, (previous, k) in enumerate(zip((0,) + tuple(coil_symbols[:-1]), coil_symbols)):
        if k == previous:
            continue
        begin, tau = begins[index], taus.get(index, TAU)
        after = time >= begin
        amplitude[after] = AMPLITUDE * (1 - (1 - DIP) * np.exp(-(time[after] - begin) / tau))
        pieces.append((begin, tau, PHASE + turns[index + 1] - OMEGA * delays[index + 1]))
    carrier = np.sin(OMEGA * (time - delay) + PHASE + turn)

    # Supply current, its own level over the symbols
    inside = (time >= first) & (time <= end)
    isup = np.where(inside, I_QPSK, I_CARRIER)
    isup = isup + 0.5e-3 * np.sin(OMEGA * time) + 0.2e-3 * np.sin(2 * OMEGA * time + 1)

    columns = {"isup": isup, "icoil": amplitude * carrier,
               "data": np.interp(time, *data_knots), "data_q": np.interp(time, *q_knots),
               "drv": np.where(carrier > 0, VDD, 0.0)}
    return Record(time, columns), pieces


def figures_of(record, symbols=PATTERN, first=FIRST):
    return qpsk.qpsk_figures(record, PARAMS, symbols, first, SYMBOL)


def exact_envelope(t, piece):
    """2|c1| over one period centred on t, for a window after the step."""
    begin, tau, phase = piece
    half = PERIOD / 2
    decay = np.exp(-(t - begin) / tau)
    u = half / tau
    a0 = DIP * AMPLITUDE
    mean = AMPLITUDE + (a0 - AMPLITUDE) * decay * math.sinh(u) / u
    p = 1 / tau + 2j * OMEGA
    ripple = ((a0 - AMPLITUDE) / PERIOD * decay * np.exp(-2j * OMEGA * t)
              * (np.exp(p * half) - np.exp(-p * half)) / p)
    return 2 * np.abs(mean * np.exp(2j * phase) - ripple)


def expected_recovery(piece):
    """Time from the symbol's change to the first 1 ns point back at 80 %."""
    begin = piece[0]
    grid = np.arange(math.ceil((begin + PERIOD / 2) / 1e-9), math.ceil((begin + SYMBOL) / 1e-9)) * 1e-9
    values = exact_envelope(grid, piece)
    back = np.flatnonzero(values >= 0.8 * 2 * AMPLITUDE)
    assert back.size
    return grid[back[0]] - (begin - COIL_LAG)


def expected_rotation(offsets, count=len(PATTERN)):
    turns = np.radians([offsets.get(index, 0.0) for index in range(count)])
    return math.degrees(np.angle(np.mean(np.exp(1j * turns))))


# ==========================================================================
# Map and sign
# ==========================================================================

def test_pattern_holds_every_pair():
    assert len(set(zip(PATTERN, PATTERN[1:]))) == 16
    steps = sum(k != previous for previous, k in zip((0,) + PATTERN[:-1], PATTERN))
    assert steps == STEPS


def test_gray_map_and_lag_sign():
    assert [qpsk.GRAY_PAIRS[k] for k in range(4)] == [PAIRS[k] for k in range(4)]
    assert [qpsk.ideal_degrees(k) for k in range(4)] == [0.0, -90.0, 180.0, 90.0]


def test_quarter_period_delay_reads_lower_angle():
    # The coil is delayed in time, not turned, so the sign comes from the
    # record itself.
    record, _ = build()
    angles, rotation = qpsk.received_points(record, PARAMS, PATTERN, FIRST, SYMBOL)
    expected = [(-90.0 * k + 180.0) % 360.0 - 180.0 for k in PATTERN]
    for angle, ideal in zip(angles, expected):
        assert abs(((angle - ideal) + 180.0) % 360.0 - 180.0) < 0.05
    assert rotation == pytest.approx(0.0, abs=0.02)
    assert qpsk.decide(angles, rotation) == list(PATTERN)


# ==========================================================================
# Figures
# ==========================================================================

def test_clean_pattern():
    record, pieces = build()
    figures = figures_of(record)
    assert figures["symbols"] == 17
    assert figures["symbol_errors"] == 0
    assert figures["common_rotation_deg"] == pytest.approx(0.0, abs=0.02)
    assert figures["phase_error_deg"] < 0.05
    assert figures["coil_pp_ma"] == pytest.approx(2 * AMPLITUDE * 1e3, rel=1e-3)
    assert figures["steps"] == STEPS
    assert figures["envelope_unrecovered"] is False
    worst = max(expected_recovery(piece) for piece in pieces)
    assert figures["envelope_ns"] == pytest.approx(worst * 1e9, abs=1.1)


def test_power_and_energy_per_bit():
    # 450 uA from 1.8 V is 810 uW, 0.324 nJ a symbol and 0.162 nJ a bit.
    record, _ = build()
    figures = figures_of(record)
    assert figures["power_uw"] == pytest.approx(810.0, rel=1e-4)
    assert figures["energy_symbol_nj"] == pytest.approx(0.324, rel=1e-4)
    assert figures["energy_bit_nj"] == pytest.approx(0.162, rel=1e-4)


@pytest.mark.parametrize("offset", [7.0, -7.0])
def test_phase_error_one_symbol(offset):
    # Symbol 9 sits at 180 deg, where the angle wraps. The other symbols
    # pull the common rotation offset/17 or so towards it.
    record, _ = build(offsets={9: offset})
    figures = figures_of(record)
    rotation = expected_rotation({9: offset})
    assert rotation == pytest.approx(offset / 17, abs=0.01)
    assert figures["common_rotation_deg"] == pytest.approx(rotation, abs=0.02)
    assert figures["phase_error_signed_deg"] == pytest.approx(offset - rotation, abs=0.05)
    assert figures["phase_error_deg"] == pytest.approx(abs(offset - rotation), abs=0.05)
    assert figures["phase_error_symbol"] == 9
    assert figures["symbol_errors"] == 0


def test_phase_error_over_last_period():
    # A 7 deg slip over the last period of symbol 5 turns its 4-period
    # decision angle by about 1.75 deg only.
    record, _ = build(slips={5: 7.0})
    figures = figures_of(record)
    decision = math.degrees(np.angle((3 + np.exp(1j * math.radians(7.0))) / 4))
    rotation = expected_rotation({5: decision})
    assert figures["common_rotation_deg"] == pytest.approx(rotation, abs=0.02)
    assert figures["phase_error_signed_deg"] == pytest.approx(7.0 - rotation, abs=0.05)
    assert figures["phase_error_symbol"] == 5


@pytest.mark.parametrize("order", [(3, 12), (12, 3)])
def test_worst_phase_error_either_order(order):
    offsets = {order[0]: 5.0, order[1]: -8.0}
    record, _ = build(offsets=offsets)
    figures = figures_of(record)
    rotation = expected_rotation(offsets)
    assert figures["phase_error_deg"] == pytest.approx(8.0 + rotation, abs=0.05)
    assert figures["phase_error_signed_deg"] == pytest.approx(-8.0 - rotation, abs=0.05)
    assert figures["phase_error_symbol"] == order[1]


def test_swapped_i_and_q():
    # The carrier follows DATA_Q as DATA and the other way round, so 90 and
    # 270 deg trade places. Eight of the symbols are at those points.
    swapped = {0: 0, 1: 3, 2: 2, 3: 1}
    record, _ = build(coil_symbols=[swapped[k] for k in PATTERN])
    figures = figures_of(record)
    assert figures["symbol_errors"] == 8


@pytest.mark.parametrize("shift", [90.0, -90.0])
def test_reference_off_by_a_quarter(shift):
    record, _ = build(reference_shift=shift)
    figures = figures_of(record)
    assert figures["common_rotation_deg"] == pytest.approx(-shift, abs=0.02)
    assert figures["symbol_errors"] == 0
    assert figures["phase_error_deg"] < 0.05


@pytest.mark.parametrize("taus", [{2: 90e-9, 10: 60e-9}, {2: 60e-9, 10: 90e-9}])
def test_envelope_worst_either_order(taus):
    record, pieces = build(taus=taus)
    figures = figures_of(record)
    slow = [piece for piece in pieces if piece[1] == 90e-9]
    assert len(slow) == 1
    # The one-period window and its ripple at twice the carrier put the
    # crossing a few ns after the amplitude's own.
    expected = expected_recovery(slow[0])
    assert expected == pytest.approx(90e-9 * math.log(4) + COIL_LAG, abs=8e-9)
    assert figures["envelope_ns"] == pytest.approx(expected * 1e9, abs=1.1)
    assert figures["envelope_unrecovered"] is False


def test_envelope_unrecovered():
    # Symbol 4 steps and so does symbol 5, 400 ns later, before a 600 ns
    # recovery ends.
    record, _ = build(taus={4: 600e-9})
    figures = figures_of(record)
    assert figures["envelope_unrecovered"] is True
    assert figures["envelope_ns"] == pytest.approx(SYMBOL * 1e9, abs=0.1)


# ==========================================================================
# Bad records
# ==========================================================================

def test_missing_column():
    record, _ = build()
    del record.columns["data_q"]
    with pytest.raises(InputError, match="data_q"):
        figures_of(record)


def test_missing_column_in_file(tmp_path):
    record, _ = build(symbols=(1, 2))
    names = [name if name != "icoil" else "icoil_x" for name in record.columns]
    data = np.column_stack([record.time] + list(record.columns.values()))
    np.savetxt(tmp_path / "qpsk.dat", data, fmt="% .10e", header=" ".join(["time"] + names),
               comments=" ")
    with pytest.raises(InputError, match="icoil"):
        read_record(tmp_path / "qpsk.dat", qpsk.QPSK_COLUMNS)


@pytest.mark.parametrize("name", ["icoil", "isup", "data", "drv"])
def test_non_finite_value(name):
    record, _ = build()
    record.columns[name][len(record.time) // 2] = math.nan
    with pytest.raises(InputError, match="non-finite"):
        figures_of(record)


def test_truncated_record():
    record, _ = build(tail=-SYMBOL / 2)
    with pytest.raises(InputError, match="stops"):
        figures_of(record)


def test_missing_parameter():
    record, _ = build()
    with pytest.raises(InputError, match="f_carrier"):
        qpsk.qpsk_figures(record, {"vdd": VDD}, PATTERN, FIRST, SYMBOL)


@pytest.mark.parametrize("damage", ["one_symbol", "swapped_pins", "q_stuck_low"])
def test_pins_without_the_pattern(damage):
    pin_symbols = list(PATTERN)
    if damage == "one_symbol":
        pin_symbols[7] = 2
    elif damage == "swapped_pins":
        pin_symbols = [{0: 0, 1: 3, 2: 2, 3: 1}[k] for k in PATTERN]
    record, _ = build(pin_symbols=pin_symbols)
    if damage == "q_stuck_low":
        record.columns["data_q"][:] = 0.0
    with pytest.raises(InputError, match="pattern"):
        figures_of(record)


def test_pins_off_phase_zero_over_reference():
    record, _ = build()
    record.columns["data"][record.time < FIRST - EDGE] = VDD
    with pytest.raises(InputError, match="phase 0"):
        figures_of(record)


@pytest.mark.parametrize("symbols", [[], [0, 4] * 8 + [0], [-1] + [0] * 16, [0.5] * 17, "01"])
def test_bad_symbol_list(symbols):
    record, _ = build()
    with pytest.raises(InputError, match="symbol"):
        figures_of(record, symbols=symbols)


def test_short_carrier():
    first = RESET_RELEASE + 8 * PERIOD
    record, _ = build(first=first)
    with pytest.raises(InputError, match="carrier window"):
        figures_of(record, first=first)


def test_no_phase_step():
    symbols = (0,) * 4
    record, _ = build(symbols=symbols)
    with pytest.raises(InputError, match="no phase step"):
        figures_of(record, symbols=symbols)
