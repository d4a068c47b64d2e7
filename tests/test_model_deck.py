"""Tests of the behavioural loop's parameters, its deck and two short runs of it."""

import numpy as np
import pytest

from benches import model as bench
from liplcsynth import bandtable, loopgain, measure, model
from liplcsynth.spice import SimulationError, read_wrdata, run

VDD = 1.8


def typical_fit():
    """Block figures of the typical corner, typed in from one model bench run (schematic)."""
    a = tuple(0.075492 + 0.0024915 * code for code in range(16))
    table = bandtable.Table(0.9, a, (0.011892, 0.003269, -0.008555), (0.000167, 0.000032, -0.000412),
                            8.0, -0.3, 0.3)
    return {
        "corner": "tt", "vdd": VDD, "fref": 100e6, "code": 9, "table": table, "points": [], "fit_error": 0.0,
        "pump": [{"vctrl": 0.6, "up": 50.50e-6, "dn": 50.42e-6}, {"vctrl": 1.2, "up": 50.52e-6, "dn": 50.39e-6}],
        "detector": {"snk": 185.5e-12, "snk_delay": 285e-12, "src": 195e-12, "src_delay": 288e-12,
                     "charge": -0.08e-15},
        "divider": {"cml": 83e-12, "conv": 160e-12, "tspc": 362e-12, "divq": 0.2415},
        "follower": {"offset": 0.0, "gain": 0.996, "pole": 33e6},
        "filter": {"r": 47.5e3, "c1": 7.72e-12, "c2": 0.25e-12, "g": 0.0, "cb": 35e-15, "fb": 19e6, "fit_error": 0.0},
        "hold": {"voltage": 0.902, "resistance": 6.8e3},
        "doublet": {"share": 0.12, "slope": 0.05, "tau": 2e-6, "ends": []},
    }


# Parameters and deck text

def test_pulse_widths_keep_the_sum_and_give_the_charge():
    det = {"snk": 180e-12, "src": 200e-12, "charge": 1e-15}
    up, dn = model.pulse_widths(det, 50e-6, 50e-6)
    assert up + dn == pytest.approx(380e-12)
    assert dn - up == pytest.approx(20e-12)
    up, dn = model.pulse_widths(dict(det, charge=-1e-15), 50e-6, 50e-6)
    assert up - dn == pytest.approx(20e-12)


def test_pulse_widths_balance_unequal_currents():
    up, dn = model.pulse_widths({"snk": 190e-12, "src": 190e-12, "charge": 0.0}, 40e-6, 60e-6)
    assert 40e-6 * up == pytest.approx(60e-6 * dn)


def test_parameters_fill_every_line_of_the_deck():
    values = model.parameters(typical_fit(), 98e6, 40e-12, 0.0)
    text = model.set_parameters(model.DECK.read_text(), values)
    assert ".param vdd=1.8 fref=98000000 " in text
    assert values["t_up_reset"] > 0 and values["t_dn_reset"] > 0
    assert values["i_up"] == pytest.approx(50.51e-6)


def test_missing_or_doubled_parameter_fails():
    with pytest.raises(ValueError):
        model.set_parameters(".param vdd=1.8\n", {"fref": 1e8})
    with pytest.raises(ValueError):
        model.set_parameters(".param vdd=1.8\n.param vdd=1.9\n", {"vdd": 1.8})


def test_missing_path_fails():
    with pytest.raises(ValueError):
        model.set_paths("* nothing here\n", {"osdi": "/tmp/vco.osdi"})


def test_negative_reset_delay_fails():
    fit = typical_fit()
    fit["detector"] = dict(fit["detector"], snk=1e-12, src=1e-12)
    with pytest.raises(ValueError):
        model.parameters(fit, 100e6, 40e-12, 0.0)


# Loop gain over the bands

def test_operating_points_against_the_loop_gain():
    fit = typical_fit()
    points = model.operating_points(fit, 100e6)
    assert {p["code"] for p in points} == set(bandtable.reaching(fit["table"], 0.6, 1.2))
    one = points[0]
    share = 0.12 + 0.05 * (model.vtune_of(fit, one["vctrl"]) - 0.9)
    assert one["share"] == pytest.approx(share)
    loop = loopgain.Loop(one["icp"], one["kvco"], 47.5e3, 7.72e-12, 0.25e-12, 32, 100e6, 33e6, cb=35e-15, fb=19e6,
                         share=share, tau=2e-6)
    assert one["bw"] == pytest.approx(loopgain.crossover_frequency(loop))
    # the weaker current sets the gain
    assert one["icp"] == pytest.approx(model.pump_current(fit, "dn", one["vctrl"]))
    low, high, margin = loopgain.worst(points)
    assert 1.2e6 < low["bw"] < high["bw"] < 3e6 and margin["pm"] > 55
    # the doublet lowers every crossover
    plain = model.operating_points(dict(fit, doublet=dict(fit["doublet"], share=0.0, slope=0.0)), 100e6)
    assert all(0.85 < p["bw"] / q["bw"] < 0.95 for p, q in zip(points, plain))


def test_doublet_line_through_the_two_ends_in_either_order():
    low = {"vtune": 0.6, "share": 0.10, "tau": 1e-6}
    high = {"vtune": 1.2, "share": 0.13, "tau": 3e-6}
    for gates in ([low, high], [high, low]):
        line = model.doublet_line(gates, 0.9)
        assert line["share"] == pytest.approx(0.115)
        assert line["slope"] == pytest.approx(0.05)
        assert line["tau"] == pytest.approx(2e-6)
    one = model.doublet_line([high], 0.9)
    assert (one["share"], one["slope"], one["tau"]) == (0.13, 0.0, 3e-6)
    for garbled in ([], [low, low], [low, high, high]):
        with pytest.raises(ValueError):
            model.doublet_line(garbled, 0.9)


def test_share_is_held_inside_its_range():
    fit = typical_fit()
    assert model.share_at(fit, 0.9) == pytest.approx(0.12)
    assert model.share_at(fit, 1.5) == pytest.approx(0.15)
    fit["doublet"] = dict(fit["doublet"], slope=-1.0)
    assert model.share_at(fit, 1.5) == 0.0


def test_no_band_reaching_fails():
    fit = typical_fit()
    fit["table"] = bandtable.Table(0.9, tuple([0.3] * 16), (0.01, 0, 0), (0, 0, 0), 8.0, -0.3, 0.3)
    with pytest.raises(ValueError):
        model.operating_points(fit, 100e6)


def test_reference_frequency(monkeypatch):
    monkeypatch.setenv("SIGNOFF_FREF", "98e6")
    assert bench.reference_frequency() == 98e6
    monkeypatch.delenv("SIGNOFF_FREF")
    with pytest.raises(ValueError):
        bench.reference_frequency()
    for garbled in ("", "98", "ninety-eight"):
        monkeypatch.setenv("SIGNOFF_FREF", garbled)
        with pytest.raises(ValueError):
            bench.reference_frequency()


# Short runs of the deck

def test_oscillator_and_dividers_divide_the_table_frequency(tmp_path):
    fit = typical_fit()
    paths = model.compile_model(tmp_path, logic=False)
    deck = model.step_deck(fit, 100e6, paths, 9, 1.0, [], 1.0, 300e-9)
    deck = deck.replace("save v(ref) v(div) v(xpll.vctrl)", "save v(div) v(divq)")
    deck = deck.replace("wrdata step.dat v(ref) v(div) v(xpll.vctrl)", "wrdata step.dat v(div) v(divq)")
    run(deck, tmp_path, "free")
    data = read_wrdata(tmp_path / "step.dat")
    t = data["time"]
    f_div = measure.frequency(t, VDD - data["v(div)"], VDD / 2, start=50e-9)
    expected = float(bandtable.frequency(fit["table"], 9, model.vtune_of(fit, 1.0))) / 32
    assert f_div == pytest.approx(expected, rel=2e-5)
    div = measure.edges(t, data["v(div)"], VDD, rising=False)
    divq = measure.edges(t, data["v(divq)"], VDD, rising=False)
    lag = measure.phase_offset(div[2:-2], divq)
    # divq falls a quarter period after div, less the last stage's delay
    assert np.mean(lag) * f_div == pytest.approx(0.25 - 362e-12 / 3 * f_div, abs=0.002)


def test_oscillator_doublet_gives_the_fast_gain_and_leaks_off(tmp_path):
    # vtune steps by 20 mV: right after, the frequency moves by (1 - share) of its settled
    # change, and after many tau by all of it
    fit = typical_fit()
    fit["doublet"] = {"share": 0.2, "slope": 0.0, "tau": 100e-9, "ends": []}
    paths = model.compile_model(tmp_path, logic=False)
    deck = model.step_deck(fit, 100e6, paths, 9, 1.0, [], 1.0, 1.2e-6)
    step = ".global follow_step\nvfollow_step follow_step 0 pwl(0 0 200n 0 201n 0.02)"
    deck = deck.replace("vdd vdd 0", step + "\nvdd vdd 0", 1)
    deck = deck.replace("save v(ref) v(div) v(xpll.vctrl)", "save v(div)")
    deck = deck.replace("wrdata step.dat v(ref) v(div) v(xpll.vctrl)", "wrdata step.dat v(div)")
    text = (tmp_path / "loop.sp")
    loop = model.LOOP.read_text().replace("bfollow follow vss v = {vdd / 2 + fol_offset}",
                                          "bfollow follow vss v = v(follow_step) + {vdd / 2 + fol_offset}")
    assert loop != model.LOOP.read_text()
    text.write_text(loop)
    deck = deck.replace(f".include {paths['loop']}", f".include {text}")
    run(deck, tmp_path, "doublet")
    data = read_wrdata(tmp_path / "step.dat")
    t, div = data["time"], VDD - data["v(div)"]
    before = measure.frequency(t[t < 195e-9], div[t < 195e-9], VDD / 2, start=50e-9)
    early = measure.frequency(t[(t > 205e-9) & (t < 260e-9)], div[(t > 205e-9) & (t < 260e-9)], VDD / 2)
    late = measure.frequency(t[t > 1e-6], div[t > 1e-6], VDD / 2)
    settled = late - before
    assert settled == pytest.approx(32 ** -1 * 0.02 * 0.996 * float(bandtable.kvco(fit["table"], 9, 1.0)), rel=0.03)
    # 0.8 of it right after the step, and a little more by the window's middle
    assert 0.80 < (early - before) / settled < 0.87


def test_step_is_corrected_with_the_right_sign(tmp_path):
    fit = typical_fit()
    ctx = {"corner": "tt", "dir": tmp_path, "header": tmp_path / "none", "netlist": tmp_path / "none"}
    vtune = bandtable.lock_point(fit["table"], 9, 3.2e9, 0.6, 1.2)
    times, offsets = model.model_step(ctx, fit, 9, vtune, 1e-9, 400e-9)
    assert times[0] == 0 and offsets[0] == pytest.approx(1e-9, abs=5e-12)
    # div lags by 1 ns and the loop pulls it in: the offset shrinks
    assert offsets[10] < 0.7e-9
    assert np.all(np.diff(offsets[:10]) < 0)


def test_compile_failure_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "VERILOG_A", tmp_path / "missing.va")
    with pytest.raises(SimulationError):
        model.compile_model(tmp_path, logic=False)


def test_lock_check_uses_the_decks_stop_level():
    stops = [line for line in model.DECK.read_text().splitlines() if line.startswith("stop when")]
    assert stops == [f"stop when v(lock) > {model.LOCK_LEVEL}"]


def test_lock_at_ff_is_read_from_the_stop_level(tmp_path, monkeypatch):
    # at ff lock's first step above the stop level can still be under vdd/2
    log = "\n".join(["time[last] = 1.268636e-05", "v(lock)[last] = 9.160035e-01", "v(b0)[last] = 1.89",
                     "v(b1)[last] = 0", "v(b2)[last] = 1.89", "v(b3)[last] = 0", "v(xpll.vctrl)[last] = 1.02"])
    monkeypatch.setattr(model, "run", lambda deck, workdir, name, timeout=0: log)
    monkeypatch.setattr(model, "compile_model", lambda workdir, logic=True: {"osdi": "vco.osdi", "vvp": "x.vvp"})
    monkeypatch.setattr(model, "set_paths", lambda deck, paths: deck)
    fit = typical_fit()
    fit["vdd"] = 1.89
    ctx = {"corner": "ff", "dir": tmp_path, "header": tmp_path / "none", "netlist": tmp_path / "none"}
    found = model.lock_time(ctx, fit, 102e6)
    assert found["code"] == 5
    assert found["lock"] == pytest.approx(1.268636e-05 - model.RELEASE)


def test_no_lock_when_the_run_reaches_its_end(tmp_path, monkeypatch):
    log = "\n".join(["time[last] = 3e-05", "v(lock)[last] = 0", "v(b0)[last] = 0", "v(b1)[last] = 0",
                     "v(b2)[last] = 0", "v(b3)[last] = 0", "v(xpll.vctrl)[last] = 0.9"])
    monkeypatch.setattr(model, "run", lambda deck, workdir, name, timeout=0: log)
    monkeypatch.setattr(model, "compile_model", lambda workdir, logic=True: {"osdi": "vco.osdi", "vvp": "x.vvp"})
    monkeypatch.setattr(model, "set_paths", lambda deck, paths: deck)
    ctx = {"corner": "tt", "dir": tmp_path, "header": tmp_path / "none", "netlist": tmp_path / "none"}
    with pytest.raises(SimulationError):
        model.lock_time(ctx, typical_fit(), 100e6)


# Start-up settling

def test_first_edge_phase_of_the_decks_reference():
    # ref rises at whole periods, so 100 ns is 9.8 periods at 98 MHz and 10.2 at 102 MHz
    assert model.first_edge_phase(100e-9, 98e6) == pytest.approx(0.2)
    assert model.first_edge_phase(100e-9, 102e6) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        model.first_edge_phase(100e-9, 0.0)


def test_start_parameters_are_timed_from_the_release():
    settling = {"fraction": -2e-4, "tau": 1.5e-6, "after_release": 1.8e-6}
    values = model.start_parameters(settling)
    assert values == {"osc_start_error": -2e-4, "osc_start_time": pytest.approx(model.RELEASE + 1.8e-6),
                      "osc_start_tau": 1.5e-6}
    for garbled in (dict(settling, tau=0.0), dict(settling, fraction=np.nan), dict(settling, after_release=-1e-9)):
        with pytest.raises(ValueError):
            model.start_parameters(garbled)


def test_settling_goes_on_the_decks_one_instance():
    text = model.set_instance(model.DECK.read_text(), {"osc_start_error": 1e-4, "osc_start_tau": 2e-6})
    lines = [line for line in text.splitlines() if line.endswith("pll_model osc_start_error=0.0001 osc_start_tau=2e-06")]
    assert len(lines) == 1 and lines[0].startswith("xpll ")
    with pytest.raises(ValueError):
        model.set_instance("* no instance\n", {"osc_start_error": 1e-4})
    with pytest.raises(ValueError):
        model.set_instance("xa a b pll_model\nxb a b pll_model\n", {"osc_start_error": 1e-4})


def test_oscillator_start_settling_is_held_then_decays(tmp_path):
    # +1e-3 held until 300 ns, then decaying with 150 ns; each span's mean frequency
    # against the run's end gives the mean of the error over it
    fit = typical_fit()
    fit["doublet"] = dict(fit["doublet"], share=0.0, slope=0.0)
    paths = model.compile_model(tmp_path, logic=False)
    deck = model.step_deck(fit, 100e6, paths, 9, 1.0, [], 1.0, 1.3e-6)
    deck = model.set_instance(deck, {"osc_start_error": 1e-3, "osc_start_time": 300e-9, "osc_start_tau": 150e-9})
    deck = deck.replace("save v(ref) v(div) v(xpll.vctrl)", "save v(div)")
    deck = deck.replace("wrdata step.dat v(ref) v(div) v(xpll.vctrl)", "wrdata step.dat v(div)")
    run(deck, tmp_path, "settling")
    data = read_wrdata(tmp_path / "step.dat")
    edges = measure.edges(data["time"], data["v(div)"], VDD, rising=False)

    def mean_error(start, end):
        inside = edges[(edges > start) & (edges < end)]
        span = np.linspace(inside[0], inside[-1], 20001)
        error = 1e-3 * np.exp(-np.maximum(span - 300e-9, 0) / 150e-9)
        return (inside.size - 1) / (inside[-1] - inside[0]), float(np.mean(error))

    settled, late = mean_error(1.0e-6, 1.3e-6)
    for start, end in ((50e-9, 290e-9), (300e-9, 550e-9), (550e-9, 900e-9)):
        frequency, expected = mean_error(start, end)
        assert frequency / settled - 1 == pytest.approx(expected - late, abs=2e-5)
    assert mean_error(50e-9, 290e-9)[0] / settled - 1 == pytest.approx(1e-3, abs=3e-5)


# Re-trim under a slow drift

def retrim_waves(low=0.63, high=1.0, relock=True, retrim=True):
    """A made-up re-trim run at 1.71 V: search, lock on code 7 at 14 us, vctrl ramping to low
    with a visit to high on the way, a step to code 6 at 30 us and lock again from 33 us."""
    vdd = 1.71
    t = np.arange(0, 48e-6, 2e-9)
    hold = np.where((t > 0.2e-6) & (t < 11e-6), vdd, 0.0)
    lock = np.where(t >= 14e-6, vdd, 0.0)
    vctrl = np.where(t < 13e-6, 0.5, 0.70)
    vctrl = np.where((t > 16e-6) & (t < 17e-6), high, vctrl)
    vctrl = np.where(t >= 20e-6, 0.70 + (low - 0.70) * np.clip((t - 20e-6) / 10e-6, 0, 1), vctrl)
    code = np.where(t > 0.2e-6, 7, 8)
    if retrim:
        code = np.where(t >= 30e-6, 6, code)
        lock = np.where((t >= 30e-6) & (t < 33e-6), 0.0, lock)
        vctrl = np.where(t >= 30e-6, low + (0.85 - low) * np.clip((t - 30e-6) / 2e-6, 0, 1), vctrl)
        if not relock:
            lock = np.where(t >= 30e-6, 0.0, lock)
    # vc_lo from 29.3 us, 70 cycles of 100 MHz before the step, and a short blip before it
    vc_lo = np.where(((t >= 29.3e-6) & (t < 30.02e-6)) | ((t >= 28e-6) & (t < 28.1e-6)), vdd, 0.0)
    vc_hi = np.where((t > 16e-6) & (t < 17e-6), vdd, 0.0)
    waves = {"v(lock)": lock, "v(hold)": hold, "v(xpll.vctrl)": vctrl, "v(vc_lo)": vc_lo, "v(vc_hi)": vc_hi}
    for bit in range(4):
        waves[f"v(b{bit})"] = np.where((code >> bit) & 1, vdd, 0.0)
    return t, waves


def test_retrim_figures_of_a_known_run():
    t, waves = retrim_waves()
    found = model.retrim_figures(t, waves, 1.71, (0.55, 0.5), 100e6)
    assert found["lock_us"] == pytest.approx(13.9, abs=0.01)
    assert found["code_locked"] == 7 and found["code_final"] == 6
    assert found["vctrl_locked_v"] == pytest.approx(0.70, abs=1e-4)
    assert found["retrim_events"] == 1 and found["relocked"] == 1 and found["searches"] == 0
    assert found["retrim_us"] == pytest.approx(30.0, abs=0.01)
    assert found["vctrl_at_retrim_v"] == pytest.approx(0.63, abs=1e-4)
    assert found["flag_cycles"] == pytest.approx(70, abs=0.3)
    assert found["vctrl_at_flag_v"] == pytest.approx(0.70 - 0.07 * 9.3 / 10, abs=1e-4)
    assert found["vctrl_final_v"] == pytest.approx(0.85)
    assert found["margin_final_v"] == pytest.approx(0.30)
    # the search's 0.5 V before the first lock does not count
    assert found["margin_least_v"] == pytest.approx(0.08, abs=1e-4)


def test_retrim_figures_average_the_ripple_over_a_cycle():
    t, waves = retrim_waves()
    # a 20 mV spike in the first 2 ns of every 10 ns cycle, all through the run
    spikes = np.where(np.round(t / 2e-9) % 5 == 0, -0.02, 0.0)
    waves["v(xpll.vctrl)"] = waves["v(xpll.vctrl)"] + spikes
    found = model.retrim_figures(t, waves, 1.71, (0.55, 0.5), 100e6)
    # the spikes' cycle mean, 4 mV, is all that is left
    assert found["margin_least_v"] == pytest.approx(0.08 - 0.004, abs=0.0015)
    assert found["vctrl_final_v"] == pytest.approx(0.85 - 0.004, abs=0.0015)


def test_cycle_mean_of_a_ramp_and_a_square():
    t = np.linspace(0, 1e-6, 5001)
    assert np.allclose(model.cycle_mean(t, 2e6 * t, 1e-8)[100:-100], 2e6 * t[100:-100], atol=1e-9)
    square = np.where(np.floor(t / 5e-9) % 2 == 0, 1.0, 0.0)
    assert np.allclose(model.cycle_mean(t, square, 1e-8)[100:-100], 0.5, atol=0.02)
    with pytest.raises(ValueError):
        model.cycle_mean(t[:10], square[:10], 1e-8)


def test_retrim_figures_take_the_nearer_edge_either_way():
    t, waves = retrim_waves(low=0.60, high=1.15)
    assert model.retrim_figures(t, waves, 1.71, (0.55, 0.5), 100e6)["margin_least_v"] == pytest.approx(0.05, abs=1e-4)
    t, waves = retrim_waves(low=0.65, high=1.19)
    assert model.retrim_figures(t, waves, 1.71, (0.55, 0.5), 100e6)["margin_least_v"] == pytest.approx(0.02, abs=1e-4)


def test_retrim_figures_without_a_second_lock_or_a_step():
    t, waves = retrim_waves(relock=False)
    found = model.retrim_figures(t, waves, 1.71, (0.55, 0.5), 100e6)
    assert found["retrim_events"] == 1 and found["relocked"] == 0
    t, waves = retrim_waves(retrim=False)
    found = model.retrim_figures(t, waves, 1.71, (0.55, 0.5), 100e6)
    assert found["retrim_events"] == 0 and found["relocked"] == 1 and found["code_final"] == 7
    assert np.isnan(found["flag_cycles"])
    # lock lost at the end without a re-trim
    waves["v(lock)"] = np.where(t > 40e-6, 0.0, waves["v(lock)"])
    assert model.retrim_figures(t, waves, 1.71, (0.55, 0.5), 100e6)["relocked"] == 0


def test_retrim_figures_of_garbled_runs_fail():
    t, waves = retrim_waves()
    with pytest.raises(SimulationError):
        model.retrim_figures(t, dict(waves, **{"v(lock)": np.zeros(t.size)}), 1.71, (0.55, 0.5), 100e6)
    with pytest.raises(ValueError):
        model.retrim_figures(t, dict(waves, **{"v(xpll.vctrl)": np.full(t.size, np.nan)}), 1.71, (0.55, 0.5),
                             100e6)
    with pytest.raises(ValueError):
        model.retrim_figures(t[:-1], waves, 1.71, (0.55, 0.5), 100e6)
    with pytest.raises(ValueError):
        model.retrim_figures(t, waves, 1.71, (0.55, 0.5), 100e6, start=60e-6)
    with pytest.raises(KeyError):
        model.retrim_figures(t, {k: v for k, v in waves.items() if k != "v(hold)"}, 1.71, (0.55, 0.5), 100e6)


def test_retrim_deck_sets_the_drift_the_trip_points_and_the_written_nodes():
    fit = dict(typical_fit(), vdd=1.71)
    paths = {"loop": "/tmp/loop.sp", "osdi": "/tmp/vco.osdi", "logic": "/tmp/pll_ctrl.vvp"}
    deck = model.retrim_deck(fit, 101e6, paths, (0.6213, 1.1388), -0.0123)
    assert "pll_model osc_drift_error=-0.0123 osc_drift_start=2e-05 osc_drift_time=2e-05" in deck
    assert " win_lo=0.6213 " in deck and " win_hi=0.5712" in deck and "t_stop=4.8e-05" in deck
    assert ".tran 2e-09 {t_stop} 0 {osc_tstep}" in deck and "stop when" not in deck
    assert "pre_osdi /tmp/vco.osdi" in deck and "sim_args=[\"/tmp/pll_ctrl.vvp\"]" in deck
    assert "wrdata retrim.dat " + " ".join(model.RETRIM_NODES) in deck
    with pytest.raises(ValueError):
        model.retrim_deck(fit, 101e6, paths, (1.1388, 0.6213), -0.0123)


def test_drift_error_moves_the_lock_point():
    table = typical_fit()["table"]
    target = float(bandtable.frequency(table, 9, 0.80))
    error = model.drift_error(table, 9, 0.62, target)
    # the tank runs slower, so vtune must fall to hold the target
    assert error < 0
    assert float(bandtable.frequency(table, 9, 0.62)) * (1 + error) == pytest.approx(target, rel=1e-12)
    with pytest.raises(ValueError):
        model.drift_error(table, 9, 0.62, np.nan)


def test_oscillator_drift_ramps_its_frequency(tmp_path):
    # -1e-3 ramped in from 300 ns over 300 ns: flat before, half way by 450 ns, whole after
    fit = typical_fit()
    fit["doublet"] = dict(fit["doublet"], share=0.0, slope=0.0)
    paths = model.compile_model(tmp_path, logic=False)
    deck = model.step_deck(fit, 100e6, paths, 9, 1.0, [], 1.0, 1.0e-6)
    deck = model.set_instance(deck, {"osc_drift_error": -1e-3, "osc_drift_start": 300e-9, "osc_drift_time": 300e-9})
    deck = deck.replace("save v(ref) v(div) v(xpll.vctrl)", "save v(div)")
    deck = deck.replace("wrdata step.dat v(ref) v(div) v(xpll.vctrl)", "wrdata step.dat v(div)")
    run(deck, tmp_path, "drift")
    data = read_wrdata(tmp_path / "step.dat")
    edges = measure.edges(data["time"], data["v(div)"], VDD, rising=False)

    def rate(start, end):
        inside = edges[(edges > start) & (edges < end)]
        return (inside.size - 1) / (inside[-1] - inside[0])

    before = rate(50e-9, 290e-9)
    assert rate(400e-9, 500e-9) / before - 1 == pytest.approx(-0.5e-3, abs=0.1e-3)
    assert rate(650e-9, 1.0e-6) / before - 1 == pytest.approx(-1e-3, abs=2e-5)
