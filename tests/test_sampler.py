# ==========================================================================
# test_sampler.py    PD decision figures of the quadrature sampler bench
# ==========================================================================

import numpy as np
import pytest

from dockcoil import sampler
from dockcoil.waveform import InputError, Record

VDD      = 1.8
PERIOD   = 50e-9
EDGE     = 0.1e-9
CLK_SCLK = 3.8e-9
CLK_PD   = 0.4e-9


def two_level(time, edges, initial):
    knots, values, level = [0.0], [initial], initial
    for edge in sorted(edges):
        other = VDD - level
        knots += [edge - EDGE / 2, edge + EDGE / 2]
        values += [level, other]
        level = other
    knots.append(time[-1])
    values.append(level)
    return np.interp(time, knots, values)


def record(offsets, decision=0.0, swapped=False, start=112.5e-9 + CLK_SCLK):
    """CLK40 at 40 MHz, SCLK 3.8 ns after every other CLK40 fall, ZC
    falling at each offset from SCLK and rising half a period later, PD the
    flop's read of ZC 0.4 ns after SCLK."""
    rises = start + np.arange(len(offsets)) * PERIOD
    stop = rises[-1] + PERIOD
    time = np.unique(np.concatenate((np.linspace(0.0, stop, 200001),
                                     rises, rises + np.array(offsets))))
    clock_falls = np.arange(12.5e-9, stop, 25e-9)
    clock = two_level(time, [*np.arange(0, stop, 25e-9)[1:], *clock_falls], VDD)
    sclk = two_level(time, [*rises, *(rises + PERIOD / 2)], 0.0)
    falls = rises + np.array(offsets)
    zc = two_level(time, [*falls, *(falls + PERIOD / 2)], VDD)
    reads = [int((offset > decision) != swapped) for offset in offsets]
    pd_edges, level = [], 0
    for rise, read in zip(rises, reads):
        if read != level:
            pd_edges.append(rise + CLK_PD)
            level = read
    pd = two_level(time, pd_edges, 0.0)
    return Record(time, {"clk40": clock, "zc": zc, "pd": pd, "sclk": sclk})


OFFSETS = [-2e-9, -1e-9, -0.1e-9, -0.06e-9, -0.02e-9, 0.02e-9, 0.06e-9, 1e-9, 2e-9]


def test_votes_of_a_known_flop():
    rows = sampler.votes(record(OFFSETS, decision=-0.04e-9), VDD / 2, PERIOD, 90e-9)
    figures = sampler.sampler_figures(rows, 0.04e-9)
    assert figures["decision_offset_ns"] == pytest.approx(-0.04, abs=0.002)
    assert figures["window_ns"] == 0
    assert figures["clk40_to_sclk_ns"] == pytest.approx(3.8, abs=0.002)
    assert figures["clk40_to_decision_ns"] == pytest.approx(3.76, abs=0.003)
    assert figures["clock_to_pd_ns"] == pytest.approx(0.4, abs=0.002)
    assert figures["votes"] == len(OFFSETS)


def test_swapped_reads_fail():
    # PD reading the complement of ZC puts a 1 at the sweep's earliest offset
    rows = sampler.votes(record(OFFSETS, swapped=True), VDD / 2, PERIOD, 90e-9)
    with pytest.raises(InputError, match="end of the sweep"):
        sampler.decision(rows)


@pytest.mark.parametrize("order", [1, -1])
def test_window_of_reads_both_ways(order):
    # the same 0.02 ns offset read both ways, in either order, and one
    # undecided read at -0.06 ns
    rows = [(-1e-9, 0, 0.3e-9, 3.8e-9), (1e-9, 1, 0.3e-9, 3.8e-9)]
    pair = [(0.02e-9, 0, None, 3.8e-9), (0.02e-9, 1, 0.3e-9, 3.8e-9)][::order]
    rows += pair + [(-0.06e-9, None, None, 3.8e-9)]
    offset, window = sampler.decision(rows)
    assert window == pytest.approx(0.08e-9)
    assert offset == pytest.approx(-0.02e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_clock_to_pd(order):
    delays = [0.3e-9, 0.7e-9][::order]
    rows = [(-1e-9, 0, delays[0], 3.8e-9), (1e-9, 1, delays[1], 3.9e-9)]
    figures = sampler.sampler_figures(rows, 0.02e-9)
    assert figures["clock_to_pd_ns"] == pytest.approx(0.7)
    assert figures["sclk_spread_ns"] == pytest.approx(0.1)


def test_decision_at_the_sweep_end_fails():
    rows = [(-1e-9, 1, 0.3e-9, 3.8e-9), (1e-9, 1, 0.3e-9, 3.8e-9), (0.0, 0, None, 3.8e-9)]
    with pytest.raises(InputError, match="end of the sweep"):
        sampler.decision(rows)


def test_one_sided_reads_fail():
    with pytest.raises(InputError, match="same"):
        sampler.decision([(-1e-9, 1, None, 3.8e-9), (1e-9, 1, None, 3.8e-9)])


def test_sweep_order_meets_each_fine_offset_from_both_sides():
    offsets = sampler.sweep_offsets()
    fine = offsets[sampler.COARSE.size:]
    assert np.all(np.diff(fine[:sampler.FINE.size]) > 0)
    assert np.all(np.diff(fine[sampler.FINE.size:]) < 0)
    assert offsets.min() == pytest.approx(-5e-9) and offsets.max() == pytest.approx(5e-9)


def test_zc_source_edges():
    line = sampler.zc_source([100e-9], PERIOD)
    points = line.split("PWL(")[1].rstrip(")").split("  ")
    assert points[1:] == ["9.985000e-08 {vdd}", "1.001500e-07 0",
                          "1.248500e-07 0", "1.251500e-07 {vdd}"]


def test_missing_and_garbled_records(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        sampler.evaluate(tmp_path, "quad_sampler")
    (tmp_path / "quad_sampler.dat").write_text("time clk40 zc pd sclk\n" + "0 1 2 x 4\n" * 20)
    (tmp_path / "quad_sampler.par").write_text("vdd 1.8\nf_carrier 2e7\nstep_cap 2e-11\nreltol 1e-4\n")
    with pytest.raises(InputError, match="not a number"):
        sampler.evaluate(tmp_path, "quad_sampler")
