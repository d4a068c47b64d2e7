"""Detector and pump on transistors, closed on the oscillator's measured gain.

The transistor oscillator is run at the corner for its local Kvco and the
capacitance it puts on vctrl. The transistor pfdcp cell, filter, hold
divider and bias then lock a behavioural oscillator with those values, at
both ends of the lock range. Each lock starts from the phase offset at which
the pump's average current is zero with vctrl held, so the run only has to
show that it stays there; a short run with ref 1 ns ahead gives the sign of
the first correction.
"""

import sys
from pathlib import Path

import numpy as np

from liplcsynth.oscillator import run_points, vctrl_capacitance
from liplcsynth.stimulus import reference
from liplcsynth import measure
from liplcsynth.spice import ROOT, cpu_seconds, levels, measures, read_wrdata, run, signoff_context, SimulationError

FREF = 100e6
N = 32
ERROR = 1e-9
STOP = 2.0e-6
# offsets of div on ref, and cycles averaged, for the pump's balance point
BALANCE = (0.0, 50e-12)
BALANCE_CYCLES = 5
# largest step; the detector's edges are resolved by the step control
TMAX = 200e-12
# div falls at (k + 1/2) T. ref's clearing edge follows div's second edge, the
# pump is enabled a quarter period later, and the comparison starts at ANCHOR,
# which leaves the pump's mirrors about 100 ns to come up from disable.
CLEAR = 1.75 / FREF
ANCHOR = 12.5 / FREF
LAST = 20
DRIFT_PS = 1.0
SPAN = 0.3
# the oscillator's varactor feed, res_high_po in blocks/vco.sp
RFEED = 3.5e3
BVCO = ROOT / "benches" / "decks" / "bvco.sp"


def without_mismatch(ctx):
    """The context with the header's mismatch switched off.

    The oscillator's gain and load are taken at the corner without mismatch: a
    sample's mismatch is meant for the detector-pump cell, and the capacitance
    step compares two copies of the oscillator, which mismatch would make unequal.
    """
    header = Path(ctx["dir"]) / "header_nominal.spice"
    header.write_text(Path(ctx["header"]).read_text().replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0"))
    return dict(ctx, header=str(header))


def oscillator_gain(ctx):
    """Band nearest the target at vdd/2, its local Kvco at both ends of the lock range, and vctrl's load."""
    target = N * FREF
    mid = ctx["vdd"] / 2
    ctx = without_mismatch(ctx)
    centre, bias, raised = run_points(ctx, [(code, mid) for code in range(16)], "bands")
    code = min(centre, key=lambda r: abs(r["f"] - target))["code"]
    ends = {}
    for end in (mid - SPAN, mid + SPAN):
        pts, _, _ = run_points(ctx, [(code, end - 0.05), (code, end + 0.05)], "kvco")
        ends[end] = (pts[1]["f"] - pts[0]["f"]) / 0.1
    cvc = vctrl_capacitance(ctx, bias, raised, code, mid)
    if not cvc > 0:
        raise SimulationError(f"the oscillator's capacitance on vctrl came out {cvc * 1e12:.3f} pF")
    return code, ends, cvc


def testbench(ctx, stimulus):
    vdd = ctx["vdd"]
    return f"""* pfdcp bench
.include {ctx['header']}
.include {ctx['netlist']}
{levels('pfdcp')}
.include {BVCO}
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
xbias en ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd 0 bias
* the other blocks' bias inputs
xdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiv2 ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdob ib_ob ib_ob 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfdcp ref div cpen vctrl ib_cp ib_op ib_cml vdd 0 pfdcp
xlpf vctrl 0 lpf
vhold hold_s 0 0
rhold hold_s hold 1k
xhold vctrl hold vdd 0 vhold
{stimulus}
.options method=trap
"""


def start(error):
    """ref's falling edges and the pump's enable time, with ref leading div by error.

    Until ref moves, div's edges leave the detector with DN set; the clearing
    edge resets it, and from there ref leads every edge of div by error.
    """
    period = 1 / FREF
    regular = [ANCHOR - error - k * period for k in range(int((ANCHOR - CLEAR) * FREF), -1, -1)]
    regular = [fall for fall in regular if fall > CLEAR + period / 2 + 0.5e-9]
    return [CLEAR] + regular, CLEAR + period / 4


def lock_deck(ctx, vlock, kvco, cvc, error, stop, held=False):
    """ref leads div by error at div's third falling edge, as the loop bench starts.

    held: vctrl is held at vlock by a source, for the pump's average current.
    """
    vdd = ctx["vdd"]
    falls, enable = start(error)
    hold = f"vheld vctrl 0 {vlock:.4f}" if held else ""
    stimulus = f"""{reference(vdd, falls, stop)}
rref refs ref 50
vcpen cpen_s 0 pwl(0 0 {enable} 0 {enable + 100e-12} {vdd})
rcpen cpen_s cpen 1k
xosc vctrl divs vdd 0 bvco f0={N * FREF} kvco={kvco} v0={vlock} cvc={cvc} rfeed={RFEED} phi0=0
rdiv divs div 50
cdiv div 0 10f
{hold}
.ic v(vctrl)={vlock:.4f} v(xlpf.zero)={vlock:.4f}
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(div) v(vctrl) {"i(vheld)" if held else ""}
tran {TMAX} {stop}
wrdata lock.dat v(ref) v(div) v(vctrl) {"i(vheld)" if held else ""}
.endc
.end
"""
    return testbench(ctx, stimulus)


def compared(ref_edges):
    """ref's falling edges from the one that starts the comparison."""
    return ref_edges[ref_edges > ANCHOR - 2 * ERROR]


def first_move(ctx, vlock, kvco, cvc, tag):
    """vctrl's move over the first cycle with ref ERROR ahead: it must fall."""
    run(lock_deck(ctx, vlock, kvco, cvc, ERROR, ANCHOR + 2 / FREF), ctx["dir"], f"sign_{tag}")
    data = read_wrdata(Path(ctx["dir"]) / "lock.dat")
    t = data["time"]
    first = compared(measure.edges(t, data["v(ref)"], ctx["vdd"], rising=False))[0]
    return np.interp(first + 5e-9, t, data["v(vctrl)"]) - np.interp(first - 1e-9, t, data["v(vctrl)"])


def balance_offset(ctx, vlock, cvc):
    """The offset of div from ref at which the pump's average current is zero, vctrl held at vlock.

    The closed loop starts from this offset, so that it has only the rest to settle.
    """
    currents = []
    for offset in BALANCE:
        run(lock_deck(ctx, vlock, 0.0, cvc, offset, ANCHOR + (BALANCE_CYCLES + 2) / FREF, held=True),
            ctx["dir"], "balance")
        data = read_wrdata(Path(ctx["dir"]) / "lock.dat")
        t = data["time"]
        window = (t >= ANCHOR + 1 / FREF) & (t <= ANCHOR + (BALANCE_CYCLES + 1) / FREF)
        if window.sum() < 10:
            raise SimulationError("too few samples for the pump's average current")
        currents.append(np.trapezoid(data["i(vheld)"][window], t[window]) / (t[window][-1] - t[window][0]))
    slope = (currents[1] - currents[0]) / (BALANCE[1] - BALANCE[0])
    if slope == 0:
        raise SimulationError("the pump's average current does not follow the phase offset")
    return BALANCE[0] - currents[0] / slope


def current_deck(ctx, vlock, direction):
    """ref falls twice and div stays high (UP held), or the reverse (DN held); vctrl held by a source.

    The second edge sets the latch whatever state the first edge found it in.
    """
    vdd = ctx["vdd"]
    early, late = ("ref", "div") if direction == "up" else ("div", "ref")
    stimulus = f"""v{early} {early}s 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 5n 0 5.05n {vdd} 8n {vdd} 8.05n 0)
r{early} {early}s {early} 50
v{late} {late}s 0 {vdd}
r{late} {late}s {late} 50
vcpen cpen_s 0 {vdd}
rcpen cpen_s cpen 1k
vout vctrl 0 {vlock:.4f}
.control
save i(vout)
tran 5p 16n
meas tran iout avg i(vout) from=12n to=16n
.endc
.end
"""
    return testbench(ctx, stimulus)


def pump_current(ctx, vlock, direction):
    log = run(current_deck(ctx, vlock, direction), ctx["dir"], f"i{direction}")
    found = measures(log)
    if "iout" not in found:
        raise SimulationError(f"pump current ({direction}) was not measured")
    return found["iout"]


def spur_dbc(t, vctrl, kvco, start):
    """Reference spur from vctrl's ripple at fref: sidebands of beta/2, beta = |Kvco| A / fref."""
    keep = t >= start
    tt, vv = t[keep], vctrl[keep]
    span = tt[-1] - tt[0]
    cycles = int(span * FREF)
    if cycles < 4:
        raise ValueError("too few reference cycles for the spur")
    tt_end = tt[0] + cycles / FREF
    grid = np.linspace(tt[0], tt_end, cycles * 200, endpoint=False)
    v = np.interp(grid, tt, vv)
    amplitude = 2 * abs(np.mean(v * np.exp(-2j * np.pi * FREF * grid)))
    beta = abs(kvco) * amplitude / FREF
    return 20 * np.log10(max(beta / 2, 1e-12))


def main():
    ctx = signoff_context()
    vdd = ctx["vdd"]
    mid = vdd / 2
    results = []
    try:
        code, gains, cvc = oscillator_gain(ctx)
        print(f"band_code = {code}")
        print(f"cvctrl_pf = {cvc * 1e12:.4f}")
        for vlock, kvco in gains.items():
            tag = "lo" if vlock < mid else "hi"
            print(f"kvco_{tag}_mhz_per_v = {kvco / 1e6:.2f}")
            i_up = pump_current(ctx, vlock, "up")
            i_dn = pump_current(ctx, vlock, "dn")
            move = first_move(ctx, vlock, kvco, cvc, tag)
            guess = balance_offset(ctx, vlock, cvc)
            run(lock_deck(ctx, vlock, kvco, cvc, guess, STOP), ctx["dir"], f"lock_{tag}")
            data = read_wrdata(Path(ctx["dir"]) / "lock.dat")
            t = data["time"]
            ref = compared(measure.edges(t, data["v(ref)"], vdd, rising=False))
            div = measure.edges(t, data["v(div)"], vdd, rising=False)
            offsets = np.array(measure.phase_offset(ref, div))
            drift = measure.drift(offsets, LAST)
            spe = float(np.mean(offsets[-LAST:]))
            spur = spur_dbc(t, data["v(vctrl)"], kvco, ref[-LAST])
            results.append({"tag": tag, "spe": spe, "guess": guess, "drift": drift, "spur": spur, "move": move,
                            "i_up": i_up, "i_dn": i_dn})
    except (SimulationError, ValueError) as exc:
        print(f"pfdcp bench failed: {exc}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    for r in results:
        tag = r["tag"]
        print(f"spe_{tag}_ps = {r['spe'] * 1e12:.2f}")
        print(f"start_{tag}_ps = {r['guess'] * 1e12:.2f}")
        print(f"drift_{tag}_ps = {r['drift'] * 1e12:.3f}")
        print(f"i_up_{tag}_ua = {abs(r['i_up']) * 1e6:.3f}")
        print(f"i_dn_{tag}_ua = {abs(r['i_dn']) * 1e6:.3f}")
        print(f"correction_sign_{tag} = {int(np.sign(r['move']))}")
    unsettled = [r["tag"] for r in results if abs(r["drift"]) * 1e12 > DRIFT_PS]
    if unsettled:
        print(f"pfdcp bench failed: phase error still moves by more than {DRIFT_PS} ps over the last "
              f"{LAST} cycles at the {', '.join(unsettled)} end of the lock range", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1
    print(f"spe_ps = {measure.worst_max([abs(r['spe']) for r in results]) * 1e12:.2f}")
    print(f"spur_dbc = {measure.worst_max([r['spur'] for r in results]):.2f}")
    print(f"correction_sign = {int(max(np.sign(r['move']) for r in results))}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
