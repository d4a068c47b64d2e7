"""The transistor detector-pump cell, filter, hold and follower closed on the behavioural oscillator."""

from liplcsynth import loopdeck
from liplcsynth.spice import ROOT
from liplcsynth.stimulus import EDGE, mark_times, reference, reference_points, step_marks

FREF = 100e6
PERIOD = 1 / FREF
N = 32
TMAX = 1e-9
BVCO = ROOT / "benches" / "decks" / "bvco.sp"

# Start-up. The pump is on from the operating point, with the detector's latches
# preset to their reset state (ref and div high), so the mirrors, dump and the
# follower begin where they rest. Enabling the pump in the run instead cost a 350 ns
# wait for dump's last mV. div's phase stands still from PAUSE to RESUME while the
# preset nodes are released.
PAUSE = 10e-12
RESUME = 10e-9
# the steering pairs' inputs, whose pulses give each pair's on-time
PAIR_NODES = ("snkp", "snkn", "srcp", "srcn")


def testbench(ctx, stimulus):
    vdd = ctx["vdd"]
    return f"""* pfdcp bench
.include {ctx['header']}
.include {ctx['netlist']}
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
xpfdcp ref div cpen vctrl ib_cp ib_op ib_cml vdd 0 pfdcp
xlpf vctrl 0 lpf
vhold hold_s 0 0
rhold hold_s hold 1k
xhold vctrl hold vdd 0 vhold
xbuf vctrl vtune ib_buf vdd 0 vbuf
{stimulus}
.options method=trap
"""


def div_fall(k):
    """Time at which div's k-th regular falling edge crosses vdd/2."""
    return RESUME + (k + 0.25) * PERIOD


def ref_falls(offsets):
    """Starts of ref's falling edges, each leading a regular div edge by its offset.

    An edge crosses vdd/2 half its ramp after it starts.
    """
    return [div_fall(k) - offset - EDGE / 2 for k, offset in enumerate(offsets)]


def detector_reset(vdd, netlist):
    """.ic line for the detector's latches with UP and DN off and both inputs high."""
    levels = loopdeck.detector_reset(vdd, True, netlist, "xpfdcp")
    return ".ic " + " ".join(f"v({node})={level:g}" for node, level in levels.items())


def pair_probes():
    return " ".join(f"v(xpfdcp.{node})" for node in PAIR_NODES)


def loop_deck(ctx, vlock, v0, kvco, cvt, falls, stop, held=False, filter_start=None, pairs=False,
              share=0.0, tau=1e-6):
    """The cell, filter and follower on the behavioural oscillator, ref falling at falls and then once a period.

    With held, C1 is held at vlock. Otherwise the filter starts at filter_start, or at vlock.
    With pairs, the steering pairs' inputs are saved too. share and
    tau are the oscillator's doublet (liplcsynth.oscillator.doublet at the lock point).
    """
    vdd = ctx["vdd"]
    probes = "v(ref) v(div) v(vctrl) v(vtune) " + ("i(vheld)" if held else "v(xlpf.zero)")
    if pairs:
        probes += " " + pair_probes()
    filter_start = vlock if filter_start is None else filter_start
    stimulus = f"""{reference(vdd, falls, stop)}
rref refs ref 50
{step_marks(falls, stop)}
vcpen cpen_s 0 {vdd}
rcpen cpen_s cpen 1k
xosc vtune divs vdd 0 bvco f0={N * FREF} kvco={kvco} v0={v0:.6f} cvc={cvt:.4e} phi0=0.25
+ tpause={PAUSE} tresume={RESUME} share={share:.4f} tau={tau:.4e}
rdiv divs div 50
cdiv div 0 10f
{f"vheld xlpf.zero 0 {vlock:.4f}" if held else ""}
.ic v(vctrl)={filter_start:.6f} v(xlpf.zero)={filter_start:.6f}
{detector_reset(vdd, ctx['netlist'])}
.control
set wr_singlescale
set wr_vecnames
save {probes}
tran 10p {stop:.6e} 0 {TMAX}
wrdata loop.dat {probes}
.endc
.end
"""
    return testbench(ctx, stimulus)


def balance_deck(ctx, cvt, runs):
    """The cell with C1 held, one run for each (vlock, falls, stop), written to balance0.dat and on.

    C1 is held at vlock, ref falls at falls and then once a period, and the oscillator
    runs at its centre frequency. vctrl gets no .ic, which would hold for every run, so
    each run starts from its own operating point, where vctrl sits within a mV of C1.
    """
    vdd = ctx["vdd"]
    probes = "v(ref) v(div) v(vctrl) v(vtune) i(vheld)"
    control = []
    for index, (level, edges, end) in enumerate(runs):
        ref = " ".join(f"{t:.6e} {v:g}" for t, v in reference_points(vdd, edges, end))
        marks = " ".join(f"{t:.6e} 0" for t in [0.0] + mark_times(edges, end))
        control += [f"alter vheld dc = {level:.4f}", f"alter @vref[pwl] = [ {ref} ]",
                    f"alter @vmark[pwl] = [ {marks} ]", f"tran 10p {end:.6e} 0 {TMAX}",
                    f"wrdata balance{index}.dat {probes}", "destroy all"]
    vlock, falls, stop = runs[0]
    stimulus = f"""{reference(vdd, falls, stop)}
rref refs ref 50
{step_marks(falls, stop)}
vcpen cpen_s 0 {vdd}
rcpen cpen_s cpen 1k
xosc vtune divs vdd 0 bvco f0={N * FREF} kvco=0 v0={vlock:.6f} cvc={cvt:.4e} phi0=0.25
+ tpause={PAUSE} tresume={RESUME}
rdiv divs div 50
cdiv div 0 10f
vheld xlpf.zero 0 {vlock:.4f}
{detector_reset(vdd, ctx['netlist'])}
.control
set wr_singlescale
set wr_vecnames
save {probes}
""" + "\n".join(control) + "\n.endc\n.end\n"
    return testbench(ctx, stimulus)
