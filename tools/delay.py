#!/usr/bin/env python3
"""Sweep the delay of a kit inverter against its size and fan-out out of ngspice.

    python3 tools/delay.py --corner ss [--wn 0.42 1 2] [--ratio 2.5] [--fanout 1 2 4 8]

Writes build/tables/delay_inv_CORNER.csv with one row per (wn, fan-out):
falling and rising propagation delay and output transition times (20 to 80 %),
all in ps. The inverter under test is driven by a copy of itself, so its input
edge is a real one, and loaded by fan-out copies of itself.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from liplcsynth.spice import CORNERS, ROOT, SimulationError, corner_header, measures, run  # noqa: E402


def inverter(name, inp, out, wn, wp, length):
    lines = []
    for kind, width, drain, source in (("nfet_01v8", wn, out, "vss"), ("pfet_01v8", wp, out, "vdd")):
        area = 0.29 * width
        perimeter = 2 * (width + 0.29)
        lines.append(f"x{name}{kind[0]} {drain} {inp} {source} {source} sky130_fd_pr__{kind} "
                     f"w={width:g} l={length:g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return "\n".join(lines)


def deck(corner, widths, ratio, fanouts, length, period):
    vdd = CORNERS[corner][3]
    body = [f"vdd vdd 0 {vdd}", "vss vss 0 0",
            f"vin src 0 pulse(0 {vdd} {period / 4:g} 40p 40p {period / 2 - 40e-12:g} {period:g})",
            "rsrc src in 50"]
    meas = []
    for i, wn in enumerate(widths):
        wp = round(wn * ratio, 3)
        for fanout in fanouts:
            tag = f"w{i}f{fanout}"
            body.append(inverter(f"drv{tag}", "in", f"a{tag}", wn, wp, length))
            body.append(inverter(f"dut{tag}", f"a{tag}", f"y{tag}", wn, wp, length))
            for k in range(fanout):
                body.append(inverter(f"load{tag}_{k}", f"y{tag}", f"z{tag}_{k}", wn, wp, length))
            half = vdd / 2
            # second period, so the first edge's start-up is left out
            meas += [
                f".meas tran tphl_{tag} trig v(a{tag}) val={half} rise=2 targ v(y{tag}) val={half} fall=2",
                f".meas tran tplh_{tag} trig v(a{tag}) val={half} fall=2 targ v(y{tag}) val={half} rise=2",
                f".meas tran tf_{tag} trig v(y{tag}) val={0.8 * vdd} fall=2 targ v(y{tag}) val={0.2 * vdd} fall=2",
                f".meas tran tr_{tag} trig v(y{tag}) val={0.2 * vdd} rise=2 targ v(y{tag}) val={0.8 * vdd} rise=2",
            ]
    return (f"inverter delay sweep\n{corner_header(corner)}" + "\n".join(body) + "\n"
            + "\n".join(meas) + f"\n.tran 1p {2.5 * period:g}\n.end\n")


def sweep(corner, widths, ratio, fanouts, length=0.15, period=2e-9):
    workdir = ROOT / "build" / "tables" / f"delay_inv_{corner}_work"
    found = measures(run(deck(corner, widths, ratio, fanouts, length, period), workdir, "delay"))
    rows = []
    for i, wn in enumerate(widths):
        for fanout in fanouts:
            tag = f"w{i}f{fanout}"
            names = [f"{kind}_{tag}" for kind in ("tphl", "tplh", "tf", "tr")]
            missing = [name for name in names if name not in found]
            if missing:
                raise SimulationError(f"delay sweep: no value for {missing[0]}")
            rows.append((wn, round(wn * ratio, 3), fanout) + tuple(found[name] * 1e12 for name in names))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--wn", type=float, nargs="+", default=[0.42, 1.0, 2.0])
    parser.add_argument("--ratio", type=float, default=2.5, help="PMOS over NMOS width")
    parser.add_argument("--fanout", type=int, nargs="+", default=[1, 2, 4, 8])
    parser.add_argument("--l", type=float, default=0.15)
    args = parser.parse_args()
    rows = sweep(args.corner, args.wn, args.ratio, args.fanout, args.l)
    out = ROOT / "build" / "tables" / f"delay_inv_{args.corner}.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    header = "wn_um,wp_um,fanout,tphl_ps,tplh_ps,tf_ps,tr_ps"
    np.savetxt(out, np.array(rows), delimiter=",", header=header, comments="", fmt="%.4g")
    print(out)


if __name__ == "__main__":
    main()
