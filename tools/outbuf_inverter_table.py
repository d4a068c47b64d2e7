#!/usr/bin/env python3
"""Delay table of a kit inverter against its PMOS-to-NMOS width ratio, for sizing outbuf.

    python3 tools/outbuf_inverter_table.py [--ratios 2 2.5 3 3.5 4] [--fanout 4]

Each ratio drives a copy of itself scaled by the fanout, behind a shaping inverter,
at tt, ss, ff and the two crossings. Writes build/work/outbuf/inverter_table.csv with
the rise and fall delays and 20-80 % transition times in ps.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from liplcsynth.measure import crossings  # noqa: E402
from liplcsynth.spice import CORNERS, ROOT, corner_header, read_wrdata, run  # noqa: E402

CASES = [("tt", 1.8, 27), ("ss", 1.71, 125), ("ff", 1.89, -40), ("ss", 1.71, -40), ("ff", 1.71, 125)]
WN = 2.0
PERIOD = 312.5e-12


def fet(name, drain, gate, rail, kind, width, fingers):
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"x{name} {drain} {gate} {rail} {rail} sky130_fd_pr__{kind} w={width:g} l=0.15 nf={fingers} "
            f"ad={drains * finger * 0.29:.4g} as={sources * finger * 0.29:.4g} "
            f"pd={2 * drains * (finger + 0.29):.4g} ps={2 * sources * (finger + 0.29):.4g}\n")


def inverter(name, a, y, wn, wp):
    return (fet(name + "n", y, a, "0", "nfet_01v8", wn, max(1, round(wn / 2)))
            + fet(name + "p", y, a, "vdd", "pfet_01v8", wp, max(1, round(wp / 2))))


def deck(corner, vdd, temp, ratios, fanout):
    body = ""
    for k, ratio in enumerate(ratios):
        body += inverter(f"s{k}", "in", f"a{k}", WN, WN * ratio)
        body += inverter(f"d{k}", f"a{k}", f"y{k}", WN, WN * ratio)
        body += inverter(f"l{k}", f"y{k}", f"z{k}", WN * fanout, WN * ratio * fanout)
    nodes = " ".join(f"v(a{k}) v(y{k})" for k in range(len(ratios)))
    return (f"* inverter table {corner} {vdd} V {temp} C\n{corner_header(corner, vdd=vdd, temp=temp)}"
            f"vsup vdd 0 {vdd}\nvin src 0 pulse(0 {vdd} 50p 40p 40p {PERIOD / 2 - 40e-12:.4e} {PERIOD:.4e})\n"
            f"rin src in 50\n{body}.options method=trap\n.control\nset wr_singlescale\nset wr_vecnames\n"
            f"save {nodes}\ntran 1p {4 * PERIOD:.4e} 0 1p\nwrdata table.dat {nodes}\n.endc\n.end\n")


def lag(start, end):
    """Time from the last start crossing to the end crossing that follows it."""
    return end[end > start[-2]][0] - start[-2]


def transition(t, v, vdd, rising):
    low, high = crossings(t, v, 0.2 * vdd, rising), crossings(t, v, 0.8 * vdd, rising)
    return lag(low, high) if rising else lag(high, low)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ratios", nargs="+", type=float, default=[2.0, 2.5, 3.0, 3.5, 4.0])
    parser.add_argument("--fanout", type=float, default=4.0)
    args = parser.parse_args()

    rows = ["corner,vdd,temp,ratio,tp_rise_ps,tp_fall_ps,t_rise_ps,t_fall_ps"]
    for corner, vdd, temp in CASES:
        workdir = ROOT / "build" / "work" / "outbuf" / "inverter" / f"{corner}_{vdd:g}_{temp:g}"
        run(deck(corner, vdd, temp, args.ratios, args.fanout), workdir, "table")
        data = read_wrdata(workdir / "table.dat")
        t = data["time"]
        for k, ratio in enumerate(args.ratios):
            a, y = data[f"v(a{k})"], data[f"v(y{k})"]
            # y rises when a falls
            tp_rise = lag(crossings(t, a, vdd / 2, False), crossings(t, y, vdd / 2, True))
            tp_fall = lag(crossings(t, a, vdd / 2, True), crossings(t, y, vdd / 2, False))
            rows.append(f"{corner},{vdd},{temp},{ratio},{tp_rise * 1e12:.1f},{tp_fall * 1e12:.1f},"
                        f"{transition(t, y, vdd, True) * 1e12:.1f},{transition(t, y, vdd, False) * 1e12:.1f}")
            print(rows[-1], flush=True)
    out = ROOT / "build" / "work" / "outbuf" / "inverter_table.csv"
    out.write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
