import numpy as np
import pytest

from benches.pfdcp_cell import PAIR_FALLS, PAIR_RISE, PAIR_STOP, PERIOD, cycle_charges, pair_times, zero_charge_offset


def test_zero_charge_offset_of_a_known_line():
    # 50 uA pump, 12 fC short at zero offset: balance at -240 ps
    offsets = np.array([0.0, 0.0, 40e-12, 40e-12, 20e-12])
    charges = -12e-15 - 50e-6 * offsets
    offset, gain = zero_charge_offset(offsets, charges)
    assert offset == pytest.approx(-240e-12, rel=1e-9)
    assert gain == pytest.approx(50e-6, rel=1e-9)


def test_zero_charge_offset_in_both_signs():
    offsets = np.array([0.0, 10e-12, 40e-12])
    assert zero_charge_offset(offsets, 1e-15 - 25e-6 * offsets)[0] == pytest.approx(40e-12)
    assert zero_charge_offset(offsets, -1e-15 - 25e-6 * offsets)[0] == pytest.approx(-40e-12)


def test_zero_charge_offset_refuses_the_wrong_sense():
    offsets = np.array([0.0, 20e-12, 40e-12])
    with pytest.raises(ValueError, match="sense"):
        zero_charge_offset(offsets, 50e-6 * offsets)


def test_zero_charge_offset_rejects_garbled_input():
    with pytest.raises(ValueError):
        zero_charge_offset([0.0, 40e-12], [0.0, -2e-15])
    with pytest.raises(ValueError):
        zero_charge_offset([0.0, 20e-12, np.nan], [0.0, -1e-15, -2e-15])
    with pytest.raises(ValueError):
        zero_charge_offset([0.0, 1e-12, 2e-12], [0.0, -1e-15, -2e-15])
    with pytest.raises(ValueError):
        zero_charge_offset([0.0, 20e-12, 40e-12], [0.0, -1e-15])


def test_cycle_charges_of_known_pulses():
    # a 2 ns pulse of -10 uA in each cycle, and one of +5 uA in the second
    divs = 5e-9 + PERIOD * np.arange(3)
    t = np.linspace(0, 40e-9, 40001)
    current = np.zeros_like(t)
    for k, fall in enumerate(divs):
        current[(t > fall) & (t < fall + 2e-9)] = 5e-6 if k == 1 else -10e-6
    charges = cycle_charges(t, current, divs, 2)
    assert charges == pytest.approx([-20e-15, 10e-15], rel=2e-3)


def test_cycle_charges_rejects_short_records():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(ValueError):
        cycle_charges(t, np.zeros_like(t), np.array([5e-9, 15e-9]), 3)
    with pytest.raises(ValueError):
        cycle_charges(t, np.zeros_like(t), np.array([5e-9, 15e-9, 25e-9]), 3)
    with pytest.raises(ValueError):
        cycle_charges(t[::-1], np.zeros_like(t), np.array([5e-9, 15e-9]), 1)


def pair_record(snk_on, snk_off, src_on, src_off, vdd=1.8):
    """Coincident falls of ref and div, and each pair's gates crossing at the given times (s)."""
    t = np.linspace(0, PAIR_STOP, 15001)
    falls = (t > PAIR_FALLS[0]) & (t < PAIR_RISE) | (t > PAIR_FALLS[1])
    data = {"time": t, "v(ref)": np.where(falls, 0.0, vdd), "v(div)": np.where(falls, 0.0, vdd)}
    for name, on, off in (("snk", snk_on, snk_off), ("src", src_on, src_off)):
        # a ramp of 20 ps each way about the crossings, minus gate held at mid-swing
        plus = np.clip(np.minimum(t - on, off - t) / 20e-12, -1, 1)
        data[f"v(xpfdcp.{name}p)"] = 0.9 + 0.2 * plus
        data[f"v(xpfdcp.{name}n)"] = np.full_like(t, 0.9)
    return data


def test_pair_times_of_known_gates():
    fall = PAIR_FALLS[1]
    found = pair_times(pair_record(fall + 400e-12, fall + 610e-12, fall + 420e-12, fall + 640e-12), 1.8)
    assert found["snk"] == pytest.approx(210e-12, abs=1e-12)
    assert found["src"] == pytest.approx(220e-12, abs=1e-12)
    assert found["snk_delay"] == pytest.approx(400e-12, abs=2e-12)
    assert found["src_delay"] == pytest.approx(420e-12, abs=2e-12)


def test_pair_times_keep_each_pair_apart():
    fall = PAIR_FALLS[1]
    found = pair_times(pair_record(fall + 430e-12, fall + 600e-12, fall + 300e-12, fall + 700e-12), 1.8)
    assert found["snk_delay"] == pytest.approx(430e-12, abs=2e-12)
    assert found["src_delay"] == pytest.approx(300e-12, abs=2e-12)
    assert found["snk"] == pytest.approx(170e-12, abs=1e-12)
    assert found["src"] == pytest.approx(400e-12, abs=1e-12)


def test_pair_times_reject_a_pair_that_stays_on_or_never_turns_on():
    fall = PAIR_FALLS[1]
    with pytest.raises(ValueError):
        pair_times(pair_record(fall + 400e-12, fall + 600e-12, fall + 420e-12, PAIR_STOP + 1e-9), 1.8)
    quiet = pair_record(fall + 400e-12, fall + 600e-12, fall + 420e-12, fall + 640e-12)
    quiet["v(xpfdcp.srcp)"] = np.full_like(quiet["time"], 0.5)
    with pytest.raises(ValueError):
        pair_times(quiet, 1.8)
    whole = pair_record(fall + 400e-12, fall + 600e-12, fall + 420e-12, fall + 640e-12)
    with pytest.raises(KeyError):
        pair_times({name: values for name, values in whole.items() if name != "v(div)"}, 1.8)
