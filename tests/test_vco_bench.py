import numpy as np
import pytest

from benches.vco import (band_overlap, band_table, check_points, divides_right, doublet_points, kvco_range, rail_points,
                         reaches_output)
from liplcsynth.loopdeck import settle_deck
from liplcsynth.oscillator import (DOUBLET_FAST, DOUBLET_STEP, DOUBLET_WINDOWS, OPERATING_POINT, capacitance_deck,
                                   doublet_deck, doublet_gains, fitted_share, has_subckt, nearest_code, network_deck,
                                   prewarped, relaxation, running_tau, step_capacitance, sweep_deck, tank_amplitude,
                                   tank_frequency, warped, window_frequency, window_steps)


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


def trapezoidal_tank(freq, steps):
    """Samples of a tank run by the trapezoidal rule over steps: each step of h advances
    the phase by 2 atan(w h / 2)."""
    w = 2 * np.pi * freq
    t = np.concatenate([[0.0], np.cumsum(steps)])
    phase = np.concatenate([[0.0], np.cumsum(2 * np.arctan(w * np.asarray(steps) / 2))])
    return t, np.sin(phase + 0.3)


def test_prewarping_undoes_the_trapezoidal_rule_at_a_fixed_step():
    steps = np.full(600, 10e-12)
    t, v = trapezoidal_tank(3.2e9, steps)
    seen = tank_frequency(t, v, 1e-9)
    assert seen == pytest.approx(3.2e9 * (1 - 0.0034), rel=3e-4)
    assert prewarped(seen, window_steps(t, 1e-9)) == pytest.approx(3.2e9, rel=2e-5)
    assert prewarped(seen, window_steps(t, 1e-9)) == pytest.approx(np.tan(np.pi * seen * 10e-12) / (np.pi * 10e-12))


def test_prewarping_follows_steps_cut_short():
    # every fifth step halved, as where the simulator shortens steps
    steps = np.tile([10e-12, 10e-12, 10e-12, 10e-12, 5e-12], 120)
    t, v = trapezoidal_tank(3.4e9, steps)
    seen = tank_frequency(t, v, 1e-9)
    assert prewarped(seen, window_steps(t, 1e-9)) == pytest.approx(3.4e9, rel=2e-5)
    # the nominal step alone would overcorrect
    assert np.tan(np.pi * seen * 10e-12) / (np.pi * 10e-12) > 3.4e9 * 1.0002


def test_a_coarse_run_reads_as_a_fine_one():
    fine_t, fine_v = trapezoidal_tank(3.2e9, np.full(1200, 5e-12))
    coarse_t, coarse_v = trapezoidal_tank(3.2e9, np.full(600, 10e-12))
    fine = tank_frequency(fine_t, fine_v, 1e-9)
    coarse = prewarped(tank_frequency(coarse_t, coarse_v, 1e-9), window_steps(coarse_t, 1e-9))
    assert warped(coarse, 5e-12) == pytest.approx(fine, rel=2e-5)
    assert warped(3.2e9, 5e-12) == pytest.approx(3.2e9 * (1 - 0.00084), rel=5e-5)
    with pytest.raises(ValueError):
        warped(-3.2e9, 5e-12)
    with pytest.raises(ValueError):
        warped(3.2e9, 0.0)


def test_prewarping_keeps_the_order_of_frequencies():
    steps = np.full(100, 10e-12)
    assert prewarped(3.1e9, steps) < prewarped(3.3e9, steps)


@pytest.mark.parametrize("frequency, steps", [
    (3.2e9, []),
    (3.2e9, [10e-12, 0.0]),
    (3.2e9, [10e-12, np.nan]),
    (np.nan, [10e-12]),
    (-3.2e9, [10e-12]),
    (60e9, [10e-12]),
])
def test_prewarping_refuses_garbled_input(frequency, steps):
    with pytest.raises(ValueError):
        prewarped(frequency, steps)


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


# vtune capacitance

def tank_currents(capacitance=1e-12, delta=0.02, drift=0.05, stop=6e-9):
    """Supply currents of a flat and a stepped tank: the step's charge arrives over 0.2 ns,
    and the stepped tank's 2f ripple slides in phase as its frequency moves."""
    t = np.linspace(0, stop, 24001)
    f = 6.4e9
    after = np.clip((t - 3e-9) / 0.2e-9, 0, 1)
    flat = 2e-6 + 20e-3 * np.sin(2 * np.pi * f * t)
    slide = drift * np.clip(t - 3e-9, 0, None) / 1e-9
    stepped = 2e-6 + 20e-3 * np.sin(2 * np.pi * f * t + slide)
    stepped += np.gradient(capacitance * delta * after, t)
    return t, stepped, flat


def test_step_capacitance_known_charge():
    t, stepped, flat = tank_currents()
    assert step_capacitance(t, stepped, flat, 2.9e-9, 3.5e-9, 5.5e-9, 0.02) == pytest.approx(1e-12, rel=0.03)
    t, stepped, flat = tank_currents(capacitance=2e-12)
    assert step_capacitance(t, stepped, flat, 2.9e-9, 3.5e-9, 5.5e-9, 0.02) == pytest.approx(2e-12, rel=0.03)


def test_step_capacitance_sign_follows_the_step():
    t, stepped, flat = tank_currents(delta=-0.02)
    assert step_capacitance(t, stepped, flat, 2.9e-9, 3.5e-9, 5.5e-9, -0.02) == pytest.approx(1e-12, rel=0.03)
    t, stepped, flat = tank_currents()
    assert step_capacitance(t, flat, stepped, 2.9e-9, 3.5e-9, 5.5e-9, 0.02) == pytest.approx(-1e-12, rel=0.03)


def test_step_capacitance_averages_the_sliding_ripple():
    # the end of the record alone is off by the ripple's charge, the window's mean is not
    t, stepped, flat = tank_currents(drift=0.3)
    assert step_capacitance(t, stepped, flat, 2.9e-9, 3.5e-9, 5.5e-9, 0.02) == pytest.approx(1e-12, rel=0.05)


def test_step_capacitance_rejects_garbled_input():
    t = np.linspace(0, 16e-9, 101)
    zero = np.zeros(101)
    with pytest.raises(ValueError):
        step_capacitance(t, zero[:-1], zero, 2.9e-9, 3e-9, 16e-9, 0.02)
    with pytest.raises(ValueError):
        step_capacitance(t, zero, zero, 2.9e-9, 3e-9, 16e-9, 0.0)
    with pytest.raises(ValueError):
        step_capacitance(t, zero, zero, 2.9e-9, 30e-9, 40e-9, 0.02)
    with pytest.raises(ValueError):
        step_capacitance(t, zero, zero, 4e-9, 3e-9, 16e-9, 0.02)
    with pytest.raises(ValueError):
        step_capacitance(t, np.full(101, np.nan), zero, 2.9e-9, 3e-9, 16e-9, 0.02)


# Nearest band

def bank(c0=1.20e-12, unit=0.0375e-12, inductance=2e-9, bend=0.0):
    """Frequencies of a tank whose bank adds equal capacitance steps, optionally bent."""
    codes = np.arange(16)
    capacitance = c0 + unit * codes * (1 + bend * codes)
    return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))


class Meter:
    def __init__(self, freqs):
        self.freqs = freqs
        self.asked = []

    def __call__(self, codes):
        self.asked += list(codes)
        return [self.freqs[c] for c in codes]


@pytest.mark.parametrize("bend", [0.0, 0.03])
def test_nearest_code_matches_a_full_sweep(bend):
    freqs = bank(bend=bend)
    for target in np.linspace(freqs[15] * 0.98, freqs[0] * 1.02, 41):
        meter = Meter(freqs)
        code, known = nearest_code(meter, target)
        assert code == int(np.argmin(np.abs(freqs - target)))
        assert known == {c: freqs[c] for c in meter.asked}
        assert len(meter.asked) <= 6


def test_nearest_code_takes_few_codes_near_its_first_guess():
    freqs = bank()
    meter = Meter(freqs)
    nearest_code(meter, (freqs[8] + freqs[9]) / 2)
    assert sorted(meter.asked) == [8, 9]


@pytest.mark.parametrize("first", [(0, 1), (4, 5), (11, 12), (14, 15)])
def test_nearest_code_does_not_depend_on_its_first_pair(first):
    freqs = bank(bend=0.03)
    for target in np.linspace(freqs[15], freqs[0], 23):
        assert nearest_code(Meter(freqs), target, first=first)[0] == int(np.argmin(np.abs(freqs - target)))


def test_nearest_code_rejects_garbled_bands():
    freqs = bank()
    with pytest.raises(ValueError):
        nearest_code(Meter(freqs[::-1]), 3.2e9)
    bad = freqs.copy()
    bad[9] = np.nan
    with pytest.raises(ValueError):
        nearest_code(Meter(bad), 3.2e9)
    with pytest.raises(ValueError):
        nearest_code(lambda codes: [3.2e9], 3.2e9)
    with pytest.raises(ValueError):
        nearest_code(Meter(freqs), -1.0)


def test_has_subckt_follows_includes(tmp_path):
    (tmp_path / "bias.sp").write_text("* bias\n.subckt bias en ib vdd vss\n.ends bias\n")
    (tmp_path / "cells.spice").write_text(f".include {tmp_path / 'bias.sp'}\n")
    assert has_subckt(tmp_path / "cells.spice", "bias")
    assert not has_subckt(tmp_path / "cells.spice", "vco")
    assert not has_subckt(tmp_path / "missing.spice", "bias")


def test_oscillator_decks_go_straight_to_source_stepping(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt bias en ib vdd vss\n.ends bias\n")
    ctx = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "vdd": 1.8}
    decks = [sweep_deck(ctx, True, [(8, 0.9)], 0.2), capacitance_deck(ctx, True, 0.2, 8, [0.9], 0.02),
             doublet_deck(ctx, 2e-5, 0.2, [(8, 0.6, 0.04)]), network_deck(ctx, True, [0.9]),
             settle_deck(ctx, 8, 0.9, 0.95, 0.2, 40e-9)]
    for deck in decks:
        options, control = deck.split(".control", 1)
        assert OPERATING_POINT in options.splitlines()
        assert "gminsteps" not in control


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
    t, _, div = divided(3.2e9, 32, 40e-9)
    slow = 0.6 * np.sin(2 * np.pi * 1.6e9 * t)
    assert not divides_right(t, slow, div, 1.8, 8e-9)[1]
    t, _, div = divided(3.2e9, 32, 15e-9)
    slow = 0.6 * np.sin(2 * np.pi * 1.6e9 * t)
    with pytest.raises(ValueError):
        divides_right(t, slow, div, 1.8, 8e-9)


@pytest.mark.parametrize("shift", [0.0, 0.3, 0.6, 0.9])
def test_divides_right_needs_only_one_period_after_the_first_edge(shift):
    # the record ends just after one whole period from div's first edge after start
    t, tank, div = divided(3.2e9, 32, 60e-9)
    div = np.roll(div, int(shift * 10e-9 / 2e-12))
    start = 8e-9
    edges = np.flatnonzero(np.diff(div[t >= start]) != 0)
    first = t[t >= start][edges[0]]
    keep = t <= first + 10.2e-9
    f_tank, ok = divides_right(t[keep], tank[keep], div[keep], 1.8, start)
    assert ok
    with pytest.raises(ValueError):
        keep = t <= first + 9.5e-9
        divides_right(t[keep], tank[keep], div[keep], 1.8, start)


def test_divides_right_catches_a_stopped_divider():
    t, tank, div = divided(3.2e9, 32, 50e-9)
    div[t > 12e-9] = div[np.searchsorted(t, 12e-9)]
    assert not divides_right(t, tank, div, 1.8, 8e-9)[1]
    assert not divides_right(t, tank, np.zeros_like(div), 1.8, 8e-9)[1]


def test_divides_right_rejects_garbled_input():
    t, tank, div = divided(3.2e9, 32, 50e-9)
    with pytest.raises(ValueError):
        divides_right(t, tank, div, 1.8, 42e-9)
    with pytest.raises(ValueError):
        divides_right(t[t > 9e-9], tank[t > 9e-9], div[t > 9e-9], 1.8, 8e-9)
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


# Rails and the band table

def test_rail_points_take_codes_0_and_15_at_either_rail():
    freqs = [3.72e9, 3.70e9, 3.68e9, 3.66e9, 3.64e9, 3.62e9, 3.60e9,
             2.99e9, 2.97e9, 2.95e9, 2.94e9, 2.93e9, 2.92e9, 2.91e9]
    results = sweep(freqs)
    for r in results[7:]:
        r["code"] = 15
    points = rail_points(results, 1.8)
    assert points == [(0, 0.0, pytest.approx(0.95 * 3.72e9)), (0, 1.8, pytest.approx(0.95 * 3.60e9)),
                      (15, 0.0, pytest.approx(0.95 * 2.99e9)), (15, 1.8, pytest.approx(0.95 * 2.91e9))]


def test_rail_points_need_both_bands_swept():
    with pytest.raises(ValueError):
        rail_points(sweep([3.2e9] * 14), 1.8)


def test_band_table_places_each_point():
    window = [0.55, 0.6, 0.75, 0.9, 1.05, 1.2, 1.3]
    results = [{"code": 2, "vctrl": 0.9, "f": 3.2e9}, {"code": 0, "vctrl": 1.3, "f": 3.1e9}]
    table = band_table(results, 16, window)
    assert table.shape == (16, 7)
    assert table[2, 3] == 3.2e9 and table[0, 6] == 3.1e9
    assert np.isnan(table).sum() == 16 * 7 - 2
    with pytest.raises(KeyError):
        band_table([{"code": 1, "vctrl": 0.8, "f": 3.2e9}], 16, window)


# Fast and settled gain

F0 = 3.2e9


def tank(phase_rate, stop, step=10e-12):
    """A tank voltage whose frequency in Hz is phase_rate(t), integrated on a fine grid."""
    t = np.arange(0, stop, step)
    phase = np.concatenate([[0.0], np.cumsum(np.diff(t) * phase_rate(t[:-1] + step / 2))])
    return t, 0.6 * np.sin(2 * np.pi * phase + 0.2)


def doublet_runs(kvco, share, tau, inside):
    """A settled run and a step run of the two copies, the stepped one's gain kvco (1 - share exp(-t / tau))."""
    settled_stop = DOUBLET_STEP + 0.2e-9
    t, held = tank(lambda t: np.full_like(t, F0), settled_stop)
    _, moved = tank(lambda t: np.full_like(t, F0 + kvco * inside), settled_stop)
    settled = (t, held, moved)
    stop = DOUBLET_STEP + DOUBLET_WINDOWS[-1][1] + 0.2e-9
    t, held = tank(lambda t: np.full_like(t, F0), stop)

    def stepped(t):
        after = np.clip(t - DOUBLET_STEP, 0, None)
        return F0 + np.where(t > DOUBLET_STEP, kvco * inside * (1 - share * np.exp(-after / tau)), 0.0)

    _, moved = tank(stepped, stop)
    return settled, (t, held, moved)


def test_window_frequency_of_a_known_sine():
    t, v = sine(3.2e9, stop=20e-9)
    assert window_frequency(t, v, 5e-9, 15e-9) == pytest.approx(3.2e9, rel=1e-5)
    with pytest.raises(ValueError):
        window_frequency(t, v, 5e-9, 5.5e-9)


@pytest.mark.parametrize("inside", [0.04, -0.04])
def test_doublet_gains_of_a_known_doublet(inside):
    gains = doublet_gains(*doublet_runs(-150e6, 0.1, 2e-6, inside), inside)
    assert gains["settled"] == pytest.approx(-150e6, rel=1e-3)
    middle = np.mean(np.exp(-np.linspace(*DOUBLET_FAST, 101) / 2e-6))
    assert gains["ratio"] == pytest.approx(1 - 0.1 * middle, abs=2e-3)
    assert gains["fast"] == pytest.approx(gains["ratio"] * gains["settled"])
    # the ratio recovers from window to window
    assert np.all(np.diff(gains["ratios"]) > 0)


def test_doublet_gains_tell_twice_the_share():
    once = doublet_gains(*doublet_runs(-150e6, 0.1, 2e-6, 0.04), 0.04)
    twice = doublet_gains(*doublet_runs(-150e6, 0.2, 2e-6, 0.04), 0.04)
    assert (1 - twice["ratio"]) / (1 - once["ratio"]) == pytest.approx(2, rel=0.05)


def test_doublet_gains_refuse_a_fast_gain_beyond_the_settled_one():
    runs = doublet_runs(-150e6, -0.1, 2e-6, 0.04)
    with pytest.raises(ValueError):
        doublet_gains(*runs, 0.04)
    with pytest.raises(ValueError):
        doublet_gains(*doublet_runs(-150e6, 0.1, 2e-6, 0.04), 0.0)


def test_doublet_gains_need_whole_records():
    settled, (t, held, moved) = doublet_runs(-150e6, 0.1, 2e-6, 0.04)
    short = t < DOUBLET_STEP + DOUBLET_WINDOWS[-1][1] - 5e-9
    with pytest.raises(ValueError):
        doublet_gains(settled, (t[short], held[short], moved[short]), 0.04)
    with pytest.raises(ValueError):
        doublet_gains(settled, (t, held, np.full_like(moved, np.nan)), 0.04)


def test_relaxation_of_a_first_order_high_pass():
    freq = np.geomspace(1e3, 1e9, 121)
    corner = 60e3
    x = freq / corner
    gain = 0.08 * x / np.sqrt(1 + x ** 2)
    share, tau = relaxation(freq, gain)
    assert share == pytest.approx(0.08, rel=1e-3)
    assert tau == pytest.approx(1 / (2 * np.pi * corner), rel=0.01)
    # the tank's own rise far above the plateau is left out
    share, _ = relaxation(freq, gain * (1 + (freq / 300e6) ** 2))
    assert share == pytest.approx(0.08, rel=1e-3)


def test_relaxation_refuses_garbled_input():
    freq = np.geomspace(1e3, 1e9, 121)
    with pytest.raises(ValueError):
        relaxation(freq, np.full_like(freq, 0.08))
    with pytest.raises(ValueError):
        relaxation(freq[:-1], np.full_like(freq, 0.08))
    with pytest.raises(ValueError):
        relaxation(freq, np.full_like(freq, np.nan))
    with pytest.raises(ValueError):
        relaxation(np.geomspace(1e3, 1e5, 21), np.linspace(0, 0.08, 21))


def test_running_tau_scales_with_the_gates_capacitance():
    assert running_tau(0.075, 2.6e-6, 0.1) == pytest.approx(2.6e-6 * 0.925 / 0.9)
    assert running_tau(0.1, 2.6e-6, 0.1) == pytest.approx(2.6e-6)
    for garbled in ((1.0, 2.6e-6, 0.1), (0.1, 0.0, 0.1), (0.1, 2.6e-6, -0.1)):
        with pytest.raises(ValueError):
            running_tau(*garbled)


def test_fitted_share_of_known_ratios():
    centres = np.array([(a + b) / 2 for a, b in DOUBLET_WINDOWS])
    ratios = 1 - 0.12 * np.exp(-centres / 1e-6)
    assert fitted_share(ratios, 1e-6) == pytest.approx(0.12)
    assert fitted_share(ratios, 10e-6) < 0.12
    with pytest.raises(ValueError):
        fitted_share(ratios[:-1], 1e-6)
    with pytest.raises(ValueError):
        fitted_share(ratios, 0.0)


def test_doublet_points_take_both_ends_of_the_outer_bands():
    found = doublet_points([11, 9, 10], 1.8)
    assert [code for code, _ in found] == [9, 9, 11, 11]
    assert [vtune for _, vtune in found] == pytest.approx([0.6, 1.2, 0.6, 1.2])
    assert [code for code, _ in doublet_points([9], 1.8)] == [9, 9]
    with pytest.raises(ValueError):
        doublet_points([], 1.8)
