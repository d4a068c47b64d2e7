"""Closed loop on transistors: every analog block of pll.sp, locked from a preset.

The band code and vctrl are preset at the corner from short oscillator runs
(as the band search would leave them), the reference starts 1 ns ahead of
the divided clock, and the whole deck runs until that error has settled.
"""

import os
import sys
from pathlib import Path

import numpy as np

from liplcsynth.oscillator import KICK_GATE, run_points
from liplcsynth.stimulus import reference
from liplcsynth import measure
from liplcsynth.spice import cpu_seconds, levels, read_wrdata, run, signoff_context, SimulationError

FREF = 100e6
N = 32
ERROR = 1e-9
SETTLE = float(os.environ.get("LOOP_SETTLE_US", "1.5")) * 1e-6
LAST = 32
EDGE = 50e-12
# 50 steps a cycle of the tank
STEP = 6.25e-12


def lock_point(ctx, fref):
    """Band code nearest the target at vdd/2, and the vctrl that gives the target in it."""
    target = N * fref
    mid = ctx["vdd"] / 2
    centre, _, raised = run_points(ctx, [(code, mid) for code in range(16)], "bands")
    code = min(centre, key=lambda r: abs(r["f"] - target))["code"]
    points = [(code, mid + dv) for dv in (-0.3, -0.15, 0.15, 0.3)]
    around, _, _ = run_points(ctx, points, "lockpoint")
    table = sorted([(r["vctrl"], r["f"]) for r in around] + [(mid, centre[code]["f"])])
    vctrl = np.array([v for v, _ in table])
    freq = np.array([f for _, f in table])
    if not freq.min() <= target <= freq.max():
        raise SimulationError(f"band {code} does not reach {target / 1e9:.4f} GHz over vdd/2 +- 0.3 V")
    # frequency falls as vctrl rises
    order = np.argsort(freq)
    return code, float(np.interp(target, freq[order], vctrl[order])), raised


def deck(ctx, code, vctrl, raised, falls, enable, stop, save):
    vdd = ctx["vdd"]
    bits = "\n".join(f"vb{b} b{b}s 0 {vdd if code >> b & 1 else 0}\nrb{b} b{b}s b{b} 1k"
                      for b in range(4))
    ref = reference(vdd, falls, stop) if falls else f"vref refs 0 {vdd}"
    return f"""* closed loop on transistors
.include {ctx['header']}
.include {ctx['netlist']}
{levels('pfdcp', 'pll')}
vdd vdd 0 {vdd}
xpll ref bias_en hold cp_en b0 b1 b2 b3 clk_out div divq dc_hi dc_lo vdd 0 pll

* reference through 50 ohm with 50 ps edges
{ref}
rref refs ref 50

* controls
ven bias_en_s 0 {vdd}
ren bias_en_s bias_en 1k
vhold hold_s 0 0
rhold hold_s hold 1k
vcp cp_s 0 pwl(0 0 {enable} 0 {enable + 100e-12} {vdd})
rcp cp_s cp_en 1k
{bits}

* loads: logic on div, the link's clock input on clk_out
cdiv div 0 10f
cdivq divq 0 10f
cclk clk_out 0 100f
rdchi dc_hi 0 1meg
rdclo dc_lo 0 1meg

* preset lock point; kick the tank and both CML dividers off their balanced
* states, which a noiseless run never leaves
.ic v(xpll.vctrl)={vctrl:.4f} v(xpll.xlpf.zero)={vctrl:.4f}
+ v(xpll.outp)={vdd / 2 + 0.5:.3f} v(xpll.outn)={vdd / 2 - 0.5:.3f}
+ v(xpll.xvco.gbp)={raised + KICK_GATE:.4f} v(xpll.xvco.gbn)={raised - KICK_GATE:.4f}
+ v(xpll.xdiv1.masterp)={vdd} v(xpll.xdiv1.mastern)={vdd - 0.4:.2f}
+ v(xpll.xdiv2.masterp)={vdd} v(xpll.xdiv2.mastern)={vdd - 0.4:.2f}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
save {save}
tran {STEP} {stop} 0 {STEP}
wrdata loop.dat {save}
.endc
.end
"""


def free_edge(ctx, code, vctrl, raised):
    """A falling edge of div, after start-up, with the pump off and ref still."""
    period = 1 / FREF
    run(deck(ctx, code, vctrl, raised, [], 1.0, 7 * period, "v(div)"), ctx["dir"], "free")
    free = falling(read_wrdata(Path(ctx["dir"]) / "loop.dat"), "div", ctx["vdd"], 3 * period)
    if len(free) < 3:
        raise SimulationError("the divided clock gave fewer than 3 falling edges with the pump off")
    return float(free[0])


def start(anchor, error):
    """ref's first falling edges and the pump's enable time for a lead of error at anchor.

    Until ref moves, div's edges leave the detector with DN set. One extra ref
    edge after div's previous edge clears it, so the edge at anchor - error
    sets UP and div's edge at anchor resets it: the detector reads the
    intended lead, not a lag of a period less that lead.
    """
    period = 1 / FREF
    clear = anchor - period + period / 4
    return [clear, anchor - error], clear + period / 4


def falling(data, node, vdd, start=0.0):
    times = measure.edges(data["time"], data[f"v({node})"], vdd, rising=False)
    return times[times > start]


def main():
    ctx = signoff_context()
    vdd = ctx["vdd"]
    period = 1 / FREF
    try:
        code, vctrl, raised = lock_point(ctx, FREF)
        print(f"band_code = {code}")
        print(f"vctrl_preset_v = {vctrl:.4f}")

        anchor = free_edge(ctx, code, vctrl, raised)
        falls, enable = start(anchor, ERROR)
        stop = anchor + SETTLE + (LAST + 1) * period
        run(deck(ctx, code, vctrl, raised, falls, enable, stop,
                 "v(div) v(ref) v(xpll.vctrl)"), ctx["dir"], "loop")
        data = read_wrdata(Path(ctx["dir"]) / "loop.dat")
    except (SimulationError, ValueError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    t = data["time"]
    ref = falling(data, "ref", vdd, enable)
    div = falling(data, "div", vdd, enable)
    offsets = np.array(measure.phase_offset(ref, div))
    vc = data["v(xpll.vctrl)"]
    move = np.interp(anchor + 5e-9, t, vc) - np.interp(anchor - 1e-9, t, vc)

    with open(Path(ctx["dir"]) / "offsets.csv", "w") as table:
        table.write("t_ref,offset\n")
        for edge, offset in zip(ref, offsets):
            table.write(f"{edge:.6e},{offset:.6e}\n")

    print(f"first_offset_ps = {offsets[0] * 1e12:.1f}")
    print(f"correction_sign = {int(np.sign(move))}")
    print(f"settle_pp_ps = {measure.settled_peak_to_peak(offsets, LAST) * 1e12:.3f}")
    print(f"final_offset_ps = {np.mean(offsets[-LAST:]) * 1e12:.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
