"""Detector bench: up and down pulse widths against the offset of ref and div."""

import sys

import numpy as np

from liplcsynth.measure import crossings, edges
from liplcsynth.spice import SimulationError, read_wrdata, run, signoff_context

PERIOD = 10e-9
EDGE = 50e-12
CYCLES = 3
FIRST = 2e-9
OFFSETS = (-1e-9, -100e-12, 0.0, 100e-12, 1e-9)
WIRE = "3f"        # each route inside pfdcp, about 30 um
PAIR_GATE = "6f"   # the pump's steering-pair gate, W 5 L 0.15


def pulse_widths(t, v, level=0.0):
    """Start times and widths of the complete pulses of v above level.

    A pulse already high at the first sample or still high at the last is left out.
    """
    rises = crossings(t, v, level, rising=True)
    falls = crossings(t, v, level, rising=False)
    # crossings of one level alternate, so each rise is closed by the next fall
    index = np.searchsorted(falls, rises, side="right")
    keep = index < len(falls)
    return rises[keep], falls[index[keep]] - rises[keep]


def overlap(first, second):
    """Time two pulses, each (start, width), are both high; 0 when apart."""
    end = min(first[0] + first[1], second[0] + second[1])
    return max(0.0, end - max(first[0], second[0]))


def driver(name, node, vdd, falls):
    """Clock through 50 ohm and a two-inverter kit driver, falling at the given times."""
    points = [(0.0, vdd)]
    for fall in falls:
        points += [(fall, vdd), (fall + EDGE, 0.0), (fall + PERIOD / 2, 0.0), (fall + PERIOD / 2 + EDGE, vdd)]
    wave = " ".join(f"{time * 1e12:.1f}p {volts}" for time, volts in points)
    lines = [f"v{name} s{name} 0 pwl({wave})", f"r{name} s{name} a{name} 50"]
    for stage, (a, y, wn) in enumerate(((f"a{name}", f"b{name}", 0.84), (f"b{name}", node, 1.68))):
        wp = round(2.5 * wn, 2)
        for kind, w, rail in (("pfet_01v8", wp, "vdd"), ("nfet_01v8", wn, "0")):
            lines.append(f"xd{name}{stage}{kind[0]} {y} {a} {rail} {rail} sky130_fd_pr__{kind} w={w} l=0.15 "
                         f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}")
    # tspc8 output and the logic also hang on div, so ref gets the same load
    lines.append(f"cl{name} {node} 0 10f")
    return lines


def deck(ctx):
    vdd = ctx["vdd"]
    lines = ["* pfd bench", f".include {ctx['header']}", f".include {ctx['netlist']}",
             f"vdd vdd 0 {vdd}"]
    for k, offset in enumerate(OFFSETS):
        # The first falling edges coincide, so every instance leaves its power-up state
        # the same way and an offset of 1 ns is not taken for one of 9 ns.
        falls = [FIRST + n * PERIOD for n in range(CYCLES)]
        lines += driver(f"r{k}", f"ref{k}", vdd, falls)
        lines += driver(f"d{k}", f"div{k}", vdd, falls[:1] + [fall + offset for fall in falls[1:]])
        lines.append(f"xpfd{k} ref{k} div{k} up{k} upb{k} dn{k} dnb{k} vdd 0 pfd")
        lines.append(f"xbufp{k} up{k} upb{k} snkp{k} snkn{k} ibp{k} vdd 0 cmlbuf_p")
        lines.append(f"xbufn{k} dn{k} dnb{k} srcp{k} srcn{k} ibn{k} vdd 0 cmlbuf_n")
        # stand-in for the bias block: about 10 uA into each buffer's diode
        for ib in (f"ibp{k}", f"ibn{k}"):
            lines.append(f"xr{ib} vdd {ib} 0 sky130_fd_pr__res_xhigh_po w=0.69 l=38")
        for pin in ("up", "upb", "dn", "dnb", "snkp", "snkn", "srcp", "srcn"):
            lines.append(f"cw{pin}{k} {pin}{k} 0 {WIRE}")
        for pin in ("snkp", "snkn", "srcp", "srcn"):
            lines.append(f"cg{pin}{k} {pin}{k} 0 {PAIR_GATE}")
    vectors = " ".join(f"ref{k} div{k} up{k} upb{k} dn{k} dnb{k} snkp{k} snkn{k} srcp{k} srcn{k}"
                       for k in range(len(OFFSETS)))
    lines += [".option method=trap",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {FIRST + (CYCLES - 0.5) * PERIOD} 0 2p",
              f"wrdata pfd.dat {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_in(t, v, start, stop):
    """The first complete pulse of v starting between start and stop, as (start, width)."""
    starts, widths = pulse_widths(t, v)
    keep = (starts >= start) & (starts <= stop)
    if not np.any(keep):
        raise SimulationError("no pulse where the clock edges put one")
    pulse = starts[keep][0], widths[keep][0]
    if pulse[1] > PERIOD / 2:
        raise SimulationError(f"pulse of {pulse[1] * 1e9:.2f} ns: detector in the wrong state")
    return pulse


def measure(data, vdd):
    t = data["time"]
    settle = FIRST + (CYCLES - 1.5) * PERIOD
    figures = {}
    errors = []
    for k, offset in enumerate(OFFSETS):
        ref_falls = edges(t, data[f"ref{k}"], vdd, rising=False)
        div_falls = edges(t, data[f"div{k}"], vdd, rising=False)
        if not len(ref_falls) or not len(div_falls) or min(ref_falls[-1], div_falls[-1]) < settle:
            raise SimulationError("missing clock edges at the detector")
        measured = div_falls[-1] - ref_falls[-1]
        window = (min(ref_falls[-1], div_falls[-1]), max(ref_falls[-1], div_falls[-1]) + 1e-9)
        up = pulse_in(t, data[f"up{k}"] - data[f"upb{k}"], *window)
        dn = pulse_in(t, data[f"dn{k}"] - data[f"dnb{k}"], *window)
        difference = up[1] - dn[1]
        name = f"{offset * 1e12:+.0f}".replace("+", "p").replace("-", "m")
        figures[f"up_{name}_ps"] = up[1] * 1e12
        figures[f"dn_{name}_ps"] = dn[1] * 1e12
        if offset == 0.0:
            figures["reset_ps"] = overlap(up, dn) * 1e12
            figures["asym_ps"] = difference * 1e12
            # the same pulses as the pump's steering pairs see them
            sink = pulse_in(t, data[f"snkp{k}"] - data[f"snkn{k}"], *window)
            source = pulse_in(t, data[f"srcp{k}"] - data[f"srcn{k}"], *window)
            figures["snk_on_ps"] = sink[1] * 1e12
            figures["src_on_ps"] = source[1] * 1e12
        else:
            errors.append((offset, (difference - measured) * 1e12))
    figures["gain_error_ps"] = max(abs(e) for _, e in errors)
    near = [abs(e) for o, e in errors if abs(o) < 200e-12]
    figures["gain_ok"] = 1.0 if max(near) <= 10.0 else 0.0
    return figures


def main():
    ctx = signoff_context()
    try:
        run(deck(ctx), ctx["dir"], "pfd")
        figures = measure(read_wrdata(ctx["dir"] / "pfd.dat"), ctx["vdd"])
    except (SimulationError, ValueError) as exc:
        print(f"pfd bench failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
