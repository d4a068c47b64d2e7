"""The filter as the loop sees it on vctrl, and the hold divider's Thevenin equivalent."""

import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from liplcsynth.spice import SimulationError, read_wrdata, run_deck

# starting guess of the fit
NOMINAL = {"r": 47.4e3, "c1": 7.7e-12, "c2": 0.3e-12, "g": 1e-9, "cb": 0.03e-12, "fb": 20e6}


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
    bits = {f"b{bit}": ctx["vdd"] if code >> bit & 1 else 0 for bit in range(4)}
    run_deck(ctx, "model_filter", params=bits, name="filter")
    data = read_wrdata(Path(ctx["dir"]) / "filter.dat")
    if "frequency" not in data:
        raise SimulationError("the filter's impedance run wrote no frequencies")
    fit = fit_filter(data["frequency"], data["zr"] + 1j * data["zi"])
    if fit["fit_error"] > 0.02:
        raise SimulationError(f"the filter node does not fit R, C1, C2 and the op amp's input (worst error {fit['fit_error']:.3f})")
    return fit


def hold(ctx):
    """Thevenin voltage and resistance of vhold with hold asserted."""
    points = (ctx["vdd"] / 2 - 0.1, ctx["vdd"] / 2 + 0.1)
    levels = {"vlow": f"{points[0]:.4f}", "vhigh": f"{points[1]:.4f}"}
    log = run_deck(ctx, "model_hold", params=levels, csparams=levels, name="hold")
    currents = [float(x) for x in re.findall(r"^i\(vforce\)\s*=\s*(\S+)", log, re.MULTILINE)]
    if len(currents) != 2 or currents[0] == currents[1]:
        raise SimulationError("no operating point of the hold divider")
    # current into the source's + node is the current the divider pushes into vctrl
    resistance = (points[0] - points[1]) / (currents[1] - currents[0])
    voltage = points[0] + currents[0] * resistance
    if not 0 < resistance < 1e6:
        raise SimulationError(f"the hold divider's resistance came out {resistance:.0f} ohm")
    return {"voltage": float(voltage), "resistance": float(resistance)}
