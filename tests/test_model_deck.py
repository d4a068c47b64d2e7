"""Tests of the behavioural loop's parameters, its deck and two short runs of it."""

import re

import numpy as np
import pytest

from benches import model as bench
from liplcsynth import bandtable, loopgain, measure, model, startup
from liplcsynth.spice import ROOT, SimulationError, read_wrdata, run
from liplcsynth.stimulus import reference

VDD = 1.8


def typical_fit():
    """Block figures of the typical corner, typed in from one model bench run (schematic), with the
    present filter and the extracted cell's charge slope."""
    a = tuple(0.075492 + 0.0024915 * code for code in range(16))
    table = bandtable.Table(0.9, a, (0.011892, 0.003269, -0.008555), (0.000167, 0.000032, -0.000412),
                            8.0, -0.3, 0.3)
    return {
        "corner": "tt", "vdd": VDD, "fref": 100e6, "code": 9, "table": table, "points": [], "fit_error": 0.0,
        "pump": [{"vctrl": 0.6, "up": 50.50e-6, "dn": 50.42e-6}, {"vctrl": 1.2, "up": 50.52e-6, "dn": 50.39e-6}],
        "rails": {"up": (0.112, 0.107), "dn": (1.798, 0.153)},
        "detector": {"snk": 185.5e-12, "snk_delay": 285e-12, "src": 195e-12, "src_delay": 288e-12,
                     "charge": -0.08e-15},
        "divider": {"cml": 83e-12, "conv": 160e-12, "tspc": 362e-12, "divq": 0.2415},
        "follower": {"offset": 0.0, "gain": 0.996, "pole": 33e6},
        "filter": {"r": 28.5e3, "c1": 13.5e-12, "c2": 0.25e-12, "g": 0.0, "cb": 35e-15, "fb": 19e6, "fit_error": 0.0},
        "hold": {"voltage": 0.902, "resistance": 6.8e3},
        "doublet": {"share": 0.12, "slope": 0.05, "tau": 2e-6, "ends": []},
        # the extracted cell's charge against offset at vdd/2, from one design run
        "slope": {"slope": 89.5e-6, "balance": 9.54e-12, "charge_zero": 0.854e-15, "far": 400e-12,
                  "sink": -22.67e-15, "source": 25.92e-15},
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


def subckt_ports(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f".subckt {name} "))
    return line.split()[2:]


def test_model_pins_follow_the_analog_top():
    top = subckt_ports((ROOT / "blocks" / "pll.sp").read_text(), "pll")
    ports = subckt_ports(model.LOOP.read_text(), "pll_model")
    assert ports == [pin for pin in top if pin not in ("clk_out", "dc_hi", "dc_lo")]
    instance = next(line for line in model.DECK.read_text().splitlines() if line.startswith("xpll "))
    assert instance.split()[1:-1] == [pin if pin != "vss" else "0" for pin in ports]
    # the oscillator takes vtune, the band and pre in the transistor oscillator's order
    oscillator = subckt_ports((ROOT / "blocks" / "vco.sp").read_text(), "vco")
    line = next(line for line in model.LOOP.read_text().splitlines() if line.startswith("nosc "))
    assert line.split()[1:7] == oscillator[:6] == ["vtune", "b0", "b1", "b2", "b3", "pre"]


def test_logic_drives_pre_through_its_output_vector():
    wrapper = model.WRAPPER.read_text()
    width = int(re.search(r"output\s+logic\s+\[(\d+):0\]\s+out", wrapper).group(1)) + 1
    order = re.search(r"assign out = \{([^}]*)\}", wrapper).group(1).replace(" ", "").split(",")
    assert order[:5] == ["bias_en", "hold", "cp_en", "pre", "band"]
    deck = model.DECK.read_text().replace("\n+", " ")
    outputs = re.search(r"^alogic \[[^]]*\]\s*\[([^]]*)\] pll_ctrl", deck, re.MULTILINE).group(1).split()
    assert len(outputs) == width == 17
    assert outputs[:8] == ["dbias", "dhold", "dcp", "dpre", "db3", "db2", "db1", "db0"]
    bridge = re.search(r"^aout \[([^]]*)\] \[([^]]*)\]", deck, re.MULTILINE)
    assert dict(zip(bridge.group(1).split(), bridge.group(2).split()))["dpre"] == "pre"


def test_parameters_carry_the_pumps_rail_limits():
    values = model.parameters(typical_fit(), 98e6, 40e-12, 0.0)
    assert (values["up_zero"], values["up_width"], values["dn_zero"], values["dn_width"]) == (0.112, 0.107, 1.798, 0.153)
    text = model.set_parameters(model.DECK.read_text(), values)
    assert ".param up_zero=0.112 up_width=0.107 dn_zero=1.798 dn_width=0.153" in text


def test_pump_current_falls_to_zero_at_each_rail():
    fit = typical_fit()
    assert model.pump_current(fit, "up", 0.9) == pytest.approx(50.51e-6, rel=1e-4)
    assert model.pump_current(fit, "up", 0.112) == pytest.approx(0.0, abs=1e-12)
    assert model.pump_current(fit, "up", 0.112 + 0.107) == pytest.approx(np.tanh(1) * 50.51e-6, rel=1e-3)
    assert model.pump_current(fit, "dn", 1.798) == pytest.approx(0.0, abs=1e-12)
    assert model.pump_current(fit, "dn", 1.798 - 0.153) == pytest.approx(np.tanh(1) * 50.40e-6, rel=1e-3)
    # each current keeps its full value near the other rail
    assert model.pump_current(fit, "up", 1.7) == pytest.approx(50.53e-6, rel=1e-3)
    assert model.pump_current(fit, "dn", 0.2) == pytest.approx(50.43e-6, rel=1e-3)


# Loop gain over the bands

def test_operating_points_against_the_loop_gain():
    fit = typical_fit()
    points = model.operating_points(fit, 100e6)
    assert {p["code"] for p in points} == set(bandtable.reaching(fit["table"], 0.6, 1.2))
    one = points[0]
    share = 0.12 + 0.05 * (model.vtune_of(fit, one["vctrl"]) - 0.9)
    assert one["share"] == pytest.approx(share)
    loop = loopgain.Loop(one["icp"], one["kvco"], 28.5e3, 13.5e-12, 0.25e-12, 32, 100e6, 33e6, cb=35e-15, fb=19e6,
                         share=share, tau=2e-6)
    assert one["bw"] == pytest.approx(loopgain.crossover_frequency(loop))
    # the cell's charge slope near lock sets the gain, scaled with the pumps' mean current
    mean = (model.pump_current(fit, "up", one["vctrl"]) + model.pump_current(fit, "dn", one["vctrl"])) / 2
    assert one["icp"] == pytest.approx(mean * 89.5e-6 / ((50.51e-6 + 50.405e-6) / 2), rel=1e-4)
    assert model.loop_current(fit, 0.9) == pytest.approx(89.5e-6, rel=1e-4)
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


def test_pre_charge_lets_the_doublet_follow_vtune(tmp_path):
    # with pre high the state follows a 20 mV vtune step within 0.1 us, though tau is 10 us,
    # so 0.5 us on the frequency has moved by all of its settled change, not 0.8 of it
    fit = typical_fit()
    fit["doublet"] = {"share": 0.2, "slope": 0.0, "tau": 10e-6, "ends": []}
    paths = model.compile_model(tmp_path, logic=False)
    deck = model.step_deck(fit, 100e6, paths, 9, 1.0, [], 1.0, 1.0e-6)
    step = ".global follow_step\nvfollow_step follow_step 0 pwl(0 0 200n 0 201n 0.02)"
    deck = deck.replace("vdd vdd 0", step + "\nvdd vdd 0", 1).replace("vpre pre 0 0", f"vpre pre 0 {VDD}")
    deck = deck.replace("save v(ref) v(div) v(xpll.vctrl)", "save v(div)")
    deck = deck.replace("wrdata step.dat v(ref) v(div) v(xpll.vctrl)", "wrdata step.dat v(div)")
    loop = tmp_path / "loop.sp"
    loop.write_text(model.LOOP.read_text().replace("bfollow follow vss v = {vdd / 2 + fol_offset}",
                                                   "bfollow follow vss v = v(follow_step) + {vdd / 2 + fol_offset}"))
    deck = deck.replace(f".include {paths['loop']}", f".include {loop}")
    run(deck, tmp_path, "precharge")
    data = read_wrdata(tmp_path / "step.dat")
    t, div = data["time"], VDD - data["v(div)"]
    before = measure.frequency(t[t < 195e-9], div[t < 195e-9], VDD / 2, start=50e-9)
    late = measure.frequency(t[t > 700e-9], div[t > 700e-9], VDD / 2)
    settled = 32 ** -1 * 0.02 * 0.996 * float(bandtable.kvco(fit["table"], 9, 1.0))
    assert (late - before) / settled == pytest.approx(1.0, abs=0.03)


def rail_run(tmp_path, code, vctrl, stop):
    """The loop from vctrl on band code with a 100 MHz reference it can't reach, the pump on
    from the start; vctrl's waveform."""
    fit = typical_fit()
    paths = model.compile_model(tmp_path, logic=False)
    deck = model.step_deck(fit, 100e6, paths, code, vctrl, [20e-9], 1e-9, stop)
    deck = deck.replace("save v(ref) v(div) v(xpll.vctrl)", "save v(xpll.vctrl)")
    deck = deck.replace("wrdata step.dat v(ref) v(div) v(xpll.vctrl)", "wrdata step.dat v(xpll.vctrl)")
    assert reference(VDD, [20e-9], stop, 100e6) in deck
    run(deck, tmp_path, "rail")
    data = read_wrdata(tmp_path / "step.dat")
    return data["time"], data["v(xpll.vctrl)"]


def test_vctrl_stops_at_the_pumps_zero_near_vss(tmp_path):
    # band 15 runs under 3.2 GHz at any vtune, so UP wins and pumps vctrl down to where its
    # current reaches zero; the pulses ride vctrl up from there by up to R Icp
    t, vctrl = rail_run(tmp_path, 15, 0.4, 500e-9)
    assert 0.112 - 0.005 < vctrl[t > 100e-9].min() < 0.112 + 0.02


def test_vctrl_stops_at_the_pumps_zero_near_vdd(tmp_path):
    t, vctrl = rail_run(tmp_path, 0, 1.5, 400e-9)
    assert 1.798 - 0.02 < vctrl[t > 100e-9].max() < 1.798 + 0.005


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
                     "v(b1)[last] = 0", "v(b2)[last] = 1.89", "v(b3)[last] = 0", "v(xpll.vctrl)[last] = 1.02",
                     "vctrl_least = 8.1e-01", "vctrl_most = 1.21e+00"])
    monkeypatch.setattr(model, "run", lambda deck, workdir, name, timeout=0: log)
    monkeypatch.setattr(model, "compile_model", lambda workdir, logic=True: {"osdi": "vco.osdi", "vvp": "x.vvp"})
    monkeypatch.setattr(model, "set_paths", lambda deck, paths: deck)
    fit = typical_fit()
    fit["vdd"] = 1.89
    ctx = {"corner": "ff", "dir": tmp_path, "header": tmp_path / "none", "netlist": tmp_path / "none"}
    found = model.lock_time(ctx, fit, 102e6)
    assert found["code"] == 5
    assert found["lock"] == pytest.approx(1.268636e-05 - model.RELEASE)
    assert (found["vctrl_least"], found["vctrl_most"]) == (0.81, 1.21)
    # without the pump's extremes, or with none found, the run is no measurement
    for garbled in (log.replace("vctrl_most", "vctrl_mist"), log.replace("vctrl_least = 8.1e-01", "vctrl_least = 10.8")):
        monkeypatch.setattr(model, "run", lambda deck, workdir, name, timeout=0, text=garbled: text)
        with pytest.raises(SimulationError):
            model.lock_time(ctx, fit, 102e6)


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


def test_gate_coupling_of_a_vtune_step():
    # a 10 mV step 1 us after start moves the gates by share of it, which leaks off with tau;
    # what vtune did before start is left out
    t = np.linspace(0, 10e-6, 10001)
    vtune = np.where(t >= 3e-6, 0.91, 0.9) + np.where(t < 1e-6, -0.5 * (1e-6 - t) / 1e-6, 0.0)
    moved = startup.gate_coupling(t, vtune, 2e-6, 0.12, 1.5e-6)
    assert np.all(moved[t < 3e-6] == pytest.approx(0.0, abs=1e-12))
    after = t > 3.01e-6
    assert moved[after] == pytest.approx(0.12 * 0.01 * np.exp(-(t[after] - 3e-6) / 1.5e-6), rel=2e-3)
    for garbled in ((t, vtune[:-1], 2e-6, 0.12, 1.5e-6), (t, vtune, 2e-6, 1.2, 1.5e-6), (t, vtune, 2e-6, 0.12, 0.0),
                    (t, vtune, 11e-6, 0.12, 1.5e-6), (t[::-1], vtune, 2e-6, 0.12, 1.5e-6)):
        with pytest.raises(ValueError):
            startup.gate_coupling(*garbled)


def test_settling_takes_the_doublets_move_off_the_gates(monkeypatch):
    # the gates carry -0.9 MHz of their own decaying with 1.2 us, and the doublet's move
    # from vtune settling by 6 mV with 3 us after pre falls, which the model's oscillator gives itself
    final = {"tgate": 0.9, "gate": 0.2, "vtune": 0.9}
    slopes = {"tgate": -970e6, "gate": 203e6, "vtune": -205e6}
    t = np.linspace(0, 14e-6, 7001)
    windows = [(3e-6, 5.5e-6), (5.7e-6, 8.2e-6), (8.4e-6, 10.9e-6), (11.1e-6, 13.6e-6)]
    vtune = final["vtune"] - 6e-3 * np.exp(-t / 3e-6)
    moved = startup.gate_coupling(t, vtune, 2.8e-6, 0.11, 1.8e-6)
    own = -0.9e6 * np.exp(-(t - 3e-6) / 1.2e-6)
    slow = {"time": t, "gate": final["gate"] + own / slopes["gate"] + moved, "tgate": np.full_like(t, 0.9),
            "vtune": vtune}
    error = startup.frequency_error(slow, final, slopes)
    found = {"slow": slow, "final": final, "slopes": slopes, "times": {"windows": windows, "off": 2.8e-6},
             "timing": {"WINDOW": 256}, "error": error, "start": 3e-6, "f0": 3.2e9,
             "counts": startup.window_errors(t, error, windows, 3.2e9, 256)}
    monkeypatch.setattr(startup, "measure", lambda ctx, f_ref, phase: found)
    expected = startup.window_errors(t, own, windows, 3.2e9, 256)
    settled = startup.settling({}, 98e6, doublet=(0.11, 1.8e-6))
    assert settled["carried_counts"] == pytest.approx(expected, abs=1e-6)
    assert settled["fraction"] == pytest.approx(-0.9e6 / 3.2e9, rel=3e-3)
    # left in, the doublet's move shows on the first window
    counted = startup.settling({}, 98e6)["carried_counts"]
    assert counted[0] - expected[0] == pytest.approx(
        startup.window_errors(t, slopes["gate"] * moved, windows, 3.2e9, 256)[0], abs=1e-6)
    assert abs(counted[0] - expected[0]) > 5e-4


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
