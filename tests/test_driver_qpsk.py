# ==========================================================================
# test_driver_qpsk.py    Schedule and figures of the QPSK driver bench
# ==========================================================================

import numpy as np
import pytest

from dockcoil import driver_qpsk as bench
from dockcoil.waveform import InputError, Record, read_record

VDD    = 1.8
PARAMS = {"vdd": VDD, "f_carrier": 20e6, "step_cap": 0.4e-9}
STEP   = 0.05e-9
EDGE   = 0.3e-9
HALF   = 25e-9


# --------------------------------------------------------------------------
# Synthetic records
# --------------------------------------------------------------------------

def drv_edges(start, stop, delays=(), extra=(), duty=None):
    """DRV crossings every 25 ns from start, rising first. Each (time, delay)
    holds the first crossing after time for delay longer, and every later
    one with it. Each (time, width) in extra cuts the pulse that starts at
    the first crossing after time to that width. In the duty window (start, stop, high share) each falling crossing
    moves to that share of the period after its rising one."""
    delays = sorted(delays)
    edges, time, pending = [], start, list(delays)
    while time < stop:
        while pending and pending[0][0] < time:
            time += pending.pop(0)[1]
        edges.append(time)
        time += HALF
    edges = np.array(edges)
    if duty is not None:
        low, high, share = duty
        for index in range(1, edges.size, 2):
            if low <= edges[index - 1] <= high:
                edges[index] = edges[index - 1] + share * 2 * HALF
    for time, width in extra:
        index = int(np.argmax(edges > time))
        edges[index + 1] = edges[index] + width
    return edges


def square(time, edges):
    """0 to VDD waveform, high after every other crossing, with 0.3 ns ramps."""
    level = np.zeros_like(time)
    for index, edge in enumerate(edges):
        target = VDD if index % 2 == 0 else 0.0
        ramp = np.clip((time - edge) / EDGE + 0.5, 0.0, 1.0)
        level = np.where(time >= edge - EDGE / 2, level + (target - level) * ramp, level)
    return level


def pins(time, changes):
    columns = {pin: np.zeros_like(time) for pin in bench.PINS}
    for when, pin, level in sorted(changes):
        columns[pin] = np.where(time >= when, VDD * level, columns[pin])
    return columns


def record(part="steps", delays=(), extra=(), duty_share=0.5):
    changes, steps, modes, duty, end = bench.schedule(part)
    stop = end + 100e-9
    time = np.arange(0.0, stop, STEP)
    start = steps[0][0] - 200e-9
    window = None if duty is None else (duty[0] - 10e-9, duty[1] + 10e-9, duty_share)
    edges = drv_edges(start, stop - 5e-9, delays, extra, window)
    columns = pins(time, changes)
    columns["drv"] = square(time, edges)
    return Record(time, columns), steps, modes, duty


def figures(part="steps", **kwargs):
    data, steps, modes, duty = record(part, **kwargs)
    return bench.driver_qpsk_figures(data, PARAMS, part, steps, modes, duty)


def first_step(size):
    _, steps, _, _, _ = bench.schedule("steps")
    return next(time for time, old, new in steps if (new - old) % 4 == size)


def first_mode(pin, phase):
    _, _, modes, _, _ = bench.schedule("modes")
    return next(time for time, name, index in modes if name == pin and index == phase)


# ==========================================================================
# Schedule
# ==========================================================================

def test_schedule_holds_every_step_and_mode_case():
    _, _, modes, duty, _ = bench.schedule("modes")
    assert duty is None
    assert len(modes) == 12
    for pin in bench.MODE_PINS:
        for phase in bench.MODE_PHASES:
            offsets = sorted(round((time - 1.15e-9) % 25e-9 * 1e10) for time, name, index in modes
                             if name == pin and index == phase)
            assert offsets == [50, 175]

    _, steps, modes, duty, end = bench.schedule("steps")
    sizes = [(new - old) % 4 for _, old, new in steps]
    for size in range(4):
        assert sizes.count(size) >= 8
    pairs = {(old, new) for _, old, new in steps}
    assert len(pairs) == 16
    assert not modes
    assert duty[1] - duty[0] == pytest.approx(400e-9)
    assert end > duty[1]


def test_unknown_schedule_part():
    with pytest.raises(InputError):
        bench.schedule("nokit")


def test_pin_sources_follow_the_schedule():
    changes, _, _, _, _ = bench.schedule("steps")
    lines = bench.pin_sources(changes)
    assert len(lines) == len(bench.PINS)
    data_q = next(line for line in lines if line.startswith("VDATAQ"))
    fields = data_q.split("PWL(")[1].rstrip(")").split()
    points = list(zip(fields[0::2], fields[1::2]))[1:]
    middles = [(float(points[index][0]) + float(points[index + 1][0])) / 2
               for index in range(0, len(points), 2)]
    levels = [points[index + 1][1] == "{vdd}" for index in range(0, len(points), 2)]

    expected, level = [], 0
    for time, pin, new in sorted(changes):
        if pin == "data_q" and new != level:
            expected.append((time, bool(new)))
            level = new
    assert len(middles) == len(expected)
    assert middles == pytest.approx([time for time, _ in expected], abs=1e-15)
    assert levels == [rising for _, rising in expected]


# ==========================================================================
# Figures
# ==========================================================================

def test_plain_carrier():
    result = figures()
    assert result["min_pulse_ns"] == pytest.approx(25.0, abs=0.1)
    assert result["step_90_longest_ns"] == pytest.approx(25.0, abs=0.1)
    assert result["duty_90_pct"] == pytest.approx(50.0, abs=0.2)


@pytest.mark.parametrize("size, delay", [(1, 12.5e-9), (2, 25e-9), (3, 37.5e-9)])
def test_stretch_of_a_step(size, delay):
    result = figures(delays=[(first_step(size), delay)])
    name = f"step_{size * 90}_longest_ns"
    assert result[name] == pytest.approx(25.0 + delay * 1e9, abs=0.1)
    assert result["step_0_longest_ns"] == pytest.approx(25.0, abs=0.1)
    assert result["min_pulse_ns"] == pytest.approx(25.0, abs=0.1)


def test_runt_at_a_mode_change():
    when = first_mode("qpsk_en", 1) + 20e-9
    result = figures("modes", extra=[(when, 10e-9)])
    assert result["qpsk_en_90_shortest_ns"] == pytest.approx(10.0, abs=0.1)
    assert result["min_pulse_ns"] == pytest.approx(10.0, abs=0.1)
    assert result["qpsk_en_270_shortest_ns"] > 24


@pytest.mark.parametrize("first, second", [(10e-9, 12e-9), (12e-9, 10e-9)])
def test_worst_runt_in_either_order(first, second):
    one = first_mode("trim_en", 1) + 20e-9
    two = first_mode("tx_en", 3) + 20e-9
    result = figures("modes", extra=[(one, first), (two, second)])
    assert result["min_pulse_ns"] == pytest.approx(10.0, abs=0.1)
    assert result["trim_en_90_shortest_ns"] == pytest.approx(first * 1e9, abs=0.1)
    assert result["tx_en_270_shortest_ns"] == pytest.approx(second * 1e9, abs=0.1)


@pytest.mark.parametrize("share", [0.6, 0.4])
def test_duty_of_the_held_carrier(share):
    result = figures(duty_share=share)
    assert result["duty_90_pct"] == pytest.approx(share * 100, abs=0.2)


# ==========================================================================
# Bad input
# ==========================================================================

@pytest.mark.parametrize("part", bench.PARTS)
def test_drv_that_never_toggles(part):
    data, steps, modes, duty = record(part)
    flat = Record(data.time, dict(data.columns, drv=np.zeros_like(data.time)))
    with pytest.raises(InputError):
        bench.driver_qpsk_figures(flat, PARAMS, part, steps, modes, duty)


def test_pins_off_the_schedule():
    data, _, _, _ = record()
    changes, _, _, _, _ = bench.schedule("steps")
    stuck = Record(data.time, dict(data.columns, data_q=np.zeros_like(data.time)))
    bench.check_pins(data, VDD, changes)
    with pytest.raises(InputError):
        bench.check_pins(stuck, VDD, changes)


def test_missing_column(tmp_path):
    path = tmp_path / "driver_qpsk.dat"
    time = np.arange(20) * 1e-9
    rows = ["time drv rst_n tx_en trim_en qpsk_en data"]
    rows += [f"{t:.6e} 0 0 0 0 0 0" for t in time]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(InputError):
        read_record(path, bench.COLUMNS)


def test_garbled_record(tmp_path):
    path = tmp_path / "driver_qpsk.dat"
    path.write_text("time drv rst_n tx_en trim_en qpsk_en data data_q\n" + "0 1 2 x\n" * 12)
    with pytest.raises(InputError):
        read_record(path, bench.COLUMNS)
