"""Measurements of the oscillator start-up bench."""

from pathlib import Path

import numpy as np
import pytest

import benches.startup as bench
from liplcsynth import startup
from liplcsynth.startup import (cycle_mean, decay_time, frequency_error, logic_timing, sensitivities, sequence,
                             settled_values, slow_nodes, window_errors, worst)
from liplcsynth.spice import SimulationError, read_wrdata

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


# logic timing

def test_timing_reads_the_localparams_and_skips_comments():
    timing = logic_timing((CASES / "startup_ctrl.sv").read_text())
    assert timing == {"BIAS_CYCLES": 96, "SETTLE_CYCLES": 16, "WINDOW": 256}


def test_timing_reads_the_logic_itself():
    timing = logic_timing((ROOT / "rtl" / "pll_ctrl.sv").read_text())
    assert timing["WINDOW"] == 256 and timing["BIAS_CYCLES"] >= 1


@pytest.mark.parametrize("case", ["startup_ctrl_missing.sv", "startup_ctrl_twice.sv"])
def test_timing_fails_on_a_missing_or_repeated_localparam(case):
    with pytest.raises(ValueError):
        logic_timing((CASES / case).read_text())


def test_timing_fails_on_a_zero_length():
    text = (CASES / "startup_ctrl.sv").read_text().replace("= 16;", "= 0;")
    with pytest.raises(ValueError):
        logic_timing(text)


def test_bench_fails_when_the_logic_cannot_be_read(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(startup, "CONTROL", tmp_path / "none.sv")
    assert bench.main() == 1
    assert "cpu_s" in capsys.readouterr().out


# sequence

def test_sequence_places_pins_and_windows_on_ref_edges():
    timing = {"BIAS_CYCLES": 10, "SETTLE_CYCLES": 2, "WINDOW": 8}
    times = sequence(timing, f_ref=100e6, release=0.0, phase=0.0, delay=0.0, steps=2)
    # edge k comes at (k - 1) * 10 ns
    assert times["on"] == pytest.approx(30e-9)
    assert times["off"] == pytest.approx(130e-9)
    assert times["windows"][0] == (pytest.approx(140e-9), pytest.approx(220e-9))
    assert times["windows"][1] == (pytest.approx(240e-9), pytest.approx(320e-9))


def test_sequence_moves_with_release_phase_and_delay():
    timing = {"BIAS_CYCLES": 10, "SETTLE_CYCLES": 2, "WINDOW": 8}
    base = sequence(timing, f_ref=100e6, release=0.0, phase=0.0, delay=0.0, steps=1)
    moved = sequence(timing, f_ref=100e6, release=1e-6, phase=0.5, delay=0.2e-9, steps=1)
    assert moved["on"] - base["on"] == pytest.approx(1e-6 + 5e-9 + 0.2e-9)
    assert moved["off"] - moved["on"] == pytest.approx(100e-9)
    assert moved["windows"][0][0] - base["windows"][0][0] == pytest.approx(1e-6 + 5e-9)


def test_sequence_fails_on_garbled_reference():
    timing = {"BIAS_CYCLES": 10, "SETTLE_CYCLES": 2, "WINDOW": 8}
    with pytest.raises(ValueError):
        sequence(timing, f_ref=0.0)
    with pytest.raises(ValueError):
        sequence(timing, phase=1.5)


# op values and the slow run's columns

def test_settled_values_from_an_op_log():
    log = (CASES / "startup_op.log").read_text()
    values = settled_values(log, ["v(xvco.tgate)", "v(vtune)"])
    assert values == {"v(xvco.tgate)": pytest.approx(0.8294777), "v(vtune)": pytest.approx(0.89999)}


def test_settled_values_fail_on_a_missing_node():
    with pytest.raises(SimulationError):
        settled_values((CASES / "startup_op.log").read_text(), ["v(xvco.tail)"])


def test_slow_nodes_fail_on_a_missing_column():
    data = read_wrdata(CASES / "startup_slow.dat")
    del data["v(vtune)"]
    with pytest.raises(SimulationError):
        slow_nodes(data)


# sensitivities

def copy(f, gate, tgate):
    return {"f": f, "gate": gate, "tgate": tgate}


def test_sensitivities_known_slopes_with_the_gate_shift_removed():
    base = copy(3.2e9, 0.17, 0.83)
    gate = copy(3.2e9 + 2e6, 0.18, 0.83)
    # the tail step also lifts the gates by 3 mV, worth +0.6 MHz
    tail = copy(3.2e9 - 2e6 + 0.6e6, 0.173, 0.832)
    tune = copy(3.2e9 - 2e6 + 0.2e6, 0.171, 0.83)
    slopes = sensitivities(base, gate, tail, tune, 0.01)
    assert slopes["gate"] == pytest.approx(200e6)
    assert slopes["tgate"] == pytest.approx(-1000e6)
    assert slopes["vtune"] == pytest.approx(-200e6)


def test_sensitivities_fail_on_a_step_too_small_or_garbled():
    base = copy(3.2e9, 0.17, 0.83)
    with pytest.raises(ValueError):
        sensitivities(base, copy(3.2e9, 0.17, 0.83), copy(3.2e9, 0.17, 0.832), base, 0.01)
    with pytest.raises(ValueError):
        sensitivities(base, copy(np.nan, 0.18, 0.83), copy(3.2e9, 0.17, 0.832), base, 0.01)


def test_cycle_mean_takes_whole_cycles():
    t = np.linspace(0, 4.1e-9, 8201)
    tank = np.sin(2 * np.pi * 3.2e9 * t)
    ripple = 0.2 + 0.1 * np.sin(2 * np.pi * 6.4e9 * t + 0.3)
    assert cycle_mean(t, ripple, tank, 3e-9) == pytest.approx(0.2, abs=1e-5)
    # a plain mean over the same span ends part-way through a cycle
    assert abs(np.mean(ripple[t >= 3e-9]) - 0.2) > 1e-4


def test_cycle_mean_fails_without_two_cycles():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(ValueError):
        cycle_mean(t, np.zeros_like(t), np.sin(2 * np.pi * 1e9 * t), 0.5e-9)


# frequency error over the windows

SLOPES = {"gate": 200e6, "tgate": -1000e6, "vtune": -200e6}
FINAL = {"gate": 0.17, "tgate": 0.83, "vtune": 0.9}


def test_windows_of_the_case_run_match_the_exponential():
    slow = slow_nodes(read_wrdata(CASES / "startup_slow.dat"))
    error = frequency_error(slow, FINAL, SLOPES)
    # 10 mV on the gates and -0.5 mV on the tail gate both raise f: 2.5 MHz decaying with 1 us
    assert error[0] == pytest.approx(2.5e6, rel=1e-6)
    counts = window_errors(slow["time"], error, [(2e-6, 4e-6), (5e-6, 7e-6)], 3.2e9, 256)
    for (start, end), value in zip([(2e-6, 4e-6), (5e-6, 7e-6)], counts):
        mean = 2.5e6 * 1e-6 * (np.exp(-start / 1e-6) - np.exp(-end / 1e-6)) / (end - start)
        assert value == pytest.approx(256 * mean / 3.2e9, rel=1e-4)
    assert decay_time(slow["time"], error, 1e-6) == pytest.approx(1e-6, rel=1e-3)


def test_window_error_of_a_constant_and_its_sign():
    t = np.linspace(0, 10e-6, 101)
    for sign in (1, -1):
        counts = window_errors(t, np.full_like(t, sign * 1e6), [(1e-6, 3.56e-6)], 3.2e9, 256)
        assert counts == [pytest.approx(sign * 0.08)]


def test_window_error_fails_outside_the_run_or_on_garbled_input():
    t = np.linspace(0, 10e-6, 101)
    error = np.zeros_like(t)
    with pytest.raises(ValueError):
        window_errors(t, error, [(9e-6, 11e-6)], 3.2e9, 256)
    with pytest.raises(ValueError):
        window_errors(t, np.where(t > 5e-6, np.nan, 0.0), [(1e-6, 3e-6)], 3.2e9, 256)
    with pytest.raises(ValueError):
        window_errors(t[::-1], error, [(1e-6, 3e-6)], 3.2e9, 256)


def test_frequency_error_fails_on_a_garbled_node():
    slow = {"time": np.arange(3.0), "tgate": np.full(3, 0.83), "gate": np.full(2, 0.17), "vtune": np.full(3, 0.9)}
    with pytest.raises(ValueError):
        frequency_error(slow, FINAL, SLOPES)


def test_worst_keeps_the_sign_in_either_order():
    assert worst([0.1, -0.3]) == -0.3
    assert worst([-0.3, 0.1]) == -0.3
    assert worst([0.3, -0.1]) == 0.3
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([0.1, np.nan])


def test_decay_time_of_a_falling_negative_error():
    t = np.linspace(0, 10e-6, 20001)
    assert decay_time(t, -3e6 * np.exp(-(t - 2e-6) / 0.5e-6), 2e-6) == pytest.approx(0.5e-6, rel=1e-3)


def test_decay_time_fails_when_the_error_stays():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        decay_time(t, np.full_like(t, 1e6), 1e-6)
    with pytest.raises(ValueError):
        decay_time(t, np.full_like(t, 1e6), 20e-6)


# settling fit for the model

def test_fit_recovers_a_decay_of_either_sign():
    t = np.linspace(0, 12e-6, 6001)
    for amplitude in (0.8e6, -1.3e6):
        error = amplitude * np.exp(-(t - 2e-6) / 1.4e-6)
        fit = startup.fit_settling(t, error, 2e-6, 11e-6)
        assert fit["error"] == pytest.approx(amplitude, rel=3e-3)
        assert fit["tau"] == pytest.approx(1.4e-6, rel=3e-3)
        assert fit["rms"] < 1e-3 * abs(amplitude)


def test_fit_of_the_case_run_starts_at_its_span():
    slow = slow_nodes(read_wrdata(CASES / "startup_slow.dat"))
    error = frequency_error(slow, FINAL, SLOPES)
    fit = startup.fit_settling(slow["time"], error, 2e-6, 7e-6)
    assert fit["error"] == pytest.approx(2.5e6 * np.exp(-2), rel=5e-3)
    assert fit["tau"] == pytest.approx(1e-6, rel=5e-3)


def test_fit_fails_on_garbled_input_or_span():
    t = np.linspace(0, 10e-6, 101)
    error = 1e6 * np.exp(-t / 1e-6)
    with pytest.raises(ValueError):
        startup.fit_settling(t, error, 5e-6, 12e-6)
    with pytest.raises(ValueError):
        startup.fit_settling(t, np.where(t > 5e-6, np.nan, error), 1e-6, 9e-6)
    with pytest.raises(ValueError):
        startup.fit_settling(t[::-1], error, 1e-6, 9e-6)
    with pytest.raises(ValueError):
        startup.fit_settling(t, np.zeros_like(t), 1e-6, 9e-6)


def test_settling_curve_is_held_before_its_start():
    curve = startup.settling_curve([0.0, 1e-6, 2e-6], 3e5, 1e-6, 0.5e-6)
    assert curve[0] == curve[1] == 3e5
    assert curve[2] == pytest.approx(3e5 * np.exp(-2))


def test_settling_carries_the_oscillators_own_nodes_timed_from_reset_release(monkeypatch):
    # the gates give -0.9 MHz decaying with 1.2 us from the first count; vtune's +2 MHz is
    # the model's own and stays out of the fit, but not out of the bench's counts
    t = np.linspace(0, 14e-6, 7001)
    windows = [(3e-6, 5.5e-6), (5.7e-6, 8.2e-6), (8.4e-6, 10.9e-6), (11.1e-6, 13.6e-6)]
    carried = -0.9e6 * np.exp(-(t - 3e-6) / 1.2e-6)
    slow = {"time": t, "gate": FINAL["gate"] + carried / SLOPES["gate"], "tgate": np.full_like(t, FINAL["tgate"]),
            "vtune": FINAL["vtune"] + 2e6 * np.exp(-t / 1.5e-6) / SLOPES["vtune"]}
    error = frequency_error(slow, FINAL, SLOPES)
    found = {"slow": slow, "final": FINAL, "slopes": SLOPES, "times": {"windows": windows}, "timing": {"WINDOW": 256},
             "error": error, "start": 3e-6, "f0": 3.2e9, "counts": window_errors(t, error, windows, 3.2e9, 256)}
    monkeypatch.setattr(startup, "measure", lambda ctx, f_ref, phase: found)
    settled = startup.settling({}, 98e6)
    assert settled["after_release"] == pytest.approx(3e-6 - startup.RELEASE)
    assert settled["fraction"] == pytest.approx(-0.9e6 / 3.2e9, rel=3e-3)
    assert settled["tau"] == pytest.approx(1.2e-6, rel=3e-3)
    expected = window_errors(t, carried, windows, 3.2e9, 256)
    assert settled["carried_counts"] == pytest.approx(expected, abs=1e-6)
    assert settled["fit_counts"] == pytest.approx(expected, abs=2e-4)
    assert settled["counts"][0] > expected[0] + 0.01
    assert expected[0] < 0
