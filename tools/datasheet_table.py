#!/usr/bin/env python3
"""Write the rows of a sign-off run into the datasheet.

    python3 tools/datasheet_table.py [--reports build/signoff] [--root DIR] [--commit SHA] doc/datasheet.rst

Each configuration's rows come from REPORTS/NAME/report.json with its spec/table.md and
spec/values.csv, and from signoff/NAME.toml of the tree that ran them (ROOT, by default
REPORTS/../..), so the rows, limits and benches are those of the run. The run is named by
that tree's commit, or by --commit where the tree is not a git checkout of it.
"""

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from decimal import Decimal, InvalidOperation
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import BEGIN, END, splice  # noqa: E402

CONFIGURATIONS = ("pll", "pfdcp")
HEADER = ("Row", "Limit", "Figure", "Unit", "Margin", "Where", "Status", "Basis")
WIDTHS = "34 11 8 6 8 10 9 14"

# What each bench simulates. {cells} is the netlist: the extracted pfdcp with schematic
# blocks, or schematics alone, as the run's configuration and inputs say.
BENCH_BASIS = {
    "model": "model fitted to {cells}",
    "loop": "{cells}, closed on the model's oscillator and dividers",
    "jitter": "estimate from {cells}",
    "power": "{cells}, with the routed logic",
    "logic": "RTL",
    "flow": "routed logic",
}
ROW_BASIS = {
    "loop_count": "{cells}, whole loop for ten cycles",
    "loop_correction": "{cells}, whole loop for ten cycles",
}
STATUS = {"met": "met", "missed": "missed", "not measured": "no figure"}


def load_config(root, name):
    """Rows of signoff/NAME.toml in order, the included (locked) files' first, with its
    benches and the extracted netlists of its drawn cells."""
    path = root / "signoff" / f"{name}.toml"
    config = tomllib.loads(path.read_text())
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    rows = []
    for include in includes:
        for row in tomllib.loads((root / include).read_text()).get("spec", []):
            rows.append(dict(row, locked=True))
    rows += [dict(row, locked=False) for row in config.get("spec", [])]
    for row in rows:
        missing = [key for key in ("name", "figure", "about") if key not in row]
        if missing or ("min" not in row and "max" not in row):
            raise ValueError(f"{path}: row {row.get('name', '?')} lacks {', '.join(missing) or 'a limit'}")
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    extracted = {cell["name"]: cell["extracted"] for cell in config.get("cell", []) if "extracted" in cell}
    return {"rows": rows, "benches": benches, "extracted": extracted}


def read_table(path):
    """signoff's spec/table.md as {about: {column: text}}."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 3:
        raise ValueError(f"{path}: no table")
    names = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if names[:3] != ["Row", "Limit", "Worst"] or "Where" not in names or "Status" not in names:
        raise ValueError(f"{path}: unexpected columns {names}")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(names):
            raise ValueError(f"{path}: a row with {len(cells)} cells against {len(names)} columns")
        rows[cells[0]] = dict(zip(names, cells))
    return rows


def read_netlists(path):
    """spec/values.csv as {row name: set of netlist kinds}."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table")
        for record in reader:
            found.setdefault(record["row"], set()).add(record["netlist"])
    return found


def margin(row, worst):
    """Distance of worst inside its limits, in the row's unit; negative outside."""
    value = Decimal(worst)
    sides = []
    if "max" in row:
        sides.append(Decimal(str(row["max"])) - value)
    if "min" in row:
        sides.append(value - Decimal(str(row["min"])))
    least = min(sides)
    places = max(0, -value.as_tuple().exponent)
    return f"{least:.{places}f}"


def where(text, bench):
    """signoff's place of a worst figure, with fref in MHz and a sample after a comma.

    signoff files a bench with no corners under the first corner, so it shows as none.
    """
    if bench is not None and "no_corners" in bench:
        return "no corner"
    text = re.sub(r"\s*fref=([0-9.eE+]+)", lambda m: f", {float(m.group(1)) / 1e6:g} MHz", text)
    return re.sub(r"\s+sample\s+", ", sample ", text)


def cells_basis(config, bench, inputs, netlists):
    if netlists == {"layout"}:
        return "extracted layout"
    drawn = [cell for cell in bench.get("cell", []) if cell in config["extracted"]]
    simulated = [cell for cell in drawn if config["extracted"][cell] in inputs]
    if simulated:
        return f"extracted {', '.join(simulated)} and schematic blocks"
    return "schematic"


def basis(config, row, inputs, netlists):
    bench = config["benches"].get(row["figure"].split(".")[0])
    if bench is None:
        return ""
    template = ROW_BASIS.get(row["name"]) or BENCH_BASIS.get(bench["name"], "{cells}")
    return template.format(cells=cells_basis(config, bench, inputs, netlists))


def status(row, text, item, has_bench):
    """Plain status from signoff's, with rows whose bench does not exist yet shown as not built."""
    if not has_bench:
        return "not built"
    words = text.split(" on the ")[0].split(" (")[0].strip()
    if words not in STATUS:
        raise ValueError(f"row {row['name']}: unknown status '{text}'")
    plain = STATUS[words]
    if item is not None and item.get("status") not in ("pass", "fail"):
        raise ValueError(f"row {row['name']}: report status {item.get('status')}")
    return f"{plain} (stretch)" if row.get("stretch") else plain


def rows_of(folder, config):
    """The datasheet's cells of every row of one configuration's run, in the configuration's order."""
    report = json.loads((folder / "report.json").read_text())
    if not isinstance(report, dict) or not report.get("verdict") or not isinstance(report.get("figures"), dict):
        raise ValueError(f"{folder / 'report.json'}: no verdict or figures")
    items = {item["name"]: item for item in report.get("checks", {}).get("spec", {}).get("items", [])}
    table = read_table(folder / "spec" / "table.md")
    netlists = read_netlists(folder / "spec" / "values.csv")
    inputs = set(report.get("inputs", {}))

    known = {row["about"] for row in config["rows"]}
    strange = sorted(set(table) - known)
    if strange:
        raise ValueError(f"{folder}: the run has rows its configuration lacks: {strange}")
    found = []
    for row in config["rows"]:
        if row["about"] not in table:
            raise ValueError(f"{folder}: the run has no row {row['name']}")
        line = table[row["about"]]
        figure = report["figures"].get(f"spec.{row['name']}")
        has_bench = row["figure"].split(".")[0] in config["benches"]
        worst = line["Worst"]
        if (figure is None) != (worst == ""):
            raise ValueError(f"{folder}: row {row['name']} has a figure in only one of report.json and table.md")
        if worst:
            try:
                if abs(Decimal(worst) - Decimal(str(figure))) > abs(Decimal(str(figure))) * Decimal("1e-3") + \
                        Decimal("1e-9"):
                    raise ValueError(f"{folder}: row {row['name']} reads {worst} against {figure} in report.json")
            except InvalidOperation as exc:
                raise ValueError(f"{folder}: row {row['name']} has a garbled figure '{worst}'") from exc
        found.append({
            "locked": row["locked"],
            "cells": (row["about"], line["Limit"], worst, line.get("Unit", row.get("unit", "")),
                      margin(row, worst) if worst else "", where(line["Where"], config["benches"].get(row["figure"].split(".")[0])),
                      status(row, line["Status"], items.get(row["name"]), has_bench),
                      basis(config, row, inputs, netlists.get(row["name"], set()))),
        })
    return report, found


def commit_of(root):
    """Short commit of the tree at root, marked where tracked files differ from it."""
    def git(*args):
        return subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)

    top = git("rev-parse", "--show-toplevel")
    if top.returncode != 0 or Path(top.stdout.strip()).resolve() != Path(root).resolve():
        raise ValueError(f"{root} is not the top of a git checkout: name the run's commit with --commit")
    commit = git("rev-parse", "--short", "HEAD").stdout.strip()
    changed = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    return f"{commit} with local changes" if changed else commit


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {WIDTHS}", ""]
    for cells in [HEADER] + rows:
        for index, cell in enumerate(cells):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())
    return "\n".join(lines)


def body(reports, root=None, commit=None):
    """The text between the datasheet's markers."""
    reports = Path(reports)
    root = Path(root) if root else reports.resolve().parent.parent
    commit = commit or commit_of(root)
    parts = []
    for name in CONFIGURATIONS:
        config = load_config(root, name)
        report, rows = rows_of(reports / name, config)
        run = (f"``signoff run signoff/{name}.toml`` on commit {commit} (signoff {report.get('version', '?')}, "
               f"verdict {report['verdict']})")
        locked = [row["cells"] for row in rows if row["locked"]]
        own = [row["cells"] for row in rows if not row["locked"]]
        if locked:
            parts.append(f"The specification's rows, from {run}:\n\n{list_table(locked)}")
        if own:
            parts.append(f"The project's own rows, from {run}:\n\n{list_table(own)}")
    # splice keeps the text from END on, so the body ends with the comment mark of END's line
    return "\n" + "\n\n".join(parts) + "\n\n.. "


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("datasheet", type=Path)
    parser.add_argument("--reports", type=Path, default=Path("build/signoff"))
    parser.add_argument("--root", type=Path, help="the tree that ran the reports, if not REPORTS/../..")
    parser.add_argument("--commit", help="the run's commit, where its tree is not a git checkout of it")
    args = parser.parse_args()
    try:
        text = body(args.reports, args.root, args.commit)
        args.datasheet.write_text(splice(args.datasheet.read_text(), text))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as exc:
        print(f"datasheet table not written: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
