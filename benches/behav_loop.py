"""Behavioural loop: ideal detector and pump, behavioural oscillator, kit filter.

Settles the loop's sense, band and filter before the transistor blocks go in.
Run: python3 -m benches.behav_loop [--corner tt] [--error-ns 1]
"""

import argparse
import sys

import numpy as np

from liplcsynth import measure
from liplcsynth.spice import ROOT, SimulationError, corner_header, read_wrdata, run_deck

DECKS = ROOT / "benches" / "decks"


def simulate(corner, error_ns, stop_us, workdir, fref=100e6, kvco=-170e6, icp=50e-6, vlock=0.9):
    """Run the loop from vlock with ref's first falling edge error_ns ahead of div's."""
    period = 1 / fref
    tfall = period / 2 - error_ns * 1e-9
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(corner_header(corner))
    ctx = {"dir": workdir, "header": header, "netlist": ROOT / "blocks" / "lpf.sp"}
    params = {"tfall": tfall, "period": period, "high": period / 2 - 50e-12, "icp": icp, "f0": 32 * fref,
              "kvco": kvco, "vlock": vlock}
    run_deck(ctx, "behav_loop", params, {"tstop": f"{stop_us}u"}, includes=[DECKS / "bvco.sp", DECKS / "bpfdcp.sp"],
             name="loop")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--error-ns", type=float, default=1.0)
    parser.add_argument("--stop-us", type=float, default=4.0)
    args = parser.parse_args()
    workdir = ROOT / "build" / "behav_loop" / args.corner
    try:
        simulate(args.corner, args.error_ns, args.stop_us, workdir)
        data = read_wrdata(workdir / "loop.dat")
    except SimulationError as exc:
        print(exc, file=sys.stderr)
        return 1
    t = data["time"]
    ref = measure.edges(t, data["v(ref)"], 1.8, rising=False)
    div = measure.edges(t, data["v(div)"], 1.8, rising=False)
    offsets = np.array(measure.phase_offset(ref, div))
    print(f"first_offset_ps = {offsets[0] * 1e12:.1f}")
    print(f"settle_pp_ps = {measure.settled_peak_to_peak(offsets, 32) * 1e12:.2f}")
    print(f"final_offset_ps = {np.mean(offsets[-32:]) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
