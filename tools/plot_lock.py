#!/usr/bin/env python3
"""Plot the settling run of the loop bench.

    python3 tools/plot_lock.py --corner tt --out doc/img/lock_tt.png [--run DIR]

Without --run, the loop bench (benches/loop.py) is run at the corner in
build/plots/loop_CORNER first; with --run, that bench folder is plotted.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from liplcsynth.spice import ROOT, read_wrdata  # noqa: E402


def run_bench(corner):
    folder = ROOT / "build" / "plots" / f"loop_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(folder))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        env.pop(name, None)
    proc = subprocess.run([sys.executable, "-m", "benches.loop"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    (folder / "bench.out").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise RuntimeError(f"loop bench failed at {corner}: see {folder / 'bench.out'}")
    return folder


def plot(folder, corner, out):
    offsets = np.loadtxt(folder / "offsets.csv", delimiter=",", skiprows=1, ndmin=2)
    if offsets.shape[1] != 3 or not offsets[:, 2].any():
        raise ValueError(f"{folder / 'offsets.csv'}: no stepped column or no compared edge")
    data = read_wrdata(folder / "settling.dat")
    t0 = offsets[offsets[:, 2] > 0][0, 0]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot((offsets[:, 0] - t0) * 1e6, offsets[:, 1] * 1e12, ".-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.axvline(0, color="grey", linewidth=0.5, linestyle=":")
    top.set_ylabel("div - ref, falling (ps)")
    top.set_title(f"Settling run at {corner}, schematic cells on the behavioural oscillator, from a 1 ns lead",
                  fontsize=9)
    keep = data["time"] >= offsets[0, 0]
    bottom.plot((data["time"][keep] - t0) * 1e6, data["v(vctrl)"][keep], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time from the 1 ns step (us)")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--run", type=Path, help="an existing loop bench folder")
    args = parser.parse_args()
    try:
        folder = args.run or run_bench(args.corner)
        plot(folder, args.corner, args.out)
    except (OSError, RuntimeError, ValueError) as exc:
        print(exc, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
