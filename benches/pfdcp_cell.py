"""Drawn detector-pump cell alone: the offset of zero net charge with vctrl held, and each steering pair's on-time."""

import sys
from pathlib import Path

import numpy as np

from liplcsynth import measure, pump
from liplcsynth.detector import cycle_charges, first_pulse, zero_charge_offset
from liplcsynth.pfdcpdeck import detector_reset
from liplcsynth.spice import ROOT, SimulationError, cpu_seconds, read_wrdata, run, signoff_context
from liplcsynth.stimulus import EDGE, FREF, reference

PERIOD = 1 / FREF
SPAN = 0.3
FIRST = 5e-9
# ref's lead on div in each group of cycles; the first SKIP of a group are left out
LEADS = (0.0, 0.0, 40e-12)
GROUP = 4
SKIP = 1
STEP = 20e-12

# coincident edges for the pairs' on-times: ref and div fall together twice, the second is read
PAIR_FALLS = (1e-9, 6e-9)
PAIR_RISE = 3.5e-9
PAIR_STOP = 7.5e-9
PAIR_STEP = 5e-12
PAIRS = {"snk": ("snkp", "snkn", "ref"), "src": ("srcp", "srcn", "div")}


def div_fall(k):
    return FIRST + k * PERIOD


def deck(ctx, levels):
    """The cell with its bias, ref and div through 50 ohm, vctrl held by a source at each of levels in turn."""
    vdd = ctx["vdd"]
    leads = [lead for lead in LEADS for _ in range(GROUP)]
    stop = div_fall(len(leads)) - PERIOD / 2 + 1e-9
    divs = [div_fall(k) - EDGE / 2 for k in range(len(leads))]
    refs = [fall - lead for fall, lead in zip(divs, leads)]
    control = []
    for index, level in enumerate(levels):
        control += [f"alter vheld dc = {level:.4f}", f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
                    f"wrdata held{index}.dat v(ref) v(div) i(vheld)", "destroy all"]
    return "\n".join([
        "* pfdcp alone, vctrl held",
        f".include {ctx['header']}",
        f".include {ctx['netlist']}",
        f".include {ROOT / 'blocks' / 'bias.sp'}",
        f"vdd vdd 0 {vdd}",
        f"ven en_s 0 {vdd}",
        "ren en_s en 1k",
        "xbias en ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd 0 bias",
        "* the other blocks' bias inputs",
        *[f"xd{pin} ib_{pin} ib_{pin} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
          for pin in ("div", "vco", "ob", "buf")],
        "xdmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xpfdcp ref div cpen vctrl ib_cp ib_op ib_cml vdd 0 pfdcp",
        f"vcpen cpen_s 0 {vdd}",
        "rcpen cpen_s cpen 1k",
        reference(vdd, refs, stop),
        "rref refs ref 50",
        reference(vdd, divs, stop, name="vdiv", node="divs"),
        "rdiv divs div 50",
        f"vheld vctrl 0 {levels[0]:.4f}",
        detector_reset(vdd, ctx["netlist"]),
        ".options method=trap",
        ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""]), len(leads)


def pair_deck(ctx, vctrl):
    """The cell with ref and div falling together through 50 ohm, vctrl held."""
    vdd = ctx["vdd"]
    nodes = "v(ref) v(div) " + " ".join(f"v(xpfdcp.{node})" for pair in PAIRS.values() for node in pair[:2])
    return "\n".join([
        "* pfdcp alone, coincident edges",
        f".include {ctx['header']}",
        f".include {ctx['netlist']}",
        f".include {ROOT / 'blocks' / 'bias.sp'}",
        f"vdd vdd 0 {vdd}",
        f"ven en_s 0 {vdd}",
        "ren en_s en 1k",
        *pump.cell("", vdd),
        *pump.clock("ref", "ref", vdd, PAIR_FALLS, [PAIR_RISE]),
        *pump.clock("div", "div", vdd, PAIR_FALLS, [PAIR_RISE]),
        f"vheld vctrl 0 {vctrl:.4f}",
        ".options method=trap",
        ".control", "set wr_singlescale", "set wr_vecnames", f"save {nodes}",
        f"tran {PAIR_STEP / 10:.3e} {PAIR_STOP:.3e} 0 {PAIR_STEP:.3e}", f"wrdata pairs.dat {nodes}",
        ".endc", ".end", ""])


def pair_times(data, vdd):
    """On-time and delay from its input's falling edge, in s, of the sinking and sourcing pairs.

    A pair is on while its plus gate sits above its minus gate; the second of the two
    coincident falls is read.
    """
    t = data["time"]
    found = {}
    for name, (plus, minus, source) in PAIRS.items():
        start, width = first_pulse(t, data[f"v(xpfdcp.{plus})"] - data[f"v(xpfdcp.{minus})"], PAIR_FALLS[1])
        if not 0 < width < (PAIR_STOP - PAIR_FALLS[1]) / 2:
            raise ValueError(f"the {name} pair is on for {width * 1e12:.0f} ps with coincident edges")
        edge = measure.edges(t, data[f"v({source})"], vdd, rising=False)
        edge = edge[edge >= PAIR_FALLS[1] - 0.5e-9]
        if edge.size == 0 or not 0 < start - edge[0] < 2e-9:
            raise ValueError(f"the {name} pair does not follow {source}'s falling edge")
        found[name] = width
        found[f"{name}_delay"] = float(start - edge[0])
    return found


def balance(path, count, vdd):
    """Zero-charge offset and the charge's slope (the pump current) in one held run."""
    data = read_wrdata(path)
    t = data["time"]
    refs = measure.edges(t, data["v(ref)"], vdd, rising=False)
    divs = measure.edges(t, data["v(div)"], vdd, rising=False)
    if refs.size != count or divs.size != count:
        raise SimulationError(f"{refs.size} ref and {divs.size} div edges in {path.name}, {count} expected")
    offsets = measure.phase_offset(refs, divs)
    charges = cycle_charges(t, data["i(vheld)"], divs, count)
    kept = [k for k in range(count) if k % GROUP >= SKIP]
    return zero_charge_offset(offsets[kept], charges[kept])


def main():
    ctx = signoff_context()
    mid = ctx["vdd"] / 2
    levels = {"lo": mid - SPAN, "hi": mid + SPAN}
    found = {}
    try:
        text, count = deck(ctx, list(levels.values()))
        run(text, ctx["dir"], "cell")
        for index, tag in enumerate(levels):
            found[tag] = balance(Path(ctx["dir"]) / f"held{index}.dat", count, ctx["vdd"])
        run(pair_deck(ctx, mid), ctx["dir"], "pairs")
        pairs = pair_times(read_wrdata(Path(ctx["dir"]) / "pairs.dat"), ctx["vdd"])
    except (SimulationError, ValueError) as exc:
        print(f"pfdcp cell bench failed: {exc}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    for tag, (offset, gain) in found.items():
        print(f"balance_{tag}_ps = {offset * 1e12:.2f}")
        print(f"gain_{tag}_ua = {gain * 1e6:.2f}")
    print(f"balance_ps = {measure.worst_max([abs(offset) for offset, _ in found.values()]) * 1e12:.2f}")
    for name in ("snk", "src"):
        print(f"on_{name}_ps = {pairs[name] * 1e12:.2f}")
        print(f"delay_{name}_ps = {pairs[name + '_delay'] * 1e12:.2f}")
    print(f"skew_ps = {(pairs['src_delay'] - pairs['snk_delay']) * 1e12:.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
