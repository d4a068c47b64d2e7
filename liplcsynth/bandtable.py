"""The oscillator's band table: 1/f^2 a code at vdd/2, and the varactor's share as a polynomial in vtune."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from liplcsynth.oscillator import SWEEP_STEP, run_points

F_LOW, F_HIGH = 3.136e9, 3.264e9
# vtune offsets from vdd/2 swept on two bands, spanning the lock range
CURVE = (-0.3, -0.15, 0.15, 0.3)
# bands within this share of the output range are candidates for the sweep
NEAR = 0.025
CODES = 16


@dataclass(frozen=True)
class Table:
    v0: float
    a: tuple            # 1/f^2 in ns^2 at v0, one a code
    c: tuple            # c1, c2, c3 in ns^2/V^k
    e: tuple            # e1, e2, e3, their change a code
    code0: float
    dlow: float
    dhigh: float

    def shape(self, code, vtune):
        """The varactor's share of 1/f^2 in ns^2, run on with its end slope outside dlow to dhigh."""
        k = [c + e * (code - self.code0) for c, e in zip(self.c, self.e)]
        d = np.asarray(vtune, dtype=float) - self.v0
        clip = np.clip(d, self.dlow, self.dhigh)
        inside = clip * (k[0] + clip * (k[1] + clip * k[2]))
        return inside + (d - clip) * (k[0] + clip * (2 * k[1] + 3 * clip * k[2]))

    def slope(self, code, vtune):
        k = [c + e * (code - self.code0) for c, e in zip(self.c, self.e)]
        clip = np.clip(np.asarray(vtune, dtype=float) - self.v0, self.dlow, self.dhigh)
        return k[0] + clip * (2 * k[1] + 3 * clip * k[2])


def frequency(table, code, vtune):
    """Tank frequency in Hz."""
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"no band code {code}")
    inverse = table.a[int(code)] + table.shape(code, vtune)
    if np.any(inverse <= 0):
        raise ValueError("the table gives no frequency there")
    return 1e9 / np.sqrt(inverse)


def kvco(table, code, vtune):
    """df/dvtune in Hz/V; negative, since the varactor's capacitance grows with vtune."""
    f = frequency(table, code, vtune)
    return -0.5 * (f / 1e9) ** 3 * table.slope(code, vtune) * 1e9


def fit(points, v0):
    """A Table from points (dicts of code, vctrl as the varactor's node, and f in Hz).

    The tank has 1/f^2 = 4 pi^2 L (C_fixed + C_bank(code) + C_var(vtune)), so the bank
    and the varactor add in 1/f^2. The varactor's share still grows a little with the
    code, because a larger bank leaves a smaller swing to spread its C-V step: those
    are the e terms, fitted only when two or more bands were swept. Every code must
    have a point at v0.
    """
    points = list(points)
    if not points:
        raise ValueError("no oscillator points")
    for p in points:
        if not (np.isfinite(p["f"]) and p["f"] > 0 and np.isfinite(p["vctrl"])):
            raise ValueError(f"garbled oscillator point {p}")
    centre = {p["code"]: p["f"] for p in points if abs(p["vctrl"] - v0) < 1e-6}
    missing = sorted(set(range(CODES)) - set(centre))
    if missing:
        raise ValueError(f"no point at vdd/2 for codes {missing}")
    a = tuple(float(1e18 / centre[code] ** 2) for code in range(CODES))

    curve = [p for p in points if abs(p["vctrl"] - v0) >= 1e-6]
    bands = sorted({p["code"] for p in curve})
    if not bands:
        raise ValueError("no point off vdd/2 for the varactor's share")
    code0 = float(np.mean(bands))
    d = np.array([p["vctrl"] - v0 for p in curve])
    x = np.array([p["code"] - code0 for p in curve])
    y = np.array([1e18 / p["f"] ** 2 - a[p["code"]] for p in curve])
    columns = [d, d ** 2, d ** 3]
    if len(bands) > 1:
        columns += [x * d, x * d ** 2, x * d ** 3]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("too few distinct points for the varactor's share")
    solution = np.linalg.lstsq(matrix, y, rcond=None)[0]
    c = tuple(float(v) for v in solution[:3])
    e = tuple(float(v) for v in solution[3:]) if len(bands) > 1 else (0.0, 0.0, 0.0)
    return Table(float(v0), a, c, e, code0, float(d.min()), float(d.max()))


def fit_error(table, points):
    """Largest |f_table / f - 1| over the points."""
    return max(abs(float(frequency(table, p["code"], p["vctrl"])) / p["f"] - 1) for p in points)


def lock_point(table, code, target, low, high):
    """vtune in [low, high] where band code runs at target, or None where it can't."""
    f_low, f_high = (float(frequency(table, code, v)) for v in (low, high))
    if not min(f_low, f_high) <= target <= max(f_low, f_high):
        return None
    return brentq(lambda v: float(frequency(table, code, v)) - target, low, high, xtol=1e-7)


def reaching(table, low, high, f_low=F_LOW, f_high=F_HIGH):
    """Codes whose frequency over vtune in [low, high] meets the output range."""
    found = []
    for code in range(CODES):
        f = frequency(table, code, np.linspace(low, high, 25))
        if f.min() <= f_high and f.max() >= f_low:
            found.append(code)
    return found


def swept_bands(centre):
    """The two bands to sweep: the highest and lowest codes near the output range at vdd/2."""
    near = [code for code, f in centre.items() if F_LOW * (1 - NEAR) <= f <= F_HIGH * (1 + NEAR)]
    if not near:
        raise ValueError("no band comes near the output range at vdd/2")
    low, high = min(near), max(near)
    if low == high:
        high = low + 1 if low + 1 < CODES else low - 1
    return sorted({low, high})


def measure(ctx):
    """Every band at vdd/2, and two bands over the lock range, fitted to a Table.

    Returns the table, the raw points and the raised varactor bias that the
    oscillator decks found, for the follower's deck.
    """
    v0 = ctx["vdd"] / 2
    centre_points, _, raised = run_points(ctx, [(code, v0) for code in range(CODES)], "bands", step=SWEEP_STEP)
    centre = {p["code"]: p["f"] for p in centre_points}
    sweep = [(code, v0 + dv) for code in swept_bands(centre) for dv in CURVE]
    curve_points, _, _ = run_points(ctx, sweep, "varactor", raised, step=SWEEP_STEP)
    points = centre_points + curve_points
    return fit(points, v0), points, raised
