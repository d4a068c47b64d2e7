"""Detector-pump bench: the transistor pfdcp cell locked through the follower onto a behavioural oscillator."""

import re
import sys
from pathlib import Path

import numpy as np

from liplcsynth import measure, oscillator
from liplcsynth.measure import record, window_mean
from liplcsynth.oscillator import CHARGE_STEP, CHARGE_WINDOW, band_bits, has_subckt, nearest_code, raised_bias
from liplcsynth.pfdcpdeck import (FREF, N, PERIOD, RESUME, balance_deck, detector_nets, div_fall, loop_deck,
                                  nodeset, ref_falls, testbench)
from liplcsynth.spice import SimulationError, cpu_seconds, measures, read_wrdata, run, signoff_context

SPAN = 0.3
KVCO_STEP = 0.1
# The oscillator's points stop early: its frequency is still creeping up by about
# 0.05 % a ns, which moves Kvco by under 1 %. The Kvco points stop sooner, since
# the creep is alike at both points of a pair (under 0.5 % against 4.5 ns).
SETTLE = 3e-9
BAND_STOP = 4.5e-9
KVCO_STOP = 4e-9
# The band search starts from the pair of codes that holds N fref at vdd/2 at each
# corner (9 at tt, 7 at ss, 11 and 12 at ff), so it usually needs one deck. Any other
# pair costs one more deck, never another code.
FIRST_CODES = {"tt": (9, 10), "ss": (7, 8), "ff": (11, 12)}
# The oscillator runs at a fixed 10 ps step, twice the oscillator bench's. The
# trapezoidal rule then runs the tank slow by about 0.34 % at 3.2 GHz, which the
# frequencies undo (prewarped); the charge on vtune needs no correction. At ff about a
# fifth of the steps come out shorter, where the correction is up to 0.07 % too large.
OSC_STEP = 10e-12
ERROR = 1e-9
# A lock's figures are read over its last LAST cycles, and it counts as settled when its
# offset moves by at most DRIFT_PS over them. The 28-cycle locks of the CI run of 1340ac4,
# read again over cycles 8 to 20 at the upper end of the lock range, gave means within 0.2 ps
# of those over cycles 8 to 28 in all 39 runs, and drifts of up to 0.88 ps (ss sample 1),
# most of it the run's step-to-step scatter of some tenths of a ps a cycle.
LAST = 12
DRIFT_PS = 1.0

# Balance runs: div's offset on ref is stepped with C1 held, so that vctrl keeps its
# ripple and vtune its mean as in lock. Each cycle gives the pump's average current
# (the current into C1 plus the charge that C2 gained). That current also follows
# vctrl, by 4 to 8 nA/mV at the slow corner, and vctrl sits some mV off C1 whenever
# the offset is off balance, so we fit the balance with vctrl as a second variable
# and read it with vctrl at C1. Offsets far from the balance still pull the fit
# upward (8 ps for a slow-corner sample at 91 ps read from 0 to 50 ps, 1.4 ps from
# 60 to 100 ps), so a short coarse run centres the fine one.
COARSE = (0.0, 50e-12)
COARSE_CYCLES = 2
FINE = (-10e-12, 0.0, 10e-12)
FINE_CYCLES = 3
# quiet part of each cycle, from div's fall, in which C2 discharges into C1 alone
QUIET = (-3.5e-9, -1e-9)
# the detector's inner nets are read this long before div's last fall, with ref and div high
WAIT = 1e-9
# Lock run: cycles at the balance offset, then one ref edge ERROR early for the sign.
# The first sixteen settle from the balance's start, the last LAST are read. A lock that
# still moves is run once more from where it stopped, as long again. Eight settling
# cycles were enough while the loop's gain near lock ran at 4 to 5 MHz; at its 1.4 to
# 2.8 MHz the start's 1 to 2 ps off the lock still moved up to 1.05 ps over the read
# cycles after a retry (tt sample 8).
LOCK_CYCLES = LAST + 16
RETRY_CYCLES = LOCK_CYCLES
# cycles over which a lock's last vtune is averaged
TAIL = 5
# steering pairs, each on while its first input sits above its second
PAIRS = {"snk": ("snkp", "snkn"), "src": ("srcp", "srcn")}
# the pump deck's first operating point, from which the balance and lock decks start
OPERATING = "pump_op.raw"
# the band deck's first operating point, from which the gain deck's start
BAND_OPERATING = "band_op.raw"


# Measurements

def quiet_capacitance(slopes, currents):
    """Capacitance on vctrl from its slope and the current into C1 in stretches without pump pulses.

    There C dv/dt = leak - i, so a straight-line fit of the current on the slope
    gives -C, and the leak as its intercept.
    """
    slopes = np.asarray(slopes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if slopes.ndim != 1 or slopes.shape != currents.shape or slopes.size < 3:
        raise ValueError("need as many slopes as currents, at least 3")
    if not (np.all(np.isfinite(slopes)) and np.all(np.isfinite(currents))):
        raise ValueError("slopes or currents contain NaN or infinity")
    if np.ptp(slopes) == 0:
        raise ValueError("vctrl's slope does not vary, so the capacitance is unknown")
    capacitance = -np.polyfit(slopes, currents, 1)[0]
    if not capacitance > 0:
        raise ValueError(f"the capacitance on vctrl came out {capacitance * 1e12:.3f} pF")
    return float(capacitance)


def fitted_balance(offsets, levels, currents):
    """Offset at which the pump's average current is zero with vctrl at its reference level.

    Fits current = a + b offset + c level by least squares over the cycles, where level
    is vctrl's mean less C1's voltage, and returns -a / b.
    """
    offsets = np.asarray(offsets, dtype=float)
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if offsets.ndim != 1 or not (offsets.shape == levels.shape == currents.shape) or offsets.size < 4:
        raise ValueError("need as many offsets, levels and currents, at least 4")
    if not all(np.all(np.isfinite(x)) for x in (offsets, levels, currents)):
        raise ValueError("offsets, levels or currents contain NaN or infinity")
    if np.unique(offsets).size < 2:
        raise ValueError("need at least two offsets")
    system = np.column_stack([np.ones_like(offsets), offsets, levels])
    (intercept, gain, _), _, rank, _ = np.linalg.lstsq(system, currents, rcond=None)
    if rank < 3 or not abs(gain) * np.ptp(offsets) > 1e-6 * np.max(np.abs(currents)):
        raise ValueError("the pump's average current does not follow the phase offset")
    return float(-intercept / gain)


def spur_dbc(t, vtune, kvco, start, fref=FREF):
    """Reference spur from vtune's ripple at fref: sidebands of beta/2, beta = |Kvco| A / fref."""
    t, vtune = record(t, vtune)
    keep = t >= start
    tt, vv = t[keep], vtune[keep]
    if tt.size < 2:
        raise ValueError("no samples after start")
    cycles = int((tt[-1] - tt[0]) * fref)
    if cycles < 4:
        raise ValueError("too few reference cycles for the spur")
    grid = np.linspace(tt[0], tt[0] + cycles / fref, cycles * 200, endpoint=False)
    v = np.interp(grid, tt, vv)
    amplitude = 2 * abs(np.mean(v * np.exp(-2j * np.pi * fref * grid)))
    beta = abs(kvco) * amplitude / fref
    return float(20 * np.log10(max(beta / 2, 1e-12)))


def settled_error(ref_falls, div_falls, last=LAST):
    """Mean offset of div on ref over the last cycles, its drift over them and the final offset (s)."""
    offsets = measure.phase_offset(ref_falls, div_falls)
    return float(np.mean(offsets[-last:])), measure.drift(offsets, last), float(offsets[-1])


def operating_point(path):
    """Node voltages at the first point of an ngspice ASCII raw file, by node name.

    Nodes inside a device (a # in the name) are left out.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no such output")
    with path.open() as handle:
        lines = iter(handle)
        header = {}
        for line in lines:
            if line.startswith("Variables:"):
                break
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        else:
            raise ValueError(f"{path.name} has no variables")
        count = int(header.get("No. Variables", 0))
        if count < 1:
            raise ValueError(f"{path.name} holds no vectors")
        try:
            names = [next(lines).split()[1] for _ in range(count)]
            if next(lines).strip() != "Values:":
                raise ValueError(f"{path.name} is not an ASCII raw file")
            values = [float(next(lines).split()[1])] + [float(next(lines)) for _ in range(count - 1)]
        except (StopIteration, IndexError) as exc:
            raise ValueError(f"{path.name} ends inside its first point") from exc
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


def pulse_widths(t, v, start, stop):
    """Widths of the complete pulses of v above zero that start within [start, stop)."""
    t, v = record(t, v)
    rises = measure.crossings(t, v, 0.0, rising=True)
    falls = measure.crossings(t, v, 0.0, rising=False)
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size == 0:
            raise ValueError("a pulse does not end")
        widths.append(later[0] - rise)
    return np.asarray(widths)


# Oscillator

def without_mismatch(ctx):
    """The context with the header's mismatch switched off.

    The oscillator's gain and load are taken at the corner without mismatch: a
    sample's mismatch is meant for the detector-pump cell, and the capacitance
    step compares two copies of the oscillator, which mismatch would make unequal.
    The seed, which draws nothing with mismatch off, is set to 1, so that every sample
    of a corner runs the same decks and the sign-off's store simulates them once.
    """
    header = Path(ctx["dir"]) / "header_nominal.spice"
    text = Path(ctx["header"]).read_text().replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")
    header.write_text(re.sub(r"(?im)^\.option\s+seed\s*=\s*\d+", ".option seed=1", text))
    return dict(ctx, header=str(header))


def prewarped(frequency, step=OSC_STEP):
    """Frequency of a tank whose trapezoidal run at a fixed step shows frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not (np.all(np.isfinite(frequency)) and np.all(frequency > 0)):
        raise ValueError("frequencies must be positive")
    if not np.all(frequency * step < 0.5):
        raise ValueError("the step must be under half a tank period")
    return np.tan(np.pi * frequency * step) / (np.pi * step)


def tank_frequencies(ctx, files, pairs):
    """Prewarped tank frequency from each file, for each (outp, outn) pair of columns."""
    found = []
    for name in files:
        data = read_wrdata(Path(ctx["dir"]) / name)
        t = data["time"]
        found.append([float(prewarped(oscillator.tank_frequency(t, data[p] - data[n], SETTLE))) for p, n in pairs])
    return found


def band_deck(ctx, bias, raised, codes, vtune):
    """One oscillator at vtune, one run per code. The first run's operating point is written
    to BAND_OPERATING, so the runs are recorded from 0."""
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii", "save all"]
    for index, code in enumerate(codes):
        control += band_bits(code, ctx["vdd"])
        control += [f"tran {OSC_STEP} {BAND_STOP:.4g} 0 {OSC_STEP}", f"wrdata band{index}.dat v(outp) v(outn)"]
        if index == 0:
            control.append(f"write {BAND_OPERATING}")
        control.append("destroy all")
    deck = oscillator.testbench(ctx, bias, [f"vctrl vctrl 0 {vtune:.4f}"], raised=raised)
    return deck + "\n".join(control + [".endc", ".end"]) + "\n"


def copies(levels, suffixes):
    """One oscillator's operating point (suffix "") for each copy, named as oscillator.testbench names them."""
    found = {}
    for suffix in suffixes:
        for node, level in levels.items():
            head, dot, rest = node.partition(".")
            found[f"{head}{suffix}{dot}{rest}"] = level
    return found


def fixed_nodes(deck):
    """Nodes that a deck sets itself: those of its .ic lines and of its voltage sources."""
    lines = deck.splitlines()
    fixed = set(re.findall(r"v\(([^)]+)\)", " ".join(line for line in lines if line.lower().startswith(".ic"))))
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0][0] in "vV":
            fixed.update(words[1:3])
    return fixed


def gain_deck(ctx, bias, raised, code, ends, mid, delta, start=None):
    """Two oscillators at one code: a pair of Kvco points a run at each end, then a step of delta
    on one of them at mid for the charge it draws.

    start is one oscillator's operating point, from which each run's own is found.
    """
    def vector(corners):
        return "[ " + " ".join(f"{t:.4g} {v:.4f}" for t, v in corners) + " ]"

    suffixes = ("", "_flat")
    sources = [f"vctrl vctrl 0 pwl(0 {mid:.4f} {CHARGE_STEP:.4g} {mid:.4f})", f"vctrl_flat vctrl_flat 0 {mid:.4f}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save outp outn outp_flat outn_flat"]
    control += band_bits(code, ctx["vdd"])
    for index, end in enumerate(ends):
        low, high = end - KVCO_STEP / 2, end + KVCO_STEP / 2
        control += [f"alter @vctrl[pwl] = {vector([(0, low), (1e-9, low)])}", f"alter vctrl_flat dc = {high:.4f}",
                    f"tran {OSC_STEP} {KVCO_STOP:.4g} {SETTLE - 0.5e-9:.4g} {OSC_STEP}",
                    f"wrdata kvco{index}.dat v(outp) v(outn) v(outp_flat) v(outn_flat)", "destroy all"]
    step = [(0, mid), (CHARGE_STEP, mid), (CHARGE_STEP + 0.1e-9, mid + delta)]
    control += ["save i(vctrl) i(vctrl_flat)", f"alter @vctrl[pwl] = {vector(step)}", f"alter vctrl_flat dc = {mid:.4f}",
                f"tran {OSC_STEP} {CHARGE_WINDOW[1] + 0.1e-9:.4g} 0 {OSC_STEP}",
                "let istep = -i(vctrl)", "let iflat = -i(vctrl_flat)", "wrdata charge.dat istep iflat"]
    deck = oscillator.testbench(ctx, bias, sources, suffixes, raised)
    if start:
        deck += nodeset(copies(start, suffixes), fixed_nodes(deck)) + "\n"
    return deck + "\n".join(control + [".endc", ".end"]) + "\n"


def oscillator_gain(ctx, delta=0.02):
    """Band nearest the target at vdd/2, its local Kvco at both ends of the lock range, its load on vtune,
    and the varactor gates' doublet (share, tau) at vdd/2."""
    mid = ctx["vdd"] / 2
    ctx = without_mismatch(ctx)
    bias = has_subckt(ctx["netlist"], "bias")
    raised = raised_bias(ctx, bias)

    def frequencies(codes):
        run(band_deck(ctx, bias, raised, codes, mid), ctx["dir"], "bands")
        found = tank_frequencies(ctx, [f"band{k}.dat" for k in range(len(codes))], [("v(outp)", "v(outn)")])
        return [frequency for frequency, in found]

    code, _ = nearest_code(frequencies, N * FREF, first=FIRST_CODES.get(ctx["corner"], (8, 9)))
    ends = (mid - SPAN, mid + SPAN)
    start = operating_point(Path(ctx["dir"]) / BAND_OPERATING)
    run(gain_deck(ctx, bias, raised, code, ends, mid, delta, start), ctx["dir"], "gain")
    pairs = tank_frequencies(ctx, [f"kvco{k}.dat" for k in range(len(ends))],
                             [("v(outp)", "v(outn)"), ("v(outp_flat)", "v(outn_flat)")])
    gains = {end: (high - low) / KVCO_STEP for end, (low, high) in zip(ends, pairs)}
    data = read_wrdata(Path(ctx["dir"]) / "charge.dat")
    capacitance = oscillator.step_capacitance(data["time"], data["istep"], data["iflat"], CHARGE_STEP - 0.1e-9,
                                              *CHARGE_WINDOW, delta)
    if not capacitance > 0:
        raise SimulationError(f"the oscillator's capacitance on vtune came out {capacitance * 1e12:.3f} pF")
    # The doublet is read from the gates' network at vdd/2 in about 1 CPU s, where the
    # running tank's fit (oscillator.doublet) takes 10 CPU s a point. At vdd/2 the two
    # shares agree within 1, 3 and 6 % at tt, ss and ff and the time constants within 1 %,
    # and the whole doublet moves the static phase error by 0.02 ps at tt.
    _, network = oscillator.gate_network(ctx, bias, [mid])
    return code, gains, capacitance, network[0]


# Decks

def current_deck(ctx, levels):
    """UP held, then DN held, with vctrl held by a source at each of levels in turn.

    ref falls twice with div high, so UP is set whatever state the first edge found.
    div's first fall then resets the detector and its second sets DN. The deck keeps
    the instance order of the lock decks, so a mismatch sample draws the same cell.
    Between the edges the currents are flat, so the step may grow to 0.5 ns. The first
    run's operating point is written to OPERATING for the later decks to start from.
    vctrl is held, so vtune carries the window's network alone.
    """
    vdd = ctx["vdd"]
    control = []
    for index, level in enumerate(levels):
        control += [f"alter vout dc = {level:.4f}", "tran 50p 32n 0 0.5n",
                    f"meas tran iup{index} avg i(vout) from=12n to=16n",
                    f"meas tran idn{index} avg i(vout) from=28n to=32n"]
        if index == 0:
            control.append(f"write {OPERATING}")
        control.append("destroy all")
    stimulus = "\n".join([
        f"vref refs 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 5n 0 5.05n {vdd} 8n {vdd} 8.05n 0 11n 0 11.05n {vdd})",
        "rref refs ref 50",
        f"vdiv divs 0 pwl(0 {vdd} 18n {vdd} 18.05n 0 21n 0 21.05n {vdd} 24n {vdd} 24.05n 0)",
        "rdiv divs div 50",
        f"vcpen cpen_s 0 {vdd}",
        "rcpen cpen_s cpen 1k",
        f"vout vctrl 0 {levels[0]:.4f}",
        "* the first operating point starts from gmin stepping: a plain Newton start threw the",
        "* window resistors' body sources out of range at ff (sample 8), which ngspice reports as an error",
        ".options noopiter",
        ".control", "set filetype=ascii", "save all", *control, ".endc", ".end", ""])
    return testbench(ctx, stimulus, window=False)


# Runs

def pump_currents(ctx, levels):
    """Current into vctrl at each level with UP held and with DN held, and the deck's first
    operating point.

    Taken here rather than with liplcsynth.pump, which holds UP and DN on two cells in
    one deck: under mismatch those cells draw other samples than the one that is locked.
    """
    found = measures(run(current_deck(ctx, levels), ctx["dir"], "pump"))
    names = [f"{kind}{index}" for index in range(len(levels)) for kind in ("iup", "idn")]
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"pump current ({', '.join(missing)}) was not measured")
    currents = [(found[f"iup{index}"], found[f"idn{index}"]) for index in range(len(levels))]
    return currents, operating_point(Path(ctx["dir"]) / OPERATING)


def balances(ctx, cvt, plans, tag, cycles, skip, start, nets=()):
    """Offset at which the pump's average current is zero with C1 held, and vtune there, for each
    (vlock, steps) in plans, all in one deck.

    ref leads div by each offset in steps for cycles cycles, of which the first skip
    are left out. Returns, for each plan, the offset as scheduled, the measured offset
    less the scheduled one, vtune, and the level of each node in nets WAIT before div's
    last fall. start is an operating point near the deck's own.
    """
    runs = []
    for vlock, steps in plans:
        offsets = [steps[k // cycles] for k in range(len(steps) * cycles)]
        runs.append((vlock, ref_falls(offsets), div_fall(len(offsets)) - PERIOD / 2 + 0.5e-9))
    run(balance_deck(ctx, cvt, runs, nets, start), ctx["dir"], f"balance_{tag}")
    found = []
    for index, (vlock, steps) in enumerate(plans):
        offsets = [steps[k // cycles] for k in range(len(steps) * cycles)]
        data = read_wrdata(Path(ctx["dir"]) / f"balance{index}.dat")
        found.append((*balance(data, ctx["vdd"], vlock, offsets, cycles, skip), waiting(data, nets, len(offsets))))
    return found


def waiting(data, nets, count):
    """Level of each node in nets WAIT before div's last regular fall (of count), with ref and div high."""
    t = data["time"]
    moment = div_fall(count - 1) - WAIT
    if not t[0] <= moment <= t[-1]:
        raise ValueError(f"the record ends before {moment * 1e9:.1f} ns")
    missing = [node for node in nets if f"v({node})" not in data]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not saved")
    return {node: float(np.interp(moment, t, data[f"v({node})"])) for node in nets}


def balance(data, vdd, vlock, offsets, cycles, skip):
    t, current, vctrl = data["time"], data["i(vheld)"], data["v(vctrl)"]
    refs = measure.edges(t, data["v(ref)"], vdd, rising=False)
    divs = measure.edges(t, data["v(div)"], vdd, rising=False)
    if refs.size != len(offsets):
        raise SimulationError(f"{refs.size} ref edges in the balance run, {len(offsets)} expected")
    shift = float(np.mean(measure.phase_offset(refs, divs) - np.asarray(offsets)))

    # capacitance on vctrl
    slopes, quiet = [], []
    for k in range(1, len(offsets)):
        start, end = div_fall(k) + QUIET[0], div_fall(k) + QUIET[1]
        slopes.append(measure.slope(t, vctrl, start, end))
        quiet.append(window_mean(t, current, start, end))
    capacitance = quiet_capacitance(slopes, quiet)

    # pump current per cycle
    kept = [k for k in range(len(offsets)) if k % cycles >= skip]
    levels, pumped, vtune = [], [], []
    for k in kept:
        start, end = div_fall(k) - PERIOD / 2, div_fall(k + 1) - PERIOD / 2
        gained = np.interp(end, t, vctrl) - np.interp(start, t, vctrl)
        pumped.append(window_mean(t, current, start, end) + capacitance * gained / PERIOD)
        levels.append(window_mean(t, vctrl, start, end) - vlock)
        vtune.append(window_mean(t, data["v(vtune)"], start, end) - vlock - levels[-1])
    guess = fitted_balance([offsets[k] for k in kept], levels, pumped)
    return guess, shift, vlock + float(np.mean(vtune))


def lock(ctx, vlock, v0, kvco, cvt, doublet, guess, tag, cycles, preset, start, filter_start=None):
    """Static phase error, its drift, the spur and the sign of the first correction, from guess.

    Also returns vtune's mean over the last cycles and C1's voltage at the end, from
    which a second run can start where this one stopped.
    """
    falls = ref_falls([guess] * cycles + [guess + ERROR])
    stop = div_fall(cycles) + 6e-9
    share, tau = doublet
    run(loop_deck(ctx, vlock, v0, kvco, cvt, falls, stop, filter_start=filter_start, pairs=True, share=share, tau=tau,
                  preset=preset, start=start), ctx["dir"], f"lock_{tag}")
    data = read_wrdata(Path(ctx["dir"]) / "loop.dat")
    t = data["time"]
    vdd = ctx["vdd"]
    refs = measure.edges(t, data["v(ref)"], vdd, rising=False)
    regular = refs[refs > RESUME]
    if regular.size != cycles + 1:
        raise SimulationError(f"{regular.size} regular ref edges, {cycles + 1} expected")
    divs = measure.edges(t, data["v(div)"], vdd, rising=False)
    spe, drift, final = settled_error(regular[:cycles], divs[divs > RESUME])
    spur = spur_dbc(t, data["v(vtune)"], kvco, regular[cycles - LAST])
    early = regular[cycles]
    move = np.interp(early + 5e-9, t, data["v(vctrl)"]) - np.interp(early - 1e-9, t, data["v(vctrl)"])
    end = div_fall(cycles) - PERIOD / 2
    vtune = window_mean(t, data["v(vtune)"], end - TAIL * PERIOD, end)
    zero = float(np.interp(end, t, data["v(xlpf.zero)"]))
    result = {"spe": spe, "drift": drift, "final": final, "spur": spur, "move": float(move), "vtune": vtune,
              "zero": zero}

    # each pair's on-time over the last cycles, the early edge's pulse left out
    first, last = regular[cycles - LAST] - PERIOD / 2, regular[cycles] - PERIOD / 2
    for pair, (plus, minus) in PAIRS.items():
        widths = pulse_widths(t, data[f"v(xpfdcp.{plus})"] - data[f"v(xpfdcp.{minus})"], first, last)
        if widths.size != LAST:
            raise SimulationError(f"the {pair} pair turned on {widths.size} times in the last {LAST} cycles")
        result[f"on_{pair}"] = float(np.mean(widths))
    return result


def lock_end(ctx, vlock, kvco, cvt, doublet, tag, start, operating):
    """Lock at one end of the lock range from its fine balance (guess, shift, vtune, detector nets),
    its operating point found from operating.

    Any start away from the balance costs a tail with R C1 = 384 ns, so a lock that
    still moves is run once more from where it stopped: its last offset, C1's voltage
    and vtune's last mean as the oscillator's centre.
    """
    guess, shift, vtune, preset = start
    result = {"tag": tag, "start": guess + shift}
    result.update(lock(ctx, vlock, vtune, kvco, cvt, doublet, guess, tag, LOCK_CYCLES, preset, operating),
                  attempts=1)
    if abs(result["drift"]) * 1e12 > DRIFT_PS:
        restart = result["final"] - shift, result["vtune"], result["zero"]
        result.update(lock(ctx, vlock, restart[1], kvco, cvt, doublet, restart[0], tag, RETRY_CYCLES, preset,
                           operating, restart[2]), attempts=2)
    return result


def starts(ctx, ends, cvt, operating):
    """Fine balance at each end of the lock range, centred on a coarse one; both ends share each deck."""
    coarse = [found[0] for found in balances(ctx, cvt, [(end, COARSE) for end in ends], "coarse", COARSE_CYCLES, 0,
                                             operating)]
    for end, guess in zip(ends, coarse):
        if not abs(guess) < ERROR:
            raise SimulationError(f"the coarse balance at {end:.3f} V came out {guess * 1e12:.0f} ps")
    plans = [(end, [guess + step for step in FINE]) for end, guess in zip(ends, coarse)]
    return balances(ctx, cvt, plans, "fine", FINE_CYCLES, 1, operating, detector_nets(ctx["netlist"]))


def main():
    ctx = signoff_context()
    mid = ctx["vdd"] / 2
    results = []
    try:
        code, gains, cvt, doublet = oscillator_gain(ctx)
        print(f"band_code = {code}")
        print(f"cvtune_pf = {cvt * 1e12:.4f}")
        print(f"doublet_share = {doublet[0]:.4f}")
        print(f"doublet_tau_us = {doublet[1] * 1e6:.3f}")
        currents, operating = pump_currents(ctx, list(gains))
        fine = starts(ctx, list(gains), cvt, operating)
        for (vlock, kvco), (i_up, i_dn), start in zip(gains.items(), currents, fine):
            tag = "lo" if vlock < mid else "hi"
            print(f"kvco_{tag}_mhz_per_v = {kvco / 1e6:.2f}")
            results.append(dict(lock_end(ctx, vlock, kvco, cvt, doublet, tag, start, operating), i_up=i_up,
                                i_dn=i_dn))
    except (SimulationError, ValueError) as exc:
        print(f"pfdcp bench failed: {exc}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    for r in results:
        tag = r["tag"]
        print(f"spe_{tag}_ps = {r['spe'] * 1e12:.2f}")
        print(f"on_snk_{tag}_ps = {r['on_snk'] * 1e12:.1f}")
        print(f"on_src_{tag}_ps = {r['on_src'] * 1e12:.1f}")
        print(f"start_{tag}_ps = {r['start'] * 1e12:.2f}")
        print(f"drift_{tag}_ps = {r['drift'] * 1e12:.3f}")
        print(f"attempts_{tag} = {r['attempts']}")
        print(f"i_up_{tag}_ua = {abs(r['i_up']) * 1e6:.3f}")
        print(f"i_dn_{tag}_ua = {abs(r['i_dn']) * 1e6:.3f}")
        print(f"correction_sign_{tag} = {int(np.sign(r['move']))}")
    unsettled = [r["tag"] for r in results if abs(r["drift"]) * 1e12 > DRIFT_PS]
    if unsettled:
        print(f"pfdcp bench failed: phase error still moves by more than {DRIFT_PS} ps over the last "
              f"{LAST} cycles at the {', '.join(unsettled)} end of the lock range", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1
    print(f"spe_ps = {measure.worst_max([abs(r['spe']) for r in results]) * 1e12:.2f}")
    print(f"spur_dbc = {measure.worst_max([r['spur'] for r in results]):.2f}")
    print(f"correction_sign = {int(max(np.sign(r['move']) for r in results))}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
