#!/usr/bin/env python3
"""Print each bench's CPU time from a sign-off run folder (build/signoff/NAME).

Every bench prints cpu_s, the CPU seconds of its ngspice runs; a bench run
without that line is reported as missing and the script exits non-zero.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path


def cpu_by_bench(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec}: no bench runs")
    totals, runs, missing = defaultdict(float), defaultdict(int), []
    for log in sorted(spec.glob("*/*/command.log")):
        bench = log.parent.parent.name
        found = re.findall(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", log.read_text(), re.MULTILINE)
        if not found:
            missing.append(f"{bench}/{log.parent.name}")
            continue
        totals[bench] += float(found[-1])
        runs[bench] += 1
    return totals, runs, missing


def main():
    if len(sys.argv) != 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        totals, runs, missing = cpu_by_bench(sys.argv[1])
    except FileNotFoundError as exc:
        print(exc, file=sys.stderr)
        return 1
    print(f"{'bench':<10} {'runs':>5} {'CPU min':>8} {'min/run':>8}")
    for bench in sorted(totals):
        print(f"{bench:<10} {runs[bench]:>5} {totals[bench] / 60:>8.1f} {totals[bench] / 60 / runs[bench]:>8.2f}")
    print(f"{'all':<10} {sum(runs.values()):>5} {sum(totals.values()) / 60:>8.1f}")
    for run in missing:
        print(f"no cpu_s from {run}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
