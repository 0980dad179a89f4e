# ==========================================================================
# test_transistor_runs.py    Stimulus and figures of the whole-macro runs
# ==========================================================================

import itertools
import math
import re
from pathlib import Path

import numpy as np
import pytest

from dockcoil import transistor_runs as runs
from dockcoil.waveform import InputError, Record

ROOT      = Path(__file__).resolve().parent.parent
VDD       = 1.8
FREQUENCY = 20e6
PERIOD    = 1 / FREQUENCY
OMEGA     = 2 * math.pi * FREQUENCY
SYMBOL    = runs.SYMBOL_EDGES * runs.CLOCK_PERIOD
BPSK      = runs.clock_edge(runs.RESET_EDGES - 1 + runs.SETTLE_EDGES) + runs.DATA_DELAY

# Only C_D, lossless traps shorted: the Norton current leads DRV by 90 degrees
CAPACITOR_ONLY = dict(l_bond=0.0, r_bond=0.0, traps=0, l3=0.0, c3=15e-12, r3=0.0,
                      l5=0.0, c5=5.39e-12, r5=0.0, l7=0.0, c7=2.75e-12, r7=0.0,
                      l9=0.0, c9=1.66e-12, r9=0.0, cd=6.2e-12)


def random_grid(stop, seed, largest=0.5e-9):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2 * largest, largest, int(1.7 * stop / largest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_run(folder, name, time, columns, params):
    header = " ".join(f"{column:<15}" for column in ["time"] + list(columns))
    data = np.column_stack([time] + list(columns.values()))
    np.savetxt(folder / f"{name}.dat", data, fmt="% .12e", header=header, comments=" ")
    lines = [f"{key} {value:g}" for key, value in params.items()]
    (folder / f"{name}.par").write_text("\n".join(lines) + "\n")


def data_wave(time, bits, start):
    knots, values, level = [0.0], [0.0], 0.0
    for index, bit in enumerate(bits):
        middle = start + index * SYMBOL
        knots += [middle - 0.15e-9, middle + 0.15e-9]
        values += [level, VDD * bit]
        level = VDD * bit
    knots.append(time[-1])
    values.append(level)
    return np.interp(time, knots, values)


# ==========================================================================
# Stimulus
# ==========================================================================

def test_prbs_worked_by_hand():
    # PRBS7 from seed 1011010, worked by hand
    assert runs.prbs7(0b1011010, 10) == [1, 0, 1, 1, 0, 1, 0, 1, 1, 0]


def test_pattern_matches_the_tester():
    tester = (ROOT / "benches" / "tester.sv").read_text()
    assert f"PRBS_SEED  = 7'b{runs.PATTERN_SEED:07b}" in tester
    assert runs.prbs7(runs.PATTERN_SEED, 12) == [1, 1, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0]


def test_pattern_has_random_statistics():
    bits = runs.prbs7(runs.PATTERN_SEED, runs.PATTERN_SYMBOLS)
    reversals = sum(bit != previous for previous, bit in zip([0] + bits, bits))
    runs_of_equal = [len(list(group)) for _, group in itertools.groupby(bits)]
    assert reversals == runs.PATTERN_SYMBOLS // 2
    assert set(runs_of_equal) == {1, 2, 3}


def test_prbs_is_maximal_length():
    bits = runs.prbs7(0b0000001, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert len({tuple(bits[start:start + 7]) for start in range(127)}) == 127


@pytest.mark.parametrize("seed", [0, 128])
def test_prbs_seed_range(seed):
    with pytest.raises(ValueError):
        runs.prbs7(seed, 4)


def test_data_source_edges():
    bits = [1, 1, 0, 1]
    line = runs.data_source(bits, 881.15e-9)
    points = re.search(r"PWL\((.*)\)", line)[1].split("  ")
    pairs = [point.split() for point in points]
    times = [float(time) for time, _ in pairs]
    assert times == sorted(times)
    # one edge for each change of value: at symbols 0, 2 and 3
    middles = [(times[index] + times[index + 1]) / 2 for index in range(1, len(times), 2)]
    assert middles == pytest.approx([881.15e-9, 881.15e-9 + 2 * SYMBOL, 881.15e-9 + 3 * SYMBOL],
                                    abs=1e-15)
    assert [level for _, level in pairs] == ["0", "0", "{vdd}", "{vdd}", "0", "0", "{vdd}"]
    assert times[2] - times[1] == pytest.approx(runs.EDGE)


def test_stimulus_code_pins():
    text = runs.stimulus(11, ["VDATA data_s 0 0"], 1.5e-6)
    levels = [int(value) for value in re.findall(r"\.param set\d = (\d)", text)]
    assert levels == [1, 1, 0, 1, 0]
    assert ".param t_stop = 1.500000e-06" in text


@pytest.mark.parametrize("code", [-1, 32])
def test_stimulus_code_range(code):
    with pytest.raises(ValueError):
        runs.stimulus(code, ["VDATA data_s 0 0"], 1e-6)


# ==========================================================================
# Power run
# ==========================================================================

def model_record(bits, carrier_isup=0.20e-3, bpsk_isup=0.36e-3):
    stop = BPSK + len(bits) * SYMBOL + 1e-9
    time = random_grid(stop, 21)
    bpsk = time >= BPSK
    isup = np.where(bpsk, bpsk_isup, carrier_isup) * (1 + 0.5 * np.sin(OMEGA * time))
    icoil = np.where(bpsk, 3e-3, 7e-3) * np.sin(OMEGA * time + 0.3)
    drv = 0.9 + 0.9 * np.sin(OMEGA * time)
    return time, {"isup": isup, "icoil": icoil, "data": data_wave(time, bits, BPSK),
                  "drv": drv}, stop


def test_power_over_the_bpsk_window(tmp_path):
    bits = [1, 0, 0]
    time, columns, stop = model_record(bits)
    write_run(tmp_path, "model_run", time, columns, {"vdd": VDD, "f_carrier": FREQUENCY})
    figures = runs.power_figures(tmp_path, bits, BPSK, stop)
    assert figures["power_uw"] == pytest.approx(VDD * 0.36e-3 * 1e6, rel=1e-3)
    assert figures["coil_pp_ma"] == pytest.approx(14.0, rel=2e-3)
    assert figures["carrier_odd_halves"] == 0


def test_power_run_missed_toggle(tmp_path):
    # DRV held high through one falling crossing: one span of 1.5 periods
    bits = [1, 0, 0]
    time, columns, stop = model_record(bits)
    hold = (time > 0.3e-6 + PERIOD / 4) & (time < 0.3e-6 + PERIOD)
    columns["drv"] = np.where(hold, VDD, columns["drv"])
    write_run(tmp_path, "model_run", time, columns, {"vdd": VDD, "f_carrier": FREQUENCY})
    assert runs.power_figures(tmp_path, bits, BPSK, stop)["carrier_odd_halves"] == 1


def test_power_run_checks_the_pattern(tmp_path):
    time, columns, stop = model_record([1, 0, 0])
    write_run(tmp_path, "model_run", time, columns, {"vdd": VDD, "f_carrier": FREQUENCY})
    with pytest.raises(InputError, match="pattern"):
        runs.power_figures(tmp_path, [0, 1, 1], BPSK, stop)


def test_power_run_short_record(tmp_path):
    time, columns, stop = model_record([1, 0, 0])
    write_run(tmp_path, "model_run", time, columns, {"vdd": VDD, "f_carrier": FREQUENCY})
    with pytest.raises(InputError, match="stops"):
        runs.power_figures(tmp_path, [1, 0, 0, 1], BPSK, stop + SYMBOL)


def test_power_run_missing_parameter(tmp_path):
    time, columns, stop = model_record([1, 0, 0])
    write_run(tmp_path, "model_run", time, columns, {"vdd": VDD})
    with pytest.raises(InputError, match="f_carrier"):
        runs.power_figures(tmp_path, [1, 0, 0], BPSK, stop)


# ==========================================================================
# Apply run
# ==========================================================================

def apply_record(lead_deg, growth=0.0, stop=1.5e-6):
    """Tank leading the Norton current by lead_deg, its amplitude growing
    by growth over the last 20 periods."""
    time = random_grid(stop, 23)
    drive_phase = 0.7
    envelope = 1.0 + growth * np.clip((time - (stop - 20 * PERIOD)) / (20 * PERIOD), 0, 1)
    tank = 0.9 + 0.9 * envelope * np.sin(OMEGA * time + drive_phase + math.radians(90 + lead_deg))
    drv = 0.9 + 1.1 * np.sin(OMEGA * time + drive_phase) + 0.2 * np.sin(3 * OMEGA * time)
    icoil = 7.2e-3 * envelope * np.sin(OMEGA * time)
    params = {"vdd": VDD, "f_carrier": FREQUENCY, **CAPACITOR_ONLY}
    return time, {"tank": tank, "drv": drv, "icoil": icoil}, params, stop


@pytest.mark.parametrize("lead", [15.0, -24.0])
def test_apply_phase_sign(tmp_path, lead):
    time, columns, params, stop = apply_record(lead)
    write_run(tmp_path, "apply_run", time, columns, params)
    figures = runs.apply_figures(tmp_path, stop)
    assert figures["phase_signed_deg"] == pytest.approx(lead, abs=0.05)
    assert figures["phase_deg"] == pytest.approx(abs(lead), abs=0.05)
    assert figures["coil_pp_ma"] == pytest.approx(14.4, rel=2e-3)
    assert figures["settle_pct"] == pytest.approx(0.0, abs=0.02)
    assert figures["carrier_odd_halves"] == 0


def test_apply_settle_change():
    # a linear rise of 10 % over 20 periods: 1.075 against 1.025 on average
    time, columns, params, stop = apply_record(0.0, growth=0.1)
    record = Record(time, columns)
    assert runs.settle_change(record, FREQUENCY, stop) == pytest.approx(1.075 / 1.025 - 1, rel=1e-2)


def test_apply_unsettled_tank_fails(tmp_path):
    time, columns, params, stop = apply_record(0.0, growth=0.05)
    write_run(tmp_path, "apply_run", time, columns, params)
    with pytest.raises(InputError, match="not settled"):
        runs.apply_figures(tmp_path, stop)


def test_apply_missing_column(tmp_path):
    time, columns, params, stop = apply_record(0.0)
    columns["drive"] = columns.pop("drv")
    write_run(tmp_path, "apply_run", time, columns, params)
    with pytest.raises(InputError, match="drv"):
        runs.apply_figures(tmp_path, stop)


def test_apply_missing_record(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        runs.apply_figures(tmp_path, 1.5e-6)
