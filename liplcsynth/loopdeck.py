"""The whole transistor loop as the loop and power benches run it: its lock point, presets, deck and start."""

from pathlib import Path

import numpy as np

from liplcsynth import measure
from liplcsynth.oscillator import has_subckt, nearest_band, raised_bias, run_points
from liplcsynth.spice import ROOT, SimulationError, deck_text, inner, read_wrdata, run, write_setup
from liplcsynth.stimulus import EDGE, reference

FREF = 100e6
N = 32
# 50 steps a cycle of the tank
STEP = 6.25e-12
# ref falls with div for this many cycles, pump on, before the compared edge
LEAD_CYCLES = 10
# Half the coil's voltage at its peak current (33 mA through 3.9 ohm at tt). The
# operating point then starts the tank on its orbit instead of at eight times its
# current, which pushed charge onto the varactor gates that took microseconds to leave.
KICK = 0.065
SETTLE_RUN = 40e-9
FIRST_RUN = 22e-9


def falling(data, node, vdd, start=0.0):
    times = measure.edges(data["time"], data[f"v({node})"], vdd, rising=False)
    return times[times > start]


# Lock point and presets

def band_levels(code, vdd):
    """The band code's bits as the levels of their sources, b0 to b3."""
    return {f"b{bit}": vdd if code >> bit & 1 else 0 for bit in range(4)}


def settle_deck(ctx, code, vctrl, common_mode, raised, stop):
    """Text of benches/decks/loop_settle.sp, the oscillator of pll.sp with its follower, bias
    and every next stage, vctrl held. Its setup is written into ctx's folder where ctx has one."""
    if "dir" in ctx:
        params = {"vctrl": f"{vctrl:.5f}", **band_levels(code, ctx["vdd"]),
                  "outp_ic": f"{common_mode + KICK:.4f}", "outn_ic": f"{common_mode - KICK:.4f}",
                  "gates_ic": f"{raised:.4f}"}
        write_setup(ctx, "loop_settle", params, {"tstep": f"{STEP:.4g}", "tstop": f"{stop:.4g}"})
    return deck_text("loop_settle")


def snapshot(data, stop):
    """Node voltages at the last falling zero crossing of the tank, their means and the
    tank's frequency over the last half of the run.

    At that crossing the coil carries its peak current, which the kick of the loop's
    deck gives it back. vtune carries the varactor's ripple, so its value there is not its mean.
    """
    t = data["time"]
    vdiff = data["v(outp)"] - data["v(outn)"]
    falls = measure.crossings(t, vdiff, 0.0, rising=False)
    falls = falls[falls < stop - 0.5e-9]
    if falls.size < 10:
        raise SimulationError("the oscillator's settling run gave fewer than 10 cycles")
    at = falls[-1]
    values = {node: float(np.interp(at, t, data[f"v({node})"]))
              for node in ("outp", "outn", "vtune", "xvco.gbp", "xvco.gbn", "xvco.vgb")}
    half = (t >= falls[falls >= stop / 2][0]) & (t <= at)
    means = {node: float(np.mean(data[f"v({node})"][half])) for node in values}
    frequency = measure.frequency(t, vdiff, 0.0, start=stop / 2)
    return values, means, frequency


def lock_point(ctx, fref=FREF):
    """Band code and preset vctrl for lock at N * fref, and the node voltages of the settled oscillator.

    The code is the one nearest the target at vdd/2, as the band search leaves it. Short
    oscillator runs place vtune in that band; the oscillator with its follower then runs
    at that point until its varactor gates have settled, and its frequency there corrects
    vctrl once more.
    """
    target = N * fref
    mid = ctx["vdd"] / 2
    bias = has_subckt(ctx["netlist"], "bias")
    raised = raised_bias(ctx, bias)
    # The band, vtune in it and the settled frequency stay at 5 and 6.25 ps. At ff codes 11
    # and 12 lie within 0.3 MHz of the same distance from 3.2 GHz, and the 10 ps reading,
    # 0.015 % higher there, took the other band. Read at 10 ps, the settled oscillator put
    # the preset 3.7 mV off at ff.
    code, known = nearest_band(ctx, target, mid, raised)

    # vtune in the band
    around, _, _ = run_points(ctx, [(code, mid + dv) for dv in (-0.3, -0.15, 0.15, 0.3)], "lockpoint", raised)
    table = sorted([(r["vctrl"], r["f"]) for r in around] + [(mid, known[code])])
    vtune = np.array([v for v, _ in table])
    freq = np.array([f for _, f in table])
    if not freq.min() <= target <= freq.max():
        raise SimulationError(f"band {code} does not reach {target / 1e9:.4f} GHz over vdd/2 +- 0.3 V")
    # frequency falls as vtune rises
    order = np.argsort(freq)
    guess = float(np.interp(target, freq[order], vtune[order]))
    gain = float(np.interp(guess, vtune, measure.local_slope(vtune, freq)))
    common_mode = float(np.mean([r["common_mode"] for r in around]))

    # settled oscillator behind the follower
    run(settle_deck(ctx, code, guess, common_mode, raised, SETTLE_RUN), ctx["dir"], "settle")
    values, means, frequency = snapshot(read_wrdata(Path(ctx["dir"]) / "settle.dat"), SETTLE_RUN)
    vctrl = guess + (target - frequency) / gain
    presets = {
        "xpll.vctrl": vctrl,
        "xpll.xlpf.zero": vctrl,
        "xpll.vtune": vctrl + values["vtune"] - guess,
        "xpll.outp": (values["outp"] + values["outn"]) / 2 + KICK,
        "xpll.outn": (values["outp"] + values["outn"]) / 2 - KICK,
        "xpll.xvco.gbp": values["xvco.gbp"],
        "xpll.xvco.gbn": values["xvco.gbn"],
        "xpll.xvco.vgb": values["xvco.vgb"],
    }
    return {"code": code, "vctrl": vctrl, "presets": presets, "kvco": gain, "raised": raised, "bias": bias,
            "settled_hz": frequency, "follower_offset": means["vtune"] - guess}


# The loop's deck

def deck(ctx, point, falls, enable, stop, save, step=STEP):
    """Text of benches/decks/loop.sp for a run to stop at step, saving the vectors save.

    ref falls at falls (still at vdd without them), and the pump is enabled at enable
    (on from the start for None). Where ctx has a folder, the deck's setup, reference,
    enable and presets are written there. The tran line gets its numbers in full.
    """
    if "dir" in ctx:
        write_stimulus(ctx, point, falls, enable, stop, step)
    return deck_text("loop", {"save ": f"save {save}", "tran ": f"tran {step:.4g} {stop:.6e} 0 {step:.4g}",
                              "wrdata ": f"wrdata loop.dat {save}"})


def write_stimulus(ctx, point, falls, enable, stop, step=STEP):
    """Write the loop deck's setup, reference, enable and presets into ctx's folder."""
    vdd = ctx["vdd"]
    work = Path(ctx["dir"])
    write_setup(ctx, "loop", band_levels(point["code"], vdd), {"tstep": f"{step:.4g}", "tstop": f"{stop:.6e}"},
                [ROOT / "blocks" / "pll.sp"])
    ref = reference(vdd, falls, stop) if falls else f"vref refs 0 {vdd}"
    if enable is None:
        enabling = f"vcp cp_s 0 {vdd}"
    else:
        enabling = f"vcp cp_s 0 pwl(0 0 {enable:.6e} 0 {enable + 100e-12:.6e} {vdd})"
    presets = [".ic"] + [f"+ v({node})={value:.5f}" for node, value in point["presets"].items()]
    (work / "loop_ref.spice").write_text(ref + "\n")
    (work / "loop_enable.spice").write_text(enabling + "\n")
    (work / "loop_presets.spice").write_text("\n".join(presets) + "\n")


def first_edges(ctx, point, count=2, stop=FIRST_RUN, step=STEP):
    """The first count falling edges of div in a run of stop with the pump off and ref still,
    and whether div starts high."""
    run(deck(ctx, point, [], 1.0, stop, "v(div)", step), ctx["dir"], "first")
    data = read_wrdata(Path(ctx["dir"]) / "loop.dat")
    found = falling(data, "div", ctx["vdd"], 1e-9)
    if found.size < count:
        raise SimulationError(f"the divided clock gave {found.size} falling edges in {stop * 1e9:.0f} ns, "
                              f"{count} expected")
    return found[:count], bool(data["v(div)"][0] > ctx["vdd"] / 2)


def detector_reset(vdd, div_high, netlist, cell="xpll.xpfdcp"):
    """Latch voltages of the detector in the pfdcp instance cell with UP and DN off, ref high and div as given.

    The operating point otherwise leaves DN set while div is low, and a pump enabled
    from the start then drives vctrl up by about 0.7 V before div's first edge.
    """
    up = {"ubar": vdd, "gu1": 0.0, "gu2": vdd, "gu3": 0.0}
    dn = {"dbar": vdd, "gd1": 0.0, "gd2": vdd, "gd3": 0.0} if div_high else \
        {"dbar": vdd, "gd1": vdd, "gd2": 0.0, "gd3": vdd}
    return {inner(netlist, "pfdcp", cell, f"xpfd.{name}"): value for name, value in {**up, **dn}.items()}


def locked_start(edges, cycles, error, fref=FREF):
    """ref's falling edges for a run that starts in lock with the pump on from the operating point.

    ref crosses vdd/2 with div at edges, which the first run gave, then once a period
    from the last of them for cycles - 1 cycles, before its compared edge leads div by error.
    Returns the falls and the anchor (div's edge at the compared cycle).
    """
    period = 1 / fref
    aligned = list(edges) + [edges[-1] + k * period for k in range(1, cycles - len(edges) + 1)]
    anchor = aligned[-1] + period
    return [edge - EDGE / 2 for edge in aligned + [anchor - error]], anchor


def start(edge, error, fref=FREF, lead=LEAD_CYCLES):
    """ref's falling edges up to the compared one, and the pump's enable time.

    edge is a falling edge of div in the free run. Until ref moves, div's edges leave the
    detector with DN set; one ref edge a quarter period after edge clears it. The pump's
    mirrors take tens of ns to come up from disable, so the pump is enabled then, and ref
    crosses vdd/2 with div for lead cycles before the compared edge leads div by error.
    Returns the falls, the enable time and the anchor (div's edge at the compared cycle).
    """
    period = 1 / fref
    anchor = edge + (lead + 1) * period
    crossings = [edge + k * period for k in range(1, lead + 1)] + [anchor - error]
    return [edge + period / 4] + [when - EDGE / 2 for when in crossings], edge + period / 2, anchor
