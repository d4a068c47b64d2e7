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
# ref falls with div's first edge of the free run and then once a period. The loop
# starts from its lock presets, so one lead cycle before the average is enough: at tt
# three lead cycles read 0.03 % lower.
LEAD_CYCLES = 1
# The free run only needs div's first falling edge, which comes after about 8 ns at tt.
# When it has not come by FIRST_STOP the longer run of the loop bench looks for it.
FIRST_STOP = 12e-9
# An average of the supply current needs no exact tank frequency, so both runs take
# twice the loop bench's step. At tt this moves the figure by under 0.01 %.
STEP = 12.5e-12


def first_edge(ctx, point):
    """div's first falling edge after 1 ns with the pump off and ref still, and whether div starts high."""
    try:
        return first_edges(ctx, point, count=1, stop=FIRST_STOP, step=STEP)
    except SimulationError:
        return first_edges(ctx, point, count=1)


def main():
    ctx = signoff_context()
    period = 1 / FREF
    try:
        point = lock_point(ctx, FREF)
        edges, div_high = first_edge(ctx, point)
        falls, anchor = locked_start(edges, LEAD_CYCLES, 0.0)
        begin = anchor + period / 2
        stop = begin + CYCLES * period
        locked = dict(point, presets={**point["presets"], **detector_reset(ctx["vdd"], div_high, ctx["netlist"])})
        run(deck(ctx, locked, falls, None, stop, "i(vdd)", STEP), ctx["dir"], "power")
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
