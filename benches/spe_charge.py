"""Static phase error of the detector-pump cell from its net charge per cycle, with vctrl held."""

import argparse
import sys

import numpy as np

from liplcsynth.spice import SimulationError, read_wrdata, run, signoff_context

PERIOD = 10e-9
EDGE = 50e-12
CYCLES = 8
# cycles left out while dump and the op amp settle into their periodic state
SETTLE = 5
FIRST = 2e-9
OFFSETS = (-20e-12, 0.0, 20e-12)
SPAN = 0.3
# window after the edges that holds the pump pulses; the rest of the cycle is leakage
PULSE_WINDOW = 1.5e-9


def cycle_charges(t, i, starts, period):
    """Integral of i over each whole period [start, start + period] (trapezoids, ends interpolated)."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2:
        raise ValueError("t and i must be 1-D and of equal length, at least 2 points")
    if np.any(np.diff(t) <= 0) or not (np.all(np.isfinite(i)) and np.all(np.isfinite(starts))):
        raise ValueError("t must increase, and i and the starts must be finite")
    if starts.ndim != 1 or starts.size == 0 or not period > 0:
        raise ValueError("need at least one start and a positive period")
    if starts.min() < t[0] or starts.max() + period > t[-1]:
        raise ValueError("a cycle lies outside the run")
    charges = []
    for start in starts:
        stop = start + period
        grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
        values = np.interp(grid, t, i)
        charges.append(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    return np.array(charges)


def lock_offset(offsets, charges):
    """Offset (div's fall after ref's) at which the net charge into vctrl is zero, and the slope.

    A line is fitted through the charges. UP sinks from vctrl, so the charge must fall as
    div lags more; the slope is minus the pump current.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise ValueError("offsets and charges must be 1-D and of equal length, at least 2 points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("offsets or charges contain NaN or infinity")
    if np.ptp(offsets) <= 0:
        raise ValueError("offsets must differ")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope >= 0:
        raise ValueError("charge does not fall as div lags: wrong sense or no pump current")
    return float(-intercept / slope), float(slope)


def clock(name, vdd, falls, stop):
    """CMOS clock through 50 ohm with 50 ps edges, falling at the given times."""
    points = [(0.0, vdd)]
    for fall in falls:
        points += [(fall, vdd), (fall + EDGE, 0.0), (fall + PERIOD / 2, 0.0), (fall + PERIOD / 2 + EDGE, vdd)]
    wave = " ".join(f"{t * 1e12:.2f}p {v:g}" for t, v in points if t < stop)
    # tspc8 output and the logic on div, the same load on ref
    return f"v{name} {name}s 0 pwl({wave})\nr{name} {name}s {name} 50\nc{name} {name} 0 10f\n"


def deck(ctx, vlock, offsets, probes=False):
    vdd = ctx["vdd"]
    stop = FIRST + CYCLES * PERIOD
    falls = [FIRST + n * PERIOD for n in range(CYCLES)]
    lines = ["* detector-pump net charge, vctrl held", f".include {ctx['header']}",
             f".include {ctx['netlist']}", f"vdd vdd 0 {vdd}"]
    vectors = []
    for k, offset in enumerate(offsets):
        # the first edges coincide, so each detector leaves its power-up state the same way
        lines.append(clock(f"ref{k}", vdd, falls, stop))
        lines.append(clock(f"div{k}", vdd, falls[:1] + [f + offset for f in falls[1:]], stop))
        lines += [f"xbias{k} en ib_cp{k} ib_op{k} ib_cml{k} ib_div{k} ib_vco{k} ib_ob{k} ib_mon{k} ib_buf{k} vdd 0 bias",
                  "* the other blocks' bias inputs"]
        for pin, w in (("div", 4), ("div", 4), ("vco", 4), ("ob", 4), ("mon", 2), ("buf", 2)):
            lines.append(f"xd{pin}{k}{len(lines)} ib_{pin}{k} ib_{pin}{k} 0 0 sky130_fd_pr__nfet_01v8 w={w} l=1 "
                         f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}")
        lines += [f"xpfdcp{k} ref{k} div{k} en vctrl{k} ib_cp{k} ib_op{k} ib_cml{k} vdd 0 pfdcp",
                  f"vhold{k} vctrl{k} 0 {vlock:.4f}"]
        vectors.append(f"i(vhold{k})")
        if probes:
            cell = f"xpfdcp{k}"
            vectors += [f"v({cell}.{n})" for n in ("up", "upb", "dn", "dnb", "snkp", "snkn", "srcp", "srcn",
                                                   "dump", "xcp.sn", "xcp.sp")]
    lines += [f"ven ens 0 {vdd}", "ren ens en 1k", ".options method=trap", ".control",
              "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop} 0 5p", f"wrdata spe.dat {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_level(ctx, vlock, offsets, name, probes=False):
    (ctx["dir"] / "spe.dat").unlink(missing_ok=True)
    run(deck(ctx, vlock, offsets, probes), ctx["dir"], name)
    data = read_wrdata(ctx["dir"] / "spe.dat")
    t = data["time"]
    # cycles start half a pulse window ahead of the edges
    starts = FIRST + np.arange(SETTLE, CYCLES - 1) * PERIOD - 0.25e-9
    result = []
    for k, offset in enumerate(offsets):
        # i(vhold) flows into the holding source, which is the pump's current into vctrl
        current = data[f"i(vhold{k})"]
        charge = cycle_charges(t, current, starts, PERIOD)
        pulse = cycle_charges(t, current, starts, PULSE_WINDOW)
        result.append({"offset": offset, "charge": float(np.mean(charge)),
                       "pulse": float(np.mean(pulse)), "spread": float(np.ptp(charge))})
    return result, data


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--zero", action="store_true", help="zero offset only, pump current from --icp")
    parser.add_argument("--icp", type=float, default=50e-6)
    parser.add_argument("--probes", action="store_true")
    args = parser.parse_args(argv)
    ctx = signoff_context()
    mid = ctx["vdd"] / 2
    offsets = (0.0,) if args.zero else OFFSETS
    for tag, vlock in (("lo", mid - SPAN), ("hi", mid + SPAN)):
        try:
            result, _ = measure_level(ctx, vlock, offsets, f"spe_{tag}", args.probes)
        except (SimulationError, ValueError) as exc:
            print(f"spe_charge failed: {exc}", file=sys.stderr)
            return 1
        for r in result:
            name = f"{r['offset'] * 1e12:+.0f}".replace("+", "p").replace("-", "m")
            print(f"q_{tag}_{name}_fc = {r['charge'] * 1e15:.3f}")
            print(f"q_pulse_{tag}_{name}_fc = {r['pulse'] * 1e15:.3f}")
            print(f"q_spread_{tag}_{name}_fc = {r['spread'] * 1e15:.3f}")
        if args.zero:
            spe, icp = result[0]["charge"] / args.icp, args.icp
        else:
            try:
                spe, slope = lock_offset([r["offset"] for r in result], [r["charge"] for r in result])
            except ValueError as exc:
                print(f"spe_charge failed: {exc}", file=sys.stderr)
                return 1
            icp = -slope
        print(f"icp_{tag}_ua = {icp * 1e6:.2f}")
        print(f"spe_{tag}_ps = {spe * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
