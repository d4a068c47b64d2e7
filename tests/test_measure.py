"""Tests of liplcsynth.measure on signals with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from liplcsynth import measure
from liplcsynth.spice import read_wrdata

VDD = 1.8
CASES = Path(__file__).parent / "cases"


def uneven_times(stop, mean_step, seed=1):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.25, 1.75, int(2.2 * stop / mean_step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def square(t, freq, duty, edge=30e-12, delay=0.0):
    """Trapezoid from 0 to VDD whose rising edge is centred on delay + k/freq."""
    period = 1.0 / freq
    phase = np.mod(t - delay + edge / 2, period)
    corners = [0.0, edge, duty * period, duty * period + edge, period]
    return np.interp(phase, corners, [0.0, VDD, VDD, 0.0, 0.0])


@pytest.fixture
def clock():
    """3.2 GHz, 40 % duty, 30 ps edges, about 2 ps steps of uneven length."""
    t = uneven_times(20e-9, 2e-12)
    return t, square(t, 3.2e9, 0.40, delay=100e-12)


GARBLED = [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1.0, 2.0, 3.0], [0.0, math.nan, 0.0, 1.0]),
    ([0.0, math.nan, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
]


# Crossings and edges

def test_crossings_of_sine():
    freq = 100e6
    t = uneven_times(50e-9, 20e-12)
    v = np.sin(2 * np.pi * freq * t + 0.3)
    rises = measure.crossings(t, v, 0.0, rising=True)
    falls = measure.crossings(t, v, 0.0, rising=False)
    k = np.arange(rises.size)
    assert rises.size == 5 and falls.size == 5
    np.testing.assert_allclose(rises, (k + 1 - 0.3 / (2 * np.pi)) / freq, atol=1e-15)
    np.testing.assert_allclose(falls, (k + 0.5 - 0.3 / (2 * np.pi)) / freq, atol=1e-15)


def test_crossings_both_directions_interleave():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.5, 1.0, 0.0, 1.0]
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, rising=True), [1.0, 3.5])
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, rising=False), [2.5])
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, rising=None), [1.0, 2.5, 3.5])


def test_edges_at_half_supply(clock):
    t, v = clock
    rises = measure.edges(t, v, VDD, rising=True)
    falls = measure.edges(t, v, VDD, rising=False)
    period = 1 / 3.2e9
    np.testing.assert_allclose(rises[:3], 100e-12 + period * np.arange(3), atol=1e-16)
    np.testing.assert_allclose(falls[:3], 100e-12 + period * (0.40 + np.arange(3)), atol=1e-16)


def test_crossings_match_ngspice():
    # tests/cases/rc_clock.sp, whose .meas gave the fifth rise and fall at 1.380741 and 1.535740 ns.
    wave = read_wrdata(CASES / "rc_clock.txt")
    t, v = wave["time"], wave["v(out)"]
    assert measure.edges(t, v, VDD, rising=True)[4] == pytest.approx(1.380741e-9, abs=1e-15)
    assert measure.edges(t, v, VDD, rising=False)[4] == pytest.approx(1.535740e-9, abs=1e-15)
    assert measure.frequency(t, v, VDD / 2, start=0.5e-9) == pytest.approx(3.2e9, rel=1e-5)
    assert measure.duty(t, v, VDD / 2) == pytest.approx(49.6, abs=0.01)


def test_crossings_without_any():
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 0.2, 0.1], 0.5).size == 0


@pytest.mark.parametrize("t, v", GARBLED)
def test_crossings_reject_garbled(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)


def test_crossings_reject_bad_level():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], math.nan)
    with pytest.raises(ValueError):
        measure.edges([0.0, 1.0], [0.0, 1.0], 0.0, rising=True)


# Frequency and duty

def test_frequency_of_square(clock):
    t, v = clock
    assert measure.frequency(t, v, VDD / 2) == pytest.approx(3.2e9, rel=1e-9)
    assert measure.frequency(t, v, VDD / 2, start=10e-9) == pytest.approx(3.2e9, rel=1e-9)


def test_frequency_of_sine():
    t = uneven_times(203e-9, 50e-12, seed=3)
    v = 0.9 + 0.4 * np.sin(2 * np.pi * 98e6 * t)
    assert measure.frequency(t, v, 0.9) == pytest.approx(98e6, rel=1e-8)


def test_frequency_fits_a_line_not_the_ends():
    # Last edge 30 ps late: first to last would read low, the fit moves by a small fraction of that.
    rises = 1e-9 + np.arange(11) / 3.2e9
    rises[-1] += 30e-12
    t = np.sort(np.concatenate((rises - 5e-12, rises + 5e-12)))
    v = np.tile([0.0, VDD], rises.size)
    end_to_end = 10 / (rises[-1] - rises[0])
    fitted = measure.frequency(t, v, VDD / 2)
    assert abs(fitted - 3.2e9) < 0.5 * abs(end_to_end - 3.2e9)


def test_frequency_needs_three_rises(clock):
    t, v = clock
    with pytest.raises(ValueError):
        measure.frequency(t, v, VDD / 2, start=t[-1] - 0.5e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 2 * VDD)


def test_duty_of_square(clock):
    t, v = clock
    assert measure.duty(t, v, VDD / 2) == pytest.approx(40.0, abs=1e-6)
    assert measure.duty(t, VDD - v, VDD / 2) == pytest.approx(60.0, abs=1e-6)
    assert measure.duty(t, v, VDD / 2, start=5.05e-9) == pytest.approx(40.0, abs=1e-6)


def test_duty_moves_with_level(clock):
    # At a quarter of the swing each high phase gains half an edge, 15 ps of 312.5 ps.
    t, v = clock
    assert measure.duty(t, v, VDD / 4) == pytest.approx(40.0 + 100 * 15e-12 * 3.2e9, abs=1e-6)


def test_duty_needs_two_periods(clock):
    t, v = clock
    with pytest.raises(ValueError):
        measure.duty(t, v, VDD / 2, start=t[-1] - 0.5e-9)


@pytest.mark.parametrize("t, v", GARBLED)
def test_frequency_and_duty_reject_garbled(t, v):
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.5)
    with pytest.raises(ValueError):
        measure.duty(t, v, 0.5)


# Phase offset and settling

def test_phase_offset_sign_and_size():
    ref = 5e-9 + 10e-9 * np.arange(20)
    fb = ref + 37e-12
    np.testing.assert_allclose(measure.phase_offset(ref, fb), 37e-12, atol=1e-18)
    np.testing.assert_allclose(measure.phase_offset(fb, ref), -37e-12, atol=1e-18)


def test_phase_offset_pairs_nearest_edge():
    ref = 10e-9 * np.arange(1, 6)
    fb = np.concatenate(([0.3e-9], ref[:-1] - 20e-12, [ref[-1] + 15e-12, 55e-9]))
    np.testing.assert_allclose(measure.phase_offset(ref, fb), [-20e-12] * 4 + [15e-12], atol=1e-18)
    np.testing.assert_allclose(measure.phase_offset(ref, [21e-9]), ref * -1 + 21e-9)


@pytest.mark.parametrize("ref, fb", [([], [1.0]), ([1.0], []), ([1.0, math.nan], [1.0]),
                                     ([2.0, 1.0], [1.0, 2.0])])
def test_phase_offset_rejects_garbled(ref, fb):
    with pytest.raises(ValueError):
        measure.phase_offset(ref, fb)


def test_settled_peak_to_peak():
    cycles = np.arange(100)
    offsets = 200e-12 * np.exp(-cycles / 8) + 4e-12 * np.sin(2 * np.pi * cycles / 7)
    tail = offsets[-32:]
    assert measure.settled_peak_to_peak(offsets, 32) == pytest.approx(tail.max() - tail.min())
    assert 7.5e-12 < measure.settled_peak_to_peak(offsets, 32) < 8e-12
    with pytest.raises(ValueError):
        measure.settled_peak_to_peak(offsets[:31], 32)


def test_still_moving():
    cycles = np.arange(60)
    ripple = 0.5e-12 * np.sin(2 * np.pi * cycles / 5)
    assert measure.drift(0.1e-12 * cycles, 20) == pytest.approx(1.9e-12)
    assert measure.still_moving(0.1e-12 * cycles + ripple, 20, 1e-12)
    assert measure.still_moving(-0.1e-12 * cycles + ripple, 20, 1e-12)
    assert not measure.still_moving(0.02e-12 * cycles + ripple, 20, 1e-12)
    assert not measure.still_moving(30e-12 + ripple, 20, 1e-12)


@pytest.mark.parametrize("offsets", [[], [1e-12] * 19, [1e-12] * 19 + [math.nan]])
def test_settling_rejects_short_or_garbled(offsets):
    with pytest.raises(ValueError):
        measure.still_moving(offsets, 20, 1e-12)
    with pytest.raises(ValueError):
        measure.settled_peak_to_peak(offsets, 20)


# Worst of a set

def test_worst_from_target_in_both_orders():
    assert measure.worst([47.0, 54.0], 50) == 54.0
    assert measure.worst([54.0, 47.0], 50) == 54.0
    assert measure.worst([53.0, 44.0], 50) == 44.0
    assert measure.worst([44.0, 53.0], 50) == 44.0


def test_worst_with_key():
    runs = [{"seed": 1, "duty_pct": 51.0}, {"seed": 2, "duty_pct": 47.5}]
    assert measure.worst(runs, 50, key=lambda run: run["duty_pct"])["seed"] == 2
    assert measure.worst(runs[::-1], 50, key=lambda run: run["duty_pct"])["seed"] == 2


def test_worst_max_and_min_in_both_orders():
    assert measure.worst_max([-3.0, 2.0]) == 2.0
    assert measure.worst_max([2.0, -3.0]) == 2.0
    assert measure.worst_min([-3.0, 2.0]) == -3.0
    assert measure.worst_min([2.0, -3.0]) == -3.0
    assert measure.worst_max([(1, 7.0), (2, 9.0)], key=lambda pair: pair[1]) == (2, 9.0)


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.nan]])
def test_worst_rejects_empty_or_nan(values):
    with pytest.raises(ValueError):
        measure.worst(values, 50)
    with pytest.raises(ValueError):
        measure.worst_max(values)
    with pytest.raises(ValueError):
        measure.worst_min(values)


# Local slope

def test_local_slope_of_parabola():
    x = np.array([0.5, 0.6, 0.8, 0.85, 1.0, 1.3])
    slope = measure.local_slope(x, x ** 2)
    np.testing.assert_allclose(slope[1:-1], 2 * x[1:-1])
    np.testing.assert_allclose(slope[[0, -1]], [x[0] + x[1], x[-2] + x[-1]])


def test_local_slope_keeps_sign():
    vctrl = np.linspace(0.6, 1.2, 7)
    freq = 3.3e9 - 170e6 * (vctrl - 0.6)
    np.testing.assert_allclose(measure.local_slope(vctrl, freq), -170e6)


@pytest.mark.parametrize("x, y", [([], []), ([1.0], [2.0]), ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
                                  ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]), ([0.0, 1.0], [0.0, 1.0, 2.0]),
                                  ([0.0, 1.0, 2.0], [0.0, math.nan, 2.0])])
def test_local_slope_rejects_garbled(x, y):
    with pytest.raises(ValueError):
        measure.local_slope(x, y)


# Crossover

def charge_pump_loop(freq):
    """Type-II, second-order filter: R 47.4 kohm, C1 7.7 pF, C2 0.43 pF, 50 uA, 170 MHz/V, N 32."""
    r, c1, c2 = 47.4e3, 7.7e-12, 0.43e-12
    icp, kvco, n = 50e-6, 2 * np.pi * 170e6, 32
    cs = c1 * c2 / (c1 + c2)
    s = 2j * np.pi * np.asarray(freq)
    return icp * kvco / (2 * np.pi * n) * (1 + s * r * c1) / (s ** 2 * (c1 + c2) * (1 + s * r * cs))


def test_crossover_of_charge_pump_loop():
    f_unity = brentq(lambda f: abs(charge_pump_loop(f)) - 1, 1e5, 1e8)
    margin = 180 + np.degrees(np.angle(charge_pump_loop(f_unity)))

    freq = np.logspace(4, 9, 201)
    found, found_margin = measure.crossover(freq, charge_pump_loop(freq))
    assert 1.7e6 < f_unity < 2.1e6 and 50 < margin < 70
    assert found == pytest.approx(f_unity, rel=2e-3)
    assert found_margin == pytest.approx(margin, abs=0.2)


def test_crossover_with_sampling_delay():
    # Half a reference period of delay takes 360 * f * T / 2 degrees off the margin.
    freq = np.logspace(4, 9, 401)
    plain = measure.crossover(freq, charge_pump_loop(freq))
    delayed = measure.crossover(freq, charge_pump_loop(freq) * np.exp(-1j * np.pi * freq * 10e-9))
    assert delayed[0] == pytest.approx(plain[0], rel=1e-9)
    assert delayed[1] == pytest.approx(plain[1] - 180 * plain[0] * 10e-9, abs=0.05)


def test_crossover_of_type_three_loop():
    # Phase starts at -270 degrees, which np.angle gives as +90.
    zero = 0.5e6
    f0 = (8e18 / 17) ** (1 / 3)

    def loop(f):
        return (f0 / (1j * f)) ** 3 * (1 + 1j * f / zero) ** 2

    f_unity = brentq(lambda f: abs(loop(f)) - 1, 1e5, 1e8)
    found, margin = measure.crossover(np.logspace(4, 9, 201), loop(np.logspace(4, 9, 201)))
    assert found == pytest.approx(f_unity, rel=2e-3)
    assert margin == pytest.approx(-90 + 2 * np.degrees(np.arctan(f_unity / zero)), abs=0.2)


def test_crossover_of_integrator():
    freq = np.logspace(3, 9, 25)
    found, margin = measure.crossover(freq, 2e6 / (1j * freq))
    assert found == pytest.approx(2e6, rel=1e-9)
    assert margin == pytest.approx(90.0, abs=1e-9)


@pytest.mark.parametrize("freq, gain", [
    (np.logspace(4, 5, 11), charge_pump_loop(np.logspace(4, 5, 11))),
    (np.logspace(8, 9, 11), charge_pump_loop(np.logspace(8, 9, 11))),
    ([], []),
    ([1e6, 2e6], [2.0, 0.5, 0.1]),
    ([2e6, 1e6, 3e6], [2.0, 0.5, 0.1]),
    ([1e6, 2e6, 3e6], [2.0, math.nan, 0.1]),
    ([-1e6, 2e6, 3e6], [2.0, 0.5, 0.1]),
])
def test_crossover_rejects_no_crossing_or_garbled(freq, gain):
    with pytest.raises(ValueError):
        measure.crossover(freq, gain)


def test_series_takes_finite_one_dimensional_sequences():
    assert list(measure.series("v", [0.1, 0.2])) == [0.1, 0.2]
    for bad in ([0.1], [[0.1, 0.2]], [0.1, float("nan")], []):
        with pytest.raises(ValueError):
            measure.series("v", bad)
