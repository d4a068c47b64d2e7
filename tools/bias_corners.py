#!/usr/bin/env python3
"""Run the bias bench at the crossings and with mismatch seeds, outside sign-off.

    python3 tools/bias_corners.py [--seeds 3]

Each case runs in build/work/bias/NAME and prints the bench's figures on one line.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from liplcsynth.spice import CORNERS, ROOT, corner_header  # noqa: E402

CROSSINGS = [("ss", 1.71, -40), ("ff", 1.71, 125), ("ss", 1.89, -40), ("ff", 1.71, -40)]


def bench(name, corner, vdd, temp, seed=None):
    workdir = ROOT / "build" / "work" / "bias" / name
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(corner_header(corner, seed=seed, vdd=vdd, temp=temp))
    env = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(workdir), SIGNOFF_HEADER=str(header),
               SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))
    env.pop("SIGNOFF_NETLIST", None)
    proc = subprocess.run([sys.executable, "-m", "benches.bias"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    figures = " ".join(line.replace(" = ", "=") for line in proc.stdout.splitlines())
    status = "" if proc.returncode == 0 else f" FAILED: {proc.stderr.strip().splitlines()[-1]}"
    print(f"{name}: {figures}{status}", flush=True)
    return proc.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seeds", type=int, default=3)
    args = parser.parse_args()
    failed = 0
    for corner, vdd, temp in CROSSINGS:
        failed += bench(f"{corner}_{vdd:g}v_{temp:g}c", corner, vdd, temp) != 0
    for corner in ("tt", "ss", "ff"):
        _, _, _, vdd, temp = CORNERS[corner]
        for seed in range(1, args.seeds + 1):
            failed += bench(f"{corner}_seed{seed}", corner, vdd, temp, seed=seed) != 0
    return int(failed > 0)


if __name__ == "__main__":
    sys.exit(main())
