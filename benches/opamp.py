"""Op amp as the dump follower: tracking error over the input range, and phase margin."""

import sys

import numpy as np

from liplcsynth.measure import crossover
from liplcsynth.spice import SimulationError, cpu_seconds, read_wrdata, run_deck, signoff_context

# Input range the follower must track over, as offsets from the rails
LOW = 0.5
TOP_MARGIN = 0.45


def largest_error(vin, vout, low, high):
    """Largest |vout - vin| in volts over the points with low <= vin <= high.

    The sweep must reach both ends of the range, so a sweep cut short fails here.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or vin.size < 2:
        raise ValueError("vin and vout must be 1-D and of equal length, at least 2 points")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise ValueError("vin or vout contains NaN or infinity")
    if not low < high:
        raise ValueError("low must be below high")
    step = np.max(np.abs(np.diff(vin)))
    if vin.min() > low + step / 2 or vin.max() < high - step / 2:
        raise ValueError(f"sweep {vin.min():.3f} to {vin.max():.3f} V does not cover {low} to {high} V")
    inside = (vin >= low - step / 2) & (vin <= high + step / 2)
    return float(np.max(np.abs(vout[inside] - vin[inside])))


def main():
    ctx = signoff_context()
    vdd = ctx["vdd"]
    try:
        for name in ("track.dat", "loop.dat"):
            (ctx["dir"] / name).unlink(missing_ok=True)
        sweep = {"vstart": f"{LOW - 0.05:g}", "vstop": f"{vdd - TOP_MARGIN + 0.05:g}"}
        run_deck(ctx, "opamp", csparams=sweep)
        track = read_wrdata(ctx["dir"] / "track.dat")
        loop = read_wrdata(ctx["dir"] / "loop.dat")
    except SimulationError as exc:
        print(exc, file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    error = largest_error(track["v(vctrl)"], track["v(dump)"], LOW, vdd - TOP_MARGIN)
    names = list(loop)
    gain = loop[names[1]] + 1j * loop[names[2]]
    f_unity, margin = crossover(loop[names[0]], gain)
    print(f"track_err_mv = {1e3 * error:.3f}")
    print(f"ugf_mhz = {f_unity / 1e6:.2f}")
    print(f"pm_deg = {margin:.1f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
