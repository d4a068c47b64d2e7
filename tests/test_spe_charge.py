import numpy as np
import pytest

from benches.spe_charge import OFFSETS, cycle_charges, lock_offset, measure_level

PERIOD = 10e-9


def pulses(t, start, width, height):
    """A current pulse of the given height and width every PERIOD, from start."""
    phase = np.mod(t - start, PERIOD)
    return np.where(phase < width, height, 0.0)


# Charge per cycle

def test_charge_of_known_pulses():
    t = np.arange(0, 50e-9, 1e-12)
    i = pulses(t, 1e-9, 200e-12, 50e-6)
    starts = 0.5e-9 + np.arange(4) * PERIOD
    assert np.allclose(cycle_charges(t, i, starts, PERIOD), 10e-15, rtol=0.01)


def test_charge_keeps_its_sign_and_counts_leakage():
    t = np.arange(0, 30e-9, 1e-12)
    i = -pulses(t, 1e-9, 100e-12, 50e-6) + 20e-9
    charges = cycle_charges(t, i, [0.5e-9, 10.5e-9], PERIOD)
    # -5 fC of pulse and +0.2 fC of leakage
    assert np.allclose(charges, -4.8e-15, rtol=0.01)


def test_charge_rejects_cycle_outside_run():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(ValueError):
        cycle_charges(t, np.zeros_like(t), [15e-9], PERIOD)


def test_charge_rejects_garbled_input():
    t = np.arange(0, 20e-9, 1e-12)
    i = np.zeros_like(t)
    i[5] = np.nan
    with pytest.raises(ValueError):
        cycle_charges(t, i, [0.0], PERIOD)
    with pytest.raises(ValueError):
        cycle_charges(t[::-1], np.zeros_like(t), [0.0], PERIOD)
    with pytest.raises(ValueError):
        cycle_charges(t, np.zeros(10), [0.0], PERIOD)
    with pytest.raises(ValueError):
        cycle_charges(t, np.zeros_like(t), [], PERIOD)


# Balance point

def test_lock_offset_of_a_known_line():
    # 50 uA pump, +1 fC of net sourcing at zero offset: div must lag by 20 ps
    offsets = np.array([-20e-12, 0.0, 20e-12])
    charges = 1e-15 - 50e-6 * offsets
    spe, slope = lock_offset(offsets, charges)
    assert spe == pytest.approx(20e-12, rel=1e-6)
    assert slope == pytest.approx(-50e-6, rel=1e-6)


def test_lock_offset_sign_follows_the_charge():
    offsets = [-20e-12, 20e-12]
    spe, _ = lock_offset(offsets, [-0.5e-15 + 1e-15, -0.5e-15 - 1e-15])
    assert spe == pytest.approx(-10e-12, rel=1e-6)


def test_lock_offset_rejects_wrong_sense():
    with pytest.raises(ValueError):
        lock_offset([-20e-12, 20e-12], [-1e-15, 1e-15])


def test_lock_offset_rejects_garbled_input():
    with pytest.raises(ValueError):
        lock_offset([0.0], [1e-15])
    with pytest.raises(ValueError):
        lock_offset([0.0, 0.0], [1e-15, 0.0])
    with pytest.raises(ValueError):
        lock_offset([0.0, 1e-12], [np.nan, 0.0])
    with pytest.raises(ValueError):
        lock_offset([0.0, 1e-12, 2e-12], [0.0, 1e-15])


def test_only_the_decks_offsets_can_be_read(tmp_path):
    ctx = {"dir": tmp_path, "header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
    for offsets in ((10e-12,), (), OFFSETS + (40e-12,)):
        with pytest.raises(ValueError):
            measure_level(ctx, 0.6, offsets, "spe_lo")
    assert not list(tmp_path.iterdir())
