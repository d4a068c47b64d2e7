#!/usr/bin/env python3
"""Small-signal C-V of the vco's varactor (pfet_01v8, source, drain and well tied) at a corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from liplcsynth.spice import CORNERS, ROOT, corner_header, read_wrdata, run  # noqa: E402


def cv(corner, width, length, temp=None, vdd=None, workdir=None):
    header = corner_header(corner, temp=temp, vdd=vdd)
    deck = (f"varactor c-v\n{header}"
            "vg g 0 dc 0 ac 1\nvc c 0 dc 0.9\n"
            f"xv c g c c sky130_fd_pr__pfet_01v8 w={width} l={length} nf=1 "
            f"ad={0.29 * width} as={0.29 * width} pd={2 * (width + 0.29)} ps={2 * (width + 0.29)}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            "let cap = vector(0)\n"
            "foreach vc 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8\n"
            "  alter vc dc = $vc\n  ac lin 1 1e8 1e8\n"
            "  let c = imag(-i(vg))/(2*pi*1e8)\n  print c\n  destroy all\nend\n.endc\n.end\n")
    workdir = Path(workdir or ROOT / "build" / "work" / "vcodrift") / f"cv_{corner}"
    log = run(deck, workdir, "cv")
    values = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith("c =")]
    return np.arange(0, 1.81, 0.1)[:len(values)], np.array(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--w", type=float, default=5)
    parser.add_argument("--l", type=float, default=0.15)
    parser.add_argument("--dir", help="work folder")
    args = parser.parse_args()
    volts, caps = cv(args.corner, args.w, args.l, args.temp, workdir=args.dir)
    for v, c in zip(volts, caps):
        print(f"{v:.1f} {c * 1e15:.3f} fF")


if __name__ == "__main__":
    main()
