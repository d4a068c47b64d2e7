import numpy as np
import pytest

from benches.vco import band_overlap, check_points, divides_right, kvco_range, reaches_output
from liplcsynth.oscillator import has_subckt, step_capacitance, tank_amplitude, tank_frequency


def sine(freq, amplitude=0.6, offset=0.0, stop=6e-9, step=5e-12):
    t = np.arange(0, stop, step)
    return t, offset + amplitude * np.sin(2 * np.pi * freq * t + 0.3)


# Frequency and amplitude

def test_frequency_of_a_known_sine():
    t, v = sine(3.2e9)
    assert tank_frequency(t, v, 3e-9) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_ignores_start_up():
    t, v = sine(3.2e9)
    v[t < 3e-9] = np.sin(2 * np.pi * 1.6e9 * t[t < 3e-9])
    assert tank_frequency(t, v, 3e-9) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_needs_crossings():
    t = np.linspace(0, 6e-9, 100)
    with pytest.raises(ValueError):
        tank_frequency(t, np.ones_like(t), 3e-9)
    with pytest.raises(ValueError):
        tank_frequency(t, np.full_like(t, np.nan), 3e-9)


def test_amplitude_is_half_peak_to_peak():
    t, v = sine(3.2e9, amplitude=0.55, offset=0.9)
    assert tank_amplitude(t, v, 3e-9) == pytest.approx(0.55, rel=1e-3)
    with pytest.raises(ValueError):
        tank_amplitude(t, v[:-1], 3e-9)
    with pytest.raises(ValueError):
        tank_amplitude(t, v, 7e-9)


# Band overlap

def test_overlap_known_answer():
    # Two bands 40 MHz apart at mid-window, each 120 MHz wide: overlap 80 MHz, two steps.
    assert band_overlap([3.26e9, 3.22e9], [3.14e9, 3.10e9], [3.20e9, 3.16e9]) == pytest.approx(2.0)


def test_overlap_picks_the_least_in_both_orders():
    top = [3.30e9, 3.26e9, 3.22e9]
    bottom = [3.20e9, 3.16e9, 3.12e9]
    mid = [3.25e9, 3.21e9, 3.17e9]
    # Pair 0-1 overlaps 60 MHz, pair 1-2 only 20 MHz once band 2's top is lowered.
    low_last = band_overlap(top[:2] + [3.18e9], bottom, mid)
    assert low_last == pytest.approx(0.5)
    low_first = band_overlap([top[0], 3.22e9, top[2]], bottom, mid)
    assert low_first == pytest.approx(0.5)


def test_gap_is_negative():
    assert band_overlap([3.30e9, 3.18e9], [3.20e9, 3.10e9], [3.25e9, 3.14e9]) < 0


def test_overlap_rejects_garbled_input():
    with pytest.raises(ValueError):
        band_overlap([3.2e9], [3.1e9], [3.15e9])
    with pytest.raises(ValueError):
        band_overlap([3.2e9, 3.1e9], [3.1e9], [3.15e9, 3.1e9])
    with pytest.raises(ValueError):
        band_overlap([3.2e9, np.nan], [3.1e9, 3.0e9], [3.15e9, 3.05e9])
    # Codes in the wrong order (frequency rising with the code)
    with pytest.raises(ValueError):
        band_overlap([3.1e9, 3.2e9], [3.0e9, 3.1e9], [3.05e9, 3.15e9])


# Kvco

def test_kvco_known_slopes():
    vctrl = [0.6, 0.75, 0.9, 1.05, 1.2]
    freq = [3.25e9, 3.22e9, 3.19e9, 3.16e9, 3.13e9]
    low, high = kvco_range(vctrl, freq, 0.6, 1.2)
    assert low == pytest.approx(200e6)
    assert high == pytest.approx(200e6)


def test_kvco_least_and_greatest_in_both_orders():
    vctrl = [0.6, 0.75, 0.9, 1.05, 1.2]
    steep_first = [3.25e9, 3.22e9, 3.20e9, 3.18e9, 3.16e9]
    steep_last = [3.25e9, 3.23e9, 3.21e9, 3.19e9, 3.16e9]
    for freq in (steep_first, steep_last):
        low, high = kvco_range(vctrl, freq, 0.6, 1.2)
        assert low == pytest.approx(133.33e6, rel=1e-3)
        assert high == pytest.approx(200e6, rel=1e-3)


def test_kvco_uses_only_the_range():
    vctrl = [0.55, 0.6, 0.9, 1.2, 1.3]
    freq = [3.30e9, 3.25e9, 3.20e9, 3.15e9, 3.00e9]
    low, high = kvco_range(vctrl, freq, 0.6, 1.2)
    assert high == pytest.approx(166.67e6, rel=1e-3)


def test_kvco_rejects_garbled_input():
    with pytest.raises(ValueError):
        kvco_range([0.6, 1.3], [3.2e9, 3.1e9], 0.7, 1.2)
    with pytest.raises(ValueError):
        kvco_range([0.6, 0.9, 1.2], [3.2e9, np.nan, 3.1e9], 0.6, 1.2)


def test_reaches_output():
    assert reaches_output([3.30e9, 3.20e9])
    assert reaches_output([3.14e9, 3.05e9])
    assert not reaches_output([3.40e9, 3.30e9])
    assert not reaches_output([3.13e9, 3.00e9])
    with pytest.raises(ValueError):
        reaches_output([3.2e9])


# vctrl capacitance

def test_step_capacitance_known_charge():
    # 1 pF charged by 20 mV through 3.5 kohm, on top of a leak and a ripple that both share
    t = np.linspace(0, 16e-9, 16001)
    common = 2e-6 + 1e-6 * np.sin(2 * np.pi * 6.4e9 * t)
    after = t >= 3e-9
    stepped = common.copy()
    stepped[after] += 0.02 / 3.5e3 * np.exp(-(t[after] - 3e-9) / 3.5e-9)
    assert step_capacitance(t, stepped, common, 2.9e-9, 16e-9, 0.02) == pytest.approx(1e-12, rel=0.02)
    # a falling step draws the charge back, so the sign of delta must follow it
    falling = 2 * common - stepped
    assert step_capacitance(t, falling, common, 2.9e-9, 16e-9, -0.02) == pytest.approx(1e-12, rel=0.02)
    assert step_capacitance(t, common, stepped, 2.9e-9, 16e-9, 0.02) == pytest.approx(-1e-12, rel=0.02)


def test_step_capacitance_rejects_garbled_input():
    t = np.linspace(0, 16e-9, 101)
    zero = np.zeros(101)
    with pytest.raises(ValueError):
        step_capacitance(t, zero[:-1], zero, 3e-9, 16e-9, 0.02)
    with pytest.raises(ValueError):
        step_capacitance(t, zero, zero, 3e-9, 16e-9, 0.0)
    with pytest.raises(ValueError):
        step_capacitance(t, zero, zero, 30e-9, 40e-9, 0.02)
    with pytest.raises(ValueError):
        step_capacitance(t, np.full(101, np.nan), zero, 3e-9, 16e-9, 0.02)


def test_has_subckt_follows_includes(tmp_path):
    (tmp_path / "bias.sp").write_text("* bias\n.subckt bias en ib vdd vss\n.ends bias\n")
    (tmp_path / "cells.spice").write_text(f".include {tmp_path / 'bias.sp'}\n")
    assert has_subckt(tmp_path / "cells.spice", "bias")
    assert not has_subckt(tmp_path / "cells.spice", "vco")
    assert not has_subckt(tmp_path / "missing.spice", "bias")


def test_kvco_counts_only_output_frequencies():
    vctrl = [0.6, 0.75, 0.9, 1.05, 1.2]
    # steep where the band is above the output range, 120 MHz/V inside it
    freq = [3.40e9, 3.34e9, 3.28e9, 3.262e9, 3.244e9]
    low, high = kvco_range(vctrl, freq, 0.6, 1.2, 3.136e9, 3.264e9)
    assert low == pytest.approx(120e6, rel=1e-3)
    assert high == pytest.approx(120e6, rel=1e-3)
    assert kvco_range(vctrl, freq, 0.6, 1.2)[1] == pytest.approx(400e6, rel=1e-3)
    with pytest.raises(ValueError):
        kvco_range(vctrl, freq, 0.6, 1.2, 3.0e9, 3.1e9)


# Divider check

def divided(tank_freq, ratio, stop, step=2e-12):
    """Differential tank sine and a CMOS clock toggling every ratio / 2 tank cycles."""
    t = np.arange(0, stop, step)
    tank = 0.6 * np.sin(2 * np.pi * tank_freq * t)
    phase = (t * tank_freq / ratio + 0.25) % 1.0
    return t, tank, np.where(phase < 0.5, 1.8, 0.0)


def test_divides_right_by_32():
    t, tank, div = divided(3.2e9, 32, 50e-9)
    f_tank, ok = divides_right(t, tank, div, 1.8, 8e-9)
    assert f_tank == pytest.approx(3.2e9, rel=1e-4)
    assert ok


@pytest.mark.parametrize("ratio", [16, 31, 33, 64])
def test_divides_right_catches_a_wrong_ratio(ratio):
    t, tank, div = divided(3.2e9, ratio, 120e-9)
    assert not divides_right(t, tank, div, 1.8, 8e-9)[1]


def test_divides_right_compares_with_the_tank_of_the_same_run():
    # div is right for 3.2 GHz, but the tank in the record runs at half that
    t, _, div = divided(3.2e9, 32, 50e-9)
    slow = 0.6 * np.sin(2 * np.pi * 1.6e9 * t)
    with pytest.raises(ValueError):
        divides_right(t, slow, div, 1.8, 8e-9)
    t, _, div = divided(3.2e9, 32, 100e-9)
    slow = 0.6 * np.sin(2 * np.pi * 1.6e9 * t)
    assert not divides_right(t, slow, div, 1.8, 8e-9)[1]


def test_divides_right_rejects_garbled_input():
    t, tank, div = divided(3.2e9, 32, 50e-9)
    with pytest.raises(ValueError):
        divides_right(t, tank, div, 1.8, 30e-9)
    with pytest.raises(ValueError):
        divides_right(t, np.full_like(tank, np.nan), div, 1.8, 8e-9)
    with pytest.raises(ValueError):
        divides_right(t, np.zeros_like(tank), div, 1.8, 8e-9)
    with pytest.raises(ValueError):
        divides_right(t, tank, div[:-1], 1.8, 8e-9)


def sweep(freqs, vdd=1.8):
    window = [0.55, 0.6, 0.75, 0.9, 1.05, 1.2, 1.3]
    points = [(code, v) for code in range(len(freqs) // len(window)) for v in window]
    return [{"code": c, "vctrl": v, "f": f} for (c, v), f in zip(points, freqs)]


def test_check_points_takes_the_extremes_and_the_nominal():
    # two bands, falling with vctrl and code: extremes at the window's corners
    freqs = [3.40e9, 3.38e9, 3.34e9, 3.30e9, 3.26e9, 3.22e9, 3.20e9,
             3.35e9, 3.33e9, 3.29e9, 3.25e9, 3.21e9, 3.17e9, 3.15e9]
    points = check_points(sweep(freqs), 1.8)
    assert (0, 0.55, 3.40e9) in points
    assert (1, 0.9, 3.25e9) not in points
    assert (0, 1.3, 3.20e9) in points and (1, 1.3, 3.15e9) in points
    assert len(points) == 3


def test_check_points_adds_extremes_away_from_the_corners():
    # fastest and slowest points inside the window, in both orders along the sweep
    freqs = [3.40e9, 3.45e9, 3.34e9, 3.30e9, 3.26e9, 3.22e9, 3.21e9,
             3.35e9, 3.33e9, 3.29e9, 3.25e9, 3.23e9, 3.10e9, 3.15e9]
    points = check_points(sweep(freqs), 1.8)
    assert (0, 0.6, 3.45e9) in points and (1, 1.2, 3.10e9) in points
    reverse = check_points(sweep(freqs)[::-1], 1.8)
    assert sorted(points) == sorted(reverse)
    assert (0, 1.3, 3.21e9) in points and (0, 1.2, 3.22e9) not in points
