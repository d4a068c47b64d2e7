#!/usr/bin/env python3
"""Run each block's shortest bench, the model and the jitter bench once at the crossings and write doc/crossings.rst.

    python3 tools/crossings.py [--bench vbuf opamp ...] [--jobs 2]

Benches run in the order given, at most --jobs at a time. Each run leaves its result in
build/crossings/BENCH/CROSSING/result.json, and the document is written from every result
there, so a bench can be run again alone. A pair with no result there keeps its rows from
the document being replaced, and is listed as not run when it has none.
"""

import argparse
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pll.toml"
WORK = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"

BENCHES = ["vbuf", "opamp", "outbuf", "dutymon", "vcwin", "drift", "vco", "pfdcp", "model", "jitter"]

# Benches without rows, whose figures are listed as printed
# The monitor rows hold mismatch samples, which a crossing leaves out, so their
# nominal figures are printed here.
PRINTED = {"vcwin": ["trip_lo_v", "trip_hi_v", "kick_spur_dbc", "power_uw"],
           "dutymon": ["trip_lo_pct", "trip_hi_pct", "power_mw"]}

# name: (process, vdd, temp, res and cap, what it crosses)
CROSSINGS = {
    "slow_cold": ("ss", 1.71, -40, "high", "slow transistors at -40 C and 1.71 V"),
    "fast_hot": ("ff", 1.71, 125, "low", "fast transistors at 125 C and 1.71 V"),
    "slow_rc_low": ("ss", 1.71, 125, "low", "slow transistors with low resistors and capacitors"),
    "fast_rc_high": ("ff", 1.89, -40, "high", "fast transistors with high resistors and capacitors"),
}

# The specification's own passives for each process; a crossing that keeps them runs
# at that corner with its supply and temperature moved. signoff sim can't swap the
# passives, so the others are corners of a generated configuration that includes ours.
PASSIVES = {"ss": "high", "ff": "low"}

# what a run's figures depend on
SOURCES = ["blocks", "benches", "liplcsynth", "model", "rtl", "layout", "signoff", "tools/merge_fingers.py"]

# reStructuredText markup that signoff's words can hold, a path's "name_-40" being a reference
MARKUP = re.compile(r"([*`|\\]|_(?=\W|$))")
ESCAPED = re.compile(r"\\([*`|\\_])")

ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
FIGURES = re.compile(r"^(\w+) ([^:]+): (.*)$")


def moved(crossing):
    """True when a crossing keeps its process corner's passives."""
    process, _, _, rc, _ = CROSSINGS[crossing]
    return PASSIVES[process] == rc


def configuration():
    lines = [f'include = "{CONFIG}"', ""]
    for name, (process, vdd, temp, rc, _) in CROSSINGS.items():
        if moved(name):
            continue
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{rc}"', f'cap = "{rc}"', ""]
    return "\n".join(lines)


def parse(bench, text):
    """Rows and cpu_s from signoff sim's output for one bench at one corner, cpu_s summed over its runs."""
    rows = []
    cpu = None
    for line in text.splitlines():
        row = ROW.match(line.strip())
        if row:
            rows.append((row.group(1), row.group(2), row.group(3)))
            continue
        figures = FIGURES.match(line.strip())
        if figures and figures.group(1) == bench:
            found = re.search(r"\bcpu_s=([0-9.eE+-]+)", figures.group(3))
            if found:
                cpu = (cpu or 0.0) + float(found.group(1))
    return rows, cpu


def command(bench, crossing, config, out):
    process, vdd, temp, _, _ = CROSSINGS[crossing]
    # a row's own sweep (the model's fref) is passed on whole, since --at sets it here
    sweeps = [f"{name}={','.join(str(value) for value in values)}" for name, values in PARAMETERS.get(bench, {}).items()]
    # one core a run: signoff would otherwise run a swept row's points side by side
    extra = [word for sweep in sweeps for word in ("--at", sweep)] + ["--samples", "0", "-j", "1", "--out", str(out)]
    if moved(crossing):
        return ["signoff", "sim", CONFIG, bench, "--corner", process, "--at", f"temp={temp}",
                "--at", f"vdd={vdd}"] + extra
    return ["signoff", "sim", str(config), bench, "--corner", crossing] + extra


def head():
    """Short hash of the commit that the work tree stands on, with + when its circuits or benches differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT, capture_output=True, text=True)
    if not commit.stdout.strip():
        return None
    return commit.stdout.strip() + ("+" if changed.stdout.strip() else "")


def last_commit(path):
    """Short hash of the last commit that changed path."""
    proc = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)], cwd=ROOT, capture_output=True, text=True)
    return proc.stdout.strip() or None


def bench_cpu(out, bench):
    """cpu_s summed over a bench's runs in a signoff sim folder, from their own logs; None without any.

    signoff's summary line cuts a long list of figures short, cpu_s with it.
    """
    found = [re.findall(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", log.read_text(), re.MULTILINE)
             for log in sorted(Path(out).glob(f"spec/{bench}/*/command.log"))]
    found = [float(values[-1]) for values in found if values]
    return sum(found) if found else None


def printed(out, bench):
    """Rows (name, "printed", value) of the figures PRINTED lists for bench, from its runs' own logs.

    A figure that no log prints is left out, and a value that is not a number too.
    """
    rows = []
    logs = [log.read_text() for log in sorted(Path(out).glob(f"spec/{bench}/*/command.log"))]
    for name in PRINTED.get(bench, []):
        for text in logs:
            values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
            try:
                value = float(values[-1]) if values else None
            except ValueError:
                value = None
            if value is not None:
                rows.append((name, "printed", f"{value:g}"))
    return rows


def explained(result, out):
    """The result with each unmeasured row's detail ending in its bench's own reason, from the runs' logs.

    signoff quotes a failed bench's last line, which is its cpu_s.
    """
    reasons = []
    for log in sorted(Path(out).glob(f"spec/{result['bench']}/*/command.log")):
        reasons += [line.strip() for line in log.read_text().splitlines() if "failed:" in line]
    rows = []
    for name, status, detail in result["rows"]:
        missing = [reason for reason in dict.fromkeys(reasons) if reason not in detail]
        if status.startswith("not measured") and missing:
            detail = f"{detail} ({'; '.join(missing)})"
        rows.append((name, status, detail))
    return dict(result, rows=rows)


def run(bench, crossing, config):
    out = WORK / bench / crossing
    commit = head()
    proc = subprocess.run(command(bench, crossing, config, out), cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(proc.stdout + proc.stderr)
    rows, cpu = parse(bench, proc.stdout)
    cpu = bench_cpu(out, bench) if bench_cpu(out, bench) is not None else cpu
    if bench in PRINTED:
        rows = printed(out, bench) if proc.returncode == 0 else []
    failure = None
    if not rows:
        tail = [line for line in (proc.stdout + proc.stderr).splitlines() if line.strip()][-1:]
        failure = f"no row judged (exit {proc.returncode}): {tail[0] if tail else 'no output'}"
    result = explained({"bench": bench, "crossing": crossing, "rows": rows, "cpu": cpu, "failure": failure,
                        "commit": commit}, out)
    (out / "result.json").write_text(json.dumps(result, indent=1))
    return result


def from_document(text, commit=None):
    """{(bench, crossing): result} from the results table of an earlier document.

    Tables written before the commit column take commit, the last one that changed the
    document. Pairs listed as not run are left out.
    """
    if "\nResults\n" not in text:
        return {}
    cells = []
    for line in text.split("\nResults\n", 1)[1].splitlines():
        if line.startswith("   * - "):
            cells.append([ESCAPED.sub(r"\1", line[7:].strip())])
        elif line.startswith("     -") and cells:
            cells[-1].append(ESCAPED.sub(r"\1", line[7:].strip()))
    found = {}
    for row in cells[1:]:
        if len(row) not in (6, 7):
            raise ValueError(f"results row {row} has {len(row)} cells, not 6 or 7")
        bench, crossing, name, state, detail, cpu = row[:6]
        if state == "not run":
            continue
        result = found.setdefault((bench, crossing), {
            "bench": bench, "crossing": crossing, "rows": [], "cpu": float(cpu) if cpu else None,
            "failure": None, "commit": row[6] if len(row) == 7 else commit})
        if state == "run failed":
            result["failure"] = detail
        else:
            result["rows"].append((name, state, detail))
    return found


def recorded(bench, crossing, earlier=None):
    path = WORK / bench / crossing / "result.json"
    if path.exists():
        result = json.loads(path.read_text())
        if result["cpu"] is None:
            result["cpu"] = bench_cpu(path.parent, bench)
        return explained(result, path.parent)
    if earlier and (bench, crossing) in earlier:
        return earlier[bench, crossing]
    return {"bench": bench, "crossing": crossing, "rows": [], "cpu": None, "failure": "not run", "commit": None}


def spec_rows(path=ROOT / CONFIG):
    """The [[spec]] rows of a configuration and of the files it includes."""
    data = tomllib.loads(path.read_text())
    rows = list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += spec_rows(ROOT / name)
    return rows


def parameters(rows):
    """{bench: {name: values}} of the rows' own sweeps, leaving out the supply and temperature."""
    found = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        for name, values in row.get("at", {}).items():
            if name in ("temp", "vdd"):
                continue
            values = values if isinstance(values, list) else [values]
            known = found.setdefault(bench, {}).setdefault(name, [])
            known += [value for value in values if value not in known]
    return found


ROWS = spec_rows()
STRETCH = {row["name"] for row in ROWS if row.get("stretch")}
CORNERS = {row["name"]: row["corners"] for row in ROWS if "corners" in row}
PARAMETERS = parameters(ROWS)
UNBOUND = ("missed (stretch)", "missed (not judged at this process)")


def verdict(status, row=None, crossing=None):
    """met, missed, printed, or a miss that binds nothing: a stretch row, or a row judged at other processes."""
    if status.startswith("met"):
        return "met"
    if status == "printed":
        return "printed"
    if status.startswith("missed"):
        if row in STRETCH:
            return UNBOUND[0]
        if crossing in CROSSINGS and row in CORNERS and CROSSINGS[crossing][0] not in CORNERS[row]:
            return UNBOUND[1]
        return "missed"
    return status


def bad(result):
    """A run that failed or left a binding row unmet."""
    return bool(result["failure"]) or any(verdict(status, name, result.get("crossing")) not in ("met", "printed", *UNBOUND)
                                          for name, status, _ in result["rows"])


def escaped(text):
    return MARKUP.sub(r"\\\1", text)


def table(results):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 8 12 16 10 38 6 8", "",
             "   * - Bench", "     - Crossing", "     - Row", "     - Result", "     - Figure", "     - CPU s",
             "     - Commit"]
    for result in results:
        cpu = "" if result["cpu"] is None else f"{result['cpu']:.0f}"
        commit = f"     - {result.get('commit') or ''}"
        if result["failure"]:
            state = "not run" if result["failure"] == "not run" else "run failed"
            detail = "" if state == "not run" else result["failure"]
            lines += [f"   * - {result['bench']}", f"     - {result['crossing']}", "     - ",
                      f"     - {state}", f"     - {escaped(detail)}", f"     - {cpu}", commit]
            continue
        for name, status, detail in result["rows"]:
            lines += [f"   * - {result['bench']}", f"     - {result['crossing']}", f"     - {name}",
                      f"     - {verdict(status, name, result['crossing'])}", f"     - {escaped(detail)}",
                      f"     - {cpu}",
                      commit]
    return "\n".join(lines)


def document(results):
    corners = "\n".join(f"   * - {name}\n     - {process}\n     - {vdd}\n     - {temp}\n     - {rc}\n     - {about}"
                        for name, (process, vdd, temp, rc, about) in CROSSINGS.items())
    absent = [r for r in results if r["failure"] == "not run"]
    missed = [r for r in results if r not in absent and bad(r)]
    stretch = [r for r in results if any(verdict(s, n) == UNBOUND[0] for n, s, _ in r["rows"])]
    elsewhere = [r for r in results if any(verdict(s, n, r["crossing"]) == UNBOUND[1] for n, s, _ in r["rows"])]
    summary = ("Every binding row held at every crossing that was run." if not missed else
               "Runs that failed or missed a binding row: " +
               ", ".join(f"{r['bench']} at {r['crossing']}" for r in missed) + ".")
    if stretch:
        summary += " A stretch row was missed by " + ", ".join(
            f"{r['bench']} at {r['crossing']}" for r in stretch) + "."
    if elsewhere:
        summary += " A row judged at another process alone was missed by " + ", ".join(
            f"{r['bench']} at {r['crossing']}" for r in elsewhere) + "."
    if absent:
        summary += " Not run: " + ", ".join(f"{r['bench']} at {r['crossing']}" for r in absent) + "."
    return f"""Crossings
=========

The specification's corners pair slow transistors with high resistors and
capacitors, a hot and low supply, and fast transistors with the opposite. The
crossings pair them the other way. Each block's shortest bench runs once at
each of them, and so do the model and jitter benches. The window comparator's
bench has no rows, so its trip points, kickback spur and power are listed as
printed. The figures come without
mismatch samples and were written by ``tools/crossings.py`` from runs at the
commits listed, where a + marks a tree with uncommitted changes to its
circuits or benches. The benches that hold the drawn pfdcp (pfdcp, model and
jitter) simulate its extraction at commits that have its layout, and its
schematic before that. Every other block is simulated from its schematic, and
signoff's verdicts say "schematic" wherever a bench holds any schematic cell.

Where a crossing keeps its process corner's passives, ``signoff sim`` runs
that corner with its supply and temperature moved (``--corner ss --at
temp=-40 --at vdd=1.71``). signoff sim can't swap the passives, so the other
two crossings are corners of a generated configuration that includes
``{CONFIG}``. A row's own sweep is passed on whole, so the model
runs at both reference frequencies of its rows (``--at
fref=98000000.0,102000000.0``) and its CPU time is the sum of the two runs.
The jitter row is judged at ss alone, and a miss at a fast crossing is listed
without failing the table. The drift bench sets its own supplies and
temperatures, so at a crossing only its transistors and passives differ from a
corner.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
     - Case
{corners}

Results
-------

{summary}

{table(results)}
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", nargs="*", default=BENCHES, choices=BENCHES,
                        help="none rewrites the document from the recorded results")
    parser.add_argument("--crossing", nargs="+", default=list(CROSSINGS), choices=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args()

    WORK.mkdir(parents=True, exist_ok=True)
    config = WORK / "crossings.toml"
    config.write_text(configuration())

    jobs = [(bench, crossing) for bench in args.bench for crossing in args.crossing]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda job: run(job[0], job[1], config.relative_to(ROOT)), jobs))

    earlier = from_document(args.doc.read_text(), last_commit(args.doc)) if args.doc.exists() else {}
    everything = [recorded(bench, crossing, earlier) for bench in BENCHES for crossing in CROSSINGS]
    args.doc.write_text(document(everything))
    for result in results:
        state = result["failure"] or ", ".join(f"{name} {verdict(status, name, result['crossing'])}"
                                               for name, status, _ in result["rows"])
        print(f"{result['bench']} {result['crossing']}: {state}")
    return 1 if any(bad(result) for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
