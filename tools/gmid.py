#!/usr/bin/env python3
"""Sweep gm/ID tables of the kit's transistors out of ngspice.

    python3 tools/gmid.py nfet_01v8 --l 0.15 0.5 1 --corner tt [--vds 0.9] [--w 5]

Writes build/tables/DEVICE_CORNER.csv with one row per (L, Vgs): id per um
of width, gm/ID, gm/gds, ft, cgg per um and vth. PMOS are swept with
source at vdd, and every voltage in the table is a magnitude.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from liplcsynth.spice import CORNERS, ROOT, corner_header, read_wrdata, run  # noqa: E402


def sweep(device, lengths, corner, vds, width):
    vdd = CORNERS[corner][3]
    pmos = device.startswith("pfet")
    inner = f"@m.xm1.msky130_fd_pr__{device}"
    rows = []
    for length in lengths:
        if pmos:
            body = (f"vs s 0 {vdd}\nvg g 0 {vdd}\nvd d 0 {vdd - vds}\n"
                    f"xm1 d g s s sky130_fd_pr__{device} w={width} l={length} nf=1 "
                    f"ad={width * 0.29} as={width * 0.29} pd={2 * (width + 0.29)} ps={2 * (width + 0.29)}\n")
        else:
            body = (f"vs s 0 0\nvg g 0 0\nvd d 0 {vds}\n"
                    f"xm1 d g s s sky130_fd_pr__{device} w={width} l={length} nf=1 "
                    f"ad={width * 0.29} as={width * 0.29} pd={2 * (width + 0.29)} ps={2 * (width + 0.29)}\n")
        deck = (f"gm/ID sweep\n{corner_header(corner)}{body}"
                ".control\nset wr_singlescale\nset wr_vecnames\n"
                f"save {inner}[id] {inner}[gm] {inner}[gds] {inner}[cgg] {inner}[vth]\n"
                f"dc vg 0 {vdd} 0.01\n"
                f"let id = abs({inner}[id])\nlet gm = {inner}[gm]\nlet gds = {inner}[gds]\n"
                f"let cgg = {inner}[cgg]\nlet vth = {inner}[vth]\n"
                "wrdata sweep.dat id gm gds cgg vth\n.endc\n.end\n")
        workdir = ROOT / "build" / "tables" / f"{device}_{corner}_work"
        run(deck, workdir, "sweep")
        data = read_wrdata(workdir / "sweep.dat")
        vgs = data["v-sweep"] if "v-sweep" in data else data[list(data)[0]]
        vgs = vdd - vgs if pmos else vgs
        for i in range(len(vgs)):
            ident = data["id"][i]
            if ident <= 0:
                continue
            gm, gds, cgg = data["gm"][i], data["gds"][i], abs(data["cgg"][i])
            rows.append((length, vgs[i], ident / width, gm / ident, gm / max(gds, 1e-15),
                         gm / (2 * np.pi * max(cgg, 1e-18)), cgg / width, abs(data["vth"][i])))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("device", help="for example nfet_01v8, pfet_01v8_lvt")
    parser.add_argument("--l", type=float, nargs="+", default=[0.15, 0.5, 1.0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vds", type=float, default=None, help="default vdd/2")
    parser.add_argument("--w", type=float, default=5.0)
    args = parser.parse_args()
    vds = CORNERS[args.corner][3] / 2 if args.vds is None else args.vds
    rows = sweep(args.device, args.l, args.corner, vds, args.w)
    out = ROOT / "build" / "tables" / f"{args.device}_{args.corner}.csv"
    header = "l_um,vgs,id_per_um,gm_id,gm_gds,ft_hz,cgg_per_um,vth"
    np.savetxt(out, np.array(rows), delimiter=",", header=header, comments="", fmt="%.6g")
    print(out)


if __name__ == "__main__":
    main()
