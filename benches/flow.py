"""Flow bench: slack and violations of the routed pll_ctrl, read from the flow run that `make build` made.

flow/run.sh runs the stock OpenROAD-flow-scripts flow into build/flow. This
bench simulates nothing. It reads the reports of that run and fails when one
is missing, garbled or older than the sources.
"""

import hashlib
import json
import math
import re
import sys
import time
from pathlib import Path

from liplcsynth.spice import ROOT, cpu_seconds

WORK = ROOT / "build" / "flow"
PART = Path("sky130hd") / "pll_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# OpenSTA reports a slack of about 1e30 s where no path is timed
NO_PATH_NS = 1e6
SOURCES = ["flow/config.mk", "flow/constraint.sdc", "flow/corners.tcl"]


def read_corner_slack(text):
    """Slack in ns by (corner, check) from the lines "CORNER CHECK SLACK" of flow/corners.tcl.

    Every corner of CORNERS must give exactly one setup and one hold figure.
    """
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] not in CHECKS:
            raise ValueError(f"can't read '{line.strip()}'")
        corner, check = words[0], words[1]
        try:
            slack = float(words[2])
        except ValueError as exc:
            raise ValueError(f"{corner} {check}: '{words[2]}' is not a number") from exc
        if not math.isfinite(slack):
            raise ValueError(f"{corner} {check}: slack {slack}")
        if abs(slack) >= NO_PATH_NS:
            raise ValueError(f"{corner} {check}: no path was timed")
        if (corner, check) in found:
            raise ValueError(f"{corner} {check} is reported twice")
        found[corner, check] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise ValueError(f"no slack for {', '.join(missing)}")
    return found


def worst_slack(slacks, check):
    """The least slack of one check over the corners, and its corner."""
    corner = min(CORNERS, key=lambda name: slacks[name, check])
    return slacks[corner, check], corner


def read_count(text, what):
    """A report that holds one whole number, such as the KLayout DRC count."""
    words = text.split()
    if len(words) != 1 or not re.fullmatch(r"\d+", words[0]):
        raise ValueError(f"{what}: expected one whole number, got '{text.strip()[:40]}'")
    return int(words[0])


def read_metric(text, key):
    """One whole-number metric from an OpenROAD metrics JSON file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as exc:
        raise ValueError(f"metrics are not JSON: {exc}") from exc
    if not isinstance(metrics, dict) or key not in metrics:
        raise ValueError(f"no {key} in the metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
        raise ValueError(f"{key} is {value!r}, not a count")
    return int(value)


def flow_cpu_seconds(logs):
    """CPU seconds of the flow's steps, from the "CPU time: user U sys S" line of each step's log."""
    total, steps = 0.0, 0
    for log in sorted(Path(logs).glob("*.log")):
        for match in re.finditer(r"CPU time: user ([\d.]+) sys ([\d.]+)", log.read_text(errors="replace")):
            total += float(match[1]) + float(match[2])
            steps += 1
    if steps == 0:
        raise ValueError(f"no step's CPU time in {logs}")
    return total


def check_sources(text, root=ROOT):
    """Fails unless the sha256sum lines of a flow run name exactly the flow's sources as they are now."""
    listed = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 2 or not re.fullmatch(r"[0-9a-f]{64}", words[0]):
            raise ValueError(f"can't read the flow's source list: '{line.strip()}'")
        listed[words[1]] = words[0]
    sources = (Path(root) / "rtl" / "pll_ctrl.f").read_text().split() + SOURCES
    if set(listed) != set(sources):
        raise ValueError("the flow run lists other sources than rtl/pll_ctrl.f and flow/")
    for source in sources:
        if hashlib.sha256((Path(root) / source).read_bytes()).hexdigest() != listed[source]:
            raise ValueError(f"{source} changed since the flow run; run make flow")


def read_reports(work=WORK):
    """Figures of the flow run under work: worst slack of each check, violations and CPU time."""
    reports, logs = Path(work) / "reports" / PART, Path(work) / "logs" / PART
    paths = {
        "corners": reports / "6_corners.rpt",
        "drc": reports / "6_drc_count.rpt",
        "route": logs / "5_2_route.json",
        "antenna": logs / "5_2_route.json",
    }
    for path in [*paths.values(), Path(work) / "sources.sha256"]:
        if not path.exists():
            raise FileNotFoundError(f"no {path}; make build runs the flow that writes it")
    check_sources((Path(work) / "sources.sha256").read_text())

    slacks = read_corner_slack(paths["corners"].read_text())
    setup, setup_corner = worst_slack(slacks, "setup")
    hold, hold_corner = worst_slack(slacks, "hold")
    route = paths["route"].read_text()
    return {
        "setup_slack_ns": setup,
        "setup_corner": setup_corner,
        "hold_slack_ns": hold,
        "hold_corner": hold_corner,
        "slacks": slacks,
        "route_violations": read_metric(route, "detailedroute__route__drc_errors"),
        "antenna_violations": read_metric(route, "detailedroute__antenna__violating__nets"),
        "klayout_violations": read_count(paths["drc"].read_text(), "KLayout DRC count"),
        "flow_cpu_s": flow_cpu_seconds(logs),
    }


def main():
    try:
        figures = read_reports()
    except (OSError, ValueError) as exc:
        print(f"flow bench failed: {exc}", file=sys.stderr)
        print(f"cpu_s = {time.process_time() + cpu_seconds():.1f}")
        return 1
    for (corner, check), slack in sorted(figures["slacks"].items()):
        print(f"{check}_slack_{corner}_ns = {slack:.4f}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"antenna_violations = {figures['antenna_violations']}")
    print(f"klayout_violations = {figures['klayout_violations']}")
    print(f"drc_errors = {figures['route_violations'] + figures['antenna_violations'] + figures['klayout_violations']}")
    print(f"flow_cpu_s = {figures['flow_cpu_s']:.0f}")
    print(f"cpu_s = {time.process_time() + cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
