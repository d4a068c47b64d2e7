"""Window comparator on vtune: trip points, thresholds, kickback onto vtune and power."""

import sys

from liplcsynth import window
from liplcsynth.spice import SimulationError, cpu_seconds, signoff_context


def main():
    ctx = signoff_context()
    vdd = ctx["vdd"]
    try:
        found = window.figures(window.simulate(ctx), vdd)
    except (SimulationError, ValueError) as exc:
        print(f"vcwin bench failed: {exc}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    print(f"trip_lo_v = {found['trip_lo_v']:.4f}")
    print(f"trip_hi_v = {found['trip_hi_v']:.4f}")
    print(f"trip_hi_headroom_v = {vdd - found['trip_hi_v']:.4f}")
    print(f"threshold_lo_mv = {found['threshold_lo_mv']:.3f}")
    print(f"threshold_hi_mv = {found['threshold_hi_mv']:.3f}")
    print(f"kick_fc = {found['kick_fc']:.4f}")
    print(f"kick_ripple_uv = {found['kick_ripple_uv']:.2f}")
    print(f"kick_spur_dbc = {found['kick_spur_dbc']:.2f}")
    print(f"power_uw = {found['power_uw']:.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
