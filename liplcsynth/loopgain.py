"""Open-loop gain of the charge-pump loop, its crossover, phase margin and closed-loop bandwidth."""

import math
from dataclasses import dataclass, replace
from functools import lru_cache

import control
import numpy as np
from scipy.optimize import brentq

from liplcsynth.measure import worst_max, worst_min

# search span for crossover and closed-loop corner, in Hz
F_LOW, F_HIGH = 1e3, 1e10


@dataclass(frozen=True)
class Loop:
    """One operating point of the loop.

    icp is the pump current in A, kvco the oscillator gain in Hz/V (its sign is
    the loop's business, only the magnitude counts here), r, c1 and c2 the filter
    with c2 holding everything on vctrl but the op amp's input, cb, which its own
    loop bootstraps below fb. fref sets the sampling delay of half a reference
    period; None leaves it out. The poles are in Hz; None leaves them out.

    share and tau are the oscillator's doublet: a vtune step first moves the
    varactor gates by share of itself, which leaks off with tau (s), so the gain
    is kvco (1 + s tau (1 - share)) / (1 + s tau). share 0 leaves it out.
    """

    icp: float
    kvco: float
    r: float
    c1: float
    c2: float
    n: int = 32
    fref: float | None = None
    follower_pole: float | None = None
    feed_pole: float | None = None
    cb: float = 0.0
    fb: float | None = None
    share: float = 0.0
    tau: float | None = None

    def __post_init__(self):
        for name in ("icp", "kvco", "r", "c1", "c2", "cb"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
        if self.icp <= 0 or self.kvco == 0 or self.r <= 0 or self.c1 <= 0 or self.c2 < 0:
            raise ValueError("icp, r and c1 must be positive, c2 at least 0 and kvco not 0")
        if self.cb < 0 or (self.cb > 0 and self.fb is None):
            raise ValueError("cb must be at least 0, and needs fb")
        if int(self.n) != self.n or self.n < 1:
            raise ValueError(f"n must be a whole number of at least 1, got {self.n!r}")
        if not (isinstance(self.share, (int, float)) and 0 <= self.share < 1):
            raise ValueError(f"share must lie in [0, 1), got {self.share!r}")
        if self.share > 0 and not (isinstance(self.tau, (int, float)) and math.isfinite(self.tau) and self.tau > 0):
            raise ValueError(f"a doublet needs a positive tau, got {self.tau!r}")
        for name in ("fref", "follower_pole", "feed_pole", "fb"):
            value = getattr(self, name)
            if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive frequency or None, got {value!r}")


def filter_impedance(loop):
    """Z(s) of R in series with C1, C2 across both, and the op amp's bootstrapped cb."""
    s = control.tf("s")
    series = loop.r + 1 / (s * loop.c1)
    if loop.c2 == 0 and loop.cb == 0:
        return series
    across = s * loop.c2
    if loop.cb > 0:
        wb = 2 * np.pi * loop.fb
        across = across + s * loop.cb * (s / wb) / (1 + s / wb)
    return control.minreal(series / (1 + across * series), verbose=False)


@lru_cache(maxsize=256)
def open_loop(loop):
    """The rational part of the open-loop gain, Icp/(2 pi) Z(s) 2 pi |Kvco| / s / N, the poles and the doublet."""
    s = control.tf("s")
    gain = loop.icp / (2 * np.pi) * filter_impedance(loop) * 2 * np.pi * abs(loop.kvco) / s / loop.n
    for pole in (loop.follower_pole, loop.feed_pole):
        if pole is not None:
            gain = gain / (1 + s / (2 * np.pi * pole))
    if loop.share > 0:
        gain = gain * (1 + s * loop.tau * (1 - loop.share)) / (1 + s * loop.tau)
    return gain


def response(loop, freq):
    """Open-loop gain at freq in Hz, the sampling delay as its exact phase exp(-j w T/2)."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    if freq.size == 0 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError("frequencies must be finite and positive")
    w = 2 * np.pi * freq
    gain = open_loop(loop)
    rational = np.polyval(gain.num[0][0], 1j * w) / np.polyval(gain.den[0][0], 1j * w)
    if loop.fref is not None:
        rational = rational * np.exp(-1j * w / (2 * loop.fref))
    return rational


def _lag(loop, freq):
    """Phase of the gain in degrees, counted as a lag between -360 and 0 before the delay is added.

    The loop is type II, so the rational part starts at -180 degrees and every
    other factor is a zero or a pole of the left half plane: np.angle only has to
    be moved into (-360, 0].
    """
    plain = replace(loop, fref=None)
    angle = np.degrees(np.angle(response(plain, freq)[0]))
    if angle > 0:
        angle -= 360
    if loop.fref is not None:
        angle -= 360 * freq / (2 * loop.fref)
    return float(angle)


def crossover_frequency(loop):
    """The frequency in Hz where |G| is exactly 1; |G| falls monotonically for this loop."""
    def log_gain(x):
        return math.log(abs(response(loop, math.exp(x))[0]))

    low, high = math.log(F_LOW), math.log(F_HIGH)
    if not log_gain(low) > 0 > log_gain(high):
        raise ValueError("|G| does not fall through 1 between 1 kHz and 10 GHz")
    return math.exp(brentq(log_gain, low, high, xtol=1e-12))


def phase_margin(loop):
    """180 degrees plus the phase of G at the crossover."""
    return 180.0 + _lag(loop, crossover_frequency(loop))


def closed_loop(loop, freq):
    """|G / (1 + G)| at freq, the output phase over N times the reference phase."""
    g = response(loop, freq)
    return np.abs(g / (1 + g))


def closed_loop_bandwidth(loop):
    """The first frequency above the crossover where the closed loop falls to 1/sqrt(2)."""
    start = crossover_frequency(loop)
    grid = np.geomspace(start, F_HIGH, 400)
    below = np.flatnonzero(closed_loop(loop, grid) < 1 / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise ValueError("the closed loop does not fall through -3 dB above the crossover")
    low, high = grid[below[0] - 1], grid[below[0]]
    return brentq(lambda f: closed_loop(loop, f)[0] - 1 / math.sqrt(2), low, high, xtol=1.0)


def figures(loop):
    """Crossover in Hz, phase margin in degrees and closed-loop -3 dB frequency in Hz."""
    return {"bw": crossover_frequency(loop), "pm": phase_margin(loop), "f3db": closed_loop_bandwidth(loop)}


def worst(points):
    """Least and greatest crossover and least margin over a list of figures() results."""
    points = list(points)
    if not points:
        raise ValueError("no operating points")
    low = worst_min(points, key=lambda p: p["bw"])
    high = worst_max(points, key=lambda p: p["bw"])
    margin = worst_min(points, key=lambda p: p["pm"])
    return low, high, margin
