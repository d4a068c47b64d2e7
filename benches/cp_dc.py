"""Pump design bench: up and down currents over the control window, and the switching charge."""

import sys

import numpy as np

from liplcsynth.spice import SimulationError, read_wrdata, run_deck, signoff_context

def mismatch_pct(v, i_up, i_dn, low, high):
    """Worst |i_up - i_dn| over their mean, in %, over the points with low <= v <= high."""
    v, i_up, i_dn = (np.asarray(x, dtype=float) for x in (v, i_up, i_dn))
    if v.ndim != 1 or v.shape != i_up.shape or v.shape != i_dn.shape or v.size < 2:
        raise ValueError("v, i_up and i_dn must be 1-D and of equal length, at least 2 points")
    if not all(np.all(np.isfinite(x)) for x in (v, i_up, i_dn)):
        raise ValueError("input contains NaN or infinity")
    inside = (v >= low - 1e-9) & (v <= high + 1e-9)
    if v.min() > low + 1e-9 or v.max() < high - 1e-9 or inside.sum() < 2:
        raise ValueError(f"sweep {v.min():.3f} to {v.max():.3f} V does not cover {low} to {high} V")
    up, dn = np.abs(i_up[inside]), np.abs(i_dn[inside])
    if np.any(up <= 0) or np.any(dn <= 0):
        raise ValueError("a current is zero where both should flow")
    return float(np.max(200.0 * np.abs(up - dn) / (up + dn)))


def charge(t, i, start, stop):
    """Integral of i over start <= t <= stop (trapezoids, ends interpolated)."""
    t, i = np.asarray(t, dtype=float), np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2:
        raise ValueError("t and i must be 1-D and of equal length, at least 2 points")
    if np.any(np.diff(t) <= 0) or not np.all(np.isfinite(i)):
        raise ValueError("t must increase and i must be finite")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start} to {stop} s lies outside the run")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    values = np.interp(grid, t, i)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


# around the transient deck's pulses: UP alone at 1 ns, DN alone at 11 ns, both at 21 ns
WINDOWS = {"up": (0.5e-9, 10.5e-9), "dn": (10.5e-9, 20.5e-9), "both": (20.5e-9, 30e-9)}


def dc_run(ctx, up, dn):
    """Pump current over the sweep of vctrl with the detector's outputs held, into dc_<up><dn>.dat."""
    vdd = ctx["vdd"]
    levels = {"vup": up * vdd, "vupb": (1 - up) * vdd, "vdn": dn * vdd, "vdnb": (1 - dn) * vdd}
    run_deck(ctx, "cp_dc", params=levels, csparams={"vstop": f"{vdd - 0.2:.3f}"}, name=f"cp_{'up' if up else 'dn'}")
    keep(ctx["dir"] / "dc.dat", f"dc_{up}{dn}.dat")


def tran_run(ctx, level, name):
    """The detector's pulses with vctrl held at level, into tran_<name>.dat."""
    run_deck(ctx, "cp_dc_tran", params={"vctrl": f"{level:.4f}"}, name=f"cp_tran_{name}")
    keep(ctx["dir"] / "tran.dat", f"tran_{name}.dat")


def keep(output, name):
    """Rename a run's output, which the next run of the same deck would overwrite."""
    if not output.exists():
        raise SimulationError(f"{output}: no such output")
    output.replace(output.with_name(name))


def main():
    ctx = signoff_context()
    vdd = ctx["vdd"]
    try:
        for name in ("dc", "tran", "dc_10", "dc_01", "tran_low", "tran_mid", "tran_high"):
            (ctx["dir"] / f"{name}.dat").unlink(missing_ok=True)
        dc_run(ctx, 1, 0)
        dc_run(ctx, 0, 1)
        up = read_wrdata(ctx["dir"] / "dc_10.dat")
        dn = read_wrdata(ctx["dir"] / "dc_01.dat")
    except SimulationError as exc:
        print(exc, file=sys.stderr)
        return 1
    v = up["v-sweep"]
    i_up, i_dn = -up["iout"], dn["iout"]
    centre = np.argmin(np.abs(v - vdd / 2))
    print(f"i_up_ua = {1e6 * i_up[centre]:.3f}")
    print(f"i_dn_ua = {1e6 * i_dn[centre]:.3f}")
    print(f"mismatch_lock_pct = {mismatch_pct(v, i_up, i_dn, vdd / 2 - 0.3, vdd / 2 + 0.3):.3f}")
    print(f"mismatch_window_pct = {mismatch_pct(v, i_up, i_dn, 0.55, vdd - 0.5):.3f}")

    for name, level in (("low", vdd / 2 - 0.3), ("mid", vdd / 2), ("high", vdd / 2 + 0.3)):
        try:
            tran_run(ctx, level, name)
            wave = read_wrdata(ctx["dir"] / f"tran_{name}.dat")
        except SimulationError as exc:
            print(exc, file=sys.stderr)
            return 1
        t = wave["time"]
        charges = {key: charge(t, wave["iout"], *window) for key, window in WINDOWS.items()}
        for key, value in charges.items():
            print(f"q_{key}_{name}_fc = {1e15 * value:.3f}")
        # Net charge of the lock-time overlap as a phase offset at this pump current,
        # positive when it raises vctrl
        print(f"offset_{name}_ps = {1e12 * charges['both'] / i_up[centre]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
