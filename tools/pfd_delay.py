#!/usr/bin/env python3
"""Sweep gate delays for the detector out of ngspice.

    python3 tools/pfd_delay.py --corner tt ss ff [--wn 0.84] [--ratio 2.5]

Writes build/tables/pfd_delay_CORNER.csv with one row per gate and load:
rise and fall delay in ps (50 % to 50 %) and output rise and fall time in ps
(20 % to 80 %). Each gate is driven by a gate of its own size and loaded with
copies of the unit inverter plus an optional wire capacitance.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from liplcsynth.spice import CORNERS, ROOT, corner_header, read_wrdata, run  # noqa: E402

PERIOD = 4e-9


def fet(name, d, g, s, b, kind, w, length=0.15):
    area = 0.29 * w
    perimeter = 2 * (w + 0.29)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind} w={w:.3f} l={length} nf=1 "
            f"ad={area:.4f} as={area:.4f} pd={perimeter:.3f} ps={perimeter:.3f}\n")


def cells(wn, wp):
    text = ".subckt unit_inv a y vdd vss\n"
    text += fet("xp", "y", "a", "vdd", "vdd", "pfet_01v8", wp)
    text += fet("xn", "y", "a", "vss", "vss", "nfet_01v8", wn)
    text += ".ends\n"
    for inputs in (2, 3, 4):
        pins = " ".join(f"a{i}" for i in range(inputs))
        text += f".subckt unit_nand{inputs} {pins} y vdd vss\n"
        for i in range(inputs):
            text += fet(f"xp{i}", "y", f"a{i}", "vdd", "vdd", "pfet_01v8", wp)
        # series stack, switching input at the bottom (worst case)
        nodes = ["y"] + [f"s{i}" for i in range(1, inputs)] + ["vss"]
        order = list(range(1, inputs)) + [0]
        for k, i in enumerate(order):
            text += fet(f"xn{i}", nodes[k], f"a{i}", nodes[k + 1], "vss", "nfet_01v8", inputs * wn)
        text += ".ends\n"
    return text


def deck(corner, wn, ratio, fanouts, wires):
    vdd = CORNERS[corner][3]
    wp = round(wn * ratio, 2)
    body = [f"pfd delay sweep\n{corner_header(corner)}",
            cells(wn, wp),
            f"vdd vdd 0 {vdd}\n",
            f"vin src 0 pulse(0 {vdd} 1n 40p 40p {PERIOD / 2 - 40e-12} {PERIOD})\n"]
    cases = []
    for gate in ("inv", "nand2", "nand3", "nand4"):
        for fanout in fanouts:
            for wire in wires:
                tag = f"{gate}_f{fanout}_w{int(wire)}"
                cases.append((tag, gate, fanout, wire))
                body.append(f"rs_{tag} src in_{tag} 50\n")
                body.append(f"xa_{tag} in_{tag} shape_{tag} vdd 0 unit_inv\n")
                body.append(f"xb_{tag} shape_{tag} a_{tag} vdd 0 unit_inv\n")
                if gate == "inv":
                    body.append(f"xd_{tag} a_{tag} y_{tag} vdd 0 unit_inv\n")
                else:
                    inputs = int(gate[-1])
                    tied = " ".join(["vdd"] * (inputs - 1))
                    body.append(f"xd_{tag} a_{tag} {tied} y_{tag} vdd 0 unit_{gate}\n")
                for k in range(fanout):
                    body.append(f"xl{k}_{tag} y_{tag} l{k}_{tag} vdd 0 unit_inv\n")
                if wire:
                    body.append(f"cw_{tag} y_{tag} 0 {wire}f\n")
    body.append(".control\nset wr_singlescale\nset wr_vecnames\n"
                f"tran 1p {1e-9 + 2 * PERIOD}\n")
    vectors = " ".join(f"a_{c[0]} y_{c[0]}" for c in cases)
    body.append(f"wrdata delay.dat {vectors}\n.endc\n.end\n")
    text = "".join(body)
    return text, cases


def crossing(t, v, level, rising, after):
    sign = 1 if rising else -1
    above = sign * (v - level) > 0
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    hits = hits[t[hits] > after]
    if not len(hits):
        raise RuntimeError("no crossing")
    i = hits[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def measure(data, cases, vdd):
    rows = []
    after = 1e-9 + PERIOD
    for tag, gate, fanout, wire in cases:
        t, a, y = data["time"], data[f"a_{tag}"], data[f"y_{tag}"]
        # input rising gives output falling
        t_in_r = crossing(t, a, vdd / 2, True, after)
        t_out_f = crossing(t, y, vdd / 2, False, t_in_r - 50e-12)
        t_in_f = crossing(t, a, vdd / 2, False, after)
        t_out_r = crossing(t, y, vdd / 2, True, t_in_f - 50e-12)
        rise = crossing(t, y, 0.8 * vdd, True, t_in_f) - crossing(t, y, 0.2 * vdd, True, t_in_f - 50e-12)
        fall = crossing(t, y, 0.2 * vdd, False, t_in_r) - crossing(t, y, 0.8 * vdd, False, t_in_r - 50e-12)
        rows.append((gate, fanout, wire, (t_out_r - t_in_f) * 1e12, (t_out_f - t_in_r) * 1e12,
                     rise * 1e12, fall * 1e12))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", nargs="+", default=["tt", "ss", "ff"], choices=sorted(CORNERS))
    parser.add_argument("--wn", type=float, default=0.84, help="unit inverter nfet width, um")
    parser.add_argument("--ratio", type=float, default=2.5, help="pfet to nfet width")
    parser.add_argument("--fanout", type=int, nargs="+", default=[1, 2, 4])
    parser.add_argument("--wire", type=float, nargs="+", default=[0, 10], help="fF")
    args = parser.parse_args()
    for corner in args.corner:
        text, cases = deck(corner, args.wn, args.ratio, args.fanout, args.wire)
        workdir = ROOT / "build" / "work" / "pfd" / f"delay_{corner}"
        run(text, workdir, "delay")
        rows = measure(read_wrdata(workdir / "delay.dat"), cases, CORNERS[corner][3])
        out = ROOT / "build" / "tables" / f"pfd_delay_{corner}.csv"
        with out.open("w") as handle:
            handle.write(f"# wn {args.wn} um, wp {round(args.wn * args.ratio, 2)} um, l 0.15 um\n")
            handle.write("gate,fanout,wire_ff,tpr_ps,tpf_ps,tr_ps,tf_ps\n")
            for row in rows:
                handle.write("{},{},{:g},{:.1f},{:.1f},{:.1f},{:.1f}\n".format(*row))
        print(out)
        print(out.read_text())


if __name__ == "__main__":
    main()
