"""Closed loop on transistors: every analog block of pll.sp, locked from a preset.

The band code and vctrl are preset at the corner from short oscillator runs
(as the band search would leave them), the reference starts 1 ns ahead of
the divided clock, and the whole deck runs until that error has settled.
"""

import os
import sys
from pathlib import Path

import numpy as np

from benches.vco import run_points
from liplcsynth import measure
from liplcsynth.spice import cpu_seconds, levels, read_wrdata, run, signoff_context, SimulationError

FREF = 100e6
N = 32
ERROR = 1e-9
SETTLE = float(os.environ.get("LOOP_SETTLE_US", "2.5")) * 1e-6
LAST = 32
STEP = 5e-12


def lock_point(ctx, fref):
    """Band code nearest the target at vdd/2, and the vctrl that gives the target in it."""
    target = N * fref
    mid = ctx["vdd"] / 2
    centre, _ = run_points(ctx, [(code, mid) for code in range(16)], "bands")
    code = min(centre, key=lambda r: abs(r["f"] - target))["code"]
    points = [(code, mid + dv) for dv in (-0.3, -0.15, 0.15, 0.3)]
    around, _ = run_points(ctx, points, "lockpoint")
    table = sorted([(r["vctrl"], r["f"]) for r in around] + [(mid, centre[code]["f"])])
    vctrl = np.array([v for v, _ in table])
    freq = np.array([f for _, f in table])
    if not freq.min() <= target <= freq.max():
        raise SimulationError(f"band {code} does not reach {target / 1e9:.4f} GHz over vdd/2 +- 0.3 V")
    # frequency falls as vctrl rises
    order = np.argsort(freq)
    return code, float(np.interp(target, freq[order], vctrl[order]))


def deck(ctx, code, vctrl, ref_fall, enable, stop, save):
    vdd = ctx["vdd"]
    period = 1 / FREF
    bits = "\n".join(f"vb{b} b{b}s 0 {vdd if code >> b & 1 else 0}\nrb{b} b{b}s b{b} 1k"
                     for b in range(4))
    first = ref_fall % period
    return f"""* closed loop on transistors
.include {ctx['header']}
.include {ctx['netlist']}
{levels('pfdcp', 'pll')}
vdd vdd 0 {vdd}
xpll ref bias_en hold cp_en b0 b1 b2 b3 clk_out div dc_hi dc_lo vdd 0 pll

* reference through 50 ohm with 50 ps edges, falling edges at ref_fall + k T
vref refs 0 pulse({vdd} 0 {first} 50p 50p {period / 2 - 50e-12} {period})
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
cclk clk_out 0 100f
rdchi dc_hi 0 1meg
rdclo dc_lo 0 1meg

.ic v(xpll.vctrl)={vctrl:.4f} v(xpll.xlpf.zero)={vctrl:.4f} v(xpll.outp)={vdd / 2 + 0.5:.3f} v(xpll.outn)={vdd / 2 - 0.5:.3f}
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


def falling(data, node, vdd, start=0.0):
    times = measure.edges(data["time"], data[f"v({node})"], vdd, rising=False)
    return times[times > start]


def main():
    ctx = signoff_context()
    vdd = ctx["vdd"]
    period = 1 / FREF
    try:
        code, vctrl = lock_point(ctx, FREF)
        print(f"band_code = {code}")
        print(f"vctrl_preset_v = {vctrl:.4f}")

        # pump off: where do div's falling edges come when nothing corrects them?
        run(deck(ctx, code, vctrl, period / 2, 1.0, 6 * period, "v(div) v(ref)"), ctx["dir"], "free")
        free = falling(read_wrdata(Path(ctx["dir"]) / "loop.dat"), "div", vdd, 2 * period)
        if len(free) < 3:
            raise SimulationError("the divided clock gave fewer than 3 falling edges with the pump off")
        anchor = free[0]

        # ref leads div by ERROR at the anchor edge; the pump starts half a period before
        enable = anchor - period / 2
        stop = anchor + SETTLE + (LAST + 1) * period
        run(deck(ctx, code, vctrl, anchor - ERROR, enable, stop, "v(div) v(ref) v(xpll.vctrl)"),
            ctx["dir"], "loop")
        data = read_wrdata(Path(ctx["dir"]) / "loop.dat")
    except (SimulationError, ValueError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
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
