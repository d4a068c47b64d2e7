"""Phase noise of the locked loop: device noise from .noise runs, its transfers to the output and the rms jitter.

Every density here is one-sided, as ngspice's .noise gives it. S_phi is the one-sided PSD of the
output phase in rad^2/Hz, so its integral over positive offsets is the phase variance and the
single-sideband L(f) is S_phi / 2.
"""

import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from liplcsynth import detector, divider, loopgain
from liplcsynth.spice import SimulationError, deck_text, inner, is_flat, read_wrdata, run, run_deck

BAND = (1e4, 50e6)
GROUPS = ("pump", "filter", "follower", "detector", "bias")

# Sources on vctrl by instance. The hold divider is off in lock and sits on vctrl with the
# filter. Whatever is left (the oscillator, the coil, the bench's diodes) belongs elsewhere.
# An extracted pfdcp is flat and keeps no instance names, so all of it counts as the pump.
VCTRL_GROUPS = {
    "pump": ("xpfdcp.xcp", "xpfdcp.xop"),
    "filter": ("xlpf", "xhold"),
    "follower": ("xbuf",),
    "detector": ("xpfdcp.xpfd", "xpfdcp.xbufp", "xpfdcp.xbufn"),
    "bias": ("xbias",),
}
FLAT_VCTRL_GROUPS = {"pump": ("xpfdcp",), "filter": ("xlpf", "xhold"), "follower": ("xbuf",), "bias": ("xbias",)}
# The bias block reaches vtune through the follower's bias. Its path through the varactor's
# gate bias is the oscillator's own, in isf's varactor source.
TUNE_GROUPS = {"follower": ("xbuf",), "bias": ("xbias",)}
DETECTOR_GROUPS = {"detector": ("xpfdcp",), "bias": ("xbias",)}
DIVIDER_GROUPS = {"detector": ("xdiv1", "xdiv2", "xc2c", "xtspc"), "bias": ("xbias",)}

# Paths from the detector's inputs to the pump's steering pairs, first node first, as paths
# below pfdcp's instance. Each entry is a node (a pair is one differential node), the inputs
# of the gates that drive it, and whether it may stay still on an edge. Set edges start at
# the latches' inputs; reset edges start at ubar and dbar, since the reset chain before them
# is common to both pulses and its timing cancels in the net charge.
_SET = {
    "up": [("xpfd.gu1", ("ref", "xpfd.ubar")), ("xpfd.ubar", ("xpfd.rstd", "xpfd.gu2", "xpfd.gu1")),
           ("xpfd.upi", ("xpfd.ubar",)), ("xpfd.ubar_buf", ("xpfd.upi",)), (("up", "upb"), ("xpfd.ubar_buf",)),
           (("snkp", "snkn"), ("up", "upb"))],
    "dn": [("xpfd.gd1", ("div", "xpfd.dbar")), ("xpfd.dbar", ("xpfd.rstd", "xpfd.gd2", "xpfd.gd1")),
           ("xpfd.dni", ("xpfd.dbar",)), ("xpfd.dbar_buf", ("xpfd.dni",)), (("dn", "dnb"), ("xpfd.dbar_buf",)),
           (("srcp", "srcn"), ("dn", "dnb"))],
}
# pfdcp's ports, which are the deck's own nets
_PORTS = ("ref", "div")


def detector_paths(netlist):
    """The detector's paths as the deck names their nodes, set and reset for each side."""
    def name(path):
        return path if path in _PORTS else inner(netlist, "pfdcp", "xpfdcp", path)

    def node(path):
        return tuple(name(p) for p in path) if isinstance(path, tuple) else name(path)

    paths = {}
    for side, chain in _SET.items():
        entries = [(node(n), tuple(name(h) for h in held), False) for n, held in chain]
        paths[f"{side} set"] = entries
        paths[f"{side} reset"] = entries[1:]
    return paths


# From the tank to div's falling edge. A TSPC stage's second node falls only when the stage's
# output rises.
DIVIDER_PATH = [
    (("d2p", "d2n"), ("xdiv1.masterp", "xdiv1.mastern", "xdiv1.clkp", "xdiv1.clkn"), False),
    (("d4p", "d4n"), ("xdiv2.masterp", "xdiv2.mastern", "xdiv2.clkp", "xdiv2.clkn"), False),
    ("xc2c.bn", ("xc2c.an",), False),
    ("xc2c.mid", ("xc2c.bn",), False),
    ("clk8", ("xc2c.mid",), False),
    ("xtspc.second1", ("clk8", "xtspc.first1"), True),
    ("xtspc.q1", ("xtspc.second1", "clk8"), False),
    ("xtspc.second2", ("xtspc.q1", "xtspc.first2"), True),
    ("xtspc.q2", ("xtspc.second2", "xtspc.q1"), False),
    ("xtspc.second3", ("xtspc.q2", "xtspc.first3"), True),
    ("xtspc.q3", ("xtspc.second3", "xtspc.q2"), False),
    ("xtspc.qb", ("xtspc.q3",), False),
    ("div", ("xtspc.qb",), False),
]

# Detector run: both inputs fall together twice, and the second cycle is read.
DETECTOR_FALLS = (0.5e-9, 3e-9)
DETECTOR_RISE = 1.75e-9
DETECTOR_STOP = 4e-9
DETECTOR_STEP = 2e-12
DETECTOR_GAP = 250e-12
# Divider run: the tank stand-in of the divider bench, read at div's last falling edge, which
# a whole div period after the bench's settling time holds. 5 ps steps put the slopes within
# 3 % of a 1.5 ps run at a third of its time.
DIVIDER_STOP = divider.SETTLE + 32 / 3.2e9 + 0.5e-9
DIVIDER_STEP = 5e-12
DIVIDER_GAP = 300e-12

FREEZE_SWEEP = (1e3, 2e10, 3)
LOOP_SWEEP = (1e3, 2e10, 10)
# Above this offset the node's noise current counts as white.
FLOOR_FROM = 1e8
# a switching node's capacitance, from its driver's current over its slope, must lie in here
NODE_CAPACITANCE = (0.1e-15, 2e-12)


def vctrl_groups(netlist):
    return FLAT_VCTRL_GROUPS if is_flat(netlist, "pfdcp") else VCTRL_GROUPS


def _array(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D sequence")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return values


def _grid(freq, name="freq", least=2):
    freq = _array(name, freq)
    if freq.size < least or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{name} must be positive and strictly increasing, at least {least} points")
    return freq


def _offsets(at):
    return _grid(at, "offsets", least=1)


def _density(freq, density, name="density"):
    density = _array(name, density)
    if density.size != freq.size:
        raise ValueError(f"{name} has {density.size} points against {freq.size} frequencies")
    if np.any(density < 0):
        raise ValueError(f"{name} is negative")
    return density


# Integration

def _loglog(freq, density, at):
    """density at the frequencies `at`, interpolated on log scales (linearly where a value is 0)."""
    at = np.asarray(at, dtype=float)
    if np.all(density > 0):
        return np.exp(np.interp(np.log(at), np.log(freq), np.log(density)))
    return np.interp(np.log(at), np.log(freq), density)


def band_power(freq, density, low=BAND[0], high=BAND[1]):
    """Integral of a one-sided PSD from low to high.

    Between grid points the PSD is taken as a power law, so the rule is exact for
    white, 1/f and 1/f^2 noise and any straight line on log scales.
    """
    freq = _grid(freq)
    density = _density(freq, density)
    if not freq[0] <= low < high <= freq[-1]:
        raise ValueError(f"{low:.3g} to {high:.3g} Hz is not inside the spectrum's {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    inside = (freq > low) & (freq < high)
    f = np.concatenate(([low], freq[inside], [high]))
    s = np.concatenate((_loglog(freq, density, [low]), density[inside], _loglog(freq, density, [high])))
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1) + 1
        if abs(exponent) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / exponent * ((f2 / f1) ** exponent - 1)
    return total


def rms_jitter(freq, s_phi, f0, low=BAND[0], high=BAND[1]):
    """RMS jitter in s of an output at f0 whose phase has the one-sided PSD s_phi."""
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError("f0 must be a positive frequency")
    return math.sqrt(band_power(freq, s_phi, low, high)) / (2 * math.pi * f0)


def at_offset(freq, density, offset):
    """A PSD at one offset, interpolated on log scales; the offset must lie inside the spectrum."""
    freq = _grid(freq)
    density = _density(freq, density)
    if not freq[0] <= offset <= freq[-1]:
        raise ValueError(f"{offset:.3g} Hz is outside the spectrum")
    return float(_loglog(freq, density, [offset])[0])


def dbc(s_phi):
    """L(f) in dBc/Hz from the one-sided S_phi."""
    s_phi = np.asarray(s_phi, dtype=float)
    if np.any(~np.isfinite(s_phi)) or np.any(s_phi <= 0):
        raise ValueError("S_phi must be finite and positive for L(f)")
    return 10 * np.log10(s_phi / 2)


# Transfers to the output phase

def transfers(loop, freq, kvco_tune):
    """Output phase per unit of each kind of source, complex, at freq in Hz.

    oscillator: the oscillator's own phase, high-passed by 1/(1+G).
    input: phase at the detector's inputs in rad of the reference, N G/(1+G).
    current: A into vctrl, through the filter, the follower and Kvco/s, in rad/A.
    tune: V on vtune behind the follower, through kvco_tune/s, in rad/V.
    G carries the sampling delay; the paths from vctrl and vtune start behind it.
    """
    freq = _offsets(freq)
    if not (math.isfinite(kvco_tune) and kvco_tune != 0):
        raise ValueError("kvco_tune must be a finite gain other than 0")
    g = loopgain.response(loop, freq)
    rational = loopgain.response(replace(loop, fref=None), freq)
    s = 2j * np.pi * freq
    return {
        "oscillator": 1 / (1 + g),
        "input": loop.n * g / (1 + g),
        "current": 2 * np.pi * loop.n / loop.icp * rational / (1 + g),
        "tune": 2 * np.pi * abs(kvco_tune) / s / (1 + g),
    }


def output_spectra(loop, kvco_tune, freq, oscillator, vctrl, tune, edges):
    """S_phi of the locked output by source, at freq.

    oscillator maps names to the free-running oscillator's S_phi; vctrl, tune and edges map
    groups to current PSDs into vctrl (A^2/Hz), voltage PSDs on vtune (V^2/Hz) and timing
    PSDs at the detector's inputs (s^2/Hz). Groups missing from a kind add nothing.
    """
    freq = _grid(freq)
    h = transfers(loop, freq, kvco_tune)
    gain = {kind: np.abs(value) ** 2 for kind, value in h.items()}
    if not oscillator:
        raise ValueError("no oscillator source")
    spectra = {f"oscillator_{name}": gain["oscillator"] * _density(freq, s, name) for name, s in oscillator.items()}
    for kinds in (vctrl, tune, edges):
        unknown = set(kinds) - set(GROUPS)
        if unknown:
            raise ValueError(f"unknown groups {sorted(unknown)}")
    phase = (2 * np.pi * loop.fref) ** 2 if loop.fref else None
    for group in GROUPS:
        total = np.zeros_like(freq)
        if group in vctrl:
            total += gain["current"] * _density(freq, vctrl[group], group)
        if group in tune:
            total += gain["tune"] * _density(freq, tune[group], group)
        if group in edges:
            if phase is None:
                raise ValueError("timing at the detector needs the loop's fref")
            total += gain["input"] * phase * _density(freq, edges[group], group)
        spectra[group] = total
    return spectra


def budget(freq, spectra, f0):
    """RMS jitter in s of the oscillator's sources together, of every other group and of all."""
    oscillator = [s for name, s in spectra.items() if name.startswith("oscillator_")]
    if not oscillator:
        raise ValueError("no oscillator source in the spectra")
    parts = {"osc": sum(oscillator)}
    parts.update({group: spectra[group] for group in GROUPS})
    found = {name: rms_jitter(freq, s, f0) for name, s in parts.items()}
    found["total"] = rms_jitter(freq, sum(parts.values()), f0)
    return found


# ngspice's noise columns

def noise_sources(columns):
    """Frequencies, each source's total output density by instance path, and onoise_spectrum.

    ngspice names a source's total onoise.<element> or onoise_<element> and adds its parts
    (thermal, flicker, id, ...) behind a further . or _. A flattened element is
    <type>.<path>, and the type letter is dropped. The sources must add up to the total.
    """
    for name in ("frequency", "onoise_spectrum"):
        if name not in columns:
            raise ValueError(f"no {name} column in the noise output")
    freq = _grid(columns["frequency"])
    total = _density(freq, columns["onoise_spectrum"], "onoise_spectrum")
    names = {name for name in columns if re.match(r"onoise[._]", name) and name != "onoise_spectrum"}

    def is_part(name):
        for base, sep, tail in (name.rpartition("."), name.rpartition("_")):
            if sep and base in names and tail and "." not in tail:
                return True
        return False

    sources = {}
    for name in names:
        if is_part(name):
            continue
        element = name[len("onoise") + 1:].split(".")
        path = ".".join(element[1:] if len(element) > 1 and len(element[0]) == 1 else element)
        sources[path] = _density(freq, columns[name], name)
    if not sources:
        raise ValueError("no noise source in the noise output")
    power = sum(d ** 2 for d in sources.values())
    if np.any(np.abs(power - total ** 2) > 1e-3 * total ** 2):
        raise ValueError("the noise sources do not add up to onoise_spectrum")
    return freq, sources, total


def grouped(sources, groups):
    """The sources of each group, {group: {path: density}}; a group must find one at least."""
    found = {}
    for group, prefixes in groups.items():
        members = {path: d for path, d in sources.items() if any(path.startswith(p + ".") for p in prefixes)}
        if not members:
            raise ValueError(f"no noise source of {group} ({', '.join(prefixes)})")
        found[group] = members
    taken = [path for members in found.values() for path in members]
    if len(taken) != len(set(taken)):
        raise ValueError("a source falls in two groups")
    return found


def group_power(columns, groups, at):
    """Each group's PSD at the offsets `at`, from one .noise run's columns."""
    freq, sources, _ = noise_sources(columns)
    at = _offsets(at)
    return {group: _loglog(freq, sum(d ** 2 for d in members.values()), at)
            for group, members in grouped(sources, groups).items()}


# The pump over a locked cycle

def _pulse(k, duty):
    """Fourier coefficient k of a unit pulse of the given duty that starts the period."""
    return (1 - np.exp(-2j * np.pi * k * duty)) / (2j * np.pi * k)


def gated(freq, idle, on, duty, fref, at):
    """PSD at the offsets `at` of one source's current into vctrl over a locked cycle.

    idle and on are the source's densities with the pump steered into dump and with both
    pairs on into vctrl, which they are for a share `duty` of each reference period in lock.
    The source's transfer steps between the two: slow noise reaches vctrl through the mean
    transfer, and noise near each harmonic of fref up to the run's top folds down through
    the step. A density that rises with frequency is capacitive feedthrough, which moves no
    charge over a cycle, so each density folds at the lowest value it has had up to there.
    """
    freq = _grid(freq)
    idle, on = _density(freq, idle, "idle"), _density(freq, on, "on")
    if not 0 <= duty < 1:
        raise ValueError("the pump's on-time must be a share of the period")
    if not fref > 0:
        raise ValueError("fref must be positive")
    at = _offsets(at)
    slow = _loglog(freq, ((1 - duty) * idle + duty * on) ** 2, at)
    harmonics = np.arange(1, int(freq[-1] / fref) + 1)
    if harmonics.size == 0:
        raise ValueError("the noise run stops below fref")
    step = np.minimum.accumulate(on) - np.minimum.accumulate(idle)
    u = np.interp(np.log(harmonics * fref), np.log(freq), step)
    folded = 2 * np.sum(np.abs(u * _pulse(harmonics, duty)) ** 2)
    return slow + folded


def gated_groups(runs, groups, duty, fref, at):
    """Each group's current PSD into vctrl over a locked cycle, from the idle and on runs."""
    (freq, idle, _), (other, on, _) = noise_sources(runs["idle"]), noise_sources(runs["on"])
    if other.size != freq.size or not np.allclose(other, freq):
        raise ValueError("the pump's noise runs differ in frequency")
    idle, on = grouped(idle, groups), grouped(on, groups)
    found = {}
    for group in groups:
        if set(idle[group]) != set(on[group]):
            raise ValueError(f"the pump's noise runs differ in {group}'s sources")
        found[group] = sum(gated(freq, idle[group][p], on[group][p], duty, fref, at) for p in idle[group])
    return found


# Edge timing

def timing_psd(freq, density, current, slope, swing, f_edge, at, floor_from=FLOOR_FROM):
    """Timing PSD in s^2/Hz at the offsets `at` of one switching point.

    At the crossing the node's driver puts `current` into it and the node moves at `slope`;
    density is the noise current into the node held at the crossing, in A/sqrt(Hz). Noise
    gathers on the node for about the time the edge takes to reach the crossing,
    tau = swing / 2 / |slope|. Slow noise moves the delay by tau di / I. White noise, the
    density's floor above floor_from, gives each edge a variance of S tau / 2 I^2, which an
    edge every 1/f_edge spreads evenly up to f_edge / 2.
    """
    freq = _grid(freq)
    density = _density(freq, density)
    if not (math.isfinite(current) and math.isfinite(slope) and current * slope > 0):
        raise ValueError("the driver's current must be finite and of the edge's sign")
    if not (swing > 0 and f_edge > 0):
        raise ValueError("swing and f_edge must be positive")
    top = freq >= floor_from
    if not top.any():
        raise ValueError(f"the noise run stops below {floor_from:.3g} Hz")
    tau = swing / 2 / abs(slope)
    floor = np.min(density[top]) ** 2
    return (tau / current) ** 2 * _loglog(freq, density ** 2, _offsets(at)) + floor * tau / (current ** 2 * f_edge)


def node_values(data, node):
    """A node's waveform from a wrdata file's columns; a pair gives its difference."""
    names = node if isinstance(node, tuple) else (node,)
    for name in names:
        if f"v({name})" not in data:
            raise ValueError(f"the edge run wrote no v({name})")
    values = data[f"v({names[0]})"]
    return values - data[f"v({names[1]})"] if len(names) == 2 else values


def crossings_with_slope(t, v, level):
    """Times where v crosses level either way, interpolated, and v's slope over each step."""
    t = _array("t", t)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("t must rise, at least 2 points")
    v = _array("v", v)
    if v.size != t.size:
        raise ValueError(f"v has {v.size} points against {t.size} times")
    above = v > level
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times, (v[index + 1] - v[index]) / (t[index + 1] - t[index])


def trace(data, path, level, event, gap):
    """The crossing of every node of a path that leads to its last node's crossing at `event`.

    Walking back from the last node, each node's crossing is its latest one within gap
    before the next node's. A node that may stay still is passed by when it has none there;
    any other node must have one. Returns (node, held inputs, time, slope) from the first.
    """
    if "time" not in data:
        raise ValueError("the edge run wrote no time")
    t = data["time"]
    found = []
    reference = event
    for k, (node, held, optional) in enumerate(reversed(path)):
        times, slopes = crossings_with_slope(t, node_values(data, node), level(node))
        if k == 0:
            near = np.flatnonzero(np.isclose(times, event, rtol=0, atol=1e-15))
        else:
            near = np.flatnonzero((times < reference) & (times > reference - gap))
        if near.size == 0:
            if optional and k > 0:
                continue
            raise SimulationError(f"{node} has no crossing within {gap * 1e12:.0f} ps before the next node's")
        i = near[-1]
        found.append((node, held, float(times[i]), float(slopes[i])))
        reference = times[i]
    return found[::-1]


def _names(node):
    return node if isinstance(node, tuple) else (node,)


def _save(nodes):
    return " ".join(f"v({name})" for node in nodes for name in _names(node))


def _path_nodes(paths, always):
    nodes = list(always)
    for path in paths:
        for node, held, _ in path:
            nodes += list(_names(node)) + list(held)
    return list(dict.fromkeys(nodes))


def divider_deck(ctx, f_tank, workdir):
    """The divider bench's deck at f_tank, in finer steps and writing the path's nodes, with its setup in workdir."""
    nodes = _save(_path_nodes([DIVIDER_PATH], ("inp", "inn")))
    divider.setup({**ctx, "dir": Path(workdir)}, f_tank, DIVIDER_STOP)
    return deck_text(divider.DECK, {
        "set wr_vecnames": f"set wr_vecnames\nsave {nodes}",
        "tran ": f"tran {DIVIDER_STEP / 10:g} {DIVIDER_STOP:g} 0 {DIVIDER_STEP:g}",
        "wrdata chain.dat": f"wrdata edges.dat {nodes}",
    })


def divider_netlist():
    """The divider deck's circuit without its analysis, which reads the setup that divider_deck wrote."""
    text = deck_text(divider.DECK)
    end = text.find("\n.options method=trap")
    if end < 0:
        raise SimulationError("the divider deck no longer ends its circuit at .options")
    return text[:end] + "\n"


def at_time(data, node, time):
    return float(np.interp(time, data["time"], node_values(data, node)))


def _compose(name, values):
    """A control line that sets the vector name to values.

    compose reads its values as one expression, so each stands in parentheses: 0.5 -0.2
    would give 0.3.
    """
    return f"compose {name} values " + " ".join(f"({value})" for value in values)


def freeze_deck(netlist, data, crossings, always, workdir):
    """Text of benches/decks/noise_freeze.sp, which holds each crossing still in turn, with its
    setup, circuit and held sources written into workdir.

    netlist is the text of the deck that found the crossings, cut before its clocks or analysis.
    Every node of the paths, every input of their drivers and the nodes of `always` get a
    source, whose level at each crossing is the node's voltage at that time.
    """
    workdir = Path(workdir)
    title, _, circuit = netlist.partition("\n")
    if not circuit.strip():
        raise SimulationError("the frozen crossings' circuit is empty")
    held = []
    for node, inputs, _, _ in crossings:
        held += list(_names(node)) + list(inputs)
    held = list(dict.fromkeys(held + list(always)))
    first = crossings[0][2]
    lines = []
    for k, name in enumerate(held):
        lines += [f"vfz{k} {name} 0 {at_time(data, name, first):.6f}", f"hfz{k} fz{k} 0 vfz{k} 1"]
    probes = [[held.index(name) for name in _names(node)] for node, _, _, _ in crossings]
    lines += ["* each source's level at each crossing, and the probes on the crossing node", ".control"]
    for index, (_, _, time, _) in enumerate(crossings):
        lines.append(_compose(f"level{index}", [f"{at_time(data, name, time):.6f}" for name in held]))
    lines += [_compose("probe_first", [pair[0] for pair in probes]),
              _compose("probe_second", [pair[1] if len(pair) == 2 else -1 for pair in probes]),
              f"set crossings = ( {' '.join(str(index) for index in range(len(crossings)))} )",
              f"set sources = ( {' '.join(str(k) for k in range(len(held)))} )", ".endc"]
    start, stop, points = FREEZE_SWEEP
    (workdir / "noise_freeze_circuit.spice").write_text(f"* {title}\n{circuit}")
    (workdir / "noise_freeze_held.spice").write_text("\n".join(lines) + "\n")
    (workdir / "noise_freeze_setup.spice").write_text(
        ".include noise_freeze_circuit.spice\n.include noise_freeze_held.spice\n"
        f".csparam points={points}\n.csparam fstart={start:g}\n.csparam fstop={stop:g}\n")
    return deck_text("noise_freeze")


def probe_currents(log, crossings):
    """The current each frozen crossing's driver puts into its node, in the order of crossings."""
    values = [float(v) for v in re.findall(r"^i\(vfz\d+\)\s*=\s*(\S+)", log, re.MULTILINE)]
    sizes = [len(_names(node)) for node, _, _, _ in crossings]
    if len(values) != sum(sizes):
        raise SimulationError(f"the frozen crossings printed {len(values)} probe currents, {sum(sizes)} expected")
    found = []
    for size in sizes:
        found.append(values[0] - values[1] if size == 2 else values[0])
        values = values[size:]
    return found


def freeze(netlist, data, crossings, always, groups, workdir):
    """Each crossing held still: its driver's current and the noise current into it by group."""
    workdir = Path(workdir)
    log = run(freeze_deck(netlist, data, crossings, always, workdir), workdir, "freeze")
    found = []
    for index, ((node, _, time, slope), current) in enumerate(zip(crossings, probe_currents(log, crossings))):
        capacitance = current / slope
        if not NODE_CAPACITANCE[0] < capacitance < NODE_CAPACITANCE[1]:
            raise SimulationError(f"{node} frozen at its crossing takes {current * 1e6:.1f} uA against a slope of "
                                  f"{slope / 1e9:.1f} V/ns: the held state does not drive the edge")
        freq, sources, _ = noise_sources(read_wrdata(workdir / f"freeze{index}.dat"))
        density = {group: np.sqrt(sum(d ** 2 for d in members.values()))
                   for group, members in grouped(sources, groups).items()}
        found.append({"node": node, "time": time, "slope": slope, "current": current, "freq": freq,
                      "density": density})
    return found


def swing_of(data, node, start):
    values = node_values(data, node)[data["time"] >= start]
    if values.size < 2:
        raise ValueError("no samples after the start")
    return float(np.ptp(values))


def detector_edges(ctx, vlock, workdir):
    """The detector's and CML buffers' crossings on each edge of the pump's pulses, frozen.

    Returns the frozen crossings and the sinking and sourcing pairs' on-times.
    """
    workdir = Path(workdir)
    nodes = _save(_path_nodes(detector_paths(ctx["netlist"]).values(), _PORTS))
    detector.edge_run({**ctx, "dir": workdir}, f"{vlock:.5f}", DETECTOR_FALLS, DETECTOR_RISE, DETECTOR_STOP,
                      DETECTOR_STEP, nodes, "edges.dat", "edges")
    data = read_wrdata(workdir / "edges.dat")
    start = DETECTOR_FALLS[1]
    vdd = ctx["vdd"]

    def level(node):
        return 0.0 if isinstance(node, tuple) else vdd / 2

    paths = detector_paths(ctx["netlist"])
    on = {}
    crossings = []
    for side in ("up", "dn"):
        pair = paths[f"{side} set"][-1][0]
        times, _ = crossings_with_slope(data["time"], node_values(data, pair), 0.0)
        times = times[times > start]
        if times.size < 2:
            raise SimulationError(f"the {side} pulse of the compared edge does not end")
        on[side] = float(times[1] - times[0])
        for edge, event in (("set", times[0]), ("reset", times[1])):
            crossings += trace(data, paths[f"{side} {edge}"], level, event, DETECTOR_GAP)
    frozen = freeze(detector.circuit(), data, crossings, _PORTS, DETECTOR_GROUPS, workdir)
    for item in frozen:
        item["swing"] = swing_of(data, item["node"], start)
    return frozen, on


def divider_edges(ctx, f_tank, workdir):
    """The divider chain's crossings on the way to div's last falling edge, frozen."""
    workdir = Path(workdir)
    run(divider_deck(ctx, f_tank, workdir), workdir, "edges")
    data = read_wrdata(workdir / "edges.dat")
    vdd = ctx["vdd"]

    def level(node):
        return 0.0 if isinstance(node, tuple) else vdd / 2

    times, slopes = crossings_with_slope(data["time"], node_values(data, "div"), vdd / 2)
    falls = times[(slopes < 0) & (times > divider.SETTLE)]
    if falls.size == 0:
        raise SimulationError("div does not fall after the divider chain has settled")
    crossings = trace(data, DIVIDER_PATH, level, float(falls[-1]), DIVIDER_GAP)
    frozen = freeze(divider_netlist(), data, crossings, ("inp", "inn"), DIVIDER_GROUPS, workdir)
    for item in frozen:
        item["swing"] = swing_of(data, item["node"], divider.SETTLE)
    return frozen


def edge_groups(frozen, f_edge, at):
    """Timing PSD at the detector's inputs by group, summed over the frozen crossings."""
    if not frozen:
        raise ValueError("no frozen crossings")
    found = {}
    for item in frozen:
        for group, density in item["density"].items():
            psd = timing_psd(item["freq"], density, item["current"], item["slope"], item["swing"], f_edge, at)
            found[group] = found.get(group, 0) + psd
    return found


# The loop deck

def loop_runs(ctx, code, vlock):
    """The loop deck's runs at the lock point: the current into vctrl with the pump steered into
    dump and with both its pairs on, and the voltage on vtune with the pump idle.
    Returns each run's columns by name (idle, on, tune), and the sinking and sourcing
    currents in A with one pair on at a time."""
    work = Path(ctx["dir"])
    names = ("idle", "on", "tune")
    work.mkdir(parents=True, exist_ok=True)
    for name in names:
        (work / f"noise_{name}.dat").unlink(missing_ok=True)
    vdd = ctx["vdd"]
    start, stop, points = LOOP_SWEEP
    params = {"vlock": f"{vlock:.5f}", **{f"b{bit}": vdd if code >> bit & 1 else 0 for bit in range(4)}}
    log = run_deck({**ctx, "dir": work}, "loop_noise", params, {"fstart": f"{start:g}", "fstop": f"{stop:g}",
                                                               "points": points})
    pump_states(log)
    return {name: read_wrdata(work / f"noise_{name}.dat") for name in names}, pump_currents(log)


PAIR_NODES = ("v(xpfdcp.snkp)", "v(xpfdcp.snkn)", "v(xpfdcp.srcp)", "v(xpfdcp.srcn)")


def pump_states(log):
    """Check the loop deck's log: both of the pump's pairs off in the idle state, then both on."""
    printed = {name: re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE) for name in PAIR_NODES}
    for name, values in printed.items():
        if len(values) != 2:
            raise SimulationError(f"the loop deck printed {name} {len(values)} times, once a pump state expected")
    for index, (state, sign) in enumerate((("idle", -1), ("on", 1))):
        level = {name: float(values[index]) for name, values in printed.items()}
        snk = level["v(xpfdcp.snkp)"] - level["v(xpfdcp.snkn)"]
        src = level["v(xpfdcp.srcp)"] - level["v(xpfdcp.srcn)"]
        if not (snk * sign > 0 and src * sign > 0):
            raise SimulationError(f"the pump's pairs are not {'off' if sign < 0 else 'on'} in the loop deck's "
                                  f"{state} state ({snk:+.3f} and {src:+.3f} V across them)")


def pump_currents(log):
    """The sinking and sourcing currents from the loop deck's log, as magnitudes in A.

    vctrl's source prints the current into it with the pump idle, with both pairs on,
    with the sinking pair alone and with the sourcing pair alone, in that order.
    """
    values = [float(v) for v in re.findall(r"^i\(vprobe\)\s*=\s*(\S+)", log, re.MULTILINE)]
    if len(values) != 4:
        raise SimulationError(f"the loop deck printed vctrl's current {len(values)} times, 4 expected")
    sink, source = values[2], values[3]
    if not (sink < 0 < source):
        raise SimulationError(f"the pump takes {sink * 1e6:.2f} uA with its sinking pair on and "
                              f"{source * 1e6:.2f} uA with its sourcing pair on: a sink and a source were expected")
    return {"up": -sink, "dn": source}
