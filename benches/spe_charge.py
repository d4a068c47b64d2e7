"""Static phase error of the detector-pump cell from its net charge per cycle, with vctrl held."""

import argparse
import sys

import numpy as np

from liplcsynth.spice import SimulationError, read_wrdata, run_deck, signoff_context

# clocks of benches/decks/spe_charge.sp, and the offset of div on ref of each copy
PERIOD = 10e-9
CYCLES = 8
FIRST = 2e-9
OFFSETS = (-20e-12, 0.0, 20e-12)
# cycles left out while dump and the op amp settle into their periodic state
SETTLE = 5
SPAN = 0.3
# window after the edges that holds the pump pulses; the rest of the cycle is leakage
PULSE_WINDOW = 1.5e-9
# the cells' nodes written for --probes
PROBES = ("up", "upb", "dn", "dnb", "snkp", "snkn", "srcp", "srcn", "dump", "xcp.sn", "xcp.sp")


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


def measure_level(ctx, vlock, offsets, name, probes=False):
    """Charges per cycle at each of offsets, which the deck's copies must hold."""
    if not offsets or any(offset not in OFFSETS for offset in offsets):
        raise ValueError(f"the deck's copies are offset by {OFFSETS} s, not {offsets}")
    vectors = [f"i(vhold{k})" for k in range(len(OFFSETS))]
    if probes:
        vectors += [f"v(xpfdcp{k}.{node})" for k in range(len(OFFSETS)) for node in PROBES]
    (ctx["dir"] / "spe.dat").unlink(missing_ok=True)
    run_deck(ctx, "spe_charge", params={"vlock": f"{vlock:.4f}"}, name=name,
             lines={"wrdata spe.dat": f"wrdata spe.dat {' '.join(vectors)}"})
    data = read_wrdata(ctx["dir"] / "spe.dat")
    t = data["time"]
    # cycles start half a pulse window ahead of the edges
    starts = FIRST + np.arange(SETTLE, CYCLES - 1) * PERIOD - 0.25e-9
    result = []
    for offset in offsets:
        # i(vhold) flows into the holding source, which is the pump's current into vctrl
        current = data[f"i(vhold{OFFSETS.index(offset)})"]
        charge = cycle_charges(t, current, starts, PERIOD)
        pulse = cycle_charges(t, current, starts, PULSE_WINDOW)
        result.append({"offset": offset, "charge": float(np.mean(charge)),
                       "pulse": float(np.mean(pulse)), "spread": float(np.ptp(charge))})
    return result, data


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--zero", action="store_true", help="read the copy at zero offset only, with the pump current from --icp")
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
