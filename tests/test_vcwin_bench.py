"""Measurements of the window comparator's bench and of liplcsynth.window."""

from pathlib import Path

import numpy as np
import pytest

from liplcsynth import window
from liplcsynth.spice import SimulationError, read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 10e-9
FIRST = 2.5e-9
STEP = 0.25e-9


def clock(t):
    phase = (t - FIRST) % PERIOD
    level = np.clip(np.where(phase < PERIOD / 2, phase / STEP, (PERIOD - phase) / STEP), 0, 1)
    return VDD * level * (t >= FIRST)


def kicks(t, size):
    """A ripple of zero mean over every cycle, falling from each rising edge."""
    return np.where(t < FIRST, 0.0, -size * np.sin(2 * np.pi * (t - FIRST) / PERIOD))


def comparator(t, difference, limit, cycles, delay=0.5e-9, invert=False):
    """Flag of an ideal comparator that decides on each rising edge and holds the cycle."""
    out = np.zeros_like(t)
    for edge in FIRST + PERIOD * np.arange(cycles + 1):
        state = (difference(edge) > limit) != invert
        out = np.where(t >= edge + delay, VDD if state else 0.0, out)
    return out


def ramp_case(start, stop, limit, cycles=20, invert=False, ripple=0.003):
    t = np.arange(0, cycles * PERIOD + STEP / 2, STEP)
    rate = (stop - start) / t[-1]

    def line(x):
        return start + rate * x

    return t, line(t) + kicks(t, ripple), clock(t), comparator(t, line, limit, cycles, invert=invert)


def runs_from(folder):
    return {part: read_wrdata(folder / f"vcwin_{part}.dat") for part in ("hold", "lower", "upper")}


# thresholds over one ramp

@pytest.mark.parametrize("start, stop", [(-0.02, 0.02), (0.02, -0.02)])
def test_threshold_in_both_directions(start, stop):
    # 2 mV a cycle; the threshold lies halfway between two decisions, so it is found exactly
    limit = start + (stop - start) * (FIRST + 8.5 * PERIOD) / (20 * PERIOD)
    t, difference, ref, out = ramp_case(start, stop, limit)
    assert window.threshold(t, difference, ref, out, VDD) == pytest.approx(limit, abs=5e-5)


def test_threshold_ignores_the_kickback_ripple():
    limit = 0.0031
    clean = window.threshold(*ramp_case(-0.02, 0.02, limit, ripple=0.0), VDD)
    rippled = window.threshold(*ramp_case(-0.02, 0.02, limit, ripple=0.02), VDD)
    assert rippled == pytest.approx(clean, abs=5e-5)
    assert clean == pytest.approx(limit, abs=1e-3)


def test_threshold_of_a_dithering_flag_is_the_middle_of_its_span():
    t, difference, ref, out = ramp_case(-0.02, 0.02, 0.0)
    edges, _ = window.decisions(t, ref, out, VDD)
    edges = edges[edges > PERIOD]
    levels = window.cycle_means(t, difference, edges, PERIOD)
    # flip the decisions either side of the change: new state two cycles early, old one two late
    change = int(np.flatnonzero(levels > 0)[0])
    states = levels > 0
    states[change - 2] = True
    states[change + 1] = False
    flag = np.zeros_like(t)
    for edge, state in zip(edges, states):
        flag = np.where(t >= edge + 0.5e-9, VDD if state else 0.0, flag)
    expected = (levels[change - 2] + levels[change + 1]) / 2
    assert window.threshold(t, difference, ref, flag, VDD) == pytest.approx(expected, abs=1e-9)


def test_a_flag_of_the_wrong_sense_fails():
    t, difference, ref, out = ramp_case(-0.02, 0.02, 0.001, invert=True)
    with pytest.raises(ValueError, match="wrong side"):
        window.threshold(t, difference, ref, out, VDD)


def test_a_flag_that_never_changes_fails():
    t, difference, ref, _ = ramp_case(-0.02, 0.02, 0.001)
    with pytest.raises(ValueError, match="does not change"):
        window.threshold(t, difference, ref, np.zeros_like(t), VDD)
    with pytest.raises(ValueError, match="does not move"):
        window.threshold(t, np.full_like(t, 0.01), ref, np.zeros_like(t), VDD)


def test_threshold_rejects_garbage():
    t, difference, ref, out = ramp_case(-0.02, 0.02, 0.001)
    with pytest.raises(ValueError):
        window.threshold(t, difference[:-1], ref, out, VDD)
    with pytest.raises(ValueError):
        window.threshold(t, np.where(t > 1e-7, np.nan, difference), ref, out, VDD)
    with pytest.raises(ValueError):
        window.threshold(t[::-1], difference, ref, out, VDD)
    with pytest.raises(ValueError):
        window.threshold(t, difference, np.zeros_like(t), out, VDD)


def test_cycle_means_remove_a_periodic_ripple():
    t = np.arange(0, 100e-9 + STEP / 2, STEP)
    edges = FIRST + PERIOD * np.arange(1, 9)
    means = window.cycle_means(t, 0.5 + 1e6 * t + kicks(t, 0.05), edges, PERIOD)
    assert means == pytest.approx(0.5 + 1e6 * edges, abs=2e-4)
    with pytest.raises(ValueError):
        window.cycle_means(t, t, [t[-1]], PERIOD)


# from the comparator's inputs to vtune

def test_vtune_at_on_a_line_in_both_orders():
    points = [(0.9, -0.1625), (0.655, -0.0182)]
    expected = 0.655 - (0.001 + 0.0182) / 0.589
    assert window.vtune_at(points, 0.001) == pytest.approx(expected, abs=2e-4)
    assert window.vtune_at(points[::-1], 0.001) == pytest.approx(expected, abs=2e-4)
    # a rising line, as the upper comparator's
    assert window.vtune_at([(0.9, -0.2), (1.2, -0.0233)], 0.0) == pytest.approx(1.2396, abs=2e-4)


def test_vtune_at_rejects_flat_far_and_garbled_input():
    with pytest.raises(ValueError):
        window.vtune_at([(0.9, 0.01), (0.6, 0.01)], 0.0)
    with pytest.raises(ValueError):
        window.vtune_at([(0.9, 0.1), (0.9, 0.2)], 0.15)
    with pytest.raises(ValueError):
        window.vtune_at([(0.9, -0.16), (0.8, -0.1)], 0.5)
    with pytest.raises(ValueError):
        window.vtune_at([(0.9, -0.16)], 0.0)
    with pytest.raises(ValueError):
        window.vtune_at([(0.9, np.nan), (0.6, 0.01)], 0.0)


# trip points from a run's outputs

def test_trips_from_a_known_run():
    found = window.trips(runs_from(CASES / "vcwin_run"), VDD)
    assert found["trip_lo_v"] == pytest.approx(0.620, abs=5e-4)
    assert found["trip_hi_v"] == pytest.approx(1.230, abs=5e-4)
    assert found["threshold_lo_mv"] == pytest.approx(1.0, abs=0.05)
    assert found["threshold_hi_mv"] == pytest.approx(-0.5, abs=0.05)


def test_figures_from_a_known_run():
    found = window.figures(runs_from(CASES / "vcwin_run"), VDD)
    assert found["kick_fc"] == pytest.approx(0.2, rel=0.02)
    assert found["kick_ripple_uv"] == pytest.approx(30.0, rel=0.01)
    assert found["kick_spur_dbc"] == pytest.approx(20 * np.log10(240e6 * 30e-6 / 100e6 / 2), abs=0.1)
    assert found["power_uw"] == pytest.approx(66.6, rel=1e-6)


def test_swapped_flags_fail():
    runs = runs_from(CASES / "vcwin_run")
    runs["lower"]["v(vc_lo)"] = VDD - runs["lower"]["v(vc_lo)"]
    with pytest.raises(ValueError, match="wrong side"):
        window.trips(runs, VDD)


def test_missing_and_garbled_outputs_fail(tmp_path):
    runs = runs_from(CASES / "vcwin_run")
    without = dict(runs, upper={k: v for k, v in runs["upper"].items() if k != "v(vc_hi)"})
    with pytest.raises(ValueError, match="v\\(vc_hi\\)"):
        window.trips(without, VDD)
    with pytest.raises(ValueError, match="no hold run"):
        window.figures({k: v for k, v in runs.items() if k != "hold"}, VDD)
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "vcwin_garbled.dat")
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "vcwin_upper.dat")


def test_a_netlist_without_the_window_fails_before_simulating(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vbuf inp out ib vdd vss\n.ends vbuf\n")
    ctx = {"dir": tmp_path, "header": str(tmp_path / "header.spice"), "netlist": str(netlist), "vdd": VDD}
    with pytest.raises(SimulationError, match="vcwin"):
        window.trip_points(ctx)
    assert not (tmp_path / "vcwin.sp").exists()


# kickback and power

def test_kick_charge_of_known_pulses():
    t = np.arange(0, 100e-9 + STEP / 2, STEP)
    phase = (t - FIRST) % PERIOD
    rise = np.isclose(phase, 0.0, atol=1e-13)
    fall = np.isclose(phase, PERIOD / 2, atol=1e-13)
    for charge in (0.1e-15, 0.2e-15):
        current = (rise.astype(float) - fall.astype(float)) * charge / STEP + 1e-9
        assert window.kick_charge(t, current, 1e8, 10e-9, 90e-9) == pytest.approx(charge, rel=0.02)
    with pytest.raises(ValueError):
        window.kick_charge(t, current, 1e8, 10e-9, 30e-9)


def test_ripple_with_drift_and_spur():
    t = np.arange(0, 200e-9, 0.1e-9)
    v = 0.9 + 5e3 * t + 40e-6 * np.sin(2 * np.pi * 1e8 * t + 0.3) + 10e-6 * np.sin(2 * np.pi * 2e8 * t)
    assert window.ripple(t, v, 1e8, 20e-9, 190e-9) == pytest.approx(40e-6, rel=0.03)
    assert window.spur_dbc(100e-6, 240e6, 1e8) == pytest.approx(-78.42, abs=0.01)
    assert window.spur_dbc(50e-6, -240e6, 1e8) == pytest.approx(-84.44, abs=0.01)
    with pytest.raises(ValueError):
        window.spur_dbc(-1e-6)


def test_average_power_of_a_supply_source():
    t = np.linspace(0, 100e-9, 101)
    current = np.where(t < 50e-9, -20e-6, -40e-6)
    assert window.average_power(t, current, 1.8, 0, 100e-9) == pytest.approx(54e-6, rel=0.01)
    with pytest.raises(ValueError):
        window.average_power(t, current, 1.8, 200e-9, 300e-9)


# stimulus

def test_each_ramp_starts_on_the_flags_off_side_and_crosses_its_trip():
    for vdd in (1.71, 1.8, 1.89):
        _, controls = window.stimulus(vdd)
        lower, upper = window.LOWER_SHARE * vdd, window.UPPER_SHARE * vdd
        assert controls["lo_start"] > lower > controls["lo_stop"]
        assert controls["hi_start"] < upper < controls["hi_stop"]
        assert controls["t_run"] > 20 / window.FREF
