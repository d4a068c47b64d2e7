import sys
import types

import numpy as np
import pytest

from benches import drift as bench
from benches.drift import (Unheld, Unmeasured, crossing_vctrl, grid, held, hold_step, moved_header, search,
                           searched_code, wanted_codes, window_count, window_margin, window_trips, worst_targets)
from liplcsynth.spice import SimulationError

LOW, HIGH = 3.136e9, 3.264e9
Q = 1 / 256


def falling(volts, slope=-200e6, at_zero=3.4e9):
    return at_zero + slope * np.asarray(volts)


def bands(top=3.5e9, step=40e6):
    return {code: top - step * code for code in range(16)}


# Counts and the search

def test_window_count_of_known_frequencies():
    assert window_count(3.2e9, 3.2e9) == 256
    assert window_count(3.2e9 * (1 + 1.5 / 256), 3.2e9) == 257
    assert window_count(3.2e9 * (1 - 0.5 / 256), 3.2e9) == 255
    assert window_count(1.6e9, 3.2e9) == 128


@pytest.mark.parametrize("f, target", [(np.nan, 3.2e9), (0.0, 3.2e9), (3.2e9, -1.0), (3.2e9, np.inf)])
def test_window_count_of_garbled_input_fails(f, target):
    with pytest.raises(ValueError):
        window_count(f, target)


class Counts:
    """Counts by code, recording the order in which the search asks for them."""

    def __init__(self, counts):
        self.counts = counts
        self.asked = []

    def __call__(self, code):
        self.asked.append(code)
        return self.counts[code]


def test_search_tries_bits_from_the_msb():
    counts = Counts({code: 300 - 10 * code for code in range(16)})  # 256 falls between 4 and 5
    assert search(counts) == (4, False)
    assert counts.asked == [8, 4, 6, 5]


@pytest.mark.parametrize("above, below, code", [(257, 253, 4), (259, 254, 5), (258, 254, 4), (256, 250, 4)])
def test_search_takes_the_nearer_of_c_and_c_plus_1_and_c_on_a_tie(above, below, code):
    counts = {c: 400 - c for c in range(5)} | {4: above, 5: below} | {c: 200 for c in range(6, 16)}
    assert search(Counts(counts)) == (code, False)


def test_search_at_the_ends_of_the_bank():
    assert search(Counts({c: 256 - c for c in range(16)})) == (0, False)
    assert search(Counts({0: 258, 1: 255} | {c: 250 for c in range(2, 16)})) == (1, False)
    assert search(Counts({c: 255 for c in range(16)})) == (0, True)
    assert search(Counts({c: 300 - c for c in range(16)}))[1]
    assert search(Counts({c: 274 - c for c in range(16)})) == (15, False)


def test_searched_code_asks_for_the_codes_it_lacks():
    table = bands()
    assert searched_code(table, HIGH) == 6 and searched_code(table, LOW) == 9
    with pytest.raises(Unmeasured) as missing:
        searched_code({8: table[8]}, HIGH)
    assert missing.value.code == 4
    with pytest.raises(ValueError):
        searched_code(table, 4e9)


def test_wanted_codes_follow_the_search_then_its_neighbours():
    table = bands()
    assert wanted_codes({}, LOW, HIGH) == {8}
    assert wanted_codes({8: table[8]}, LOW, HIGH) == {4, 12}
    assert wanted_codes({c: table[c] for c in (4, 6, 7, 8, 9, 10, 12)}, LOW, HIGH) == {5}
    assert wanted_codes({c: table[c] for c in range(4, 13)}, LOW, HIGH) == set()


# Worst targets

def test_worst_targets_of_a_known_table():
    table = bands()
    found = worst_targets(table, LOW, HIGH)
    mids = {code: table[code] + 20e6 for code in range(1, 16)}  # between code and code - 1
    expected = [(mids[7] / (1 + Q), 6), (HIGH, 6), (mids[8] / (1 + Q), 7), (mids[7] / (1 - Q), 7),
                (mids[9] / (1 + Q), 8), (mids[8] / (1 - Q), 8), (LOW, 9), (mids[9] / (1 - Q), 9)]
    assert [code for _, code in found] == [code for _, code in expected]
    assert [t for t, _ in found] == pytest.approx([t for t, _ in expected], abs=1.0)
    # S/2 + q from the code's centre
    assert mids[7] / (1 - Q) - table[7] == pytest.approx(20e6 + Q * mids[7] / (1 - Q), abs=1.0)


def test_every_searched_code_lies_within_its_worst_targets():
    rng = np.random.default_rng(3)
    steps = 40e6 * (1 + 0.2 * rng.standard_normal(16))
    table = {code: 3.5e9 - float(np.sum(steps[:code])) for code in range(16)}
    found = worst_targets(table, LOW, HIGH)
    for target in np.linspace(LOW, HIGH, 997):
        code = searched_code(table, target)
        reach = [t for t, c in found if c == code]
        assert min(reach) <= target <= max(reach)


def test_worst_targets_of_garbled_tables_fail():
    table = bands()
    with pytest.raises(ValueError):
        worst_targets(table | {7: table[5]}, LOW, HIGH)
    with pytest.raises(ValueError):
        worst_targets(table | {7: np.nan}, LOW, HIGH)
    with pytest.raises(Unmeasured):
        worst_targets({c: table[c] for c in range(4, 13) if c != 7}, LOW, HIGH)
    with pytest.raises(ValueError):
        worst_targets(table, HIGH, LOW)


# Crossing of a target

def test_crossing_on_a_straight_line():
    volts = np.arange(0.1, 1.6, 0.05)
    assert crossing_vctrl(volts, falling(volts), 3.2e9) == pytest.approx(1.0, abs=1e-9)


def test_crossing_on_a_parabola_is_exact():
    volts = grid(1.71)
    curve = lambda v: 3.4e9 - 120e6 * v - 60e6 * v ** 2  # noqa: E731
    for target in (3.3e9, 3.25e9, 3.2e9):
        expected = (-120e6 + np.sqrt(120e6 ** 2 + 4 * 60e6 * (3.4e9 - target))) / (2 * 60e6)
        assert crossing_vctrl(volts, curve(volts), target) == pytest.approx(expected, abs=1e-6)
    # a pair alone falls back to a line
    assert crossing_vctrl([0.5, 0.7], [3.3e9, 3.26e9], 3.29e9) == pytest.approx(0.55)


def test_crossing_takes_the_falling_branch():
    # accumulation bends the curve back down below 0.4 V
    volts = np.arange(0.1, 1.6, 0.05)
    freqs = np.where(volts < 0.4, 3.32e9 - 400e6 * (0.4 - volts), falling(volts))
    assert crossing_vctrl(volts, freqs, 3.3e9) == pytest.approx(0.5, abs=1e-9)
    assert crossing_vctrl(volts, freqs, 3.35e9) is None


def test_crossing_out_of_reach_and_garbled():
    volts = np.arange(0.1, 1.6, 0.05)
    assert crossing_vctrl(volts, falling(volts), 3.5e9) is None
    assert crossing_vctrl(volts, falling(volts), 3.0e9) is None
    with pytest.raises(ValueError):
        crossing_vctrl(volts[:-1], falling(volts), 3.2e9)
    with pytest.raises(ValueError):
        crossing_vctrl(volts[::-1], falling(volts[::-1]), 3.2e9)
    with pytest.raises(ValueError):
        crossing_vctrl(volts, np.full_like(volts, np.nan), 3.2e9)


# Hold points

VOLTS = grid(1.71)  # 0.455 to 1.455 V, vdd/2 at index 2


def partial(indices, curve=falling):
    freqs = np.full(VOLTS.size, np.nan)
    freqs[indices] = curve(VOLTS[indices])
    return freqs


def test_hold_starts_around_its_guess():
    assert hold_step(VOLTS, partial([]), 3.2e9, 0.9)[2] == [2, 3]
    assert hold_step(VOLTS, partial([]), 3.2e9, 0.1)[2] == [0, 1]
    assert hold_step(VOLTS, partial([]), 3.2e9, 2.0)[2] == [4, 5]


def test_hold_extends_toward_the_target_then_reads_it():
    # 3.4e9 - 200e6 v: 3.2 GHz at 1.0 V, 3.31 GHz at 0.45 V
    vctrl, reached, wanted = hold_step(VOLTS, partial([2]), 3.2e9, 0.855)
    assert vctrl is None and wanted == [3]
    assert hold_step(VOLTS, partial([2]), 3.3e9, 0.855)[2] == [0, 1]
    assert hold_step(VOLTS, partial([2, 3]), 3.15e9, 0.855)[2] == [4]
    assert hold_step(VOLTS, partial([1, 2]), 3.309e9, 0.855)[2] == [0]
    vctrl, reached, wanted = hold_step(VOLTS, partial([1, 2, 3]), 3.2e9, 0.855)
    assert vctrl == pytest.approx(1.0) and reached and wanted == []


def test_hold_beyond_the_grid_is_a_bound():
    assert hold_step(VOLTS, partial([4, 5]), 3.0e9, 0.855) == (VOLTS[-1], False, [])
    assert hold_step(VOLTS, partial([0, 1]), 3.35e9, 0.855) == (VOLTS[0], False, [])
    bent = lambda v: np.where(v < 0.7, 3.27e9 - 400e6 * (0.7 - v), falling(v))  # noqa: E731
    assert hold_step(VOLTS, partial([0, 1, 2], bent), 3.29e9, 0.855) == (VOLTS[0], False, [])


def test_hold_with_a_broken_block_fails():
    with pytest.raises(ValueError):
        hold_step(VOLTS, partial([1, 3]), 3.2e9, 0.855)
    with pytest.raises(ValueError):
        hold_step(VOLTS[:-1], partial([1, 2]), 3.2e9, 0.855)


# Margin to the window

def test_margin_to_the_nearer_edge():
    assert window_margin(0.65, 1.8) == pytest.approx(0.10)
    assert window_margin(1.25, 1.8) == pytest.approx(0.05)
    assert window_margin(1.40, 1.8) == pytest.approx(-0.10)
    assert window_margin(0.50, 1.71) == pytest.approx(-0.05)
    with pytest.raises(ValueError):
        window_margin(None, 1.8)


# The re-trim

TRIPS = {-40: (0.62, 1.14), 125: (0.63, 1.13)}


def lines(values):
    """vctrl(code, temp) from {(code, temp): vctrl}, raising Unheld for the rest."""
    def vctrl(code, temp):
        if (code, temp) not in values:
            raise Unheld(code, temp)
        return values[code, temp]
    return vctrl


def test_held_without_a_crossing_is_the_frozen_margin():
    vctrl = lines({(7, -40): 0.70, (7, 125): 0.66})
    assert held(7, -40, 125, vctrl, TRIPS, 1.71) == (pytest.approx(0.11), 7, 0)


def test_held_drifting_under_the_low_trip_steps_one_lower_at_the_end():
    # 125 C's trip point counts, not -40 C's
    vctrl = lines({(7, -40): 0.70, (7, 125): 0.507, (6, 125): 0.80})
    assert held(7, -40, 125, vctrl, TRIPS, 1.71) == (pytest.approx(0.08), 6, 1)
    vctrl = lines({(7, 125): 0.70, (7, -40): 0.507, (6, -40): 0.80})
    assert held(7, 125, -40, vctrl, TRIPS, 1.71) == (pytest.approx(0.07), 6, 1)


def test_held_drifting_over_the_high_trip_steps_one_higher():
    vctrl = lines({(7, -40): 1.10, (7, 125): 1.19, (8, 125): 0.90})
    assert held(7, -40, 125, vctrl, TRIPS, 1.71) == (pytest.approx(0.08), 8, 1)


def test_held_where_the_stepped_code_is_the_least():
    vctrl = lines({(7, -40): 0.70, (7, 125): 0.60, (6, 125): 1.20})
    assert held(7, -40, 125, vctrl, TRIPS, 1.71) == (pytest.approx(0.01), 6, 1)


def test_held_locks_first_where_the_search_left_it():
    # under the trip at the start: the loop locks there, then steps
    vctrl = lines({(7, -40): 0.58, (6, -40): 0.90, (6, 125): 0.80})
    assert held(7, -40, 125, vctrl, TRIPS, 1.71) == (pytest.approx(0.03), 6, 1)


def test_held_at_the_ends_of_the_bank_does_not_step():
    vctrl = lines({(0, -40): 0.70, (0, 125): 0.50})
    assert held(0, -40, 125, vctrl, TRIPS, 1.71) == (pytest.approx(-0.05), 0, 0)
    vctrl = lines({(15, -40): 1.10, (15, 125): 1.25})
    assert held(15, -40, 125, vctrl, TRIPS, 1.71) == (pytest.approx(-0.04), 15, 0)


def test_held_that_would_step_back_stops():
    vctrl = lines({(7, -40): 0.70, (7, 125): 0.60, (6, 125): 1.16})
    margin, code, steps = held(7, -40, 125, vctrl, TRIPS, 1.71)
    assert (code, steps) == (6, 1) and margin == pytest.approx(0.05)


def test_held_asks_for_the_code_it_steps_to():
    with pytest.raises(Unheld) as missing:
        held(7, -40, 125, lines({(7, -40): 0.70, (7, 125): 0.60}), TRIPS, 1.71)
    assert (missing.value.code, missing.value.temp) == (6, 125)


def window_module(trip_points):
    return types.SimpleNamespace(trip_points=trip_points)


def test_window_trips_reads_the_measured_points(monkeypatch):
    monkeypatch.setitem(sys.modules, "liplcsynth.window", window_module(lambda ctx: (0.6213, ctx["vdd"] - 0.5712)))
    assert window_trips({"vdd": 1.71}) == (pytest.approx(0.6213), pytest.approx(1.1388))


@pytest.mark.parametrize("trips", [None, (0.62,), (np.nan, 1.1), (1.14, 0.62), (0.0, 1.1), (0.62, 1.8), ("x", 1.1)])
def test_window_trips_garbled_fail(monkeypatch, trips):
    monkeypatch.setitem(sys.modules, "liplcsynth.window", window_module(lambda ctx: trips))
    with pytest.raises(ValueError):
        window_trips({"vdd": 1.71})


def test_window_trips_without_the_window_module_fail(monkeypatch):
    monkeypatch.setitem(sys.modules, "liplcsynth.window", None)
    with pytest.raises(SimulationError):
        window_trips({"vdd": 1.71})


def test_moved_header_replaces_temperature_and_supply_only():
    header = "* ss\n.param MC_MM_SWITCH=1\n.include x/rescap/res_low__cap_low.spice\n.option seed=7 \n.temp 125\n.param vdd=1.71\n"
    moved = moved_header(header, 1.89, -40)
    assert ".temp -40\n" in moved and ".param vdd=1.89" in moved
    assert ".temp 125" not in moved and "vdd=1.71" not in moved
    assert "res_low__cap_low" in moved and ".option seed=7" in moved and "MC_MM_SWITCH=1" in moved


def test_moved_header_fails_without_its_lines():
    with pytest.raises(SimulationError):
        moved_header("* garbled\n.include models.spice\n", 1.8, 27)
    with pytest.raises(SimulationError):
        moved_header(".temp 27\n.temp 30\n.param vdd=1.8\n", 1.8, 27)


# The whole bench on a made-up oscillator

KVCO = -200e6


class Oscillator:
    """Stands in for run_points: bands 40 MHz apart with a straight gain, moved by hot_shift at 125 C."""

    def __init__(self, hot_shift):
        self.hot_shift = hot_shift
        self.runs = []
        self.steps = []

    def frequency(self, code, vctrl, vdd, temp):
        return 3.5e9 - 40e6 * code + (self.hot_shift if temp == 125 else 0.0) + KVCO * (vctrl - vdd / 2)

    def __call__(self, ctx, points, name="sweep", raised=None, stop=None, step=None):
        self.steps.append(step)
        self.runs.append([(ctx["vdd"], ctx["temp"], code, round(v, 4)) for code, v in points])
        return [{"f": self.frequency(code, v, ctx["vdd"], ctx["temp"])} for code, v in points], True, raised


def made_up_trips(ctx):
    """The architecture's taps, 10 mV higher at 125 C."""
    return 0.62 + (0.01 if ctx["temp"] == 125 else 0.0), ctx["vdd"] - 0.57


@pytest.fixture
def made_up(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    ctx = {"corner": "tt", "dir": tmp_path, "header": str(header), "netlist": str(tmp_path / "none.spice")}

    def make(hot_shift, trips=made_up_trips):
        oscillator = Oscillator(hot_shift)
        monkeypatch.setattr(bench, "run_points", oscillator)
        monkeypatch.setattr(bench, "raised_bias", lambda ctx, bias: 0.5)
        monkeypatch.setitem(sys.modules, "liplcsynth.window", window_module(trips))
        return ctx, oscillator
    return make


def test_heating_that_lowers_f_is_worst_at_the_window_bottom(made_up):
    ctx, oscillator = made_up(-20e6)
    figures, notes, cases = bench.drift(ctx)
    # searched at -40 C, code 7 holds up to its midpoint with 6 plus a count; 125 C lowers it 20 MHz
    target = (3.5e9 - 40e6 * 6.5) / (1 - Q)
    vctrl = 1.71 / 2 + (target - (3.5e9 - 40e6 * 7) + 20e6) / KVCO
    assert figures["window_margin_frozen_v"] == pytest.approx(vctrl - 0.55, abs=1e-6)
    # under 125 C's trip point the band steps to code 6, where vctrl sits 0.2 V higher
    assert vctrl < 0.63
    assert figures["window_margin_min_v"] == pytest.approx(0.63 - 0.55, abs=1e-6)
    assert figures["retrim_cases"] >= 1
    assert any(f"{target / 1e9:.4f} GHz re-trims from code 7 to 6 in 1 step" in note for note in notes)
    frozen = [case["frozen"] for case in cases if case["frozen"]["case"] == "1v71_heating"][0]
    assert frozen["code"] == 7 and frozen["target"] == pytest.approx(target)
    assert frozen["v_end"] == pytest.approx(vctrl, abs=1e-6) and frozen["last"] == 6
    assert figures["window_margin_1v71_heating_v"] == figures["window_margin_min_v"]
    assert figures["vctrl_move_1v71_heating_v"] == pytest.approx(-0.1)
    assert figures["code_high_1v71_heating"] == 6 and figures["code_low_1v71_heating"] == 9
    assert "1v71_heating" in notes[-2] and "frozen" in notes[-1] and "code 7" in notes[-1]


def test_heating_that_raises_f_makes_cooling_worst(made_up):
    ctx, oscillator = made_up(20e6)
    figures, notes, cases = bench.drift(ctx)
    # searched at 125 C, where the bands sit 20 MHz higher; -40 C lowers them again
    target = (3.52e9 - 40e6 * 7.5) / (1 - Q)
    vctrl = 1.71 / 2 + (target - (3.52e9 - 40e6 * 8) + 20e6) / KVCO
    assert figures["window_margin_frozen_v"] == pytest.approx(vctrl - 0.55, abs=1e-6)
    assert figures["window_margin_min_v"] == pytest.approx(0.62 - 0.55, abs=1e-6)
    assert figures["window_margin_1v71_cooling_v"] == figures["window_margin_min_v"]
    assert figures["window_margin_1v71_heating_v"] > figures["window_margin_min_v"]
    assert "frozen" in notes[-1] and "1v71_cooling" in notes[-1]


def test_a_small_drift_does_not_re_trim(made_up):
    ctx, _ = made_up(-2e6, lambda ctx: (0.56, ctx["vdd"] - 0.51))
    figures, _, _ = bench.drift(ctx)
    assert figures["retrim_cases"] == 0
    assert figures["window_margin_min_v"] == figures["window_margin_frozen_v"]


def test_the_re_trimmed_code_is_measured_where_it_steps(made_up):
    ctx, oscillator = made_up(-20e6)
    bench.drift(ctx)
    target = (3.5e9 - 40e6 * 6.5) / (1 - Q)
    stepped = 1.71 / 2 + (target - (3.5e9 - 40e6 * 6) + 20e6) / KVCO
    hot = [point for run in oscillator.runs for point in run if point[:3] == (1.71, 125, 6)]
    assert min(abs(v - stepped) for *_, v in hot) < bench.GRID


def test_the_hold_points_run_at_the_coarse_step(made_up):
    ctx, oscillator = made_up(-20e6)
    bench.drift(ctx)
    assert set(oscillator.steps) == {bench.SWEEP_STEP}


def test_missing_trip_points_fail_the_bench(made_up, monkeypatch, capsys):
    ctx, _ = made_up(-20e6)
    monkeypatch.setitem(sys.modules, "liplcsynth.window", None)
    monkeypatch.setattr(bench, "signoff_context", lambda: ctx)
    assert bench.main() == 1
    assert "cpu_s = " in capsys.readouterr().out


def test_garbled_trip_points_fail_the_bench(made_up, monkeypatch):
    ctx, _ = made_up(-20e6, lambda ctx: (np.nan, 1.14))
    monkeypatch.setattr(bench, "signoff_context", lambda: ctx)
    assert bench.main() == 1


def test_no_hold_point_runs_twice(made_up):
    ctx, oscillator = made_up(-20e6)
    bench.drift(ctx)
    points = [point for run in oscillator.runs for point in run]
    assert len(points) == len(set(points))


def test_a_garbled_run_fails_the_bench(made_up, monkeypatch, capsys):
    ctx, oscillator = made_up(-20e6)
    monkeypatch.setattr(oscillator, "frequency", lambda code, vctrl, vdd, temp: np.nan)
    monkeypatch.setattr(bench, "signoff_context", lambda: ctx)
    assert bench.main() == 1
    assert "cpu_s = " in capsys.readouterr().out


def test_a_failed_simulation_fails_the_bench(made_up, monkeypatch, capsys):
    ctx, _ = made_up(-20e6)

    def broken(*args, **kwargs):
        raise SimulationError("ngspice exited with 1")
    monkeypatch.setattr(bench, "run_points", broken)
    monkeypatch.setattr(bench, "signoff_context", lambda: ctx)
    assert bench.main() == 1


# The re-trim tool

def test_model_target_moves_toward_the_code_until_the_search_surely_ends_there():
    from tools.vco_drift import model_target, surely_searched
    centre = bands()
    # the bound S/2 + q past the midpoint toward code 6, where the search takes code 6
    edge = (centre[6] + centre[7]) / 2 / (1 - Q)
    assert searched_code(centre, edge) == 6 and not surely_searched(centre, 7, edge)
    target, share = model_target(centre, 7, edge)
    assert 0 < share < 1 and centre[7] < target < edge
    assert surely_searched(centre, 7, target) and searched_code(centre, target) == 7
    # a little further out, a count that falls the other way takes code 6
    assert not surely_searched(centre, 7, target + (edge - target) * 0.01)
    assert model_target(centre, 7, centre[7]) == (centre[7], 0.0)
    # from below, toward code 8
    low_edge = (centre[7] + centre[8]) / 2 / (1 + Q)
    target, share = model_target(centre, 7, low_edge)
    assert 0 < share < 1 and low_edge < target < centre[7]
    assert not surely_searched(centre, 7, target - (target - low_edge) * 0.01)
    with pytest.raises(ValueError):
        model_target({c: 3.2e9 for c in range(16)}, 7, 3.3e9)


def test_surely_searched_tries_each_count_both_ways():
    from tools.vco_drift import surely_searched
    centre = bands()
    # counts of 6 and 7 at 257.5 and 254.3: 257 and 254 give 1 against 2 (code 6), 258 and 255 give 2 against 1 (code 7)
    target = 256 * centre[6] / 257.5
    assert searched_code(centre, target) == 6
    assert not surely_searched(centre, 7, target) and not surely_searched(centre, 6, target)
    # counts at 258.6 and 255.4 end on 7 every way
    assert surely_searched(centre, 7, 256 * centre[6] / 258.6)


def test_ramped_drift_is_the_measured_one_or_larger_the_same_way():
    from tools.vco_drift import ramped_drift
    assert ramped_drift(-0.009, -0.018) == -0.018
    assert ramped_drift(-0.018, -0.009) == -0.018
    assert ramped_drift(0.005, -0.001) == 0.005
    assert ramped_drift(0.005, 0.011) == 0.011
    with pytest.raises(ValueError):
        ramped_drift(np.nan, 0.01)


def test_document_keeps_other_corners_and_replaces_its_own():
    from tools.vco_drift import COLUMNS, document, recorded
    row = {key: 1.0 for key, _, _ in COLUMNS}
    row.update(corner="ss", case="1v71_heating", code=7, retrim_events=1, relocked=1, code_final=6, commit="abc1234")
    first = document([row, dict(row, case="1v71_cooling", flag_cycles=float("nan"))])
    assert [r["flag_cycles"] for r in recorded(first)] == ["", "1"]
    again = document([dict(row, corner="tt", code=9)], first)
    rows = recorded(again)
    assert [(r["corner"], r["case"]) for r in rows] == [("tt", "1v71_heating"), ("ss", "1v71_cooling"),
                                                         ("ss", "1v71_heating")]
    assert rows[0]["code"] == "9" and rows[2]["margin_least_v"] == "1.000"
    replaced = recorded(document([dict(row, margin_least_v=0.5)], again))
    assert [r["margin_least_v"] for r in replaced if r["corner"] == "ss"] == ["0.500"]
    assert len(replaced) == 2
    # a column that an earlier document lacks is left blank, and a garbled row fails
    import tools.vco_drift as tool
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(tool, "COLUMNS", [column for column in COLUMNS if column[0] != "margin_least_v"])
        older = document([dict(row, corner="tt", code=9), row, dict(row, case="1v71_cooling")])
    assert "Least margin" not in older
    assert [r["margin_least_v"] for r in recorded(older)] == ["", "", ""]
    assert [r["code"] for r in recorded(older)] == ["9", "7", "7"]
    with pytest.raises(ValueError):
        recorded(again.replace("     - abc1234\n", "", 1))
    with pytest.raises(ValueError):
        recorded(again.replace("     - 1v71_cooling\n", "     - \n", 1))
