"""The detector's reset on-time, as the pump's steering pairs see it, and the charge it leaves."""

from pathlib import Path

import numpy as np

from liplcsynth.measure import crossings
from liplcsynth.spice import SimulationError, deck_text, read_wrdata, run_deck

DECK = "model_detector"
# ref and div fall together at both times; the second pair is measured
FALLS = (1e-9, 6e-9)
RISE = 3.5e-9
STOP = 7.5e-9
STEP = 10e-12
PAIRS = {"snk": ("snkp", "snkn"), "src": ("srcp", "srcn")}
# the input whose falling edge turns each pair on
INPUTS = {"snk": "ref", "src": "div"}


def edge_run(ctx, vctrl, falls, rise, stop, step, nodes, output, name):
    """Run the cell's deck in ctx's folder with vctrl held (its text), the clocks' edges, and
    the run's stop and step, writing nodes (a vector list) to output."""
    params = {"vctrl": vctrl, "fall1": f"{falls[0] * 1e12:.1f}p", "rise": f"{rise * 1e12:.1f}p",
              "fall2": f"{falls[1] * 1e12:.1f}p"}
    steps = {"tstep": f"{step / 10:g}", "tstop": f"{stop:g}", "tmax": f"{step:g}"}
    return run_deck(ctx, DECK, params, steps, name=name,
                    lines={"save ": f"save {nodes}", "wrdata ": f"wrdata {output} {nodes}"})


def circuit():
    """The cell's circuit without its clocks or analysis, for decks that hold ref and div themselves."""
    text = deck_text(DECK)
    end = text.find("\n* clocks")
    if end < 0:
        raise SimulationError("the detector deck no longer starts its clocks with a '* clocks' line")
    return text[:end] + "\n"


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
    nodes = "v(ref) v(div) i(vout) " + " ".join(f"v(xpfdcp.{node})" for pair in PAIRS.values() for node in pair)
    edge_run(ctx, f"{vctrl:.4f}", FALLS, RISE, STOP, STEP, nodes, "ontime.dat", "ontime")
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
