#!/usr/bin/env python3
"""Merge an extracted cell's parallel MOS fingers into one instance each, for faster transients."""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZES = ("ad", "as", "pd", "ps")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, params) of a one-finger kit MOS line, or None."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xX" or not MOS.fullmatch(words[5]):
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            return None
        key, value = word.split("=", 1)
        params[key.lower()] = value
    if "m" in params or "mult" in params or params.get("nf", "1") != "1":
        return None
    return words[0], *words[1:5], words[5], params


def number(name, key, value):
    try:
        return float(value)
    except ValueError:
        raise ValueError(f"{name} has {key}={value}, which is not a number") from None


def merge(text):
    """The netlist text with parallel fingers merged and dummies dropped."""
    out, groups = [], {}
    for line in logical_lines(text):
        device = parse_mos(line)
        if device is None:
            out.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, params = device
        for key in ("w", "l"):
            if key not in params:
                raise ValueError(f"{name} has no {key}")
        # dummies, every terminal on one net
        if drain == gate == source == bulk:
            continue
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
        first, drain, source, params = members[0]
        _, gate, bulk, model, _, l = item
        count = len(members)
        width = sum(number(name, "w", member["w"]) for name, _, _, member in members)

        # areas and perimeters in the first finger's drain and source sense
        sizes = dict.fromkeys(SIZES, 0.0)
        for name, member_drain, _, member in members:
            swap = SWAP if member_drain != drain else {}
            for key in SIZES:
                drawn = swap.get(key, key)
                sizes[key] += number(name, drawn, member.get(drawn, "0"))
        # One instance of the summed w, never m= copies: the kit draws one mismatch value per
        # instance and scales it by w and l but not by m. nf keeps one finger's model bin and
        # geometry, since a summed w alone falls in another bin (up to 22 % more or less current).
        extra = " ".join(f"{key}={value}" for key, value in params.items() if key not in ("w", "l", "nf") + SIZES)
        text_sizes = " ".join(f"{key}={sizes[key]:.6g}" for key in ("ad", "pd", "as", "ps"))
        lines.append(f"{first} {drain} {gate} {source} {bulk} {model} {text_sizes} w={width:.6g} l={l} nf={count}"
                     + (f" {extra}" if extra else ""))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    source, target = Path(argv[1]), Path(argv[2])
    text = source.read_text()
    if not re.search(r"(?im)^\.subckt\s", text):
        sys.exit(f"{source} holds no subcircuit")
    try:
        merged = merge(text)
    except ValueError as exc:
        sys.exit(f"{source}: {exc}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with parallel fingers merged by tools/merge_fingers.py\n" + merged)
    before = sum(parse_mos(line) is not None for line in logical_lines(text))
    after = sum(any(MOS.fullmatch(word) for word in line.split()[5:6]) for line in logical_lines(merged))
    print(f"{target}: {before} MOS lines merged into {after}")


if __name__ == "__main__":
    main(sys.argv)
