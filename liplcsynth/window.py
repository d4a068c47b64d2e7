"""The window comparator on vtune: its trip points and kickback from one short deck."""

from pathlib import Path

import numpy as np

from liplcsynth.measure import crossings, series
from liplcsynth.spice import ROOT, read_wrdata, run, subckt

DECK = ROOT / "benches" / "decks" / "vcwin.sp"
CELLS = ("vcwin", "cmp", "vbuf", "bias")

FREF = 100e6

# where vcwin's dividers and taps put the trips, as shares of vdd
LOWER_SHARE = 0.345
UPPER_SHARE = 0.683

# Each ramp starts AHEAD of the expected trip on the side the flag is off and runs
# BEYOND it past the other side. The comparators' inputs lag vtune through the kickback
# filters by about 50 mV at RATE, so the ramp runs on further than it starts ahead.
AHEAD = 0.035
BEYOND = 0.085
RATE = 250e3
LEAD = 20e-9

# kickback and power, read at vdd/2 from the 5th cycle on
HOLD = 150e-9
KICK_START = 50e-9

# the steepest local Kvco of the plan, for the spur estimate
KVCO = 240e6

MAX_STEP = 0.5e-9


def _waveforms(t, *values):
    t = series("t", t)
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing")
    found = []
    for index, v in enumerate(values):
        v = series(f"waveform {index}", v)
        if v.size != t.size:
            raise ValueError(f"waveform {index} has {v.size} points against {t.size}")
        found.append(v)
    return t, found


# Stimulus

def stimulus(vdd, fref=FREF):
    """The deck's parameters and control values: a hold at vdd/2, then one ramp across each trip."""
    lower, upper = LOWER_SHARE * vdd, UPPER_SHARE * vdd
    ramp = (AHEAD + BEYOND) / RATE
    params = {"vmid": vdd / 2, "t_lead": LEAD, "t_ramp": ramp, "fref": fref,
              # The first rising edge comes a quarter period in, away from t = 0.
              "t_ref": 0.25 / fref}
    controls = {"t_hold": HOLD, "t_run": LEAD + ramp, "t_max": MAX_STEP,
                "lo_start": lower + AHEAD, "lo_stop": lower - BEYOND,
                "hi_start": upper - AHEAD, "hi_stop": upper + BEYOND}
    return params, controls


def setup(ctx, params, controls):
    lines = [f".include {Path(ctx['header']).resolve()}", f".include {Path(ctx['netlist']).resolve()}"]
    lines += [f".param {name}={value:.9g}" for name, value in params.items()]
    lines += [f".csparam {name}={value:.9g}" for name, value in controls.items()]
    return "\n".join(lines) + "\n"


# Measurements

def decisions(t, ref, out, vdd):
    """Rising ref edges and the flag each one leaves, read a tenth of a period before the next edge.

    The comparator decides on a rising edge and holds its output for the cycle. The last
    edge, whose cycle the run does not cover, is left out. Returns (edges, states).
    """
    t, (ref, out) = _waveforms(t, ref, out)
    rises = crossings(t, ref, vdd / 2, rising=True)
    if rises.size < 3:
        raise ValueError(f"{rises.size} rising ref edges, at least 3 needed")
    reads = rises[:-1] + 0.9 * np.diff(rises)
    return rises[:-1], np.interp(reads, t, out) > vdd / 2


def cycle_means(t, v, edges, period):
    """Mean of v over the period centred on each edge, which takes out the kickback's ripple."""
    t, (v,) = _waveforms(t, v)
    edges = np.asarray(edges, dtype=float)
    if np.any(edges - period / 2 < t[0]) or np.any(edges + period / 2 > t[-1]):
        raise ValueError("a cycle around an edge is outside the waveform")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    area = np.interp(edges + period / 2, t, charge) - np.interp(edges - period / 2, t, charge)
    return area / period


def threshold(t, difference, ref, out, vdd, fref=FREF):
    """Input difference at which a comparator's flag changes over one monotonic ramp.

    difference is inp - inn, and the flag must be high when it is positive enough, low at
    the ramp's start and high at its end or the other way round. Each decision is paired
    with the difference averaged over the cycle around its edge. Where the flag dithers, the
    threshold is the middle of the span between its first new state and its last old one.
    """
    t, (difference, ref, out) = _waveforms(t, difference, ref, out)
    edges, states = decisions(t, ref, out, vdd)
    period = 1 / fref
    keep = (edges - period / 2 >= t[0]) & (edges + period / 2 <= t[-1])
    edges, states = edges[keep], states[keep]
    if edges.size < 3:
        raise ValueError("fewer than 3 whole cycles")
    levels = cycle_means(t, difference, edges, period)
    if not np.ptp(levels) > 1e-6:
        raise ValueError("the input difference does not move over the ramp")
    rising = levels[-1] > levels[0]
    if states[0] == rising:
        raise ValueError(f"the flag starts {'high' if states[0] else 'low'}, on the wrong side of its threshold")
    if states[-1] != rising:
        raise ValueError("the flag does not change over the ramp")
    changed = np.flatnonzero(states == rising)
    stayed = np.flatnonzero(states != rising)
    return float((levels[changed[0]] + levels[stayed[-1]]) / 2)


def vtune_at(points, target):
    """vtune at which the input difference is target, on the straight line through (vtune, difference) points.

    The dividers and taps are resistors, so the difference is a straight line in vtune to
    well under a millivolt. The target may lie outside the points by at most their spread.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 2:
        raise ValueError("need at least two (vtune, difference) points")
    if not np.all(np.isfinite(points)) or not np.isfinite(target):
        raise ValueError("points and target must be finite")
    vtune, difference = points[:, 0], points[:, 1]
    spread = np.ptp(vtune)
    if not spread > 0:
        raise ValueError("the points need two different vtune")
    slope, offset = np.polyfit(vtune, difference, 1)
    if not abs(slope) > 1e-3:
        raise ValueError("the difference does not follow vtune")
    found = (target - offset) / slope
    if not vtune.min() - spread <= found <= vtune.max() + spread:
        raise ValueError(f"{found:.4f} V lies too far outside the points")
    return float(found)


def _cycles(t, fref, start, stop):
    cycles = int(np.floor((stop - start) * fref + 1e-6))
    if cycles < 4:
        raise ValueError(f"{cycles} reference cycles between {start:.3g} and {stop:.3g} s, at least 4 needed")
    if t[0] > start or t[-1] < start + cycles / fref:
        raise ValueError("the waveform does not cover the cycles")
    return cycles


def kick_charge(t, current, fref, start, stop):
    """Charge moved back and forth through a pin per cycle: the peak-to-peak of the integrated
    current less its mean, averaged over whole cycles from start."""
    t, (current,) = _waveforms(t, current)
    cycles = _cycles(t, fref, start, stop)
    grid = np.linspace(start, start + cycles / fref, cycles * 400 + 1)
    # integrate the waveform itself, then resample: edges are narrower than the grid
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    q = np.interp(grid, t, charge)
    q = q - q[0] - (q[-1] - q[0]) * (grid - start) / (grid[-1] - start)
    per_cycle = q[:-1].reshape(cycles, 400)
    return float(np.mean(np.ptp(per_cycle, axis=1)))


def ripple(t, v, fref, start, stop):
    """Amplitude of v's component at fref over whole cycles from start, with its straight-line drift removed."""
    t, (v,) = _waveforms(t, v)
    cycles = _cycles(t, fref, start, stop)
    grid = np.linspace(start, start + cycles / fref, cycles * 200, endpoint=False)
    values = np.interp(grid, t, v)
    values = values - np.polyval(np.polyfit(grid - start, values, 1), grid - start)
    return float(2 * abs(np.mean(values * np.exp(-2j * np.pi * fref * grid))))


def spur_dbc(amplitude, kvco=KVCO, fref=FREF):
    """Sidebands of beta/2 from a ripple of amplitude at fref on vtune, beta = |Kvco| A / fref."""
    if not amplitude >= 0 or not fref > 0:
        raise ValueError("amplitude must be at least 0 and fref positive")
    beta = abs(kvco) * amplitude / fref
    return float(20 * np.log10(max(beta / 2, 1e-12)))


def average_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply source over [start, stop); ngspice's source current is negative."""
    t, (current,) = _waveforms(t, current)
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError("no samples in the window")
    tt, ii = t[keep], current[keep]
    return float(-vdd * np.trapezoid(ii, tt) / (tt[-1] - tt[0]))


# Runs

def simulate(ctx, name="vcwin"):
    """Run the deck at ctx's corner and return its three outputs' columns by name (hold, lower, upper).

    Raises SimulationError when the netlist lacks one of CELLS or the run fails.
    """
    for cell in CELLS:
        subckt(ctx["netlist"], cell)
    params, controls = stimulus(ctx["vdd"])
    work = Path(ctx["dir"])
    work.mkdir(parents=True, exist_ok=True)
    parts = ("hold", "lower", "upper")
    for part in parts:
        (work / f"vcwin_{part}.dat").unlink(missing_ok=True)
    (work / "vcwin_setup.spice").write_text(setup(ctx, params, controls))
    run(DECK.read_text(), work, name)
    return {part: read_wrdata(work / f"vcwin_{part}.dat") for part in parts}


def _column(runs, part, name):
    if part not in runs:
        raise ValueError(f"no {part} run")
    if name not in runs[part]:
        raise ValueError(f"the {part} run has no column {name}")
    return np.asarray(runs[part][name], dtype=float)


def trips(runs, vdd, fref=FREF):
    """trip_lo_v and trip_hi_v, and each comparator's threshold at its inputs (V).

    Each comparator's threshold is mapped to vtune through the operating points at the
    start of the hold and of its own ramp.
    """
    found = {}
    for name, part, inp, inn, flag in (("lo", "lower", "tap_lo", "lower", "vc_lo"),
                                      ("hi", "upper", "upper", "tap_hi", "vc_hi")):
        difference = {run: _column(runs, run, f"v(xwin.{inp})") - _column(runs, run, f"v(xwin.{inn})")
                      for run in ("hold", part)}
        level = threshold(_column(runs, part, "time"), difference[part], _column(runs, part, "v(ref)"),
                          _column(runs, part, f"v({flag})"), vdd, fref)
        points = [(_column(runs, run, "v(tune)")[0], difference[run][0]) for run in ("hold", part)]
        found[f"trip_{name}_v"] = vtune_at(points, level)
        found[f"threshold_{name}_mv"] = 1e3 * level
    return found


def figures(runs, vdd, fref=FREF):
    """Trip points, thresholds, kickback, its spur estimate and power from a run's outputs."""
    found = trips(runs, vdd, fref)
    t = _column(runs, "hold", "time")
    start, stop = KICK_START, t[-1]
    level = ripple(t, _column(runs, "hold", "v(tune)"), fref, start, stop)
    found.update({"kick_fc": 1e15 * kick_charge(t, _column(runs, "hold", "i(vsense)"), fref, start, stop),
                  "kick_ripple_uv": 1e6 * level, "kick_spur_dbc": spur_dbc(level, KVCO, fref),
                  "power_uw": 1e6 * average_power(t, _column(runs, "hold", "i(vwin)"), vdd, start, stop)})
    return found


def trip_points(ctx):
    """(trip_lo_v, trip_hi_v) of vcwin at ctx's corner, supply and temperature.

    ctx is as liplcsynth.spice.signoff_context gives it, and its netlist must hold the cells
    vcwin, cmp, vbuf and bias. The run writes vcwin* files into ctx's folder.
    """
    found = trips(simulate(ctx), ctx["vdd"])
    return found["trip_lo_v"], found["trip_hi_v"]
