"""Tests of the cell's charge against offset: its slope near lock and the raised part of its gain."""

import numpy as np
import pytest

from liplcsynth import detector

NEAR, FAR = 20e-12, 400e-12


def curve_cycles(slope=90e-6, q0=0.8e-15, i_up=50e-6, i_dn=50e-6, sink_excess=4e-15, source_excess=4e-15):
    """Cycles of a cell whose charge falls at slope near zero and at the pumps' currents beyond."""
    near = np.array([0.0, 0.0, -NEAR, -NEAR, NEAR, NEAR])
    charges = list(q0 - slope * near)
    charges += [q0 - i_up * FAR - sink_excess] * 2 + [q0 + i_dn * FAR + source_excess] * 2
    return np.concatenate([near, [FAR, FAR, -FAR, -FAR]]), np.array(charges)


def test_slope_and_far_charges_of_a_known_cell():
    offsets, charges = curve_cycles()
    curve = detector.charge_curve(offsets, charges)
    assert curve["slope"] == pytest.approx(90e-6, rel=1e-9)
    assert curve["balance"] == pytest.approx(0.8e-15 / 90e-6, rel=1e-9)
    assert curve["charge_zero"] == pytest.approx(0.8e-15, rel=1e-9)
    assert curve["sink"] == pytest.approx(0.8e-15 - 20e-15 - 4e-15)
    assert curve["source"] == pytest.approx(0.8e-15 + 20e-15 + 4e-15)


def test_slope_does_not_depend_on_the_cycles_order():
    offsets, charges = curve_cycles()
    order = np.argsort(-offsets, kind="stable")
    assert detector.charge_curve(offsets[order], charges[order]) == pytest.approx(
        detector.charge_curve(offsets, charges))


def test_far_cycles_stay_out_of_the_slope():
    offsets, charges = curve_cycles(sink_excess=0.0, source_excess=0.0)
    assert detector.charge_curve(offsets, charges)["slope"] == pytest.approx(90e-6, rel=1e-9)


def test_wrong_sense_fails():
    offsets, charges = curve_cycles()
    with pytest.raises(ValueError):
        detector.charge_curve(-offsets, charges)


@pytest.mark.parametrize("keep", [slice(0, 6), slice(0, 8), slice(2, 10)])
def test_missing_groups_fail(keep):
    # no far cycles, far cycles on one side only, and no cycle at zero with only one near side
    offsets, charges = curve_cycles()
    if keep == slice(2, 10):
        offsets, charges = offsets[[2, 3, 6, 7, 8, 9]], charges[[2, 3, 6, 7, 8, 9]]
    else:
        offsets, charges = offsets[keep], charges[keep]
    with pytest.raises(ValueError):
        detector.charge_curve(offsets, charges)


def test_garbled_charges_fail():
    offsets, charges = curve_cycles()
    charges[1] = np.nan
    with pytest.raises(ValueError):
        detector.charge_curve(offsets, charges)
    with pytest.raises(ValueError):
        detector.charge_curve(offsets[:-1], charges)


def test_excess_of_a_known_cell():
    # 90 uA near lock on 50 uA pumps: raised by 0.8, and 4 fC past the current's share on
    # each side lasts 4 fC / (0.8 * 50 uA) = 100 ps
    offsets, charges = curve_cycles()
    gain = detector.excess(detector.charge_curve(offsets, charges), 50e-6, 50e-6)
    assert gain["ratio"] == pytest.approx(1.8, rel=1e-9)
    assert gain["t_excess"] == pytest.approx(100e-12, rel=1e-9)
    assert gain["sink_excess"] == pytest.approx(4e-15, rel=1e-9)
    assert gain["source_excess"] == pytest.approx(4e-15, rel=1e-9)


@pytest.mark.parametrize("sink, source", [(2e-15, 6e-15), (6e-15, 2e-15)])
def test_excess_averages_both_sides(sink, source):
    offsets, charges = curve_cycles(sink_excess=sink, source_excess=source)
    gain = detector.excess(detector.charge_curve(offsets, charges), 50e-6, 50e-6)
    assert gain["t_excess"] == pytest.approx(100e-12, rel=1e-9)
    assert gain["sink_excess"] == pytest.approx(sink, rel=1e-9)


def test_excess_uses_the_mean_current():
    offsets, charges = curve_cycles(i_up=40e-6, i_dn=60e-6, sink_excess=0.0, source_excess=0.0)
    gain = detector.excess(detector.charge_curve(offsets, charges), 40e-6, 60e-6)
    assert gain["ratio"] == pytest.approx(1.8, rel=1e-9)
    assert gain["t_excess"] == pytest.approx(0.0, abs=1e-18)


def test_excess_is_held_inside_the_far_offset_and_off_at_unit_gain():
    offsets, charges = curve_cycles(slope=50.2e-6, sink_excess=8e-15, source_excess=8e-15)
    assert detector.excess(detector.charge_curve(offsets, charges), 50e-6, 50e-6)["t_excess"] == 0.0
    offsets, charges = curve_cycles(slope=55e-6, sink_excess=8e-15, source_excess=8e-15)
    assert detector.excess(detector.charge_curve(offsets, charges), 50e-6, 50e-6)["t_excess"] == FAR


@pytest.mark.parametrize("i_up, i_dn", [(0.0, 50e-6), (50e-6, float("nan")), (-50e-6, 50e-6)])
def test_excess_rejects_garbled_currents(i_up, i_dn):
    offsets, charges = curve_cycles()
    with pytest.raises(ValueError):
        detector.excess(detector.charge_curve(offsets, charges), i_up, i_dn)


def test_slope_run_edges_offset_div_on_ref():
    refs, divs, planned = detector.slope_falls((0.0, 20e-12, -400e-12), group=2, first=1e-9, period=10e-9)
    assert planned.tolist() == [0.0, 0.0, 20e-12, 20e-12, -400e-12, -400e-12]
    assert np.allclose(np.array(divs) - np.array(refs), planned)
    assert np.allclose(np.diff(divs), 10e-9)
