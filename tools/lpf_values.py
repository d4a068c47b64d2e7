#!/usr/bin/env python3
"""R, C1 and C2 of blocks/lpf.sp at a corner, fitted to its admittance from ngspice.

    python3 tools/lpf_values.py [--corner tt ss ff]
"""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from liplcsynth.spice import CORNERS, ROOT, corner_header, read_wrdata, run  # noqa: E402


def admittance(params, omega):
    r, c1, c2 = params[0] * 1e3, params[1] * 1e-12, params[2] * 1e-12
    s = 1j * omega
    return s * c2 + 1 / (r + 1 / (s * c1))


def fit(corner):
    deck = (f"lpf values\n{corner_header(corner)}"
            f".include {ROOT / 'blocks' / 'lpf.sp'}\n"
            "vin vctrl 0 dc 0.9 ac 1\nxlpf vctrl 0 lpf\n"
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            "ac dec 10 1k 1g\nlet yre = real(-i(vin))\nlet yim = imag(-i(vin))\n"
            "wrdata y.dat yre yim\n.endc\n.end\n")
    workdir = ROOT / "build" / "work" / "pfd" / f"lpf_{corner}"
    run(deck, workdir, "lpf")
    data = read_wrdata(workdir / "y.dat")
    omega = 2 * np.pi * data["frequency"]
    measured = data["yre"] + 1j * data["yim"]

    def residual(params):
        error = (admittance(params, omega) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, [47.4, 7.7, 0.43])
    return result.x, np.max(np.abs(residual(result.x)))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", nargs="+", default=["tt", "ss", "ff"], choices=sorted(CORNERS))
    args = parser.parse_args()
    for corner in args.corner:
        (r, c1, c2), worst = fit(corner)
        print(f"{corner}: R {r:.2f} kohm, C1 {c1:.3f} pF, C2 {c2:.3f} pF, "
              f"C1/C2 {c1 / c2:.1f}, fit error {worst * 100:.2f} %")


if __name__ == "__main__":
    main()
