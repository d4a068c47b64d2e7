"""Tests of the loop's noise budget (liplcsynth.noise) and of the jitter bench's sums."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import plot_noise  # noqa: E402
from benches import jitter
from liplcsynth import noise
from liplcsynth.loopgain import Loop
from liplcsynth.spice import SimulationError, read_wrdata

CASES = Path(__file__).parent / "cases"
FREQ = np.geomspace(1e3, 1e8, 101)
LOOP = Loop(50e-6, 200e6, 47.4e3, 7.7e-12, 0.26e-12, 32, 100e6, 33e6, None, 35e-15, 19.5e6)


# Integration

def test_white_current_through_a_pole_integrates_to_its_closed_form():
    # 1 pA/rtHz into 47.4 kohm with 0.3 pF across: S = S_i R^2 / (1 + (f / fp)^2),
    # whose integral is S_i R^2 fp (atan(f2 / fp) - atan(f1 / fp))
    r, c, s_i = 47.4e3, 0.3e-12, 1e-24
    fp = 1 / (2 * math.pi * r * c)
    grid = np.geomspace(1e3, 1e9, 121)
    density = s_i * r ** 2 / (1 + (grid / fp) ** 2)
    exact = s_i * r ** 2 * fp * (math.atan(50e6 / fp) - math.atan(1e4 / fp))
    assert noise.band_power(grid, density) == pytest.approx(exact, rel=2e-3)


def test_power_laws_integrate_exactly_on_any_grid():
    grid = np.array([1e3, 2e4, 3e5, 1e6, 7e7, 1e8])
    assert noise.band_power(grid, 1e-10 / grid) == pytest.approx(1e-10 * math.log(50e6 / 1e4), rel=1e-9)
    assert noise.band_power(grid, 1e-2 / grid ** 2) == pytest.approx(1e-2 * (1 / 1e4 - 1 / 50e6), rel=1e-9)
    assert noise.band_power(grid, np.full(grid.size, 3e-15)) == pytest.approx(3e-15 * (50e6 - 1e4), rel=1e-9)


def test_rms_jitter_of_a_white_phase_and_the_sideband_convention():
    # one-sided S_phi of 1e-14 rad^2/Hz over 10 kHz to 50 MHz at 3.2 GHz
    s = np.full(FREQ.size, 1e-14)
    expected = math.sqrt(1e-14 * (50e6 - 1e4)) / (2 * math.pi * 3.2e9)
    assert noise.rms_jitter(FREQ, s, 3.2e9) == pytest.approx(expected, rel=1e-9)
    assert float(noise.dbc(np.array([2e-11]))[0]) == pytest.approx(-110.0, abs=1e-9)


@pytest.mark.parametrize("density", [np.full(101, np.nan), np.array([]), -np.ones(101), np.ones(50)])
def test_garbled_spectra_fail(density):
    with pytest.raises(ValueError):
        noise.band_power(FREQ, density)


def test_a_band_outside_the_spectrum_fails():
    with pytest.raises(ValueError):
        noise.band_power(np.geomspace(1e5, 1e8, 31), np.ones(31))


# Transfers

def test_oscillator_transfer_is_one_far_above_the_bandwidth_and_small_below():
    h = noise.transfers(LOOP, np.array([1e3, 5e8]), 200e6)["oscillator"]
    assert abs(h[1]) == pytest.approx(1.0, abs=1e-3)
    assert abs(h[0]) < 1e-4


def test_input_transfer_is_n_far_below_the_bandwidth_and_falls_above():
    h = noise.transfers(LOOP, np.array([1e3, 5e8]), 200e6)["input"]
    assert abs(h[0]) == pytest.approx(32, rel=1e-4)
    assert abs(h[1]) < 0.1


def test_current_transfer_in_band_is_two_pi_n_over_icp():
    h = noise.transfers(LOOP, np.array([1e3]), 200e6)["current"]
    assert abs(h[0]) == pytest.approx(2 * math.pi * 32 / 50e-6, rel=1e-3)


def test_tune_transfer_far_above_the_bandwidth_is_the_free_oscillator_fm():
    f = np.array([5e8])
    h = noise.transfers(LOOP, f, -200e6)["tune"]
    assert abs(h[0]) == pytest.approx(200e6 / 5e8, rel=2e-3)


def test_each_kind_goes_through_its_own_transfer():
    white = np.full(FREQ.size, 1.0)
    spectra = noise.output_spectra(LOOP, 200e6, FREQ, {"core": white}, {"pump": white}, {"follower": white},
                                   {"detector": white})
    h = noise.transfers(LOOP, FREQ, 200e6)
    assert spectra["oscillator_core"] == pytest.approx(np.abs(h["oscillator"]) ** 2)
    assert spectra["pump"] == pytest.approx(np.abs(h["current"]) ** 2)
    assert spectra["follower"] == pytest.approx(np.abs(h["tune"]) ** 2)
    # timing at the detector is phase of the reference, 2 pi fref per second
    assert spectra["detector"] == pytest.approx(np.abs(h["input"]) ** 2 * (2 * math.pi * 100e6) ** 2)
    assert not spectra["bias"].any()


def test_timing_at_the_detector_in_band_is_output_timing():
    # far below the bandwidth a detector edge's timing reaches the output one for one
    s_t = np.full(FREQ.size, 1e-30)
    spectra = noise.output_spectra(LOOP, 200e6, FREQ, {"core": np.zeros(FREQ.size)}, {}, {}, {"detector": s_t})
    assert spectra["detector"][0] == pytest.approx((2 * math.pi * 3.2e9) ** 2 * 1e-30, rel=1e-3)


def test_unknown_group_and_nan_source_fail():
    white = np.ones(FREQ.size)
    with pytest.raises(ValueError):
        noise.output_spectra(LOOP, 200e6, FREQ, {"core": white}, {"oscillator": white}, {}, {})
    with pytest.raises(ValueError):
        noise.output_spectra(LOOP, 200e6, FREQ, {"core": np.full(FREQ.size, np.nan)}, {}, {}, {})


def test_budget_adds_sources_in_power():
    spectra = {"oscillator_core": np.full(FREQ.size, 4e-14), "oscillator_tail": np.full(FREQ.size, 5e-14)}
    spectra.update({group: np.full(FREQ.size, 1e-14 * (k + 1)) for k, group in enumerate(noise.GROUPS)})
    found = noise.budget(FREQ, spectra, 3.2e9)
    assert found["osc"] == pytest.approx(noise.rms_jitter(FREQ, np.full(FREQ.size, 9e-14), 3.2e9))
    assert found["total"] ** 2 == pytest.approx(sum(found[k] ** 2 for k in ("osc",) + noise.GROUPS), rel=1e-9)


def test_white_source_gated_by_the_pulse_keeps_its_duty():
    # white noise on for 2 % of each period: d^2 S stays slow and d (1 - d) S folds down
    grid = np.geomspace(1e3, 1e12, 91)
    on = np.full(grid.size, 1e-12)
    found = noise.gated(grid, np.zeros(grid.size), on, 0.02, 100e6, np.array([1e5]))
    assert found[0] == pytest.approx(0.02 * 1e-24, rel=0.01)


def test_a_source_alike_in_both_states_is_not_gated():
    grid = np.geomspace(1e3, 2e10, 74)
    density = 3e-13 * np.sqrt(1 + 1e5 / grid)
    found = noise.gated(grid, density, density, 0.02, 100e6, FREQ)
    assert found == pytest.approx(noise._loglog(grid, density ** 2, FREQ), rel=1e-9)


def test_capacitive_feedthrough_does_not_fold():
    # a density rising with frequency in the on state alone moves no charge over a cycle
    grid = np.geomspace(1e3, 2e10, 74)
    rising = 1e-20 * grid
    found = noise.gated(grid, np.zeros(grid.size), rising, 0.02, 100e6, np.array([1e4]))
    assert found[0] < 1e-3 * (1e-20 * 1e8) ** 2


def test_gating_rejects_a_duty_out_of_range():
    grid = np.geomspace(1e3, 2e10, 74)
    with pytest.raises(ValueError):
        noise.gated(grid, np.ones(grid.size), np.ones(grid.size), 1.2, 100e6, FREQ)


# ngspice's noise columns

def columns():
    return read_wrdata(CASES / "noise_columns.dat")


def test_sources_are_totals_without_their_parts_and_add_up():
    freq, sources, total = noise.noise_sources(columns())
    assert sorted(sources) == ["rload", "xm.msky130_fd_pr__nfet_01v8", "xrl.x0.rbody", "xrl.x0.rhead",
                               "xrx.x0.rend1", "xrx.x0.rend2"]
    assert np.sqrt(sum(d ** 2 for d in sources.values())) == pytest.approx(total, rel=1e-4)
    # an ideal resistor is thermal only, and the transistor's flicker falls away
    assert sources["rload"] == pytest.approx(sources["rload"][0], rel=1e-3)
    assert sources["xm.msky130_fd_pr__nfet_01v8"][0] > 3 * sources["xm.msky130_fd_pr__nfet_01v8"][-1]
    assert freq[0] == 1e3


def test_groups_collect_their_instances():
    power = noise.group_power(columns(), {"fet": ("xm",), "kit": ("xrl", "xrx")}, np.array([1e3, 1e6]))
    _, sources, _ = noise.noise_sources(columns())
    assert power["fet"][0] == pytest.approx(sources["xm.msky130_fd_pr__nfet_01v8"][0] ** 2, rel=1e-9)
    kit = sum(sources[p][0] ** 2 for p in ("xrl.x0.rbody", "xrl.x0.rhead", "xrx.x0.rend1", "xrx.x0.rend2"))
    assert power["kit"][0] == pytest.approx(kit, rel=1e-9)


@pytest.mark.parametrize("missing", ["onoise_spectrum", "frequency", "onoise.m.xm.msky130_fd_pr__nfet_01v8"])
def test_a_missing_column_fails(missing):
    # a device's total goes with its parts, so that the sources no longer add up
    data = {name: values for name, values in columns().items() if not name.startswith(missing)}
    with pytest.raises(ValueError):
        noise.noise_sources(data)


def test_a_nan_column_fails():
    data = columns()
    data["onoise_rload"] = data["onoise_rload"] * np.nan
    with pytest.raises(ValueError):
        noise.noise_sources(data)


def test_a_group_without_sources_fails():
    with pytest.raises(ValueError):
        noise.group_power(columns(), {"pump": ("xpfdcp.xcp",)}, np.array([1e3]))


def test_a_source_in_two_groups_fails():
    with pytest.raises(ValueError):
        noise.group_power(columns(), {"a": ("xrl",), "b": ("xrl",)}, np.array([1e3]))


# Edge timing

def test_timing_of_a_white_node_current():
    # 4 pA/rtHz into a node driven with 300 uA at 12 V/ns over 1.8 V: tau = 75 ps
    grid = np.geomspace(1e3, 2e10, 30)
    density = np.full(grid.size, 4e-12)
    found = noise.timing_psd(grid, density, 300e-6, 12e9, 1.8, 100e6, np.array([1e5]))
    tau = 0.9 / 12e9
    expected = (tau / 300e-6) ** 2 * 16e-24 + 16e-24 * tau / (300e-6 ** 2 * 100e6)
    assert found[0] == pytest.approx(expected, rel=1e-9)


def test_flicker_moves_the_delay_by_tau_di_over_i():
    grid = np.geomspace(1e3, 2e10, 30)
    density = np.sqrt(1e-20 / grid + 1e-24)
    found = noise.timing_psd(grid, density, -300e-6, -12e9, 1.8, 100e6, np.array([1e3]))
    tau = 0.9 / 12e9
    assert found[0] == pytest.approx((tau / 300e-6) ** 2 * (1e-23 + 1e-24) + 1e-24 * tau / (9e-8 * 1e8), rel=1e-6)


def test_a_driver_against_its_edge_fails():
    grid = np.geomspace(1e3, 2e10, 30)
    with pytest.raises(ValueError):
        noise.timing_psd(grid, np.ones(grid.size) * 1e-12, -300e-6, 12e9, 1.8, 100e6, FREQ)


def ramps(edges, stop=1e-9, step=1e-12, vdd=1.8):
    """Waveforms with one linear edge each: {node: (start, rising)} with 20 ps ramps."""
    t = np.arange(0, stop, step)
    data = {"time": t}
    for node, (start, rising) in edges.items():
        ramp = np.clip((t - start) / 20e-12, 0, 1)
        data[f"v({node})"] = vdd * (ramp if rising else 1 - ramp)
    return data


def test_trace_walks_back_and_passes_a_node_that_stays_still():
    data = ramps({"a": (100e-12, True), "b": (150e-12, False), "still": (10e-12, True), "c": (200e-12, True)})
    path = [("a", (), False), ("b", ("a",), False), ("still", ("b",), True), ("c", ("b",), False)]
    event = 210e-12
    found = noise.trace(data, path, lambda node: 0.9, event, 100e-12)
    assert [f[0] for f in found] == ["a", "b", "c"]
    assert [f[2] for f in found] == pytest.approx([110e-12, 160e-12, 210e-12], abs=1e-15)
    assert found[1][3] == pytest.approx(-1.8 / 20e-12, rel=1e-6)


def test_trace_fails_when_a_node_does_not_switch():
    data = ramps({"a": (10e-12, True), "c": (200e-12, True)})
    with pytest.raises(SimulationError):
        noise.trace(data, [("a", (), False), ("c", ("a",), False)], lambda node: 0.9, 210e-12, 100e-12)


def test_a_pair_crosses_where_its_sides_meet():
    data = ramps({"p": (100e-12, True), "n": (100e-12, False)})
    times, slopes = noise.crossings_with_slope(data["time"], noise.node_values(data, ("p", "n")), 0.0)
    assert times == pytest.approx([110e-12], abs=1e-15)
    assert slopes[0] > 0


def test_an_edge_run_without_a_node_fails():
    with pytest.raises(ValueError):
        noise.node_values(ramps({"a": (100e-12, True)}), ("a", "b"))


def test_probe_currents_pair_and_single():
    crossings = [("a", (), 0.0, 1.0), (("p", "n"), (), 0.0, 1.0)]
    log = "i(vfz0) = 3.0e-04\ni(vfz1) = 5.0e-04\ni(vfz2) = 1.0e-04\n"
    assert noise.probe_currents(log, crossings) == pytest.approx([3e-4, 4e-4])
    with pytest.raises(SimulationError):
        noise.probe_currents("i(vfz0) = 3.0e-04\n", crossings)


def test_freeze_setup_holds_each_crossing_in_turn(tmp_path):
    # a crossing of a, then of the pair (p, n) while b drives it; each source takes its node's
    # level at each crossing's time
    data = ramps({"a": (100e-12, True), "b": (150e-12, False), "p": (200e-12, True), "n": (200e-12, False)})
    crossings = [("a", (), 110e-12, 1.0), (("p", "n"), ("b",), 210e-12, 1.0)]
    circuit = "detector-pump cell\n.include model_detector_setup.spice\nr1 a 0 1k\n"
    text = noise.freeze_deck(circuit, data, crossings, (), tmp_path)
    assert ".include noise_freeze_setup.spice" in text.splitlines()
    setup = (tmp_path / "noise_freeze_setup.spice").read_text().splitlines()
    assert setup[:2] == [".include noise_freeze_circuit.spice", ".include noise_freeze_held.spice"]
    assert ".csparam points=3" in setup and ".csparam fstart=1000" in setup and ".csparam fstop=2e+10" in setup
    # the title becomes a comment, since an included file has none
    assert (tmp_path / "noise_freeze_circuit.spice").read_text().splitlines()[:2] == \
        ["* detector-pump cell", ".include model_detector_setup.spice"]
    held = (tmp_path / "noise_freeze_held.spice").read_text().splitlines()
    sources = [line.split()[:2] for line in held if line.startswith("vfz")]
    assert sources == [["vfz0", "a"], ["vfz1", "p"], ["vfz2", "n"], ["vfz3", "b"]]

    def vector(name):
        values = next(line for line in held if line.startswith(f"compose {name} ")).split()[3:]
        # each value stands in parentheses, or compose would read "1 -1" as 0
        assert all(value[0] == "(" and value[-1] == ")" for value in values)
        return [float(value[1:-1]) for value in values]

    # a is halfway at its own crossing and high at the pair's; b is low by then
    assert vector("level0") == pytest.approx([0.9, 0.0, 1.8, 1.8], abs=1e-6)
    assert vector("level1") == pytest.approx([1.8, 0.9, 0.9, 0.0], abs=1e-6)
    assert vector("probe_first") == [0, 1]
    assert vector("probe_second") == [-1, 2]
    assert "set crossings = ( 0 1 )" in held and "set sources = ( 0 1 2 3 )" in held


def test_freeze_refuses_an_empty_circuit(tmp_path):
    data = ramps({"a": (100e-12, True)})
    with pytest.raises(SimulationError):
        noise.freeze_deck("title only\n", data, [("a", (), 110e-12, 1.0)], (), tmp_path)


# The loop deck's pump states

LOG = """v(xpfdcp.snkp) = 8.5e-01
v(xpfdcp.snkn) = 1.29e+00
v(xpfdcp.srcp) = 3.1e-01
v(xpfdcp.srcn) = 1.18e+00
v(xpfdcp.snkp) = 1.29e+00
v(xpfdcp.snkn) = 8.5e-01
v(xpfdcp.srcp) = 1.18e+00
v(xpfdcp.srcn) = 3.1e-01
"""


def test_pump_states_are_read_idle_then_on():
    noise.pump_states(LOG)


def test_swapped_pump_states_fail():
    idle, on = LOG.split("\n")[:4], LOG.split("\n")[4:8]
    with pytest.raises(SimulationError):
        noise.pump_states("\n".join(on + idle) + "\n")


def test_a_missing_pump_state_fails():
    with pytest.raises(SimulationError):
        noise.pump_states("\n".join(LOG.split("\n")[:4]) + "\n")


CURRENTS = "i(vprobe) = -1.4e-09\ni(vprobe) = -1.2e-07\ni(vprobe) = {sink}\ni(vprobe) = {source}\n"


def test_pump_currents_are_the_single_pairs_magnitudes():
    found = noise.pump_currents(CURRENTS.format(sink="-5.05e-05", source="4.98e-05"))
    assert found == {"up": pytest.approx(5.05e-5), "dn": pytest.approx(4.98e-5)}


@pytest.mark.parametrize("sink, source", [("5.05e-05", "-4.98e-05"), ("-5.05e-05", "-4.98e-05")])
def test_pump_currents_of_the_wrong_sign_fail(sink, source):
    with pytest.raises(SimulationError):
        noise.pump_currents(CURRENTS.format(sink=sink, source=source))


def test_missing_pump_currents_fail():
    with pytest.raises(SimulationError):
        noise.pump_currents("i(vprobe) = -1.4e-09\n")


# The bench's sums, with an oscillator stand-in

def stand_in(ctx, code, vtune, freq):
    """A double of isf.oscillator_phase_noise with two 1/f^2 sources."""
    return {"f0": 3.2e9, "sources": {"core_nmos": 2e-11 * (1e6 / freq) ** 2, "tail": 1e-11 * (1e6 / freq) ** 2},
            "isf": {}}


def test_bench_sums_with_stand_ins(monkeypatch, tmp_path):
    white = {"freq": np.geomspace(1e3, 2e10, 30), "density": {"detector": np.full(30, 4e-12), "bias": np.zeros(30)},
             "current": 3e-4, "slope": 12e9, "swing": 1.8, "node": "a", "time": 0.0}
    on = {"up": 180e-12, "dn": 200e-12}
    monkeypatch.setattr(jitter.noise, "detector_edges", lambda ctx, vlock, work: ([white], on))
    monkeypatch.setattr(jitter.noise, "divider_edges", lambda ctx, f, work: [white])
    monkeypatch.setattr(jitter.noise, "vctrl_groups", lambda netlist: {})
    seen = {}

    def gated_groups(runs, groups, duty, fref, at):
        seen["duty"] = duty
        return {"pump": np.full(at.size, 1e-24)}

    monkeypatch.setattr(jitter.noise, "gated_groups", gated_groups)
    monkeypatch.setattr(jitter.noise, "group_power", lambda cols, groups, at: {"follower": np.full(at.size, 1e-16)})
    ctx = {"dir": tmp_path, "netlist": "cells.spice", "vdd": 1.8}
    oscillator = stand_in(ctx, 9, 0.88, jitter.FREQ)
    spectra, free, on = jitter.spectra_at_lock(ctx, -200e6, LOOP, 0.88, {"tune": None}, oscillator)
    assert seen["duty"] == pytest.approx(0.019)
    assert free == pytest.approx(3e-11 * (1e6 / jitter.FREQ) ** 2)
    figures = jitter.report(jitter.FREQ, spectra, free, 3.2e9)
    assert figures["l_free_1mhz_dbc"] == pytest.approx(10 * math.log10(1.5e-11), abs=1e-6)
    parts = [figures[name] for name in jitter.FIGURES]
    assert figures["rj_ps"] == pytest.approx(math.sqrt(sum(p ** 2 for p in parts)), rel=1e-3)
    assert figures["rj_bias_ps"] == 0
    jitter.write_csv(tmp_path / "phase_noise.csv", jitter.FREQ, spectra, free)
    table = np.loadtxt(tmp_path / "phase_noise.csv", delimiter=",", skiprows=1)
    assert table.shape == (jitter.FREQ.size, len(spectra) + 3)


# The plot's reader

def test_plot_reads_the_bench_table_and_adds_the_oscillator(tmp_path):
    spectra = {"oscillator_tail": np.full(FREQ.size, 1e-12), "oscillator_tank": np.full(FREQ.size, 3e-12)}
    spectra.update({group: np.full(FREQ.size, 1e-13) for group in noise.GROUPS})
    jitter.write_csv(tmp_path / "phase_noise.csv", FREQ, spectra, np.full(FREQ.size, 1e-10))
    columns = plot_noise.read(tmp_path / "phase_noise.csv")
    assert columns["oscillator"] == pytest.approx(4e-12)
    assert columns["total"] == pytest.approx(4e-12 + 5e-13)
    assert plot_noise.sideband(columns["oscillator"])[0] == pytest.approx(10 * math.log10(2e-12))


def test_plot_refuses_a_table_without_a_group(tmp_path):
    path = tmp_path / "phase_noise.csv"
    path.write_text("offset_hz,oscillator_tail,pump,total,oscillator_free\n1e3,1e-12,1e-13,2e-12,1e-10\n"
                    "1e4,1e-12,1e-13,2e-12,1e-10\n")
    with pytest.raises(ValueError):
        plot_noise.read(path)


def test_plot_refuses_nan(tmp_path):
    spectra = {"oscillator_tail": np.full(FREQ.size, np.nan)}
    spectra.update({group: np.full(FREQ.size, 1e-13) for group in noise.GROUPS})
    jitter.write_csv(tmp_path / "phase_noise.csv", FREQ, spectra, np.full(FREQ.size, 1e-10))
    with pytest.raises(ValueError):
        plot_noise.read(tmp_path / "phase_noise.csv")
