from pathlib import Path

import numpy as np
import pytest

from benches.pfdcp import (LAST, OSC_STEP, WAIT, band_deck, copies, fitted_balance, fixed_nodes, gain_deck,
                           operating_point, prewarped, pulse_widths, quiet_capacitance, settled_error, spur_dbc, waiting,
                           window_mean)
from liplcsynth import measure
from liplcsynth.pfdcpdeck import (FREF, PERIOD, RESUME, balance_deck, detector_nets, detector_reset, div_fall,
                                  fall_marks, loop_deck, nodeset, ref_falls)
from liplcsynth.spice import ROOT, SimulationError
from liplcsynth.stimulus import EDGE, MARKS


# Balance point

def pump(offsets, levels, intercept=-120e-9, gain=4e3, follow=6e-6):
    # 4 nA per ps of offset and 6 nA per mV of vctrl, zero at 30 ps with vctrl at C1
    return intercept + gain * np.asarray(offsets) + follow * np.asarray(levels)


def test_balance_read_at_vctrl_equal_to_c1():
    offsets = np.repeat([0.0, 25e-12, 50e-12], 2)
    levels = np.array([-5.2e-3, -5.6e-3, 0.4e-3, 0.2e-3, 4.9e-3, 5.5e-3])
    assert fitted_balance(offsets, levels, pump(offsets, levels)) == pytest.approx(30e-12, rel=1e-9)
    # a fit on the offset alone would read 27.5 ps here; the level term must not be dropped
    levels = np.array([0.0, 0.0, 0.0, 0.0, 2.5e-3, 2.5e-3]) * 4
    assert fitted_balance(offsets, levels, pump(offsets, levels)) == pytest.approx(30e-12, rel=1e-9)


def test_balance_in_both_orders_and_signs():
    offsets = np.repeat([0.0, 25e-12, 50e-12], 2)
    levels = np.array([-3e-3, -2e-3, 1e-3, 0.0, 3e-3, 4e-3])
    currents = pump(offsets, levels)
    assert fitted_balance(offsets[::-1], levels[::-1], currents[::-1]) == pytest.approx(30e-12, rel=1e-9)
    assert fitted_balance(offsets, levels, -currents) == pytest.approx(30e-12, rel=1e-9)
    # beyond the offsets run: zero at -10 ps
    currents = pump(offsets, levels, intercept=40e-9)
    assert fitted_balance(offsets, levels, currents) == pytest.approx(-10e-12, rel=1e-9)


def test_balance_rejects_garbled_input():
    offsets = np.repeat([0.0, 25e-12], 2)
    levels = np.array([1e-3, 2e-3, 0.0, 1e-3])
    currents = pump(offsets, levels)
    with pytest.raises(ValueError):
        fitted_balance(offsets[:3], levels[:3], currents[:3])
    with pytest.raises(ValueError):
        fitted_balance(offsets, levels[:3], currents)
    with pytest.raises(ValueError):
        fitted_balance(np.zeros(4), levels, currents)
    bad = currents.copy()
    bad[1] = np.nan
    with pytest.raises(ValueError):
        fitted_balance(offsets, levels, bad)
    # the offsets and vctrl move together, so the two can't be told apart
    with pytest.raises(ValueError):
        fitted_balance(offsets, offsets * 1e8, currents)
    # a current that does not depend on the offset
    with pytest.raises(ValueError):
        fitted_balance(offsets, levels, 6e-6 * levels)


# Capacitance on vctrl

def test_capacitance_from_quiet_slopes():
    # 0.27 pF with 3 nA of leakage: i = leak - C dv/dt
    slopes = np.array([-400.0, -150.0, 20.0, 300.0])
    currents = 3e-9 - 0.27e-12 * slopes
    assert quiet_capacitance(slopes, currents) == pytest.approx(0.27e-12, rel=1e-9)
    assert quiet_capacitance(slopes[::-1], currents[::-1]) == pytest.approx(0.27e-12, rel=1e-9)
    assert quiet_capacitance(slopes, 2 * currents) == pytest.approx(0.54e-12, rel=1e-9)


def test_capacitance_rejects_garbled_input():
    slopes = np.array([-400.0, -150.0, 20.0, 300.0])
    currents = -0.27e-12 * slopes
    with pytest.raises(ValueError):
        quiet_capacitance(slopes[:2], currents[:2])
    with pytest.raises(ValueError):
        quiet_capacitance(slopes, currents[:3])
    with pytest.raises(ValueError):
        quiet_capacitance(np.full(4, 100.0), currents)
    # a current that rises with the slope would be a negative capacitance
    with pytest.raises(ValueError):
        quiet_capacitance(slopes, -currents)
    bad = currents.copy()
    bad[2] = np.inf
    with pytest.raises(ValueError):
        quiet_capacitance(slopes, bad)


# Window average

def test_window_mean_of_a_ramp_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 3.0])
    # (0.5 to 1: 0.375) + (1 to 2: 1) + (2 to 2.5: 0.75), over 2
    assert window_mean(t, v, 0.5, 2.5) == pytest.approx(1.0625)
    assert window_mean(t, v, 0.0, 3.0) == pytest.approx(3.5 / 3)


def test_window_mean_of_a_pulse_train():
    # 50 uA pulses 200 ps wide every 10 ns average 1 uA
    t = np.sort(np.concatenate([np.arange(0, 110e-9, 10e-9) + d for d in (0, 1e-12, 201e-12, 202e-12)]))
    i = np.where(((t % 10e-9) > 0.5e-12) & ((t % 10e-9) < 201.5e-12), 50e-6, 0.0)
    assert window_mean(t, i, 5e-9, 95e-9) == pytest.approx(1.0e-6, rel=0.01)


def test_window_mean_rejects_garbled_input():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        window_mean(t, t[:-1], 0.1, 0.9)
    with pytest.raises(ValueError):
        window_mean(t, t, 0.5, 1.5)
    with pytest.raises(ValueError):
        window_mean(t, t, 0.9, 0.1)
    with pytest.raises(ValueError):
        window_mean(t[::-1], t, 0.1, 0.9)
    bad = t.copy()
    bad[4] = np.nan
    with pytest.raises(ValueError):
        window_mean(t, bad, 0.1, 0.9)


# Spur

def ripple(amplitude, frequency=FREF, cycles=20, offset=0.9):
    t = np.linspace(0, cycles / FREF, cycles * 400 + 1)
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t + 0.4)


def test_spur_of_a_known_ripple():
    # 1 mV at fref with 170 MHz/V: beta = 1.7e-3, sidebands at beta / 2
    t, v = ripple(1e-3)
    assert spur_dbc(t, v, -170e6, 0.0) == pytest.approx(20 * np.log10(0.85e-3), abs=0.05)
    t, v = ripple(2e-3)
    assert spur_dbc(t, v, -170e6, 0.0) == pytest.approx(20 * np.log10(1.7e-3), abs=0.05)


def test_spur_ignores_other_frequencies_and_the_start():
    t, v = ripple(1e-3, frequency=2 * FREF)
    assert spur_dbc(t, v, -170e6, 0.0) < -150
    t, v = ripple(1e-3)
    v = np.where(t < 5 / FREF, v + 0.2 * np.sin(2 * np.pi * FREF * t), v)
    assert spur_dbc(t, v, -170e6, 5 / FREF) == pytest.approx(20 * np.log10(0.85e-3), abs=0.05)


def test_spur_rejects_garbled_input():
    t, v = ripple(1e-3, cycles=3)
    with pytest.raises(ValueError):
        spur_dbc(t, v, -170e6, 0.0)
    t, v = ripple(1e-3)
    with pytest.raises(ValueError):
        spur_dbc(t, v[:-1], -170e6, 0.0)
    v[100] = np.nan
    with pytest.raises(ValueError):
        spur_dbc(t, v, -170e6, 0.0)


# Static phase error and its drift

def edges(offsets):
    ref = np.arange(len(offsets)) / FREF + 5e-9
    return ref, ref + np.asarray(offsets)


def test_settled_error_of_a_steady_offset():
    ref, div = edges([20e-12] * 10 + [5e-12] * 30)
    spe, drift, final = settled_error(ref, div)
    assert spe == pytest.approx(5e-12, abs=1e-16)
    assert drift == pytest.approx(0.0, abs=1e-16)
    assert final == pytest.approx(5e-12, abs=1e-16)


def test_settled_error_sign_and_drift():
    # div ahead of ref reads negative; a steady 0.1 ps a cycle moves 1.9 ps over 20 cycles
    ref, div = edges([-10e-12] * 30)
    assert settled_error(ref, div)[0] == pytest.approx(-10e-12, abs=1e-16)
    ref, div = edges(np.arange(30) * 0.1e-12)
    spe, drift, final = settled_error(ref, div)
    assert drift == pytest.approx(0.1e-12 * (LAST - 1), rel=1e-6)
    assert spe == pytest.approx(np.mean(np.arange(10, 30)) * 0.1e-12, rel=1e-6)
    assert final == pytest.approx(2.9e-12, rel=1e-6)


def test_settled_error_needs_enough_cycles():
    ref, div = edges([5e-12] * (LAST - 1))
    with pytest.raises(ValueError):
        settled_error(ref, div)
    ref, div = edges([5e-12] * 30)
    div[3] = np.nan
    with pytest.raises(ValueError):
        settled_error(ref, div)


# Stimulus

def test_ref_leads_div_by_the_offset_at_mid_swing():
    falls = ref_falls([10e-12, -20e-12])
    assert len(falls) == 2
    assert falls[0] + EDGE / 2 == pytest.approx(div_fall(0) - 10e-12, abs=1e-18)
    assert falls[1] + EDGE / 2 == pytest.approx(div_fall(1) + 20e-12, abs=1e-18)
    assert div_fall(1) - div_fall(0) == pytest.approx(1 / FREF)
    assert div_fall(0) == pytest.approx(RESUME + 0.25 / FREF)


CASES = Path(__file__).parent / "cases"


def test_detector_starts_reset():
    # ref and div high: each latch's first gate low and UP, DN off
    line = detector_reset(1.71, CASES / "pfdcp_hier.spice")
    assert line.startswith(".ic ")
    assert "v(xpfdcp.xpfd.ubar)=1.71" in line and "v(xpfdcp.xpfd.dbar)=1.71" in line
    assert "v(xpfdcp.xpfd.gu1)=0 " in line and "v(xpfdcp.xpfd.gd1)=0 " in line
    assert "v(xpfdcp.xpfd.gu2)=1.71" in line and "v(xpfdcp.xpfd.gd3)=0" in line


def test_detector_reset_names_the_nets_of_an_extracted_cell():
    line = detector_reset(1.71, CASES / "pfdcp_flat.spice")
    assert "v(xpfdcp.xpfd_ubar)=1.71" in line and "v(xpfdcp.xpfd_gd1)=0 " in line
    assert "xpfd.ubar" not in line


def test_flat_cell_is_told_from_its_schematic(tmp_path):
    from liplcsynth.spice import SimulationError, inner, is_flat, subckt

    ports, body = subckt(CASES / "pfdcp_hier.spice", "pfd")
    assert ports == ["ref", "div", "up", "upb", "dn", "dnb", "vdd", "vss"]
    assert body.startswith("xm0 up ref vdd vdd") and ".ends" not in body
    assert is_flat(CASES / "pfdcp_flat.spice", "pfdcp")
    assert not is_flat(CASES / "pfdcp_hier.spice", "pfdcp")
    assert inner(CASES / "pfdcp_hier.spice", "pfdcp", "xpll.xpfdcp", "xcp.sp") == "xpll.xpfdcp.xcp.sp"
    assert inner(CASES / "pfdcp_flat.spice", "pfdcp", "xpll.xpfdcp", "xcp.sp") == "xpll.xpfdcp.xcp_sp"

    # the first definition counts, through includes
    both = tmp_path / "both.spice"
    both.write_text(f".include {CASES / 'pfdcp_flat.spice'}\n.include {CASES / 'pfdcp_hier.spice'}\n")
    assert is_flat(both, "pfdcp")

    with pytest.raises(SimulationError):
        is_flat(CASES / "rc_clock.sp", "pfdcp")
    with pytest.raises(SimulationError):
        is_flat(tmp_path / "missing.spice", "pfdcp")


def test_detector_reset_names_the_latches_of_the_drawn_detector():
    text = (ROOT / "blocks" / "pfd.sp").read_text().split()
    for name in ("ubar", "gu1", "gu2", "gu3", "dbar", "gd1", "gd2", "gd3"):
        assert name in text, name


# Oscillator frequency at a coarse step

def trapezoidal_tank(frequency, step, cycles=40):
    # an ideal LC tank integrated by the trapezoidal rule at a fixed step
    omega = 2 * np.pi * frequency
    system = np.array([[0.0, omega], [-omega, 0.0]])
    half = step / 2 * system
    advance = np.linalg.solve(np.eye(2) - half, np.eye(2) + half)
    count = int(cycles / frequency / step)
    states = np.empty((count, 2))
    states[0] = (1.0, 0.0)
    for k in range(1, count):
        states[k] = advance @ states[k - 1]
    return np.arange(count) * step, states[:, 1]


def test_prewarping_undoes_the_trapezoidal_rule():
    t, v = trapezoidal_tank(3.2e9, OSC_STEP)
    seen = measure.frequency(t, v, 0.0)
    # the tank runs about 0.34 % slow at a 10 ps step
    assert seen == pytest.approx(3.2e9 * (1 - 0.0034), rel=3e-4)
    assert prewarped(seen) == pytest.approx(3.2e9, rel=2e-5)
    t, v = trapezoidal_tank(2.8e9, 5e-12)
    assert prewarped(measure.frequency(t, v, 0.0), 5e-12) == pytest.approx(2.8e9, rel=2e-5)


def test_prewarping_keeps_the_order_of_frequencies():
    low, high = prewarped([3.1e9, 3.3e9])
    assert low < high
    assert (high - low) == pytest.approx(0.2e9 * (1 + (np.pi * 3.2e9 * OSC_STEP) ** 2), rel=2e-3)


@pytest.mark.parametrize("frequency", [-3.2e9, 0.0, np.nan, 60e9])
def test_prewarping_refuses_what_no_tank_gives(frequency):
    with pytest.raises(ValueError):
        prewarped(frequency)


# Steering pairs' on-time

def pulses(starts, widths, stop=100e-9):
    # 1 ps ramps centred on each pulse's start and end, so it crosses zero exactly there
    corners = [(0.0, -0.3)]
    for start, width in zip(starts, widths):
        corners += [(start - 0.5e-12, -0.3), (start + 0.5e-12, 0.3)]
        if start + width < stop:
            corners += [(start + width - 0.5e-12, 0.3), (start + width + 0.5e-12, -0.3)]
    corners.append((stop, corners[-1][1]))
    times, levels = zip(*corners)
    t = np.unique(np.concatenate([np.linspace(0, stop, 20001), times]))
    return t, np.interp(t, times, levels)


def test_pulse_widths_of_known_pulses():
    t, v = pulses([5e-9, 15e-9, 25e-9], [200e-12, 230e-12, 260e-12])
    assert pulse_widths(t, v, 10e-9, 30e-9) == pytest.approx([230e-12, 260e-12], abs=1e-15)
    assert pulse_widths(t, v, 0, 100e-9) == pytest.approx([200e-12, 230e-12, 260e-12], abs=1e-15)
    # a pulse belongs to the window its start falls in
    assert pulse_widths(t, v, 5.1e-9, 15e-9).size == 0
    # the opposite sense reads the gaps between pulses
    assert pulse_widths(t, -v, 5.1e-9, 15e-9) == pytest.approx([15e-9 - 5.2e-9], abs=1e-15)


def test_pulse_widths_need_a_whole_pulse():
    t, v = pulses([5e-9, 99.9e-9], [200e-12, 200e-12])
    assert pulse_widths(t, v, 0, 50e-9) == pytest.approx([200e-12], abs=1e-15)
    with pytest.raises(ValueError):
        pulse_widths(t, v, 50e-9, 100e-9)
    with pytest.raises(ValueError):
        pulse_widths(t, v[:-1], 0, 10e-9)
    bad = v.copy()
    bad[50] = np.nan
    with pytest.raises(ValueError):
        pulse_widths(t, bad, 0, 10e-9)


# Decks

def context(tmp_path):
    return {"dir": tmp_path, "header": str(tmp_path / "header.spice"), "netlist": str(CASES / "pfdcp_hier.spice"),
            "vdd": 1.8}


def test_lock_deck_saves_the_pairs(tmp_path):
    falls = ref_falls([10e-12] * 3)
    plain = loop_deck(context(tmp_path), 1.2, 1.2, -170e6, 1e-12, falls, 60e-9)
    lock = loop_deck(context(tmp_path), 1.2, 1.2, -170e6, 1e-12, falls, 60e-9, pairs=True)
    saved = [line for line in lock.splitlines() if line.startswith("save ")][0]
    for node in ("snkp", "snkn", "srcp", "srcn"):
        assert f"v(xpfdcp.{node})" in saved and f"v(xpfdcp.{node})" not in plain
    assert lock.replace(" " + " ".join(f"v(xpfdcp.{n})" for n in ("snkp", "snkn", "srcp", "srcn")), "") == plain
    held = loop_deck(context(tmp_path), 1.2, 1.2, 0.0, 1e-12, falls, 60e-9, held=True)
    assert "i(vheld)" in held and "xpfdcp.snkp" not in held


def test_gain_deck_runs_each_pair_and_then_the_step(tmp_path):
    deck = gain_deck(context(tmp_path), False, 0.4, 9, (0.6, 1.2), 0.9, 0.02)
    alters = [line for line in deck.splitlines() if line.startswith("alter")]
    pairs = [line for line in alters if "vctrl_flat" in line]
    assert pairs == ["alter vctrl_flat dc = 0.6500", "alter vctrl_flat dc = 1.2500", "alter vctrl_flat dc = 0.9000"]
    steps = [line for line in alters if "@vctrl[pwl]" in line]
    assert "0.5500" in steps[0] and "1.1500" in steps[1]
    assert steps[2].endswith("1.6e-09 0.9200 ]")
    assert deck.count("tran ") == 3 and "wrdata charge.dat" in deck


def test_balance_deck_holds_each_end_in_turn(tmp_path):
    runs = [(0.6, ref_falls([0.0, 50e-12]), 40e-9), (1.2, ref_falls([-10e-12, 10e-12]), 40e-9)]
    deck = balance_deck(context(tmp_path), 1e-12, runs)
    lines = deck.splitlines()
    assert [line for line in lines if line.startswith("alter vheld")] == ["alter vheld dc = 0.6000",
                                                                         "alter vheld dc = 1.2000"]
    refs = [line for line in lines if line.startswith("alter @vref[pwl]")]
    assert len(refs) == 2 and f"{runs[1][1][0]:.6e} 1.8" in refs[1] and f"{runs[1][1][0]:.6e} 1.8" not in refs[0]
    assert deck.count("alter @vmark[pwl]") == 2 and "wrdata balance1.dat" in deck
    # an .ic on vctrl would hold for both runs
    assert not any(line.startswith(".ic") and "v(vctrl)" in line for line in lines)
    assert "kvco=0 " in deck


# Start of the lock decks

def test_detector_nets_are_its_stack_nodes_in_either_netlist():
    # the latches have their own .ic, and nets outside the detector are left alone
    assert detector_nets(CASES / "pfdcp_hier.spice") == ["xpfdcp.xpfd.rstd", "xpfdcp.xpfd.u4_s1"]
    assert detector_nets(CASES / "pfdcp_flat.spice") == ["xpfdcp.xpfd_rstd", "xpfdcp.xpfd_u4_s1"]


def test_detector_nets_of_the_drawn_detector(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".include {ROOT / 'blocks' / name}.sp\n" for name in ("pfdcp", "pfd")))
    nets = detector_nets(netlist)
    for name in ("r0_s1", "u4_s1", "d4_s2", "rstd"):
        assert f"xpfdcp.xpfd.{name}" in nets
    assert not any(node.endswith((".ubar", ".gd1", ".vdd", ".vss", ".ref", ".up")) for node in nets)


# an ASCII raw file as ngspice writes an operating point, two points of four vectors
OPERATING_POINT = """Title: * pfdcp bench
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\ti(vout)\tcurrent
\t2\tv(m.xbias.xa1.msky130_fd_pr__nfet_01v8_lvt#body)\tvoltage
\t3\tv(vctrl)\tvoltage
\t4\tv(xpfdcp.xpfd_u4_s1)\tvoltage
Values:
 0\t0.000000000000000e+00
\t-5.070000000000000e-05
\t1.000000000000000e-02
\t6.000000000000000e-01
\t1.117000000000000e+00

 1\t5.000000000000000e-12
\t-5.071000000000000e-05
\t1.100000000000000e-02
\t6.010000000000000e-01
\t1.118000000000000e+00

"""


def operating_point_case(folder):
    path = folder / "op.raw"
    path.write_text(OPERATING_POINT)
    return path


def test_operating_point_reads_the_first_point_of_node_voltages(tmp_path):
    found = operating_point(operating_point_case(tmp_path))
    assert found == {"vctrl": pytest.approx(0.6, abs=1e-12), "xpfdcp.xpfd_u4_s1": pytest.approx(1.117, abs=1e-12)}


def test_operating_point_rejects_garbled_files(tmp_path):
    with pytest.raises(SimulationError):
        operating_point(tmp_path / "missing.raw")
    text = OPERATING_POINT
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:text.index("\t6.000")])
    with pytest.raises(ValueError):
        operating_point(cut)
    binary = tmp_path / "binary.raw"
    binary.write_text(text.replace("Values:", "Binary:"))
    with pytest.raises(ValueError):
        operating_point(binary)
    empty = tmp_path / "empty.raw"
    empty.write_text("Title: nothing\n")
    with pytest.raises(ValueError):
        operating_point(empty)


def test_nodeset_leaves_out_the_fixed_nodes():
    line = nodeset({"vctrl": 0.6, "xbias.n1": 0.71, "xpfdcp.xpfd_u4_s1": 1.117}, {"vctrl"})
    assert line == ".nodeset v(xbias.n1)=0.71 v(xpfdcp.xpfd_u4_s1)=1.117"
    assert nodeset({"vctrl": 0.6}, {"vctrl"}) == ""
    assert nodeset({}, set()) == ""


def test_fall_marks_sit_around_falling_edges_only():
    falls = ref_falls([10e-12, 20e-12])
    stop = falls[-1] + 2.5 * PERIOD
    marks = np.array(fall_marks(falls, stop))
    edges = np.array(falls + [falls[-1] + PERIOD, falls[-1] + 2 * PERIOD])
    assert marks.size == len(MARKS) * edges.size
    nearest = np.array([np.min(np.abs(edges - mark)) for mark in marks])
    assert np.all(nearest <= max(abs(m) for m in MARKS) + 1e-15)
    # nothing near a rising edge, half a period on
    assert np.all(np.min(np.abs(marks[:, None] - (edges + PERIOD / 2)[None, :]), axis=1) > 3e-9)
    assert np.all(np.diff(marks) > 0) and marks[-1] < stop


def test_waiting_levels_are_read_before_the_last_fall():
    t = np.linspace(0, div_fall(3), 4001)
    data = {"time": t, "v(a)": t * 1e9, "v(b)": np.full_like(t, 0.6)}
    found = waiting(data, ["a", "b"], 3)
    assert found["a"] == pytest.approx((div_fall(2) - WAIT) * 1e9, abs=1e-9)
    assert found["b"] == pytest.approx(0.6)
    assert waiting(data, [], 3) == {}
    with pytest.raises(SimulationError):
        waiting(data, ["a", "c"], 3)
    with pytest.raises(ValueError):
        waiting(data, ["a"], 5)


def test_lock_deck_starts_from_the_balance(tmp_path):
    falls = ref_falls([10e-12] * 3)
    preset = {"xpfdcp.xpfd.u4_s1": 1.117}
    start = {"vctrl": 0.6, "xlpf.zero": 0.6, "xpfdcp.xpfd.u4_s1": 0.02, "xpfdcp.xpfd.ubar": 0.1, "xbias.n1": 0.71}
    deck = loop_deck(context(tmp_path), 1.2, 1.2, -170e6, 1e-12, falls, 60e-9, preset=preset, start=start)
    lines = deck.splitlines()
    assert ".ic v(xpfdcp.xpfd.u4_s1)=1.1170" in lines
    # nodes with an .ic keep it, so only the others are started from the operating point
    assert ".nodeset v(xbias.n1)=0.71" in lines
    assert any(line.startswith(".options trtol=") for line in lines)
    plain = loop_deck(context(tmp_path), 1.2, 1.2, -170e6, 1e-12, falls, 60e-9)
    assert ".nodeset" not in plain and "xpfd.u4_s1" not in plain


def test_balance_deck_saves_the_detector_nets(tmp_path):
    runs = [(0.6, ref_falls([0.0, 50e-12]), 40e-9)]
    deck = balance_deck(context(tmp_path), 1e-12, runs, ["xpfdcp.xpfd.u4_s1"], {"xbias.n1": 0.71, "vctrl": 0.6})
    saved = [line for line in deck.splitlines() if line.startswith("save ")][0]
    assert saved.endswith("i(vheld) v(xpfdcp.xpfd.u4_s1)")
    assert ".nodeset v(xbias.n1)=0.71" in deck.splitlines()


def test_behavioural_oscillator_holds_no_xspice_device():
    # one XSPICE device would cut the decks' trtol to 1
    lines = (ROOT / "benches" / "decks" / "bvco.sp").read_text().lower().splitlines()
    assert not any(line.startswith("a") for line in lines)
    assert any(line.startswith(".subckt bvco ") for line in lines)


def test_copies_name_each_oscillator_as_the_testbench_does():
    levels = {"xvco.gbp": 0.9, "ib_vco": 0.6, "outp": 1.2}
    found = copies(levels, ("", "_flat"))
    assert found == {"xvco.gbp": 0.9, "ib_vco": 0.6, "outp": 1.2,
                     "xvco_flat.gbp": 0.9, "ib_vco_flat": 0.6, "outp_flat": 1.2}


def test_gain_deck_starts_from_the_band_deck(tmp_path):
    start = {"xvco.gbp": 0.9, "ib_vco": 0.6, "outp": 1.2, "vctrl": 0.9, "xcoil.n1": 1.1}
    deck = gain_deck(context(tmp_path), False, 0.4, 9, (0.6, 1.2), 0.9, 0.02, start)
    fixed = fixed_nodes(deck)
    # the kick's .ic nodes and the sources' nodes are the deck's own
    assert {"outp", "outn_flat", "xvco.gbp", "xvco_flat.gbn", "vctrl", "vctrl_flat", "vdd", "b0"} <= fixed
    line = [line for line in deck.splitlines() if line.startswith(".nodeset")][0]
    assert "v(ib_vco)=0.6" in line and "v(ib_vco_flat)=0.6" in line and "v(xcoil_flat.n1)=1.1" in line
    assert "v(outp)" not in line and "v(xvco.gbp)" not in line and "v(vctrl" not in line
    assert ".nodeset" not in gain_deck(context(tmp_path), False, 0.4, 9, (0.6, 1.2), 0.9, 0.02)


def test_band_deck_writes_its_first_operating_point(tmp_path):
    deck = band_deck(context(tmp_path), False, 0.4, (9, 10), 0.9)
    lines = deck.splitlines()
    writes = [index for index, line in enumerate(lines) if line.startswith("write ")]
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(writes) == 1 and trans[0] < writes[0] < trans[1]
    # recorded from 0, where the operating point is
    assert all(lines[index].split()[3] == "0" for index in trans)
