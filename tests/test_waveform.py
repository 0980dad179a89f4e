# ==========================================================================
# test_waveform.py    Record reading, crossings and Fourier sums
# ==========================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from dockcoil.waveform import (InputError, Spectrum, crossings, cycle_means, marker_window,
                               read_params, read_record)

CASES     = Path(__file__).parent / "cases"
FREQUENCY = 20e6
PERIOD    = 1 / FREQUENCY


def random_grid(stop, seed, largest=0.1e-9):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.05 * largest, largest, int(2.2 * stop / largest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_record(path, time, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [columns[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")


# ==========================================================================
# Real ngspice output
# ==========================================================================

def test_reads_ngspice_wrdata():
    record = read_record(CASES / "ngspice_wrdata_small.dat", ("tank", "drv", "icoil"))
    assert record.time.size == 1029
    assert record.stop == pytest.approx(100e-9)
    assert np.ptp(np.diff(record.time)) > 5e-11

    tank = Spectrum(record.time, record["tank"], FREQUENCY).coefficient(1, 0.0, 2)
    assert abs(tank) == pytest.approx(0.5, rel=1e-3)
    assert math.degrees(np.angle(tank)) == pytest.approx(-90, abs=0.1)

    # 50 % square of 1.8 V with 0.3 ns edges, first rising edge at 0
    drive = Spectrum(record.time, record["drv"], FREQUENCY).coefficient(1, 0.0, 2)
    edge = math.pi * FREQUENCY * 0.3e-9
    expected = 2 * 1.8 / math.pi * math.sin(edge) / edge
    assert abs(drive) == pytest.approx(expected, rel=1e-3)


def test_reads_ngspice_par():
    params = read_params(CASES / "ngspice_wrdata_small.par", ("vdd", "f_carrier"))
    assert params == {"vdd": 1.8, "f_carrier": 20e6}


# ==========================================================================
# Fourier sums
# ==========================================================================

def test_fourier_on_random_grid():
    time = random_grid(2e-6, seed=1)
    phase1, phase3 = math.radians(37), math.radians(-110)
    omega = 2 * math.pi * FREQUENCY
    values = (0.3 + 7e-3 * np.sin(omega * time + phase1)
              + 2e-4 * np.sin(3 * omega * time + phase3))
    spectrum = Spectrum(time, values, FREQUENCY)

    # Start off the grid, so the ends are interpolated
    c1 = spectrum.coefficient(1, 0.3337e-6, 10)
    c3 = spectrum.coefficient(3, 0.3337e-6, 10)
    assert abs(c1) == pytest.approx(7e-3, rel=1e-3)
    assert abs(c3) == pytest.approx(2e-4, rel=1e-3)

    # sin(x + p) has c1 = exp(j (p - 90 deg)) in absolute time
    assert math.degrees(np.angle(c1)) == pytest.approx(37 - 90, abs=0.05)
    assert math.degrees(np.angle(c3)) == pytest.approx(-110 - 90 + 360, abs=0.1)
    assert spectrum.mean(0.3337e-6, 10) == pytest.approx(0.3, rel=1e-6)


def test_fourier_vectorised_matches_single():
    time = random_grid(1e-6, seed=2)
    values = np.cos(2 * math.pi * FREQUENCY * time)
    spectrum = Spectrum(time, values, FREQUENCY)
    starts = np.array([0.1e-6, 0.4123e-6])
    many = spectrum.coefficient(1, starts, 1)
    assert many[1] == pytest.approx(spectrum.coefficient(1, starts[1], 1))
    assert abs(many[0]) == pytest.approx(1.0, rel=1e-3)


def test_fourier_outside_record_fails():
    time = random_grid(1e-6, seed=3)
    spectrum = Spectrum(time, np.sin(time), FREQUENCY)
    with pytest.raises(InputError):
        spectrum.coefficient(1, 0.6e-6, 10)
    with pytest.raises(InputError):
        spectrum.coefficient(1, 0.1e-6, 2.5)


# ==========================================================================
# Crossings and windows
# ==========================================================================

def test_crossings_interpolate_and_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    times, sense = crossings(time, values, 0.25)
    assert times == pytest.approx([0.25, 2.75])
    assert list(sense) == [1, -1]


def test_cycle_means_cancel_displacement():
    # A junction's C dV/dt cancels over each cycle and a 3 pC pulse in the
    # fourth cycle stays, so that cycle averages 60 uA and the rest nothing.
    time = random_grid(10 * PERIOD, 5)
    omega = 2 * math.pi * FREQUENCY
    reference = 0.9 + 0.5 * np.sin(omega * time)
    pulse_at = 3.4 * PERIOD
    knots = [pulse_at - 1e-9, pulse_at, pulse_at + 1e-9]
    time = np.unique(np.concatenate((time, knots)))
    reference = 0.9 + 0.5 * np.sin(omega * time)
    current = (50e-15 * 0.5 * omega * np.cos(omega * time)
               + np.interp(time, knots, [0.0, 3e-3, 0.0]))
    means = cycle_means(time, current, reference, 0.9, PERIOD / 2)
    assert means.size == 9
    assert means[3] == pytest.approx(3e-12 / PERIOD, rel=1e-4)
    assert np.max(np.abs(np.delete(means, 3))) < 1e-9


def test_cycle_means_need_a_cycle():
    time = random_grid(PERIOD, 6)
    reference = 0.9 + 0.5 * np.sin(2 * math.pi * FREQUENCY * time)
    with pytest.raises(InputError, match="cycle"):
        cycle_means(time, np.ones_like(time), reference, 0.9, PERIOD / 2)


def test_cycle_means_skip_short_glitch():
    # A 1 ns dip after the third rising crossing crosses the level twice more
    # and must not open a cycle of its own.
    time = random_grid(6 * PERIOD, 7)
    knots = [2 * PERIOD + 2e-9, 2 * PERIOD + 3e-9, 2 * PERIOD + 4e-9]
    time = np.unique(np.concatenate((time, knots)))
    reference = 0.9 + 0.5 * np.sin(2 * math.pi * FREQUENCY * time)
    reference -= np.interp(time, knots, [0.0, 0.3, 0.0])
    current = np.where(time < 2 * PERIOD, 1e-6, 3e-6)
    means = cycle_means(time, current, reference, 0.9, PERIOD / 2)
    assert means.size == 5
    assert means[1] == pytest.approx(1e-6, rel=1e-2)
    assert means[2] == pytest.approx(3e-6, rel=1e-2)


def test_marker_window(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    marker = np.where((time > 0.2e-6) & (time < 0.6e-6), 1.8, 0.0)
    write_record(tmp_path / "w.dat", time, {"win": marker})
    record = read_record(tmp_path / "w.dat", ("win",))
    start, stop = marker_window(record, "win", 0.9)
    assert start == pytest.approx(0.205e-6)
    assert stop == pytest.approx(0.595e-6)

    write_record(tmp_path / "w.dat", time, {"win": np.zeros_like(time)})
    with pytest.raises(InputError):
        marker_window(read_record(tmp_path / "w.dat", ("win",)), "win", 0.9)


# ==========================================================================
# Bad inputs
# ==========================================================================

@pytest.fixture
def good_file(tmp_path):
    time = np.linspace(0, 1e-7, 50)
    write_record(tmp_path / "r.dat", time, {"a": np.sin(time), "b": np.cos(time)})
    return tmp_path / "r.dat"


def test_missing_file(tmp_path):
    with pytest.raises(InputError):
        read_record(tmp_path / "none.dat", ("a",))
    with pytest.raises(InputError):
        read_params(tmp_path / "none.par", ("vdd",))


def test_missing_column(good_file):
    assert read_record(good_file, ("a", "b"))["b"].size == 50
    with pytest.raises(InputError, match="missing columns c"):
        read_record(good_file, ("a", "c"))


def test_garbled_line(good_file):
    lines = good_file.read_text().splitlines()
    lines[7] = lines[7].replace("e-", "x-", 1)
    good_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match=":8:"):
        read_record(good_file, ("a",))


def test_short_line(good_file):
    lines = good_file.read_text().splitlines()
    lines[9] = " ".join(lines[9].split()[:2])
    good_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError):
        read_record(good_file, ("a",))


def test_too_few_rows(good_file):
    lines = good_file.read_text().splitlines()
    good_file.write_text("\n".join(lines[:4]) + "\n")
    with pytest.raises(InputError, match="rows"):
        read_record(good_file, ("a",))


def test_time_going_back(good_file):
    lines = good_file.read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    good_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError):
        read_record(good_file, ("a",))


def test_bad_params(tmp_path):
    path = tmp_path / "x.par"
    path.write_text("vdd 1.8\nf_carrier twenty\n")
    with pytest.raises(InputError):
        read_params(path, ("vdd",))
    path.write_text("vdd 1.8\n")
    with pytest.raises(InputError, match="f_carrier"):
        read_params(path, ("vdd", "f_carrier"))
