"""Divider chain testbench: cmldiv2, cmldiv2, cml2cmos and tspc8 from a tank stand-in."""

import sys

import numpy as np

from liplcsynth.measure import RATIO, count_ok, crossings  # noqa: F401
from liplcsynth.spice import SimulationError, read_wrdata, run_deck, signoff_context

FREQUENCIES = (2.8e9, 3.0e9, 3.136e9, 3.2e9, 3.264e9, 3.4e9, 3.6e9)
DELAY_FREQUENCY = 3.2e9
SETTLE = 30e-9
WINDOW_PERIODS = 4
STEPS_PER_CYCLE = 50

SUPPLIES = {"div1": "vdiv1", "div2": "vdiv2", "conv": "vconv", "tspc": "vtspc"}


def stage_delay(input_edges, output_edges, period):
    """Mean time from each output edge back to the latest input edge before it.

    Only valid where the stage delay is shorter than its input period, so the
    spread of the single delays is checked against half a period.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    output_edges = output_edges[output_edges > input_edges.min()] if input_edges.size else output_edges
    if input_edges.size == 0 or output_edges.size == 0:
        raise ValueError("stage_delay: no input edge before an output edge")
    latest = input_edges[np.searchsorted(input_edges, output_edges, side="right") - 1]
    delays = output_edges - latest
    if np.ptp(delays) > period / 2:
        raise ValueError("stage_delay: delays spread over more than half a period")
    return float(np.mean(delays))


def simulate(ctx, f_in):
    stop = SETTLE + (WINDOW_PERIODS + 0.5) * RATIO / f_in
    name = f"chain_{f_in / 1e6:.0f}mhz"
    workdir = ctx["dir"] / name
    step = 1 / f_in / STEPS_PER_CYCLE
    run_deck({**ctx, "dir": workdir}, "divider", params={"f_in": f"{f_in:g}"},
             csparams={"tstep": f"{step:g}", "tstop": f"{stop:g}"}, name=name)
    return read_wrdata(workdir / "chain.dat"), stop


def chain_delay(data, f_in, vdd):
    """Tank rising zero crossing to div's falling edge, summed stage by stage."""
    t = data["time"]
    tank = crossings(t, data["v(inp)"] - data["v(inn)"], 0.0)
    first = crossings(t, data["v(d1p)"] - data["v(d1n)"], 0.0)
    second = crossings(t, data["v(d2p)"] - data["v(d2n)"], 0.0)
    clock = crossings(t, data["v(clk)"], vdd / 2)
    div = crossings(t, data["v(div)"], vdd / 2, rising=False)
    first, second, clock, div = (times[times > SETTLE] for times in (first, second, clock, div))
    stages = {
        "div1": stage_delay(tank, first, 1 / f_in),
        "div2": stage_delay(first, second, 2 / f_in),
        "conv": stage_delay(second, clock, 4 / f_in),
        "tspc": stage_delay(clock, div, 4 / f_in),
    }
    return sum(stages.values()), stages


def main():
    ctx = signoff_context()
    vdd = ctx["vdd"]
    miscount = 0
    delay = stages = power = None
    for f_in in FREQUENCIES:
        data, stop = simulate(ctx, f_in)
        t = data["time"]
        ok = count_ok(t, data["v(div)"], f_in, vdd / 2, SETTLE)
        if not ok:
            miscount += 1
        print(f"# {f_in / 1e9:.3f} GHz: {'divides by 32' if ok else 'wrong count'}")
        if f_in == DELAY_FREQUENCY:
            if not ok:
                raise SimulationError("divider: no delay where the chain does not divide")
            delay, stages = chain_delay(data, f_in, vdd)
            window = t >= SETTLE
            span = t[window][-1] - t[window][0]
            power = {block: -vdd * np.trapezoid(data[f"i({source})"][window], t[window]) / span
                     for block, source in SUPPLIES.items()}
    print(f"div_miscount = {miscount}")
    print(f"chain_delay_ps = {delay * 1e12:.1f}")
    for name, value in stages.items():
        print(f"{name}_delay_ps = {value * 1e12:.1f}")
    print(f"p_div_mw = {sum(power.values()) * 1e3:.3f}")
    for name, value in power.items():
        print(f"p_{name}_mw = {value * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
