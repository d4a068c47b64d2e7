#!/usr/bin/env python3
"""Sweep every band of the transistor oscillator against vtune and plot its tuning curves.

    python3 tools/plot_tuning.py [--corners tt ss ff] [--data build/plots/tuning] [--out doc/img/tuning.png]
    python3 tools/plot_tuning.py --plot-only

The sweep takes about 1.5 CPU seconds a point and runs two corners at a time.
"""

import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.vco import SWEEP_STEP, SWEEP_STOP  # noqa: E402
from liplcsynth.oscillator import nearest_band, run_points  # noqa: E402
from liplcsynth.spice import CORNERS, ROOT, SimulationError, cpu_seconds, signoff_context  # noqa: E402

CODES = 16
F_LOW, F_HIGH, F_NOMINAL = 3.136e9, 3.264e9, 3.2e9
LOCK_RANGE = 0.3
# the follower's range, from 0.5 V to vdd - 0.45 V, sampled about vdd/2
OFFSETS = (-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4)
FIELDS = ("corner", "code", "vtune_v", "f_hz", "amplitude_v", "idd_a", "nearest")


def context(corner, folder):
    """The corner's schematic netlist and header, as signoff_context writes them outside signoff.

    It sets the environment, so every context is made before the sweeps start.
    """
    saved = {name: os.environ.pop(name, None) for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER",
                                                            "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")}
    os.environ.update(SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(folder))
    try:
        ctx = signoff_context()
    finally:
        for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR"):
            os.environ.pop(name)
        os.environ.update({name: value for name, value in saved.items() if value is not None})
    return dict(ctx, dir=Path(ctx["dir"]).resolve())


def sweep(ctx):
    """Rows of every band at every offset, with the band the search ends on for 3.2 GHz marked."""
    corner = ctx["corner"]
    mid = ctx["vdd"] / 2
    points = [(code, round(mid + offset, 4)) for code in range(CODES) for offset in OFFSETS]
    results, _, raised = run_points(ctx, points, "tuning", None, SWEEP_STOP, SWEEP_STEP)
    nearest, _ = nearest_band(ctx, F_NOMINAL, mid, raised)
    return [{"corner": corner, "code": r["code"], "vtune_v": r["vctrl"], "f_hz": r["f"],
             "amplitude_v": r["amplitude"], "idd_a": r["idd"], "nearest": int(r["code"] == nearest)}
            for r in results]


def write(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "f_hz": f"{row['f_hz']:.6e}", "amplitude_v": f"{row['amplitude_v']:.4f}",
                             "idd_a": f"{row['idd_a']:.5e}"})


def read(path):
    """Curves by corner, each {code: (vtune, f)}, and the marked code by corner.

    Every corner must hold every band with at least two points and exactly one marked band.
    """
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(FIELDS) <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a tuning table")
        rows = list(reader)
    curves, marked = {}, {}
    for row in rows:
        try:
            code, vtune, f = int(row["code"]), float(row["vtune_v"]), float(row["f_hz"])
            near = int(row["nearest"])
        except (TypeError, ValueError) as exc:
            raise ValueError(f"{path}: garbled row {row}") from exc
        if not (0 <= code < CODES and np.isfinite(vtune) and np.isfinite(f) and f > 0):
            raise ValueError(f"{path}: garbled row {row}")
        corner = row["corner"]
        curves.setdefault(corner, {}).setdefault(code, []).append((vtune, f))
        if near:
            marked.setdefault(corner, set()).add(code)
    if not curves:
        raise ValueError(f"{path}: no rows")
    for corner, bands in curves.items():
        short = [code for code in range(CODES) if len(bands.get(code, ())) < 2]
        if short:
            raise ValueError(f"{path}: {corner} lacks points for codes {short}")
        if len(marked.get(corner, ())) != 1:
            raise ValueError(f"{path}: {corner} marks {len(marked.get(corner, ()))} bands nearest 3.2 GHz")
    ordered = {corner: {code: tuple(np.array(v) for v in zip(*sorted(points)))
                        for code, points in sorted(bands.items())} for corner, bands in curves.items()}
    return ordered, {corner: next(iter(codes)) for corner, codes in marked.items()}


def plot(curves, marked, out):
    corners = [c for c in ("ss", "tt", "ff") if c in curves] + sorted(set(curves) - {"ss", "tt", "ff"})
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 4.2), sharey=True, squeeze=False)
    colours = plt.cm.viridis(np.linspace(0, 0.9, CODES))
    for panel, corner in zip(axes[0], corners):
        vdd = CORNERS[corner][3] if corner in CORNERS else None
        panel.axhspan(F_LOW / 1e9, F_HIGH / 1e9, color="#f3d7a8", zorder=0.5, linewidth=0)
        if vdd:
            panel.axvspan(vdd / 2 - LOCK_RANGE, vdd / 2 + LOCK_RANGE, color="0.93", zorder=0, linewidth=0)
        for code, (vtune, f) in curves[corner].items():
            bold = code == marked[corner]
            panel.plot(vtune, f / 1e9, color="black" if bold else colours[code], linewidth=1.8 if bold else 0.9,
                       marker="." if bold else None, markersize=3)
            panel.annotate(str(code), (vtune[-1], f[-1] / 1e9), xytext=(2, 0), textcoords="offset points",
                           fontsize=6, va="center")
        title = f"{corner}, {vdd:.2f} V, {CORNERS[corner][4]} C" if vdd else corner
        panel.set_title(f"{title}, search ends on {marked[corner]}", fontsize=8)
        panel.set_xlabel("vtune (V)", fontsize=8)
        panel.tick_params(labelsize=7)
        panel.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("tank frequency (GHz)", fontsize=8)
    figure.suptitle("Band tuning curves of the transistor oscillator with its loads (schematic); "
                    "output range shaded orange, lock range grey", fontsize=8)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=72)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--data", type=Path, default=ROOT / "build" / "plots" / "tuning")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img" / "tuning.png")
    parser.add_argument("--plot-only", action="store_true", help="plot the data of an earlier sweep")
    args = parser.parse_args()
    table = args.data / "tuning.csv"
    try:
        if not args.plot_only:
            unknown = [corner for corner in args.corners if corner not in CORNERS]
            if unknown:
                raise ValueError(f"no corner {', '.join(unknown)}")
            contexts = [context(corner, args.data / corner) for corner in args.corners]

            # two corners at a time, each one ngspice run
            with ThreadPoolExecutor(max_workers=2) as pool:
                runs = [pool.submit(sweep, ctx) for ctx in contexts]
                rows = [row for done in runs for row in done.result()]
            write(table, rows)
            print(f"cpu_s = {cpu_seconds():.0f}")
        curves, marked = read(table)
        plot(curves, marked, args.out)
    except (OSError, SimulationError, ValueError) as exc:
        print(f"tuning plot not drawn: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
