"""Pump design bench: up and down currents over the control window, and the switching charge."""

import sys

import numpy as np

from liplcsynth.spice import SimulationError, read_wrdata, run, signoff_context

# Edges of the detector's outputs, and the pulses of the transient
EDGE = 40e-12
PULSE = 1e-9
OVERLAP = 200e-12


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


def _bias(vdd):
    return f"""vdd vdd 0 {vdd}
* stand-ins for the bias block: ib_cp copies vdd over a res_high_po (25 uA at tt),
* the constant-gm currents are 10 uA
xrcp vdd rcp 0 sky130_fd_pr__res_high_po_0p35 l=71.4
vrcp rcp 0 0
fcp vdd ib_cp vrcp 1
iop vdd ib_op 10u
icml_p vdd ib_cml_p 10u
icml_n vdd ib_cml_n 10u
"""


def _cell(ctx):
    return f"""xbufp up upb snkp snkn ib_cml_p vdd 0 cmlbuf_p
xbufn dn dnb srcp srcn ib_cml_n vdd 0 cmlbuf_n
xcp snkp snkn srcp srcn out dump en ib_cp vdd 0 cp
xop vctrl dump dump ib_op vdd 0 opamp
* wire, about 30 um each
cw_snkp snkp 0 3f
cw_snkn snkn 0 3f
cw_srcp srcp 0 3f
cw_srcn srcn 0 3f
* wire, about 60 um
cw_dump dump 0 6f
cw_out out 0 6f
* ammeter between the pump and the held control voltage
vmeter out vctrl 0
"""


def dc_deck(ctx, up, dn):
    vdd = ctx["vdd"]
    return f"""pump currents over the control window
.include {ctx["header"]}
.include {ctx["netlist"]}
{_bias(vdd)}
ven en 0 {vdd}
vup up 0 {up * vdd}
vupb upb 0 {(1 - up) * vdd}
vdn dn 0 {dn * vdd}
vdnb dnb 0 {(1 - dn) * vdd}
{_cell(ctx)}
vctrl vctrl 0 0.9
.control
set wr_singlescale
set wr_vecnames
dc vctrl 0.3 {vdd - 0.2:.3f} 0.01
let iout = i(vmeter)
wrdata dc_{up}{dn}.dat iout v(dump)
.endc
.end
"""


def _pwl(name, vdd, pulses, invert):
    """A detector output through 50 ohm, high over each (start, width) in pulses."""
    low, high = (vdd, 0) if invert else (0, vdd)
    points = [(0, low)]
    for start, width in pulses:
        points += [(start, low), (start + EDGE, high), (start + width, high), (start + width + EDGE, low)]
    text = " ".join(f"{t:.4g} {v:g}" for t, v in points)
    return f"v{name} {name}_src 0 pwl({text})\nr{name} {name}_src {name} 50\n"


# up alone, dn alone, then both together as at lock
UP_PULSES = [(1e-9, PULSE), (21e-9, OVERLAP)]
DN_PULSES = [(11e-9, PULSE), (21e-9, OVERLAP)]
WINDOWS = {"up": (0.5e-9, 10.5e-9), "dn": (10.5e-9, 20.5e-9), "both": (20.5e-9, 30e-9)}


def tran_deck(ctx, level, name):
    vdd = ctx["vdd"]
    return f"""pump switching charge
.include {ctx["header"]}
.include {ctx["netlist"]}
{_bias(vdd)}
ven en 0 {vdd}
{_pwl("up", vdd, UP_PULSES, False)}{_pwl("upb", vdd, UP_PULSES, True)}{_pwl("dn", vdd, DN_PULSES, False)}{_pwl("dnb", vdd, DN_PULSES, True)}
{_cell(ctx)}
vctrl vctrl 0 {level:.4f}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 2p 30n 0 5p
let iout = i(vmeter)
wrdata tran_{name}.dat iout v(dump) v(snkp) v(snkn) v(srcp) v(srcn) v(xcp.sn) v(xcp.sp)
.endc
.end
"""


def main():
    ctx = signoff_context()
    vdd = ctx["vdd"]
    try:
        for name in ("dc_10", "dc_01", "tran_low", "tran_mid", "tran_high"):
            (ctx["dir"] / f"{name}.dat").unlink(missing_ok=True)
        run(dc_deck(ctx, 1, 0), ctx["dir"], "cp_up")
        run(dc_deck(ctx, 0, 1), ctx["dir"], "cp_dn")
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
            run(tran_deck(ctx, level, name), ctx["dir"], f"cp_tran_{name}")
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
