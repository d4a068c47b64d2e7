#!/usr/bin/env python3
"""Plot the jitter bench's phase noise by source as L(f).

    python3 tools/plot_noise.py --csv DIR/phase_noise.csv --corner ss --out doc/img/phase_noise_ss.png
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from liplcsynth.noise import BAND, GROUPS  # noqa: E402

LABELS = {"oscillator": "oscillator", "pump": "pump and op amp", "filter": "filter resistor",
          "follower": "vctrl follower", "detector": "detector, buffers, dividers", "bias": "bias"}


def read(path):
    """Columns of phase_noise.csv by name; the oscillator's sources are added into one."""
    with open(path) as handle:
        names = handle.readline().strip().split(",")
    table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if table.shape[1] != len(names) or table.shape[0] < 2 or names[0] != "offset_hz":
        raise ValueError(f"{path}: not a phase_noise.csv with an offset column and rows")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinity in the table")
    columns = dict(zip(names, table.T))
    oscillator = [values for name, values in columns.items() if name.startswith("oscillator_") and
                  name != "oscillator_free"]
    missing = [name for name in GROUPS + ("total", "oscillator_free") if name not in columns]
    if not oscillator or missing:
        raise ValueError(f"{path}: no column for {', '.join(missing) or 'the oscillator'}")
    columns["oscillator"] = sum(oscillator)
    return columns


def sideband(s_phi):
    """L(f) in dBc/Hz, with offsets where a source is silent left out."""
    s_phi = np.asarray(s_phi, dtype=float)
    return np.where(s_phi > 0, 10 * np.log10(np.where(s_phi > 0, s_phi, 1) / 2), np.nan)


def plot(columns, corner, out):
    freq = columns["offset_hz"]
    figure, axes = plt.subplots(figsize=(8, 5))
    axes.semilogx(freq, sideband(columns["oscillator_free"]), color="grey", linestyle="--", linewidth=1,
                  label="oscillator, free-running")
    for name in ("oscillator",) + GROUPS:
        axes.semilogx(freq, sideband(columns[name]), linewidth=1.2, label=LABELS[name])
    axes.semilogx(freq, sideband(columns["total"]), color="black", linewidth=2, label="locked output, all")
    # the free-running oscillator runs far above the locked output at low offsets
    top = np.nanmax(sideband(columns["total"]))
    axes.set_ylim(top - 90, top + 20)
    axes.axvspan(*BAND, color="0.93", zorder=0)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Locked phase noise at {corner} by source, estimated from simulated sensitivities and "
                   "device noise", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=85)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--csv", type=Path, required=True, help="phase_noise.csv of a jitter bench run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    try:
        plot(read(args.csv), args.corner, args.out)
    except (OSError, ValueError) as exc:
        print(exc, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
