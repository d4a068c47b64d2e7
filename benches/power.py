"""Power of the analog IP, locked at its preset point for five reference cycles.

The logic's own deck of kit cells comes with the logic; until then only the
analog part is printed (p_analog_mw), and no p_mw.
"""

import sys
from pathlib import Path

import numpy as np

from benches.loop import FREF, deck, free_edge, lock_point, start
from liplcsynth.spice import cpu_seconds, read_wrdata, run, signoff_context, SimulationError

CYCLES = 5


def main():
    ctx = signoff_context()
    period = 1 / FREF
    try:
        code, vctrl, raised = lock_point(ctx, FREF)
        anchor = free_edge(ctx, code, vctrl, raised)
        falls, enable = start(anchor, 0.0)
        begin = anchor + period / 2
        stop = begin + CYCLES * period
        run(deck(ctx, code, vctrl, raised, falls, enable, stop, "i(vdd)"), ctx["dir"], "power")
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
