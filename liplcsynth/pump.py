"""The detector-pump cell on its own: pump currents with UP or DN held, and the cell and clocks other decks share."""

from pathlib import Path

import numpy as np

from liplcsynth.spice import SimulationError, read_wrdata, run_deck

EDGE = 50e-12
# The deck's held input falls at 1 and 4 ns, and the average is taken once its pulse has settled.
WINDOW = (8e-9, 10e-9)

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


def currents(ctx, vctrl_levels):
    """UP and DN currents in A at each vctrl level, as magnitudes.

    The current into vctrl must be negative with UP held (UP sinks, since the
    oscillator's gain is negative) and positive with DN held.
    """
    if len(vctrl_levels) != 2:
        raise ValueError(f"the pump deck holds vctrl at two levels, not {len(vctrl_levels)}")
    levels = {"vlow": f"{vctrl_levels[0]:.4f}", "vhigh": f"{vctrl_levels[1]:.4f}"}
    run_deck(ctx, "model_pump", params=levels, csparams=levels, name="pump")
    found = []
    for index, level in enumerate(vctrl_levels):
        data = read_wrdata(Path(ctx["dir"]) / f"held{index}.dat")
        into_up = mean_current(data["time"], data["i(vout_up)"])
        into_dn = mean_current(data["time"], data["i(vout_dn)"])
        if not (into_up < 0 < into_dn):
            raise SimulationError(f"pump at {level:.3f} V: {into_up * 1e6:.2f} uA with UP held and "
                                  f"{into_dn * 1e6:.2f} uA with DN held, expected a sink and a source")
        found.append({"vctrl": float(level), "up": -into_up, "dn": into_dn})
    return found
