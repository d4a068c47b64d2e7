"""Tests of the block measurements behind the behavioural loop, on signals with known answers."""

import math

import numpy as np
import pytest

from liplcsynth import bandtable, detector, divider, follower, loopfilter, pump
from liplcsynth import spice
from liplcsynth.spice import ROOT, deck_text

V0 = 0.9


# Band table

def synthetic_points(codes_swept=(6, 12)):
    """A tank with 1/f^2 = a(code) + (k1 + 0.01 (code - 9)) d + k2 d^2 + k3 d^3, in ns^2."""
    a = [0.0755 + 0.0025 * code for code in range(16)]

    def f(code, v):
        d = v - V0
        inverse = a[code] + (0.012 + 0.0002 * (code - 9)) * d + 0.003 * d ** 2 - 0.008 * d ** 3
        return 1e9 / math.sqrt(inverse)

    points = [{"code": code, "vctrl": V0, "f": f(code, V0)} for code in range(16)]
    points += [{"code": code, "vctrl": V0 + dv, "f": f(code, V0 + dv)}
               for code in codes_swept for dv in bandtable.CURVE]
    return points, f


def test_table_fits_an_additive_tank():
    points, f = synthetic_points()
    table = bandtable.fit(points, V0)
    assert bandtable.fit_error(table, points) < 1e-9
    # a band between the swept ones, and a point between the swept levels
    assert float(bandtable.frequency(table, 9, 1.0)) == pytest.approx(f(9, 1.0), rel=1e-9)


def test_kvco_is_the_slope_and_negative():
    points, f = synthetic_points()
    table = bandtable.fit(points, V0)
    slope = (f(8, 0.951) - f(8, 0.949)) / 0.002
    assert float(bandtable.kvco(table, 8, 0.95)) == pytest.approx(slope, rel=1e-5)
    assert slope < 0


def test_table_runs_on_straight_outside_the_sweep():
    points, _ = synthetic_points()
    table = bandtable.fit(points, V0)
    edge = float(table.slope(8, V0 + 0.3))
    assert float(table.slope(8, V0 + 0.5)) == pytest.approx(edge, rel=1e-12)
    assert float(table.slope(8, V0 + 0.2)) != pytest.approx(edge, rel=1e-3)


def test_lock_point_and_reach():
    points, f = synthetic_points()
    table = bandtable.fit(points, V0)
    target = f(9, 1.05)
    assert bandtable.lock_point(table, 9, target, 0.6, 1.2) == pytest.approx(1.05, abs=1e-5)
    assert bandtable.lock_point(table, 0, target, 0.6, 1.2) is None
    codes = bandtable.reaching(table, 0.6, 1.2)
    expected = [c for c in range(16) if f(c, 0.6) >= 3.136e9 and f(c, 1.2) <= 3.264e9]
    assert codes == expected and codes


def test_swept_bands_bracket_the_output_range():
    centre = {code: 3.78e9 * (1 - 0.0125 * code) for code in range(16)}
    low, high = bandtable.swept_bands(centre)
    assert low < high
    assert centre[low] >= 3.264e9 * 0.99 and centre[high] <= 3.136e9 * 1.01


def test_one_swept_band_leaves_the_code_terms_out():
    points, _ = synthetic_points(codes_swept=(9,))
    table = bandtable.fit(points, V0)
    assert table.e == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("change", ["missing code", "nan", "no curve", "negative"])
def test_garbled_table_fails(change):
    points, _ = synthetic_points()
    if change == "missing code":
        points = [p for p in points if not (p["code"] == 3 and p["vctrl"] == V0)]
    elif change == "nan":
        points[20]["f"] = math.nan
    elif change == "no curve":
        points = points[:16]
    else:
        points[2]["f"] = -1.0
    with pytest.raises(ValueError):
        bandtable.fit(points, V0)


def test_no_band_near_the_output_fails():
    with pytest.raises(ValueError):
        bandtable.swept_bands({code: 2.0e9 for code in range(16)})


# Pump and detector

def test_mean_current_of_a_held_pulse():
    t = np.linspace(0, 10e-9, 2001)
    current = np.where(t > 7.5e-9, -50e-6, 0.0) + 1e-6 * np.sin(2 * np.pi * 1e9 * t)
    assert pump.mean_current(t, current) == pytest.approx(-50e-6, rel=1e-3)


def test_mean_current_garbled():
    with pytest.raises(ValueError):
        pump.mean_current([0, 1e-9], [0.0, math.nan])
    with pytest.raises(ValueError):
        pump.mean_current([0.0, 1e-9], [0.0, 1.0])


def test_first_pulse_width_and_start():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t > 3e-9) & (t < 3.2e-9), 1.0, -1.0) + np.where((t > 6e-9) & (t < 6.19e-9), 2.0, 0.0)
    start, width = detector.first_pulse(t, v, 5e-9)
    assert start == pytest.approx(6e-9, abs=2e-12)
    assert width == pytest.approx(190e-12, abs=2e-12)


def test_pulse_that_never_ends_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        detector.first_pulse(t, np.where(t > 6e-9, 1.0, -1.0), 5e-9)


def test_net_charge_of_unequal_pulses():
    # DN sources 50 uA for 200 ps, UP sinks 50 uA for 180 ps, over a 1 uA leak: +1 fC net
    t = np.linspace(0, 8e-9, 80001)
    current = 1e-6 + 50e-6 * ((t > 6e-9) & (t < 6.2e-9)) - 50e-6 * ((t > 6e-9) & (t < 6.18e-9))
    assert detector.net_charge(t, current, 6e-9) == pytest.approx(1e-15, rel=1e-2)
    assert detector.net_charge(t, -current, 6e-9) == pytest.approx(-1e-15, rel=1e-2)


# Divider

def test_latest_before_gives_the_delay():
    inputs = np.arange(0, 100e-9, 312.5e-12)
    outputs = inputs[::8] + 360e-12
    assert divider.latest_before(inputs, outputs, 312.5e-12) == pytest.approx(360e-12 - 312.5e-12)
    assert divider.latest_before(np.arange(0, 100e-9, 1.25e-9), outputs, 1.25e-9) == pytest.approx(360e-12)


def test_latest_before_spread_fails():
    inputs = np.arange(0, 100e-9, 1.25e-9)
    outputs = inputs[::8] + np.where(np.arange(inputs[::8].size) % 2, 0.1e-9, 0.9e-9)
    with pytest.raises(ValueError):
        divider.latest_before(inputs, outputs, 1.25e-9)


def test_quarter_lag():
    div = np.arange(0, 100e-9, 10e-9)
    assert divider.quarter_lag(div, div + 2.4e-9, 10e-9) == pytest.approx(0.24)
    assert divider.quarter_lag(div, div + 7.4e-9, 10e-9) == pytest.approx(0.74)
    with pytest.raises(ValueError):
        divider.quarter_lag([], div, 10e-9)


# Follower

def two_pole_step(t, start, tau1, tau2, gain, delta):
    x = np.clip(t - start, 0, None)
    return gain * delta * (1 - (tau1 * np.exp(-x / tau1) - tau2 * np.exp(-x / tau2)) / (tau1 - tau2))


def test_follower_pole_from_two_poles():
    t = np.linspace(0, 18e-9, 18001)
    period = 0.3125e-9
    ripple = 5e-3 * np.sin(4 * np.pi * t / period)
    flat = 0.9 + ripple
    stepped = 0.9 + ripple + two_pole_step(t, 4e-9, 4e-9, 0.6e-9, 0.99, 0.02)
    pole = follower.step_response(t, stepped, flat, 4e-9, 0.02, (period / 2, period / 2), 0.99)
    assert pole == pytest.approx(1 / (2 * math.pi * 4.6e-9), rel=0.02)


def test_follower_twice_as_slow_is_caught():
    t = np.linspace(0, 18e-9, 18001)
    flat = np.full_like(t, 0.9)
    stepped = flat + two_pole_step(t, 4e-9, 8e-9, 0.6e-9, 0.99, 0.02)
    pole = follower.step_response(t, stepped, flat, 4e-9, 0.02, (0.3e-9, 0.3e-9), 0.99)
    assert pole == pytest.approx(1 / (2 * math.pi * 8.6e-9), rel=0.05)


@pytest.mark.parametrize("gain, delta", [(0.99, 0.0), (3.0, 0.02)])
def test_follower_garbled(gain, delta):
    t = np.linspace(0, 18e-9, 1801)
    with pytest.raises(ValueError):
        follower.step_response(t, t * 0, t * 0, 4e-9, delta, (0.3e-9, 0.3e-9), gain)


def test_follower_nan_fails():
    t = np.linspace(0, 18e-9, 1801)
    stepped = np.full_like(t, 0.9)
    stepped[100] = math.nan
    with pytest.raises(ValueError):
        follower.step_response(t, stepped, stepped * 0 + 0.9, 4e-9, 0.02, (0.3e-9, 0.3e-9), 0.99)


# Filter

def test_filter_fit_recovers_r_c1_c2():
    freq = np.geomspace(1e4, 1e7, 31)
    y = loopfilter.admittance(freq, 47.4e3, 7.7e-12, 0.25e-12, 2e-8)
    fit = loopfilter.fit_filter(freq, 1 / y)
    assert fit["r"] == pytest.approx(47.4e3, rel=1e-4)
    assert fit["c1"] == pytest.approx(7.7e-12, rel=1e-4)
    assert fit["c2"] == pytest.approx(0.25e-12, rel=1e-3)


def test_filter_fit_tells_c2_from_twice_c2():
    freq = np.geomspace(1e4, 1e7, 31)
    single = loopfilter.fit_filter(freq, 1 / loopfilter.admittance(freq, 47.4e3, 7.7e-12, 0.25e-12, 0))
    double = loopfilter.fit_filter(freq, 1 / loopfilter.admittance(freq, 47.4e3, 7.7e-12, 0.5e-12, 0))
    assert double["c2"] / single["c2"] == pytest.approx(2, rel=1e-3)


def test_filter_fit_recovers_the_bootstrapped_input():
    freq = np.geomspace(1e4, 1e7, 31)
    y = loopfilter.admittance(freq, 47.4e3, 7.7e-12, 0.27e-12, 4e-8, 35e-15, 19e6)
    fit = loopfilter.fit_filter(freq, 1 / y)
    assert fit["fit_error"] < 1e-4
    assert fit["r"] == pytest.approx(47.4e3, rel=1e-3)
    assert fit["c2"] == pytest.approx(0.27e-12, rel=1e-2)
    assert fit["cb"] == pytest.approx(35e-15, rel=0.05)
    assert fit["fb"] == pytest.approx(19e6, rel=0.05)


def test_bootstrapped_input_gives_a_negative_conductance_below_its_pole():
    freq = np.array([1e6, 5e6])
    plain = loopfilter.admittance(freq, 47.4e3, 7.7e-12, 0.27e-12, 0)
    loaded = loopfilter.admittance(freq, 47.4e3, 7.7e-12, 0.27e-12, 0, 35e-15, 19e6)
    extra = loaded - plain
    assert np.all(extra.real < 0) and np.all(extra.imag > 0)
    # -w^2 cb / wb well below the pole, and 25 times more at 5 times the frequency
    w = 2 * np.pi * freq[0]
    assert extra.real[0] == pytest.approx(-w * w * 35e-15 / (2 * np.pi * 19e6), rel=0.01)
    assert extra.real[1] / extra.real[0] == pytest.approx(25, rel=0.1)


@pytest.mark.parametrize("freq, z", [
    ([1e4, 1e5], [1e5, 1e4]),
    (np.geomspace(1e4, 1e7, 10), np.full(10, math.nan)),
    (np.geomspace(1e4, 1e7, 10), np.zeros(10)),
])
def test_filter_fit_garbled(freq, z):
    with pytest.raises(ValueError):
        loopfilter.fit_filter(freq, z)


# the blocks' decks under benches/decks

def test_pump_deck_takes_two_levels_only(tmp_path):
    ctx = {"dir": tmp_path, "header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
    for levels in ([0.9], [0.6, 0.9, 1.2]):
        with pytest.raises(ValueError):
            pump.currents(ctx, levels)
    with pytest.raises(ValueError):
        pump.currents(ctx, [0.6, 1.2], rails=((0.12, 0.95), (0.22, 0.04)))
    assert not list(tmp_path.iterdir())


def test_pump_levels_put_up_near_vss_and_dn_near_vdd():
    runs = pump.held_levels([0.6, 1.2], 1.71, ((0.12, 0.16), (0.22, 0.04)))
    assert runs == [(0.6, 0.6), (1.2, 1.2), (0.12, 1.55), (0.22, 1.67)]


def write_held(folder, currents):
    """held0.dat to held3.dat with constant currents into the UP and DN cells' vctrl."""
    t = np.linspace(0, 10e-9, 201)
    for index, (into_up, into_dn) in enumerate(currents):
        rows = np.column_stack([t, np.full_like(t, into_up), np.full_like(t, into_dn)])
        np.savetxt(folder / f"held{index}.dat", rows, header="time i(vout_up) i(vout_dn)", comments="")


def test_pump_currents_of_the_range_and_the_rails(tmp_path, monkeypatch):
    # near the rails UP may source and DN sink, as the transistor pump does at the rail
    held = [(-50e-6, 51e-6), (-49e-6, 52e-6), (3e-6, -1e-6), (-35e-6, 20e-6)]
    passed = {}

    def fake_run(ctx, deck, params=None, csparams=None, name=None):
        passed.update(csparams)
        write_held(tmp_path, held)

    monkeypatch.setattr(pump, "run_deck", fake_run)
    ctx = {"dir": tmp_path, "vdd": 1.8}
    line, rails = pump.currents(ctx, [0.6, 1.2])
    assert passed == {"up0": "0.6000", "dn0": "0.6000", "up1": "1.2000", "dn1": "1.2000",
                      "up2": "0.1200", "dn2": "1.6400", "up3": "0.2200", "dn3": "1.7600"}
    assert line == [{"vctrl": 0.6, "up": pytest.approx(50e-6), "dn": pytest.approx(51e-6)},
                    {"vctrl": 1.2, "up": pytest.approx(49e-6), "dn": pytest.approx(52e-6)}]
    assert rails["up"] == [(0.12, pytest.approx(-3e-6)), (0.22, pytest.approx(35e-6))]
    assert rails["dn"] == [(1.64, pytest.approx(-1e-6)), (1.76, pytest.approx(20e-6))]


def test_pump_currents_of_the_wrong_sign_or_missing_fail(tmp_path, monkeypatch):
    ctx = {"dir": tmp_path, "vdd": 1.8}
    monkeypatch.setattr(pump, "run_deck", lambda *args, **kwargs: write_held(
        tmp_path, [(50e-6, 51e-6), (-49e-6, 52e-6), (3e-6, -1e-6), (-35e-6, 20e-6)]))
    with pytest.raises(spice.SimulationError):
        pump.currents(ctx, [0.6, 1.2])
    monkeypatch.setattr(pump, "run_deck", lambda *args, **kwargs: write_held(
        tmp_path, [(-50e-6, 51e-6), (-49e-6, 52e-6), (3e-6, -1e-6)]))
    (tmp_path / "held3.dat").unlink()
    with pytest.raises(spice.SimulationError):
        pump.currents(ctx, [0.6, 1.2])


def tanh_points(levels, zero, width, toward, line):
    side = 1 if toward == "vss" else -1
    return [(v, line(v) * math.tanh(side * (v - zero) / width)) for v in levels]


def test_rail_limit_recovers_the_fall_in_either_order():
    def line(v):
        return 50e-6 + 1e-6 * (v - 0.9)

    up = tanh_points([0.12, 0.22], 0.11, 0.105, "vss", line)
    dn = tanh_points([1.64, 1.76], 1.797, 0.15, "vdd", line)
    for points in (up, up[::-1]):
        assert pump.rail_limit(points, line, "vss") == pytest.approx((0.11, 0.105), rel=1e-9)
    for points in (dn, dn[::-1]):
        assert pump.rail_limit(points, line, "vdd") == pytest.approx((1.797, 0.15), rel=1e-9)
    # a level under the zero, where the pump runs the other way, fits as well
    below = tanh_points([0.08, 0.2], 0.11, 0.105, "vss", line)
    assert pump.rail_limit(below, line, "vss") == pytest.approx((0.11, 0.105), rel=1e-9)
    assert pump.limit(0.11 + 0.105, 0.11, 0.105, "vss") == pytest.approx(math.tanh(1.0))
    assert pump.limit(1.797 - 0.15, 1.797, 0.15, "vdd") == pytest.approx(math.tanh(1.0))


def test_rail_limit_of_the_wrong_rail_or_no_fall_fails():
    def line(v):
        return 50e-6

    dn = tanh_points([1.64, 1.76], 1.797, 0.15, "vdd", line)
    with pytest.raises(ValueError):
        pump.rail_limit(dn, line, "vss")
    garbled = ([(0.12, 50e-6), (0.22, 50e-6)], [(0.12, 10e-6), (0.12, 30e-6)], [(0.12, math.nan), (0.22, 30e-6)],
               [(0.12, 10e-6), (0.22, 30e-6), (0.3, 45e-6)], [(0.12, 60e-6), (0.22, 30e-6)])
    for points in garbled:
        with pytest.raises(ValueError):
            pump.rail_limit(points, line, "vss")
    with pytest.raises(ValueError):
        pump.rail_limit(dn, line, "vcc")


def test_divider_setup_gives_the_tank_and_its_steps(tmp_path):
    ctx = {"dir": tmp_path, "header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
    lines = divider.setup(ctx, 3.2e9, 31e-9).read_text().splitlines()
    assert lines[2:] == [".param f_tank=3.2e+09", ".csparam tstep=1.25e-11", ".csparam tstop=3.1e-08"]
    text = deck_text(divider.DECK)
    assert "tran $&tstep $&tstop 0 $&tstep" in text and "{f_tank}" in text


def test_detector_run_sets_the_edges_and_the_written_nodes(tmp_path, monkeypatch):
    ctx = {"dir": tmp_path, "header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
    decks = []
    monkeypatch.setattr(spice, "run", lambda text, workdir, name: decks.append(text) or "")
    detector.edge_run(ctx, "0.9000", detector.FALLS, detector.RISE, detector.STOP, detector.STEP,
                      "v(ref) v(xpfdcp.snkp)", "ontime.dat", "ontime")
    setup = (tmp_path / "model_detector_setup.spice").read_text().splitlines()
    assert setup[2:] == [".param vctrl=0.9000", ".param fall1=1000.0p", ".param rise=3500.0p", ".param fall2=6000.0p",
                         ".csparam tstep=1e-12", ".csparam tstop=7.5e-09", ".csparam tmax=1e-11"]
    lines = decks[0].splitlines()
    assert "save v(ref) v(xpfdcp.snkp)" in lines and "wrdata ontime.dat v(ref) v(xpfdcp.snkp)" in lines
    assert ".include model_detector_setup.spice" in lines


def test_detector_circuit_leaves_the_clocks_out():
    text = detector.circuit()
    assert "vout vctrl 0 {vctrl}" in text and "xpfdcp ref div en vctrl" in text
    assert not any(line.split()[:1] in (["vref"], ["vdiv"], ["tran"]) for line in text.splitlines())


def test_follower_step_matches_its_deck():
    deck = (ROOT / "benches" / "decks" / "model_follower.sp").read_text()
    assert f"pwl(0 {{vctrl}} {follower.STEP_AT:g} {{vctrl}}" in deck
