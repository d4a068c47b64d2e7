"""The vctrl follower into the running oscillator: its offset, gain and pole."""

import re
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from liplcsynth.measure import frequency
from liplcsynth.oscillator import KICK_GATE, divider_kick
from liplcsynth.spice import SimulationError, read_wrdata, run

STEP_AT = 4e-9
STOP = 18e-9
DELTA = 0.02
STEP = 20e-12
# the tank's ripple on vtune is averaged over this many of its periods
AVERAGED = 2
RECEIVERS = [("cp", 2), ("op", 2), ("cml", 4), ("mon", 2), ("div", 4)]


def copy(suffix, vdd, code, raised):
    """Bias, follower and oscillator with its first divider and output buffer, as in pll.sp."""
    x = suffix
    bits = " ".join(f"b{bit}" for bit in range(4))
    lines = [f"xbias{x} vdd ib_cp{x} ib_op{x} ib_cml{x} ib_div{x} ib_vco{x} ib_ob{x} ib_mon{x} ib_buf{x} vdd 0 bias"]
    for k, (pin, width) in enumerate(RECEIVERS):
        area, perimeter = round(0.29 * width, 3), round(2 * (width + 0.29), 3)
        lines.append(f"xd{pin}{k}{x} ib_{pin}{x} ib_{pin}{x} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=1 nf=1 "
                     f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    lines += [
        f"xbuf{x} vctrl{x} vtune{x} ib_buf{x} vdd 0 vbuf",
        f"xvco{x} vtune{x} {bits} 0 outp{x} outn{x} ib_vco{x} vdd 0 vco",
        f"xcoil{x} outp{x} outn{x} 0 coil",
        f"xdiv1{x} outp{x} outn{x} d2p{x} d2n{x} ib_div{x} vdd 0 cmldiv2",
        f"xob{x} outp{x} outn{x} clk_out{x} ib_ob{x} vdd 0 outbuf",
        "* wire, about 40 um", f"cwd2p{x} d2p{x} 0 4f", "* wire, about 40 um", f"cwd2n{x} d2n{x} 0 4f",
        "* second cmldiv2's clock inputs", f"cind2p{x} d2p{x} 0 25f", f"cind2n{x} d2n{x} 0 25f",
        "* the link's clock input", f"cclk{x} clk_out{x} 0 100f",
        "* wire, about 100 um from the follower to the varactor", f"cwtune{x} vtune{x} 0 10f",
        divider_kick(vdd, x, ["xdiv1"]),
        f".ic v(outp{x})={vdd / 2 + 0.5:.3f} v(outn{x})={vdd / 2 - 0.5:.3f}",
        f".ic v(xvco{x}.gbp)={raised + KICK_GATE:.4f} v(xvco{x}.gbn)={raised - KICK_GATE:.4f}",
    ]
    return lines


def deck(ctx, code, raised, vctrl):
    """Two equal copies on one time grid; one sees a step of DELTA on vctrl, through 1 kohm."""
    vdd = ctx["vdd"]
    lines = ["* follower into the oscillator", f".include {ctx['header']}", f".include {ctx['netlist']}",
             f"vdd vdd 0 {vdd}"]
    lines += [f"vb{bit} b{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4)]
    lines += [f"vin vin 0 pwl(0 {vctrl:.4f} {STEP_AT:.4g} {vctrl:.4f} {STEP_AT + 50e-12:.4g} {vctrl + DELTA:.4f})",
              "rin vin vctrl 1k", f"vin_flat vin_flat 0 {vctrl:.4f}", "rin_flat vin_flat vctrl_flat 1k"]
    for suffix in ("", "_flat"):
        lines += copy(suffix, vdd, code, raised)
    lines += [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              "op", "print v(vtune_flat)", f"alter vin_flat dc = {vctrl + DELTA:.4f}", "op", "print v(vtune_flat)",
              f"alter vin_flat dc = {vctrl:.4f}",
              "save v(vtune) v(vtune_flat) v(outp) v(outn) v(outp_flat) v(outn_flat)",
              f"tran {STEP} {STOP} 0 {STEP}",
              "wrdata follower.dat v(vtune) v(vtune_flat) v(outp) v(outn) v(outp_flat) v(outn_flat)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def smooth(t, v, period, grid):
    """v averaged over `period` (the ripple's), at the times of grid."""
    fine = np.arange(t[0], t[-1], period / 100)
    mean = np.convolve(np.interp(fine, t, v), np.ones(100) / 100, mode="valid")
    return np.interp(grid, fine[:mean.size] + period / 2, mean)


def step_response(t, stepped, flat, step_at, delta, periods, gain):
    """Pole in Hz of a two-pole fit to stepped - flat after step_at, settling to gain, as one equivalent pole.

    Each waveform is averaged over its own ripple period (periods = stepped's, flat's),
    since the step moves the stepped copy's tank away from the other's.
    """
    t = np.asarray(t, dtype=float)
    stepped = np.asarray(stepped, dtype=float)
    flat = np.asarray(flat, dtype=float)
    if not (t.size == stepped.size == flat.size) or t.size < 10:
        raise ValueError("garbled follower waveforms")
    if not (np.all(np.isfinite(stepped)) and np.all(np.isfinite(flat))):
        raise ValueError("follower waveform contains NaN or infinity")
    if delta == 0 or min(periods) <= 0 or not t[0] < step_at < t[-1]:
        raise ValueError("step outside the record, or of zero size")
    if not 0.5 < gain < 1.5:
        raise ValueError(f"a follower's gain of {gain}")
    grid = np.arange(step_at, t[-1] - max(periods), min(periods) / 4)
    difference = smooth(t, stepped, periods[0], grid) - smooth(t, flat, periods[1], grid)
    x, y = grid - step_at, difference / delta
    if x[-1] < 5e-9:
        raise ValueError("too little record after the step")

    def two_poles(time, tau1, tau2):
        return gain * (1 - (tau1 * np.exp(-time / tau1) - tau2 * np.exp(-time / tau2)) / (tau1 - tau2))

    (tau1, tau2), _ = curve_fit(two_poles, x, y, p0=(4e-9, 0.5e-9), bounds=([1e-10, 1e-12], [1e-6, 1e-8]))
    # The loop sees the sum of the time constants as one pole, within 1 % of phase at its crossover.
    return float(1 / (2 * np.pi * (tau1 + tau2)))


def measure(ctx, code, raised, vctrl):
    """Offset of vtune over vctrl in V at vctrl and the follower's gain, both at DC, and its pole in Hz."""
    log = run(deck(ctx, code, raised, vctrl), ctx["dir"], "follower")
    data = read_wrdata(Path(ctx["dir"]) / "follower.dat")
    t = data["time"]
    periods = []
    for suffix in ("", "_flat"):
        try:
            periods.append(AVERAGED / frequency(t, data[f"v(outp{suffix})"] - data[f"v(outn{suffix})"], 0.0,
                                                start=STEP_AT + 1e-9))
        except ValueError as exc:
            raise SimulationError(f"the oscillator in the follower bench did not run: {exc}") from exc
    held = [float(value) for value in re.findall(r"^v\(vtune_flat\)\s*=\s*(\S+)", log, re.MULTILINE)]
    if len(held) != 2:
        raise SimulationError("no operating point of the follower")
    gain = (held[1] - held[0]) / DELTA
    pole = step_response(t, data["v(vtune)"], data["v(vtune_flat)"], STEP_AT, DELTA, periods, gain)
    return {"offset": held[0] - vctrl, "gain": gain, "pole": pole}
