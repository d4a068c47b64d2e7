"""The filter as the loop sees it on vctrl, and the hold divider's Thevenin equivalent."""

import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from liplcsynth.pump import RECEIVERS
from liplcsynth.spice import SimulationError, read_wrdata, run

# Above 10 MHz the resistor strips act as a distributed line, so the fit stops there,
# well above the crossover.
F_START, F_STOP = 1e4, 1e7
# starting guess of the fit
NOMINAL = {"r": 47.4e3, "c1": 7.7e-12, "c2": 0.3e-12, "g": 1e-9, "cb": 0.03e-12, "fb": 20e6}


def impedance_deck(ctx, code):
    """vctrl with everything on it: pfdcp idle with its pump enabled, lpf, vhold off, follower and oscillator."""
    vdd = ctx["vdd"]
    lines = ["* the filter node", f".include {ctx['header']}", f".include {ctx['netlist']}",
             f"vdd vdd 0 {vdd}",
             "xbias vdd ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vdd 0 bias"]
    for k, (pin, width) in enumerate(RECEIVERS):
        if pin in ("vco", "buf"):
            continue
        area, perimeter = round(0.29 * width, 3), round(2 * (width + 0.29), 3)
        lines.append(f"xd{pin}{k} ib_{pin} ib_{pin} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=1 nf=1 "
                     f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    lines += [
        f"vref refs 0 {vdd}", "rref refs ref 50", f"vdiv divs 0 {vdd}", "rdiv divs div 50",
        f"ven ens 0 {vdd}", "ren ens en 1k", "vhold holds 0 0", "rhold holds hold 1k",
        "xpfdcp ref div en vctrl ib_cp ib_op ib_cml vdd 0 pfdcp",
        "xlpf vctrl 0 lpf",
        "xhold vctrl hold vdd 0 vhold",
        "xbuf vctrl vtune ib_buf vdd 0 vbuf",
        "xvco vtune " + " ".join(f"b{bit}" for bit in range(4)) + " 0 outp outn ib_vco vdd 0 vco",
        "xcoil outp outn 0 coil",
        "* the probe: a unit current, and 1 Gohm to mid-supply for the operating point",
        "iprobe 0 vctrl dc 0 ac 1", f"vmid mid 0 {vdd / 2}", "rmid mid vctrl 1e9",
    ]
    lines += [f"vb{bit} b{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"ac dec 10 {F_START:g} {F_STOP:g}", "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))",
              "wrdata filter.dat zr zi", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def admittance(freq, r, c1, c2, g, cb=0.0, fb=1e9):
    """Y(f) of the node: R and C1 in series, C2 and G across, and cb bootstrapped below fb.

    The op amp's input pair hangs cb on vctrl, whose far side its own unity-gain loop
    drives with a single pole at fb. Below fb the pair's gate charge barely moves, and
    towards fb it turns into a capacitance with a negative conductance.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return g + s * c2 + s * c1 / (1 + s * r * c1) + s * cb * (s / (2 * np.pi * fb)) / (1 + s / (2 * np.pi * fb))


def fit_filter(freq, z):
    """R, C1, C2, the leak G and the op amp's bootstrapped cb and fb from Z(f) on vctrl."""
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.ndim != 1 or freq.size != z.size or freq.size < 8:
        raise ValueError("need at least 8 impedance points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z))) or np.any(freq <= 0) or np.any(z == 0):
        raise ValueError("garbled impedance")
    y = 1 / z
    names = ("r", "c1", "c2", "g", "cb", "fb")
    scale = np.array([NOMINAL[name] for name in names])

    def residual(p):
        model = admittance(freq, *(p * scale))
        error = (model - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    found = least_squares(residual, np.ones(len(names)),
                          bounds=([1e-3, 1e-3, 0, 0, 0, 1e-2], [1e3, 1e3, 1e3, 1e6, 1e3, 1e3]),
                          x_scale="jac", xtol=1e-12, ftol=1e-12)
    fit = {name: float(value) for name, value in zip(names, found.x * scale)}
    fit["fit_error"] = float(np.max(np.abs(residual(found.x))))
    return fit


def measure(ctx, code):
    run(impedance_deck(ctx, code), ctx["dir"], "filter")
    data = read_wrdata(Path(ctx["dir"]) / "filter.dat")
    if "frequency" not in data:
        raise SimulationError("the filter's impedance run wrote no frequencies")
    fit = fit_filter(data["frequency"], data["zr"] + 1j * data["zi"])
    if fit["fit_error"] > 0.02:
        raise SimulationError(f"the filter node does not fit R, C1, C2 and the op amp's input (worst error {fit['fit_error']:.3f})")
    return fit


def hold_deck(ctx, points):
    vdd = ctx["vdd"]
    lines = ["* hold divider", f".include {ctx['header']}", f".include {ctx['netlist']}",
             f"vdd vdd 0 {vdd}", f"vhold hold 0 {vdd}", f"vforce vctrl 0 {points[0]:.4f}",
             "xhold vctrl hold vdd 0 vhold", ".control"]
    for level in points:
        lines += [f"alter vforce dc = {level:.4f}", "op", "print i(vforce)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def hold(ctx):
    """Thevenin voltage and resistance of vhold with hold asserted."""
    points = (ctx["vdd"] / 2 - 0.1, ctx["vdd"] / 2 + 0.1)
    log = run(hold_deck(ctx, points), ctx["dir"], "hold")
    currents = [float(x) for x in re.findall(r"^i\(vforce\)\s*=\s*(\S+)", log, re.MULTILINE)]
    if len(currents) != 2 or currents[0] == currents[1]:
        raise SimulationError("no operating point of the hold divider")
    # current into the source's + node is the current the divider pushes into vctrl
    resistance = (points[0] - points[1]) / (currents[1] - currents[0])
    voltage = points[0] + currents[0] * resistance
    if not 0 < resistance < 1e6:
        raise SimulationError(f"the hold divider's resistance came out {resistance:.0f} ohm")
    return {"voltage": float(voltage), "resistance": float(resistance)}
