import numpy as np
import pytest

from benches.divider import SUPPLIES, count_ok, stage_delay
from liplcsynth.spice import deck_text

VDD = 1.8
F_IN = 3.2e9
PERIOD = 32 / F_IN


def square(rises, falls, stop, step=5e-12, edge=30e-12):
    """Sampled CMOS wave with ramps of `edge` at the given rise and fall times."""
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        v = np.maximum(v, np.clip((t - rise) / edge, 0, 1) * np.clip((fall - t) / edge + 1, 0, 1))
    return t, VDD * v


def clock(period, stop, duty=0.5, offset=1.3e-9):
    rises = np.arange(offset, stop, period)
    return square(rises, rises + duty * period, stop)


def test_count_ok_accepts_divide_by_32():
    t, v = clock(PERIOD, 80e-9)
    assert count_ok(t, v, F_IN, VDD / 2, start=20e-9)


@pytest.mark.parametrize("ratio", [16, 31, 33, 64])
def test_count_ok_rejects_other_ratios(ratio):
    t, v = clock(ratio / F_IN, 120e-9)
    assert not count_ok(t, v, F_IN, VDD / 2, start=20e-9)


def test_count_ok_times_falling_edges():
    # Rising edges are regular, falling edges alternate between 30 % and 60 % of a period.
    rises = np.arange(1.3e-9, 80e-9, PERIOD)
    falls = rises + np.where(np.arange(rises.size) % 2 == 0, 0.3, 0.6) * PERIOD
    t, v = square(rises, falls, 80e-9)
    assert not count_ok(t, v, F_IN, VDD / 2, start=20e-9)


def test_count_ok_rejects_a_stuck_output():
    t = np.linspace(0, 80e-9, 1001)
    assert not count_ok(t, np.full_like(t, VDD), F_IN, VDD / 2, start=20e-9)


def test_count_ok_refuses_short_or_garbled_records():
    t, v = clock(PERIOD, 40e-9)
    with pytest.raises(ValueError):
        count_ok(t, v, F_IN, VDD / 2, start=20e-9)
    t, v = clock(PERIOD, 80e-9)
    v[100] = np.nan
    with pytest.raises(ValueError):
        count_ok(t, v, F_IN, VDD / 2, start=20e-9)
    with pytest.raises(ValueError):
        count_ok(t, v[:-1], F_IN, VDD / 2, start=20e-9)
    with pytest.raises(ValueError):
        count_ok(t, v, 0.0, VDD / 2, start=20e-9)


def test_stage_delay_known_value():
    period = 1 / F_IN
    inputs = np.arange(40) * period
    assert stage_delay(inputs, inputs[5:] + 55e-12, period) == pytest.approx(55e-12)


def test_stage_delay_is_measured_back_to_the_preceding_edge():
    # Output edges 40 ps before input edges are 40 ps short of a period after the one before.
    period = 1 / F_IN
    inputs = np.arange(40) * period
    assert stage_delay(inputs, inputs[5:] - 40e-12, period) == pytest.approx(period - 40e-12)


def test_stage_delay_refuses_inconsistent_or_missing_edges():
    period = 1 / F_IN
    inputs = np.arange(40) * period
    scattered = inputs[5:20] + np.where(np.arange(15) % 2 == 0, 20e-12, 250e-12)
    with pytest.raises(ValueError):
        stage_delay(inputs, scattered, period)
    with pytest.raises(ValueError):
        stage_delay([], inputs, period)
    with pytest.raises(ValueError):
        stage_delay(inputs, [], period)


def test_deck_writes_every_supply_the_bench_splits():
    lines = deck_text("divider").splitlines()
    written = next(line for line in lines if line.startswith("wrdata chain.dat")).split()
    for source in SUPPLIES.values():
        assert any(line.startswith(f"{source} ") for line in lines)
        assert f"i({source})" in written
