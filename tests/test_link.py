# ==========================================================================
# test_link.py    Link figures on synthetic BPSK records
# ==========================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dockcoil.figures import odd_half_periods
from dockcoil.post import evaluate
from dockcoil.waveform import InputError

ROOT      = Path(__file__).resolve().parent.parent
VDD       = 1.8
FREQUENCY = 20e6
PERIOD    = 1 / FREQUENCY
OMEGA     = 2 * math.pi * FREQUENCY
SYMBOL    = 400e-9
AMPLITUDE = 8e-3
PHASE     = 0.7
H3_DBC    = -58.0
H5_DBC    = -62.0
H7_DBC    = -66.5
H9_DBC    = -71.0
EDGE      = 0.3e-9
CARRIER   = (0.1e-6, 1.1e-6)
DATA_LAG  = 5e-9
I_BPSK    = 400e-6
I_OTHER   = 1e-3
I_EARLY   = 2.5e-3
VDD_BUMP  = 0.04
VSS_BUMP  = -0.03
C_CLAMP   = 5e-15
SEARCH    = (0.15e-6, 1.95e-6)
SCLK_FIRST = 0.2e-6
ZC_OFFSET = 3e-9

# Only C_D, lossless traps left out: the Norton current leads DRV by 90 degrees
CAPACITOR_ONLY = dict(l_bond=0.0, r_bond=0.0, traps=0, l3=0.0, c3=15e-12, r3=0.0,
                      l5=0.0, c5=5.39e-12, r5=0.0, l7=0.0, c7=2.75e-12, r7=0.0,
                      l9=0.0, c9=1.66e-12, r9=0.0, cd=6.2e-12)


# ==========================================================================
# Synthetic record
# ==========================================================================

def ramp_knots(edges, low, high, initial, stop):
    """Knots of a two-level signal toggling at edges with 0.3 ns ramps."""
    times, values, level = [0.0], [initial], initial
    for edge in edges:
        other = high if level == low else low
        times += [edge - EDGE / 2, edge + EDGE / 2]
        values += [level, other]
        level = other
    times.append(stop)
    values.append(level)
    return np.array(times), np.array(values)


def amplitude_pieces(coil_bits, taus, start, coil_lead=0.0):
    """Signed amplitude pieces (start, a0, target, tau), bit 0 is +A."""
    pieces = [(0.0, AMPLITUDE, AMPLITUDE, 1.0)]
    level = 0
    for index, bit in enumerate(coil_bits):
        if bit != level:
            begin = start + index * SYMBOL + DATA_LAG - coil_lead
            a0 = signed_amplitude(np.array([begin]), pieces)[0]
            tau = taus[min(len(pieces) - 1, len(taus) - 1)]
            pieces.append((begin, a0, AMPLITUDE * (1 - 2 * bit), tau))
            level = bit
    return pieces


def signed_amplitude(time, pieces):
    result = np.empty_like(time)
    for number, (begin, a0, target, tau) in enumerate(pieces):
        end = pieces[number + 1][0] if number + 1 < len(pieces) else np.inf
        mask = (time >= begin) & (time < end)
        result[mask] = target + (a0 - target) * np.exp(-(time[mask] - begin) / tau)
    return result


def exact_envelope(t, piece):
    """2|c1| over one period centred on t, for a window inside one piece."""
    begin, a0, target, tau = piece
    half = PERIOD / 2
    decay = np.exp(-(t - begin) / tau)
    u = half / tau
    mean = target + (a0 - target) * decay * math.sinh(u) / u
    p = 1 / tau + 2j * OMEGA
    ripple = ((a0 - target) / PERIOD * decay * np.exp(-2j * OMEGA * t)
              * (np.exp(p * half) - np.exp(-p * half)) / p)
    return 2 * np.abs(mean * np.exp(2j * PHASE) - ripple)


def expected_recovery(piece):
    begin = piece[0]
    grid = np.arange(math.ceil((begin + PERIOD / 2) / 1e-9), math.ceil((begin + 2e-6) / 1e-9)) * 1e-9
    values = exact_envelope(grid, piece)
    first = np.argmax(values >= 0.8 * 2 * AMPLITUDE)
    assert values[first] >= 0.8 * 2 * AMPLITUDE
    return grid[first] - begin


def build_link(folder, bits, coil_bits=None, taus=(118e-9,), tank_peaks=(0.15, 0.05),
               tail=60e-9, bpsk_marker=True, coil_lead=0.0, clamp_pulses=None,
               spike_times=(0.3e-6, 0.7e-6), tank_steps=(), vdd_dips=(), trim_lead=4.0,
               tank_growth=0.0, zc_offsets=None, pd_flips=(), pd_middle=(), drv_skip=None,
               done=SEARCH[1]):
    """Synthetic link record. The tank leads the drive path's Norton current
    by trim_lead degrees and grows by tank_growth over the carrier's last 20
    periods. In the search each SCLK edge meets a ZC fall at its offset (3 ns
    alternately late and early unless given), PD follows ZC except at the
    votes in pd_flips and sits at mid-supply at those in pd_middle, and
    drv_skip drops the DRV edge nearest that time."""
    coil_bits = bits if coil_bits is None else coil_bits
    start = CARRIER[1]
    bpsk_stop = start + len(bits) * SYMBOL + 10e-9
    stop = bpsk_stop + tail
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.005e-9, 0.1e-9, int(stop / 0.04e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]

    # Knots of the two-level signals
    edges = [start + index * SYMBOL + DATA_LAG for index in range(len(bits))
             if bits[index] != (bits[index - 1] if index else 0)]
    data_knots = ramp_knots(edges, 0.0, VDD, 0.0, stop)
    carrier_knots = ramp_knots(list(CARRIER), 0.0, VDD, 0.0, stop)
    bpsk_edges = [start, bpsk_stop] if bpsk_marker else []
    bpsk_knots = ramp_knots(bpsk_edges, 0.0, VDD, 0.0, stop)
    top_time, bottom_time = spike_times
    clamp_pulses = clamp_pulses or {}
    pulse_knots = [when + offset for when, _ in clamp_pulses.values() for offset in (-1e-9, 0, 1e-9)]

    # Square DRV rising at every period, the sampler's clock and its votes
    drv_edges = list(np.arange(0.0, stop, PERIOD / 2)[1:])
    if drv_skip is not None:
        drv_edges.remove(min(drv_edges, key=lambda edge: abs(edge - drv_skip)))
    sclk_rises = np.arange(SCLK_FIRST, SEARCH[1], PERIOD)
    if zc_offsets is None:
        zc_offsets = [ZC_OFFSET * (-1) ** (index + 1) for index in range(sclk_rises.size)]
    zc_falls = sclk_rises + np.array(zc_offsets)
    pd_levels = [VDD * (offset > 0) for offset in zc_offsets]
    for index in pd_flips:
        pd_levels[index] = VDD - pd_levels[index]
    for index in pd_middle:
        pd_levels[index] = VDD / 2
    pd_times, pd_values = [0.0], [0.0]
    for when, level in zip(sclk_rises + 0.4e-9, pd_levels):
        pd_times += [when - EDGE / 2, when + EDGE / 2]
        pd_values += [pd_values[-1], level]
    pd_times.append(stop)
    pd_values.append(pd_values[-1])
    two_level = {"drv": ramp_knots(drv_edges, 0.0, VDD, VDD, stop),
                 "sclk": ramp_knots(sorted([*sclk_rises, *(sclk_rises + PERIOD / 2)]), 0.0, VDD,
                                    0.0, stop),
                 "zc": ramp_knots(sorted([*zc_falls, *(zc_falls + PERIOD / 2)]), 0.0, VDD, VDD,
                                  stop),
                 "pd": (np.array(pd_times), np.array(pd_values)),
                 "trim_en": ramp_knots([SEARCH[0]], 0.0, VDD, 0.0, stop),
                 "done": ramp_knots([done], 0.0, VDD, 0.0, stop)}

    time = np.unique(np.concatenate((time, data_knots[0], carrier_knots[0], bpsk_knots[0],
                                     [top_time, bottom_time, stop], pulse_knots,
                                     [when for when, _ in (*tank_steps, *vdd_dips)],
                                     *(knots[0] for knots in two_level.values()))))

    # Coil current, smaller early in the carrier window
    pieces = amplitude_pieces(coil_bits, taus, start, coil_lead)
    signed = signed_amplitude(time, pieces)
    signed[time < 0.5e-6] *= 0.5
    icoil = signed * np.sin(OMEGA * time + PHASE)
    for harmonic, level in ((3, H3_DBC), (5, H5_DBC), (7, H7_DBC), (9, H9_DBC)):
        icoil += AMPLITUDE * 10 ** (level / 20) * np.sin(harmonic * OMEGA * time - 1.1 * harmonic)

    def bump(when, height):
        return np.interp(time, [when - 2e-9, when, when + 2e-9], [0.0, height, 0.0])

    # Tank leading the Norton current, with one spike above and one below
    # the rails
    lead = math.pi / 2 + math.radians(trim_lead)
    growth = 1 + tank_growth * np.clip((time - (CARRIER[1] - 20 * PERIOD)) / (20 * PERIOD), 0, 1)
    tank = 0.9 + 0.5 * growth * np.sin(OMEGA * time + lead)
    for when, peak in ((top_time, VDD + tank_peaks[0]), (bottom_time, -tank_peaks[1])):
        tank += bump(when, peak - (0.9 + 0.5 * math.sin(OMEGA * when + lead)))
    for when, height in tank_steps:
        tank += bump(when, height)

    # Chip rails bounce with the spikes
    vdd_chip = VDD + bump(top_time, VDD_BUMP)
    for when, depth in vdd_dips:
        vdd_chip -= bump(when, depth)
    vss_chip = bump(bottom_time, VSS_BUMP)

    # Clamp currents, displacement of a small junction plus conduction pulses
    # of 1 ns half width and the given charge
    displacement = C_CLAMP * 0.5 * OMEGA * np.cos(OMEGA * time)
    clamps = {"clamp_vss_tank": -displacement, "clamp_vdd_tank": displacement,
              "clamp_vss_drv": -1.8 * displacement, "clamp_vdd_drv": 1.8 * displacement}
    for name, (when, charge) in clamp_pulses.items():
        clamps[name] = clamps[name] + np.interp(time, [when - 1e-9, when, when + 1e-9],
                                                [0.0, charge / 1e-9, 0.0])

    # Supply current, its own level in the BPSK window and another before
    # the carrier's steady periods
    inside = (time >= start) & (time <= bpsk_stop)
    early = time < CARRIER[1] - 12 / FREQUENCY
    isup = np.where(inside, I_BPSK, np.where(early, I_EARLY, I_OTHER))
    isup = isup + 0.5e-3 * np.sin(OMEGA * time) + 0.2e-3 * np.sin(2 * OMEGA * time + 1)

    columns = {
        "tank": tank,
        "drv": np.interp(time, *two_level["drv"]),
        "icoil": icoil,
        "isup": isup,
        "data": np.interp(time, *data_knots),
        "carrier_win": np.interp(time, *carrier_knots),
        "bpsk_win": np.interp(time, *bpsk_knots),
        "vdd_chip": vdd_chip,
        "vss_chip": vss_chip,
        **clamps,
        **{name: np.interp(time, *two_level[name])
           for name in ("trim_en", "done", "zc", "pd", "sclk")},
    }
    write(folder / "link.dat", time, columns)
    params = {"vdd": VDD, "f_carrier": FREQUENCY, "symbol_s": SYMBOL, **CAPACITOR_ONLY}
    (folder / "link.par").write_text("".join(f"{name} {value:g}\n" for name, value in params.items()))
    return pieces


def write(path, time, columns):
    data = np.column_stack([time] + list(columns.values()))
    header = " ".join(f"{name:<15}" for name in ["time"] + list(columns))
    np.savetxt(path, data, fmt="% .10e", header=header, comments=" ")


# ==========================================================================
# Figures
# ==========================================================================

def test_amplitude_harmonic_power(tmp_path):
    build_link(tmp_path, [0, 1, 1, 0, 1, 0])
    figures = evaluate("link", tmp_path)
    assert figures["coil_pp_ma"] == pytest.approx(2 * AMPLITUDE * 1e3, rel=1e-3)
    assert figures["h3_dbc"] == pytest.approx(H3_DBC, abs=0.05)
    assert figures["h5_dbc"] == pytest.approx(H5_DBC, abs=0.05)
    assert figures["h7_dbc"] == pytest.approx(H7_DBC, abs=0.05)
    assert figures["h9_dbc"] == pytest.approx(H9_DBC, abs=0.05)
    assert figures["power_uw"] == pytest.approx(VDD * I_BPSK * 1e6, rel=1e-4)
    assert figures["energy_nj"] == pytest.approx(VDD * I_BPSK * SYMBOL * 1e9, rel=1e-4)
    assert figures["carrier_power_uw"] == pytest.approx(VDD * I_OTHER * 1e6, rel=1e-4)
    assert figures["symbols"] == 6
    assert figures["symbol_errors"] == 0
    assert figures["reversals"] == 4


@pytest.mark.parametrize("peaks", [(0.15, 0.05), (0.05, 0.15), (-0.2, -0.3)])
def test_tank_beyond_rail(tmp_path, peaks):
    # The chip's VDD rises 40 mV with the top spike and its VSS falls 30 mV
    # with the bottom one, so each excursion is taken less its rail's bounce.
    build_link(tmp_path, [0, 1, 0], tank_peaks=peaks)
    figures = evaluate("link", tmp_path)
    expected = max(peaks[0] - VDD_BUMP, peaks[1] + VSS_BUMP)
    assert figures["tank_beyond_rail_v"] == pytest.approx(expected, abs=1e-6)
    assert figures["vdd_bounce_v"] == pytest.approx(VDD_BUMP, abs=1e-9)
    assert figures["vss_bounce_v"] == pytest.approx(-VSS_BUMP, abs=1e-9)


@pytest.mark.parametrize("heights", [(0.014, -0.02), (0.02, -0.014)])
def test_edge_step_and_vdd_dip(tmp_path, heights):
    # Spikes and the 40 mV VDD rise lie before the steady carrier, so only the
    # steps and dips inside its last 10 periods count.
    build_link(tmp_path, [0, 1, 0], spike_times=(0.3e-6, 0.45e-6),
               tank_steps=((0.8e-6, heights[0]), (0.9e-6, heights[1])),
               vdd_dips=((0.85e-6, 0.017), (1.0e-6, 0.01)))
    figures = evaluate("link", tmp_path)
    assert figures["tank_edge_step_v"] == pytest.approx(0.02, abs=5e-4)
    assert figures["vdd_dip_v"] == pytest.approx(0.017, abs=1e-6)
    assert figures["vdd_bounce_v"] == pytest.approx(VDD_BUMP, abs=1e-9)


@pytest.mark.parametrize("charges", [(1e-12, 2e-12), (2e-12, 1e-12)])
def test_clamp_conduction_worst_cycle(tmp_path, charges):
    # Pulses sit 0.4 periods into whole tank cycles away from the spikes; the
    # DRV clamps carry displacement current only.
    first, second = 0.5e-6 + 0.4 * PERIOD, 0.9e-6 + 0.4 * PERIOD
    build_link(tmp_path, [0, 1, 0], clamp_pulses={"clamp_vss_tank": (first, charges[0]),
                                                  "clamp_vdd_tank": (second, charges[1])})
    figures = evaluate("link", tmp_path)
    assert figures["clamp_tank_ua"] == pytest.approx(max(charges) / PERIOD * 1e6, abs=0.05)
    assert abs(figures["clamp_drv_ua"]) < 0.05


def test_clamp_conduction_on_drv(tmp_path):
    build_link(tmp_path, [0, 1, 0], clamp_pulses={"clamp_vdd_drv": (0.6e-6 + 0.4 * PERIOD, 1e-12)})
    figures = evaluate("link", tmp_path)
    assert figures["clamp_drv_ua"] == pytest.approx(20.0, abs=0.05)
    assert abs(figures["clamp_tank_ua"]) < 0.05


@pytest.mark.parametrize("taus", [(118e-9, 80e-9), (80e-9, 118e-9)])
def test_envelope_worst_of_two(tmp_path, taus):
    pieces = build_link(tmp_path, [0, 0, 1, 1, 1, 0, 0, 0], taus=taus)
    figures = evaluate("link", tmp_path)
    recoveries = [expected_recovery(piece) for piece in pieces[1:]]
    assert recoveries[taus.index(118e-9)] == pytest.approx(118e-9 * math.log(10), abs=5e-9)
    assert figures["envelope_ns"] == pytest.approx(max(recoveries) * 1e9, abs=1.1)
    assert figures["envelope_unrecovered"] == 0
    assert figures["reversals"] == 2


def test_envelope_counts_from_half_period(tmp_path):
    # The coil reverses in 2 ns, 15 ns ahead of DATA, and is back at 80 % about
    # 10 ns after the DATA edge, so the figure is held at T/2.
    build_link(tmp_path, [0, 1, 1], taus=(2e-9,), coil_lead=15e-9)
    figures = evaluate("link", tmp_path)
    assert figures["envelope_ns"] == pytest.approx(PERIOD / 2 * 1e9, abs=1.1)
    assert figures["envelope_unrecovered"] == 0


def test_envelope_unrecovered(tmp_path):
    build_link(tmp_path, [0, 1, 0, 0, 0], taus=(300e-9, 80e-9))
    figures = evaluate("link", tmp_path)
    assert figures["envelope_ns"] == pytest.approx(SYMBOL * 1e9, abs=0.1)
    assert figures["envelope_unrecovered"] == 1


def test_envelope_without_dip(tmp_path):
    # Data reverses twice but the coil never follows, so each reversal counts T/2.
    build_link(tmp_path, [0, 1, 0, 0], coil_bits=[0, 0, 0, 0])
    figures = evaluate("link", tmp_path)
    assert figures["envelope_ns"] == pytest.approx(PERIOD / 2 * 1e9)
    assert figures["symbol_errors"] == 1


@pytest.mark.parametrize("wrong", [1, 3])
def test_planted_symbol_error(tmp_path, wrong):
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    coil_bits = list(bits)
    coil_bits[wrong] = 1 - coil_bits[wrong]
    build_link(tmp_path, bits, coil_bits=coil_bits, taus=(118e-9,) * 8)
    figures = evaluate("link", tmp_path)
    assert figures["symbol_errors"] == 1
    assert figures["symbols"] == 8


# ==========================================================================
# Bad inputs
# ==========================================================================

def test_no_bpsk_window(tmp_path):
    build_link(tmp_path, [0, 1, 0], bpsk_marker=False)
    with pytest.raises(InputError, match="bpsk_win"):
        evaluate("link", tmp_path)


def test_no_reversal(tmp_path):
    build_link(tmp_path, [0, 0, 0])
    with pytest.raises(InputError, match="reversal"):
        evaluate("link", tmp_path)


# ==========================================================================
# In-circuit search
# ==========================================================================

# Spikes in the BPSK window leave the carrier's last periods clean.
QUIET = dict(spike_times=(1.25e-6, 1.35e-6))


@pytest.mark.parametrize("lead", [7.5, -13.0])
def test_trim_phase_sign(tmp_path, lead):
    build_link(tmp_path, [0, 1, 0], trim_lead=lead, **QUIET)
    figures = evaluate("link", tmp_path)
    assert figures["trim_phase_signed_deg"] == pytest.approx(lead, abs=0.1)
    assert figures["trim_phase_deg"] == pytest.approx(abs(lead), abs=0.1)
    assert figures["trim_settle_pct"] == pytest.approx(0.0, abs=0.02)


def test_trim_unsettled_tank(tmp_path):
    # a linear rise of 4 % over 20 periods: the last five periods average
    # 1.035 against 1.025 for the five before them
    build_link(tmp_path, [0, 1, 0], tank_growth=0.04, **QUIET)
    figures = evaluate("link", tmp_path)
    assert figures["trim_settle_pct"] == pytest.approx((1.035 / 1.025 - 1) * 100, rel=0.03)


def test_votes_all_right(tmp_path):
    build_link(tmp_path, [0, 1, 0])
    figures = evaluate("link", tmp_path)
    assert (figures["pd_misreads"], figures["pd_votes"], figures["pd_votes_left_out"]) == (0, 35, 0)
    assert figures["search_odd_halves"] == 0
    assert figures["search_halves"] == pytest.approx((SEARCH[1] - SEARCH[0]) / PERIOD * 2, abs=1)


@pytest.mark.parametrize("flips", [(2,), (0, 34)])
def test_votes_misread(tmp_path, flips):
    # votes read against ZC, the first and the last among them
    build_link(tmp_path, [0, 1, 0], pd_flips=flips)
    assert evaluate("link", tmp_path)["pd_misreads"] == len(flips)


def test_votes_near_the_edge_left_out(tmp_path):
    # ZC falls inside the flop's window at three votes, two read against it;
    # a vote 0.8 ns away read against it is still a misread.
    offsets = [ZC_OFFSET * (-1) ** (index + 1) for index in range(35)]
    offsets[4], offsets[5], offsets[6], offsets[9] = 0.1e-9, -0.25e-9, 0.1e-9, 0.8e-9
    build_link(tmp_path, [0, 1, 0], zc_offsets=offsets, pd_flips=(4, 5, 9))
    figures = evaluate("link", tmp_path)
    assert (figures["pd_misreads"], figures["pd_votes"], figures["pd_votes_left_out"]) == (1, 32, 3)


def test_votes_undecided_pd(tmp_path):
    build_link(tmp_path, [0, 1, 0], pd_middle=(7,))
    assert evaluate("link", tmp_path)["pd_misreads"] == 1


@pytest.mark.parametrize("when", [0.3e-6, 1.9e-6])
def test_search_missed_toggle(tmp_path, when):
    # one DRV edge gone near the search's start or its end
    build_link(tmp_path, [0, 1, 0], drv_skip=when)
    assert evaluate("link", tmp_path)["search_odd_halves"] == 1


def test_search_stuck_drv_counted():
    # DRV toggles every 25 ns from 0.1 to 0.6 us, then stops: the open span
    # to the window's end counts once
    time = np.linspace(0, 1e-6, 20001)
    drv = np.where((np.floor(time / (PERIOD / 2)) % 2 == 1) & (time < 0.6e-6), VDD, 0.0)
    assert odd_half_periods(time, drv, VDD / 2, 0.1e-6, 0.9e-6, PERIOD / 2) == (1, 19)


def test_search_too_few_votes(tmp_path):
    build_link(tmp_path, [0, 1, 0], done=SEARCH[0] + 0.5e-6)
    with pytest.raises(InputError, match="PD votes"):
        evaluate("link", tmp_path)


def test_search_done_before_trim(tmp_path):
    build_link(tmp_path, [0, 1, 0], done=SEARCH[0] - 0.1e-6)
    with pytest.raises(InputError, match="DONE"):
        evaluate("link", tmp_path)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "dockcoil.post", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    build_link(tmp_path, [0, 1, 1, 0])
    result = run_cli("link", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["coil_pp_ma", "h3_dbc", "h5_dbc", "h7_dbc", "h9_dbc",
                     "tank_beyond_rail_v", "vdd_bounce_v", "vss_bounce_v",
                     "tank_edge_step_v", "vdd_dip_v", "clamp_tank_ua", "clamp_drv_ua", "envelope_ns",
                     "envelope_unrecovered", "reversals", "symbol_errors", "symbols",
                     "power_uw", "energy_nj", "carrier_power_uw", "traps",
                     "trim_phase_deg", "trim_phase_signed_deg", "trim_settle_pct",
                     "pd_misreads", "pd_votes", "pd_votes_left_out",
                     "search_odd_halves", "search_halves"]
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)


@pytest.mark.parametrize("damage", ["no_dat", "no_par", "column", "garbled"])
def test_cli_fails_on_bad_input(tmp_path, damage):
    build_link(tmp_path, [0, 1, 0])
    data = tmp_path / "link.dat"
    lines = data.read_text().splitlines()
    if damage == "no_dat":
        data.unlink()
    elif damage == "no_par":
        (tmp_path / "link.par").unlink()
    elif damage == "column":
        lines[0] = lines[0].replace("bpsk_win", "bpsk_x")
        data.write_text("\n".join(lines) + "\n")
    else:
        lines[500] = lines[500][:30] + " garbage"
        data.write_text("\n".join(lines) + "\n")
    result = run_cli("link", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
