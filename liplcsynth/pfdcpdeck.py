"""The transistor detector-pump cell, filter, hold and follower closed on the behavioural oscillator."""

from liplcsynth import loopdeck
from liplcsynth.spice import ROOT, inner, is_flat, subckt
from liplcsynth.stimulus import EDGE, MARKS, reference, reference_points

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
# The loop and balance decks hold no XSPICE device, which would cut trtol to 1
# (bvco.sp keeps its phase on a capacitor). At 1.5 they take 15 % fewer iterations
# than at 1 and the static phase error moves by under 0.6 ps, against 1.1 ps from 1 to 0.5.
TRTOL = 1.5
# the detector's latches, which detector_reset presets
LATCHES = ("ubar", "gu1", "gu2", "gu3", "dbar", "gd1", "gd2", "gd3")


# The window comparator's share of a lock deck's CPU time (22.5 against 15.6 CPU s at tt
# with its network alone at 17.0). Decks that hold vctrl or the oscillator's frequency,
# where vtune drives nothing, load vtune with the window's network and leave its
# comparators out, whose kicks reach vtune through the network's filter.
WINDOW = """* the window comparator on vtune, as in pll, its flags into the logic's synchroniser
xwin vtune ref vc_lo vc_hi ib_win vdd 0 vcwin
cvclo vc_lo 0 4f
cvchi vc_hi 0 4f"""
WINDOW_LOAD = """* the window comparator's network on vtune, its comparators left out
xwinnet vtune win_upper win_lower win_tap_hi win_tap_lo vdd 0 vcwin_net"""


def testbench(ctx, stimulus, window=True):
    """The bench around the stimulus, with the window comparator on vtune, or only its network
    where window is False."""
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
{WINDOW if window else WINDOW_LOAD}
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


def fall_marks(falls, stop):
    """Times of the step marks (liplcsynth.stimulus.MARKS) around each of ref's falling edges,
    then once a period to stop.

    div's rising edges only arm the detector and need no marks, which saves 7 % of
    the iterations.
    """
    edges = list(falls)
    while edges[-1] + PERIOD < stop:
        edges.append(edges[-1] + PERIOD)
    return sorted({round(edge + mark, 15) for edge in edges for mark in MARKS if 0 < edge + mark < stop})


def mark_source(times):
    """A source on a node of its own, loaded by 1 kohm, whose corners are the step marks."""
    points = " ".join(f"{t:.6e} 0" for t in times)
    return f"vmark mark 0 pwl(0 0 {points})\nrvmark mark 0 1k"


def detector_reset(vdd, netlist):
    """.ic line for the detector's latches with UP and DN off and both inputs high."""
    levels = loopdeck.detector_reset(vdd, True, netlist, "xpfdcp")
    return ".ic " + " ".join(f"v({node})={level:g}" for node, level in levels.items())


def nodeset(levels, fixed):
    """.nodeset line from an operating point (node: V), leaving out the nodes in fixed.

    Every deck's operating point otherwise takes about 400 iterations of gmin
    stepping, 1.2 CPU s, where a nearby operating point as a start takes ten.
    """
    kept = [f"v({node})={level:.6g}" for node, level in levels.items() if node not in fixed]
    return ".nodeset " + " ".join(kept) if kept else ""


def detector_nets(netlist):
    """The detector's inner nets other than its latches, as nodes of the bench.

    The operating point leaves the nodes inside the detector's gate stacks near ground,
    where a running detector leaves them at 0.6 to 1.1 V. The first reset then comes
    early and swallows the first DN pulse, and a lock started there spent 15 to 20
    cycles settling from the missing charge. The lock decks start these nets where a
    balance run leaves them between edges.
    """
    if is_flat(netlist, "pfdcp"):
        words = subckt(netlist, "pfdcp")[1].split()
        names = {word[len("xpfd_"):] for word in words if word.startswith("xpfd_")}
    else:
        ports, body = subckt(netlist, "pfd")
        names = set()
        for line in body.split("\n"):
            words = [word for word in line.split() if "=" not in word]
            if len(words) > 2 and words[0][0] in "xXmM":
                names.update(words[1:-1])
            elif len(words) > 2 and words[0][0] in "rRcC":
                names.update(words[1:3])
        names -= set(ports)
    names -= set(LATCHES) | {"0"}
    return [inner(netlist, "pfdcp", "xpfdcp", f"xpfd.{name}") for name in sorted(names)]


def pair_probes():
    return " ".join(f"v(xpfdcp.{node})" for node in PAIR_NODES)


def loop_deck(ctx, vlock, v0, kvco, cvt, falls, stop, held=False, filter_start=None, pairs=False,
              share=0.0, tau=1e-6, preset=None, start=None, window=True):
    """The cell, filter and follower on the behavioural oscillator, ref falling at falls and then once a period.

    With held, C1 is held at vlock. Otherwise the filter starts at filter_start, or at vlock.
    With pairs, the steering pairs' inputs are saved too. share and
    tau are the oscillator's doublet (liplcsynth.oscillator.doublet at the lock point).
    preset gives the detector's other inner nets their start (detector_nets), and start
    is an operating point from which the deck's own is found (nodeset). Without window,
    vtune carries the window's network alone (testbench).
    """
    vdd = ctx["vdd"]
    preset = preset or {}
    fixed = {"vctrl", "xlpf.zero", *loopdeck.detector_reset(vdd, True, ctx["netlist"], "xpfdcp"), *preset}
    probes = "v(ref) v(div) v(vctrl) v(vtune) " + ("i(vheld)" if held else "v(xlpf.zero)")
    if pairs:
        probes += " " + pair_probes()
    filter_start = vlock if filter_start is None else filter_start
    stimulus = f"""{reference(vdd, falls, stop)}
rref refs ref 50
{mark_source(fall_marks(falls, stop))}
vcpen cpen_s 0 {vdd}
rcpen cpen_s cpen 1k
xosc vtune divs vdd 0 bvco f0={N * FREF} kvco={kvco} v0={v0:.6f} cvc={cvt:.4e} phi0=0.25
+ tpause={PAUSE} tresume={RESUME} share={share:.4f} tau={tau:.4e}
rdiv divs div 50
cdiv div 0 10f
{f"vheld xlpf.zero 0 {vlock:.4f}" if held else ""}
.ic v(vctrl)={filter_start:.6f} v(xlpf.zero)={filter_start:.6f}
{detector_reset(vdd, ctx['netlist'])}
{".ic " + " ".join(f"v({node})={level:.4f}" for node, level in preset.items()) if preset else ""}
{nodeset(start or {}, fixed)}
.options trtol={TRTOL}
.control
set wr_singlescale
set wr_vecnames
save {probes}
tran 10p {stop:.6e} 0 {TMAX}
wrdata loop.dat {probes}
.endc
.end
"""
    return testbench(ctx, stimulus, window)


def balance_deck(ctx, cvt, runs, nets=(), start=None):
    """The cell with C1 held, one run for each (vlock, falls, stop), written to balance0.dat and on.

    C1 is held at vlock, ref falls at falls and then once a period, and the oscillator
    runs at its centre frequency. vctrl gets no .ic, which would hold for every run, so
    each run starts from its own operating point, where vctrl sits within a mV of C1.
    The nodes in nets are saved too, and start is an operating point from which each
    run's own is found (nodeset). The oscillator's frequency is fixed, so vtune carries
    the window's network alone.
    """
    vdd = ctx["vdd"]
    fixed = {"vctrl", "xlpf.zero", *loopdeck.detector_reset(vdd, True, ctx["netlist"], "xpfdcp")}
    probes = " ".join(["v(ref) v(div) v(vctrl) v(vtune) i(vheld)"] + [f"v({node})" for node in nets])
    control = []
    for index, (level, edges, end) in enumerate(runs):
        ref = " ".join(f"{t:.6e} {v:g}" for t, v in reference_points(vdd, edges, end))
        marks = " ".join(f"{t:.6e} 0" for t in [0.0] + fall_marks(edges, end))
        control += [f"alter vheld dc = {level:.4f}", f"alter @vref[pwl] = [ {ref} ]",
                    f"alter @vmark[pwl] = [ {marks} ]", f"tran 10p {end:.6e} 0 {TMAX}",
                    f"wrdata balance{index}.dat {probes}", "destroy all"]
    vlock, falls, stop = runs[0]
    stimulus = f"""{reference(vdd, falls, stop)}
rref refs ref 50
{mark_source(fall_marks(falls, stop))}
vcpen cpen_s 0 {vdd}
rcpen cpen_s cpen 1k
xosc vtune divs vdd 0 bvco f0={N * FREF} kvco=0 v0={vlock:.6f} cvc={cvt:.4e} phi0=0.25
+ tpause={PAUSE} tresume={RESUME}
rdiv divs div 50
cdiv div 0 10f
vheld xlpf.zero 0 {vlock:.4f}
{detector_reset(vdd, ctx['netlist'])}
{nodeset(start or {}, fixed)}
.options trtol={TRTOL}
.control
set wr_singlescale
set wr_vecnames
save {probes}
""" + "\n".join(control) + "\n.endc\n.end\n"
    return testbench(ctx, stimulus, window=False)
