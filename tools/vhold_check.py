#!/usr/bin/env python3
"""Hold divider at a corner: Thevenin voltage and resistance, and leakage with hold low.

    python3 tools/vhold_check.py [--corner tt ss ff] [--temp 125]
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from liplcsynth.spice import CORNERS, ROOT, corner_header, read_wrdata, run  # noqa: E402


def check(corner, temp=None):
    vdd = CORNERS[corner][3]
    deck = (f"vhold check\n{corner_header(corner, temp=temp)}"
            f".include {ROOT / 'blocks' / 'vhold.sp'}\n"
            f"vdd vdd 0 {vdd}\nvhold hold 0 {vdd}\nvctrl vctrl 0 {vdd / 2}\n"
            "xhold vctrl hold vdd 0 vhold\n"
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"dc vctrl {vdd / 2 - 0.01} {vdd / 2 + 0.01} 0.001\n"
            "let ictrl = -i(vctrl)\nwrdata on.dat ictrl\n"
            "alter vhold dc 0\n"
            f"dc vctrl 0.55 {vdd - 0.5} 0.05\n"
            "let ictrl = -i(vctrl)\nwrdata off.dat ictrl\n"
            ".endc\n.end\n")
    workdir = ROOT / "build" / "work" / "pfd" / f"vhold_{corner}_{temp}"
    run(deck, workdir, "vhold")
    on = read_wrdata(workdir / "on.dat")
    volts, amps = on[list(on)[0]], on["ictrl"]
    # current into vctrl = (vth - v) / rth
    slope = (amps[-1] - amps[0]) / (volts[-1] - volts[0])
    rth = abs(1 / slope)
    vth = volts[0] - amps[0] / slope
    off = read_wrdata(workdir / "off.dat")
    leak = max(abs(off["ictrl"]))
    return vth, rth, leak


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", nargs="+", default=["tt", "ss", "ff"], choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args()
    for corner in args.corner:
        vth, rth, leak = check(corner, args.temp)
        vdd = CORNERS[corner][3]
        print(f"{corner} temp {args.temp if args.temp is not None else CORNERS[corner][4]}: "
              f"vth {vth:.4f} V (vdd/2 {vdd / 2:.4f}), rth {rth / 1e3:.2f} kohm, "
              f"leak {leak * 1e9:.3f} nA")


if __name__ == "__main__":
    main()
