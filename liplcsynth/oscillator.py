"""The transistor oscillator as the benches run it: decks, sweeps and the charge on its control node."""

import re
from pathlib import Path

import numpy as np

from liplcsynth.measure import frequency
from liplcsynth.spice import SimulationError, read_wrdata, run

SETTLE = 3e-9
STOP = 6e-9
STEP = 5e-12
KICK_GATE = 0.5
# Half the coil's voltage at its peak current (about 33 mA through 3.9 ohm at tt). An
# operating point with the tank sides this far apart starts it at a zero crossing, on its
# orbit, and leaves the coupling capacitors of the next stages near their running charge.
CROSSING_KICK = 0.065
# vtune steps at CHARGE_STEP; the charge it draws is averaged over CHARGE_WINDOW.
# Both copies start alike, so the step need not wait for the tank to settle: a step
# at 1.5 ns reads within 1 % of one at 3 ns.
CHARGE_STEP = 1.5e-9
CHARGE_WINDOW = (2e-9, 4e-9)


def tank_frequency(t, vdiff, start):
    """Frequency in Hz of the differential tank voltage from its rising zero crossings after start."""
    return frequency(t, vdiff, 0.0, start=start)


def tank_amplitude(t, v, start):
    """Half the peak-to-peak of one tank side after start, in V."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("garbled waveform")
    tail = v[t >= start]
    if tail.size < 2:
        raise ValueError("no samples after start")
    return float(np.ptp(tail) / 2)


def has_subckt(netlist, name):
    """Whether the netlist file, or a file it includes, defines subcircuit name."""
    seen = set()
    pending = [Path(netlist)]
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s", re.IGNORECASE | re.MULTILINE)
    while pending:
        path = pending.pop()
        if path in seen or not path.exists():
            continue
        seen.add(path)
        text = path.read_text()
        if pattern.search(text):
            return True
        for match in re.finditer(r"^\s*\.include\s+(\S+)", text, re.IGNORECASE | re.MULTILINE):
            pending.append((path.parent / match.group(1).strip("\"'")).resolve())
    return False


def real_loads(netlist, bias):
    """Whether the tank can carry its real next stages, which need the bias block's ib_div and ib_ob."""
    return bias and has_subckt(netlist, "cmldiv2") and has_subckt(netlist, "outbuf")


def divider_kick(vdd, suffix, stages):
    """Initial conditions that start the CML dividers off their balanced state."""
    return ".ic " + " ".join(f"v({stage}{suffix}.masterp)={vdd} v({stage}{suffix}.mastern)={vdd - 0.4:.3f}"
                             for stage in stages)


def oscillator(bias, raised, suffix="", loads=False, vdd=1.8, chain=False):
    """One oscillator with its bias, coil and loads; nodes and instances get suffix.

    With loads, the tank drives the first divider and the output buffer as in pll.sp,
    and with chain the rest of the divider chain too; otherwise marked stand-in capacitors.
    """
    x = suffix
    lines = []
    if bias:
        lines += [
            f"xbias{x} vdd ib_cp{x} ib_op{x} ib_cml{x} ib_div{x} ib_vco{x} ib_ob{x} ib_mon{x} ib_buf{x} vdd 0 bias",
            "* receiving diodes of the blocks not in this bench",
        ]
        diodes = [("cp", 2), ("op", 2), ("cml", 4), ("mon", 2), ("buf", 2)]
        if not loads:
            diodes += [("div", 8), ("ob", 4)]
        elif not chain:
            diodes += [("div", 4)]
        for pin, width in diodes:
            area, perimeter = round(0.29 * width, 3), round(2 * (width + 0.29), 3)
            lines.append(f"xd{pin}{x} ib_{pin}{x} ib_{pin}{x} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=1 nf=1 "
                         f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    else:
        lines += [
            "* stand-in for the bias block: 20 uA at tt into the vco's diode",
            f"xrib{x} vdd ib_vco{x} 0 sky130_fd_pr__res_high_po_0p35 l=50",
        ]
    lines += [
        f"xvco{x} vctrl{x} b0 b1 b2 b3 0 outp{x} outn{x} ib_vco{x} vddosc 0 vco",
        f"xcoil{x} outp{x} outn{x} 0 coil",
    ]
    if loads:
        lines += [
            "* next stages as in pll.sp",
            f"xdiv1{x} outp{x} outn{x} d2p{x} d2n{x} ib_div{x} vdd 0 cmldiv2",
            f"xob{x} outp{x} outn{x} clk_out{x} ib_ob{x} vdd 0 outbuf",
            "* wire, about 40 um",
            f"cwd2p{x} d2p{x} 0 4f",
            "* wire, about 40 um",
            f"cwd2n{x} d2n{x} 0 4f",
            "* the link's clock input",
            f"cclk{x} clk_out{x} 0 100f",
        ]
    if loads and not chain:
        lines += [
            "* stand-in for the second cmldiv2's input, its 25 fF clock coupling",
            f"cind2p{x} d2p{x} 0 25f",
            f"cind2n{x} d2n{x} 0 25f",
            "* kick of the CML divider, which a noiseless run never moves off balance",
            divider_kick(vdd, x, ["xdiv1"]),
        ]
    if loads and chain:
        lines += [
            f"xdiv2{x} d2p{x} d2n{x} d4p{x} d4n{x} ib_div{x} vdd 0 cmldiv2",
            f"xc2c{x} d4p{x} d4n{x} clk8{x} vdd 0 cml2cmos",
            f"xtspc{x} clk8{x} div{x} divq{x} vdd 0 tspc8",
            f"cdivq{x} divq{x} 0 10f",
            "* wire, about 20 um",
            f"cwd4p{x} d4p{x} 0 2f",
            "* wire, about 20 um",
            f"cwd4n{x} d4n{x} 0 2f",
            "* wire, about 20 um",
            f"cwclk8{x} clk8{x} 0 2f",
            "* logic on div",
            f"cdiv{x} div{x} 0 10f",
            "* kick of the CML dividers, which a noiseless run never moves off balance",
            divider_kick(vdd, x, ["xdiv1", "xdiv2"]),
        ]
    if not loads:
        lines += [
            "* stand-in loads: first cmldiv2 input 30 fF and outbuf input 25 fF a side",
            f"cloadp{x} outp{x} 0 55f",
            f"cloadn{x} outn{x} 0 55f",
        ]
    lines += [
        "* kick, with the varactor gates where an oscillating tank leaves them",
        f".ic v(outp{x})=1.55 v(outn{x})=0.35",
        f".ic v(xvco{x}.gbp)={raised + KICK_GATE:.4f} v(xvco{x}.gbn)={raised - KICK_GATE:.4f}",
    ]
    return lines


def testbench(ctx, bias, vctrl_sources, suffixes=("",), raised=0.0, chain=False):
    # The sweeps leave out the chain behind the first divider: it moves the tank by under
    # 0.01 % and more than doubles the CPU time. The divider check runs it whole.
    loads = real_loads(ctx["netlist"], bias)
    lines = ["* vco bench", f".include {ctx['header']}", f".include {ctx['netlist']}",
             f"vdd vdd 0 {ctx['vdd']}", f"vddosc vddosc 0 {ctx['vdd']}"]
    lines += [f"vb{bit} b{bit} 0 0" for bit in range(4)]
    lines += vctrl_sources
    for suffix in suffixes:
        lines += oscillator(bias, raised, suffix, loads, ctx["vdd"], chain)
    lines.append(".options method=trap")
    return "\n".join(lines) + "\n"


def band_bits(code, vdd):
    return [f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]


def raised_bias(ctx, bias):
    """Operating-point voltage of the raised varactor segment's gate bias."""
    deck = testbench(ctx, bias, ["vctrl vctrl 0 0.9"])
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(".ic"))
    log = run(deck + "\n.control\nop\nprint v(xvco.vgb)\n.endc\n.end\n", ctx["dir"], "bias")
    match = re.search(r"^v\(xvco\.vgb\)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise SimulationError("no operating point for the raised varactor bias")
    return float(match.group(1))


def sweep_deck(ctx, bias, points, raised, stop=STOP):
    """Deck running one transient per (code, vctrl) point, each written to its own file."""
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save outp outn i(vddosc)"]
    for index, (code, vctrl) in enumerate(points):
        control += band_bits(code, ctx["vdd"])
        control += [
            f"alter vctrl dc = {vctrl:.4f}",
            f"tran {STEP} {stop:.4g} {SETTLE - 0.5e-9} {STEP}",
            "let idd = -i(vddosc)",
            f"wrdata point{index}.dat v(outp) v(outn) idd",
            "destroy all",
        ]
    control += [".endc", ".end"]
    return testbench(ctx, bias, ["vctrl vctrl 0 0.9"], raised=raised) + "\n".join(control) + "\n"


def run_points(ctx, points, name="sweep", raised=None, stop=STOP):
    """Frequency, amplitude, common mode and supply current of each point, measured from SETTLE to stop."""
    bias = has_subckt(ctx["netlist"], "bias")
    if raised is None:
        raised = raised_bias(ctx, bias)
    run(sweep_deck(ctx, bias, points, raised, stop), ctx["dir"], name)
    results = []
    for index, point in enumerate(points):
        data = read_wrdata(Path(ctx["dir"]) / f"point{index}.dat")
        t = data["time"]
        outp, outn = data["v(outp)"], data["v(outn)"]
        results.append({
            "code": point[0],
            "vctrl": point[1],
            "f": tank_frequency(t, outp - outn, SETTLE),
            "amplitude": tank_amplitude(t, outp, SETTLE),
            "common_mode": float(np.mean((outp + outn)[t >= SETTLE]) / 2),
            "idd": float(np.mean(data["idd"][t >= SETTLE])),
        })
    return results, bias, raised


def nearest_code(frequencies, target, codes=16, first=(8, 9)):
    """Band code whose frequency is nearest target, from as few codes as will do.

    frequencies(list of codes) returns their frequencies, which fall as the code rises.
    The bank adds equal steps of capacitance, so 1/f^2 is nearly linear in the code and
    two codes place the target; neighbours are then taken until it is bracketed.
    Returns the code and every frequency that was measured, by code.
    """
    target = float(target)
    if not (np.isfinite(target) and target > 0):
        raise ValueError("target must be a positive frequency")
    known = {}

    def take(wanted):
        wanted = [c for c in wanted if c not in known]
        if not wanted:
            return
        found = np.asarray(frequencies(wanted), dtype=float)
        if found.shape != (len(wanted),) or not np.all(np.isfinite(found)) or np.any(found <= 0):
            raise ValueError(f"garbled band frequencies {found}")
        known.update(zip(wanted, found))

    take(list(first))
    low_code, high_code = first
    scale = (known[high_code] ** -2 - known[low_code] ** -2) / (high_code - low_code)
    if not scale > 0:
        raise ValueError("band frequencies must fall with the code")
    estimate = low_code + (target ** -2 - known[low_code] ** -2) / scale
    low = int(np.clip(np.floor(estimate), 0, codes - 2))
    for _ in range(codes):
        take([low, low + 1])
        if known[low] <= known[low + 1]:
            raise ValueError(f"codes {low} and {low + 1} do not fall in frequency")
        if known[low] < target and low > 0:
            low -= 1
        elif known[low + 1] > target and low + 1 < codes - 1:
            low += 1
        else:
            break
    code = min((low, low + 1), key=lambda c: abs(known[c] - target))
    return code, dict(sorted(known.items()))


def nearest_band(ctx, target, vtune, raised=None, name="bands", stop=STOP, first=(8, 9)):
    """Code nearest target at vtune, as the band search ends, and the frequencies measured.

    first is the pair of codes measured first; a pair near the answer saves runs but does
    not change it.
    """
    def frequencies(codes):
        results, _, _ = run_points(ctx, [(code, vtune) for code in codes], name, raised, stop)
        return [r["f"] for r in results]

    return nearest_code(frequencies, target, first=first)


def capacitance_deck(ctx, bias, raised, code, levels, delta):
    """Two identical oscillators on one time grid, one of which sees a vtune step of delta, at each level."""
    sources = [f"vbase base 0 {levels[0]}",
               f"vctrl vctrl base pwl(0 0 {CHARGE_STEP} 0 {CHARGE_STEP + 0.1e-9} {delta})",
               f"vctrl_flat vctrl_flat 0 {levels[0]}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save i(vctrl) i(vctrl_flat)"]
    control += band_bits(code, ctx["vdd"])
    for index, level in enumerate(levels):
        control += [f"alter vbase dc = {level:.4f}", f"alter vctrl_flat dc = {level:.4f}",
                    f"tran {STEP} {CHARGE_WINDOW[1] + 0.1e-9:.4g} 0 {STEP}",
                    "let istep = -i(vctrl)", "let iflat = -i(vctrl_flat)",
                    f"wrdata charge{index}.dat istep iflat", "destroy all"]
    control += [".endc", ".end"]
    return testbench(ctx, bias, sources, ("", "_flat"), raised) + "\n".join(control) + "\n"


def step_capacitance(t, stepped, flat, before, start, end, delta):
    """Capacitance from the extra charge that the stepped oscillator draws after before.

    The charge is averaged over [start, end]: the two tanks drift apart in phase once
    their frequencies differ, so their 2f currents no longer cancel and the running
    charge carries a ripple that grows with time.
    """
    t = np.asarray(t, dtype=float)
    stepped = np.asarray(stepped, dtype=float)
    flat = np.asarray(flat, dtype=float)
    if not (t.size == stepped.size == flat.size) or t.size < 3:
        raise ValueError("garbled current")
    if not (np.all(np.isfinite(stepped)) and np.all(np.isfinite(flat))):
        raise ValueError("current contains NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise")
    if delta == 0:
        raise ValueError("zero step")
    if not (t[0] <= before < start < end <= t[-1]):
        raise ValueError("the window must lie inside the record, after before")
    extra = stepped - flat
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (extra[1:] + extra[:-1]) / 2)])
    grid = np.linspace(start, end, 2001)
    return float((np.mean(np.interp(grid, t, charge)) - np.interp(before, t, charge)) / delta)


def vtune_capacitance(ctx, bias, raised, code, levels, delta=0.02):
    """The oscillator's capacitance on vtune at each level, in F."""
    run(capacitance_deck(ctx, bias, raised, code, levels, delta), ctx["dir"], "charge")
    found = []
    for index in range(len(levels)):
        data = read_wrdata(Path(ctx["dir"]) / f"charge{index}.dat")
        found.append(step_capacitance(data["time"], data["istep"], data["iflat"], CHARGE_STEP - 0.1e-9,
                                      *CHARGE_WINDOW, delta))
    return found
