"""Measurements of the oscillator start-up bench."""

from pathlib import Path

import numpy as np
import pytest

import benches.startup as startup
from benches.startup import (cycle_mean, decay_time, frequency_error, logic_timing, sensitivities, sequence,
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
    assert startup.main() == 1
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
