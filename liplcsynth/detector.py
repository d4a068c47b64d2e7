"""The detector's reset on-time, as the pump's steering pairs see it, and the charge it leaves."""

from pathlib import Path

import numpy as np

from liplcsynth.measure import crossings
from liplcsynth.pump import cell, clock, testbench
from liplcsynth.spice import SimulationError, read_wrdata, run

# ref and div fall together at both times; the second pair is measured
FALLS = (1e-9, 6e-9)
RISE = 3.5e-9
STOP = 7.5e-9
STEP = 10e-12
PAIRS = {"snk": ("snkp", "snkn"), "src": ("srcp", "srcn")}
# the input whose falling edge turns each pair on
INPUTS = {"snk": "ref", "src": "div"}


def on_time_deck(ctx, vctrl):
    vdd = ctx["vdd"]
    body = cell("", vdd)
    body += clock("ref", "ref", vdd, FALLS, [RISE])
    body += clock("div", "div", vdd, FALLS, [RISE])
    body += [f"vout vctrl 0 {vctrl:.4f}"]
    nodes = "v(ref) v(div) i(vout) " + " ".join(f"v(xpfdcp.{node})" for pair in PAIRS.values() for node in pair)
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {nodes}",
               f"tran {STEP / 10} {STOP} 0 {STEP}", f"wrdata ontime.dat {nodes}", ".endc", ".end"]
    return testbench(ctx, body) + "\n".join(control) + "\n"


def first_pulse(t, v, start):
    """Start and width of the first complete pulse of v above zero that starts after start."""
    rises = crossings(t, v, 0.0, rising=True)
    falls = crossings(t, v, 0.0, rising=False)
    rises = rises[rises >= start]
    if rises.size == 0:
        raise ValueError("no pulse after the compared edges")
    later = falls[falls > rises[0]]
    if later.size == 0:
        raise ValueError("the pulse does not end")
    return float(rises[0]), float(later[0] - rises[0])


def on_times(ctx, vctrl):
    """On-times in s of the sinking (UP) and sourcing (DN) steering pairs for coincident edges,
    and each pair's delay from its input's falling edge."""
    run(on_time_deck(ctx, vctrl), ctx["dir"], "ontime")
    data = read_wrdata(Path(ctx["dir"]) / "ontime.dat")
    t = data["time"]
    found = {}
    for name, (plus, minus) in PAIRS.items():
        difference = data[f"v(xpfdcp.{plus})"] - data[f"v(xpfdcp.{minus})"]
        start, width = first_pulse(t, difference, FALLS[1])
        if not 0 < width < (STOP - FALLS[1]) / 2:
            raise SimulationError(f"the {name} pair is on for {width * 1e12:.0f} ps with coincident edges")
        found[name] = width
        edge = crossings(t, data[f"v({INPUTS[name]})"], ctx["vdd"] / 2, rising=False)
        edge = edge[edge >= FALLS[1] - 0.5e-9]
        if edge.size == 0 or not 0 < start - edge[0] < 2e-9:
            raise SimulationError(f"the {name} pair does not follow {INPUTS[name]}'s falling edge")
        found[f"{name}_delay"] = float(start - edge[0])
    found["charge"] = net_charge(t, data["i(vout)"], FALLS[1])
    return found


def net_charge(t, current, edge, before=0.5e-9, after=1.2e-9):
    """Charge in C that the pump leaves on vctrl around edge, over the current just before it.

    current is the current into vctrl's holding source, which is the current the pump
    puts into vctrl. Positive when DN's charge wins.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.size != current.size or not np.all(np.isfinite(current)):
        raise ValueError("garbled pump current")
    base = (t >= edge - before) & (t < edge)
    window = (t >= edge) & (t <= edge + after)
    if base.sum() < 2 or window.sum() < 2:
        raise ValueError("no samples around the compared edges")
    level = np.trapezoid(current[base], t[base]) / (t[base][-1] - t[base][0])
    return float(np.trapezoid(current[window] - level, t[window]))
