#!/usr/bin/env python3
"""Temperature drift after the band search: the vctrl move that holds 3.2 GHz from -40 to 125 C."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.vco import run_points  # noqa: E402
from liplcsynth.spice import ROOT, corner_header  # noqa: E402

TARGET = 3.2e9


def context(process, vdd, temp):
    workdir = ROOT / "build" / "work" / "vco" / f"drift_{process}_{temp:g}"
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(corner_header(process, vdd=vdd, temp=temp))
    netlist = workdir / "cells.spice"
    netlist.write_text("".join(f".include {p}\n" for p in sorted((ROOT / "blocks").glob("*.sp"))))
    return {"corner": process, "dir": workdir, "header": header, "netlist": netlist, "vdd": vdd, "temp": temp}


def searched_code(ctx):
    """Code whose frequency at vdd/2 is nearest the target, as the band search ends."""
    results, _, _ = run_points(ctx, [(code, ctx["vdd"] / 2) for code in range(16)], "codes")
    return min(results, key=lambda r: abs(r["f"] - TARGET))["code"]


def vctrl_for_target(ctx, code, volts):
    """vctrl that gives the target at this code, interpolated; None when it is out of the sweep."""
    results, _, _ = run_points(ctx, [(code, v) for v in volts], f"hold{code}")
    freq = np.array([r["f"] for r in results])
    if not freq.min() <= TARGET <= freq.max():
        return None, freq
    # frequency falls as vctrl rises
    return float(np.interp(TARGET, freq[::-1], np.asarray(volts)[::-1])), freq


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", nargs="+", default=["tt", "ss"])
    parser.add_argument("--vdd", type=float, default=1.71)
    args = parser.parse_args()
    volts = list(np.round(np.arange(0.1, 1.61, 0.05), 3))
    for process in args.process:
        for start, end in ((-40, 125), (125, -40)):
            first = context(process, args.vdd, start)
            code = searched_code(first)
            v_start, _ = vctrl_for_target(first, code, volts)
            v_end, freq = vctrl_for_target(context(process, args.vdd, end), code, volts)
            moved = "out of reach" if v_end is None or v_start is None else f"{v_end - v_start:+.3f} V"
            end_text = "none" if v_end is None else f"{v_end:.3f} V"
            start_text = "none" if v_start is None else f"{v_start:.3f} V"
            print(f"{process} {args.vdd} V, {start} C to {end} C: code {code}, vctrl {start_text} "
                  f"to {end_text} ({moved}); f at {end} C spans {freq.min() / 1e9:.4f} to {freq.max() / 1e9:.4f} GHz")


if __name__ == "__main__":
    main()
