"""The detector-pump cell on its own: pump currents with UP or DN held, and the cell and clocks other decks share."""

from pathlib import Path

import numpy as np

from liplcsynth.spice import SimulationError, read_wrdata, run_deck

EDGE = 50e-12
# The deck's held input falls at 1 and 4 ns, and the average is taken once its pulse has settled.
WINDOW = (8e-9, 10e-9)
# UP's levels above vss and DN's under vdd, in pairs, where the pump's compliance is read.
# At tt UP's current reaches zero 0.11 V above vss and DN's 2 mV under vdd, and both are
# back to 99 % some 0.4 V inside the rail.
RAILS = ((0.12, 0.16), (0.22, 0.04))

# the bias block's other outputs, each into a diode of its receiving block
RECEIVERS = [("div", 4), ("div", 4), ("vco", 4), ("ob", 4), ("mon", 2), ("buf", 2)]


def clock(name, node, vdd, falls, rises):
    """PWL clock through 50 ohm with 50 ps edges, high until its first fall."""
    edges = sorted([(t, 0.0) for t in falls] + [(t, vdd) for t in rises])
    points = [(0.0, vdd)]
    level = vdd
    for time, target in edges:
        points += [(time, level), (time + EDGE, target)]
        level = target
    wave = " ".join(f"{t * 1e12:.1f}p {v:g}" for t, v in points)
    return [f"v{name} {node}_s 0 pwl({wave})", f"r{name} {node}_s {node} 50"]


def cell(suffix, vdd):
    """One pfdcp cell with a bias block of its own; ref, div and vctrl carry the suffix."""
    x = suffix
    lines = [f"xbias{x} en ib_cp{x} ib_op{x} ib_cml{x} ib_div{x} ib_vco{x} ib_ob{x} ib_mon{x} ib_buf{x} vdd 0 bias"]
    for k, (pin, width) in enumerate(RECEIVERS):
        area, perimeter = round(0.29 * width, 3), round(2 * (width + 0.29), 3)
        lines.append(f"xd{pin}{k}{x} ib_{pin}{x} ib_{pin}{x} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=1 nf=1 "
                     f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    lines.append(f"xpfdcp{x} ref{x} div{x} en vctrl{x} ib_cp{x} ib_op{x} ib_cml{x} vdd 0 pfdcp")
    return lines


def mean_current(t, current, window=WINDOW):
    """Time average of a current over window, in A."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.size != current.size or t.size < 2 or not np.all(np.isfinite(current)):
        raise ValueError("garbled current")
    keep = (t >= window[0]) & (t <= window[1])
    if keep.sum() < 2:
        raise ValueError("no samples in the averaging window")
    return float(np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def held_levels(vctrl_levels, vdd, rails=RAILS):
    """The deck's four runs as (UP cell's level, DN cell's level): the two levels of the control
    range for both, then UP near vss and DN near vdd at each pair of RAILS."""
    if len(vctrl_levels) != 2:
        raise ValueError(f"the pump deck holds vctrl at two levels of the control range, not {len(vctrl_levels)}")
    if len(rails) != 2 or not all(0 < above < vdd / 2 and 0 < below < vdd / 2 for above, below in rails):
        raise ValueError(f"garbled rail levels {rails}")
    runs = [(level, level) for level in vctrl_levels] + [(above, vdd - below) for above, below in rails]
    return [(round(up, 4), round(dn, 4)) for up, dn in runs]


def currents(ctx, vctrl_levels, rails=RAILS):
    """UP and DN currents in A as magnitudes: at each of two vctrl levels of the control range,
    and for UP near vss and DN near vdd (rails gives the distances from the rail in V).

    The current into vctrl must be negative with UP held (UP sinks, since the
    oscillator's gain is negative) and positive with DN held, in the control range.
    Near the rails either may run the other way. Returns the control range's points
    (vctrl, up, dn) and the rails' as {"up": [(vctrl, A), ...], "dn": [...]}.
    """
    runs = held_levels(vctrl_levels, ctx["vdd"], rails)
    levels = {}
    for index, (up, dn) in enumerate(runs):
        levels[f"up{index}"], levels[f"dn{index}"] = f"{up:.4f}", f"{dn:.4f}"
    run_deck(ctx, "model_pump", csparams=levels, name="pump")
    line, near = [], {"up": [], "dn": []}
    for index, (up, dn) in enumerate(runs):
        data = read_wrdata(Path(ctx["dir"]) / f"held{index}.dat")
        into_up = mean_current(data["time"], data["i(vout_up)"])
        into_dn = mean_current(data["time"], data["i(vout_dn)"])
        if index < len(vctrl_levels):
            if not (into_up < 0 < into_dn):
                raise SimulationError(f"pump at {up:.3f} V: {into_up * 1e6:.2f} uA with UP held and "
                                      f"{into_dn * 1e6:.2f} uA with DN held, expected a sink and a source")
            line.append({"vctrl": float(up), "up": -into_up, "dn": into_dn})
        else:
            near["up"].append((float(up), -into_up))
            near["dn"].append((float(dn), into_dn))
    return line, near


def rail_limit(points, linear, toward):
    """Where a current held toward a rail reaches zero, and the width over which it comes back.

    The current is taken as linear(v) tanh((v - zero) / width) for UP, which drives
    vctrl toward vss ("vss"), and linear(v) tanh((zero - v) / width) for DN ("vdd").
    points are two (vctrl, A) pairs near the rail and linear gives the control range's
    line at a level. Returns (zero, width) in V.
    """
    if toward not in ("vss", "vdd"):
        raise ValueError(f"no rail {toward!r}")
    if len(points) != 2:
        raise ValueError(f"the limit is fitted through two points, not {len(points)}")
    (v1, i1), (v2, i2) = sorted((float(v), float(i)) for v, i in points)
    ratios = [i1 / linear(v1), i2 / linear(v2)]
    if not (v2 > v1 and all(np.isfinite(ratios)) and all(abs(r) < 1 for r in ratios)):
        raise ValueError(f"no compliance to fit at {v1:.3f} and {v2:.3f} V: {ratios} of the line")
    sign = 1 if toward == "vss" else -1
    a1, a2 = np.arctanh(ratios)
    width = sign * (v2 - v1) / (a2 - a1) if a2 != a1 else np.inf
    if not (np.isfinite(width) and width > 0):
        raise ValueError(f"the current near {toward} does not fall toward the rail: {ratios}")
    return float(v1 - sign * width * a1), float(width)


def limit(vctrl, zero, width, toward):
    """The share of the line's current left at vctrl, as rail_limit fits it."""
    side = np.asarray(vctrl, dtype=float) - zero if toward == "vss" else zero - np.asarray(vctrl, dtype=float)
    return np.tanh(side / width)
