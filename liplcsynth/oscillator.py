"""The transistor oscillator as the benches run it: decks, sweeps and the charge on its control node."""

import re
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from liplcsynth.measure import crossings, frequency
from liplcsynth.spice import SimulationError, read_wrdata, run

SETTLE = 3e-9
STOP = 6e-9
STEP = 5e-12
# Half the coil's voltage at its peak current (about 33 mA through 3.9 ohm at tt). An
# operating point with the tank sides this far apart starts it at a zero crossing, on its
# orbit, and leaves the coupling capacitors of the next stages near their running charge.
CROSSING_KICK = 0.065
# Tank start of the oscillator decks: CROSSING_KICK either side of TANK_COMMON_MODE, and
# the varactor gates GATE_SHARE of that either side of their bias. The gates follow the
# tank by about GATE_SHARE (0.87 to 0.91 at tt) and keep the charge that a start gives
# their coupling capacitors for a microsecond, so a start off the running common mode
# (0.93 V at ss to 1.01 V at ff) leaves the gates' mean about as far off vgb for the whole
# run. The band tables were read with the start at 0.95 V.
TANK_COMMON_MODE = 0.95
GATE_SHARE = 0.9
# vtune steps at CHARGE_STEP; the charge it draws is averaged over CHARGE_WINDOW.
# Both copies start alike, so the step need not wait for the tank to settle: a step
# at 1.5 ns reads within 1 % of one at 3 ns.
CHARGE_STEP = 1.5e-9
CHARGE_WINDOW = (2e-9, 4e-9)
# Sweeps may run at a 10 ps step, which takes 40 % fewer iterations than 5 ps. Their
# frequencies are read as at 5 ps, within 0.013 %, and so stay 0.07 to 0.11 % below the
# tank's own, like those of the other oscillator decks.
SWEEP_STEP = 10e-12
# At ff the dynamic gmin stepping of the operating point fails at most points, and true
# gmin stepping then takes most of a second a point, where source stepping reaches the
# same operating point in a quarter of that. The decks go straight to source stepping.
OPERATING_POINT = ".options gminsteps=0"


def tank_frequency(t, vdiff, start):
    """Frequency in Hz of the differential tank voltage from its rising zero crossings after start."""
    return frequency(t, vdiff, 0.0, start=start)


def prewarped(frequency, steps):
    """Frequency of a tank that a trapezoidal run over the given time steps shows as frequency.

    Each step of h advances the run's phase by 2 atan(w h / 2) in place of w h, so the
    tank runs slow by about (pi f h)^2 / 3 (0.34 % at 3.2 GHz and 10 ps). Solving for w
    over the steps actually taken also holds where the simulator cut some of them short.
    """
    steps = np.asarray(steps, dtype=float)
    if steps.size == 0 or not (np.all(np.isfinite(steps)) and np.all(steps > 0)):
        raise ValueError("time steps must be positive")
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency {frequency}")
    longest = steps.max()
    if not frequency * longest < 0.5:
        raise ValueError("the step must be under half a tank period")
    target = 2 * np.pi * frequency * steps.sum()

    def excess(w):
        return float(np.sum(2 * np.arctan(w * steps / 2))) - target

    low = 2 * np.pi * frequency
    high = 2 * np.tan(np.pi * frequency * longest) / longest * (1 + 1e-9)
    if excess(low) >= 0:
        return frequency
    return brentq(excess, low, high, xtol=1e-6 * low, rtol=1e-12) / (2 * np.pi)


def warped(frequency, step):
    """Frequency that a trapezoidal run at a fixed step shows for a tank at frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not (np.all(np.isfinite(frequency)) and np.all(frequency > 0)) or not step > 0:
        raise ValueError("frequency and step must be positive")
    return np.arctan(np.pi * frequency * step) / (np.pi * step)


def window_steps(t, start):
    """Time steps of a record after start."""
    t = np.asarray(t, dtype=float)
    return np.diff(t[t >= start])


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


def start_lines(suffix, raised):
    """.ic lines that start xvco{suffix}'s tank CROSSING_KICK either side of its common mode."""
    x = suffix
    gate = GATE_SHARE * CROSSING_KICK
    return [f".ic v(outp{x})={TANK_COMMON_MODE + CROSSING_KICK:.4f} v(outn{x})={TANK_COMMON_MODE - CROSSING_KICK:.4f}",
            f".ic v(xvco{x}.gbp)={raised + gate:.4f} v(xvco{x}.gbn)={raised - gate:.4f}"]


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
    lines += ["* start at a zero crossing on the orbit"] + start_lines(x, raised)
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
    lines += [".options method=trap", OPERATING_POINT]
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


def sweep_deck(ctx, bias, points, raised, stop=STOP, step=STEP):
    """Deck running one transient per (code, vctrl) point, each written to its own file."""
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save outp outn i(vddosc)"]
    for index, (code, vctrl) in enumerate(points):
        control += band_bits(code, ctx["vdd"])
        control += [
            f"alter vctrl dc = {vctrl:.4f}",
            f"tran {step:g} {stop:.4g} {SETTLE - 0.5e-9} {step:g}",
            "let idd = -i(vddosc)",
            f"wrdata point{index}.dat v(outp) v(outn) idd",
            "destroy all",
        ]
    control += [".endc", ".end"]
    return testbench(ctx, bias, ["vctrl vctrl 0 0.9"], raised=raised) + "\n".join(control) + "\n"


def run_points(ctx, points, name="sweep", raised=None, stop=STOP, step=STEP):
    """Frequency, amplitude, common mode and supply current of each point, measured from SETTLE to stop.

    A run at a coarser step than STEP gives the frequency that a run at STEP would
    show: prewarped over the steps taken, then slowed as the trapezoidal rule slows it
    at STEP. The oscillator's other decks run at STEP and see the tank the same way.
    """
    bias = has_subckt(ctx["netlist"], "bias")
    if raised is None:
        raised = raised_bias(ctx, bias)
    run(sweep_deck(ctx, bias, points, raised, stop, step), ctx["dir"], name)
    results = []
    for index, point in enumerate(points):
        data = read_wrdata(Path(ctx["dir"]) / f"point{index}.dat")
        t = data["time"]
        outp, outn = data["v(outp)"], data["v(outn)"]
        f = tank_frequency(t, outp - outn, SETTLE)
        if step != STEP:
            f = float(warped(prewarped(f, window_steps(t, SETTLE)), STEP))
        results.append({
            "code": point[0],
            "vctrl": point[1],
            "f": f,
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


def nearest_band(ctx, target, vtune, raised=None, name="bands", stop=STOP, first=(8, 9), step=STEP):
    """Code nearest target at vtune, as the band search ends, and the frequencies measured.

    first is the pair of codes measured first; a pair near the answer saves runs but does
    not change it.
    """
    def frequencies(codes):
        results, _, _ = run_points(ctx, [(code, vtune) for code in codes], name, raised, stop, step)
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



# The varactor gates' doublet

# A vtune step couples through each varactor onto its gate, and the gate leaks back to
# vgb through 150 kohm over a microsecond or more. The gates' cycle mean settles at vgb
# whatever vtune is, so a bench servo pulls it there (and the tail's filtered gate to
# tref) within a few ns, in place of the microseconds the oscillator takes on its own.
# Its two lowpass stages keep it off the tank's swing, but what is left of the swing
# can still move the tank by a fraction of a MHz, so both copies are released
# together. Once released it draws no current at all.
SERVO_GAIN = 1e-3
SERVO_LOWPASS = 1e-9
# In the settled run one copy sits DOUBLET_DELTA inwards of the other, both servoed. In
# the step run both sit at the lock range's end until DOUBLET_STEP, when the servo lets
# go of both and one steps DOUBLET_DELTA inwards.
DOUBLET_DELTA = 0.04
DOUBLET_STEP = 25e-9
DOUBLET_SETTLED = (15e-9, 25e-9)
# The windows end 30 ns after the step. Later on the two copies drift apart by an amount
# that follows the time step: over 50 to 100 ns the lower end's ratio at tt read 0.94,
# 0.95, 0.87, 0.90 and 0.91 at 5, 7.5, 10, 12.5 and 15 ps, where over 10 to 30 ns it
# reads 0.90 to 0.92. The shorter run also halves the doublet's CPU time.
DOUBLET_WINDOWS = ((2e-9, 10e-9), (10e-9, 20e-9), (20e-9, 30e-9))
DOUBLET_FAST = (10e-9, 30e-9)
# Ten steps a ns: at 20 ps the frequency wanders by MHz.
DOUBLET_TSTEP = 10e-12
# stand-in for the first cmldiv2 and outbuf inputs, which take most of the run's steps
DOUBLET_LOAD = "55f"


def servo_lines(suffix, control):
    """Bench servo on the varactor gates and the tail gate of xvco{suffix}, on while v(control) is 1."""
    x = suffix
    lines = ["* gate servo of the bench"]
    for side in ("gbp", "gbn"):
        node = f"xvco{x}.{side}"
        lines += [
            f"bcopy{side}{x} copy{side}{x} 0 v = v({node})",
            f"rlpa{side}{x} copy{side}{x} lpa{side}{x} 1k",
            f"clpa{side}{x} lpa{side}{x} 0 {SERVO_LOWPASS / 1e3:g}",
            f"bbuf{side}{x} buf{side}{x} 0 v = v(lpa{side}{x})",
            f"rlpb{side}{x} buf{side}{x} lpb{side}{x} 1k",
            f"clpb{side}{x} lpb{side}{x} 0 {SERVO_LOWPASS / 1e3:g}",
            f"bservo{side}{x} {node} 0 i = {SERVO_GAIN:g} * v({control}) * (v(lpb{side}{x}) - v(xvco{x}.vgb))",
        ]
    lines.append(f"bservot{x} xvco{x}.tgate 0 i = {SERVO_GAIN:g} * v({control}) * "
                 f"(v(xvco{x}.tgate) - v(xvco{x}.tref))")
    return lines


def pwl(points):
    return " ".join(f"{t:.6g} {v:.4f}" for t, v in points)


def doublet_schedule(vtune, inside, settled):
    """PWL points of the second copy's vtune and of the servo's control, for the settled
    run or the step run."""
    step = DOUBLET_STEP
    if settled:
        return [(0, vtune + inside), (step, vtune + inside)], [(0, 1), (step, 1)]
    return [(0, vtune), (step, vtune), (step + 0.1e-9, vtune + inside)], [(0, 1), (step, 1), (step + 0.1e-9, 0)]


def doublet_deck(ctx, current, raised, points):
    """Two oscillators, a settled run and a step run a point. points are (code, vtune, inside),
    inside the step in V, signed.

    The bias block's current into the vco (A, None for the resistor stand-in) is fed from
    a source, and the tanks carry stand-in loads: the bias block takes more steps than the
    oscillator, and the real loads four times as many.
    """
    vdd = ctx["vdd"]
    lines = ["* oscillator doublet", f".include {ctx['header']}", f".include {ctx['netlist']}",
             f"vdd vdd 0 {vdd}", f"vddosc vddosc 0 {vdd}"]
    lines += [f"vb{bit} b{bit} 0 0" for bit in range(4)]
    stepped, servo = doublet_schedule(points[0][1], points[0][2], False)
    lines += [f"vctrl vctrl 0 {points[0][1]:.4f}", f"vctrl_b vctrl_b 0 pwl({pwl(stepped)})",
              f"vservo servo 0 pwl({pwl(servo)})"]
    if current:
        lines += [f"* the bias block's {current * 1e6:.2f} uA into each vco, as its operating point gives it",
                  f"iib vdd ib_vco {current:.6g}", f"iib_b vdd ib_vco_b {current:.6g}"]
    else:
        lines += ["* stand-in for the bias block: 20 uA at tt into each vco's diode",
                  "xrib vdd ib_vco 0 sky130_fd_pr__res_high_po_0p35 l=50",
                  "xrib_b vdd ib_vco_b 0 sky130_fd_pr__res_high_po_0p35 l=50"]
    for x in ("", "_b"):
        lines += [
            f"xvco{x} vctrl{x} b0 b1 b2 b3 0 outp{x} outn{x} ib_vco{x} vddosc 0 vco",
            f"xcoil{x} outp{x} outn{x} 0 coil",
            "* stand-in loads: first cmldiv2 input 30 fF and outbuf input 25 fF a side",
            f"cloadp{x} outp{x} 0 {DOUBLET_LOAD}",
            f"cloadn{x} outn{x} 0 {DOUBLET_LOAD}",
        ] + start_lines(x, raised)
        lines += servo_lines(x, "servo")
    lines += [".options method=trap", OPERATING_POINT]

    control = [".control", "set wr_singlescale", "set wr_vecnames", "save outp outn outp_b outn_b"]
    for index, (code, vtune, inside) in enumerate(points):
        control += band_bits(code, vdd) + [f"alter vctrl dc = {vtune:.4f}"]
        for kind, stop in (("settled", DOUBLET_STEP), ("step", DOUBLET_STEP + DOUBLET_WINDOWS[-1][1])):
            stepped, servo = doublet_schedule(vtune, inside, kind == "settled")
            control += [
                f"alter @vctrl_b[pwl] = [ {pwl(stepped)} ]",
                f"alter @vservo[pwl] = [ {pwl(servo)} ]",
                f"tran {DOUBLET_TSTEP:g} {stop + 0.2e-9:.4g} 0 {DOUBLET_TSTEP:g}",
                f"wrdata {kind}{index}.dat v(outp) v(outn) v(outp_b) v(outn_b)",
                "destroy all",
            ]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def window_frequency(t, vdiff, start, end):
    """Frequency in Hz from a least-squares line through the rising zero crossings in [start, end]."""
    times = crossings(t, vdiff, 0.0, rising=True)
    times = times[(times >= start) & (times <= end)]
    if times.size < 3:
        raise ValueError(f"{times.size} rising crossings between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return 1.0 / np.polyfit(np.arange(times.size), times, 1)[0]


def doublet_gains(settled_run, step_run, inside, step=DOUBLET_STEP):
    """Settled and fast gain in Hz/V, their ratio, and the ratio over each of DOUBLET_WINDOWS.

    Each run is (t, held, moved), the two tanks' differential voltages. In the settled
    run the second copy sits inside (V, signed) off the first one's vtune, and the gain is
    taken over DOUBLET_SETTLED. In the step run the two copies are alike until the second
    moves by inside at step, and the fast gain is taken over DOUBLET_FAST after it.
    """
    if not inside:
        raise ValueError("a zero step")
    for record, end in ((settled_run, DOUBLET_SETTLED[1]), (step_run, step + DOUBLET_WINDOWS[-1][1])):
        t = np.asarray(record[0], dtype=float)
        if t.size == 0 or t[-1] < end:
            raise ValueError(f"a run ends before {end * 1e9:.1f} ns")

    def gain(record, start, end):
        t, held, moved = record
        return (window_frequency(t, moved, start, end) - window_frequency(t, held, start, end)) / inside

    settled = gain(settled_run, *DOUBLET_SETTLED)
    if settled == 0:
        raise ValueError("the settled copies run at the same frequency")
    fast = gain(step_run, step + DOUBLET_FAST[0], step + DOUBLET_FAST[1])
    ratios = np.array([gain(step_run, step + a, step + b) for a, b in DOUBLET_WINDOWS]) / settled
    if not 0 < fast / settled < 1:
        raise ValueError(f"the fast gain is {fast / settled:.3f} of the settled one")
    return {"settled": settled, "fast": fast, "ratio": fast / settled, "ratios": ratios}


def network_deck(ctx, bias, vtunes):
    """The oscillator at its operating point, not running, with an AC source on vtune at each level."""
    vdd = ctx["vdd"]
    lines = ["* varactor gate network", f".include {ctx['header']}", f".include {ctx['netlist']}",
             f"vdd vdd 0 {vdd}", f"vddosc vddosc 0 {vdd}", f"vctrl vctrl 0 dc {vtunes[0]:.4f} ac 1"]
    lines += [f"vb{bit} b{bit} 0 0" for bit in range(4)]
    if bias:
        lines.append("xbias vdd ib_cp ib_op ib_cml ib_div ib_out ib_ob ib_mon ib_buf vdd 0 bias")
        for pin, width in (("cp", 2), ("op", 2), ("cml", 4), ("div", 8), ("ob", 4), ("mon", 2), ("buf", 2)):
            area, perimeter = round(0.29 * width, 3), round(2 * (width + 0.29), 3)
            lines.append(f"xd{pin} ib_{pin} ib_{pin} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=1 nf=1 "
                         f"ad={area} as={area} pd={perimeter} ps={perimeter}")
        lines.append("vsense ib_out ib_vco 0")
    else:
        lines.append("xrib vdd ib_vco 0 sky130_fd_pr__res_high_po_0p35 l=50")
    lines += ["xvco vctrl b0 b1 b2 b3 0 outp outn ib_vco vddosc 0 vco", "xcoil outp outn 0 coil",
              f"cloadp outp 0 {DOUBLET_LOAD}", f"cloadn outn 0 {DOUBLET_LOAD}", OPERATING_POINT,
              ".control", "set wr_singlescale", "set wr_vecnames", "op"]
    if bias:
        lines.append("print i(vsense)")
    for index, vtune in enumerate(vtunes):
        lines += [f"alter vctrl dc = {vtune:.4f}", "ac dec 20 1e3 1e9", "let h = mag(v(xvco.gbp))",
                  f"wrdata network{index}.dat h", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def relaxation(freq, gain):
    """The gates' high-pass from vtune: its share above the corner and its time constant in s.

    gain is |v(gate) / v(vtune)| over freq. The share is its median from 1 to 10 MHz,
    above the corner and below the tank's own resonance, and the corner is where it first
    rises through share / sqrt(2).
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if freq.size != gain.size or freq.size < 3 or not (np.all(np.isfinite(gain)) and np.all(np.diff(freq) > 0)):
        raise ValueError("garbled gate response")
    plateau = (freq >= 1e6) & (freq <= 10e6)
    if not plateau.any():
        raise ValueError("the gate response has no point from 1 to 10 MHz")
    share = float(np.median(gain[plateau]))
    if not 0 < share < 1:
        raise ValueError(f"the gates follow vtune by {share:.3f}")
    level = share / np.sqrt(2)
    rising = np.flatnonzero((gain[:-1] < level) & (gain[1:] >= level))
    if rising.size == 0:
        raise ValueError("the gate response has no corner in the sweep")
    k = rising[0]
    corner = np.exp(np.interp(level, gain[k:k + 2], np.log(freq[k:k + 2])))
    return share, float(1 / (2 * np.pi * corner))


def gate_network(ctx, bias, vtunes, name="network"):
    """The bias block's current into the vco (None without one), and at each vtune the
    gates' share and time constant at the operating point, where the tank is not running."""
    log = run(network_deck(ctx, bias, vtunes), ctx["dir"], name)
    current = None
    if bias:
        match = re.search(r"^i\(vsense\)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise SimulationError("no operating point for the vco's bias current")
        current = float(match.group(1))
        if not 1e-6 < current < 1e-4:
            raise SimulationError(f"the vco's bias current came out {current * 1e6:.2f} uA")
    levels = []
    for index in range(len(vtunes)):
        data = read_wrdata(Path(ctx["dir"]) / f"network{index}.dat")
        levels.append(relaxation(data["frequency"], data["h"]))
    return current, levels


def running_tau(static_share, static_tau, share):
    """The doublet's time constant in the running tank.

    At the operating point the gates' capacitance is C (1 / (1 - static_share)) against
    the coupling capacitor C, and running it is C / (1 - share); the resistances that
    drain it are the same.
    """
    if not (0 <= static_share < 1 and 0 <= share < 1 and static_tau > 0):
        raise ValueError("shares must lie in [0, 1) and the time constant be positive")
    return static_tau * (1 - static_share) / (1 - share)


def fitted_share(ratios, tau, windows=DOUBLET_WINDOWS):
    """share of 1 - share exp(-t / tau) fitted to the ratio over each window, at its centre."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size != len(windows) or not np.all(np.isfinite(ratios)) or not tau > 0:
        raise ValueError("garbled ratios or time constant")
    weights = np.exp(-np.array([(a + b) / 2 for a, b in windows]) / tau)
    return float(np.dot(1 - ratios, weights) / np.dot(weights, weights))


def doublet(ctx, bias, raised, points, name="doublet"):
    """The settled and fast gain and the doublet at each (code, vtune), from a step of
    DOUBLET_DELTA towards vdd/2.

    The share is fitted to the fast gain's windows, with the time constant that the
    gates' network has at the operating point scaled to the running share. About 10
    CPU s a point. Benches that close the loop on a behavioural oscillator take share
    and tau from here at their lock point.
    """
    mid = ctx["vdd"] / 2
    runs = [(code, vtune, DOUBLET_DELTA if vtune <= mid else -DOUBLET_DELTA) for code, vtune in points]
    current, network = gate_network(ctx, bias, [vtune for _, vtune, _ in runs], f"{name}_network")
    run(doublet_deck(ctx, current, raised, runs), ctx["dir"], name)
    found = []
    for index, ((code, vtune, inside), (static_share, static_tau)) in enumerate(zip(runs, network)):
        records = []
        for kind in ("settled", "step"):
            data = read_wrdata(Path(ctx["dir"]) / f"{kind}{index}.dat")
            records.append((data["time"], data["v(outp)"] - data["v(outn)"], data["v(outp_b)"] - data["v(outn_b)"]))
        gains = doublet_gains(*records, inside)
        tau = running_tau(static_share, static_tau, 1 - gains["ratio"])
        share = fitted_share(gains["ratios"], tau)
        found.append(dict(gains, code=code, vtune=vtune, share=share, tau=running_tau(static_share, static_tau, share),
                          static_share=static_share, static_tau=static_tau))
    return found
