"""Oscillator bench: band sweep, local Kvco, vctrl capacitance and divider check of the transistor VCO."""

import re
import sys
from pathlib import Path

import numpy as np

from benches.divider import RATIO, count_ok
from liplcsynth.measure import frequency, worst_max, worst_min
from liplcsynth.spice import SimulationError, cpu_seconds, read_wrdata, run, signoff_context

F_LOW, F_HIGH = 3.136e9, 3.264e9
SETTLE = 3e-9
STOP = 6e-9
STEP = 5e-12
KICK_GATE = 0.5

# divider check: settling, then counted div periods
CHECK_SETTLE = 8e-9
CHECK_PERIODS = 3
F_NOMINAL = 3.2e9


# Measurements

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


def band_overlap(f_top, f_bottom, f_mid):
    """Least overlap of adjacent bands as a share of the band step.

    f_top[c] and f_bottom[c] are band c's frequencies at the window's lower and upper
    vctrl ends (f falls as vctrl rises), f_mid[c] at vdd/2, for codes in rising order.
    Band c+1 sits below band c, so the overlap is f_top[c+1] - f_bottom[c] and the step
    f_mid[c] - f_mid[c+1].
    """
    f_top, f_bottom, f_mid = (np.asarray(a, dtype=float) for a in (f_top, f_bottom, f_mid))
    if not (f_top.size == f_bottom.size == f_mid.size) or f_top.size < 2:
        raise ValueError("need the three frequency lists for at least 2 bands")
    if not np.all(np.isfinite(np.concatenate([f_top, f_bottom, f_mid]))):
        raise ValueError("frequencies contain NaN or infinity")
    step = f_mid[:-1] - f_mid[1:]
    if np.any(step <= 0):
        raise ValueError("band frequencies must fall with the code")
    return float(np.min((f_top[1:] - f_bottom[:-1]) / step))


def kvco_range(vctrl, freqs, low, high, f_low=-np.inf, f_high=np.inf):
    """Least and greatest |df/dV| in Hz/V between neighbouring points from low to high.

    Only intervals whose frequencies meet f_low to f_high count, since the loop can
    only settle where the tank runs at an output frequency. Points must be spaced no
    wider than the range over which Kvco is wanted.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if vctrl.size != freqs.size or not np.all(np.isfinite(freqs)):
        raise ValueError("garbled points")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("points must rise in vctrl")
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    if inside.sum() < 2:
        raise ValueError("fewer than 2 points inside the range")
    x, y = vctrl[inside], freqs[inside]
    slopes = np.abs(np.diff(y) / np.diff(x))
    meets = (np.maximum(y[:-1], y[1:]) >= f_low) & (np.minimum(y[:-1], y[1:]) <= f_high)
    if not meets.any():
        raise ValueError("no interval reaches the frequency range")
    return float(np.min(slopes[meets])), float(np.max(slopes[meets]))


def divides_right(t, tank, div, vdd, start, periods=CHECK_PERIODS):
    """Tank frequency after start, and whether div's falling edges come every RATIO tank cycles."""
    f_tank = tank_frequency(t, tank, start)
    return f_tank, count_ok(t, div, f_tank, vdd / 2, start, periods)


def reaches_output(f_window):
    """Whether a band's frequency range over the window meets the output range."""
    f_window = np.asarray(f_window, dtype=float)
    if f_window.size < 2 or not np.all(np.isfinite(f_window)):
        raise ValueError("need at least 2 finite frequencies")
    return bool(f_window.min() <= F_HIGH and f_window.max() >= F_LOW)


# Deck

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
            f"xbias{x} vdd ib_cp{x} ib_op{x} ib_cml{x} ib_div{x} ib_vco{x} ib_ob{x} ib_mon{x} vdd 0 bias",
            "* receiving diodes of the blocks not in this bench",
        ]
        diodes = [("cp", 2), ("op", 2), ("cml", 4), ("mon", 2)]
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
        f"xvco{x} vctrl{x} b0 b1 b2 b3 outp{x} outn{x} ib_vco{x} vddosc 0 vco",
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
            f"xtspc{x} clk8{x} div{x} vdd 0 tspc8",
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


def sweep_deck(ctx, bias, points, raised):
    """Deck running one transient per (code, vctrl) point, each written to its own file."""
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save outp outn i(vddosc)"]
    for index, (code, vctrl) in enumerate(points):
        control += band_bits(code, ctx["vdd"])
        control += [
            f"alter vctrl dc = {vctrl:.4f}",
            f"tran {STEP} {STOP} {SETTLE - 0.5e-9} {STEP}",
            "let idd = -i(vddosc)",
            f"wrdata point{index}.dat v(outp) v(outn) idd",
            "destroy all",
        ]
    control += [".endc", ".end"]
    return testbench(ctx, bias, ["vctrl vctrl 0 0.9"], raised=raised) + "\n".join(control) + "\n"


def run_points(ctx, points, name="sweep"):
    """Frequency, amplitude, common mode and supply current of each point."""
    bias = has_subckt(ctx["netlist"], "bias")
    raised = raised_bias(ctx, bias)
    run(sweep_deck(ctx, bias, points, raised), ctx["dir"], name)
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


def capacitance_deck(ctx, bias, raised, code, vctrl, delta):
    """Two identical oscillators on one time grid, one of which sees a vctrl step of delta."""
    sources = [f"vctrl vctrl 0 pwl(0 {vctrl} 3n {vctrl} 3.1n {vctrl + delta})",
               f"vctrl_flat vctrl_flat 0 {vctrl}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save i(vctrl) i(vctrl_flat)"]
    control += band_bits(code, ctx["vdd"])
    control += [f"tran {STEP} 16n 0 {STEP}", "let istep = -i(vctrl)", "let iflat = -i(vctrl_flat)",
                "wrdata charge.dat istep iflat", ".endc", ".end"]
    return testbench(ctx, bias, sources, ("", "_flat"), raised) + "\n".join(control) + "\n"


def step_capacitance(t, stepped, flat, start, end, delta):
    """Capacitance from the extra charge that the stepped oscillator draws over [start, end]."""
    t = np.asarray(t, dtype=float)
    stepped = np.asarray(stepped, dtype=float)
    flat = np.asarray(flat, dtype=float)
    if not (t.size == stepped.size == flat.size) or t.size < 3:
        raise ValueError("garbled current")
    if not (np.all(np.isfinite(stepped)) and np.all(np.isfinite(flat))):
        raise ValueError("current contains NaN or infinity")
    if delta == 0:
        raise ValueError("zero step")
    window = (t >= start) & (t <= end)
    if window.sum() < 2:
        raise ValueError("window holds no samples")
    return float(np.trapezoid(stepped[window] - flat[window], t[window]) / delta)


def vctrl_capacitance(ctx, bias, raised, code, vctrl, delta=0.02):
    run(capacitance_deck(ctx, bias, raised, code, vctrl, delta), ctx["dir"], "charge")
    data = read_wrdata(Path(ctx["dir"]) / "charge.dat")
    return step_capacitance(data["time"], data["istep"], data["iflat"], 2.9e-9, 16e-9, delta)


def check_deck(ctx, bias, points, raised):
    """Deck running the oscillator with the whole divider chain at each (code, vctrl, stop)."""
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save outp outn div"]
    for index, (code, vctrl, stop) in enumerate(points):
        control += band_bits(code, ctx["vdd"])
        control += [
            f"alter vctrl dc = {vctrl:.4f}",
            f"tran {STEP} {stop:.4g} {CHECK_SETTLE - 0.5e-9} {STEP}",
            f"wrdata check{index}.dat v(outp) v(outn) v(div)",
            "destroy all",
        ]
    control += [".endc", ".end"]
    return testbench(ctx, bias, ["vctrl vctrl 0 0.9"], raised=raised, chain=True) + "\n".join(control) + "\n"


def divider_check(ctx, bias, raised, points):
    """Tank frequency and the chain's verdict at each (code, vctrl, expected frequency)."""
    runs = [(code, vctrl, CHECK_SETTLE + (CHECK_PERIODS + 1) * RATIO / f) for code, vctrl, f in points]
    run(check_deck(ctx, bias, runs, raised), ctx["dir"], "divcheck")
    verdicts = []
    for index, (code, vctrl, _) in enumerate(points):
        data = read_wrdata(Path(ctx["dir"]) / f"check{index}.dat")
        f_tank, ok = divides_right(data["time"], data["v(outp)"] - data["v(outn)"], data["v(div)"],
                                   ctx["vdd"], CHECK_SETTLE)
        verdicts.append({"code": code, "vctrl": vctrl, "f": f_tank, "ok": ok})
    return verdicts


def check_points(results, vdd):
    """Sweep points for the divider check: the window's two extremes, the fastest and slowest
    points if they lie elsewhere, and the point nearest 3.2 GHz."""
    ends = {(0, window_points(vdd)[0]), (15, window_points(vdd)[-1])}
    chosen = [r for r in results if (r["code"], round(r["vctrl"], 4)) in {(c, round(v, 4)) for c, v in ends}]
    chosen += [max(results, key=lambda r: r["f"]), min(results, key=lambda r: r["f"]),
               min(results, key=lambda r: abs(r["f"] - F_NOMINAL))]
    unique = {}
    for r in chosen:
        unique.setdefault((r["code"], round(r["vctrl"], 4)), r["f"])
    return [(code, vctrl, f) for (code, vctrl), f in unique.items()]


# Sweep

def window_points(vdd):
    mid = vdd / 2
    return [0.55, mid - 0.3, mid - 0.15, mid, mid + 0.15, mid + 0.3, vdd - 0.5]


def main():
    ctx = signoff_context()
    for key in ("dir", "header", "netlist"):
        ctx[key] = Path(ctx[key]).resolve()
    vdd = ctx["vdd"]
    points_v = window_points(vdd)
    points = [(code, v) for code in range(16) for v in points_v]
    try:
        if not real_loads(ctx["netlist"], has_subckt(ctx["netlist"], "bias")):
            raise SimulationError("the netlist lacks bias, cmldiv2 or outbuf, so the tank has no real loads")
        results, bias, raised = run_points(ctx, points)
        capacitance = vctrl_capacitance(ctx, bias, raised, 8, vdd / 2)
        verdicts = divider_check(ctx, bias, raised, check_points(results, vdd))
    except (SimulationError, ValueError) as exc:
        print(f"vco bench failed: {exc}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    with open(Path(ctx["dir"]) / "vco_bands.csv", "w") as table:
        table.write("code,vctrl,f\n")
        for r in results:
            table.write(f"{r['code']},{r['vctrl']:.4f},{r['f']:.6e}\n")

    freq = np.array([r["f"] for r in results]).reshape(16, len(points_v))
    mid = vdd / 2
    reaching = [c for c in range(16) if reaches_output(freq[c])]
    if not reaching:
        print("vco bench failed: no band reaches the output range", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1
    kvco = []
    for c in reaching:
        try:
            kvco.append(kvco_range(points_v, freq[c], mid - 0.3, mid + 0.3, F_LOW, F_HIGH))
        except ValueError:
            continue  # the band meets the output range only outside the lock range
    if not kvco:
        print("vco bench failed: no lock point inside the lock range", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1
    centre = points_v.index(mid)

    figures = {
        "f_min_ghz": freq.min() / 1e9,
        "f_max_ghz": freq.max() / 1e9,
        "overlap_min": band_overlap(freq[:, 0], freq[:, -1], freq[:, centre]),
        "kvco_min_mhz_per_v": worst_min([k[0] for k in kvco]) / 1e6,
        "kvco_max_mhz_per_v": worst_max([k[1] for k in kvco]) / 1e6,
        "cvctrl_pf": capacitance * 1e12,
        "amplitude_min_v": min(r["amplitude"] for r in results),
        "amplitude_max_v": max(r["amplitude"] for r in results),
        "common_mode_v": float(np.mean([r["common_mode"] for r in results])),
        "power_mw": float(np.mean([r["idd"] for r in results])) * vdd * 1e3,
    }
    for v in verdicts:
        state = "divides by 32" if v["ok"] else "wrong count"
        print(f"# code {v['code']}, vctrl {v['vctrl']:.3f} V, {v['f'] / 1e9:.4f} GHz: {state}")
    figures["div_miscount"] = sum(not v["ok"] for v in verdicts)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
