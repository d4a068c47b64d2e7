"""The detector's reset on-time, as the pump's steering pairs see it, and the charge it leaves."""

from pathlib import Path

import numpy as np

from liplcsynth import measure
from liplcsynth.measure import crossings
from liplcsynth.spice import SimulationError, deck_text, read_wrdata, run_deck
from liplcsynth.stimulus import EDGE, reference

DECK = "model_detector"
# ref and div fall together at both times; the second pair is measured
FALLS = (1e-9, 6e-9)
RISE = 3.5e-9
STOP = 7.5e-9
STEP = 10e-12
PAIRS = {"snk": ("snkp", "snkn"), "src": ("srcp", "srcn")}
# the input whose falling edge turns each pair on
INPUTS = {"snk": "ref", "src": "div"}

# Charge against offset: the cell with vctrl held, div's fall stepped against ref's in
# groups of SLOPE_GROUP cycles. The first group only takes the detector out of its
# power-up state, and the first SLOPE_SKIP cycles of every other group are left out while
# dump and the op amp settle. The pump's gain near lock is the line through the groups
# within SLOPE_NEAR of zero, and the groups at +-SLOPE_FAR give the charge past the part
# of a pulse where the cell's gain is raised.
SLOPE_DECK = "model_slope"
SLOPE_NEAR = 20e-12
SLOPE_FAR = 400e-12
SLOPE_OFFSETS = (0.0, 0.0, -SLOPE_NEAR, SLOPE_NEAR, -SLOPE_FAR, SLOPE_FAR)
SLOPE_GROUP = 3
SLOPE_SKIP = 1
SLOPE_PERIOD = 10e-9
SLOPE_FIRST = 2e-9
SLOPE_STEP = 10e-12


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


def cycle_charges(t, current, divs, count, period=SLOPE_PERIOD):
    """Charge the source delivers into vctrl in each cycle, from half a period before each div edge."""
    t, current = measure.record(t, current)
    divs = np.asarray(divs, dtype=float)
    if divs.size < count:
        raise ValueError(f"{divs.size} div edges, {count} expected")
    charges = []
    for k in range(count):
        start = divs[k] - period / 2
        end = divs[k + 1] - period / 2 if k + 1 < divs.size else divs[k] + period / 2
        if start < t[0] or end > t[-1]:
            raise ValueError(f"cycle {k} runs outside the record")
        charges.append(measure.window_mean(t, current, start, end) * (end - start))
    return np.asarray(charges)


def _paired(offsets, charges):
    """offsets and charges as finite 1-D arrays of one length (measure.series)."""
    offsets = measure.series("offsets", offsets)
    charges = measure.series("charges", charges)
    if offsets.size != charges.size:
        raise ValueError(f"{offsets.size} offsets against {charges.size} charges")
    return offsets, charges


def zero_charge_offset(offsets, charges):
    """Offset (div less ref) at which a straight line through the cycles' charges crosses zero,
    and the line's slope as a current (the charge's fall per second of offset).

    More lead of ref sinks more from vctrl, so the pump must give less charge as the
    offset grows; the other sense is an error.
    """
    offsets, charges = _paired(offsets, charges)
    if offsets.size < 3:
        raise ValueError("need at least 3 offsets")
    if np.ptp(offsets) < 5e-12:
        raise ValueError("the offsets span under 5 ps, so the charge's slope is unknown")
    gain, intercept = np.polyfit(offsets, charges, 1)
    if not gain < 0:
        raise ValueError(f"the charge rises with ref's lead ({gain * 1e6:.2f} uA): the pump's sense is wrong")
    return float(-intercept / gain), float(-gain)


def charge_curve(offsets, charges, near=SLOPE_NEAR, far=SLOPE_FAR):
    """The cell's gain near lock and its charge far from it, from cycles' charges at their offsets.

    slope is the current of the line through the cycles within near of zero, balance
    its zero crossing and charge_zero its charge at zero offset. sink and source are the
    mean charges of the cycles at +far (div lagging, UP on longer) and at -far.
    """
    offsets, charges = _paired(offsets, charges)
    tolerance = 2e-12
    close = np.abs(offsets) <= near + tolerance
    late = np.abs(offsets - far) <= tolerance
    early = np.abs(offsets + far) <= tolerance
    if not (late.any() and early.any()):
        raise ValueError(f"no cycles at +-{far * 1e12:.0f} ps")
    if not close.any() or np.ptp(offsets[close]) < near:
        raise ValueError(f"the cycles within {near * 1e12:.0f} ps of zero span too little for a slope")
    balance, slope = zero_charge_offset(offsets[close], charges[close])
    return {"slope": slope, "balance": balance, "charge_zero": slope * balance, "far": far,
            "sink": float(np.mean(charges[late])), "source": float(np.mean(charges[early]))}


def excess(curve, i_up, i_dn):
    """The cell's gain near lock over its pumps' currents, as the behavioural pump takes it.

    A pulse's one-sided part delivers ratio times the pumps' current for its first
    t_excess, then the current itself. ratio is the slope over the mean of i_up and
    i_dn. t_excess is the charge that the cycles at +-far deliver past the current's
    own share, over the raised part of the current, averaged over both sides; it lies
    in [0, far], and is 0 when the ratio is within 1 % of 1.
    """
    i_up, i_dn = float(i_up), float(i_dn)
    if not (np.isfinite(i_up) and np.isfinite(i_dn) and i_up > 0 and i_dn > 0):
        raise ValueError(f"pump currents must be positive, got {i_up} and {i_dn}")
    ratio = curve["slope"] / ((i_up + i_dn) / 2)
    far = curve["far"]
    sink = -(curve["sink"] - curve["charge_zero"]) - i_up * far
    source = (curve["source"] - curve["charge_zero"]) - i_dn * far
    raised = ratio - 1
    if abs(raised) < 0.01:
        return {"ratio": float(ratio), "t_excess": 0.0, "sink_excess": sink, "source_excess": source}
    time = (sink / i_up + source / i_dn) / 2 / raised
    return {"ratio": float(ratio), "t_excess": float(np.clip(time, 0.0, far)),
            "sink_excess": float(sink), "source_excess": float(source)}


def slope_falls(offsets=SLOPE_OFFSETS, group=SLOPE_GROUP, first=SLOPE_FIRST, period=SLOPE_PERIOD):
    """ref's and div's falling edges, half an edge ahead of their crossings of vdd/2, and the
    offset of div on ref in each cycle."""
    cycles = [offset for offset in offsets for _ in range(group)]
    divs = [first + k * period - EDGE / 2 for k in range(len(cycles))]
    refs = [fall - offset for fall, offset in zip(divs, cycles)]
    return refs, divs, np.array(cycles)


def charge_slope(ctx, vctrl):
    """The cell's charge per cycle against offset with vctrl held (charge_curve), the cycles'
    offsets and charges as read."""
    vdd = ctx["vdd"]
    refs, divs, planned = slope_falls()
    stop = divs[-1] + SLOPE_PERIOD / 2 + EDGE
    stimulus = [reference(vdd, refs, stop, 1 / SLOPE_PERIOD),
                reference(vdd, divs, stop, 1 / SLOPE_PERIOD, name="vdiv", node="divs")]
    Path(ctx["dir"]).mkdir(parents=True, exist_ok=True)
    (Path(ctx["dir"]) / f"{SLOPE_DECK}_stimulus.spice").write_text("\n".join(stimulus) + "\n")
    (Path(ctx["dir"]) / "slope.dat").unlink(missing_ok=True)
    run_deck(ctx, SLOPE_DECK, params={"vctrl": f"{vctrl:.4f}"},
             csparams={"tstop": f"{stop:.4e}", "tmax": f"{SLOPE_STEP:g}"}, name="slope")
    data = read_wrdata(Path(ctx["dir"]) / "slope.dat")
    t = data["time"]
    ref_edges = measure.edges(t, data["v(ref)"], vdd, rising=False)
    div_edges = measure.edges(t, data["v(div)"], vdd, rising=False)
    if ref_edges.size != planned.size or div_edges.size != planned.size:
        raise SimulationError(f"{ref_edges.size} ref and {div_edges.size} div edges in the slope run, "
                              f"{planned.size} expected")
    offsets = measure.phase_offset(ref_edges, div_edges)
    if np.max(np.abs(offsets - planned)) > 3e-12:
        raise SimulationError("the slope run's offsets at the cell's pins are not the planned ones")
    read = planned.size - SLOPE_GROUP
    charges = cycle_charges(t, data["i(vout)"], div_edges[SLOPE_GROUP:], read, SLOPE_PERIOD)
    kept = np.array([k for k in range(read) if k % SLOPE_GROUP >= SLOPE_SKIP])
    # the planned offsets, so that each group's cycles are read together; the pins agree within 3 ps
    offsets = planned[SLOPE_GROUP:][kept]
    return dict(charge_curve(offsets, charges[kept]), offsets=offsets, charges=charges[kept])
