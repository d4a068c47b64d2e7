#!/usr/bin/env python3
"""The drift bench's measurement at chosen processes outside signoff, and with --retrim its worst
cases at 1.71 V re-trimming in the model, recorded in doc/retrim.rst."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import numpy as np  # noqa: E402

from benches.drift import WINDOW, WINDOW_LOW, WINDOW_TOP_DROP, context_at, drift, search  # noqa: E402
from liplcsynth import bandtable, model  # noqa: E402
from liplcsynth.spice import LEVELS, ROOT, SimulationError, corner_header, cpu_seconds  # noqa: E402

DOC = ROOT / "doc" / "retrim.rst"
RETRIM_SUPPLY = 1.71
# The worst targets lie where the search decides between two codes, and the bound that the
# drift bench takes (S/2 + q from the centre) lies past the last target that the search
# surely leaves on the code. The model's target is moved toward the code's centre until
# the search over its table ends on the code whichever way each count falls.
BISECTIONS = 24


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


# Re-trim in the model

def surely_searched(centre, code, target):
    """Whether the search ends on code for target however each count falls.

    centre holds the frequencies by code at the hold level. A count of 256 ref cycles
    holds the whole edges in the window, one more or not as div's phase falls, so every
    count asked is tried both ways.
    """
    for way in range(1 << 5):
        asked = []

        def count(trial):
            exact = WINDOW * centre[trial] / target
            asked.append(trial)
            return int(np.floor(exact)) + (way >> (len(asked) - 1) & 1)

        if search(count) != (code, False):
            return False
    return True


def model_target(centre, code, target):
    """The target nearest target toward code's centre that the search surely leaves on code,
    and the share of the way to the centre it was moved by."""
    def searches(share):
        return surely_searched(centre, code, target + (centre[code] - target) * share)

    if searches(0.0):
        return target, 0.0
    if not searches(1.0):
        raise ValueError(f"the model's search does not end on code {code} near {target / 1e9:.4f} GHz")
    low, high = 0.0, 1.0
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        low, high = (low, middle) if searches(middle) else (middle, high)
    return target + (centre[code] - target) * high, high


def ramped_drift(measured, reaching):
    """The drift that the run ramps in: the measured one, or reaching where that is larger
    in the same direction, reaching being the drift that takes the frozen code's lock point
    from the model's target to the drift bench's vctrl at the end."""
    if not (np.isfinite(measured) and np.isfinite(reaching)):
        raise ValueError("garbled drift")
    return reaching if reaching * measured > 0 and abs(reaching) > abs(measured) else measured


def retrim_case(ctx, record):
    """The model's re-trim run for one frozen worst case of the drift bench."""
    place = context_at(ctx, record["supply"], record["start"])
    place = dict(place, dir=Path(place["dir"]) / "model")
    place["dir"].mkdir(parents=True, exist_ok=True)
    code = record["code"]
    fit = model.measure_blocks(place, record["target"] / model.N)
    table = fit["table"]
    hold = model.vtune_of(fit, fit["hold"]["voltage"])
    centre = {c: float(bandtable.frequency(table, c, hold)) for c in range(bandtable.CODES)}
    target, share = model_target(centre, code, record["target"])
    measured = model.drift_error(table, code, record["v_end"], record["target"])
    error = ramped_drift(measured, model.drift_error(table, code, record["v_end"], target))
    trips = record["trips"][record["end"]]
    found = model.retrim(place, fit, target / model.N, trips, error, (WINDOW_LOW, WINDOW_TOP_DROP))
    if found["code_locked"] != code:
        raise SimulationError(f"the model's search ended on code {found['code_locked']}, not {code}")
    return dict(found, target_ghz=target / 1e9, nudge=share, drift_ppm=error * 1e6,
                drift_measured_ppm=measured * 1e6, trip_lo_v=trips[0],
                trip_hi_v=trips[1], drift_vctrl_start_v=record["v_start"], drift_vctrl_end_v=record["v_end"],
                drift_margin_v=record["margin"], frozen_margin_v=record["frozen"])


def retrim_corner(ctx):
    """Re-trim runs of the frozen worst target of each case at RETRIM_SUPPLY, with the figures printed."""
    _, notes, cases = drift(ctx, supplies=(RETRIM_SUPPLY,))
    for note in notes:
        print(f"# {ctx['corner']}: {note}")
    rows = []
    for case in cases:
        record = case["frozen"]
        found = retrim_case(ctx, record)
        rows.append(dict(found, corner=ctx["corner"], case=record["case"], code=record["code"],
                         start=record["start"], end=record["end"]))
        for name, value in found.items():
            print(f"{ctx['corner']}_{record['case']}_{name} = {value:.4f}" if isinstance(value, float)
                  else f"{ctx['corner']}_{record['case']}_{name} = {value}")
    return rows


# The document

COLUMNS = [
    ("corner", "Corner", "{}"),
    ("case", "Case", "{}"),
    ("target_ghz", "Target (GHz)", "{:.4f}"),
    ("code", "Searched code", "{}"),
    ("drift_measured_ppm", "Measured drift (ppm)", "{:.0f}"),
    ("drift_ppm", "Drift run (ppm)", "{:.0f}"),
    ("vctrl_locked_v", "vctrl at lock (V)", "{:.3f}"),
    ("drift_vctrl_start_v", "Drift bench at the start (V)", "{:.3f}"),
    ("drift_vctrl_end_v", "Drift bench frozen at the end (V)", "{:.3f}"),
    ("trip_lo_v", "Low trip (V)", "{:.3f}"),
    ("trip_hi_v", "High trip (V)", "{:.3f}"),
    ("vctrl_at_flag_v", "vctrl as the flag rises (V)", "{:.3f}"),
    ("flag_cycles", "Flag to step (cycles)", "{:.0f}"),
    ("vctrl_at_retrim_v", "vctrl at the step (V)", "{:.3f}"),
    ("retrim_events", "Re-trims", "{}"),
    ("code_final", "Final code", "{}"),
    ("relocked", "Locked again", "{}"),
    ("vctrl_final_v", "Final vctrl (V)", "{:.3f}"),
    ("margin_final_v", "Final margin (V)", "{:.3f}"),
    ("margin_least_v", "Least margin (V)", "{:.3f}"),
    ("drift_margin_v", "Drift bench's margin (V)", "{:.3f}"),
    ("cpu_s", "CPU (s)", "{:.0f}"),
    ("commit", "Commit", "{}"),
]

INTRODUCTION = """\
Re-trim in the model
====================

A search at one end of the temperature range leaves the loop on a band code,
and the tank's frequency then drifts as the die heats or cools. The loop
follows with vctrl, and once vtune has been past one of vcwin's trip points
for 64 reference cycles in LOCKED, the logic steps the band one code toward
the centre and acquires again. The drift bench judges this from held
transistor points. Here the worst case of each direction at 1.71 V runs in
the model (``model/loop.sp``) with the logic through d_cosim, to show the
flag, the step and the second lock in time.

Each corner's rows come from one run of ``make retrim``, which runs
``tools/vco_drift.py --retrim`` on the schematic at the corner's transistors
and passives. It first runs the drift bench's measurement at 1.71 V and takes
the target and searched code with the least frozen margin for heating (-40 C
to 125 C) and for cooling (125 C to -40 C). The model's blocks are then
measured at the start's temperature and 1.71 V, and the run goes from reset
release through the search and the first lock. From 20 us on, the tank's
frequency is ramped over 20 us, and the run ends 8 us after the ramp. The
window comparators switch at vcwin's trip points measured at the end's
temperature.

The drift bench takes the targets S/2 + q from each code's centre, a bound
that lies past the last target that the search surely leaves on the code: at
the bound the search of the drift bench's own table can end on the
neighbouring code. The model's target is therefore moved toward the code's
centre until the search over the model's own table ends on the code however
each count falls (a count holds one edge more or not as div's phase falls).
The ramp is the drift measured at the bench's target, made larger where
needed, in the same direction, so that the frozen code's lock point at the end
is as far out as the drift bench's. The run then covers the bound's residual
on top of the measured drift. Both drifts are listed. The ramp is
compressed in time, but it still lasts some 160 times the loop's time
constant. vctrl does run on past the trip point for the 67 cycles from the
flag to the step (64 held, two of the synchroniser, one of the code
register), about 10 mV at ss, which a real temperature drift would not.

Margins are the distance of vctrl, averaged over each reference cycle to take
out the pump's ripple, to the nearer edge of the control window (0.55 V to
vdd - 0.5 V). The least one is taken from the first lock to the end of the
run, so it holds the overshoot past the trip point and the second
acquisition. "Locked again" is 1 when lock is high at the end and, where the
band changed, fell after the change. The CPU time is the corner's whole run:
the drift measurement, both fits and both runs. Every figure is from the
model, but for the drift bench's and the trip points, which come from
transistor runs of the schematic at the same corner.

"""


def head():
    """Short hash of the commit that the work tree stands on, with + when it differs from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "blocks", "benches", "liplcsynth", "model",
                              "rtl", "tools/vco_drift.py"], cwd=ROOT, capture_output=True, text=True)
    return (commit.stdout.strip() or "none") + ("+" if changed.stdout.strip() else "")


def recorded(text):
    """The runs in the document's table, each a dict of its figures by key, blank where the
    table lacks a figure.

    The table has a row a figure and a column a run, and its first two rows are the
    corner and the case.
    """
    rows, row = [], None
    for line in text.splitlines():
        first = re.match(r"^   \* - (.*)$", line)
        more = re.match(r"^     -(?: (.*))?$", line)
        if first:
            row = [first.group(1)]
            rows.append(row)
        elif more and row is not None:
            row.append(more.group(1) or "")
    if not rows:
        return []
    keys = {title: key for key, title, _ in COLUMNS}
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise ValueError(f"the table of {DOC.name} has rows of unequal length")
    found = [{key: "" for key, _, _ in COLUMNS} for _ in range(width - 1)]
    for row in rows[1:]:
        key = keys.get(row[0])
        if key:
            for run, value in zip(found, row[1:]):
                run[key] = value
    if any(not (run["corner"] and run["case"]) for run in found):
        raise ValueError(f"a run in {DOC.name} lacks its corner or case")
    return found


def cell(value, form):
    """A figure as the table shows it, blank where there is none (no re-trim, no flag)."""
    if value is None or isinstance(value, float) and not np.isfinite(value):
        return ""
    return form.format(value)


def document(rows, earlier=""):
    """The document with rows, and the runs of earlier for corners that rows lack."""
    fresh = {row["corner"] for row in rows}
    runs = [run for run in recorded(earlier) if run["corner"] not in fresh]
    for row in rows:
        runs.append({key: cell(row.get(key), form) for key, _, form in COLUMNS})
    order = {"tt": 0, "ss": 1, "ff": 2}
    runs.sort(key=lambda run: (order.get(run["corner"], 3), run["corner"], run["case"]))
    lines = [INTRODUCTION.rstrip(), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure"] + [f"     - {run['corner']} {run['case']}" for run in runs]
    for key, title, _ in COLUMNS:
        lines.append(f"   * - {title}")
        lines += [f"     - {run[key]}".rstrip() for run in runs]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", nargs="+", default=["tt", "ss"], choices=["tt", "ss", "ff"])
    parser.add_argument("--vco", help="oscillator netlist to use in place of blocks/vco.sp")
    parser.add_argument("--dir", default=str(ROOT / "build" / "work" / "vcodrift"))
    parser.add_argument("--retrim", action="store_true",
                        help="run the worst cases at 1.71 V in the model and record them in doc/retrim.rst")
    args = parser.parse_args()

    for process in args.process:
        ctx = context(process, args.dir, args.vco)
        try:
            if args.retrim:
                before = cpu_seconds()
                rows = retrim_corner(ctx)
                used = cpu_seconds() - before
                print(f"{process}_cpu_s = {used:.0f}")
                for row in rows:
                    row.update(cpu_s=used, commit=head())
                DOC.write_text(document(rows, DOC.read_text() if DOC.exists() else ""))
                continue
            figures, notes, _ = drift(ctx)
        except (SimulationError, ValueError) as exc:
            print(f"vco drift failed at {process}: {exc}", file=sys.stderr)
            return 1
        for note in notes:
            print(f"# {process}: {note}")
        for name, value in figures.items():
            print(f"{process}_{name} = {value:.4f}" if isinstance(value, float) else f"{process}_{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
