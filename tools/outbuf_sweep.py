#!/usr/bin/env python3
"""Run the output buffer testbench over corners and mismatch seeds, one ngspice at a time.

    python3 tools/outbuf_sweep.py --corners tt ss ff --seeds 0 1 2 ... [--vdd 1.71 --temp 125]

Seed 0 is the run without mismatch. Output goes to build/work/outbuf/sweep/.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from liplcsynth.spice import CORNERS, ROOT, corner_header  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--seeds", nargs="+", type=int, default=[0])
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args()

    for corner in args.corners:
        vdd = args.vdd or CORNERS[corner][3]
        temp = CORNERS[corner][4] if args.temp is None else args.temp
        for seed in args.seeds:
            workdir = ROOT / "build" / "work" / "outbuf" / "sweep" / f"{corner}_{vdd:g}V_{temp:g}C_{seed}"
            workdir.mkdir(parents=True, exist_ok=True)
            header = workdir / "header.spice"
            header.write_text(corner_header(corner, seed=seed or None, vdd=vdd, temp=temp))
            env = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(workdir),
                       SIGNOFF_HEADER=str(header), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))
            proc = subprocess.run([sys.executable, "-m", "benches.outbuf"], cwd=ROOT, env=env,
                                  capture_output=True, text=True)
            figures = " ".join(line.replace(" = ", "=") for line in proc.stdout.splitlines())
            print(f"{corner} {vdd:g} V {temp:g} C seed {seed}: rc {proc.returncode} {figures} {proc.stderr.strip()}",
                  flush=True)


if __name__ == "__main__":
    main()
