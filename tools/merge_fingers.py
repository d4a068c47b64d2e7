#!/usr/bin/env python3
"""Merge an extracted cell's parallel MOS fingers into one instance each, for faster transients.

Magic writes every finger and every unit of a mirror as its own device. Fingers with
the same model, W and L on the same nets (drain and source either way round) are one
device with m, which ngspice evaluates once; their junction areas are kept as the
mean, so m times them is the drawn total. Dummies with every terminal on one net carry
no current and are dropped. Capacitors and everything else pass unchanged.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, params) of a kit MOS line, or None."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xX" or not MOS.fullmatch(words[5]):
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            return None
        key, value = word.split("=", 1)
        params[key.lower()] = value
    if "m" in params or "nf" in params and params["nf"] != "1":
        return None
    return words[0], *words[1:5], words[5], params


def merge(text):
    """The netlist text with parallel fingers merged and dummies dropped."""
    out, groups, order = [], {}, []
    for line in logical_lines(text):
        device = parse_mos(line)
        if device is None:
            out.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, params = device
        if drain == gate == source == bulk:
            continue
        for key in ("w", "l"):
            if key not in params:
                raise ValueError(f"{name} has no {key}")
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model, params["w"], params["l"])
        if key not in groups:
            groups[key] = []
            out.append(("group", key))
        groups[key].append((name, drain, source, params))
    lines = []
    for kind, item in out:
        if kind == "line":
            lines.append(item)
            continue
        members = groups[item]
        (first, drain, source, params), count = members[0], len(members)
        (_, gate, bulk, model, w, l) = item
        sizes = dict.fromkeys(("ad", "as", "pd", "ps"), 0.0)
        for _, member_drain, _, member in members:
            swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if member_drain != drain else {}
            for key in sizes:
                sizes[key] += float(member.get(swap.get(key, key), 0.0)) / count
        extra = " ".join(f"{key}={value}" for key, value in params.items() if key not in ("w", "l", "ad", "as", "pd", "ps"))
        text_sizes = " ".join(f"{key}={sizes[key]:.6g}" for key in ("ad", "pd", "as", "ps"))
        multiplier = f" m={count}" if count > 1 else ""
        lines.append(f"{first} {drain} {gate} {source} {bulk} {model} {text_sizes} w={w} l={l}{multiplier}"
                     + (f" {extra}" if extra else ""))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    source, target = Path(argv[1]), Path(argv[2])
    text = source.read_text()
    if not re.search(r"(?im)^\.subckt\s", text):
        sys.exit(f"{source} holds no subcircuit")
    merged = merge(text)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with parallel fingers merged by tools/merge_fingers.py\n" + merged)
    before = sum(parse_mos(line) is not None for line in logical_lines(text))
    after = sum(any(MOS.fullmatch(word) for word in line.split()[5:6]) for line in logical_lines(merged))
    print(f"{target}: {before} MOS lines merged into {after}")


if __name__ == "__main__":
    main(sys.argv)
