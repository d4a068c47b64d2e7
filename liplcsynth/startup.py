"""Oscillator start-up: its slow bias nodes from a vdd ramp, sequenced by the logic, as a frequency error."""

import re
from pathlib import Path

import numpy as np

from liplcsynth.measure import crossings
from liplcsynth.oscillator import has_subckt, oscillator, tank_frequency
from liplcsynth.spice import ROOT, SimulationError, read_wrdata, run

DECK = ROOT / "benches" / "decks" / "startup.sp"
CONTROL = ROOT / "rtl" / "pll_ctrl.sv"
CELLS = ("bias", "vco", "vbuf", "vhold", "lpf", "coil", "cmldiv2", "outbuf")

# The fastest reference gives BIAS the least time, so it is the worst case here.
F_REF = 102e6
RAMP = 1e-6
# Reset is released just after vdd is up, while the varactor gates still sit high from
# the tank's common mode rising with the ramp. This is the worst release time.
RELEASE = RAMP + 0.1e-6
# first ref rising edge after release, as a share of a period, and the flops' clock to q
EDGE_PHASE = 0.3
CLOCK_TO_Q = 150e-12
# the logic's reset pipe: bias_en, hold and pre rise on the fourth edge after release
FIRST_OUTPUT_EDGE = 4
STEPS = 4
SPARE = 50e-9

# oscillator copies: name, gate step, tail gate step, vtune step (V)
COPIES = (("settled", 0.0, 0.0, 0.0), ("gate", 0.010, 0.0, 0.0), ("tail", 0.0, 0.002, 0.0), ("vtune", 0.0, 0.0, 0.010))
OSC_STEP = 5e-12
OSC_SETTLE = 3e-9
OSC_STOP = 6e-9
SLOW_NODES = ("tgate", "gate", "vtune")
# The model's hold source and filter already settle vtune as the transistor run does, so
# its oscillator carries only the nodes inside the oscillator.
CARRIED_NODES = ("tgate", "gate")
# time constants the settling fit tries
FIT_TAUS = np.geomspace(20e-9, 200e-6, 2000)


# Logic timing

def logic_timing(text):
    """BIAS_CYCLES, SETTLE_CYCLES and WINDOW from the logic's localparams."""
    found = {}
    for name in ("BIAS_CYCLES", "SETTLE_CYCLES", "WINDOW"):
        values = re.findall(rf"^\s*localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"{name}: {len(values)} localparam lines, not one")
        found[name] = int(values[0])
        if found[name] < 1:
            raise ValueError(f"{name} must be at least 1")
    return found


def sequence(timing, f_ref=F_REF, release=RELEASE, phase=EDGE_PHASE, delay=CLOCK_TO_Q, steps=STEPS):
    """Times of the pins' edges and of the search's count windows after reset release.

    Ref edge k (from 1) comes at release + (phase + k - 1) / f_ref. The outputs rise on
    edge FIRST_OUTPUT_EDGE and pre falls BIAS_CYCLES edges later. SEARCH starts one edge
    before pre falls; each step settles SETTLE_CYCLES and counts WINDOW cycles.
    """
    if not (f_ref > 0 and 0 <= phase < 1 and delay >= 0 and steps >= 1):
        raise ValueError("garbled reference timing")
    period = 1 / f_ref
    bias, settle, window = timing["BIAS_CYCLES"], timing["SETTLE_CYCLES"], timing["WINDOW"]

    def edge(k):
        return release + (phase + k - 1) * period

    start = FIRST_OUTPUT_EDGE - 1 + bias
    windows = [(edge(start + settle + (settle + window) * step),
                edge(start + (settle + window) * (step + 1))) for step in range(steps)]
    return {"on": edge(FIRST_OUTPUT_EDGE) + delay, "off": edge(FIRST_OUTPUT_EDGE + bias) + delay,
            "windows": windows}


# Slow run

def settled_values(log, names):
    """Values printed by the deck's op, by node name as in names."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if not match:
            raise SimulationError(f"the op printed no {name}")
        found[name] = float(match.group(1))
    return found


def slow_run(ctx, times):
    workdir = Path(ctx["dir"])
    workdir.mkdir(parents=True, exist_ok=True)
    stop = times["windows"][-1][1] + SPARE
    setup = [f".include {ctx['header']}", f".include {ctx['netlist']}",
             f".param ramp={RAMP:.6g} t_on={times['on']:.9g} t_off={times['off']:.9g} t_stop={stop:.9g}"]
    (workdir / "startup_setup.spice").write_text("\n".join(setup) + "\n")
    log = run(DECK.read_text(), workdir, "startup")
    names = ["v(xvco.tgate)", "v(xvco.gbp)", "v(xvco.gbn)", "v(vtune)", "v(xvco.va)", "v(xvco.vgb)"]
    settled = settled_values(log, names)
    final = {"tgate": settled["v(xvco.tgate)"], "gate": (settled["v(xvco.gbp)"] + settled["v(xvco.gbn)"]) / 2,
             "vtune": settled["v(vtune)"], "va": settled["v(xvco.va)"], "vgb": settled["v(xvco.vgb)"]}
    return slow_nodes(read_wrdata(workdir / "slow.dat")), final


def slow_nodes(data):
    """The slow run's columns by node: the gates as their common mode, va and vgb where written."""
    try:
        nodes = {"time": data["time"], "tgate": data["v(xvco.tgate)"],
                 "gate": (data["v(xvco.gbp)"] + data["v(xvco.gbn)"]) / 2, "vtune": data["v(vtune)"]}
    except KeyError as exc:
        raise SimulationError(f"the slow run wrote no {exc.args[0]}") from exc
    for name in ("va", "vgb"):
        if f"v(xvco.{name})" in data:
            nodes[name] = data[f"v(xvco.{name})"]
    return nodes


# Sensitivity run

def sensitivity_deck(ctx, final, gate, tail, tune):
    """One oscillator with the gates, tail gate and vtune preset this far from settled.

    Every copy is a deck of its own with the same instances in the same order, so a
    mismatch sample draws the same devices in each.
    """
    vdd = ctx["vdd"]
    lines = ["* oscillator for the slow nodes' sensitivities", f".include {ctx['header']}",
             f".include {ctx['netlist']}", f"vdd vdd 0 {vdd}", f"vddosc vddosc 0 {vdd}",
             "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0", f"vb3 b3 0 {vdd}",
             f"vctrl vctrl 0 {final['vtune'] + tune:.5f}"]
    lines += oscillator(True, final["gate"] + gate, "", True, vdd)
    lines += [f".ic v(xvco.tgate)={final['tgate'] + tail:.5f}", ".options method=trap"]
    nodes = "v(outp) v(outn) v(xvco.gbp) v(xvco.gbn) v(xvco.tgate)"
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save outp outn xvco.gbp xvco.gbn xvco.tgate",
              f"tran {OSC_STEP} {OSC_STOP} {OSC_SETTLE - 0.5e-9} {OSC_STEP}", f"wrdata copy.dat {nodes}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cycle_mean(t, v, tank, start):
    """Mean of v over the whole tank cycles after start, from the tank's rising zero crossings."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or not np.all(np.isfinite(v)):
        raise ValueError("garbled waveform")
    rises = crossings(t, tank, 0.0, rising=True)
    rises = rises[rises >= start]
    if rises.size < 2:
        raise ValueError("fewer than 2 tank cycles after start")
    grid = np.linspace(rises[0], rises[-1], 40 * (rises.size - 1) + 1)
    return float(np.mean(np.interp(grid[:-1], t, v)))


def copy_figures(data, start=OSC_SETTLE):
    t = data["time"]
    tank = data["v(outp)"] - data["v(outn)"]
    return {"f": tank_frequency(t, tank, start),
            "gate": cycle_mean(t, (data["v(xvco.gbp)"] + data["v(xvco.gbn)"]) / 2, tank, start),
            "tgate": cycle_mean(t, data["v(xvco.tgate)"], tank, start)}


def sensitivities(base, gate, tail, tune, tune_step):
    """Frequency per volt of gate common mode, tail gate and vtune, from four copies' figures.

    Each copy is a dict of f, gate and tgate. The tail and vtune copies' frequency moves
    are first cleared of their measured gate shift.
    """
    for copy in (base, gate, tail, tune):
        if not all(np.isfinite(copy[k]) for k in ("f", "gate", "tgate")):
            raise ValueError("copy figures contain NaN or infinity")
    if abs(gate["gate"] - base["gate"]) < 1e-4 or abs(tail["tgate"] - base["tgate"]) < 1e-5 or tune_step == 0:
        raise ValueError("a step moved its node by too little to read")
    s_gate = (gate["f"] - base["f"]) / (gate["gate"] - base["gate"])
    s_tail = (tail["f"] - base["f"] - s_gate * (tail["gate"] - base["gate"])) / (tail["tgate"] - base["tgate"])
    s_tune = (tune["f"] - base["f"] - s_gate * (tune["gate"] - base["gate"])) / tune_step
    return {"tgate": s_tail, "gate": s_gate, "vtune": s_tune}


def sensitivity_run(ctx, final):
    figures = []
    for name, gate, tail, tune in COPIES:
        workdir = Path(ctx["dir"]) / f"copy_{name}"
        run(sensitivity_deck(ctx, final, gate, tail, tune), workdir, "copy")
        figures.append(copy_figures(read_wrdata(workdir / "copy.dat")))
    return figures[0]["f"], sensitivities(*figures, COPIES[3][3])


# Windows

def frequency_error(slow, final, slopes, nodes=SLOW_NODES):
    """Tank frequency error in Hz at each point of the slow run, linear in each of the nodes."""
    error = np.zeros_like(np.asarray(slow["time"], dtype=float))
    for node in nodes:
        values = np.asarray(slow[node], dtype=float)
        if values.shape != error.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"{node}: garbled waveform")
        error += slopes[node] * (values - final[node])
    return error


def window_errors(t, error, windows, f0, cycles):
    """Mean frequency error over each window in counts of cycles (a count is f0 / cycles)."""
    t = np.asarray(t, dtype=float)
    error = np.asarray(error, dtype=float)
    if t.size != error.size or t.size < 2 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(error)):
        raise ValueError("garbled error waveform")
    if not (f0 > 0 and cycles > 0):
        raise ValueError("f0 and cycles must be positive")
    counts = []
    for start, end in windows:
        if not (t[0] <= start < end <= t[-1]):
            raise ValueError(f"window {start:.4g} to {end:.4g} s lies outside the run")
        inside = (t > start) & (t < end)
        grid = np.concatenate([[start], t[inside], [end]])
        values = np.interp(grid, t, error)
        mean = np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (end - start)
        counts.append(float(cycles * mean / f0))
    return counts


def worst(values):
    """The value of largest magnitude."""
    values = list(values)
    if not values or not all(np.isfinite(values)):
        raise ValueError("no finite values")
    return max(values, key=abs)


def decay_time(t, error, start):
    """Time from start until |error| first falls under 1/e of its value at start."""
    t = np.asarray(t, dtype=float)
    error = np.asarray(error, dtype=float)
    if t.size != error.size or not (t[0] <= start <= t[-1]):
        raise ValueError("start lies outside the record")
    first = abs(float(np.interp(start, t, error)))
    if first == 0:
        raise ValueError("no error at start")
    after = np.flatnonzero((t > start) & (np.abs(error) < first / np.e))
    if after.size == 0:
        raise ValueError("the error does not fall to 1/e within the record")
    k = after[0]
    t0, t1 = max(t[k - 1], start), t[k]
    e0 = abs(float(np.interp(t0, t, error)))
    e1 = abs(error[k])
    return float(t0 + (t1 - t0) * (e0 - first / np.e) / (e0 - e1) - start)


# Whole measurement

def measure(ctx, f_ref=F_REF, phase=EDGE_PHASE):
    """The slow run, the sensitivities and the frequency error over time at the context's corner.

    ctx is a signoff context. Times are those of the slow run, whose reset is
    released at RELEASE, and ref's first rising edge after release comes phase
    periods later.
    """
    ctx = dict(ctx)
    for key in ("dir", "header", "netlist"):
        ctx[key] = Path(ctx[key]).resolve()
    missing = [cell for cell in CELLS if not has_subckt(ctx["netlist"], cell)]
    if missing:
        raise SimulationError(f"the netlist lacks {', '.join(missing)}")
    timing = logic_timing(CONTROL.read_text())
    times = sequence(timing, f_ref=f_ref, phase=phase)
    slow, final = slow_run(ctx, times)
    f0, slopes = sensitivity_run(ctx, final)
    error = frequency_error(slow, final, slopes)
    counts = window_errors(slow["time"], error, times["windows"], f0, timing["WINDOW"])
    start = times["windows"][0][0]
    return {"timing": timing, "times": times, "slow": slow, "final": final, "f0": f0, "slopes": slopes,
            "error": error, "counts": counts, "start": start}


# Settling for the model

def gate_coupling(t, vtune, start, share, tau):
    """The gates' move from vtune's change after start: share of vtune less a state that
    follows it with tau from start on, and nothing before start."""
    t = np.asarray(t, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    if t.size != vtune.size or t.size < 2 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(vtune)):
        raise ValueError("garbled vtune waveform")
    if not (0 <= share < 1 and tau > 0 and t[0] <= start <= t[-1]):
        raise ValueError("garbled doublet or start")
    moved = np.zeros_like(vtune)
    first = int(np.searchsorted(t, start))
    state = float(np.interp(start, t, vtune))
    previous = (start, state)
    for k in range(first, t.size):
        kept = np.exp(-(t[k] - previous[0]) / tau)
        state = kept * state + (1 - kept) * (vtune[k] + previous[1]) / 2
        previous = (t[k], vtune[k])
        moved[k] = share * (vtune[k] - state)
    return moved


def settling_curve(t, error, start, tau):
    """error held until start, then decaying with tau."""
    t = np.asarray(t, dtype=float)
    return error * np.exp(-np.maximum(t - start, 0.0) / tau)


def fit_settling(t, error, start, end, points=2001, taus=FIT_TAUS):
    """The exponential A exp(-(t - start) / tau) nearest the error over start to end, least squares.

    For each tau on the grid A has a closed form, so the fit is a search over tau
    alone. Returns A, tau and the rms residual.
    """
    t = np.asarray(t, dtype=float)
    error = np.asarray(error, dtype=float)
    if t.size != error.size or t.size < 2 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(error)):
        raise ValueError("garbled error waveform")
    if not (t[0] <= start < end <= t[-1]):
        raise ValueError(f"the span {start:.4g} to {end:.4g} s lies outside the run")
    grid = np.linspace(start, end, points)
    values = np.interp(grid, t, error)
    if not np.any(values):
        raise ValueError("no error to fit")
    shapes = np.exp(-(grid - start)[None, :] / np.asarray(taus)[:, None])
    amplitudes = shapes @ values / np.sum(shapes * shapes, axis=1)
    residuals = np.mean((values[None, :] - amplitudes[:, None] * shapes) ** 2, axis=1)
    best = int(np.argmin(residuals))
    return {"error": float(amplitudes[best]), "tau": float(taus[best]), "rms": float(np.sqrt(residuals[best]))}


def settling(ctx, f_ref, phase=EDGE_PHASE, nodes=CARRIED_NODES, doublet=None):
    """The start-up frequency error from the nodes at f_ref, fitted over the search, with its
    start since reset release.

    The fraction is of the settled tank frequency. Beside the fit's error over the
    windows (fit_counts) are that of the nodes (carried_counts) and of every slow
    node (counts, as the start-up bench gives them). doublet is the model's (share,
    tau): the model's oscillator moves with vtune's change after pre falls as the
    gates do, so that move (gate_coupling) is taken off the gates here.
    """
    found = measure(ctx, f_ref, phase)
    slow = found["slow"]
    t = slow["time"]
    windows = found["times"]["windows"]
    cycles = found["timing"]["WINDOW"]
    if doublet is not None:
        moved = gate_coupling(t, slow["vtune"], found["times"]["off"], *doublet)
        slow = dict(slow, gate=np.asarray(slow["gate"], dtype=float) - moved)
    error = frequency_error(slow, found["final"], found["slopes"], nodes)
    fit = fit_settling(t, error, found["start"], windows[-1][1])
    curve = settling_curve(t, fit["error"], found["start"], fit["tau"])
    return {"error": fit["error"], "fraction": fit["error"] / found["f0"], "tau": fit["tau"], "rms": fit["rms"],
            "after_release": found["start"] - RELEASE, "f0": found["f0"], "counts": found["counts"],
            "carried_counts": window_errors(t, error, windows, found["f0"], cycles),
            "fit_counts": window_errors(t, curve, windows, found["f0"], cycles)}
