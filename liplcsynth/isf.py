"""Phase noise of the transistor oscillator from its impulse sensitivity and cyclostationary device noise."""

import itertools
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from liplcsynth.measure import crossings, frequency
from liplcsynth.oscillator import CROSSING_KICK, has_subckt
from liplcsynth.spice import SimulationError, deck_text, read_wrdata, run, subckt, write_setup

SOURCES = ("core_nmos", "core_pmos", "tail", "tank", "varactor")
# inner nodes of the vco cell that are kicked, held or read
PORTS = ("tail", "vgb", "gbp", "gbn")
# nodes held in the noise runs, in the order of the weights
HELD = ("outp", "outn", "tail")

# Instance paths of each source. Every noisy device of the vco must fall in one, so a
# device added to the cell stops the estimate until it is placed. The bias block feeds
# the oscillator only through the varactor's gate bias, so it is counted there.
GROUPS = {
    "core_nmos": r"xvco\.x(n1|n2)",
    "core_pmos": r"xvco\.x(p1|p2)",
    "tail": r"xvco\.x(tail|tref|rtail2?|rtgate|stail)",
    "tank": r"xcoil\.\w+|xvco\.x(s\d|r\d[pn]|inv\d[pn]|c\d[pn]|cfix)",
    # The pre-charge's buffers and switches sit on the gate bias and count with it.
    # In lock only the gate taps and the switch in series with the gate resistors
    # carry any noise.
    "varactor": (r"xbias\.\w+|xvco\.x(vb\d|rgb\d|ccb\d|bias|bn|bp\d|ra|rep|ry|cdec"
                 r"|pinv[pn]|sva|svg|svd|rgt[pn]|cgt[pn]|sgt[pn]|pb[nsp]|gt|g\d|gcc|at|as|a\d)"),
}

# Kicks are placed on a 3.2 GHz grid with a fixed scatter inside the cycle. Their real
# phases are read from the reference copy afterwards, so the grid need not be exact.
NOMINAL = 3.2e9
START = 2e-9
KICKS = 20
SPACING = 6
KICK_CHARGE = 8e-15
KICK_WIDTH = 10e-12
# crossings within this many cycles of a kick are left out while the amplitude settles
SETTLE = 3.5
# 100 steps a cycle where crossings are timed
STEP = 3.125e-12
# Kvco from two copies at vtune -+ OFFSET, timed over the last GAIN_WINDOW of their run
OFFSET = 15e-3
GAIN_STOP = 4.5e-9
GAIN_WINDOW = 2.5e-9
# candidate time constants of the slow part of the kick response
TAUS = np.geomspace(0.5e-9, 20e-9, 33)
TAIL_HARMONICS = 2
ISF_HARMONICS = 5
# bias points a cycle for the noise runs, and the harmonics of the tank that fold noise down
POINTS = 12
HARMONICS = 5
PER_DECADE = 5
SEED = 1


def oscillator_phase_noise(ctx, code, vtune, freq):
    """Free-running phase noise of the transistor oscillator at band code with vtune held.

    ctx is liplcsynth.spice.signoff_context() (resolved paths), freq a numpy array of offset
    frequencies in Hz. Returns {"f0": tank frequency in Hz, "sources": {name: S_phi(freq)},
    "isf": {node: (phases, gammas)}} where each S_phi is the one-sided phase noise PSD in
    rad^2/Hz of the output (clk_out runs at the tank frequency), with names core_nmos,
    core_pmos, tail, tank (coil, bank and wiring), varactor (with its gate bias).

    The netlist must hold vco, coil, bias, vbuf, cmldiv2 and outbuf. vtune is set at the
    follower's input, and the follower drives the varactor as in pll.sp. The isf nodes are
    outp, outn (outp's by symmetry) and tail; phases are in rad from the positive peak of
    outp - outn, and gammas are the settled phase shifts normalised to the tank's charge
    swing on one side (C A, with C = 2 / (L w0^2) from the coil). The varactor's gate bias
    settles too slowly to be kicked, so its noise enters as frequency modulation through
    -Kvco. The bias block reaches the oscillator only through that gate bias and is counted
    in varactor. The follower's own noise and that of the next stages are left out, since
    they are other shares of the budget. The estimate uses the schematic (or whatever the
    netlist holds), takes about 150 to 170 CPU seconds with two ngspice runs side by side,
    and writes isf_* files in ctx["dir"]. A failed or garbled simulation raises
    SimulationError or ValueError.
    """
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size == 0 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError("offset frequencies must be a 1-D array of positive numbers")
    if int(code) != code or not 0 <= code < 16:
        raise ValueError(f"no band code {code}")
    code = int(code)
    work = Path(ctx["dir"])
    for cell in ("vco", "coil", "bias", "vbuf", "cmldiv2", "outbuf"):
        if not has_subckt(ctx["netlist"], cell):
            raise SimulationError(f"the netlist lacks {cell}")

    # devices and gate bias
    log = run(names_deck(ctx, code, vtune), work, "isf_names")
    bias = {}
    for node in ("xvco.vgb", "outp_free", "outn_free"):
        match = re.search(rf"^v\({re.escape(node)}\)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise SimulationError(f"no operating point for {node}")
        bias[node] = float(match[1])
    bias = {"raised": bias["xvco.vgb"], "common_mode": (bias["outp_free"] + bias["outn_free"]) / 2}
    names = [name for name in device_totals(listed_vectors(log)) if source_group(name)]
    for group in SOURCES:
        if not any(source_group(name) == group for name in names):
            raise SimulationError(f"no noisy device in {group}")

    # kicks
    starts = kick_times()
    charges = KICK_CHARGE * (-1.0) ** np.arange(starts.size)
    stop = starts[-1] + SPACING / NOMINAL
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run, kick_deck(ctx, code, vtune, bias, starts, charges, stop), work, "isf_kicks"),
                pool.submit(run, gain_deck(ctx, code, vtune, bias), work, "isf_gain")]
        for job in jobs:
            job.result()
    response = kick_response(read_wrdata(work / "isf_kicks.dat"), starts, charges)
    response["kvco"] = gain(read_wrdata(work / "isf_gain.dat"))
    f0 = response["f0"]
    q_max = 2 / (coil_inductance(ctx["netlist"]) * (2 * np.pi * f0) ** 2) * response["amplitude"]

    # bias points and the ISFs there
    x = 2 * np.pi * np.arange(POINTS) / POINTS
    step = np.array([response[node]["step"](x) for node in HELD])
    tail = np.array([response[node]["tail"](x) for node in HELD])
    taus = np.array([response[node]["tau"] for node in HELD])
    weights = (step / np.max(np.abs(step))).T
    band = (freq.min() / 1.5, (HARMONICS + 0.5) * f0)
    run(noise_deck(ctx, code, vtune, response["held"], weights, names, band), work, "isf_noise")
    noise = read_noise(work, names)

    sources = combine(response, noise, names, freq, step, tail, taus, weights)

    isf = {}
    for node in ("outp", "tail"):
        phases, settled = response[node]["kicks"]
        isf[node] = (phases, 2 * np.pi * f0 * settled * q_max)
    isf["outn"] = (np.mod(isf["outp"][0] + np.pi, 2 * np.pi), isf["outp"][1])
    return {"f0": f0, "sources": sources, "isf": isf}


def combine(response, noise, names, freq, step, tail, taus, weights, devices=None):
    """S_phi of each source at freq from the kick response and the noise runs.

    A dict passed as devices receives each device's own share.
    """
    f0 = response["f0"]
    sources = {group: np.zeros(freq.size) for group in SOURCES}
    at_f0 = np.array([f0])
    harmonics = f0 * np.arange(1, HARMONICS + 1)
    outputs = ("ip", "in", "it")
    grid = noise["frequency"]
    for name in names:
        magnitude = np.array([[amplitude(grid, noise[output][j][name], at_f0)[0] for j in range(POINTS)]
                              for output in outputs])
        weighted = np.array([amplitude(grid, noise["w"][j][name], at_f0)[0] for j in range(POINTS)])
        signs = sign_pattern(weights.T, magnitude, weighted)
        base = np.array([[sign * amplitude(grid, noise[output][j][name], freq) for j in range(POINTS)]
                         for sign, output in zip(signs, outputs)])
        folded = np.array([[sign * amplitude(grid, noise[output][j][name], harmonics) for j in range(POINTS)]
                           for sign, output in zip(signs, outputs)])
        share = phase_noise(freq, step, tail, taus, base, folded)
        sources[source_group(name)] += share
        if devices is not None:
            devices[name] = share

    # The gates' common mode moves the varactor as vtune does, with the opposite sign.
    for name, values in noise["cm"].items():
        if name != "frequency":
            share = (response["kvco"] / freq) ** 2 * amplitude(grid, values, freq) ** 2
            sources["varactor"] += share
            if devices is not None:
                devices[f"{name} (gates)"] = share
    return sources


# Decks

def check_inner_nodes(netlist):
    """Raise SimulationError unless the vco cell has each of PORTS as an inner node.

    The decks reach them as xvco.tail and so on, and a source on a node that the cell
    lost would sit on a net of its own without a word from ngspice.
    """
    ports, body = subckt(netlist, "vco")
    for node in PORTS:
        if node in ports or not re.search(rf"(?im)^\S+\s(.*\s)?{node}(\s|$)", body):
            raise SimulationError(f"the vco cell has no inner node {node}")


def write_deck_setup(ctx, name, code, params, csparams=None):
    """Write name_setup.spice into ctx's folder with the band code's bits and the deck's own values."""
    bits = {f"b{bit}": ctx["vdd"] if code >> bit & 1 else 0 for bit in range(4)}
    return write_setup(ctx, name, {**bits, **params}, csparams)


def tank_start(bias):
    """The tanks' and varactor gates' start, which puts each copy on its orbit at once."""
    common_mode, raised = bias["common_mode"], bias["raised"]
    return {"outp_ic": f"{common_mode + CROSSING_KICK:.4f}", "outn_ic": f"{common_mode - CROSSING_KICK:.4f}",
            "gates_ic": f"{raised:.4f}"}


def kick_times(count=KICKS, seed=SEED):
    """Kick starts: one every SPACING nominal cycles, each moved by its own share of a cycle."""
    order = np.random.default_rng(seed).permutation(count)
    period = 1 / NOMINAL
    return START + np.arange(count) * SPACING * period + (order + 0.5) / count * period


def kick_source(name, node, starts, charges):
    """Triangular current pulses of KICK_WIDTH into node, one of charge q at each start."""
    points = ["0 0"]
    for start, charge in zip(starts, charges):
        peak = 2 * charge / KICK_WIDTH
        points.append(f"{start:.6e} 0 {start + KICK_WIDTH / 2:.6e} {peak:.5e} {start + KICK_WIDTH:.6e} 0")
    return f"{name} 0 {node} pwl({' '.join(points)})"


def kick_deck(ctx, code, vtune, bias, starts, charges, stop):
    """Text of benches/decks/isf_kicks.sp (a reference copy, a copy kicked on outp and one kicked
    on its tail node), with its setup and kick sources written into ctx's folder."""
    check_inner_nodes(ctx["netlist"])
    write_deck_setup(ctx, "isf_kicks", code, {"level": f"{vtune:.5f}", **tank_start(bias)},
                     {"tstep": f"{STEP}", "tstop": f"{stop:.6e}"})
    sources = [kick_source("ikickp", "outp_p", starts, charges),
               kick_source("ikickt", "xvco_t.tail", starts, charges)]
    (Path(ctx["dir"]) / "isf_kicks_sources.spice").write_text("\n".join(sources) + "\n")
    return deck_text("isf_kicks", {"tran ": f"tran {STEP} {stop:.6e} 0 {STEP}"})


def gain_deck(ctx, code, vtune, bias):
    """Text of benches/decks/isf_gain.sp (two copies at vtune -+ OFFSET), its setup written into ctx's folder."""
    check_inner_nodes(ctx["netlist"])
    levels = {"level_lo": f"{vtune - OFFSET:.5f}", "level_hi": f"{vtune + OFFSET:.5f}"}
    write_deck_setup(ctx, "isf_gain", code, {**levels, **tank_start(bias)},
                     {"tstep": f"{STEP}", "tstart": f"{GAIN_STOP - GAIN_WINDOW - 0.1e-9:.6e}",
                      "tstop": f"{GAIN_STOP:.6e}"})
    return deck_text("isf_gain")


def gain(data):
    """df/dvtune in Hz/V from the gain deck's two copies."""
    t = data["time"]
    start = t[-1] - GAIN_WINDOW
    low = frequency(t, data["v(outp_lo)"] - data["v(outn_lo)"], 0.0, start=start)
    high = frequency(t, data["v(outp_hi)"] - data["v(outn_hi)"], 0.0, start=start)
    return (high - low) / (2 * OFFSET)


def names_deck(ctx, code, vtune):
    """Text of benches/decks/isf_names.sp, which gives the operating point of the varactor's gate
    bias and the tank, and the list of noise vectors; its setup is written into ctx's folder."""
    check_inner_nodes(ctx["netlist"])
    write_deck_setup(ctx, "isf_names", code, {"level": f"{vtune:.5f}"}, {"nominal": f"{NOMINAL:g}"})
    return deck_text("isf_names")


def noise_deck(ctx, code, vtune, held, weights, names, band):
    """Text of benches/decks/isf_noise.sp, the noise of every named device at each held point,
    with its setup and points written into ctx's folder; held and weights are (points, 3)."""
    check_inner_nodes(ctx["netlist"])
    held = np.asarray(held, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if held.shape != (POINTS, 3) or weights.shape != (POINTS, 3):
        raise ValueError(f"held levels and weights must be ({POINTS}, 3)")
    write_deck_setup(ctx, "isf_noise", code, {"level": f"{vtune:.5f}"})
    (Path(ctx["dir"]) / "isf_noise_points.spice").write_text(points_text(held, weights, names, band))
    return deck_text("isf_noise")


def points_text(held, weights, names, band):
    """The noise deck's control block of held levels and weights at each point, devices and sweep.

    compose reads its values as one expression, so each value stands in parentheses: 0.5 -0.2
    would give 0.3. The sweep's ends are set as strings, since a number set in a variable
    comes back with six digits.
    """
    varactor = [name for name in names if source_group(name) == "varactor"]
    if not names or not varactor:
        raise ValueError("the noise deck needs devices, and the varactor's among them")
    lines = ["* held levels and weights at each bias point, the devices written and the sweep", ".control"]
    for k, node in enumerate(("p", "n", "t")):
        lines.append(f"compose held_{node} values " + " ".join(f"({value:.6f})" for value in held[:, k]))
    for k, node in enumerate(("p", "n", "t")):
        lines.append(f"compose weight_{node} values " + " ".join(f"({value:.6e})" for value in weights[:, k]))
    lines += [f"set points = ( {' '.join(str(j) for j in range(len(held)))} )",
              f"set devices = ( {' '.join(names)} )",
              f"set varactor = ( {' '.join(varactor)} )",
              f"set per_decade = {PER_DECADE}",
              f'set fstart = "{band[0]:.6e}"',
              f'set fstop = "{band[1]:.6e}"',
              ".endc"]
    return "\n".join(lines) + "\n"


# Noise vectors

def device_path(name):
    """Instance path of a device's noise vector (onoise.m.xvco.xn1.msky... gives xvco.xn1), or None."""
    match = re.fullmatch(r"onoise[._][a-z]\.(x[^.]+\.[^.]+)(\..*)?", name, re.IGNORECASE)
    return match[1].lower() if match else None


def source_group(name):
    """The source that a device noise vector counts in, or None for a device outside the oscillator."""
    path = device_path(name)
    if path is None:
        return None
    for group, pattern in GROUPS.items():
        if re.fullmatch(pattern, path):
            return group
    if path.startswith(("xvco.", "xcoil.")):
        raise SimulationError(f"device {path} of the oscillator is in no noise source")
    return None


def device_totals(names):
    """The vectors that are a device's whole noise, not one of its generators."""
    names = list(names)
    known = set(names)
    totals = []
    for name in names:
        parents = [name[:i] for i in range(len(name)) if name[i] in "._"]
        if device_path(name) and not any(parent in known for parent in parents):
            totals.append(name)
    return totals


def listed_vectors(log):
    """Vector names from the display command's listing in an ngspice log."""
    return re.findall(r"^\s+(\S+?)\s*:\s*voltage-density", log, re.MULTILINE)


# Kick response

def _increasing(name, values, least=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"{name}: need at least {least} values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: contains NaN or infinity")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name}: must be strictly increasing")
    return values


def advances(reference, kicked):
    """Time by which each crossing of the kicked copy comes before the reference copy's nearest one.

    Both lists hold crossings of one waveform in each copy; a crossing that has no partner
    within a quarter of the spacing of the reference's crossings raises ValueError.
    """
    reference = _increasing("reference crossings", reference, 3)
    kicked = _increasing("kicked crossings", kicked, 3)
    spacing = np.median(np.diff(reference))
    index = np.clip(np.searchsorted(kicked, reference), 1, kicked.size - 1)
    nearer = np.where(np.abs(kicked[index - 1] - reference) < np.abs(kicked[index] - reference), index - 1, index)
    advance = reference - kicked[nearer]
    if np.any(np.abs(advance) > spacing / 4) or np.unique(nearer).size != nearer.size:
        raise ValueError("the two copies' crossings do not pair up")
    return advance


def kick_phases(rises, kicks):
    """Phase in rad of each kick in the cycle of a waveform with rising zero crossings at rises.

    The phase is 0 at the waveform's positive peak, as for A cos(x), so a rising crossing
    is at 3 pi / 2.
    """
    rises = _increasing("rising crossings", rises, 2)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or not np.all(np.isfinite(kicks)):
        raise ValueError("kick times must be finite")
    cycle = np.searchsorted(rises, kicks, side="right") - 1
    if np.any(cycle < 0) or np.any(cycle >= rises.size - 1):
        raise ValueError("a kick lies outside the crossings")
    share = (kicks - rises[cycle]) / (rises[cycle + 1] - rises[cycle])
    return np.mod(2 * np.pi * share - np.pi / 2, 2 * np.pi)


def harmonic_columns(phases, harmonics):
    """Columns 1, cos x, sin x, ... cos Nx, sin Nx at phases."""
    phases = np.asarray(phases, dtype=float)
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    return np.column_stack(columns)


def fit_response(times, advance, kicks, charges, phases, settle, guard=0.0, taus=TAUS, harmonics=TAIL_HARMONICS):
    """Each kick's immediate phase step and the slow part that follows it, per unit charge.

    The advance of the kicked copy is fitted as c0 + c1 t plus, after each kick k of charge
    q_k, q_k (s_k + a(x_k) (1 - exp(-(t - t_k) / tau))), where a is a Fourier series in
    the kick's phase. The slow part is the amplitude's recovery and the follower's hold
    on vtune turned into phase; tau is the candidate that fits best. Crossings from guard
    before a kick to settle after it are left out. Returns steps s_k in s/C, the coefficients
    of a in s/C, tau, c1 (the copies' fractional frequency difference) and the rms residual.
    """
    times = _increasing("crossing times", times, 3)
    advance = np.asarray(advance, dtype=float)
    kicks = _increasing("kick times", kicks, 1)
    charges = np.asarray(charges, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if advance.shape != times.shape or not np.all(np.isfinite(advance)):
        raise ValueError("advance must be finite and match the crossing times")
    if charges.shape != kicks.shape or phases.shape != kicks.shape or np.any(charges == 0):
        raise ValueError("each kick needs a non-zero charge and a phase")
    keep = np.ones(times.size, dtype=bool)
    for kick in kicks:
        keep &= ~((times > kick - guard) & (times < kick + settle))
    t, y = times[keep], advance[keep]
    for k, kick in enumerate(kicks):
        window = (t > kick) & (t < (kicks[k + 1] if k + 1 < kicks.size else np.inf))
        if np.count_nonzero(window) < 2 or np.count_nonzero(t < kicks[0]) < 2:
            raise ValueError(f"too few crossings around kick {k}")
    after = np.clip(t[:, None] - kicks[None, :], 0, None)
    started = (t[:, None] > kicks[None, :]) * charges[None, :]
    shape = harmonic_columns(phases, harmonics)

    def solve(tau):
        slow = (started * (1 - np.exp(-after / tau))) @ shape
        matrix = np.column_stack([np.ones_like(t), t - kicks[0], started, slow])
        scale = np.linalg.norm(matrix, axis=0)
        scale[scale == 0] = 1.0
        solution = np.linalg.lstsq(matrix / scale, y, rcond=None)[0] / scale
        return float(np.sqrt(np.mean((matrix @ solution - y) ** 2))), tau, solution

    # the best candidate, then a golden-section search between its neighbours
    taus = np.sort(np.asarray(taus, dtype=float))
    found = [solve(tau) for tau in taus]
    best = int(np.argmin([rms for rms, _, _ in found]))
    rms, tau, solution = found[best]
    if taus.size > 2:
        low, high = np.log(taus[max(best - 1, 0)]), np.log(taus[min(best + 1, taus.size - 1)])
        ratio = (np.sqrt(5) - 1) / 2
        for _ in range(20):
            left, right = high - ratio * (high - low), low + ratio * (high - low)
            if solve(np.exp(left))[0] < solve(np.exp(right))[0]:
                high = right
            else:
                low = left
        refined = solve(np.exp((low + high) / 2))
        if refined[0] < rms:
            rms, tau, solution = refined
    count = kicks.size
    return {"steps": solution[2:2 + count], "tail": solution[2 + count:], "tau": float(tau),
            "slope": float(solution[1]), "rms": rms}


def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier coefficients (1, cos, sin, ...) of values at phases."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError("phases and values must be finite and of one length")
    if phases.size < 2 * harmonics + 2:
        raise ValueError(f"{phases.size} points are too few for {harmonics} harmonics")
    return np.linalg.lstsq(harmonic_columns(phases, harmonics), values, rcond=None)[0]


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return harmonic_columns(phases, harmonics) @ np.asarray(coefficients, dtype=float)


def largest_gap(phases):
    """The widest stretch of the cycle, in rad, that holds no phase."""
    ordered = np.sort(np.mod(np.asarray(phases, dtype=float), 2 * np.pi))
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 2 * np.pi))))


def fold(t, waves, rises, phases, cycles):
    """Each waveform averaged over the last cycles of rises, at each phase (0 at the positive peak)."""
    rises = _increasing("rising crossings", rises, cycles + 1)[-(cycles + 1):]
    share = np.mod((np.asarray(phases, dtype=float) + np.pi / 2) / (2 * np.pi), 1.0)
    found = []
    for wave in waves:
        samples = [np.interp(rises[n] + share * (rises[n + 1] - rises[n]), t, wave) for n in range(cycles)]
        found.append(np.mean(samples, axis=0))
    return np.column_stack(found)


def kick_response(data, starts, charges, cycles=8):
    """The kicked copies against the reference: f0, the tank's amplitude, the held
    voltages at the bias points, and for outp, outn and tail the ISF per unit charge.

    step(x) and tail(x) give rad/C at phases x; kicks holds each kick's phase and its
    settled phase shift per unit charge in s/C.
    """
    missing = [name for name in ("time", "v(outp)", "v(outn)", "v(xvco.tail)", "v(outp_p)", "v(outn_p)", "v(outp_t)",
                                 "v(outn_t)") if name not in data]
    if missing:
        raise SimulationError(f"the kick run lacks {', '.join(missing)}")
    t = data["time"]
    reference = data["v(outp)"] - data["v(outn)"]
    rises = crossings(t, reference, 0.0, True)
    edges = crossings(t, reference, 0.0, None)
    centres = np.asarray(starts, dtype=float) + KICK_WIDTH / 2
    f0 = frequency(t, reference, 0.0, start=centres[0])
    period = 1 / f0
    phases = kick_phases(rises, centres)
    if largest_gap(phases) > 8 * np.pi / phases.size:
        raise ValueError("the kicks leave too much of the cycle unvisited")

    found = {}
    first, last = centres[0] - 8 * period, t[-1] - period / 2
    times = edges[(edges > first) & (edges < last)]
    for node, suffix in (("outp", "_p"), ("tail", "_t")):
        kicked = crossings(t, data[f"v(outp{suffix})"] - data[f"v(outn{suffix})"], 0.0, None)
        advance = advances(times, kicked[kicked > first - period / 2])
        fit = fit_response(times, advance, centres, charges, phases, SETTLE * period, KICK_WIDTH)
        shape = fourier_fit(phases, fit["steps"], ISF_HARMONICS)
        found[node] = {
            "step": lambda x, c=shape: 2 * np.pi * f0 * fourier_value(c, x),
            "tail": lambda x, c=fit["tail"]: 2 * np.pi * f0 * fourier_value(c, x),
            "tau": fit["tau"], "rms": fit["rms"], "slope": fit["slope"],
            "kicks": (phases, fit["steps"] + fourier_value(fit["tail"], phases)),
        }
    outp = found["outp"]
    found["outn"] = {"step": lambda x: outp["step"](np.asarray(x) + np.pi),
                     "tail": lambda x: outp["tail"](np.asarray(x) + np.pi), "tau": outp["tau"]}
    found["f0"] = f0
    x = 2 * np.pi * np.arange(POINTS) / POINTS
    found["held"] = fold(t, [data["v(outp)"], data["v(outn)"], data["v(xvco.tail)"]], rises, x, cycles)
    found["amplitude"] = float(np.ptp(data["v(outp)"][t >= rises[-(cycles + 1)]]) / 2)
    return found


def coil_inductance(netlist):
    """Sum of the inductors in the coil cell, in H."""
    values = [spice_number(line.split()[3]) for line in subckt(netlist, "coil")[1].splitlines()
              if line[:1].lower() == "l" and len(line.split()) >= 4]
    if not values:
        raise SimulationError("the coil cell holds no inductor")
    return sum(values)


def spice_number(text):
    """A SPICE value such as 2n, 4.7k or 1meg."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12}[match[2]]
    return float(match[1]) * scale


# Noise runs

def read_noise(work, names):
    """Device noise densities of the noise deck: per output, a list over the points of {name: A/rtHz}."""
    noise = {}
    for output in ("ip", "in", "it", "w"):
        noise[output] = [read_wrdata(Path(work) / f"isf_{output}{j}.dat") for j in range(POINTS)]
    noise["cm"] = read_wrdata(Path(work) / "isf_cm.dat")
    grid = noise["cm"]["frequency"]
    for output in ("ip", "in", "it", "w"):
        for data in noise[output]:
            missing = [name for name in names if name not in data]
            if missing or not np.allclose(data["frequency"], grid):
                raise SimulationError(f"noise output {output} lacks {missing[:3]} or has another grid")
    for data in [noise["cm"]] + [d for output in ("ip", "in", "it", "w") for d in noise[output]]:
        for name, values in data.items():
            if not np.all(np.isfinite(values)) or np.any(values < 0):
                raise SimulationError(f"noise density {name} is garbled")
    noise["frequency"] = grid
    return noise


def amplitude(grid, values, at):
    """values (a density on the rising grid) at the frequencies at, interpolated in log-log."""
    grid = np.asarray(grid, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(at < grid[0] * (1 - 1e-9)) or np.any(at > grid[-1] * (1 + 1e-9)):
        raise ValueError("frequency outside the noise run's sweep")
    floor = np.log(1e-40)
    logs = np.log(np.maximum(np.asarray(values, dtype=float), 1e-40))
    return np.exp(np.maximum(np.interp(np.log(at), np.log(grid), logs), floor))


def sign_pattern(weights, magnitude, weighted):
    """Signs of a device's injections into the held nodes that best explain its weighted noise.

    weights and magnitude are (nodes, points): the weights the w output put on each node's
    current, and the device's noise current amplitude into each node. weighted is its
    amplitude in w. A device's injections keep their signs over the cycle, since they
    follow from where it sits; the first node it reaches is taken as positive.
    """
    weights = np.asarray(weights, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    weighted = np.asarray(weighted, dtype=float)
    if magnitude.shape != weights.shape or weighted.shape != weights.shape[1:]:
        raise ValueError("weights, magnitudes and weighted noise do not match")
    largest = magnitude.max(axis=1)
    if largest.max() <= 0:
        return np.ones(weights.shape[0])
    live = largest > 1e-3 * largest.max()
    first = int(np.argmax(live))
    best = None
    for signs in itertools.product((1.0, -1.0), repeat=weights.shape[0]):
        signs = np.array(signs)
        if signs[first] < 0 or np.any(signs[~live] < 0):
            continue
        predicted = np.abs(np.sum(weights * magnitude * signs[:, None], axis=0))
        error = float(np.sum((predicted - weighted) ** 2))
        if best is None or error < best[0]:
            best = (error, signs)
    return best[1]


# Phase noise

def phase_noise(freq, step, tail, tau, base, harmonic):
    """One-sided S_phi in rad^2/Hz of one noise source, from its injections and the nodes' ISFs.

    This is the ISF formulation of Hajimiri and Lee ("A General Theory of Phase Noise in
    Electrical Oscillators", IEEE JSSC 33(2), 1998, sections III and IV), with the noise's
    cyclostationary modulation folded into the injected amplitudes (Gamma_eff = Gamma alpha).
    step and tail are (nodes, points) phase per charge in rad/C at the points' phases
    2 pi j / points: the immediate step and the slow part that builds up with tau (one
    for every node, or one a node). base is
    (nodes, points, len(freq)), the signed noise current amplitude in A/rtHz into each node
    at the offsets, and harmonic (nodes, points, K) the same at k f0 for k = 1..K.

    The DC term of Gamma_eff takes the noise at the offset itself (flicker included), and
    harmonic k takes the noise near k f0; each adds |c|^2 of its two-sided coefficient twice.
    """
    freq = np.asarray(freq, dtype=float)
    step = np.asarray(step, dtype=float)
    tail = np.asarray(tail, dtype=float)
    base = np.asarray(base, dtype=float)
    harmonic = np.asarray(harmonic, dtype=float)
    if freq.ndim != 1 or freq.size == 0 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError("offsets must be positive and finite")
    if step.ndim != 2 or tail.shape != step.shape:
        raise ValueError("step and tail must be (nodes, points)")
    nodes, points = step.shape
    if base.shape != (nodes, points, freq.size) or harmonic.ndim != 3 or harmonic.shape[:2] != (nodes, points):
        raise ValueError("noise amplitudes do not match the nodes, points and offsets")
    for name, values in (("step", step), ("tail", tail), ("base", base), ("harmonic", harmonic)):
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} contains NaN or infinity")
    tau = np.broadcast_to(np.asarray(tau, dtype=float), (nodes,))
    if not np.all(np.isfinite(tau)) or np.any(tau < 0):
        raise ValueError("tau must be finite and not negative")
    if points < 2 * harmonic.shape[2] + 1:
        raise ValueError(f"{points} points cannot resolve {harmonic.shape[2]} harmonics")

    omega = 2 * np.pi * freq
    x = 2 * np.pi * np.arange(points) / points
    gain = step[:, :, None] + tail[:, :, None] / (1 + 1j * omega[None, None, :] * tau[:, None, None])
    total = np.abs(np.mean(np.sum(gain * base, axis=0), axis=0)) ** 2
    for k in range(1, harmonic.shape[2] + 1):
        turn = np.exp(-1j * k * x)[None, :, None]
        c = np.mean(np.sum(gain * harmonic[:, :, k - 1, None] * turn, axis=0), axis=0)
        total = total + 2 * np.abs(c) ** 2
    return total / omega ** 2


def leeson_tank(freq, f0, amplitude, resistance, temperature):
    """One-sided S_phi in rad^2/Hz that the coil's series loss alone gives a tank of one-side amplitude A.

    S_phi = 2 k T R_s (f0 / f)^2 / V_d^2 for the differential swing V_d = 2 A, which is twice
    Leeson's L = (2 k T / P_sig) (f0 / 2 Q f)^2 with P_sig = V_d^2 / 2 R_p, R_p = Q^2 R_s
    and F = 1. It assumes a sinusoidal tank whose ISF across the coil is sin x, a noiseless
    core and no AM-to-PM conversion. On the schematic at tt (code 9, vtune 0.9 V) it gives
    -130.4 dBc/Hz at 1 MHz, and the coil's resistor through the measured ISF gives
    -129.2 dBc/Hz; the settled ISF swings about 15 % more than the sinusoid's.
    """
    freq = np.asarray(freq, dtype=float)
    boltzmann = 1.380649e-23
    return 2 * boltzmann * (temperature + 273.15) * resistance * (f0 / freq) ** 2 / (2 * amplitude) ** 2
