#!/usr/bin/env python3
"""Write the results table of a sign-off run into README.md.

    python3 tools/results_table.py build/signoff/pll/report.json README.md

The table replaces what stands between the two marker lines of README.md
and is built from the run's spec/table.md, with the run named above it.
"""

import json
import sys
from pathlib import Path

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"


def table(report_path):
    report_path = Path(report_path)
    report = json.loads(report_path.read_text())
    rows = (report_path.parent / "spec" / "table.md").read_text().strip()
    if not rows.startswith("|"):
        raise ValueError(f"{report_path.parent}/spec/table.md holds no table")
    verdict = report.get("verdict")
    if not verdict:
        raise ValueError(f"{report_path}: no verdict")
    return (f"From `signoff run signoff/pll.toml` (signoff {report.get('version', '?')}, "
            f"verdict {verdict}); signoff says 'schematic' wherever a bench has any "
            f"schematic cell, and the benches with the drawn pfdcp (pfdcp, loop, "
            f"model, power and jitter) simulate its extraction.\n\n{rows}\n")


def splice(readme_text, body):
    start = readme_text.index(BEGIN) + len(BEGIN)
    stop = readme_text.index(END)
    return readme_text[:start] + "\n" + body + readme_text[stop:]


def main():
    if len(sys.argv) != 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        body = table(sys.argv[1])
        readme = Path(sys.argv[2])
        readme.write_text(splice(readme.read_text(), body))
    except (OSError, ValueError) as exc:
        print(f"results table not written: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
