"""Behavioural loop: ideal detector and pump, behavioural oscillator, kit filter.

Settles the loop's sense, band and filter before the transistor blocks go in.
Run: python3 -m benches.behav_loop [--corner tt] [--error-ns 1]
"""

import argparse
import sys

import numpy as np

from liplcsynth import measure
from liplcsynth.spice import ROOT, SimulationError, corner_header, read_wrdata, run

DECKS = ROOT / "benches" / "decks"


def deck(corner, error_ns, stop_us, fref=100e6, kvco=-170e6, icp=50e-6, vlock=0.9):
    period = 1 / fref
    # ref's first falling edge leads div's by error_ns
    tfall = period / 2 - error_ns * 1e-9
    return f"""behavioural loop
{corner_header(corner)}
.include {ROOT / 'blocks' / 'lpf.sp'}
.include {DECKS / 'bvco.sp'}
.include {DECKS / 'bpfdcp.sp'}
vdd vdd 0 {{vdd}}
vref refs 0 pulse({{vdd}} 0 {tfall} 50p 50p {period / 2 - 50e-12} {period})
rref refs ref 50
cref ref 0 5f
xpd ref div vctrl vdd 0 bpfdcp icp={icp}
xlpf vctrl 0 lpf
xosc vctrl div vdd 0 bvco f0={32 * fref} kvco={kvco} v0={vlock} cvc=0.08p phi0=0
.ic v(vctrl)={vlock} v(xlpf.zero)={vlock}
.tran 10p {stop_us}u
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat v(ref) v(div) v(vctrl)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--error-ns", type=float, default=1.0)
    parser.add_argument("--stop-us", type=float, default=4.0)
    args = parser.parse_args()
    workdir = ROOT / "build" / "behav_loop" / args.corner
    try:
        run(deck(args.corner, args.error_ns, args.stop_us), workdir, "loop")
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
