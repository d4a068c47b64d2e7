"""Tests of the bias bench's measurements on signals with known answers."""

import math

import numpy as np
import pytest

from benches.bias import LOADS, NOMINAL, below_floor, settled_value, spread_percent, time_to_fraction, worst_pin
from liplcsynth.spice import deck_text


def uneven_times(stop, mean_step, seed=3):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.3, 1.7, int(2.5 * stop / mean_step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def charging(t, start, tau, final):
    return np.where(t < start, 0.0, final * (1 - np.exp(-np.clip(t - start, 0, None) / tau)))


# Settled value

def test_settled_value_of_ramp():
    t = uneven_times(4e-6, 3e-9)
    assert settled_value(t, 2.0 * t / 1e-6, 1e-6, 3e-6) == pytest.approx(4.0, rel=1e-9)


def test_settled_value_of_current_step():
    t = uneven_times(10e-6, 5e-9)
    i = charging(t, 1e-6, 0.2e-6, 25e-6)
    assert settled_value(t, i, 8e-6, 9e-6) == pytest.approx(25e-6, rel=1e-6)


@pytest.mark.parametrize("t, x, start, stop", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, 1.5),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0], 0.5, 1.5),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5, 1.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 1.5, 2.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 1.5, 1.0),
    ([], [], 0.0, 1.0),
])
def test_settled_value_refuses_garbled(t, x, start, stop):
    with pytest.raises(ValueError):
        settled_value(t, x, start, stop)


# Start-up delay

def test_time_to_ninety_percent():
    t = uneven_times(6e-6, 2e-9)
    i = charging(t, 1e-6, 0.5e-6, 20e-6)
    delay = time_to_fraction(t, i, 1e-6, 20e-6)
    assert delay == pytest.approx(0.5e-6 * math.log(10), rel=5e-3)


def test_time_to_fraction_counts_from_start():
    t = uneven_times(6e-6, 2e-9)
    i = charging(t, 2e-6, 0.25e-6, 10e-6)
    assert time_to_fraction(t, i, 1e-6, 10e-6, 0.5) == pytest.approx(1e-6 + 0.25e-6 * math.log(2), rel=5e-3)


def test_time_to_fraction_already_there():
    t = uneven_times(2e-6, 2e-9)
    assert time_to_fraction(t, np.full(t.size, 1e-5), 0.5e-6, 1e-5) == 0.0


def test_time_to_fraction_refuses_wrong_sign_and_stuck():
    t = uneven_times(6e-6, 2e-9)
    i = charging(t, 1e-6, 0.5e-6, 20e-6)
    with pytest.raises(ValueError):
        time_to_fraction(t, -i, 1e-6, 20e-6)
    with pytest.raises(ValueError):
        time_to_fraction(t, i, 1e-6, -20e-6)
    with pytest.raises(ValueError):
        time_to_fraction(t, 0.5 * i, 1e-6, 20e-6)
    with pytest.raises(ValueError):
        time_to_fraction(t, i, 7e-6, 20e-6)
    with pytest.raises(ValueError):
        time_to_fraction(t[:-1], i, 1e-6, 20e-6)


# Compliance spread and worst pin

def test_spread_percent():
    assert spread_percent([9.9e-6, 10.0e-6, 10.2e-6]) == pytest.approx(100 * 0.3 / (30.1 / 3), rel=1e-9)


@pytest.mark.parametrize("values", [[1e-5], [-1e-5, -2e-5], [1e-5, math.nan], [[1e-5, 2e-5]]])
def test_spread_percent_refuses_garbled(values):
    with pytest.raises(ValueError):
        spread_percent(values)


def test_worst_pin_both_orders():
    assert worst_pin({"cp": 0.8, "div": 1.3}) == ("div", 1.3)
    assert worst_pin({"div": 1.3, "cp": 0.8}) == ("div", 1.3)
    assert worst_pin({"cp": 0.8, "div": 1.3}, largest=False) == ("cp", 0.8)
    assert worst_pin({"div": 1.3, "cp": 0.8}, largest=False) == ("cp", 0.8)
    with pytest.raises(ValueError):
        worst_pin({})
    with pytest.raises(ValueError):
        worst_pin({"cp": math.nan})


# Stuck core

def test_below_floor():
    nominal = {"cp": 25e-6, "div": 40e-6}
    assert below_floor({"cp": 24e-6, "div": 41e-6}, nominal) == []
    assert below_floor({"cp": 2e-10, "div": 41e-6}, nominal) == ["cp"]
    assert below_floor({"div": 19e-6, "cp": 13e-6}, nominal) == ["div"]
    assert sorted(below_floor({"cp": 1e-12, "div": -1e-9}, nominal)) == ["cp", "div"]


def test_below_floor_refuses_garbled():
    with pytest.raises(ValueError):
        below_floor({"cp": 25e-6}, {"cp": 25e-6, "div": 40e-6})
    with pytest.raises(ValueError):
        below_floor({"cp": math.nan}, {"cp": 25e-6})
    with pytest.raises(ValueError):
        below_floor({"cp": 25e-6}, {"cp": 0.0})


def test_decks_meter_every_loaded_output():
    assert set(LOADS) == set(NOMINAL)
    transient, compliance = deck_text("bias"), deck_text("bias_dc")
    for pin in LOADS:
        assert f"vma{pin} aib_{pin} ad{pin} 0" in transient and f"vmb{pin} bib_{pin} bd{pin} 0" in transient
        assert f"vm{pin} ib_{pin} pin 0" in compliance
    assert "vmacp aib_cp adcp 0" in deck_text("bias_ref")
