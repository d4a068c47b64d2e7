import numpy as np
import pytest

from benches import drift as bench
from benches.drift import (Unmeasured, crossing_vctrl, grid, hold_step, moved_header, search, searched_code,
                           wanted_codes, window_count, window_margin, worst_targets)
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


@pytest.fixture
def made_up(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    ctx = {"corner": "tt", "dir": tmp_path, "header": str(header), "netlist": str(tmp_path / "none.spice")}

    def make(hot_shift):
        oscillator = Oscillator(hot_shift)
        monkeypatch.setattr(bench, "run_points", oscillator)
        monkeypatch.setattr(bench, "raised_bias", lambda ctx, bias: 0.5)
        return ctx, oscillator
    return make


def test_heating_that_lowers_f_is_worst_at_the_window_bottom(made_up):
    ctx, oscillator = made_up(-20e6)
    figures, note = bench.drift(ctx)
    # searched at -40 C, code 7 holds up to its midpoint with 6 plus a count; 125 C lowers it 20 MHz
    target = (3.5e9 - 40e6 * 6.5) / (1 - Q)
    vctrl = 1.71 / 2 + (target - (3.5e9 - 40e6 * 7) + 20e6) / KVCO
    assert figures["window_margin_min_v"] == pytest.approx(vctrl - 0.55, abs=1e-6)
    assert figures["worst_code"] == 7 and figures["worst_target_ghz"] == pytest.approx(target / 1e9)
    assert figures["window_margin_1v71_heating_v"] == figures["window_margin_min_v"]
    assert figures["vctrl_move_1v71_heating_v"] == pytest.approx(-0.1)
    assert figures["code_high_1v71_heating"] == 6 and figures["code_low_1v71_heating"] == 9
    assert "1v71_heating" in note


def test_heating_that_raises_f_makes_cooling_worst(made_up):
    ctx, oscillator = made_up(20e6)
    figures, note = bench.drift(ctx)
    # searched at 125 C, where the bands sit 20 MHz higher; -40 C lowers them again
    target = (3.52e9 - 40e6 * 7.5) / (1 - Q)
    vctrl = 1.71 / 2 + (target - (3.52e9 - 40e6 * 8) + 20e6) / KVCO
    assert figures["window_margin_min_v"] == pytest.approx(vctrl - 0.55, abs=1e-6)
    assert figures["worst_code"] == 8
    assert figures["window_margin_1v71_cooling_v"] == figures["window_margin_min_v"]
    assert figures["window_margin_1v71_heating_v"] > figures["window_margin_min_v"]
    assert "1v71_cooling" in note


def test_no_hold_point_runs_twice(made_up):
    ctx, oscillator = made_up(-20e6)
    bench.drift(ctx)
    points = [point for run in oscillator.runs for point in run]
    assert len(points) == len(set(points))


def test_the_hold_points_run_at_the_coarse_step(made_up):
    ctx, oscillator = made_up(-20e6)
    bench.drift(ctx)
    assert set(oscillator.steps) == {bench.SWEEP_STEP}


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
