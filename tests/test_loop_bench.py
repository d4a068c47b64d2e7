import numpy as np
import pytest

from liplcsynth import measure
from liplcsynth import loopdeck
from liplcsynth.loopdeck import FREF, LEAD_CYCLES, locked_start, snapshot, start
from liplcsynth.stimulus import EDGE
from liplcsynth.spice import SimulationError

PERIOD = 1 / FREF


# vctrl slope

def test_slope_of_a_ramp():
    t = np.linspace(0, 2e-6, 2001)
    v = 0.9 + 3e3 * t
    assert measure.slope(t, v, 1e-6, 2e-6) == pytest.approx(3e3, rel=1e-9)


def test_slope_keeps_its_sign_and_size():
    t = np.linspace(0, 1e-6, 1001)
    assert measure.slope(t, 0.9 - 1.5e3 * t, 0, 1e-6) == pytest.approx(-1.5e3, rel=1e-9)
    assert measure.slope(t, 0.9 + 3e3 * t, 0, 1e-6) == pytest.approx(2 * 1.5e3, rel=1e-9)


def test_slope_reads_only_its_window():
    t = np.linspace(0, 2e-6, 2001)
    v = np.where(t < 1e-6, 0.9 + 50e3 * t, 0.95 + 1e3 * (t - 1e-6))
    assert measure.slope(t, v, 1.1e-6, 2e-6) == pytest.approx(1e3, rel=1e-6)


@pytest.mark.parametrize("t, v, start, stop", [
    ([0, 1e-9, 2e-9], [0.9, np.nan, 0.9], 0, 2e-9),
    ([0, 1e-9, 2e-9], [0.9, 0.9], 0, 2e-9),
    ([0, 2e-9, 1e-9], [0.9, 0.9, 0.9], 0, 2e-9),
    ([0, 1e-9, 2e-9], [0.9, 0.9, 0.9], 5e-9, 6e-9),
    ([], [], 0, 1e-9),
])
def test_slope_refuses_garbled_input(t, v, start, stop):
    with pytest.raises(ValueError):
        measure.slope(t, v, start, stop)


# divq behind div

def div_edges(cycles=20, lags=(0.25, 0.75)):
    div = 3e-9 + PERIOD * np.arange(cycles)
    divq = np.sort(np.concatenate([div + lag * PERIOD for lag in lags]))
    return div, divq


def test_lag_share_of_a_quarter_period():
    div, divq = div_edges()
    assert measure.lag_share(div, divq) == pytest.approx(0.25, abs=1e-9)


def test_lag_share_tells_half_from_quarter():
    div, divq = div_edges(lags=(0.5,))
    assert measure.lag_share(div, divq) == pytest.approx(0.5, abs=1e-9)


def test_lag_share_of_swapped_edges():
    div, divq = div_edges(lags=(0.25,))
    assert measure.lag_share(divq, div) == pytest.approx(0.75, abs=1e-9)


def test_lag_share_ignores_edges_before_the_first_leading_one():
    div, divq = div_edges(cycles=10)
    early = np.concatenate([[div[0] - 0.6 * PERIOD], divq])
    assert measure.lag_share(div, early) == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("lead, lag", [
    ([1e-9], [2e-9]),
    ([1e-9, 11e-9, 21e-9], [12e-9]),
    ([1e-9, 11e-9, 21e-9], []),
    ([1e-9, np.inf, 21e-9], [5e-9, 15e-9]),
    ([11e-9, 1e-9, 21e-9], [5e-9, 15e-9]),
])
def test_lag_share_refuses_garbled_input(lead, lag):
    with pytest.raises(ValueError):
        measure.lag_share(lead, lag)


# step response against the model

def response(times, scale=1.0, rate=4e6):
    return scale * 1e-9 * np.exp(-rate * times) * np.cos(2 * np.pi * 1e6 * times)


def test_gap_between_equal_responses_is_zero():
    t = np.arange(150) * PERIOD
    assert measure.response_gap(t, response(t), t, response(t)) == pytest.approx(0, abs=1e-9)


def test_gap_of_a_response_ten_percent_low():
    t = np.arange(150) * PERIOD
    assert measure.response_gap(t, response(t), t, response(t, 0.9)) == pytest.approx(10, rel=1e-6)


def test_gap_of_a_response_twice_as_large():
    t = np.arange(150) * PERIOD
    assert measure.response_gap(t, response(t), t, response(t, 2.0)) == pytest.approx(100, rel=1e-6)


def test_gap_of_a_response_of_the_other_sign():
    t = np.arange(150) * PERIOD
    assert measure.response_gap(t, response(t), t, -response(t)) == pytest.approx(200, rel=1e-6)


def test_gap_is_a_share_of_the_first_responses_peak():
    t = np.arange(150) * PERIOD
    assert measure.response_gap(t, response(t, 2.0), t, response(t)) == pytest.approx(50, rel=1e-6)


@pytest.mark.parametrize("first", [True, False])
def test_gap_takes_the_largest_wherever_it_lies(first):
    t = np.arange(100) * PERIOD
    other = response(t).copy()
    early, late = (0.3e-9, 0.1e-9) if first else (0.1e-9, 0.3e-9)
    other[10] += early
    other[80] += late
    assert measure.response_gap(t, response(t), t, other) == pytest.approx(30, rel=1e-6)


def test_gap_over_responses_of_unequal_length_and_sampling():
    t = np.arange(150) * PERIOD
    fine = np.arange(0, 60 * PERIOD, PERIOD / 4)
    other = response(fine)
    other[fine > 40 * PERIOD] += 0.2e-9
    assert measure.response_gap(t, response(t), fine, other) == pytest.approx(20, rel=1e-3)
    assert measure.response_gap(fine, other, t, response(t)) > 0


@pytest.mark.parametrize("t_a, a, t_b, b", [
    ([0, 1e-8, 2e-8], [1e-9, np.nan, 0], [0, 1e-8, 2e-8], [1e-9, 0, 0]),
    ([0, 1e-8, 2e-8], [1e-9, 0], [0, 1e-8, 2e-8], [1e-9, 0, 0]),
    ([0, 1e-8, 2e-8], [0, 0, 0], [0, 1e-8, 2e-8], [1e-9, 0, 0]),
    ([0, 1e-8, 2e-8], [1e-9, 0, 0], [3e-8, 4e-8], [1e-9, 0]),
    ([0, 2e-8, 1e-8], [1e-9, 0, 0], [0, 1e-8, 2e-8], [1e-9, 0, 0]),
    ([], [], [0, 1e-8], [1e-9, 0]),
])
def test_gap_refuses_garbled_input(t_a, a, t_b, b):
    with pytest.raises(ValueError):
        measure.response_gap(t_a, a, t_b, b)


# start of the transistor runs

def test_start_enables_the_pump_well_before_the_step():
    edge = 27e-9
    falls, enable, anchor = start(edge, 1e-9)
    assert anchor == pytest.approx(edge + (LEAD_CYCLES + 1) * PERIOD)
    assert falls[-1] + EDGE / 2 == pytest.approx(anchor - 1e-9)
    assert anchor - enable >= 100e-9
    assert falls[0] < enable < falls[1]


def test_start_clears_the_detector_then_falls_with_div():
    edge = 27e-9
    falls, _, _ = start(edge, 1e-9)
    assert falls[0] - edge == pytest.approx(PERIOD / 4)
    aligned = np.array(falls[1:-1]) + EDGE / 2
    assert np.allclose((aligned - edge) / PERIOD, np.arange(1, LEAD_CYCLES + 1))


def test_start_leads_by_the_error_given():
    one = start(27e-9, 1e-9)[0][-1]
    two = start(27e-9, 2e-9)[0][-1]
    assert one - two == pytest.approx(1e-9)


def test_start_with_fewer_lead_cycles():
    edge = 17e-9
    falls, enable, anchor = start(edge, 50e-12, lead=3)
    assert anchor == pytest.approx(edge + 4 * PERIOD)
    assert len(falls) == 5
    assert falls[-1] + EDGE / 2 == pytest.approx(anchor - 50e-12)
    assert falls[0] < enable < falls[1]


def test_locked_start_crosses_with_div_then_leads():
    edges = [7.6e-9, 17.64e-9]
    falls, anchor = locked_start(edges, 3, 50e-12)
    crossings = np.array(falls) + EDGE / 2
    assert np.allclose(crossings[:3], [7.6e-9, 17.64e-9, 27.64e-9])
    assert anchor == pytest.approx(37.64e-9)
    assert crossings[-1] == pytest.approx(anchor - 50e-12)


def test_locked_start_lead_has_its_sign():
    early = locked_start([7.6e-9, 17.64e-9], 3, 50e-12)[0][-1]
    late = locked_start([7.6e-9, 17.64e-9], 3, -50e-12)[0][-1]
    assert late - early == pytest.approx(100e-12)

# div's count over the transistor run

def div_train(cycles=10, begin=40e-9, period=PERIOD, jitter=0.0):
    return begin + period * np.arange(cycles) + jitter * (-1) ** np.arange(cycles)


def test_count_of_ten_regular_edges():
    assert measure.regular_count(div_train(), 35e-9, 10, PERIOD, 50e-12)


def test_count_within_its_tolerance():
    assert measure.regular_count(div_train(jitter=20e-12), 35e-9, 10, PERIOD, 50e-12)
    assert not measure.regular_count(div_train(jitter=30e-12), 35e-9, 10, PERIOD, 50e-12)


def test_count_misses_a_slip_of_one_count_of_32():
    edges = div_train()
    edges[5:] += PERIOD / 32
    assert not measure.regular_count(edges, 35e-9, 10, PERIOD, 50e-12)
    edges = div_train()
    edges[5:] -= PERIOD / 32
    assert not measure.regular_count(edges, 35e-9, 10, PERIOD, 50e-12)


def test_count_misses_a_divider_at_half_or_twice_the_ratio():
    assert not measure.regular_count(div_train(20, period=PERIOD / 2), 35e-9, 10, PERIOD, 50e-12)
    assert not measure.regular_count(div_train(5, period=2 * PERIOD), 35e-9, 10, PERIOD, 50e-12)


def test_count_misses_a_missing_or_extra_edge():
    assert not measure.regular_count(div_train(9), 35e-9, 10, PERIOD, 50e-12)
    extra = np.sort(np.append(div_train(), 40e-9 + 4.5 * PERIOD))
    assert not measure.regular_count(extra, 35e-9, 10, PERIOD, 50e-12)


@pytest.mark.parametrize("times, count, period, tolerance", [
    ([], 10, PERIOD, 50e-12),
    ([40e-9, np.nan, 60e-9], 10, PERIOD, 50e-12),
    ([60e-9, 50e-9, 40e-9], 10, PERIOD, 50e-12),
    ([40e-9, 50e-9], 1, PERIOD, 50e-12),
    ([40e-9, 50e-9], 10, -PERIOD, 50e-12),
    ([40e-9, 50e-9], 10, PERIOD, PERIOD),
])
def test_count_refuses_garbled_input(times, count, period, tolerance):
    with pytest.raises(ValueError):
        measure.regular_count(times, 35e-9, count, period, tolerance)


# vctrl's correction over the transistor run

def test_change_of_a_falling_ramp():
    t = np.linspace(0, 100e-9, 1001)
    v = 0.9 - 30e3 * t
    assert measure.change(t, v, 10e-9, 90e-9) == pytest.approx(-2.4e-3, rel=1e-9)


def test_change_keeps_its_sign_and_size():
    t = np.linspace(0, 100e-9, 1001)
    assert measure.change(t, 0.9 + 30e3 * t, 10e-9, 90e-9) == pytest.approx(2.4e-3, rel=1e-9)
    assert measure.change(t, 0.9 - 60e3 * t, 10e-9, 90e-9) == pytest.approx(2 * -2.4e-3, rel=1e-9)


def test_change_reads_between_samples():
    assert measure.change([0, 10e-9], [0.9, 0.8], 2.5e-9, 7.5e-9) == pytest.approx(-0.05, rel=1e-9)


@pytest.mark.parametrize("t, v, start, stop", [
    ([0, 1e-9, 2e-9], [0.9, np.nan, 0.9], 0, 2e-9),
    ([0, 1e-9, 2e-9], [0.9, 0.9], 0, 2e-9),
    ([0, 2e-9, 1e-9], [0.9, 0.9, 0.9], 0, 2e-9),
    ([0, 1e-9, 2e-9], [0.9, 0.9, 0.9], 1e-9, 3e-9),
    ([0, 1e-9, 2e-9], [0.9, 0.9, 0.9], 2e-9, 1e-9),
])
def test_change_refuses_garbled_input(t, v, start, stop):
    with pytest.raises(ValueError):
        measure.change(t, v, start, stop)


# settled oscillator's snapshot

def settled_tank(stop=40e-9, frequency=3.2e9):
    t = np.arange(0, stop, 6.25e-12)
    phase = 2 * np.pi * frequency * t
    return {
        "time": t,
        "v(outp)": 0.97 + 0.67 * np.sin(phase),
        "v(outn)": 0.97 - 0.67 * np.sin(phase),
        "v(vtune)": np.full(t.size, 0.96),
        "v(xvco.gbp)": 0.18 + 0.5 * np.sin(phase),
        "v(xvco.gbn)": 0.18 - 0.5 * np.sin(phase),
        "v(xvco.vgb)": np.full(t.size, 0.19),
    }


def test_snapshot_at_a_falling_zero_crossing():
    values, means, frequency = snapshot(settled_tank(), 40e-9)
    assert frequency == pytest.approx(3.2e9, rel=1e-5)
    assert values["outp"] - values["outn"] == pytest.approx(0, abs=1e-3)
    assert values["xvco.gbp"] == pytest.approx(0.18, abs=1e-3)
    assert values["xvco.vgb"] == pytest.approx(0.19)
    assert values["vtune"] == pytest.approx(0.96)
    assert means["outp"] == pytest.approx(0.97, abs=0.01)
    assert means["xvco.gbp"] == pytest.approx(0.18, abs=0.01)


def test_snapshot_tells_frequencies_apart():
    _, _, frequency = snapshot(settled_tank(frequency=1.6e9), 40e-9)
    assert frequency == pytest.approx(1.6e9, rel=1e-5)


def test_snapshot_of_a_dead_tank_fails():
    data = settled_tank()
    data["v(outp)"] = np.full(data["time"].size, 0.97)
    data["v(outn)"] = np.full(data["time"].size, 0.97)
    with pytest.raises((SimulationError, ValueError)):
        snapshot(data, 40e-9)


# Setup files of the loop's decks

def setup_values(path):
    """{name: text} of the .param and .csparam lines of a setup file."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in (".param", ".csparam"):
            name, value = words[1].split("=")
            found[name] = value
    return found


def context(tmp_path):
    return {"vdd": 1.8, "header": str(tmp_path / "header.spice"), "netlist": str(tmp_path / "cells.spice"),
            "dir": tmp_path}


def test_loop_setup_holds_the_band_and_the_run(tmp_path):
    point = {"code": 8, "presets": {"xpll.vctrl": 0.912346, "xpll.outp": 1.0352}}
    text = loopdeck.deck(context(tmp_path), point, [11.3468e-9, 21.35547e-9], None, 130.83051e-9,
                         "v(div) v(ref)", 12.5e-12)
    values = setup_values(tmp_path / "loop_setup.spice")
    # code 8 sets b3 alone
    assert [values[f"b{bit}"] for bit in range(4)] == ["0", "0", "0", "1.8"]
    assert float(values["tstep"]) == pytest.approx(12.5e-12)
    assert float(values["tstop"]) == pytest.approx(130.8305e-9)
    assert "blocks/pll.sp" in (tmp_path / "loop_setup.spice").read_text()
    # the bench's own lines: every digit of the stop, and the saved vectors
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("tran ")] == ["tran 1.25e-11 1.308305e-07 0 1.25e-11"]
    assert [line for line in lines if line.startswith(("save ", "wrdata "))] == \
        ["save v(div) v(ref)", "wrdata loop.dat v(div) v(ref)"]
    presets = (tmp_path / "loop_presets.spice").read_text().splitlines()
    assert presets == [".ic", "+ v(xpll.vctrl)=0.91235", "+ v(xpll.outp)=1.03520"]
    assert (tmp_path / "loop_enable.spice").read_text() == "vcp cp_s 0 1.8\n"
    ref = (tmp_path / "loop_ref.spice").read_text().splitlines()
    assert ref[0] == "vref refs 0 pwl("
    # ref is high until its first edge, which falls over EDGE
    corners = [tuple(float(v) for v in line[1:].split()) for line in ref[1:-1]]
    assert corners[:3] == [(0.0, 1.8), pytest.approx((11.3468e-9, 1.8)), pytest.approx((11.3468e-9 + EDGE, 0.0))]


def test_loop_enable_rises_after_its_time(tmp_path):
    point = {"code": 9, "presets": {"xpll.vctrl": 0.9}}
    loopdeck.deck(context(tmp_path), point, [], 1.0, 22e-9, "v(div)")
    assert (tmp_path / "loop_ref.spice").read_text() == "vref refs 0 1.8\n"
    enable = (tmp_path / "loop_enable.spice").read_text().split("pwl(")[1].rstrip(")\n").split()
    assert [float(v) for v in enable] == pytest.approx([0, 0, 1.0, 0, 1.0 + 100e-12, 1.8])
    assert float(setup_values(tmp_path / "loop_setup.spice")["tstep"]) == pytest.approx(loopdeck.STEP)


def test_settle_setup_starts_the_tank_either_side_of_its_common_mode(tmp_path):
    text = loopdeck.settle_deck(context(tmp_path), 1, 0.912346, 0.97, 0.1706, 40e-9)
    values = setup_values(tmp_path / "loop_settle_setup.spice")
    assert [values[f"b{bit}"] for bit in range(4)] == ["1.8", "0", "0", "0"]
    assert values["vctrl"] == "0.91235"
    assert float(values["outp_ic"]) == pytest.approx(0.97 + loopdeck.KICK)
    assert float(values["outn_ic"]) == pytest.approx(0.97 - loopdeck.KICK)
    assert values["gates_ic"] == "0.1706"
    assert float(values["tstop"]) == pytest.approx(40e-9)
    assert ".include loop_settle_setup.spice" in text.splitlines()


def test_decks_without_a_folder_write_nothing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    ctx = {"vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}
    loopdeck.deck(ctx, {"code": 9, "presets": {}}, [20e-9], None, 72.6e-9, "i(vdd)")
    loopdeck.settle_deck(ctx, 9, 0.9, 0.97, 0.17, 40e-9)
    assert list(tmp_path.iterdir()) == []

