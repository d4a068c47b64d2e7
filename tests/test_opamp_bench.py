"""Measurements of the op amp and pump benches."""

import numpy as np
import pytest

from benches.cp_dc import charge, keep, mismatch_pct
from benches.opamp import largest_error
from liplcsynth.spice import SimulationError


# largest_error

def test_largest_error_known_offset():
    vin = np.linspace(0.4, 1.5, 111)
    vout = vin + 0.003
    assert largest_error(vin, vout, 0.5, 1.35) == pytest.approx(0.003, rel=1e-9)


def test_largest_error_sign_and_both_orders():
    vin = np.linspace(0.4, 1.5, 111)
    low_end = vin + np.where(vin < 0.6, -0.004, 0.001)
    high_end = vin + np.where(vin > 1.3, -0.004, 0.001)
    assert largest_error(vin, low_end, 0.5, 1.35) == pytest.approx(0.004)
    assert largest_error(vin, high_end, 0.5, 1.35) == pytest.approx(0.004)


def test_largest_error_ignores_points_outside_range():
    vin = np.linspace(0.4, 1.5, 111)
    vout = vin + np.where(vin > 1.45, 0.1, 0.002)
    assert largest_error(vin, vout, 0.5, 1.35) == pytest.approx(0.002)


def test_largest_error_rejects_short_sweep_and_garbage():
    vin = np.linspace(0.6, 1.5, 91)
    with pytest.raises(ValueError):
        largest_error(vin, vin, 0.5, 1.35)
    with pytest.raises(ValueError):
        largest_error(vin, vin[:-1], 0.5, 1.35)
    with pytest.raises(ValueError):
        largest_error(vin, np.full_like(vin, np.nan), 0.6, 1.35)
    with pytest.raises(ValueError):
        largest_error([], [], 0.5, 1.35)


# mismatch_pct

def test_mismatch_known_answer():
    v = np.linspace(0.3, 1.6, 131)
    i_up = np.full_like(v, 51e-6)
    i_dn = np.full_like(v, 49e-6)
    assert mismatch_pct(v, i_up, i_dn, 0.6, 1.2) == pytest.approx(4.0)


def test_mismatch_worst_in_both_orders():
    v = np.linspace(0.3, 1.6, 131)
    flat = np.full_like(v, 50e-6)
    sag_low = np.where(v < 0.7, 48e-6, 50e-6)
    sag_high = np.where(v > 1.1, 48e-6, 50e-6)
    assert mismatch_pct(v, flat, sag_low, 0.6, 1.2) == pytest.approx(200 * 2 / 98)
    assert mismatch_pct(v, sag_high, flat, 0.6, 1.2) == pytest.approx(200 * 2 / 98)
    # outside the range the sag does not count
    assert mismatch_pct(v, flat, sag_low, 0.8, 1.0) == pytest.approx(0.0)


def test_mismatch_rejects_bad_input():
    v = np.linspace(0.7, 1.6, 91)
    i = np.full_like(v, 50e-6)
    with pytest.raises(ValueError):
        mismatch_pct(v, i, i, 0.6, 1.2)
    with pytest.raises(ValueError):
        mismatch_pct(v, i, i[:-1], 0.8, 1.2)
    with pytest.raises(ValueError):
        mismatch_pct(v, i, np.zeros_like(v), 0.8, 1.2)
    with pytest.raises(ValueError):
        mismatch_pct(v, i, np.full_like(v, np.inf), 0.8, 1.2)


# charge

def test_charge_of_a_pulse_with_sign():
    t = np.linspace(0, 10e-9, 10001)
    i = np.where((t >= 2e-9) & (t < 3e-9), -50e-6, 0.0)
    assert charge(t, i, 1e-9, 5e-9) == pytest.approx(-50e-15, rel=2e-3)
    assert charge(t, -i, 1e-9, 5e-9) == pytest.approx(50e-15, rel=2e-3)
    assert charge(t, i, 3.5e-9, 5e-9) == pytest.approx(0.0, abs=1e-20)


def test_charge_interpolates_window_ends():
    t = np.array([0.0, 1.0, 2.0])
    i = np.array([1.0, 1.0, 1.0])
    assert charge(t, i, 0.25, 1.5) == pytest.approx(1.25)


def test_charge_rejects_bad_input():
    t = np.linspace(0, 1e-9, 11)
    i = np.zeros_like(t)
    with pytest.raises(ValueError):
        charge(t, i, 0, 2e-9)
    with pytest.raises(ValueError):
        charge(t[::-1], i, 0, 1e-9)
    with pytest.raises(ValueError):
        charge(t, i[:-1], 0, 1e-9)
    with pytest.raises(ValueError):
        charge(t, np.full_like(t, np.nan), 0, 1e-9)


# keep

def test_keep_renames_a_run_output(tmp_path):
    (tmp_path / "dc.dat").write_text("time iout\n0 1\n")
    keep(tmp_path / "dc.dat", "dc_10.dat")
    assert (tmp_path / "dc_10.dat").read_text() == "time iout\n0 1\n" and not (tmp_path / "dc.dat").exists()
    with pytest.raises(SimulationError):
        keep(tmp_path / "dc.dat", "dc_01.dat")
