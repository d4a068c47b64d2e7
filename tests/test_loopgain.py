"""Tests of liplcsynth.loopgain against loops worked by hand."""

import math

import numpy as np
import pytest

from liplcsynth import loopgain
from liplcsynth.loopgain import Loop

R, C1 = 47.4e3, 7.7e-12


def by_hand(icp, kvco, r, c1, c2, n=32, fref=None, poles=()):
    """The same gain written out in numpy, for a check that does not go through control."""
    def gain(f):
        s = 2j * np.pi * f
        z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
        g = icp * abs(kvco) * z / (n * s)
        for pole in poles:
            g = g / (1 + s / (2 * np.pi * pole))
        if fref:
            g = g * np.exp(-s / (2 * fref))
        return g

    grid = np.geomspace(1e4, 1e9, 200001)
    g = gain(grid)
    i = np.flatnonzero(np.abs(g) < 1)[0]
    f_unity = np.interp(0.0, -np.log(np.abs(g[i - 1:i + 1])), grid[i - 1:i + 1])
    lag = np.degrees(np.unwrap(np.angle(gain(np.geomspace(1e4, f_unity, 2000)))))
    return f_unity, 180 + lag[-1]


# A loop worked on paper

def test_plain_loop_closed_form():
    # C2 = 0, no poles, no delay: |G|^2 = a (R^2 w^2 C1^2 + 1) / (C1^2 w^4), a = (Icp Kvco / N)^2,
    # so w^2 = (a R^2 + sqrt(a^2 R^4 + 4 a / C1^2)) / 2 and the margin is atan(w R C1).
    icp, kvco = 50e-6, 170e6
    a = (icp * kvco / 32) ** 2
    w = math.sqrt((a * R ** 2 + math.sqrt(a ** 2 * R ** 4 + 4 * a / C1 ** 2)) / 2)
    loop = Loop(icp, kvco, R, C1, 0.0)
    assert loopgain.crossover_frequency(loop) == pytest.approx(w / (2 * math.pi), rel=1e-7)
    assert loopgain.crossover_frequency(loop) == pytest.approx(2.0487e6, rel=1e-4)
    assert loopgain.phase_margin(loop) == pytest.approx(math.degrees(math.atan(w * R * C1)), abs=1e-6)
    assert loopgain.phase_margin(loop) == pytest.approx(77.98, abs=0.01)


def test_twice_the_current_moves_the_crossover():
    single = loopgain.crossover_frequency(Loop(50e-6, 170e6, R, C1, 0.3e-12))
    double = loopgain.crossover_frequency(Loop(100e-6, 170e6, R, C1, 0.3e-12))
    assert 1.7 < double / single < 2.0


def test_sign_of_kvco_does_not_matter():
    positive = loopgain.figures(Loop(50e-6, 170e6, R, C1, 0.3e-12, fref=100e6, follower_pole=30e6))
    negative = loopgain.figures(Loop(50e-6, -170e6, R, C1, 0.3e-12, fref=100e6, follower_pole=30e6))
    assert positive == pytest.approx(negative)


def test_delay_costs_exactly_its_phase():
    plain = Loop(50e-6, 170e6, R, C1, 0.3e-12)
    sampled = Loop(50e-6, 170e6, R, C1, 0.3e-12, fref=100e6)
    f_c = loopgain.crossover_frequency(plain)
    assert loopgain.crossover_frequency(sampled) == pytest.approx(f_c, rel=1e-9)
    cost = 360 * f_c / (2 * 100e6)
    assert loopgain.phase_margin(plain) - loopgain.phase_margin(sampled) == pytest.approx(cost, abs=1e-6)


def test_whole_gain_against_numpy():
    loop = Loop(39e-6, 240e6, R, C1, 0.43e-12, fref=98e6, follower_pole=30e6, feed_pole=29e6)
    f_c, margin = by_hand(39e-6, 240e6, R, C1, 0.43e-12, fref=98e6, poles=(30e6, 29e6))
    assert loopgain.crossover_frequency(loop) == pytest.approx(f_c, rel=1e-4)
    assert loopgain.phase_margin(loop) == pytest.approx(margin, abs=0.01)


def test_closed_loop_corner_against_a_grid():
    loop = Loop(50e-6, 170e6, R, C1, 0.3e-12, fref=100e6, follower_pole=30e6)
    grid = np.geomspace(1e5, 1e8, 300001)
    g = loopgain.response(loop, grid)
    closed = np.abs(g / (1 + g))
    start = np.searchsorted(grid, loopgain.crossover_frequency(loop))
    expected = grid[start + np.flatnonzero(closed[start:] < 1 / math.sqrt(2))[0]]
    assert loopgain.closed_loop_bandwidth(loop) == pytest.approx(expected, rel=1e-4)
    assert 1.4 < loopgain.closed_loop_bandwidth(loop) / loopgain.crossover_frequency(loop) < 2.0


# The review's case (R15)

def test_review_case_at_50ua():
    fed = Loop(50e-6, 240e6, R, C1, 0.43e-12, fref=98e6, follower_pole=30e6, feed_pole=29e6)
    unfed = Loop(50e-6, 240e6, R, C1, 0.30e-12, fref=98e6, follower_pole=30e6)
    assert loopgain.phase_margin(fed) == pytest.approx(48.3, abs=0.2)
    assert loopgain.phase_margin(unfed) == pytest.approx(57.8, abs=0.2)
    assert loopgain.crossover_frequency(unfed) == pytest.approx(2.678e6, rel=2e-3)


def test_review_case_at_39ua_exact():
    fed = Loop(39e-6, 240e6, R, C1, 0.43e-12, fref=98e6, follower_pole=30e6, feed_pole=29e6)
    unfed = Loop(39e-6, 240e6, R, C1, 0.30e-12, fref=98e6, follower_pole=30e6)
    assert loopgain.phase_margin(fed) == pytest.approx(52.2, abs=0.2)
    assert loopgain.phase_margin(unfed) == pytest.approx(60.1, abs=0.2)


def corner_span(c2):
    points = [loopgain.figures(Loop(icp, kvco, R, C1, c2, fref=fref, follower_pole=30e6))
              for icp in (39e-6, 63e-6) for kvco in (135e6, 240e6) for fref in (98e6, 102e6)]
    low, high, margin = loopgain.worst(points)
    return low["bw"], high["bw"], margin["pm"]


@pytest.mark.xfail(strict=True, reason="the review's 48 deg at Icp 39 uA: the exact gain gives 52.2 deg there, "
                                       "and 48.3 deg at 50 uA, where the review's figures appear to come from")
def test_review_margin_as_stated():
    fed = Loop(39e-6, 240e6, R, C1, 0.43e-12, fref=98e6, follower_pole=30e6, feed_pole=29e6)
    assert loopgain.phase_margin(fed) == pytest.approx(48.2, abs=0.5)


@pytest.mark.xfail(strict=True, reason="over Icp 39 to 63 uA and Kvco 135 to 240 MHz/V the exact gain spans "
                                       "1.26 to 3.31 MHz, not 1.48 to 2.73 MHz, and the least margin is 54.2 deg")
def test_review_span_as_stated():
    low, high, margin = corner_span(0.30e-12)
    assert low == pytest.approx(1.48e6, rel=0.02)
    assert high == pytest.approx(2.73e6, rel=0.02)
    assert margin == pytest.approx(57.7, abs=0.5)


def test_corner_span_exact():
    low, high, margin = corner_span(0.30e-12)
    assert low == pytest.approx(1.256e6, rel=2e-3)
    assert high == pytest.approx(3.308e6, rel=2e-3)
    assert margin == pytest.approx(54.24, abs=0.05)


# Worst of a set

def test_worst_picks_in_both_orders():
    a = {"bw": 1.5e6, "pm": 62.0, "f3db": 2.5e6}
    b = {"bw": 2.5e6, "pm": 55.0, "f3db": 4.0e6}
    c = {"bw": 2.0e6, "pm": 58.0, "f3db": 3.2e6}
    for order in ([a, b, c], [c, b, a], [b, a, c]):
        low, high, margin = loopgain.worst(order)
        assert low is a and high is b and margin is b


# Garbled input

@pytest.mark.parametrize("fields", [
    {"icp": math.nan},
    {"kvco": math.inf},
    {"c1": -7.7e-12},
    {"c2": -0.3e-12},
    {"r": 0.0},
    {"icp": -50e-6},
    {"kvco": 0.0},
    {"n": 0},
    {"n": 31.5},
    {"fref": -100e6},
    {"follower_pole": math.nan},
    {"c1": "7.7p"},
    {"share": 1.0},
    {"share": -0.1},
    {"share": 0.1},
    {"share": 0.1, "tau": 0.0},
    {"share": 0.1, "tau": math.nan},
])
def test_garbled_loop_fails(fields):
    values = dict(icp=50e-6, kvco=170e6, r=R, c1=C1, c2=0.3e-12)
    values.update(fields)
    with pytest.raises(ValueError):
        Loop(**values)


def test_empty_band_list_fails():
    with pytest.raises(ValueError):
        loopgain.worst([])


def test_nan_in_a_band_fails():
    with pytest.raises(ValueError):
        loopgain.worst([{"bw": 2e6, "pm": 60.0}, {"bw": math.nan, "pm": 60.0}])


def test_bad_frequency_fails():
    loop = Loop(50e-6, 170e6, R, C1, 0.3e-12)
    for freq in ([], [-1e6], [math.nan]):
        with pytest.raises(ValueError):
            loopgain.response(loop, freq)


def test_loop_without_crossover_fails():
    with pytest.raises(ValueError):
        loopgain.crossover_frequency(Loop(1e-15, 1.0, 1.0, 1.0, 0.0))


def test_bootstrapped_input_matches_the_filter_fit():
    from liplcsynth import loopfilter

    loop = Loop(50e-6, 170e6, R, C1, 0.27e-12, cb=35e-15, fb=19e6)
    z = loopgain.filter_impedance(loop)
    freq = np.array([1e5, 2e6, 1e7])
    w = 2j * np.pi * freq
    found = np.polyval(z.num[0][0], w) / np.polyval(z.den[0][0], w)
    expected = 1 / loopfilter.admittance(freq, R, C1, 0.27e-12, 0.0, 35e-15, 19e6)
    assert found == pytest.approx(expected, rel=1e-9)


def test_bootstrapped_input_costs_margin_and_needs_its_pole():
    plain = loopgain.figures(Loop(50e-6, 170e6, R, C1, 0.27e-12, fref=100e6, follower_pole=30e6))
    loaded = loopgain.figures(Loop(50e-6, 170e6, R, C1, 0.27e-12, fref=100e6, follower_pole=30e6,
                                   cb=35e-15, fb=19e6))
    assert loaded["pm"] < plain["pm"]
    assert loaded["pm"] > plain["pm"] - 2
    with pytest.raises(ValueError):
        Loop(50e-6, 170e6, R, C1, 0.27e-12, cb=35e-15)


# The varactor gates' doublet

def test_slow_doublet_lowers_the_gain_by_its_share():
    # tau far above 1/crossover: the loop sees (1 - share) kvco all along
    doublet = loopgain.crossover_frequency(Loop(50e-6, 170e6, R, C1, 0.3e-12, share=0.1, tau=1.0))
    lower = loopgain.crossover_frequency(Loop(50e-6, 0.9 * 170e6, R, C1, 0.3e-12))
    assert doublet == pytest.approx(lower, rel=1e-4)


def test_fast_doublet_leaves_the_loop_alone():
    doublet = loopgain.figures(Loop(50e-6, 170e6, R, C1, 0.3e-12, share=0.1, tau=1e-12))
    plain = loopgain.figures(Loop(50e-6, 170e6, R, C1, 0.3e-12))
    assert doublet == pytest.approx(plain, rel=1e-5)


def test_doublet_gain_and_lag_at_one_frequency():
    loop = Loop(50e-6, 170e6, R, C1, 0.3e-12, share=0.2, tau=1e-6)
    plain = Loop(50e-6, 170e6, R, C1, 0.3e-12)
    f = 159.155e3
    ratio = loopgain.response(loop, f)[0] / loopgain.response(plain, f)[0]
    # s tau = j, so the factor is (1 + 0.8 j) / (1 + j)
    assert ratio == pytest.approx((1 + 0.8j) / (1 + 1j), rel=1e-4)


def test_doublet_between_the_zero_and_the_crossover_costs_bandwidth_and_margin():
    plain = loopgain.figures(Loop(63e-6, 95e6, 39.6e3, 6.83e-12, 0.246e-12, fref=98e6, follower_pole=37.7e6))
    doublet = loopgain.figures(Loop(63e-6, 95e6, 39.6e3, 6.83e-12, 0.246e-12, fref=98e6, follower_pole=37.7e6,
                                    share=0.1, tau=1e-6))
    assert 0.89 < doublet["bw"] / plain["bw"] < 0.94
    assert plain["pm"] - 3 < doublet["pm"] < plain["pm"]
