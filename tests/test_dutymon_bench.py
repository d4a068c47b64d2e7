"""Measurements of the duty-cycle monitor's bench."""

from pathlib import Path

import numpy as np
import pytest

from benches.dutymon import bracket, centred_means, decisions, edge_error, edges_setup, mean_power, setup, trip
from liplcsynth.spice import SimulationError, read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 10e-9
STEP = 0.5e-9


def run(threshold, rate, start, upper=False, stop=200e-9):
    """A monitor run on paper: both inputs share a start-up dip and a kick, and the flag
    follows the sign of their difference at each rising reference edge."""
    t = np.arange(0, stop + STEP / 2, STEP)
    phase = ((t - 2e-9) / PERIOD) % 1
    ref = np.where((phase < 0.5) & (t >= 2e-9), VDD, 0.0)
    duty = start + rate * np.maximum(t - 2e-9, 0) / PERIOD
    common = -0.01 * VDD * np.exp(-t / 40e-9)
    kick = np.where(phase < 0.5, -0.01, 0.01)
    tap = (0.58 if upper else 0.42) * VDD + common + kick
    average = duty * VDD + common + kick
    tap[0] = (0.58 if upper else 0.42) * VDD
    flag = np.zeros_like(t)
    for edge in 2e-9 + PERIOD * np.arange(int(stop / PERIOD)):
        k = int(round(edge / STEP))
        above = (average[k] - tap[k]) / VDD > threshold
        flag[t >= edge + 1e-9] = VDD if above == upper else 0.0
    return {"time": t, "v(ref)": ref, "flag": flag, "avg": average, "tap": tap}


# decisions

def test_decisions_read_each_cycle_after_its_edge():
    t = np.arange(0, 40e-9, STEP)
    flag = np.where((t > 13e-9) & (t < 23e-9), VDD, 0.0)
    edges, high = decisions(t, flag, [2e-9, 12e-9, 22e-9, 32e-9], PERIOD, VDD)
    # the last edge's read falls past the end
    assert list(edges) == pytest.approx([2e-9, 12e-9, 22e-9])
    assert list(high) == [False, True, False]


def test_decisions_garbled_or_missing_flag_fails():
    t = np.arange(0, 40e-9, STEP)
    with pytest.raises(ValueError, match="logic level"):
        decisions(t, np.full_like(t, VDD / 2), [2e-9, 12e-9], PERIOD, VDD)
    with pytest.raises(ValueError):
        decisions(t, np.full_like(t, np.nan), [2e-9], PERIOD, VDD)
    with pytest.raises(ValueError):
        decisions(t, np.zeros(5), [2e-9], PERIOD, VDD)
    with pytest.raises(ValueError, match="no reference edge"):
        decisions(t, np.zeros_like(t), [39e-9], PERIOD, VDD)


# centred means

def test_centred_means_drop_a_periodic_kick_and_keep_a_ramp():
    t = np.arange(0, 100e-9, 0.01e-9)
    kick = 0.03 * np.sin(2 * np.pi * (t - 2e-9) / PERIOD)
    v = 0.7 + 1e6 * t + kick
    means = centred_means(t, v, [22e-9, 52e-9], PERIOD)
    assert means == pytest.approx([0.7 + 0.022, 0.7 + 0.052], abs=1e-5)


def test_centred_means_outside_the_waveform_fails():
    t = np.arange(0, 100e-9, 0.1e-9)
    with pytest.raises(ValueError):
        centred_means(t, np.ones_like(t), [3e-9], PERIOD)
    with pytest.raises(ValueError):
        centred_means(t, np.ones_like(t), [97e-9], PERIOD)


# bracket

def test_bracket_lies_between_the_closest_decisions_in_any_order():
    levels = np.array([0.410, 0.4192, 0.4199, 0.4215, 0.4230])
    above = levels > 0.4195
    for order in (np.arange(5), np.arange(5)[::-1], np.array([3, 0, 4, 2, 1])):
        level, width = bracket(levels[order], above[order])
        assert level == pytest.approx((0.4192 + 0.4199) / 2)
        assert width == pytest.approx(0.0007)


def test_bracket_needs_both_sides():
    with pytest.raises(ValueError, match="never changed"):
        bracket([0.41, 0.42], [True, True])
    with pytest.raises(ValueError, match="never changed"):
        bracket([0.41, 0.42], [False, False])
    with pytest.raises(ValueError):
        bracket([0.41, 0.42], [True])


# trip points

@pytest.mark.parametrize("rate,start", [(0.0002, 0.416), (-0.0002, 0.423)])
def test_lower_trip_of_a_known_ramp_both_ways(rate, start):
    data = run(-0.0005, rate, start)
    level, width = trip(data, "flag", "avg", "tap", VDD, upper=False)
    # within half the ramp's step a cycle, a tenth of a swapped threshold's error
    assert level == pytest.approx(0.4195, abs=0.00012)
    assert 0 < width <= 0.0002 + 1e-9


@pytest.mark.parametrize("rate,start", [(0.0002, 0.578), (-0.0002, 0.583)])
def test_upper_trip_of_a_known_ramp_both_ways(rate, start):
    data = run(0.0008, rate, start, upper=True)
    level, width = trip(data, "flag", "avg", "tap", VDD, upper=True)
    assert level == pytest.approx(0.5808, abs=0.00012)


def test_trip_with_the_flag_read_the_wrong_way_fails():
    data = run(-0.0005, 0.0002, 0.416)
    with pytest.raises(ValueError, match="overlap"):
        trip(data, "flag", "avg", "tap", VDD, upper=True)


def test_trip_of_a_coarse_sweep_has_not_converged():
    data = run(-0.0005, 0.004, 0.392)
    with pytest.raises(ValueError, match="not converged"):
        trip(data, "flag", "avg", "tap", VDD, upper=False)


def test_trip_from_the_case_file():
    data = read_wrdata(CASES / "dutymon_lo_ramp.dat")
    level, _ = trip(data, "v(dc_lo)", "v(xdut.avglo)", "v(xdut.reflo)", VDD, upper=False)
    assert level == pytest.approx(0.4195, abs=0.00012)


def test_missing_or_truncated_output_fails():
    with pytest.raises((SimulationError, ValueError)):
        read_wrdata(CASES / "dutymon_truncated.dat")
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "dutymon_none.dat")
    data = read_wrdata(CASES / "dutymon_lo_ramp.dat")
    with pytest.raises(KeyError):
        trip(data, "v(dc_hi)", "v(xdut.avghi)", "v(xdut.refhi)", VDD, upper=True)


# the edges' share

CLOCK = 312.5e-12


def bent_clock(rise, fall, stop=30 * CLOCK, step=0.125e-12):
    """A 3.2 GHz clock of 42 % duty whose edges pass vdd/2 at known times; rise and fall
    are the times, in s, from the rail to vdd/2 and from vdd/2 to the other rail."""
    t = np.arange(0, stop, step)
    starts = np.arange(-1, stop / CLOCK + 1) * CLOCK + 0.1 * CLOCK
    ends = starts + 0.42 * CLOCK
    corners = np.column_stack([starts - rise[0], starts, starts + rise[1], ends - fall[0], ends, ends + fall[1]])
    levels = np.tile([0.0, VDD / 2, VDD, VDD, VDD / 2, 0.0], starts.size)
    return t, np.interp(t, corners.ravel(), levels)


def test_odd_edges_add_nothing():
    t, v = bent_clock((20e-12, 20e-12), (15e-12, 15e-12))
    assert edge_error(t, v, VDD, 2 * CLOCK) == pytest.approx(0.0, abs=1e-4)


def test_bent_edges_both_signs():
    # a slow tail below vdd/2 on the fall adds (50 - 10) ps * vdd / 4 a period: +3.2 %
    t, v = bent_clock((20e-12, 20e-12), (10e-12, 50e-12))
    assert edge_error(t, v, VDD, 2 * CLOCK) == pytest.approx(0.032, abs=1e-4)
    # a slow top on the rise takes as much away
    t, v = bent_clock((10e-12, 50e-12), (20e-12, 20e-12))
    assert edge_error(t, v, VDD, 2 * CLOCK) == pytest.approx(-0.032, abs=1e-4)


def test_edge_error_needs_whole_periods_of_a_clean_clock():
    t, v = bent_clock((20e-12, 20e-12), (15e-12, 15e-12))
    with pytest.raises(ValueError):
        edge_error(t, v, VDD, 29 * CLOCK)
    with pytest.raises(ValueError):
        edge_error(t, np.zeros_like(v), VDD, 0)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        edge_error(t, bad, VDD, 0)


# power and set-up

def test_mean_power_after_the_start():
    t = np.linspace(0, 100e-9, 1001)
    current = np.where(t < 10e-9, -1e-3, -50e-6)
    assert mean_power(t, current, VDD, 10e-9) == pytest.approx(90e-6, rel=1e-3)
    with pytest.raises(ValueError):
        mean_power(t, current, VDD, 200e-9)


def test_setup_includes_the_corner_and_cells():
    text = setup({"header": "/tmp/h.spice", "netlist": "/tmp/cells.spice"})
    assert ".include /tmp/h.spice" in text and ".include /tmp/cells.spice" in text
    assert "start_lo=0.4118" in text and "start_hi=0.575" in text
    assert ".csparam tstop=" in text and ".csparam tmax=" in text


def test_edges_setup_carries_both_duties():
    text = edges_setup({"header": "/tmp/h.spice", "netlist": "/tmp/cells.spice"}, 0.41978, 0.57987)
    assert ".include /tmp/h.spice" in text and ".include /tmp/cells.spice" in text
    assert "duty_lo=0.41978" in text and "duty_hi=0.57987" in text
    assert ".csparam duty_hi=0.57987" in text and ".csparam step=" in text
