"""Duty-cycle monitor: trip points in duty of a 3.2 GHz clock with the output buffer's edges, and power."""

import sys
from pathlib import Path

import numpy as np

from liplcsynth.measure import crossings, duty, series
from liplcsynth.spice import ROOT, SimulationError, cpu_seconds, read_wrdata, run, signoff_context

DECK = ROOT / "benches" / "decks" / "dutymon.sp"
EDGES_DECK = ROOT / "benches" / "decks" / "dutymon_edges.sp"

FCLK = 3.2e9
FREF = 100e6
REF_START = 2e-9
CYCLES = 16

# Decisions before this are left out: the comparators' mean gate charge, which they only
# reach once clocked, still moves both inputs, and the servo is still travelling.
DECIDED_FROM = 50e-9

# Each run starts at its tap's level. The servo's first step, 0.3 % of duty a cycle
# decaying by 0.88, reaches 2.5 % either side before it has to turn. The phase advance is most
# of the filters' lag, which is 30 to 45 ns over the corners.
START = {"lo": 0.4118, "hi": 0.575}
STEP = 0.003
DECAY = 0.88
STEP_MIN = 1e-4
ADVANCE = 30e-9

# tanh width in clock periods: about 30 ps 10-90 % before the source's own RC
EDGE = 0.045

# Ten points and a half to a clock period. The trip is read on the filter's output, so
# the few tenths of a percent that such steps add to the clock's average do not enter it.
TMAX = 1 / (10.5 * FCLK)

# The edges' run: fifty steps a clock period, within 0.015 % of a hundred, and six periods
# to settle before twelve are read
EDGES_STEP = 1 / (50 * FCLK)
EDGES_SETTLE = 6 / FCLK
EDGES_PERIODS = 12

# flag read this far into each reference cycle, and how clean it must be
READ_AT = 0.8
CLEAN = 0.2

# A bracket wider than this has not converged, and decisions that overlap by more than
# this contradict each other.
WIDEST = 0.003
OVERLAP = 0.001


def _waveform(t, v, name):
    t = series("time", t)
    v = series(name, v)
    if t.size != v.size:
        raise ValueError(f"{name} has {v.size} points against {t.size} times")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must be strictly increasing")
    return t, v


def decisions(t, flag, edges, period, vdd):
    """The flag's logic level after each edge, read READ_AT of a period later.

    A read past the waveform's end drops that edge. A level within CLEAN * vdd of
    mid-supply is a garbled flag and fails.
    """
    t, flag = _waveform(t, flag, "flag")
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges + READ_AT * period <= t[-1]]
    if edges.size == 0:
        raise ValueError("no reference edge with a flag read after it")
    level = np.interp(edges + READ_AT * period, t, flag) / vdd
    garbled = np.abs(level - 0.5) < 0.5 - CLEAN
    if np.any(garbled):
        raise ValueError(f"flag not at a logic level {READ_AT} of a period after the edge at "
                         f"{1e9 * edges[garbled][0]:.2f} ns")
    return edges, level > 0.5


def centred_means(t, v, edges, period):
    """Mean of v over one period centred on each edge, so that the comparators' kick and
    the clock's ripple, both periodic, drop out."""
    t, v = _waveform(t, v, "v")
    means = []
    for edge in np.asarray(edges, dtype=float):
        start, stop = edge - period / 2, edge + period / 2
        if start < t[0] or stop > t[-1]:
            raise ValueError(f"the period around {1e9 * edge:.2f} ns is outside the waveform")
        grid = np.linspace(start, stop, 401)
        means.append(np.trapezoid(np.interp(grid, t, v), grid) / period)
    return np.array(means)


def bracket(levels, above):
    """Trip level between the highest level decided below it and the lowest decided above.

    Returns (trip, width). The width is negative where decisions overlap; both sides
    must have been decided at least once.
    """
    levels = series("levels", levels)
    above = np.asarray(above, dtype=bool)
    if above.shape != levels.shape:
        raise ValueError(f"{above.size} decisions against {levels.size} levels")
    if not np.any(above) or np.all(above):
        raise ValueError("the flag never changed: the trip is outside the sweep")
    low = levels[~above].max()
    high = levels[above].min()
    return float((low + high) / 2), float(high - low)


def trip(data, flag, average, tap, vdd, upper):
    """Trip point in duty and its bracket's width, both as fractions.

    The comparator's decision at each reference edge is set against the difference of
    its two inputs, each averaged over the period around the edge. That difference is
    free of the filter's lag and of the slow start-up common to both inputs. The trip is
    the tap's level at the operating point, where the comparators still draw nothing,
    plus the difference where the flag changes, over vdd. The source's edges are odd
    about their mid-points, so the average of clk is its duty times vdd.
    """
    period = 1 / FREF
    t = data["time"]
    edges = crossings(t, data["v(ref)"], vdd / 2, rising=True)
    edges = edges[edges - period / 2 >= DECIDED_FROM]
    edges, high = decisions(t, data[flag], edges, period, vdd)
    difference = centred_means(t, data[average] - data[tap], edges, period) / vdd
    # dc_hi is high above its trip, dc_lo below its own
    level, width = bracket(difference, high if upper else ~high)
    if width > WIDEST:
        raise ValueError(f"the servo has not converged: bracket {100 * width:.3f} % wide")
    if width < -OVERLAP:
        raise ValueError(f"decisions overlap by {-100 * width:.3f} %")
    return data[tap][0] / vdd + level, width


def edge_error(t, clk, vdd, start):
    """Average of clk over its whole periods after start, as a fraction of vdd, less its
    duty at vdd/2 as a fraction: what the edges' shape adds to the monitor's reading."""
    t, clk = _waveform(t, clk, "clk")
    inside = t >= start
    t, clk = t[inside], clk[inside]
    rises = crossings(t, clk, vdd / 2, rising=True)
    if rises.size < 3:
        raise ValueError(f"{max(rises.size - 1, 0)} whole clock periods after the start, at least 2 needed")
    within = (t > rises[0]) & (t < rises[-1])
    x = np.concatenate(([rises[0]], t[within], [rises[-1]]))
    y = np.concatenate(([vdd / 2], clk[within], [vdd / 2]))
    mean = np.trapezoid(y, x) / (rises[-1] - rises[0])
    return float(mean / vdd - duty(t, clk, vdd / 2) / 100)


def mean_power(t, current, vdd, start):
    """Mean power in W drawn from the supply after start; the current flows out of it."""
    t, current = _waveform(t, current, "current")
    inside = t >= start
    if np.count_nonzero(inside) < 2:
        raise ValueError("no waveform after the start")
    return float(-vdd * np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def setup(ctx):
    stop = REF_START + (CYCLES + 0.5) / FREF
    servo_start = REF_START + READ_AT / FREF
    return (f".include {Path(ctx['header']).resolve()}\n.include {Path(ctx['netlist']).resolve()}\n"
            f".param fclk={FCLK} fref={FREF} edge={EDGE} ref_start={REF_START} servo_start={servo_start}\n"
            f".param step={STEP} decay={DECAY} step_min={STEP_MIN} advance={ADVANCE}\n"
            f".param start_lo={START['lo']} start_hi={START['hi']}\n"
            f".csparam tstop={stop:.4e}\n.csparam tmax={TMAX:.4e}\n")


def edges_setup(ctx, duty_lo, duty_hi):
    stop = EDGES_SETTLE + (EDGES_PERIODS + 1) / FCLK
    return (f".include {Path(ctx['header']).resolve()}\n.include {Path(ctx['netlist']).resolve()}\n"
            f".param fclk={FCLK} edge={EDGE} duty_lo={duty_lo:.5f} duty_hi={duty_hi:.5f}\n"
            f".csparam duty_hi={duty_hi:.5f}\n.csparam tstop={stop:.4e}\n.csparam step={EDGES_STEP:.4e}\n")


def main():
    ctx = signoff_context()
    vdd = ctx["vdd"]
    work = Path(ctx["dir"])
    try:
        for name in ("dutymon_lo.dat", "dutymon_hi.dat", "dutymon_edges_lo.dat", "dutymon_edges_hi.dat"):
            (work / name).unlink(missing_ok=True)
        work.mkdir(parents=True, exist_ok=True)
        (work / "dutymon_setup.spice").write_text(setup(ctx))
        run(DECK.read_text(), work, "dutymon")
        lower = read_wrdata(work / "dutymon_lo.dat")
        upper = read_wrdata(work / "dutymon_hi.dat")
        trip_lo, width_lo = trip(lower, "v(dc_lo)", "v(xdut.avglo)", "v(xdut.reflo)", vdd, False)
        trip_hi, width_hi = trip(upper, "v(dc_hi)", "v(xdut.avghi)", "v(xdut.refhi)", vdd, True)
        power = mean_power(lower["time"], lower["i(vsup)"], vdd, REF_START)

        # The servo's source has odd edges, so its trips are levels of the average. The
        # buffer's edges, at the same duty, turn them into duty of clk.
        (work / "dutymon_edges_setup.spice").write_text(edges_setup(ctx, trip_lo, trip_hi))
        run(EDGES_DECK.read_text(), work, "dutymon_edges")
        errors = {}
        for name in ("lo", "hi"):
            edges = read_wrdata(work / f"dutymon_edges_{name}.dat")
            errors[name] = edge_error(edges["time"], edges["v(clk)"], vdd, EDGES_SETTLE)
    except (SimulationError, ValueError, KeyError, OSError) as exc:
        print(f"dutymon: {exc}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1

    print(f"trip_lo_pct = {100 * (trip_lo - errors['lo']):.3f}")
    print(f"trip_hi_pct = {100 * (trip_hi - errors['hi']):.3f}")
    print(f"average_lo_pct = {100 * trip_lo:.3f}")
    print(f"average_hi_pct = {100 * trip_hi:.3f}")
    print(f"edge_error_lo_pct = {100 * errors['lo']:.3f}")
    print(f"edge_error_hi_pct = {100 * errors['hi']:.3f}")
    print(f"bracket_lo_pct = {100 * width_lo:.4f}")
    print(f"bracket_hi_pct = {100 * width_hi:.4f}")
    print(f"power_mw = {1e3 * power:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
