#!/usr/bin/env python3
"""The drift bench's measurement at chosen processes, outside signoff, on blocks/vco.sp or another oscillator."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.drift import drift  # noqa: E402
from liplcsynth.spice import LEVELS, ROOT, SimulationError, corner_header  # noqa: E402


def context(process, workdir, vco=None):
    """Context at a process corner of its own passives; vco replaces blocks/vco.sp when given."""
    workdir = Path(workdir).resolve() / process
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(corner_header(process))
    cells = [p for p in sorted((ROOT / "blocks").glob("*.sp")) if p.stem not in LEVELS]
    if vco:
        cells = [p for p in cells if p.stem != "vco"] + [Path(vco).resolve()]
    netlist = workdir / "cells.spice"
    netlist.write_text("".join(f".include {p}\n" for p in cells))
    return {"corner": process, "dir": workdir, "header": str(header), "netlist": str(netlist)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", nargs="+", default=["tt", "ss"], choices=["tt", "ss", "ff"])
    parser.add_argument("--vco", help="oscillator netlist to use in place of blocks/vco.sp")
    parser.add_argument("--dir", default=str(ROOT / "build" / "work" / "vcodrift"))
    args = parser.parse_args()

    for process in args.process:
        try:
            figures, note = drift(context(process, args.dir, args.vco))
        except (SimulationError, ValueError) as exc:
            print(f"vco drift failed at {process}: {exc}", file=sys.stderr)
            return 1
        print(f"# {process}: {note}")
        for name, value in figures.items():
            print(f"{process}_{name} = {value:.4f}" if isinstance(value, float) else f"{process}_{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
