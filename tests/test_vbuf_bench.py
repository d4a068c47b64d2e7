"""Measurements of the vctrl follower's bench."""

from pathlib import Path

import numpy as np
import pytest

from benches.vbuf import (at_frequency, bandwidth, follow_range, integrated, largest_capacitance,
                          lowest_bandwidth, own_noise)
from liplcsynth.spice import read_wrdata

CASES = Path(__file__).parent / "cases"


def pole(freq, fp, dc=1.0):
    return dc / np.sqrt(1 + (freq / fp) ** 2)


# follow_range

def test_range_known_ends_and_offset():
    vin = np.arange(0.1, 1.751, 0.005)
    error = np.full_like(vin, 0.002)
    error = np.where(vin > 1.4, 0.002 + 0.5 * (vin - 1.4), error)
    error = np.where(vin < 0.3, 0.002 - 0.5 * (0.3 - vin), error)
    low, high, offset = follow_range(vin, vin + error, 0.9, 0.010)
    assert offset == pytest.approx(0.002, abs=1e-9)
    assert low == pytest.approx(0.28, abs=1e-6)
    assert high == pytest.approx(1.42, abs=1e-6)


def test_range_ends_are_not_swapped_and_sign_does_not_matter():
    vin = np.arange(0.1, 1.751, 0.005)
    # falls away at the bottom, rises at the top, then the other way round
    first = np.where(vin < 0.4, -0.2 * (0.4 - vin), np.where(vin > 1.2, 0.1 * (vin - 1.2), 0.0))
    second = np.where(vin < 0.4, 0.2 * (0.4 - vin), np.where(vin > 1.2, -0.1 * (vin - 1.2), 0.0))
    for error in (first, second):
        low, high, offset = follow_range(vin, vin + error, 0.9, 0.010)
        assert offset == pytest.approx(0.0, abs=1e-12)
        assert low == pytest.approx(0.35, abs=1e-6)
        assert high == pytest.approx(1.30, abs=1e-6)


def test_range_stops_at_the_first_crossing_from_the_centre():
    vin = np.arange(0.1, 1.751, 0.005)
    # an excursion at 1.2 V ends the range although the error comes back later
    error = np.where((vin > 1.2025) & (vin < 1.2525), 0.05, 0.0)
    low, high, _ = follow_range(vin, vin + error, 0.9, 0.010)
    # a fifth of the step past 1.2 V, where the excess of 0.04 V starts
    assert high == pytest.approx(1.201, abs=1e-6)
    assert low == pytest.approx(0.1)


def test_range_that_never_leaves_ends_at_the_sweep():
    vin = np.linspace(0.3, 1.5, 241)
    low, high, offset = follow_range(vin, vin - 0.004, 0.9, 0.010)
    assert (low, high) == (pytest.approx(0.3), pytest.approx(1.5))
    assert offset == pytest.approx(-0.004)


def test_range_rejects_garbage():
    vin = np.linspace(0.3, 1.5, 241)
    with pytest.raises(ValueError):
        follow_range(vin, vin[:-1], 0.9, 0.01)
    with pytest.raises(ValueError):
        follow_range(vin[::-1], vin[::-1], 0.9, 0.01)
    with pytest.raises(ValueError):
        follow_range(vin, np.full_like(vin, np.nan), 0.9, 0.01)
    with pytest.raises(ValueError):
        follow_range(vin, vin, 1.7, 0.01)
    with pytest.raises(ValueError):
        follow_range(vin, vin, 0.9, 0.0)
    with pytest.raises(ValueError):
        follow_range([], [], 0.9, 0.01)


# bandwidth

def test_bandwidth_of_one_pole():
    freq = np.logspace(4, 9, 251)
    assert bandwidth(freq, pole(freq, 40e6)) == pytest.approx(40e6, rel=0.005)


def test_bandwidth_is_taken_against_the_low_frequency_gain():
    freq = np.logspace(4, 9, 251)
    assert bandwidth(freq, pole(freq, 40e6, dc=0.95)) == pytest.approx(40e6, rel=0.005)


def test_bandwidth_past_a_peak():
    freq = np.logspace(4, 9, 251)
    gain = pole(freq, 40e6) * (1 + 0.3 * np.exp(-np.log(freq / 20e6) ** 2))
    assert bandwidth(freq, gain) > 40e6


def test_bandwidth_rejects_short_sweep_and_garbage():
    freq = np.logspace(4, 7, 151)
    with pytest.raises(ValueError):
        bandwidth(freq, pole(freq, 40e6))
    with pytest.raises(ValueError):
        bandwidth(freq, pole(freq, 40e6)[:-1])
    with pytest.raises(ValueError):
        bandwidth(freq[::-1], pole(freq, 1e5))
    with pytest.raises(ValueError):
        bandwidth(freq, np.full_like(freq, np.nan))


def test_lowest_bandwidth_in_both_orders():
    freq = np.logspace(4, 9, 251)
    slow = {"frequency": freq, "gain": pole(freq, 30e6)}
    fast = {"frequency": freq, "gain": pole(freq, 60e6)}
    assert lowest_bandwidth([slow, fast]) == pytest.approx(30e6, rel=0.005)
    assert lowest_bandwidth([fast, slow]) == pytest.approx(30e6, rel=0.005)
    with pytest.raises(ValueError):
        lowest_bandwidth([])


# input capacitance

def test_capacitance_at_frequency_and_largest_in_both_orders():
    freq = np.logspace(4, 9, 251)
    small = {"frequency": freq, "cin": np.full_like(freq, 12e-15)}
    large = {"frequency": freq, "cin": np.where(freq > 5e6, 30e-15, 15e-15)}
    assert at_frequency(freq, large["cin"], 1e6) == pytest.approx(15e-15)
    assert largest_capacitance([small, large], 1e6) == pytest.approx(15e-15)
    assert largest_capacitance([large, small], 1e6) == pytest.approx(15e-15)
    with pytest.raises(ValueError):
        at_frequency(freq, small["cin"], 2e9)
    with pytest.raises(ValueError):
        largest_capacitance([], 1e6)


# noise

def test_own_noise_counts_device_totals_under_the_instance_only():
    columns = read_wrdata(CASES / "vbuf_noise.txt")
    assert own_noise(columns, "xbuf") == pytest.approx([5e-9, 5e-9], rel=1e-6)


def test_own_noise_counts_resistors_inside():
    freq = np.array([1e6, 1e7])
    columns = {"frequency": freq,
               "onoise.m.xbuf.xm1.msky130_fd_pr__nfet_01v8": np.array([3e-9, 3e-9]),
               "onoise_r.xbuf.xr.x0.rbody": np.array([4e-9, 4e-9]),
               "onoise_r.xbuf.xr.x0.rbody_thermal": np.array([4e-9, 4e-9]),
               "onoise_spectrum": np.array([6e-9, 6e-9])}
    assert own_noise(columns, "xbuf") == pytest.approx([5e-9, 5e-9])


def test_own_noise_rejects_missing_and_inconsistent_input():
    columns = read_wrdata(CASES / "vbuf_noise.txt")
    with pytest.raises(ValueError):
        own_noise(columns, "xnone")
    without_total = {k: v for k, v in columns.items() if k != "onoise_spectrum"}
    with pytest.raises(ValueError):
        own_noise(without_total, "xbuf")
    too_small = dict(columns, onoise_spectrum=np.array([2e-9, 2e-9]))
    with pytest.raises(ValueError):
        own_noise(too_small, "xbuf")


def test_integrated_flat_density():
    freq = np.logspace(4, 8, 81)
    density = np.full_like(freq, 10e-9)
    assert integrated(freq, density, 1e6, 50e6) == pytest.approx(10e-9 * np.sqrt(49e6), rel=1e-9)
    with pytest.raises(ValueError):
        integrated(freq, density, 1e3, 50e6)
    with pytest.raises(ValueError):
        integrated(freq, density[:-1], 1e6, 50e6)
