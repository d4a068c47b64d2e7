"""The divider chain from a tank stand-in: its delay stage by stage and where divq falls."""

from pathlib import Path

import numpy as np

from liplcsynth.measure import count_ok, crossings
from liplcsynth.spice import SimulationError, deck_text, read_wrdata, run, write_setup

F_TANK = 3.2e9
SETTLE = 6e-9
PERIODS = 2
STEPS_PER_CYCLE = 25
DECK = "model_divider"


def setup(ctx, f_tank, stop):
    """Write the chain deck's setup into ctx's folder for a run at f_tank up to stop."""
    step = 1 / f_tank / STEPS_PER_CYCLE
    return write_setup(ctx, DECK, params={"f_tank": f"{f_tank:g}"},
                       csparams={"tstep": f"{step:.4g}", "tstop": f"{stop:.4g}"})


def latest_before(inputs, outputs, period):
    """Mean time from each output edge back to the latest input edge before it.

    The single delays must agree within half an input period, or the pairing is wrong.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size == 0:
        raise ValueError("no input edges")
    outputs = outputs[outputs > inputs[0]]
    if outputs.size == 0:
        raise ValueError("no output edge after an input edge")
    delays = outputs - inputs[np.searchsorted(inputs, outputs, side="right") - 1]
    if np.ptp(delays) > period / 2:
        raise ValueError("delays spread over more than half an input period")
    return float(np.mean(delays))


def quarter_lag(div_falls, divq_falls, period):
    """divq's falling edge after each of div's, as a share of div's period."""
    div_falls = np.asarray(div_falls, dtype=float)
    divq_falls = np.asarray(divq_falls, dtype=float)
    if div_falls.size == 0 or divq_falls.size == 0 or period <= 0:
        raise ValueError("no edges to compare")
    index = np.searchsorted(divq_falls, div_falls, side="right")
    keep = index < divq_falls.size
    if not keep.any():
        raise ValueError("divq never falls after div")
    return float(np.mean(divq_falls[index[keep]] - div_falls[keep]) / period)


def chain_delays(ctx, f_tank=F_TANK):
    """Delays in s from the tank's rising zero crossing to the quarter-rate CML output,
    from there to clk8's rising edge, and from clk8 to div's falling edge; divq's lag as a share."""
    stop = SETTLE + (PERIODS + 0.5) * 32 / f_tank
    setup(ctx, f_tank, stop)
    run(deck_text(DECK), ctx["dir"], "chain")
    data = read_wrdata(Path(ctx["dir"]) / "chain.dat")
    t = data["time"]
    vdd = ctx["vdd"]
    if not count_ok(t, data["v(div)"], f_tank, vdd / 2, SETTLE, PERIODS):
        raise SimulationError(f"the divider chain does not divide {f_tank / 1e9:g} GHz by 32")
    tank = crossings(t, data["v(inp)"] - data["v(inn)"], 0.0)
    quarter = crossings(t, data["v(d4p)"] - data["v(d4n)"], 0.0)
    clock = crossings(t, data["v(clk8)"], vdd / 2)
    div = crossings(t, data["v(div)"], vdd / 2, rising=False)
    divq = crossings(t, data["v(divq)"], vdd / 2, rising=False)
    quarter, clock, div = (edges[edges > SETTLE] for edges in (quarter, clock, div))
    return {
        "cml": latest_before(tank, quarter, 1 / f_tank),
        "conv": latest_before(quarter, clock, 4 / f_tank),
        "tspc": latest_before(clock, div, 4 / f_tank),
        "divq": quarter_lag(div, divq, 32 / f_tank),
    }
