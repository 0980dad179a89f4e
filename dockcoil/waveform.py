# ==========================================================================
# waveform.py    ngspice records, windows and Fourier sums
# ==========================================================================

import math
from pathlib import Path

import numpy as np

MIN_ROWS = 10


# Marker edges are interpolated on the simulator's grid, so a window can come
# out a few picoseconds short of its whole symbols or periods.
EDGE_SLACK = 1e-3


class InputError(ValueError):
    pass


# ==========================================================================
# Files
# ==========================================================================

def read_params(path, names):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise InputError(f"{path}:{number}: expected 'name value'")
        try:
            value = float(fields[1])
        except ValueError:
            raise InputError(f"{path}:{number}: value is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{path}:{number}: value is not finite")
        params[fields[0]] = value
    missing = [name for name in names if name not in params]
    if missing:
        raise InputError(f"{path}: missing parameters {', '.join(missing)}")
    return params


class Record:
    def __init__(self, time, columns):
        self.time = np.asarray(time, dtype=float)
        self.columns = {name: np.asarray(values, dtype=float)
                        for name, values in columns.items()}

    def __getitem__(self, name):
        return self.columns[name]

    @property
    def start(self):
        return float(self.time[0])

    @property
    def stop(self):
        return float(self.time[-1])

    def at(self, name, t):
        return np.interp(t, self.time, self.columns[name])


def read_record(path, names):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise InputError(f"{path}: empty file")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise InputError(f"{path}: header must start with 'time'")
    if len(set(header)) != len(header):
        raise InputError(f"{path}: repeated column names")
    missing = [name for name in names if name not in header]
    if missing:
        raise InputError(f"{path}: missing columns {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise InputError(f"{path}:{number}: {len(fields)} fields, "
                             f"header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputError(f"{path}:{number}: not a number") from None
    if len(rows) < MIN_ROWS:
        raise InputError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise InputError(f"{path}: time does not increase")
    return Record(time, {name: data[:, header.index(name)] for name in names})


# ==========================================================================
# Crossings and windows
# ==========================================================================

def crossings(time, values, level):
    """Interpolated times where values pass level, with +1 rising, -1 falling."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    x0, x1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    times = t0 + (level - x0) * (t1 - t0) / (x1 - x0)
    sense = np.where(above[index + 1], 1, -1)
    return times, sense


def marker_window(record, name, level):
    values = record[name]
    times, sense = crossings(record.time, values, level)
    if values[0] > level:
        start = record.start
    else:
        rising = times[sense > 0]
        if rising.size == 0:
            raise InputError(f"window '{name}' never opens")
        start = float(rising[0])
    falling = times[(sense < 0) & (times > start)]
    stop = float(falling[0]) if falling.size else record.stop
    if stop <= start:
        raise InputError(f"window '{name}' is empty")
    return start, stop


# ==========================================================================
# Fourier sums on the piecewise-linear record
# ==========================================================================

def _segment_weights(theta):
    """Weights of x0 and x1 in the integral of a linear segment times
    exp(-j theta u) over u in [0, 1]."""
    c = -1j * theta
    small = np.abs(theta) < 0.05
    safe = np.where(small, 1.0, c)
    exp = np.exp(safe)
    second = (exp * (1 / safe - 1 / safe**2) + 1 / safe**2)
    first = (exp - 1) / safe - second

    # Series near zero, where the closed form cancels.
    series_first = np.zeros_like(c)
    series_second = np.zeros_like(c)
    term = np.ones_like(c)
    for k in range(10):
        if k:
            term = term * c / k
        series_first += term / ((k + 1) * (k + 2))
        series_second += term / (k + 2)
    first = np.where(small, series_first, first)
    second = np.where(small, series_second, second)
    return first, second


class Spectrum:
    """Running integrals F(t) of x(t) exp(-j n w t), absolute time."""

    def __init__(self, time, values, frequency):
        self.time = np.asarray(time, dtype=float)
        self.values = np.asarray(values, dtype=float)
        self.frequency = float(frequency)
        self.period = 1.0 / self.frequency
        self._running = {}

    def _omega(self, harmonic):
        return 2 * math.pi * self.frequency * harmonic

    def _pieces(self, t0, x0, t1, x1, harmonic):
        width = t1 - t0
        omega = self._omega(harmonic)
        first, second = _segment_weights(omega * width)
        return width * np.exp(-1j * omega * t0) * (x0 * first + x1 * second)

    def _table(self, harmonic):
        if harmonic not in self._running:
            t, x = self.time, self.values
            pieces = self._pieces(t[:-1], x[:-1], t[1:], x[1:], harmonic)
            self._running[harmonic] = np.concatenate(([0j], np.cumsum(pieces)))
        return self._running[harmonic]

    def integral(self, harmonic, t):
        # Window ends rounded a few ulps past the record are taken as its ends.
        slack = 1e-12 * max(abs(self.time[0]), abs(self.time[-1]))
        t = np.asarray(t, dtype=float)
        if np.any(t < self.time[0] - slack) or np.any(t > self.time[-1] + slack):
            raise InputError("Fourier window reaches outside the record")
        t = np.clip(t, self.time[0], self.time[-1])
        table = self._table(harmonic)
        index = np.clip(np.searchsorted(self.time, t, side="right") - 1,
                        0, self.time.size - 2)
        t0 = self.time[index]
        x0 = self.values[index]
        xt = np.interp(t, self.time, self.values)
        return table[index] + self._pieces(t0, x0, t, xt, harmonic)

    def coefficient(self, harmonic, start, periods):
        """c_n = 2/(N T) times the integral over N whole periods from start."""
        if periods < 1 or int(periods) != periods:
            raise InputError("Fourier sum needs a whole number of periods")
        start = np.asarray(start, dtype=float)
        span = periods * self.period
        total = self.integral(harmonic, start + span) - self.integral(harmonic, start)
        return 2 * total / span

    def mean(self, start, periods):
        return float(np.real(self.coefficient(0, start, periods))) / 2


def whole_periods(start, stop, period):
    return int(math.floor((stop - start) / period + EDGE_SLACK))


# ==========================================================================
# Window averages
# ==========================================================================

def integral_at(time, values, t):
    """Integral of the piecewise-linear record from its start to each t."""
    t = np.asarray(t, dtype=float)
    if np.any(t < time[0]) or np.any(t > time[-1]):
        raise InputError("average window reaches outside the record")
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, t, side="right") - 1, 0, time.size - 2)
    xt = np.interp(t, time, values)
    return running[index] + (t - time[index]) * (values[index] + xt) / 2


def cycle_means(time, values, reference, level, shortest):
    """Mean of values over each cycle of reference, from one rising crossing
    to the next at least shortest later. A charge that depends on the
    reference alone cancels, so a junction's displacement current averages
    out over the cycles of its own voltage and its conduction stays."""
    times, sense = crossings(time, reference, level)
    starts = []
    for when in times[sense > 0]:
        if not starts or when - starts[-1] >= shortest:
            starts.append(when)
    if len(starts) < 2:
        raise InputError("reference has no whole cycle")
    starts = np.array(starts)
    totals = integral_at(time, values, starts)
    return np.diff(totals) / np.diff(starts)
