import numpy as np
import pytest

from benches.drift import moved_header
from liplcsynth.spice import SimulationError
from tools import vco_drift
from tools.vco_drift import crossing_vctrl, window_margin


def falling(volts, slope=-200e6, at_zero=3.4e9):
    return at_zero + slope * np.asarray(volts)


# Crossing of the target

def test_crossing_on_a_straight_line():
    volts = np.arange(0.1, 1.6, 0.05)
    assert crossing_vctrl(volts, falling(volts), 3.2e9) == pytest.approx(1.0, abs=1e-9)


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


# Hold sweep from the top

class Sweeps:
    """Stands in for run_points with a known curve and records the points each run asked for."""

    def __init__(self, curve):
        self.curve = curve
        self.runs = []

    def __call__(self, ctx, points, name, raised=None):
        self.runs.append([v for _, v in points])
        return [{"f": float(self.curve(v))} for _, v in points], True, raised


@pytest.fixture
def sweeps(monkeypatch):
    def make(curve):
        fake = Sweeps(curve)
        monkeypatch.setattr(vco_drift, "run_points", fake)
        return fake
    return make


VOLTS = list(np.round(np.arange(0.3, 1.46, 0.1), 3))


def test_upper_points_alone_when_they_hold_the_crossing(sweeps):
    fake = sweeps(lambda v: falling(v))
    crossing, freq = vco_drift.vctrl_for_target({}, 9, VOLTS, 0.5, upper=0.65)
    assert crossing == pytest.approx(1.0, abs=1e-9)
    assert fake.runs == [[v for v in VOLTS if v >= 0.65]]
    assert np.isnan(freq[0]) and not np.isnan(freq[-1])


@pytest.mark.parametrize("target", [3.2e9, 3.3e9, 3.5e9, 3.05e9])
def test_staged_sweep_agrees_with_the_whole_sweep(sweeps, target, monkeypatch):
    # accumulation bends the curve below 0.5 V; the crossing lies above, below or out of reach
    curve = lambda v: np.where(v < 0.5, 3.34e9 - 400e6 * (0.5 - v), falling(v))  # noqa: E731
    monkeypatch.setattr(vco_drift, "TARGET", target)
    fake = sweeps(curve)
    staged, _ = vco_drift.vctrl_for_target({}, 9, VOLTS, 0.5, upper=0.75)
    whole = crossing_vctrl(VOLTS, curve(np.array(VOLTS)), target)
    assert staged == whole
    if staged is None:
        assert sorted(v for run in fake.runs for v in run) == VOLTS


def test_lower_points_run_when_the_crossing_is_below(sweeps):
    fake = sweeps(lambda v: falling(v, at_zero=3.3e9))
    crossing, freq = vco_drift.vctrl_for_target({}, 9, VOLTS, 0.5, upper=0.75)
    assert crossing == pytest.approx(0.5, abs=1e-9)
    assert len(fake.runs) == 2 and not np.any(np.isnan(freq))
