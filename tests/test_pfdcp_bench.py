import numpy as np
import pytest

from benches.pfdcp import LAST, at_balance, settled_error, spur_dbc, window_mean
from liplcsynth.pfdcpdeck import FREF, REF_CLEAR, div_fall, ref_falls
from liplcsynth.stimulus import EDGE


# Balance point

def test_balance_between_two_offsets():
    # 60 nA at 0 ps and -50 nA at 25 ps: zero at 25 * 60 / 110 ps
    assert at_balance([60e-9, -50e-9], [0.0, 25e-12]) == pytest.approx(13.636e-12, rel=1e-3)
    # the sign of the currents does not matter, only where they cross zero
    assert at_balance([-60e-9, 50e-9], [0.0, 25e-12]) == pytest.approx(13.636e-12, rel=1e-3)


def test_balance_takes_the_bracketing_pair_in_both_orders():
    # the pump's current bends at small offsets, as at the slow corner's upper lock point
    offsets = [0.0, 10e-12, 20e-12, 30e-12, 40e-12]
    currents = [77.7e-9, 89.8e-9, 65.2e-9, 26.3e-9, -12.9e-9]
    expected = 30e-12 + 10e-12 * 26.3 / (26.3 + 12.9)
    assert at_balance(currents, offsets) == pytest.approx(expected, rel=1e-6)
    assert at_balance(currents[::-1], offsets[::-1]) == pytest.approx(expected, rel=1e-6)


def test_balance_skips_a_crossing_against_the_trend():
    # falls through zero, rises back, falls again: the first falling crossing counts
    offsets = [0.0, 10e-12, 20e-12, 30e-12]
    assert at_balance([10e-9, -10e-9, 10e-9, -30e-9], offsets) == pytest.approx(5e-12)
    assert at_balance([-10e-9, 10e-9, -10e-9, -30e-9], offsets) == pytest.approx(15e-12)


def test_balance_extrapolates_from_the_nearer_end():
    assert at_balance([30e-9, 20e-9, 10e-9], [0.0, 25e-12, 50e-12]) == pytest.approx(75e-12)
    assert at_balance([-10e-9, -20e-9, -30e-9], [0.0, 25e-12, 50e-12]) == pytest.approx(-25e-12)


def test_balance_rejects_garbled_input():
    with pytest.raises(ValueError):
        at_balance([1e-9], [0.0])
    with pytest.raises(ValueError):
        at_balance([1e-9, 2e-9], [0.0, 1e-12, 2e-12])
    with pytest.raises(ValueError):
        at_balance([1e-9, np.nan], [0.0, 25e-12])
    with pytest.raises(ValueError):
        at_balance([5e-9, 5e-9], [0.0, 25e-12])


# Window average

def test_window_mean_of_a_ramp_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 3.0])
    # (0.5 to 1: 0.375) + (1 to 2: 1) + (2 to 2.5: 0.75), over 2
    assert window_mean(t, v, 0.5, 2.5) == pytest.approx(1.0625)
    assert window_mean(t, v, 0.0, 3.0) == pytest.approx(3.5 / 3)


def test_window_mean_of_a_pulse_train():
    # 50 uA pulses 200 ps wide every 10 ns average 1 uA
    t = np.sort(np.concatenate([np.arange(0, 110e-9, 10e-9) + d for d in (0, 1e-12, 201e-12, 202e-12)]))
    i = np.where(((t % 10e-9) > 0.5e-12) & ((t % 10e-9) < 201.5e-12), 50e-6, 0.0)
    assert window_mean(t, i, 5e-9, 95e-9) == pytest.approx(1.0e-6, rel=0.01)


def test_window_mean_rejects_garbled_input():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        window_mean(t, t[:-1], 0.1, 0.9)
    with pytest.raises(ValueError):
        window_mean(t, t, 0.5, 1.5)
    with pytest.raises(ValueError):
        window_mean(t, t, 0.9, 0.1)
    with pytest.raises(ValueError):
        window_mean(t[::-1], t, 0.1, 0.9)
    bad = t.copy()
    bad[4] = np.nan
    with pytest.raises(ValueError):
        window_mean(t, bad, 0.1, 0.9)


# Spur

def ripple(amplitude, frequency=FREF, cycles=20, offset=0.9):
    t = np.linspace(0, cycles / FREF, cycles * 400 + 1)
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t + 0.4)


def test_spur_of_a_known_ripple():
    # 1 mV at fref with 170 MHz/V: beta = 1.7e-3, sidebands at beta / 2
    t, v = ripple(1e-3)
    assert spur_dbc(t, v, -170e6, 0.0) == pytest.approx(20 * np.log10(0.85e-3), abs=0.05)
    t, v = ripple(2e-3)
    assert spur_dbc(t, v, -170e6, 0.0) == pytest.approx(20 * np.log10(1.7e-3), abs=0.05)


def test_spur_ignores_other_frequencies_and_the_start():
    t, v = ripple(1e-3, frequency=2 * FREF)
    assert spur_dbc(t, v, -170e6, 0.0) < -150
    t, v = ripple(1e-3)
    v = np.where(t < 5 / FREF, v + 0.2 * np.sin(2 * np.pi * FREF * t), v)
    assert spur_dbc(t, v, -170e6, 5 / FREF) == pytest.approx(20 * np.log10(0.85e-3), abs=0.05)


def test_spur_rejects_garbled_input():
    t, v = ripple(1e-3, cycles=3)
    with pytest.raises(ValueError):
        spur_dbc(t, v, -170e6, 0.0)
    t, v = ripple(1e-3)
    with pytest.raises(ValueError):
        spur_dbc(t, v[:-1], -170e6, 0.0)
    v[100] = np.nan
    with pytest.raises(ValueError):
        spur_dbc(t, v, -170e6, 0.0)


# Static phase error and its drift

def edges(offsets):
    ref = np.arange(len(offsets)) / FREF + 5e-9
    return ref, ref + np.asarray(offsets)


def test_settled_error_of_a_steady_offset():
    ref, div = edges([20e-12] * 10 + [5e-12] * 30)
    spe, drift, final = settled_error(ref, div)
    assert spe == pytest.approx(5e-12, abs=1e-16)
    assert drift == pytest.approx(0.0, abs=1e-16)
    assert final == pytest.approx(5e-12, abs=1e-16)


def test_settled_error_sign_and_drift():
    # div ahead of ref reads negative; a steady 0.1 ps a cycle moves 1.9 ps over 20 cycles
    ref, div = edges([-10e-12] * 30)
    assert settled_error(ref, div)[0] == pytest.approx(-10e-12, abs=1e-16)
    ref, div = edges(np.arange(30) * 0.1e-12)
    spe, drift, final = settled_error(ref, div)
    assert drift == pytest.approx(0.1e-12 * (LAST - 1), rel=1e-6)
    assert spe == pytest.approx(np.mean(np.arange(10, 30)) * 0.1e-12, rel=1e-6)
    assert final == pytest.approx(2.9e-12, rel=1e-6)


def test_settled_error_needs_enough_cycles():
    ref, div = edges([5e-12] * (LAST - 1))
    with pytest.raises(ValueError):
        settled_error(ref, div)
    ref, div = edges([5e-12] * 30)
    div[3] = np.nan
    with pytest.raises(ValueError):
        settled_error(ref, div)


# Stimulus

def test_ref_leads_div_by_the_offset_at_mid_swing():
    falls = ref_falls([10e-12, -20e-12])
    assert falls[0] == REF_CLEAR
    assert falls[1] + EDGE / 2 == pytest.approx(div_fall(0) - 10e-12, abs=1e-18)
    assert falls[2] + EDGE / 2 == pytest.approx(div_fall(1) + 20e-12, abs=1e-18)
    assert div_fall(1) - div_fall(0) == pytest.approx(1 / FREF)
