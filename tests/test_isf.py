from pathlib import Path

import numpy as np
import pytest

from liplcsynth import isf
from liplcsynth.measure import crossings
from liplcsynth.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
F0 = 3.2e9
T0 = 1 / F0


# An ideal LC tank: v = Re z, z turning at w0; a charge dq on the capacitance C adds dq / C to z.

def lc_tank(kicks, charges, amplitude=0.7, capacitance=2.5e-12, stop=None, step=1e-13):
    """v(t) of a lossless tank from A cos(w0 t), kicked at the given times, and its q_max = C A."""
    omega = 2 * np.pi * F0
    stop = stop or kicks[-1] + 10 * T0
    t = np.arange(0, stop, step)
    state = amplitude + 0j
    v = np.empty_like(t)
    previous = 0.0
    for kick, charge in list(zip(kicks, charges)) + [(np.inf, 0.0)]:
        span = (t >= previous) & (t < kick)
        v[span] = np.real(state * np.exp(1j * omega * (t[span] - previous)))
        if np.isfinite(kick):
            state = state * np.exp(1j * omega * (kick - previous)) + charge / capacitance
            previous = kick
    return t, v, capacitance * amplitude


def tank_isf(kicks, charges, **options):
    t, reference, _ = lc_tank([], [], stop=kicks[-1] + 10 * T0, **options)
    _, kicked, q_max = lc_tank(kicks, charges, **options)
    edges = crossings(t, reference, 0.0, None)
    edges = edges[edges > kicks[0] - 6 * T0]
    advance = isf.advances(edges, crossings(t, kicked, 0.0, None))
    phases = isf.kick_phases(crossings(t, reference, 0.0, True), kicks)
    fit = isf.fit_response(edges, advance, kicks, charges, phases, 0.5 * T0)
    return phases, 2 * np.pi * F0 * fit["steps"] * q_max, fit


def test_kicked_sinusoid_gives_minus_sine():
    kicks = 3e-9 + np.arange(24) * 7 * T0 + (np.arange(24) * 5 % 24 + 0.5) / 24 * T0
    charges = 1e-15 * (-1.0) ** np.arange(24)
    phases, gammas, fit = tank_isf(kicks, charges)
    assert gammas == pytest.approx(-np.sin(phases), abs=1e-3)
    assert np.max(np.abs(isf.fourier_value(fit["tail"], phases))) < 1e-3 * np.max(np.abs(fit["steps"]))


def test_kick_phase_is_zero_at_the_positive_peak():
    rises = np.arange(1, 6) * T0 - 0.25 * T0
    peaks = rises + 0.25 * T0
    found = isf.kick_phases(rises, peaks[:-1])
    assert np.angle(np.exp(1j * found)) == pytest.approx(np.zeros(4), abs=1e-9)
    falls = rises + 0.5 * T0
    assert isf.kick_phases(rises, falls[:-1]) == pytest.approx(np.full(4, np.pi / 2))


# Phase extraction from crossing times

def synthetic_advances(steps, tail, tau, slope=0.0):
    kicks = 3e-9 + np.arange(len(steps)) * 7 * T0 + 0.37 * T0
    phases = np.mod(2 * np.pi * 0.37 - np.pi / 2 + 0.9 * np.arange(len(steps)), 2 * np.pi)
    charges = 1e-15 * (-1.0) ** np.arange(len(steps))
    times = np.arange(2e-9, kicks[-1] + 7 * T0, T0 / 2)
    advance = slope * (times - kicks[0])
    for kick, phase, charge, step in zip(kicks, phases, charges, steps):
        after = times > kick
        slow = tail[0] + tail[1] * np.cos(phase)
        advance[after] += charge * (step + slow * (1 - np.exp(-(times[after] - kick) / tau)))
    return times, advance, kicks, charges, phases


def test_known_steps_and_slow_part_are_recovered():
    steps = np.linspace(-40e-15, 55e-15, 20) / 1e-15
    tau = isf.TAUS[14]
    times, advance, kicks, charges, phases = synthetic_advances(steps, (12.0, 9.0), tau, slope=2e-4)
    fit = isf.fit_response(times, advance, kicks, charges, phases, 1.5 * T0)
    assert fit["steps"] == pytest.approx(steps, abs=1e-6)
    assert fit["tau"] == pytest.approx(tau)
    assert fit["slope"] == pytest.approx(2e-4, rel=1e-6)
    assert isf.fourier_value(fit["tail"], phases) == pytest.approx(12.0 + 9.0 * np.cos(phases), abs=1e-6)


def test_step_sign_follows_the_lead():
    # A copy whose crossings come 30 fs early after a 1 fC kick has advanced: +30 fs per fC.
    times = np.arange(0, 20 * T0, T0 / 2)
    kicks = np.array([8.2 * T0])
    advance = np.where(times > kicks[0], 30e-15, 0.0)
    fit = isf.fit_response(times, advance, kicks, np.array([1e-15]), np.array([1.0]), T0, taus=[1e-9],
                           harmonics=0)
    assert fit["steps"][0] == pytest.approx(30.0)
    fit = isf.fit_response(times, -advance, kicks, np.array([-1e-15]), np.array([1.0]), T0, taus=[1e-9],
                           harmonics=0)
    assert fit["steps"][0] == pytest.approx(30.0)


def test_garbled_crossings_fail():
    times, advance, kicks, charges, phases = synthetic_advances(np.ones(20), (0.0, 0.0), 2e-9)
    with pytest.raises(ValueError):
        isf.fit_response(times[:40], advance[:40], kicks, charges, phases, 1.5 * T0)
    bad = advance.copy()
    bad[50] = np.nan
    with pytest.raises(ValueError):
        isf.fit_response(times, bad, kicks, charges, phases, 1.5 * T0)
    with pytest.raises(ValueError):
        isf.fit_response(times[::-1], advance, kicks, charges, phases, 1.5 * T0)
    with pytest.raises(ValueError):
        isf.fit_response(times, advance, kicks, np.zeros_like(charges), phases, 1.5 * T0)
    with pytest.raises(ValueError):
        isf.kick_phases(np.array([1e-9, 2e-9]), np.array([3e-9]))
    with pytest.raises(ValueError):
        isf.kick_phases(np.array([2e-9, 1e-9, 3e-9]), np.array([1.5e-9]))


def test_unpaired_crossings_fail():
    reference = np.arange(10) * T0 / 2
    with pytest.raises(ValueError):
        isf.advances(reference, reference + 0.3 * T0)
    with pytest.raises(ValueError):
        isf.advances(reference, reference[:2])
    assert isf.advances(reference, reference - 1e-15) == pytest.approx(np.full(10, 1e-15))


# Phase noise

def test_white_source_matches_the_closed_form():
    # One node, Gamma = -sin x, white current noise S: S_phi = S Gamma_rms^2 / (q_max w)^2 = S / (2 q_max^2 w^2).
    q_max, density, points = 1.75e-12, 1e-23, 16
    x = 2 * np.pi * np.arange(points) / points
    freq = np.array([1e5, 1e6, 1e7])
    step = (-np.sin(x) / q_max)[None, :]
    base = np.full((1, points, freq.size), np.sqrt(density))
    harmonic = np.full((1, points, 5), np.sqrt(density))
    found = isf.phase_noise(freq, step, np.zeros_like(step), 0.0, base, harmonic)
    assert found == pytest.approx(density / (2 * q_max ** 2 * (2 * np.pi * freq) ** 2), rel=1e-9)


def test_coil_loss_through_an_ideal_isf_is_leeson():
    # Series loss R_s of a 2 nH coil at f0, seen across the tank as a Norton current of
    # 4 k T R_s / (w0 L)^2, with Gamma_p = -sin(x) / 2 on each side for q_max = C A, C = 2 / (L w0^2).
    inductance, resistance, amplitude, temperature, points = 2e-9, 3.9, 0.68, 27.0, 16
    omega0 = 2 * np.pi * F0
    q_max = 2 / (inductance * omega0 ** 2) * amplitude
    x = 2 * np.pi * np.arange(points) / points
    step = np.array([-np.sin(x), -np.sin(x + np.pi)]) / 2 / q_max
    density = 4 * 1.380649e-23 * (temperature + 273.15) * resistance / (omega0 * inductance) ** 2
    harmonic = np.sqrt(density) * np.ones((2, points, 5)) * np.array([-1.0, 1.0])[:, None, None]
    freq = np.array([1e5, 1e6])
    found = isf.phase_noise(freq, step, np.zeros_like(step), 0.0, np.zeros((2, points, 2)), harmonic)
    assert found == pytest.approx(isf.leeson_tank(freq, F0, amplitude, resistance, temperature), rel=1e-9)


def test_known_alpha_gives_the_dc_term():
    # Flicker noise only, modulated by alpha = (1 - sin x) / 2: Gamma_eff = -sin x alpha has a DC term of 1/4.
    q_max, points = 1e-12, 16
    x = 2 * np.pi * np.arange(points) / points
    freq = np.array([1e4, 1e5, 1e6])
    flicker = 1e-18 / freq
    for alpha in ((1 - np.sin(x)) / 2, (1 + np.sin(x)) / 2):
        step = (-np.sin(x) / q_max)[None, :]
        base = (alpha[:, None] * np.sqrt(flicker)[None, :])[None]
        found = isf.phase_noise(freq, step, np.zeros_like(step), 0.0, base, np.zeros((1, points, 5)))
        assert found == pytest.approx(flicker / (16 * q_max ** 2 * (2 * np.pi * freq) ** 2), rel=1e-9)


def test_slow_part_rolls_off_above_its_corner():
    points, tau = 16, 4e-9
    freq = np.array([1e3, 1 / (2 * np.pi * tau), 1e10])
    tail = np.ones((1, points))
    base = np.ones((1, points, freq.size))
    found = isf.phase_noise(freq, np.zeros_like(tail), tail, tau, base, np.zeros((1, points, 5)))
    expected = 1 / (1 + (2 * np.pi * freq * tau) ** 2) / (2 * np.pi * freq) ** 2
    assert found == pytest.approx(expected, rel=1e-9)


def test_opposite_injections_into_two_nodes_add():
    # A device from outp to outn: Gamma_n - Gamma_p = 2 sin x doubles the single node's amplitude.
    points = 16
    x = 2 * np.pi * np.arange(points) / points
    freq = np.array([1e6])
    step = np.array([-np.sin(x), -np.sin(x + np.pi)])
    both = np.ones((2, points, 5)) * np.array([-1.0, 1.0])[:, None, None]
    one = np.ones((1, points, 5))
    base = np.zeros((2, points, 1))
    pair = isf.phase_noise(freq, step, np.zeros_like(step), 0.0, base, both)
    single = isf.phase_noise(freq, step[:1], np.zeros((1, points)), 0.0, base[:1], one)
    assert pair == pytest.approx(4 * single, rel=1e-9)


def test_garbled_noise_input_fails():
    points = 16
    freq = np.array([1e6])
    step = np.zeros((1, points))
    base = np.ones((1, points, 1))
    harmonic = np.ones((1, points, 5))
    with pytest.raises(ValueError):
        isf.phase_noise(np.array([np.nan]), step, step, 0.0, base, harmonic)
    with pytest.raises(ValueError):
        isf.phase_noise(freq, step, step, 0.0, base[:, :8], harmonic)
    bad = base.copy()
    bad[0, 3, 0] = np.nan
    with pytest.raises(ValueError):
        isf.phase_noise(freq, step, step, 0.0, bad, harmonic)
    with pytest.raises(ValueError):
        isf.phase_noise(freq, step, step, 0.0, base, np.ones((1, points, 9)))
    with pytest.raises(ValueError):
        isf.amplitude(np.array([1e3, 1e6]), np.array([1.0, 1.0]), np.array([1e7]))


def test_amplitude_interpolates_a_flicker_slope():
    grid = np.geomspace(1e3, 1e9, 31)
    assert isf.amplitude(grid, 1e-9 / np.sqrt(grid), np.array([3e5])) == pytest.approx(1e-9 / np.sqrt(3e5))


# Signs of a device's injections

def test_sign_pattern_in_both_orders():
    x = 2 * np.pi * np.arange(16) / 16
    weights = np.array([-np.sin(x), 0.6 * np.cos(2 * x) + 0.2])
    magnitude = np.array([np.full(16, 1.0), np.full(16, 0.8)])
    for signs in ([1.0, -1.0], [1.0, 1.0]):
        weighted = np.abs(np.sum(weights * magnitude * np.array(signs)[:, None], axis=0))
        assert isf.sign_pattern(weights, magnitude, weighted) == pytest.approx(signs)
        flipped = isf.sign_pattern(weights[::-1], magnitude[::-1], weighted)
        assert flipped == pytest.approx(np.array(signs[::-1]) * signs[1])
    with pytest.raises(ValueError):
        isf.sign_pattern(weights, magnitude[:1], weighted)


# Netlist and noise vectors

def test_noise_vectors_fall_in_their_sources():
    names = (CASES / "isf_vectors.txt").read_text().split()
    totals = isf.device_totals(names)
    groups = {name: isf.source_group(name) for name in totals}
    assert groups["onoise.m.xvco.xn1.msky130_fd_pr__nfet_01v8_lvt"] == "core_nmos"
    assert groups["onoise.m.xvco.xp2.msky130_fd_pr__pfet_01v8_lvt"] == "core_pmos"
    assert groups["onoise_r.xvco.xrtail.x0.rbody"] == "tail"
    assert groups["onoise_r.xcoil.r1"] == "tank"
    assert groups["onoise.m.xbias.xa1.msky130_fd_pr__nfet_01v8_lvt"] == "varactor"
    assert groups["onoise_r.xvco.xrgb1.x0.rbody"] == "varactor"
    # the tail gate's filter and the second reference unit count in the tail
    assert isf.source_group("onoise_r.xvco.xrtgate.x0.rbody") == "tail"
    assert isf.source_group("onoise_r.xvco.xrtail2.x0.rbody") == "tail"
    # the pre-charge: its tail switch in the tail, the rest with the gate bias
    assert isf.source_group("onoise.m.xvco.xstail.msky130_fd_pr__nfet_01v8") == "tail"
    assert isf.source_group("onoise.m.xvco.xa1.msky130_fd_pr__nfet_01v8") == "varactor"
    assert isf.source_group("onoise_r.xvco.xrgtp.x0.rbody") == "varactor"
    assert isf.source_group("onoise.m.xvco.xsvg.msky130_fd_pr__nfet_01v8") == "varactor"
    assert groups["onoise.m.xdiv1.xmcm1.msky130_fd_pr__nfet_01v8"] is None
    assert "onoise.m.xvco.xn1.msky130_fd_pr__nfet_01v8_lvt.id" not in totals
    assert "onoise_r.xcoil.r1_thermal" not in totals
    assert "onoise_spectrum" not in totals
    with pytest.raises(SimulationError):
        isf.source_group("onoise.m.xvco.xnew.msky130_fd_pr__nfet_01v8")


def test_inner_nodes_are_checked(tmp_path):
    cell = (CASES / "isf_vco.sp").read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cell)
    isf.check_inner_nodes(netlist)
    netlist.write_text(cell.replace("gbn", "gx"))
    with pytest.raises(SimulationError):
        isf.check_inner_nodes(netlist)
    netlist.write_text("* empty\n")
    with pytest.raises(SimulationError):
        isf.check_inner_nodes(netlist)


# Setup files of the decks

def deck_context(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "isf_vco.sp").read_text())
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    return {"header": str(tmp_path / "header.spice"), "netlist": str(netlist), "vdd": 1.8, "dir": tmp_path}


def setup_values(path):
    """{name: text} of the .param and .csparam lines of a setup file."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] in (".param", ".csparam"):
            name, value = words[1].split("=")
            found[name] = value
    return found


def test_kick_setup_holds_the_levels_and_starts(tmp_path):
    ctx = deck_context(tmp_path)
    starts = isf.kick_times()
    charges = isf.KICK_CHARGE * (-1.0) ** np.arange(starts.size)
    stop = starts[-1] + isf.SPACING / isf.NOMINAL
    text = isf.kick_deck(ctx, 8, 0.91234, {"raised": 0.17, "common_mode": 0.98}, starts, charges, stop)
    values = setup_values(tmp_path / "isf_kicks_setup.spice")
    # code 8 sets b3 alone
    assert [values[f"b{bit}"] for bit in range(4)] == ["0", "0", "0", "1.8"]
    assert values["level"] == "0.91234"
    assert float(values["outp_ic"]) == pytest.approx(0.98 + isf.CROSSING_KICK)
    assert float(values["outn_ic"]) == pytest.approx(0.98 - isf.CROSSING_KICK)
    assert values["gates_ic"] == "0.1700"
    # the bench's tran line keeps every digit of the stop
    runs = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert runs == [["tran", str(isf.STEP), f"{stop:.6e}", "0", str(isf.STEP)]]
    sources = (tmp_path / "isf_kicks_sources.spice").read_text().splitlines()
    assert [line.split()[:3] for line in sources] == [["ikickp", "0", "outp_p"], ["ikickt", "0", "xvco_t.tail"]]
    # the first pulse carries KICK_CHARGE, positive
    corners = sources[0].split("pwl(")[1].rstrip(")").split()
    peak = float(corners[5])
    assert peak * isf.KICK_WIDTH / 2 == pytest.approx(isf.KICK_CHARGE, rel=1e-5)
    assert float(corners[2]) == pytest.approx(starts[0], abs=1e-15)


def test_gain_setup_puts_low_below_high(tmp_path):
    ctx = deck_context(tmp_path)
    isf.gain_deck(ctx, 9, 0.9, {"raised": 0.17, "common_mode": 0.98})
    values = setup_values(tmp_path / "isf_gain_setup.spice")
    assert float(values["level_lo"]) == pytest.approx(0.9 - isf.OFFSET)
    assert float(values["level_hi"]) == pytest.approx(0.9 + isf.OFFSET)
    assert float(values["tstop"]) == pytest.approx(isf.GAIN_STOP)
    assert float(values["tstart"]) == pytest.approx(isf.GAIN_STOP - isf.GAIN_WINDOW - 0.1e-9)


def test_decks_refuse_a_vco_without_its_inner_nodes(tmp_path):
    ctx = deck_context(tmp_path)
    Path(ctx["netlist"]).write_text((CASES / "isf_vco.sp").read_text().replace("tail", "tl"))
    with pytest.raises(SimulationError):
        isf.names_deck(ctx, 9, 0.9)
    assert not (tmp_path / "isf_names_setup.spice").exists()


def test_coil_inductance_reads_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt coil outp outn vss\nl1 outp mid 2n\nr1 mid outn 3.9\n.ends coil\n")
    assert isf.coil_inductance(netlist) == pytest.approx(2e-9)
    netlist.write_text(".subckt coil outp outn vss\nr1 outp outn 3.9\n.ends coil\n")
    with pytest.raises(SimulationError):
        isf.coil_inductance(netlist)
    assert isf.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        isf.spice_number("two")


def test_noise_deck_keeps_the_sparse_solver(tmp_path):
    # KLU gives wrong .noise results in this ngspice, so the noise deck must ask for sparse.
    ctx = deck_context(tmp_path)
    held = np.full((isf.POINTS, 3), 0.9)
    deck = isf.noise_deck(ctx, 9, 0.9, held, np.ones((isf.POINTS, 3)), ["onoise.m.xvco.xbias.msky130"], (1e3, 2e10))
    assert ".options sparse" in deck and ".options klu" not in deck.lower()


def test_noise_points_hold_each_node_in_its_own_vector(tmp_path):
    ctx = deck_context(tmp_path)
    held = np.column_stack([np.linspace(1.0, 1.11, isf.POINTS), np.linspace(0.2, 0.31, isf.POINTS),
                            np.full(isf.POINTS, 0.35)])
    weights = np.column_stack([np.ones(isf.POINTS), -np.ones(isf.POINTS), np.full(isf.POINTS, 0.25)])
    names = ["onoise.m.xvco.xn1.msky130", "onoise.m.xvco.xbias.msky130"]
    isf.noise_deck(ctx, 9, 0.9, held, weights, names, (666.6666666, 1.7559801e10))
    lines = (tmp_path / "isf_noise_points.spice").read_text().splitlines()

    def vector(name):
        found = [line.split()[3:] for line in lines if line.startswith(f"compose {name} ")]
        assert len(found) == 1
        # each value stands in parentheses, or compose would read "1 -1" as 0
        assert all(value[0] == "(" and value[-1] == ")" for value in found[0])
        return [float(value[1:-1]) for value in found[0]]

    assert vector("held_p") == pytest.approx(held[:, 0])
    assert vector("held_n") == pytest.approx(held[:, 1])
    assert vector("held_t") == pytest.approx(held[:, 2])
    assert vector("weight_n") == pytest.approx(weights[:, 1])
    assert vector("weight_t") == pytest.approx(weights[:, 2])
    assert f"set points = ( {' '.join(str(j) for j in range(isf.POINTS))} )" in lines
    assert f"set devices = ( {' '.join(names)} )" in lines
    assert "set varactor = ( onoise.m.xvco.xbias.msky130 )" in lines
    # the sweep's ends are strings, which keep seven digits; a number set in a variable keeps six
    assert 'set fstart = "6.666667e+02"' in lines and 'set fstop = "1.755980e+10"' in lines
    with pytest.raises(ValueError):
        isf.noise_deck(ctx, 9, 0.9, held[:5], weights, names, (1e3, 2e10))
    with pytest.raises(ValueError):
        isf.noise_deck(ctx, 9, 0.9, held, weights, names[:1], (1e3, 2e10))


def test_fold_reads_each_phase():
    t = np.arange(0, 12 * T0, T0 / 400)
    v = np.cos(2 * np.pi * F0 * t)
    rises = crossings(t, v, 0.0, True)
    x = np.array([0.0, np.pi / 2, np.pi])
    assert isf.fold(t, [v], rises, x, 4)[:, 0] == pytest.approx([1.0, 0.0, -1.0], abs=1e-4)


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        isf.read_noise(tmp_path, ["onoise_r.xcoil.r1"])


def test_kick_response_of_ideal_tanks():
    # Three lossless tanks on one grid: the reference, one kicked across the tank, one kicked
    # half as hard; the settled shifts must be -sin(x) / (w0 q_max) per coulomb, and the held
    # voltages at phase 0 the tank's peak. The kicks are small, since a lossless tank keeps
    # the amplitude that each kick leaves.
    starts = isf.kick_times()
    centres = starts + isf.KICK_WIDTH / 2
    charges = 1e-15 * (-1.0) ** np.arange(starts.size)
    stop = starts[-1] + isf.SPACING / isf.NOMINAL
    t, reference, q_max = lc_tank([], [], stop=stop, step=2e-13)
    _, kicked, _ = lc_tank(centres, charges, stop=stop, step=2e-13)
    _, softer, _ = lc_tank(centres, charges / 2, stop=stop, step=2e-13)
    data = {"time": t, "v(outp)": 0.9 + reference / 2, "v(outn)": 0.9 - reference / 2, "v(xvco.tail)": 0.3 + 0 * t,
            "v(outp_p)": 0.9 + kicked / 2, "v(outn_p)": 0.9 - kicked / 2,
            "v(outp_t)": 0.9 + softer / 2, "v(outn_t)": 0.9 - softer / 2}
    response = isf.kick_response(data, starts, charges)
    assert response["f0"] == pytest.approx(F0, rel=1e-6)
    phases, settled = response["outp"]["kicks"]
    expected = -np.sin(phases) / (2 * np.pi * F0 * q_max)
    assert settled == pytest.approx(expected, abs=4e-3 * np.max(np.abs(expected)))
    assert response["tail"]["kicks"][1] == pytest.approx(expected / 2, abs=4e-3 * np.max(np.abs(expected)))
    assert response["outn"]["step"](np.array([0.3])) == pytest.approx(response["outp"]["step"](np.array([0.3 + np.pi])))
    assert response["held"][0, :2] == pytest.approx([0.9 + 0.35, 0.9 - 0.35], abs=2e-3)
    assert response["amplitude"] == pytest.approx(0.35, rel=1e-3)


def test_gain_from_two_copies():
    t = np.arange(0, isf.GAIN_STOP, 1e-13)
    data = {"time": t}
    for suffix, freq in (("_lo", 3.21e9), ("_hi", 3.204e9)):
        data[f"v(outp{suffix})"] = 0.9 + 0.3 * np.sin(2 * np.pi * freq * t)
        data[f"v(outn{suffix})"] = 0.9 - 0.3 * np.sin(2 * np.pi * freq * t)
    assert isf.gain(data) == pytest.approx(-6e6 / (2 * isf.OFFSET), rel=1e-4)


def test_kick_response_needs_every_copy():
    t = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(SimulationError):
        isf.kick_response({"time": t, "v(outp)": np.sin(t), "v(outn)": -np.sin(t)}, isf.kick_times(),
                          np.ones(isf.KICKS))
