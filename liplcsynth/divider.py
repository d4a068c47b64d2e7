"""The divider chain from a tank stand-in: its delay stage by stage and where divq falls."""

from pathlib import Path

import numpy as np

from liplcsynth.measure import count_ok, crossings
from liplcsynth.oscillator import divider_kick
from liplcsynth.spice import read_wrdata, run, SimulationError

F_TANK = 3.2e9
SETTLE = 6e-9
PERIODS = 2
STEPS_PER_CYCLE = 25
# the tank's smallest swing and its common mode
TANK_COMMON = 0.9
TANK_PEAK = 0.4
RECEIVERS = [("cp", 2), ("op", 2), ("cml", 4), ("vco", 4), ("ob", 4), ("mon", 2), ("buf", 2)]


def deck(ctx, f_tank, stop):
    vdd = ctx["vdd"]
    step = 1 / f_tank / STEPS_PER_CYCLE
    lines = [f"* divider chain at {f_tank / 1e9:g} GHz", f".include {ctx['header']}", f".include {ctx['netlist']}",
             f"vdd vdd 0 {vdd}",
             "* tank stand-in, a differential sine through 50 ohm a side",
             f"vtankp tankp 0 sin({TANK_COMMON} {TANK_PEAK} {f_tank:g} 0 0 0)",
             f"vtankn tankn 0 sin({TANK_COMMON} {TANK_PEAK} {f_tank:g} 0 0 180)",
             "rtankp tankp inp 50", "rtankn tankn inn 50",
             "xbias vdd ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd 0 bias"]
    for k, (pin, width) in enumerate(RECEIVERS):
        area, perimeter = round(0.29 * width, 3), round(2 * (width + 0.29), 3)
        lines.append(f"xd{pin}{k} ib_{pin} ib_{pin} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=1 nf=1 "
                     f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    lines += [
        "xdiv1 inp inn d2p d2n ib_div vdd 0 cmldiv2",
        "xdiv2 d2p d2n d4p d4n ib_div vdd 0 cmldiv2",
        "xc2c d4p d4n clk8 vdd 0 cml2cmos",
        "xtspc clk8 div divq vdd 0 tspc8",
        "* output buffer's input on the tank, 25 fF a side",
        "cobp inp 0 25f", "cobn inn 0 25f",
        "* wire, about 40 um", "cwd2p d2p 0 4f", "* wire, about 40 um", "cwd2n d2n 0 4f",
        "* wire, about 20 um", "cwd4p d4p 0 2f", "* wire, about 20 um", "cwd4n d4n 0 2f",
        "* wire, about 20 um", "cwclk8 clk8 0 2f",
        "* detector input, logic and route", "cdiv div 0 15f", "* logic", "cdivq divq 0 10f",
        "* the CML dividers leave their balanced state only when kicked",
        divider_kick(vdd, "", ["xdiv1", "xdiv2"]),
        ".options method=trap",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        "wrdata chain.dat v(inp) v(inn) v(d4p) v(d4n) v(clk8) v(div) v(divq)",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    run(deck(ctx, f_tank, stop), ctx["dir"], "chain")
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
