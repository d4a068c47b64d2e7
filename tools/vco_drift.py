#!/usr/bin/env python3
"""Temperature drift after the band search: the vctrl move that holds 3.2 GHz from -40 to 125 C."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from liplcsynth.oscillator import nearest_band, run_points  # noqa: E402
from liplcsynth.spice import LEVELS, ROOT, SimulationError, corner_header  # noqa: E402

TARGET = 3.2e9
WINDOW_LOW = 0.55
WINDOW_TOP_DROP = 0.5


def context(process, vdd, temp, workdir, vco=None):
    """Bench context at one process, supply and temperature; vco replaces blocks/vco.sp when given."""
    workdir = Path(workdir).resolve() / f"{process}_{vdd:g}_{temp:g}"
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(corner_header(process, vdd=vdd, temp=temp))
    cells = [p for p in sorted((ROOT / "blocks").glob("*.sp")) if p.stem not in LEVELS]
    if vco:
        cells = [p for p in cells if p.stem != "vco"] + [Path(vco).resolve()]
    netlist = workdir / "cells.spice"
    netlist.write_text("".join(f".include {p}\n" for p in cells))
    return {"corner": process, "dir": workdir, "header": header, "netlist": netlist, "vdd": vdd, "temp": temp}


def crossing_vctrl(volts, freqs, target):
    """vctrl at which the frequency falls through target, interpolated.

    The frequency falls as vctrl rises, but rises again at the bottom of the sweep where
    the varactor accumulates, so the crossing is searched from the top of the sweep down.
    Returns None when the falling branch does not reach target.
    """
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size != freqs.size or volts.size < 2 or not np.all(np.isfinite(freqs)):
        raise ValueError("garbled sweep")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("vctrl must rise through the sweep")
    for index in range(volts.size - 1, 0, -1):
        high, low = freqs[index - 1], freqs[index]
        if high < low:
            return None  # left the falling branch
        if low <= target <= high:
            if high == low:
                return float(volts[index])
            share = (high - target) / (high - low)
            return float(volts[index - 1] + share * (volts[index] - volts[index - 1]))
    return None


def window_margin(vctrl, vdd):
    """Distance in V from vctrl to the nearer edge of the control window, negative outside it."""
    if vctrl is None or not np.isfinite(vctrl):
        raise ValueError("no vctrl")
    return float(min(vctrl - WINDOW_LOW, vdd - WINDOW_TOP_DROP - vctrl))


def searched_code(ctx, raised=None, first=(8, 9)):
    """Code whose frequency at vdd/2 is nearest the target, as the band search ends."""
    return nearest_band(ctx, TARGET, ctx["vdd"] / 2, raised, name="codes", first=first)[0]


def vctrl_for_target(ctx, code, volts, raised=None, upper=None):
    """vctrl that gives the target at this code, and the swept frequencies (NaN where not run).

    With upper given, the points at or above it run first. The crossing is searched from
    the top of the sweep down, so when they hold it the lower points can't change it and
    are left out.
    """
    volts = np.asarray(volts, dtype=float)
    freq = np.full(volts.size, np.nan)
    first = volts >= upper if upper is not None else np.ones(volts.size, dtype=bool)
    if first.sum() < 2:
        first[:] = True
    for part in (first, ~first):
        if not part.any():
            continue
        results, _, _ = run_points(ctx, [(code, v) for v in volts[part]], f"hold{code}", raised)
        freq[part] = [r["f"] for r in results]
        crossing = crossing_vctrl(volts[~np.isnan(freq)], freq[~np.isnan(freq)], TARGET)
        if crossing is not None:
            break
    return crossing, freq


def supply_name(vdd):
    return f"{vdd:.2f}".replace(".", "v")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", nargs="+", default=["tt", "ss"])
    parser.add_argument("--vdd", nargs="+", type=float, default=[1.71, 1.89])
    parser.add_argument("--vco", help="oscillator netlist to use in place of blocks/vco.sp")
    parser.add_argument("--dir", default=str(ROOT / "build" / "work" / "vcodrift" / "drift"))
    args = parser.parse_args()

    figures = {}
    unreached = []
    for process in args.process:
        for vdd in args.vdd:
            volts = list(np.round(np.arange(0.1, vdd - 0.05, 0.05), 3))
            for start, end, case in ((-40, 125, "heating"), (125, -40, "cooling")):
                name = f"{process}_{supply_name(vdd)}_{case}"
                try:
                    first = context(process, vdd, start, args.dir, args.vco)
                    code = searched_code(first)
                    v_start, _ = vctrl_for_target(first, code, volts)
                    v_end, freq = vctrl_for_target(context(process, vdd, end, args.dir, args.vco), code, volts)
                except (SimulationError, ValueError) as exc:
                    print(f"vco drift failed at {name}: {exc}", file=sys.stderr)
                    return 1
                span = f"f at {end} C spans {np.nanmin(freq) / 1e9:.4f} to {np.nanmax(freq) / 1e9:.4f} GHz"
                if v_start is None or v_end is None:
                    unreached.append(name)
                    print(f"# {name}: code {code}, 3.2 GHz out of reach; {span}")
                    continue
                print(f"# {name}: code {code}, vctrl {v_start:.3f} V to {v_end:.3f} V; {span}")
                figures[f"vctrl_move_{name}_v"] = v_end - v_start
                figures[f"window_margin_{name}_v"] = min(window_margin(v_start, vdd), window_margin(v_end, vdd))

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    if unreached:
        print(f"vco drift failed: 3.2 GHz out of reach in {', '.join(unreached)}", file=sys.stderr)
        return 1
    print(f"vctrl_move_max_v = {max(abs(v) for k, v in figures.items() if k.startswith('vctrl_move')):.4f}")
    print(f"window_margin_min_v = {min(v for k, v in figures.items() if k.startswith('window_margin')):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
