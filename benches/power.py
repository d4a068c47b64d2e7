"""Power of the analog IP, locked at its preset point for five reference cycles.

The logic's own deck of kit cells comes with the logic; until then only the
analog part is printed (p_analog_mw), and no p_mw.
"""

import sys
from pathlib import Path

import numpy as np

from liplcsynth.loopdeck import FREF, deck, detector_reset, first_edges, lock_point, locked_start
from liplcsynth.spice import SimulationError, cpu_seconds, read_wrdata, run, signoff_context

CYCLES = 5
LEAD_CYCLES = 3


def main():
    ctx = signoff_context()
    period = 1 / FREF
    try:
        point = lock_point(ctx, FREF)
        edges, div_high = first_edges(ctx, point)
        falls, anchor = locked_start(edges, LEAD_CYCLES, 0.0)
        begin = anchor + period / 2
        stop = begin + CYCLES * period
        locked = dict(point, presets={**point["presets"], **detector_reset(ctx["vdd"], div_high)})
        run(deck(ctx, locked, falls, None, stop, "i(vdd)"), ctx["dir"], "power")
        data = read_wrdata(Path(ctx["dir"]) / "loop.dat")
    except (SimulationError, ValueError) as exc:
        print(f"power bench failed: {exc}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1
    t, current = data["time"], -data["i(vdd)"]
    keep = t >= begin
    if keep.sum() < 100:
        print("power bench failed: too few samples in the averaging window", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1
    average = np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0])
    print(f"p_analog_mw = {average * ctx['vdd'] * 1e3:.3f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
