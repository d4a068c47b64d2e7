"""The vctrl follower into the running oscillator: its offset, gain and pole."""

import re
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from liplcsynth.measure import frequency
from liplcsynth.oscillator import CROSSING_KICK, GATE_SHARE, TANK_COMMON_MODE
from liplcsynth.spice import SimulationError, read_wrdata, run_deck

# The deck steps the first copy's vctrl by DELTA at STEP_AT.
STEP_AT = 4e-9
DELTA = 0.02
# the tank's ripple on vtune is averaged over this many of its periods
AVERAGED = 2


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
    vdd = ctx["vdd"]
    params = {**{f"b{bit}": vdd if code >> bit & 1 else 0 for bit in range(4)},
              "vctrl": f"{vctrl:.4f}", "vstep": f"{vctrl + DELTA:.4f}",
              "outp_ic": f"{TANK_COMMON_MODE + CROSSING_KICK:.4f}", "outn_ic": f"{TANK_COMMON_MODE - CROSSING_KICK:.4f}",
              "gate_p": f"{raised + GATE_SHARE * CROSSING_KICK:.4f}",
              "gate_n": f"{raised - GATE_SHARE * CROSSING_KICK:.4f}"}
    log = run_deck(ctx, "model_follower", params=params, name="follower")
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
