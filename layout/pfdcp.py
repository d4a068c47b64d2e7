#!/usr/bin/env python3
"""Layout of pfdcp (detector, CML buffers, charge pump and op amp) on sky130A, drawn with gdstk."""

import math
import sys
from pathlib import Path

import gdstk

# Layers (GDS layer, datatype)
LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "hvi": (75, 20),
    "capm": (89, 44),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "polyres": (66, 13),
    "lvid": (81, 60),
    "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

METALS = ["li", "met1", "met2", "met3", "met4"]

# Cuts between metals: (cut layer, size, spacing, lower enclosure, lower end enclosure,
# upper enclosure, upper end enclosure)
CUT = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.0, 0.03, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.055, 0.085, 0.055, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.04, 0.085, 0.065, 0.065),
    "met3": ("via3", 0.20, 0.20, 0.06, 0.09, 0.065, 0.065),
}
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "poly": 0.15}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

GRID = 0.005

# Device rules used by the generators
LICON = 0.17
LICON_SPACE = 0.17
GATE_TO_LICON = 0.07
DIFF_END = 0.31  # diffusion edge to the first gate
SD_GAP = 2 * GATE_TO_LICON + LICON  # contacted gap between two gates
POLY_ENDCAP = 0.13
GATE_BAR_GAP = 0.20  # diffusion edge to the poly bar that joins the fingers
IMPLANT_ENCLOSURE = 0.125
NWELL_ENCLOSURE = 0.18
LVTN_ENCLOSURE = 0.18
HVI_ENCLOSURE = 0.185
TAP_WIDTH = 0.41

MODELS = {
    "nfet_01v8": {"kind": "n", "lvt": False},
    "nfet_01v8_lvt": {"kind": "n", "lvt": True},
    "pfet_01v8": {"kind": "p", "lvt": False},
    "pfet_01v8_lvt": {"kind": "p", "lvt": True},
    "nfet_03v3_nvt": {"kind": "n", "lvt": True, "thick": True},
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def center(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def rect(cell, layer, box):
    """Rectangle (x0, y0, x1, y1) in um on a layer name or a (layer, datatype) pair."""
    layer, datatype = LAYER[layer] if isinstance(layer, str) else layer
    x0, y0, x1, y1 = (snap(v) for v in box)
    if x1 < x0:
        x0, x1 = x1, x0
    if y1 < y0:
        y0, y1 = y1, y0
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    return (x0, y0, x1, y1)


def wire(cell, layer, points, width):
    """Manhattan path through points, drawn as rectangles with ends extended by half the width."""
    half = width / 2
    boxes = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment {points} is not Manhattan")
        box = (min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
        boxes.append(rect(cell, layer, box))
    return boxes


def pad_area(box, layer, along=None):
    """Grow a pad until it meets the layer's minimum area: along "x" or "y" only, or else first
    its shorter side towards a square."""
    need = MIN_AREA.get(layer, 0) + 4 * GRID * GRID
    width, height = box[2] - box[0], box[3] - box[1]
    if width * height >= need:
        return box
    if along == "x":
        return grow(box, (need / height - width) / 2 + GRID, 0)
    if along == "y":
        return grow(box, 0, (need / width - height) / 2 + GRID)
    side = math.sqrt(need)
    if width < height:
        width = max(width, min(height, need / height))
    else:
        height = max(height, min(width, need / width))
    if width * height < need:
        width, height = max(width, side), max(height, side)
    cx, cy = center(box)
    return (cx - width / 2 - GRID, cy - height / 2 - GRID, cx + width / 2 + GRID, cy + height / 2 + GRID)


def cut_array(cell, layer, box, size, space):
    """Fill box with as many square cuts as fit, centred; returns the cuts' bounding box."""
    pitch = size + space
    nx = max(1, int((box[2] - box[0] + space + 1e-6) // pitch))
    ny = max(1, int((box[3] - box[1] + space + 1e-6) // pitch))
    cx, cy = center(box)
    x0 = snap(cx - (nx * pitch - space) / 2)
    y0 = snap(cy - (ny * pitch - space) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, (x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size))
    return (x0, y0, x0 + nx * pitch - space, y0 + ny * pitch - space)


def via(cell, box, bottom, top):
    """Cuts from metal bottom to metal top filling box (the cut area), with every pad drawn.

    Returns a dict of the pad drawn on each metal from bottom to top."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pads = {}
    for lower, upper in zip(levels, levels[1:]):
        layer, size, space, enc_lo, end_lo, enc_up, end_up = CUT[lower]
        cuts = cut_array(cell, layer, box, size, space)
        wide = (cuts[2] - cuts[0]) > (cuts[3] - cuts[1])
        for metal, enc, end in ((lower, enc_lo, end_lo), (upper, enc_up, end_up)):
            pad = grow(cuts, end, enc) if wide else grow(cuts, enc, end)
            pad = pad_area(pad, metal)
            pads[metal] = union(pads[metal], pad) if metal in pads else pad
    for metal, pad in pads.items():
        pad = grow(pad, max(0, (MIN_WIDTH[metal] - (pad[2] - pad[0])) / 2),
                   max(0, (MIN_WIDTH[metal] - (pad[3] - pad[1])) / 2))
        pads[metal] = rect(cell, metal, pad)
    return pads


def via_stack(cell, x, y, bottom, top, nx=1, ny=1):
    """Via stack centred on (x, y) from bottom to top metal (li, met1 ... met4), nx by ny cuts of
    the largest cut size in the stack; returns the pads by metal."""
    levels = METALS[METALS.index(bottom):METALS.index(top)]
    size = max(CUT[m][1] for m in levels)
    space = max(CUT[m][2] for m in levels)
    width = nx * size + (nx - 1) * space
    height = ny * size + (ny - 1) * space
    box = (x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    pads = {}
    for lower, upper in zip(levels, METALS[METALS.index(bottom) + 1:]):
        for metal, pad in via(cell, box, lower, upper).items():
            pads[metal] = union(pads[metal], pad) if metal in pads else pad
    return pads


def label(cell, layer, text, x, y):
    """Text label on a metal's label purpose."""
    layer, datatype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=datatype))


def pin(cell, layer, text, box):
    """A port: the metal shape, its pin shape and its label at the centre."""
    box = rect(cell, layer, box)
    rect(cell, PIN[layer], box)
    label(cell, layer, text, *center(box))
    return box


class Mos:
    """Terminals of a drawn MOS device, all met1 boxes in the cell's um.

    strips holds the source and drain strips left to right: strips[0], strips[2], ... are sources
    and strips[1], strips[3], ... drains. gate is the met1 bar over the gate contacts."""

    def __init__(self, model, w, l, nf, gate, strips, diff, box, poly):
        self.model, self.w, self.l, self.nf = model, w, l, nf
        self.gate, self.strips, self.diff, self.box, self.poly = gate, strips, diff, box, poly

    @property
    def source(self):
        return self.strips[0::2]

    @property
    def drain(self):
        return self.strips[1::2]


def mos_size(w, l, nf):
    """Width and height (um) of the diffusion of mos(w, l, nf)."""
    return (snap(2 * DIFF_END + nf * l + (nf - 1) * SD_GAP), w)


def _contact_column(cell, x, y0, y1):
    """Licons, li and mcons up a source or drain strip centred at x over diffusion y0..y1;
    returns the met1 strip."""
    half = LICON / 2
    column = cut_array(cell, "licon", (x - half, y0 + 0.06, x + half, y1 - 0.06), LICON, LICON_SPACE)
    li = rect(cell, "li", (x - half, column[1] - 0.08, x + half, column[3] + 0.08))
    mcons = cut_array(cell, "mcon", (x - half, li[1], x + half, li[3]), 0.17, 0.19)
    metal = (x - half - 0.03, min(y0, mcons[1] - 0.06), x + half + 0.03, max(y1, mcons[3] + 0.06))
    return rect(cell, "met1", pad_area(metal, "met1", "y"))


def mos(cell, model, w, l, nf=1, x=0.0, y=0.0, gate="top"):
    """Draw a MOS device of nf fingers, each w by l (um), with its lower-left diffusion corner at
    (x, y). The fingers are vertical poly strips at a pitch of l + SD_GAP, joined by a poly bar
    above (gate="top") or below (gate="bottom") the diffusion that carries the gate contacts
    and a met1 bar. Sources and drains alternate in met1 strips over the diffusion, source first.
    Draws the implant, nwell for pfets, lvtn for lvt models and hvi with lvid for the native
    thick-oxide nfet; returns a Mos."""
    if model.startswith("sky130_fd_pr__"):
        model = model[len("sky130_fd_pr__"):]
    kind = MODELS[model]["kind"]
    w, l = snap(w), snap(l)
    width, _ = mos_size(w, l, nf)
    flip = gate == "bottom"

    def place(box):
        x0, y0, x1, y1 = box
        if flip:
            y0, y1 = w - y1, w - y0
        return (x + x0, y + y0, x + x1, y + y1)

    local = gdstk.Cell("mos")

    # diffusion and gates
    diff = rect(local, "diff", (0, 0, width, w))
    gates = []
    for finger in range(nf):
        gx = DIFF_END + finger * (l + SD_GAP)
        gates.append((gx, gx + l))
    bar_y0 = w + GATE_BAR_GAP
    bar_y1 = bar_y0 + 0.08 + LICON + 0.08
    bar_x0, bar_x1 = gates[0][0], gates[-1][1]
    if bar_x1 - bar_x0 < LICON + 0.1:
        mid = (bar_x0 + bar_x1) / 2
        bar_x0, bar_x1 = mid - (LICON + 0.1) / 2, mid + (LICON + 0.1) / 2
    poly = []
    for gx0, gx1 in gates:
        poly.append(rect(local, "poly", (gx0, -POLY_ENDCAP, gx1, bar_y0)))
    rect(local, "poly", (bar_x0, bar_y0, bar_x1, bar_y1))

    # gate contacts
    contacts = cut_array(local, "licon", (bar_x0 + 0.05, bar_y0 + 0.08, bar_x1 - 0.05, bar_y1 - 0.08),
                         LICON, LICON_SPACE)
    rect(local, "npc", grow(contacts, 0.1))
    gate_li = rect(local, "li", pad_area(grow(contacts, 0.08, 0), "li", "x"))
    mcons = cut_array(local, "mcon", gate_li, 0.17, 0.19)
    gate_m1 = rect(local, "met1", pad_area(union(grow(mcons, 0.06, 0.03), (bar_x0, mcons[1] - 0.03,
                                                                            bar_x1, mcons[3] + 0.03)), "met1", "x"))

    # source and drain strips
    edges = [0.0] + [g for pair in gates for g in pair] + [width]
    strips = []
    for left, right in zip(edges[0::2], edges[1::2]):
        if left == 0.0:
            xc = right - GATE_TO_LICON - LICON / 2
        elif right == width:
            xc = left + GATE_TO_LICON + LICON / 2
        else:
            xc = (left + right) / 2
        strips.append(_contact_column(local, xc, 0, w))

    # implants and wells
    rect(local, "nsdm" if kind == "n" else "psdm", grow(diff, IMPLANT_ENCLOSURE))
    if kind == "p":
        rect(local, "nwell", grow(diff, NWELL_ENCLOSURE))
    if MODELS[model]["lvt"]:
        rect(local, "lvtn", grow(diff, LVTN_ENCLOSURE))
    if MODELS[model].get("thick"):
        rect(local, "hvi", grow(diff, HVI_ENCLOSURE))
        rect(local, "lvid", grow(diff, 0.1))

    # copy into the caller's cell, mirrored for a bottom gate
    boxes = []
    for polygon in local.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((x0, y0, x1, y1))
        rect(cell, (polygon.layer, polygon.datatype), place(boxes[-1]))

    def placed(box):
        return tuple(snap(v) for v in place(box))

    return Mos(model, w, l, nf, placed(gate_m1), [placed(s) for s in strips], placed(diff),
               placed(union(*boxes)), [placed(p) for p in poly])


def mos_extent(model, w, l, nf=1, gate="top"):
    """Bounding box of every layer of mos() drawn at the origin, to plan a placement."""
    scratch = gdstk.Cell("scratch")
    return mos(scratch, model, w, l, nf, 0.0, 0.0, gate).box


def strap(cell, strips, y0, y1, layer="met1"):
    """Join met1 strips with a bar over y0..y1 on met1, running each strip into the bar;
    returns the bar."""
    bar = rect(cell, layer, (min(s[0] for s in strips), y0, max(s[2] for s in strips), y1))
    for s in strips:
        rect(cell, "met1", (s[0], min(s[1], y0), s[2], max(s[3], y1)))
    return bar


def strap_via(cell, strips, y, height=0.5, top="met2"):
    """Join met1 strips with a horizontal bar on met2 (or met3) of the given height centred at y,
    dropping vias onto each strip; returns the bar."""
    for s in strips:
        via_stack(cell, (s[0] + s[2]) / 2, y, "met1", top)
    return rect(cell, top, (min(s[0] for s in strips), y - height / 2, max(s[2] for s in strips), y + height / 2))


def tap(cell, box, kind="p"):
    """Substrate tap (kind "p", vss) or nwell tap (kind "n", with its nwell) filling box (um),
    at least 0.41 um across, contacted up to a met1 box of the same size; returns the met1 box."""
    box = tuple(snap(v) for v in box)
    rect(cell, "tap", box)
    rect(cell, "psdm" if kind == "p" else "nsdm", grow(box, IMPLANT_ENCLOSURE))
    if kind == "n":
        rect(cell, "nwell", grow(box, NWELL_ENCLOSURE))
    contacts = cut_array(cell, "licon", grow(box, -0.12), LICON, LICON_SPACE)
    li = rect(cell, "li", union(grow(contacts, 0.08), box))
    mcons = cut_array(cell, "mcon", grow(li, -0.1), 0.17, 0.19)
    return rect(cell, "met1", pad_area(union(grow(mcons, 0.06), box), "met1"))


def guard_ring(cell, box, kind="p", width=TAP_WIDTH):
    """Tap ring just outside box (the clear area inside it, um): a substrate ring (kind "p") around
    nfets or an nwell ring (kind "n") whose nwell also fills the inside for pfets.
    Returns (outer box, list of the four met1 sides: bottom, top, left, right)."""
    x0, y0, x1, y1 = (snap(v) for v in box)
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [
        tap(cell, (outer[0], outer[1], outer[2], y0), kind),
        tap(cell, (outer[0], y1, outer[2], outer[3]), kind),
        tap(cell, (outer[0], y0, x0, y1), kind),
        tap(cell, (x1, y0, outer[2], y1), kind),
    ]
    if kind == "n":
        rect(cell, "nwell", grow(outer, NWELL_ENCLOSURE))
    return outer, sides


# Detector

class Device:
    """One detector transistor: finger width, gate net and the nets of its left and right strips
    (a two-finger device repeats the left net on its third strip)."""

    def __init__(self, name, w, gate, left, right, nf=1):
        self.name, self.w, self.gate, self.left, self.right, self.nf = name, w, gate, left, right, nf

    def nets(self):
        return [self.left, self.right] if self.nf == 1 else [self.left, self.right, self.left]


def pfd_slots(side):
    """Columns of one half of the detector, left to right: (pfet, nfet, nets that cross to the other
    half just after the column). Wide devices are folded into two fingers to keep the rows low."""
    o, x = side, "d" if side == "u" else "u"
    g1, g2, g3, h1, h2 = f"g{o}1", f"g{o}2", f"g{o}3", f"g{x}1", f"g{x}2"
    bar = "ubar" if o == "u" else "dbar"
    inp, out, outb, pulse = ("ref", "up", "upb", "upi") if o == "u" else ("div", "dn", "dnb", "dni")
    buf = bar + "_buf"
    m = f"m{o}"
    D = Device

    # reset stacks: each half holds one of the two mirrored stacks, next to the shared vss strap
    if o == "u":
        reset = [
            (D("mr0p0", 4.2, g1, "vdd", "rst"), D("mr0n0", 2.52, g1, "rst", "r0_s1"), []),
            (D("mr0p1", 4.2, g2, "rst", "vdd"), D("mr0n1", 2.52, g2, "r0_s1", "r0_s2"), ["gu2", "gd2"]),
            (None, D("mr0n2", 2.52, h2, "r0_s2", "r0_s3"), []),
            (None, D("mr0n3", 2.52, h1, "r0_s3", "vss"), ["gu1", "gd1", "rst"]),
            (D("mc1p", 4.2, "rst", "vdd", "rst1"), D("mc1n", 1.68, "rst", "vss", "rst1"), ["rst1", "rstd"]),
        ]
    else:
        reset = [
            (D("mr0p3", 4.2, g1, "vdd", "rst"), D("mr1n0", 2.52, g1, "rst", "r1_s1"), []),
            (D("mr0p2", 4.2, g2, "rst", "vdd"), D("mr1n1", 2.52, g2, "r1_s1", "r1_s2"), ["gu2", "gd2"]),
            (None, D("mr1n2", 2.52, h2, "r1_s2", "r1_s3"), []),
            (None, D("mr1n3", 2.52, h1, "r1_s3", "vss"), ["gu1", "gd1", "rst"]),
            (D("mc4p", 4.2, "rst1", "vdd", "rstd", 2), D("mc4n", 2.52, "rst1", "vss", "rstd", 2), ["rst1", "rstd"]),
        ]

    # latches, NAND3, taper and outputs; the nfet stacks share strips through met1 jumpers
    return [
        (D(m + "1p0", 2.1, inp, "vdd", g1), D(m + "1n0", 1.68, inp, g1, f"{o}1_s1"), []),
        (D(m + "1p1", 2.1, bar, g1, "vdd"), D(m + "1n1", 1.68, bar, f"{o}1_s1", "vss"), []),
        (D(m + "2p0", 2.1, g3, "vdd", g2), D(m + "2n0", 1.68, g3, g2, f"{o}2_s1"), []),
        (D(m + "2p1", 2.1, g1, g2, "vdd"), D(m + "2n1", 1.68, g1, f"{o}2_s1", "vss"), []),
    ] + reset + [
        (D(m + "3p0", 2.1, "rstd", "vdd", g3), D(m + "3n0", 1.68, "rstd", g3, f"{o}3_s1"), []),
        (D(m + "3p1", 2.1, g2, g3, "vdd"), D(m + "3n1", 1.68, g2, f"{o}3_s1", "vss"), []),
        (D(m + "4p0", 4.2, "rstd", "vdd", bar), D(m + "4n0", 2.52, "rstd", bar, f"{o}4_s1"), []),
        (D(m + "4p1", 4.2, g2, bar, "vdd"), D(m + "4n1", 2.52, g2, f"{o}4_s1", f"{o}4_s2"), []),
        (D(m + "4p2", 4.2, g1, "vdd", bar), D(m + "4n2", 2.52, g1, f"{o}4_s2", "vss"), []),
        (D(m + "5p", 3.15, bar, "vdd", pulse), D(m + "5n", 1.26, bar, "vss", pulse), []),
        (D(m + "6p", 4.2, pulse, "vdd", buf, 2), D(m + "6n", 1.68, pulse, "vss", buf, 2), []),
        (D(m + "7p", 3.15, buf, "vdd", out, 2), D(m + "7n", 2.52, buf, "vss", out), []),
        (D(m + "8p", 3.15, "vss", buf, outb, 2), D(m + "8n", 2.52, "vdd", buf, outb), []),
    ]


def pfd_role(net, side):
    """The up half's name for a net, so that both halves share one channel plan."""
    if side == "u":
        return net
    swap = {"div": "ref", "dbar": "ubar", "dbar_buf": "ubar_buf", "dni": "upi", "dn": "up", "dnb": "upb",
            "gd1": "gu1", "gd2": "gu2", "gd3": "gu3", "gu1": "gd1", "gu2": "gd2"}
    return swap.get(net, net)


RAIL = 1.5
STRAP = 1.0
PFD_GAP = 0.6
# The down half is drawn on top, next to cmlbuf_n above cmlbuf_p, so neither half's outputs
# cross the other's on the way to their buffer.
PFD_UPPER = "d"
CROSS_PITCH = 0.5
TRACK_PITCH = 0.4
TRACK_HEIGHT = 0.26
POWER_WIDTH = 0.6


def _track_via(cell, x, y):
    """via1 from a vertical met2 line onto a met1 track: wide on met1, tall on met2."""
    rect(cell, "via1", (x - 0.075, y - 0.075, x + 0.075, y + 0.075))
    rect(cell, "met1", (x - 0.16, y - 0.13, x + 0.16, y + 0.13))
    rect(cell, "met2", (x - 0.13, y - 0.16, x + 0.13, y + 0.16))


def _power_via(cell, box):
    """via1 array joining a met2 power column to a met1 rail over their overlap."""
    via(cell, grow(box, -0.1), "met1", "met2")


def draw_pfd(lib):
    cell = lib.new_cell("pfd")
    halves = {side: pfd_slots(side) for side in "ud"}
    crossings = [slot[2] for slot in halves["u"]]
    l = 0.15

    # columns: widths shared by both halves, so that the down half mirrors the up half
    x_left = 3.0
    xs, cross_x, x = [], {}, x_left
    for index in range(len(crossings)):
        devices = [d for side in "ud" for d in halves[side][index][:2] if d]
        width = max(mos_size(d.w, l, d.nf)[0] for d in devices)
        xs.append(x)
        x += width
        for k, net in enumerate(crossings[index]):
            cross_x[net] = snap(x + 0.55 + CROSS_PITCH * k)
        x += PFD_GAP + CROSS_PITCH * len(crossings[index])
    x_right = x - PFD_GAP
    width = snap(x_right + 3.0)
    power_x = {"vdd_left": 0.8, "vss_left": 1.8, "vss_right": width - 2.4, "vdd_right": width - 1.4}

    # channel terminals of each half: gates, strips, crossings, ports and the power columns
    def strip_x(x0, nf):
        first = DIFF_END - GATE_TO_LICON - LICON / 2
        return [x0 + first + k * (l + SD_GAP) for k in range(nf + 1)]

    terminals = {side: {} for side in "ud"}
    for side in "ud":
        term = terminals[side]
        for index, (pdev, ndev, _) in enumerate(halves[side]):
            for row, dev in (("p", pdev), ("n", ndev)):
                if dev is None:
                    continue
                term.setdefault(dev.gate, []).append(("gate", row, xs[index] + DIFF_END + l / 2))
                sx = strip_x(xs[index], dev.nf)
                for k, net in enumerate(dev.nets()):
                    if net in ("vdd", "vss"):
                        continue
                    # a strip jumpered to its left neighbour reaches the channel through that one
                    if k == 0 and index > 0:
                        neighbour = halves[side][index - 1][0 if row == "p" else 1]
                        if neighbour and neighbour.nets()[-1] == net:
                            continue
                    term.setdefault(net, []).append(("strip", row, sx[k]))
        for net, cx in cross_x.items():
            term.setdefault(net, []).append(("cross", None, cx))
        inp, out, outb = ("ref", "up", "upb") if side == "u" else ("div", "dn", "dnb")
        term.setdefault(inp, []).append(("edge", None, 0.0))
        term.setdefault(out, []).append(("edge", None, width))
        term.setdefault(outb, []).append(("edge", None, width))
        term.setdefault("vdd", []).append(("power", None, power_x["vdd_right"]))
        term.setdefault("vss", []).append(("power", None, power_x["vss_right"]))

    # track plan, shared by both halves through the nets' roles
    spans = {}
    for side in "ud":
        for net, items in terminals[side].items():
            places = sorted({round(t[2], 3) for t in items})
            if len(places) < 2 and not any(t[0] in ("cross", "edge") for t in items):
                continue
            role = pfd_role(net, side)
            lo, hi = places[0] - 0.3, places[-1] + 0.3
            if role in spans:
                lo, hi = min(lo, spans[role][0]), max(hi, spans[role][1])
            spans[role] = (max(0.0, lo), min(width, hi))
    # a column whose pfet and nfet meet different nets needs the pfet's track above the nfet's
    below = {role: set() for role in spans}
    for side in "ud":
        seen = {}
        for net, items in terminals[side].items():
            for kind, row, px in items:
                if kind in ("gate", "strip") and pfd_role(net, side) in spans:
                    seen.setdefault((kind, round(px, 3)), {})[row] = pfd_role(net, side)
        for rows in seen.values():
            if len(rows) == 2 and rows["p"] != rows["n"]:
                below[rows["p"]].add(rows["n"])
    tracks, remaining, count = {}, set(spans), 0
    while remaining:
        end = -1.0
        for role in sorted(remaining, key=lambda r: spans[r][0]):
            if spans[role][0] > end + 0.3 and all(tracks.get(r, count) < count for r in below[role]):
                tracks[role], end = count, spans[role][1]
        if not remaining - set(tracks):
            remaining = set()
        elif remaining & set(tracks):
            remaining -= set(tracks)
        else:
            raise ValueError("pfd: the channel plan has a cycle")
        count += 1

    # heights in the half's own frame, upwards from the middle of the shared vss strap
    n_max = max(d.w for side in "ud" for slot in halves[side] for d in slot[1:2] if d)
    p_max = max(d.w for side in "ud" for slot in halves[side] for d in slot[0:1] if d)
    n_top = STRAP / 2 + 0.5 + n_max
    track_y = [n_top + 0.48 + 0.2 + TRACK_HEIGHT / 2 + TRACK_PITCH * k for k in range(count)]
    p_bottom = track_y[-1] + TRACK_HEIGHT / 2 + 0.2 + 0.48
    rail_bottom = p_bottom + p_max + 0.5
    half = rail_bottom + RAIL
    mid = snap(RAIL + 0.5 + half)

    for side in "ud":
        sign = 1 if side == PFD_UPPER else -1

        def box(x0, y0, x1, y1):
            return (x0, mid + sign * y0, x1, mid + sign * y1)

        def gy(y):
            return mid + sign * y

        term = terminals[side]
        track_of = {net: track_y[tracks[pfd_role(net, side)]] for net in term if pfd_role(net, side) in tracks}

        # devices
        drawn = {}
        for index, (pdev, ndev, _) in enumerate(halves[side]):
            for row, dev in (("p", pdev), ("n", ndev)):
                if dev is None:
                    continue
                model = "pfet_01v8" if row == "p" else "nfet_01v8"
                if row == "p":
                    y0, toward = p_bottom, "bottom"
                else:
                    y0, toward = n_top - dev.w, "top"
                if sign < 0:
                    y0, toward = -(y0 + dev.w), {"top": "bottom", "bottom": "top"}[toward]
                drawn[(index, row)] = mos(cell, model, dev.w, l, dev.nf, xs[index], mid + y0, toward)

        # strips: rails, jumpers and channel lines
        for index, (pdev, ndev, _) in enumerate(halves[side]):
            for row, dev in (("p", pdev), ("n", ndev)):
                if dev is None:
                    continue
                device = drawn[(index, row)]
                for k, net in enumerate(dev.nets()):
                    strip = device.strips[k]
                    cx = (strip[0] + strip[2]) / 2
                    if net in ("vdd", "vss"):
                        edge = gy(rail_bottom if net == "vdd" else STRAP / 2)
                        rect(cell, "met1", (strip[0], min(strip[1], edge), strip[2], max(strip[3], edge)))
                        continue
                    right = halves[side][index + 1] if index + 1 < len(halves[side]) else None
                    partner = right[0 if row == "p" else 1] if right else None
                    if k == len(dev.nets()) - 1 and partner and partner.nets()[0] == net:
                        other = drawn[(index + 1, row)].strips[0]
                        level = (p_bottom + min(dev.w, partner.w) / 2) if row == "p" else (n_top - min(dev.w, partner.w) / 2)
                        rect(cell, "met1", box(strip[0], level - 0.15, other[2], level + 0.15))
                    if not any(t[0] == "strip" and t[1] == row and abs(t[2] - cx) < 1e-6 for t in term.get(net, [])):
                        continue
                    end = p_bottom + 0.16 if row == "p" else n_top - 0.16
                    if net in track_of:
                        ty = track_of[net]
                        _track_via(cell, cx, gy(ty))
                    elif sum(1 for t in term[net] if t[0] == "strip" and abs(t[2] - cx) < 1e-6) == 2:
                        ty = n_top - 0.16 if row == "p" else p_bottom + 0.16
                    else:
                        continue
                    via_stack(cell, cx, gy(end), "met1", "met2")
                    rect(cell, "met2", box(cx - 0.07, min(end, ty), cx + 0.07, max(end, ty)))

        # gates
        for index, (pdev, ndev, _) in enumerate(halves[side]):
            gx = xs[index] + DIFF_END + l / 2
            ends = {}
            for row, dev in (("p", pdev), ("n", ndev)):
                if dev is not None:
                    gate = drawn[(index, row)].gate
                    ends[row] = (dev.gate, (gate[1] + gate[3]) / 2)
            if "p" in ends and "n" in ends and ends["p"][0] == ends["n"][0]:
                rect(cell, "li", (gx - 0.085, min(ends["p"][1], ends["n"][1]), gx + 0.085, max(ends["p"][1], ends["n"][1])))
            for row, (net, yg) in ends.items():
                if net not in track_of:
                    continue
                ty = gy(track_of[net])
                rect(cell, "li", (gx - 0.085, min(yg, ty - 0.085), gx + 0.085, max(yg, ty + 0.085)))
                rect(cell, "mcon", (gx - 0.085, ty - 0.085, gx + 0.085, ty + 0.085))

        # tracks, crossings and ports
        for net, ty in track_of.items():
            places = [t[2] for t in term[net]]
            lo = 0.0 if 0.0 in places else min(places) - 0.3
            hi = width if width in places else max(places) + 0.3
            rect(cell, "met1", box(lo, ty - TRACK_HEIGHT / 2, hi, ty + TRACK_HEIGHT / 2))
            for kind, _, px in term[net]:
                if kind == "cross":
                    _track_via(cell, px, gy(ty))
                    if side == "u":
                        ends = (gy(ty), mid - sign * track_y[tracks[pfd_role(net, "d")]])
                        rect(cell, "met2", (px - 0.1, min(ends), px + 0.1, max(ends)))
                elif kind == "edge":
                    x0 = 0.0 if px == 0.0 else width - 0.6
                    _track_via(cell, x0 + 0.3, gy(ty))
                    pin(cell, "met2", net, (x0, gy(ty) - 0.3, x0 + 0.6, gy(ty) + 0.3))
                elif kind == "power":
                    _track_via(cell, px, gy(ty))

        # one implant over each row, so that no notch is left between devices of unequal width
        rect(cell, "nsdm", box(xs[0] - 0.125, n_top - n_max - 0.125, x_right + 0.125, n_top + 0.125))
        rect(cell, "psdm", box(xs[0] - 0.125, p_bottom - 0.125, x_right + 0.125, p_bottom + p_max + 0.125))

        # rails and taps
        rail = box(0, rail_bottom, width, rail_bottom + RAIL)
        rect(cell, "met1", rail)
        tap(cell, (0.3, center(rail)[1] - 0.205, width - 0.3, center(rail)[1] + 0.205), "n")
        rect(cell, "nwell", box(0, p_bottom - 0.6, width, rail_bottom + RAIL / 2))
        if sign > 0:
            pin(cell, "met1", "vdd", rail)

    strap_box = rect(cell, "met1", (0, mid - STRAP / 2, width, mid + STRAP / 2))
    tap(cell, (0.3, mid - 0.205, width - 0.3, mid + 0.205), "p")
    bottom = rect(cell, "met1", (0, 0, width, RAIL))
    tap(cell, (0.3, RAIL / 2 - 0.205, width - 0.3, RAIL / 2 + 0.205), "p")
    pin(cell, "met1", "vss", bottom)

    # power columns: the outer vdd rails and vss rails joined on met2 at both ends
    top_rail = (0, mid + rail_bottom, width, mid + half)
    low_vdd = (0, mid - half, width, mid - rail_bottom)
    for name, x0 in power_x.items():
        if name.startswith("vdd"):
            column = (x0, low_vdd[1] + 0.1, x0 + POWER_WIDTH, top_rail[3] - 0.1)
            _power_via(cell, (x0, top_rail[1], x0 + POWER_WIDTH, top_rail[3]))
            _power_via(cell, (x0, low_vdd[1], x0 + POWER_WIDTH, low_vdd[3]))
        else:
            upper = mid + track_y[tracks["vss"]] + 0.2 if name == "vss_right" else strap_box[3] - 0.1
            column = (x0, 0.1, x0 + POWER_WIDTH, upper)
            _power_via(cell, (x0, 0, x0 + POWER_WIDTH, RAIL))
            _power_via(cell, (x0, strap_box[1], x0 + POWER_WIDTH, strap_box[3]))
        rect(cell, "met2", column)
    return cell


# CML buffers

# res_high_po_0p35
RES_WIDTH = 0.35
RES_PITCH = 0.83
RES_HEAD = 2.16


def res_high_po_0p35(cell, x, y, length, count=1, pitch=RES_PITCH):
    """A row of count equal vertical resistors at the given pitch, the first centred on x, their
    poly starting at y.

    Returns a (bottom, top) pair of head boxes for each resistor, li and met1 alike."""
    # Each head is one 0.19 x 2.0 licon slot (licon.1b/c) whose inner edge ends the 66/13
    # marker, as the kit's generator draws it, so Magic extracts l as the marker's length.
    half = RES_WIDTH / 2
    top = y + 2 * RES_HEAD + length
    heads = []
    for index in range(count):
        centre = x + index * pitch
        rect(cell, "poly", (centre - half, y, centre + half, top))
        rect(cell, "polyres", (centre - half, y + RES_HEAD, centre + half, y + RES_HEAD + length))
        pair = []
        for base in (y, y + RES_HEAD + length):
            rect(cell, "licon", (centre - 0.095, base + 0.08, centre + 0.095, base + RES_HEAD - 0.08))
            head = rect(cell, "li", (centre - half, base, centre + half, base + RES_HEAD))
            rect(cell, "met1", head)
            cut_array(cell, "mcon", (centre - 0.085, base + 0.06, centre + 0.085, base + RES_HEAD - 0.06),
                      0.17, 0.19)
            pair.append(head)
        heads.append(tuple(pair))

    # one implant shape over the whole row, so that neighbours never leave a narrow gap
    right = x + (count - 1) * pitch + half
    rect(cell, "psdm", (x - half - 0.11, y - 0.11, right + 0.11, top + 0.11))
    rect(cell, "npc", (x - half - 0.095, y - 0.095, right + 0.095, top + 0.095))
    spread = max(0.2, (1.27 - (right - x + half)) / 2)
    rect(cell, "rpm", (x - half - spread, y - 0.2, right + spread, top + 0.2))
    return heads
# res_high_po_0p35 READY


def res_extent(length, count=1, pitch=RES_PITCH):
    """Half width of a resistor row's rpm beyond its outer centres, and its height, for planning."""
    span = (count - 1) * pitch + RES_WIDTH
    return max(0.2, (1.27 - span) / 2) + RES_WIDTH / 2, 2 * RES_HEAD + length


# Shared plan of both buffers
#
# Both blocks have the same width and the same columns, so they stack with their trunks and rings
# aligned: ring, a clear lane for the port vias, a met2 trunk, the device rows, a trunk, a lane,
# ring. The tail rows of cmlbuf_p set the width.
EDGE = 0.85            # block edge to the ring; the n ring's nwell then ends 0.67 um inside the edge
LANE = 0.75            # ring to trunk, room for a port's via
TRUNK = 0.5
ROW_MARGIN = 0.45      # trunk to the first diffusion
ISLAND_GAP = 0.5       # between devices in a row; at L 0.5 the poly pitch skips exactly one finger
ROW_GAP = 1.35         # diffusion top to the next row's diffusion: gate bar, vias and the next strap
LINE = 0.3             # met1 and met2 signal lines
SLOT = 0.5             # met2 buses over rows
RES_CLEAR = 0.65       # resistor poly to a ring's tap, for 0.38 um between their psdm


def _row_width(w, l, side):
    return 3 * mos_size(w, l, 1)[0] + 2 * mos_size(w, l, side)[0] + 4 * ISLAND_GAP


INNER_X0 = EDGE + TAP_WIDTH
ROWS_X0 = INNER_X0 + LANE + TRUNK + ROW_MARGIN
ROWS_WIDTH = _row_width(5, 0.5, 6)
INNER_X1 = snap(ROWS_X0 + ROWS_WIDTH + ROW_MARGIN + TRUNK + LANE)
WIDTH = snap(INNER_X1 + TAP_WIDTH + EDGE)
LEFT_TRUNK = (INNER_X0 + LANE, INNER_X0 + LANE + TRUNK)
RIGHT_TRUNK = (INNER_X1 - LANE - TRUNK, INNER_X1 - LANE)


def _centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def _implant(cell, devices):
    """One implant over a row of devices, whose own implants would leave 0.25 um gaps (n/psdm.1)."""
    diff = union(*(device.diff for device in devices))
    layer = "psdm" if devices[0].model.startswith("pfet") else "nsdm"
    rect(cell, layer, (diff[0] - 0.125, diff[1] - 0.125, diff[2] + 0.125, diff[3] + 0.125))


def _foot(strips):
    """Top of a source strap below a row, clear of the row's other strips."""
    return snap(min(strip[1] for strip in strips) - 0.15)


def _tie(cell, device):
    """Join a dummy's strips and gate bar on met1."""
    rect(cell, "met1", (device.strips[0][0], device.diff[3] - 0.2, device.strips[-1][2], device.gate[3]))


def _rail_strips(cell, devices):
    """Tie the dummies among (kind, device) pairs and return every strip that goes to the rail."""
    rail = []
    for kind, device in devices:
        if kind == "dummy":
            _tie(cell, device)
            rail += device.strips
        else:
            rail += device.source
    return rail


def _tie_diode(cell, device):
    """Join a one-finger device's drain strip to its gate bar, clear of its source strip."""
    x0 = max(device.gate[0], device.source[0][2] + 0.14)
    rect(cell, "met1", (x0, device.diff[3] - 0.2, device.drain[0][2], device.gate[3]))


def _tail_array(cell, model, w, l, side, x, y, gate_trunk, drain_trunk, diode_w=None):
    """Three rows of tail fingers, the bias diode in the middle of the centre row.

    Each row reads dummy, side fingers, centre finger, side fingers, dummy, every device its own
    diffusion. The centre finger is the diode in the middle row and a dummy in the outer rows, so the
    diode sits at the array's centroid. A diode narrower than the fingers (diode_w) keeps their
    bottom edge and reaches the gate bus on met1. Sources are strapped below
    each row on met1 out to the rings, drains join on a met2 bus over the diffusion and gates on a
    met2 bus over the gate bars, each bus running out to its trunk.

    Returns the y of each row's gate and drain bus and the array's top (the last gate bar's via)."""
    gate_y, drain_y = [], []
    for row in range(3):
        y_row = snap(y + row * (w + ROW_GAP))
        cursor = x
        devices = []
        for kind, nf in (("dummy", 1), ("tail", side), ("centre", 1), ("tail", side), ("dummy", 1)):
            if kind == "centre":
                kind = "diode" if row == 1 else "dummy"
            width = diode_w if kind == "diode" and diode_w else w
            devices.append((kind, mos(cell, model, width, l, nf, cursor, y_row)))
            cursor = snap(cursor + mos_size(w, l, nf)[0] + ISLAND_GAP)

        # sources and dummies to the rail
        rail = _rail_strips(cell, devices)
        _implant(cell, [device for _, device in devices])
        others = [s for _, device in devices for s in device.strips if s not in rail]
        foot = _foot(others)
        strap(cell, rail, foot - 0.4, foot)
        rect(cell, "met1", (INNER_X0 - 0.1, foot - 0.4, INNER_X1 + 0.1, foot))

        # drains and gates to their trunks
        bus_y = snap(y_row + w / 2)
        bar_y = _centre(devices[1][1].gate)[1]
        drains, gates = [], []
        for kind, device in devices:
            if kind == "tail":
                drains += device.drain
                gates.append(device.gate)
            elif kind == "diode":
                _tie_diode(cell, device)
                bar = device.gate
                gates.append(rect(cell, "met1", (bar[0], bar[1], bar[2], max(bar[3], bar_y + 0.2))))
        for strip in drains:
            via_stack(cell, _centre(strip)[0], bus_y, "met1", "met2")
        for bar in gates:
            via_stack(cell, _centre(bar)[0], bar_y, "met1", "met2")
        ends = [s[0] for s in drains] + [s[2] for s in drains] + list(drain_trunk)
        rect(cell, "met2", (min(ends), bus_y - SLOT / 2, max(ends), bus_y + SLOT / 2))
        ends = [b[0] for b in gates] + [b[2] for b in gates] + list(gate_trunk)
        rect(cell, "met2", (min(ends), bar_y - SLOT / 2, max(ends), bar_y + SLOT / 2))
        gate_y.append(bar_y)
        drain_y.append(bus_y)
    return gate_y, drain_y, snap(bar_y + 0.16)


def _pair(cell, model, w, x, y):
    """The switching pair a (left) and b (right), one finger each, in the same orientation.

    Their sources are strapped below on met1. Returns the two devices and the strap."""
    a = mos(cell, model, w, 0.15, 1, x, y)
    b = mos(cell, model, w, 0.15, 1, snap(x + mos_size(w, 0.15, 1)[0] + ISLAND_GAP), y)
    _implant(cell, [a, b])
    foot = _foot(a.drain + b.drain)
    tail = strap(cell, [a.source[0], b.source[0]], foot - 0.4, foot)
    return a, b, tail


def _inputs(cell, a, b, rise=1.3):
    """Gates of a (inn) and b (inp) up on met2, then left on met1 to met2 pins on the left edge.

    b's line runs above a's, so the two never cross on one metal."""
    bar_y = _centre(a.gate)[1]
    for device, name, y_rise in ((a, "inn", 0.65), (b, "inp", rise)):
        x = _centre(device.gate)[0]
        y = snap(bar_y + y_rise)
        via_stack(cell, x, bar_y, "met1", "met2")
        rect(cell, "met2", (x - LINE / 2, bar_y, x + LINE / 2, y))
        via_stack(cell, x, y, "met1", "met2")
        via_x = snap(INNER_X0 + 0.35)
        rect(cell, "met1", (via_x, y - LINE / 2, x, y + LINE / 2))
        via_stack(cell, via_x, y, "met1", "met2")
        pin(cell, "met2", name, (0, y - 0.25, via_x + 0.13, y + 0.25))
    return snap(bar_y + rise + LINE / 2)


def _output_pin(cell, name, x, y):
    """A met2 line from x to a pin on the right edge."""
    rect(cell, "met2", (x, y - LINE / 2, WIDTH, y + LINE / 2))
    pin(cell, "met2", name, (INNER_X1 + 0.2, y - 0.25, WIDTH, y + 0.25))


def _rails(cell, height):
    pin(cell, "met1", "vss", (0, 0, WIDTH, RAIL))
    pin(cell, "met1", "vdd", (0, height - RAIL, WIDTH, height))
    rect(cell, "boundary", (0, 0, WIDTH, height))


# cmlbuf_p
#
# vdd at the top feeds the PMOS tail rows, then the pair, then the loads and level-shift resistor
# down to vss, so current runs one way through the block. The nwell with its n ring holds the
# PMOS; the p ring below holds the NMOS bias mirror and the resistors, which need the substrate.
def draw_cmlbuf_p(lib):
    cell = lib.new_cell("cmlbuf_p")
    nfet, pfet = "nfet_01v8", "pfet_01v8"
    pair_w = 4
    pair_pitch = mos_size(pair_w, 0.15, 1)[0] + ISLAND_GAP

    # lower region, left to right: bias mirror, level shift, loads
    mirror_y = 2.2
    res_y = 1.8
    cursor = ROWS_X0
    mirror = []
    for kind in ("dummy", "xmn1", "xmd", "dummy"):
        mirror.append((kind, mos(cell, nfet, 2, 1, 1, cursor, mirror_y)))
        cursor = snap(cursor + mos_size(2, 1, 1)[0] + ISLAND_GAP)
    mirror_x1 = cursor - ISLAND_GAP
    shift_x = snap(mirror_x1 + 1.1)
    shift_half, shift_height = res_extent(1.97)
    load_half, load_height = res_extent(0.52, 4, pair_pitch)
    # the loads share the pair's pitch, so each drain drops straight onto its load
    out_p = snap(shift_x + shift_half + 0.84 + load_half + pair_pitch)
    out_n = snap(out_p + pair_pitch)
    loads = res_high_po_0p35(cell, out_p - pair_pitch, res_y, 0.52, 4, pair_pitch)
    (shift_bottom, shift_top), = res_high_po_0p35(cell, shift_x, res_y, 1.97)

    # mirror: sources and dummies into the rail, gates joined, xmd a diode
    xmn1, xmd = mirror[1][1], mirror[2][1]
    rail = _rail_strips(cell, mirror)
    _implant(cell, [device for _, device in mirror])
    strap(cell, rail, 1.0, _foot(xmn1.drain + xmd.drain))
    rect(cell, "met1", (xmn1.gate[0], xmn1.gate[1], xmd.gate[2], xmd.gate[3]))
    _tie_diode(cell, xmd)

    # ib from the bottom edge to xmd
    ib_x = _centre(xmd.drain[0])[0]
    via_stack(cell, ib_x, mirror_y + 0.5, "met1", "met2")
    rect(cell, "met2", (ib_x - LINE / 2, 0, ib_x + LINE / 2, mirror_y + 0.5))
    pin(cell, "met2", "ib", (ib_x - 0.25, 0, ib_x + 0.25, RAIL + 0.3))

    # resistors: dummies and the level shift's foot to the rail, x joins the loads' feet
    for index in (0, 3):
        bottom, top = loads[index]
        rect(cell, "met1", (bottom[0], RAIL - 0.1, bottom[2], top[3]))
    rect(cell, "met1", (shift_bottom[0], RAIL - 0.1, shift_bottom[2], shift_bottom[3]))
    x_y = snap(res_y + 1.1)
    for bottom, _ in loads[1:3]:
        via_stack(cell, _centre(bottom)[0], x_y, "met1", "met2")
    via_stack(cell, shift_x, _centre(shift_top)[1], "met1", "met2")
    rect(cell, "met2", (shift_x - LINE / 2, x_y - LINE / 2, out_n + LINE / 2, x_y + LINE / 2))
    rect(cell, "met2", (shift_x - LINE / 2, x_y, shift_x + LINE / 2, _centre(shift_top)[1]))

    # p ring round the lower region, its bottom side under the vss rail
    lower_top = snap(max(res_y + shift_height, res_y + load_height) + RES_CLEAR)
    guard_ring(cell, (INNER_X0, 0.955, INNER_X1, lower_top), "p")

    # n ring round the PMOS, its top side under the vdd rail
    n_bottom = snap(lower_top + TAP_WIDTH + 0.5 + TAP_WIDTH)
    pair_y = snap(n_bottom + 0.3 + 0.6)
    a, b, tail = _pair(cell, pfet, pair_w, snap(out_p - (mos_size(pair_w, 0.15, 1)[0] - 0.155)), pair_y)
    rect(cell, "met1", (tail[0], tail[1], RIGHT_TRUNK[1], tail[3]))
    # up and upb switch against each other along a long run to the edge, so their lines are
    # kept 1.35 um apart. Each fF between them moved the extracted balance by about 3.5 ps.
    inputs_top = _inputs(cell, a, b, rise=2.0)

    rows_y = snap(inputs_top + 0.15 + 0.6)
    gate_y, drain_y, rows_top = _tail_array(cell, pfet, 5, 0.5, 6, ROWS_X0, rows_y, LEFT_TRUNK, RIGHT_TRUNK)
    n_top = snap(rows_top + 0.35)
    guard_ring(cell, (INNER_X0, n_bottom, INNER_X1, n_top), "n")
    height = snap(n_top + RAIL)
    _rails(cell, height)

    # pb trunk from the tail gates down to xmn1's drain
    pb_y = snap(mirror_y + 1.3)
    via_stack(cell, _centre(xmn1.drain[0])[0], pb_y, "met1", "met2")
    rect(cell, "met2", (LEFT_TRUNK[0], pb_y - LINE / 2, _centre(xmn1.drain[0])[0] + 0.13, pb_y + LINE / 2))
    rect(cell, "met2", (LEFT_TRUNK[0], pb_y - LINE / 2, LEFT_TRUNK[1], gate_y[-1] + SLOT / 2))

    # tail trunk from the tail drains down to the pair's sources
    trunk_x = snap(RIGHT_TRUNK[0] + TRUNK / 2)
    via_stack(cell, trunk_x, _centre(tail)[1], "met1", "met2")
    rect(cell, "met2", (RIGHT_TRUNK[0], tail[1], RIGHT_TRUNK[1], drain_y[-1] + SLOT / 2))

    # outputs: each drain straight down to its load, then out to the right edge below the rings;
    # outp crosses outn's drop on met1
    outn_y = snap(res_y + load_height + 0.45)
    outp_y = snap(outn_y + 0.8)
    for device, (_, head), y_out in ((a, loads[1], outp_y), (b, loads[2], outn_y)):
        x = _centre(device.drain[0])[0]
        via_stack(cell, x, pair_y + 0.4, "met1", "met2")
        via_stack(cell, x, _centre(head)[1], "met1", "met2")
        rect(cell, "met2", (x - LINE / 2, _centre(head)[1], x + LINE / 2, pair_y + 0.4))
    rect(cell, "met1", (out_p - 0.13, outp_y - LINE / 2, out_n + 0.6, outp_y + LINE / 2))
    via_stack(cell, out_p, outp_y, "met1", "met2")
    via_stack(cell, snap(out_n + 0.6), outp_y, "met1", "met2")
    _output_pin(cell, "outp", snap(out_n + 0.6), outp_y)
    _output_pin(cell, "outn", out_n, outn_y)
    return cell


# cmlbuf_n
#
# vss at the bottom feeds the NMOS tail rows, then the pair, then the loads and level-shift resistor
# up to vdd. Nothing needs an nwell, so one p ring holds the whole block.
def draw_cmlbuf_n(lib):
    cell = lib.new_cell("cmlbuf_n")
    nfet = "nfet_01v8"

    # tail rows, centred in the columns that cmlbuf_p's wider rows fill
    rows_x = snap(ROWS_X0 + (ROWS_WIDTH - _row_width(4, 1, 3)) / 2)
    gate_y, drain_y, rows_top = _tail_array(cell, nfet, 4, 1, 3, rows_x, 2.0, RIGHT_TRUNK, LEFT_TRUNK, diode_w=2)

    # ib trunk from the bottom edge up to the tail gates
    rect(cell, "met2", (RIGHT_TRUNK[0], 0, RIGHT_TRUNK[1], gate_y[-1] + SLOT / 2))
    pin(cell, "met2", "ib", (RIGHT_TRUNK[0], 0, RIGHT_TRUNK[1], RAIL + 0.3))

    # resistors at the right, against the outputs: level shift, then the loads with a dummy each side
    res_y = snap(rows_top + 0.13 + 0.48)
    load_half, load_height = res_extent(1.77, 4)
    shift_half, shift_height = res_extent(0.97)
    load_x = snap(INNER_X1 - RES_CLEAR - RES_WIDTH / 2 - 3 * RES_PITCH)
    shift_x = snap(load_x - load_half - 0.84 - shift_half)
    loads = res_high_po_0p35(cell, load_x, res_y, 1.77, 4)
    shift_y = snap(res_y + load_height - shift_height)
    (shift_bottom, _), = res_high_po_0p35(cell, shift_x, shift_y, 0.97)

    # pair to the left of the resistors, its sources out to the tail trunk
    pair_y = snap(rows_top + 0.14 + 0.6 + 0.15)
    # nsdm keeps 0.2 um from the rpm (rpm.6)
    pair_x = snap(shift_x - shift_half - 0.35 - 2 * mos_size(2, 0.15, 1)[0] - ISLAND_GAP)
    a, b, tail = _pair(cell, nfet, 4, pair_x, pair_y)
    rect(cell, "met1", (LEFT_TRUNK[0], tail[1], tail[2], tail[3]))
    trunk_x = snap(LEFT_TRUNK[0] + TRUNK / 2)
    via_stack(cell, trunk_x, _centre(tail)[1], "met1", "met2")
    rect(cell, "met2", (LEFT_TRUNK[0], drain_y[0] - SLOT / 2, LEFT_TRUNK[1], tail[3]))
    _inputs(cell, a, b)

    # outputs: drains right along met2 to the loads' feet and on to the right edge
    outp_y = snap(pair_y + 0.4)
    outn_y = snap(pair_y + 1.4)
    for device, (head, _), y_out, name in ((a, loads[1], outp_y, "outp"), (b, loads[2], outn_y, "outn")):
        x = _centre(device.drain[0])[0]
        via_stack(cell, x, y_out, "met1", "met2")
        via_stack(cell, _centre(head)[0], y_out, "met1", "met2")
        _output_pin(cell, name, x, y_out)

    # y joins the loads' tops and the level shift's top on met2
    y_y = _centre(loads[1][1])[1]
    for _, head in loads[1:3]:
        via_stack(cell, _centre(head)[0], y_y, "met1", "met2")
    via_stack(cell, shift_x, y_y, "met1", "met2")
    rect(cell, "met2", (shift_x - LINE / 2, y_y - LINE / 2, _centre(loads[2][1])[0] + 0.13, y_y + LINE / 2))

    # p ring round the block, its bottom side under the vss rail
    ring_top = snap(res_y + load_height + RES_CLEAR)
    guard_ring(cell, (INNER_X0, 0.955, INNER_X1, ring_top), "p")
    height = snap(ring_top + TAP_WIDTH + 0.3 + RAIL)
    _rails(cell, height)

    # dummies up into the ring's top side
    for index in (0, 3):
        bottom, top = loads[index]
        rect(cell, "met1", (bottom[0], bottom[1], bottom[2], ring_top + 0.1))

    # vdd from the rail down to the level shift's foot, beside it on met2
    # beside the pair's W 4 strips, which reach past the level shift's foot
    vdd_x = snap(shift_x - 0.55)
    foot_y = snap(_centre(shift_bottom)[1] + 0.6)
    rect(cell, "met1", (vdd_x - 0.13, foot_y - 0.3, shift_bottom[2], foot_y + 0.3))
    via_stack(cell, vdd_x, foot_y, "met1", "met2")
    via_stack(cell, vdd_x, snap(height - RAIL / 2), "met1", "met2")
    rect(cell, "met2", (vdd_x - LINE / 2, foot_y, vdd_x + LINE / 2, snap(height - RAIL / 2)))
    return cell


# Charge pump and op amp

HVNTM = (125, 20)


# Native thick-oxide nfet_03v3_nvt
#
# Magic reads a gate as nfet_03v3_nvt where diff and poly lie under nsdm, lvtn, hvi and lvid
# together; its source and drain are then thick-oxide diffusion, which needs 0.29 um width,
# 0.3 um spacing and hvi 0.18 um clear of every thin diffusion or tap. hvntm is drawn over the
# devices as Magic writes it; Magic ignores it when it reads the layout.
NATIVE_L = 0.9
NATIVE_HALF_W = 4.0
NATIVE_DUMMY_W = 2.0
NATIVE_END = 0.31
NATIVE_SD = 0.36
NATIVE_SPINE = 0.3
HVI_TO_TAP = 0.18


def _row_contacts(cell, x0, x1, y0, y1, metal=False):
    """Licons and li across one contacted row of a native column, with mcons and met1 if metal.

    Returns the li box and the met1 box (or None)."""
    cuts = cut_array(cell, "licon", (x0 + 0.06, y0, x1 - 0.06, y1), LICON, LICON_SPACE)
    li = rect(cell, "li", (cuts[0] - 0.08, cuts[1], cuts[2] + 0.08, cuts[3]))
    if not metal:
        return li, None
    mcons = cut_array(cell, "mcon", cuts, 0.17, 0.19)
    return li, rect(cell, "met1", (mcons[0] - 0.06, mcons[1] - 0.03, mcons[2] + 0.06, mcons[3] + 0.03))


def _gate_pad(cell, x, y):
    """Poly contact centred on (x, y); returns its li."""
    cut = rect(cell, "licon", (x - 0.085, y - 0.085, x + 0.085, y + 0.085))
    rect(cell, "poly", (x - 0.15, y - 0.165, x + 0.15, y + 0.165))
    rect(cell, "npc", grow(cut, 0.1))
    return rect(cell, "li", (x - 0.085, y - 0.165, x + 0.085, y + 0.165))


def native_pair(cell, x, y):
    """The op amp's input pair, two stacks of four nfet_03v3_nvt W 8 L 0.9, in a guard ring
    whose lower-left corner is (x, y).

    Returns a dict of met1 boxes: inp, inn and tail below the stacks, n1 and n2 above them,
    and the ring's outer box as "box"."""
    length, half, dummy = NATIVE_L, NATIVE_HALF_W, NATIVE_DUMMY_W
    height = 2 * NATIVE_END + 4 * length + 3 * NATIVE_SD
    clear = HVI_ENCLOSURE + HVI_TO_TAP

    # Columns left to right: dummy, A, B, B, A, dummy. Each W 8 device is two W 4 halves
    # (A on inp, B on inn), and every level of the stacks reads ABBA about one centroid. The
    # fingers hang from a poly spine beside each column, which spares the four series gates
    # of a half any contact of their own.
    widths = [dummy, half, half, half, half, dummy]
    gaps = [0.9, 0.6, 0.7, 0.6, 0.9]
    margin = 0.2 + NATIVE_SPINE + 0.2
    cursor = x + TAP_WIDTH + clear + margin
    columns = []
    for width, gap in zip(widths, gaps + [0]):
        columns.append((snap(cursor), snap(cursor + width)))
        cursor += width + gap
    right = columns[-1][1]

    # gate pads and the gate buses lie below the diffusion, the n1 exit above it
    bottom = snap(y + TAP_WIDTH + clear + 2.6)
    top = snap(bottom + height)
    fingers = []
    cursor = top - NATIVE_END
    for level in range(4):
        fingers.append((snap(cursor - length), snap(cursor)))
        cursor -= length + NATIVE_SD
    rows = [(top - NATIVE_END, top)]
    rows += [(fingers[level][0] - NATIVE_SD, fingers[level][0]) for level in range(3)]
    rows.append((bottom, bottom + NATIVE_END))

    # spines: centre and the columns each one's fingers cross
    side = 0.2 + NATIVE_SPINE / 2
    spines = {
        "dummy_left": (snap(columns[0][0] - side), [0]),
        "a_left": (snap(columns[1][0] - side), [1]),
        "b": (snap((columns[2][1] + columns[3][0]) / 2), [2, 3]),
        "a_right": (snap(columns[4][1] + side), [4]),
        "dummy_right": (snap(columns[5][1] + side), [5]),
    }
    pad_y = snap(bottom - 0.45)
    for name, (sx, reach) in spines.items():
        rect(cell, "poly", (sx - NATIVE_SPINE / 2, pad_y - 0.165, sx + NATIVE_SPINE / 2, fingers[0][1]))
        for column in reach:
            c0, c1 = columns[column]
            for f0, f1 in fingers:
                rect(cell, "poly", (min(c0 - 0.13, sx), f0, max(c1 + 0.13, sx), f1))
        _gate_pad(cell, sx, pad_y)

    # diffusion and contacted rows; the A halves join on met1 over the B halves, which join
    # on li across their gap
    for c0, c1 in columns:
        rect(cell, "diff", (c0, bottom, c1, top))
    a_metal = []
    for r0, r1 in rows:
        cy = (r0 + r1) / 2
        band = (cy - LICON / 2, cy + LICON / 2)
        a1 = _row_contacts(cell, *columns[1], *band, metal=True)
        a2 = _row_contacts(cell, *columns[4], *band, metal=True)
        b1 = _row_contacts(cell, *columns[2], *band)
        b2 = _row_contacts(cell, *columns[3], *band)
        a_metal.append(rect(cell, "met1", union(a1[1], a2[1])))
        rect(cell, "li", union(b1[0], b2[0]))
        for column in (0, 5):
            _row_contacts(cell, *columns[column], *band)
    rect(cell, "li", union(a1[0], a2[0]))

    # implants and thick-oxide layers over the diffusion
    diffusion = (columns[0][0], bottom, right, top)
    rect(cell, "nsdm", grow(diffusion, 0.125))
    rect(cell, "hvi", grow(diffusion, HVI_ENCLOSURE))
    rect(cell, HVNTM, grow(diffusion, HVI_ENCLOSURE))
    rect(cell, "lvtn", grow(diffusion, 0.18))
    rect(cell, "lvid", grow(diffusion, 0.1))

    # n1 leaves the B halves upward on li, between the columns where no poly runs above
    bx = spines["b"][0]
    rect(cell, "li", (bx - 0.1, rows[0][0], bx + 0.1, top + 0.7))
    n1 = via_stack(cell, bx, top + 0.6, "li", "met1")["met1"]

    # gate buses: inp joins both A spines, inn drops from the B spine under it
    inp_y = snap(pad_y - 0.75)
    inn_y = snap(pad_y - 1.5)
    for name in ("a_left", "a_right"):
        sx = spines[name][0]
        rect(cell, "li", (sx - 0.085, inp_y - 0.1, sx + 0.085, pad_y))
        via_stack(cell, sx, inp_y, "li", "met1")
    a_left, a_right = spines["a_left"][0], spines["a_right"][0]
    inp = rect(cell, "met1", (a_left - 0.2, inp_y - 0.15, a_right + 0.2, inp_y + 0.15))
    rect(cell, "li", (bx - 0.085, inn_y - 0.1, bx + 0.085, pad_y))
    via_stack(cell, bx, inn_y, "li", "met1")
    inn = rect(cell, "met1", (bx - 0.2, inn_y - 0.15, a_right + 0.2, inn_y + 0.15))

    # guard ring; its sides are met1 all round and every net leaves on met2
    inner = (x + TAP_WIDTH, y + TAP_WIDTH, snap(right + margin + clear), snap(top + 1.2))
    outer, sides = guard_ring(cell, inner, "p")

    # dummies: one li strip ties each one's rows and spine to the ring
    for column, spine in ((0, "dummy_left"), (5, "dummy_right")):
        cx = (columns[column][0] + columns[column][1]) / 2
        sx = spines[spine][0]
        rect(cell, "li", (cx - 0.1, sides[0][3] - 0.1, cx + 0.1, rows[0][1] - 0.06))
        rect(cell, "li", (min(sx, cx) - 0.1, pad_y - 0.085, max(sx, cx) + 0.1, pad_y + 0.085))
    return {"inp": inp, "inn": inn, "tail": a_metal[-1], "n1": n1, "n2": a_metal[0], "box": outer}


# Routing inside a block
#
# Rows of devices alternate with channels of horizontal met1 tracks, one net a track. Every
# source, drain or gate bar reaches its track through a met2 stub with a via at each end, and a
# stub may cross any track or gate bar on its way. Nets that join two channels run in vertical
# met2 lanes at the block's left.
CHANNEL_PITCH = 0.62
CHANNEL_TRACK = 0.32
STUB = 0.26


def _via(cell, x, y):
    return via_stack(cell, x, y, "met1", "met2")


def _stub(cell, x, y0, y1):
    """met2 from a via at (x, y0) to a via at (x, y1)."""
    _via(cell, x, y0)
    _via(cell, x, y1)
    return rect(cell, "met2", (x - STUB / 2, min(y0, y1) - 0.16, x + STUB / 2, max(y0, y1) + 0.16))


def _top(box):
    return (box[0] + box[2]) / 2, box[3] - 0.16


def _bottom(box):
    return (box[0] + box[2]) / 2, box[1] + 0.16


class Channel:
    """Horizontal met1 tracks from y0 upwards, in the order of nets."""

    def __init__(self, cell, y0, nets):
        self.cell = cell
        self.y = {net: snap(y0 + CHANNEL_TRACK / 2 + index * CHANNEL_PITCH) for index, net in enumerate(nets)}
        self.bottom = snap(y0)
        self.top = snap(y0 + CHANNEL_TRACK + (len(nets) - 1) * CHANNEL_PITCH)
        self.span = {}

    def reach(self, net, x0, x1=None):
        x1 = x0 if x1 is None else x1
        low, high = self.span.get(net, (x0, x1))
        self.span[net] = (min(low, x0, x1), max(high, x0, x1))

    def stub(self, net, x, y):
        """Stub from a via at (x, y) on a met1 shape outside the channel to the net's track."""
        _stub(self.cell, x, y, self.y[net])
        self.reach(net, x)

    def draw(self):
        for net, (low, high) in self.span.items():
            y = self.y[net]
            rect(self.cell, "met1", (low - 0.2, y - CHANNEL_TRACK / 2, high + 0.2, y + CHANNEL_TRACK / 2))


def _lane(cell, x, net, channels, y0=None):
    """Vertical met2 lane at x joining the net's track in every listed channel, reaching down
    to y0 if given (a pin on the bottom edge)."""
    ys = []
    for channel in channels:
        channel.reach(net, x)
        _via(cell, x, channel.y[net])
        ys.append(channel.y[net])
    low = min(ys + ([y0 + 0.16] if y0 is not None else []))
    return rect(cell, "met2", (x - STUB / 2, low - 0.16, x + STUB / 2, max(ys) + 0.16))


def _tie_dummy(cell, device):
    """Join a dummy's source, drain and gate bar on met1 at its gate side."""
    bar = device.gate
    left = min(strip[0] for strip in device.strips)
    right = max(strip[2] for strip in device.strips)
    for strip in device.strips:
        if bar[1] > strip[3]:
            rect(cell, "met1", (strip[0], strip[3] - 0.1, strip[2], bar[3]))
        else:
            rect(cell, "met1", (strip[0], bar[1], strip[2], strip[1] + 0.1))
    rect(cell, "met1", (left, bar[1], right, bar[3]))


def _gate_to_drain(cell, device):
    """Diode connection: the drain strip run into the gate bar on met1."""
    bar, strip = device.gate, device.drain[0]
    if bar[1] > strip[3]:
        rect(cell, "met1", (strip[0], strip[3] - 0.1, strip[2], bar[3]))
    else:
        rect(cell, "met1", (strip[0], bar[1], strip[2], strip[1] + 0.1))
    rect(cell, "met1", (min(bar[0], strip[0]), bar[1], max(bar[2], strip[2]), bar[3]))


def _extend_gate(cell, device, x):
    """Widen the gate bar on met1 to reach x (a stub position beside the device)."""
    bar = device.gate
    return rect(cell, "met1", (min(bar[0], x - 0.2), bar[1], max(bar[2], x + 0.2), bar[3]))


def _row_implant(cell, devices, layer):
    """One implant over a row of islands, so that their gaps hold no narrow implant slots."""
    diffs = [device.diff for device in devices]
    rect(cell, layer, grow(union(*diffs), 0.125))


def _join_gates(cell, devices):
    bars = [device.gate for device in devices]
    return rect(cell, "met1", (min(b[0] for b in bars), bars[0][1], max(b[2] for b in bars), bars[0][3]))


# cap_mim_m3_1
#
# The bottom plate is met3 0.2 um beyond capm, widened on one side for a row of via2 down to met2.
# The top plate is contacted from met4 by a band of via3 inside capm; met4 carries it out to a
# met3 landing 1.5 um clear of capm (Magic wants 1.34 um to any other met3) and via2 takes it down.
MIM_MARGIN = 0.2
MIM_CONTACT = 1.0
MIM_LANDING = 1.5


def mim_cap(cell, x, y, size, bottom_side="bottom", top_side="top"):
    """A cap_mim_m3_1 of size x size um with capm's lower-left corner at (x, y).

    Returns a dict: "top" and "bottom" are the met2 pads of the two terminals, "box" the
    footprint of every layer."""
    capm = rect(cell, "capm", (x, y, x + size, y + size))
    plate = grow(capm, MIM_MARGIN)
    grown = {"left": (MIM_CONTACT, 0, 0, 0), "right": (0, 0, MIM_CONTACT, 0),
             "bottom": (0, MIM_CONTACT, 0, 0), "top": (0, 0, 0, MIM_CONTACT)}[bottom_side]
    plate = (plate[0] - grown[0], plate[1] - grown[1], plate[2] + grown[2], plate[3] + grown[3])
    rect(cell, "met3", plate)

    # bottom plate: via2 row in the widened strip
    inner = {"left": (plate[0] + 0.2, capm[1] + 0.3, capm[0] - 0.4, capm[3] - 0.3),
             "right": (capm[2] + 0.4, capm[1] + 0.3, plate[2] - 0.2, capm[3] - 0.3),
             "bottom": (capm[0] + 0.3, plate[1] + 0.2, capm[2] - 0.3, capm[1] - 0.4),
             "top": (capm[0] + 0.3, capm[3] + 0.4, capm[2] - 0.3, plate[3] - 0.2)}[bottom_side]
    cuts = cut_array(cell, "via2", inner, 0.2, 0.2)
    bottom = rect(cell, "met2", grow(cuts, 0.085))

    # top plate: via3 band along the exit side, met4 out to the landing
    band = {"left": (capm[0] + 0.3, capm[1] + 0.3, capm[0] + 1.3, capm[3] - 0.3),
            "right": (capm[2] - 1.3, capm[1] + 0.3, capm[2] - 0.3, capm[3] - 0.3),
            "bottom": (capm[0] + 0.3, capm[1] + 0.3, capm[2] - 0.3, capm[1] + 1.3),
            "top": (capm[0] + 0.3, capm[3] - 1.3, capm[2] - 0.3, capm[3] - 0.3)}[top_side]
    cut_array(cell, "via3", band, 0.2, 0.2)
    rect(cell, "met4", grow(capm, -0.1))
    cx, cy = center(capm)
    reach = MIM_LANDING + 0.8
    landing = {"left": (capm[0] - reach, cy - 0.4, capm[0] - MIM_LANDING, cy + 0.4),
               "right": (capm[2] + MIM_LANDING, cy - 0.4, capm[2] + reach, cy + 0.4),
               "bottom": (cx - 0.4, capm[1] - reach, cx + 0.4, capm[1] - MIM_LANDING),
               "top": (cx - 0.4, capm[3] + MIM_LANDING, cx + 0.4, capm[3] + reach)}[top_side]
    rect(cell, "met4", union(landing, {"left": (landing[0], cy - 0.4, capm[0] + 1.0, cy + 0.4),
                                       "right": (capm[2] - 1.0, cy - 0.4, landing[2], cy + 0.4),
                                       "bottom": (cx - 0.4, landing[1], cx + 0.4, capm[1] + 1.0),
                                       "top": (cx - 0.4, capm[3] - 1.0, cx + 0.4, landing[3])}[top_side]))
    lx, ly = center(landing)
    pads = via_stack(cell, lx, ly, "met2", "met4")
    box = union(plate, landing, pads["met3"])
    return {"top": pads["met2"], "bottom": bottom, "box": box}


# Charge pump
COLUMN = 1.77
LANE_PITCH = 0.62
# Rings stand this far inside the block's sides, which keeps 1.27 um between the nwells of
# two blocks placed side by side.


def _supply_rails(cell, width, height):
    vss = pin(cell, "met1", "vss", (0, 0, width, RAIL))
    vdd = pin(cell, "met1", "vdd", (0, height - RAIL, width, height))
    return vss, vdd


def _input(cell, name, y, x_inside):
    """Left-edge met2 pin for a track at y, carried over the ring's side on met2."""
    pin(cell, "met2", name, (0, y - 0.3, 0.6, y + 0.3))
    rect(cell, "met2", (0, y - STUB / 2, x_inside + 0.13, y + STUB / 2))
    _via(cell, x_inside, y)


def draw_cp(lib):
    cell = lib.new_cell("cp")
    nfet, pfet = "nfet_01v8", "pfet_01v8"

    # Floorplan: the sinking devices in a p ring at the bottom, the sourcing devices in an n
    # ring at the top, and out and dump on a middle channel between them, where both switch
    # pairs meet them next to the right-edge pins. The two reservoirs stack under the middle
    # channel to the right of the p ring, where no route passes over them.
    ring_x0 = 2.6
    x_in = ring_x0 + TAP_WIDTH
    lanes = ["ib", "bp", "scl", "bn", "ap", "enb", "en", "vcl"]
    lane_x = {net: snap(x_in + 1.0 + index * LANE_PITCH) for index, net in enumerate(lanes)}
    lanes_end = lane_x[lanes[-1]] + 0.6

    # p ring interior, bottom to top
    y_in = RAIL
    resistor_channel = Channel(cell, y_in + 0.25, ["ib", "bp"])
    n1_bottom = y_in + 0.45
    n1_top = n1_bottom + 6.0
    cn1 = Channel(cell, n1_top + 0.48 + 0.3, ["bn", "tn", "t2", "enb", "vss"])
    n2_bottom = cn1.top + 0.3
    n2_top = n2_bottom + 8.0
    cn2 = Channel(cell, n2_top + 0.48 + 0.3,
                  ["ib", "ap", "sn", "bn", "scl", "vcl", "en", "enb", "snkn", "", "snkp"])
    n3_bottom = cn2.top + 0.3 + 0.48
    n3_top = n3_bottom + 6.0
    p_ring_top = n3_top + 0.4

    # bias resistors xrn and xrp
    bank_x = lanes_end + 0.8
    bank_y = resistor_channel.top + 0.5
    (rn_low, rn_high), (rp_low, rp_high) = res_high_po_0p35(cell, bank_x, bank_y, 9.4, count=2)
    resistor_channel.stub("ib", *_bottom(rn_low))
    resistor_channel.stub("bp", *_bottom(rp_low))
    cn2.stub("bn", *_top(rn_high))
    cn2.stub("ap", *_top(rp_high))
    bank_right = bank_x + RES_PITCH + 1.0

    # sinking mirror row: dummies at both ends, xm1 split around xmin and xm2
    x1 = bank_right + 0.6
    xmoffn = mos(cell, nfet, 1, 0.15, x=x1, y=n1_top - 1)
    rect(cell, "met1", (xmoffn.gate[0] - 0.4, xmoffn.gate[1], xmoffn.gate[2], xmoffn.gate[3]))
    cn1.stub("enb", xmoffn.source[0][0] + 0.115, center(xmoffn.gate)[1])
    cn1.stub("bn", *_top(xmoffn.drain[0]))
    slot0 = snap(x1 + 1.8)
    mirror = []
    for index, (w, name) in enumerate([(6, "dummy"), (6, "xm1"), (5.6, "xmin"), (6, "xm2"),
                                       (6, "xm1"), (6, "dummy")]):
        device = mos(cell, nfet, w, 0.75, x=slot0 + index * COLUMN, y=n1_top - w)
        mirror.append((name, device))
    sources = [xmoffn.source[0]]
    for name, device in mirror:
        sources += device.strips if name == "dummy" else device.source
        if name == "dummy":
            _tie_dummy(cell, device)
        elif name == "xmin":
            _gate_to_drain(cell, device)
        else:
            cn1.stub("tn" if name == "xm1" else "t2", *_top(device.drain[0]))
    _row_implant(cell, [xmoffn] + [device for name, device in mirror], "nsdm")
    bn_bar = _join_gates(cell, [device for name, device in mirror[1:5]])
    cn1.stub("bn", snap(center(mirror[2][1].gate)[0]), center(bn_bar)[1])

    # cascode row above, columns as in the mirror row; the slot over xmin stays empty
    cascode = []
    for index, name in enumerate(["dummy", "xm1c", None, "xm2c", "xm1c", "dummy"]):
        if name is None:
            continue
        device = mos(cell, nfet, 8, 0.5, x=slot0 + index * COLUMN, y=n2_bottom)
        cascode.append((name, device))
        if name == "dummy":
            _tie_dummy(cell, device)
            for strip in device.strips:
                rect(cell, "met1", (strip[0], cn1.y["vss"], strip[2], strip[1] + 0.1))
            cn1.reach("vss", device.strips[0][0], device.strips[-1][2])
            continue
        cn1.stub("tn" if name == "xm1c" else "t2", *_bottom(device.source[0]))
        cn1.stub("tn" if name == "xm1c" else "t2", *_bottom(device.source[-1]))
        cn2.stub("sn" if name == "xm1c" else "ap", *_top(device.drain[0]))
    _row_implant(cell, [device for name, device in cascode], "nsdm")
    ib_bar = _join_gates(cell, [device for name, device in cascode[1:4]])
    cn2.stub("ib", snap(slot0 + 2 * COLUMN + 0.6), center(ib_bar)[1])
    p_ring_right = snap(slot0 + 6 * COLUMN + 0.3)
    cn1.reach("vss", p_ring_right - 0.2)

    # switch row: enable inverter, clamp, then the sinking pair beside out and dump
    x3 = bank_x + 1.5
    xminvn = mos(cell, nfet, 0.42, 0.15, x=x3, y=n3_bottom, gate="bottom")
    xmcr = mos(cell, nfet, 1, 1, x=x3 + 1.6, y=n3_bottom, gate="bottom")
    xmcl = mos(cell, nfet, 2, 1, x=x3 + 4.0, y=n3_bottom, gate="bottom")
    # The switches sit at the ring's right end, nearest the out and dump pins. Stubs that
    # enter a channel from both sides must not meet: the switches keep the columns' grid at
    # the one offset that clears the cascodes' drain stubs.
    xsn = snap(slot0 + 4 * COLUMN - 0.22)
    xmsn1 = mos(cell, nfet, 6, 0.15, x=xsn, y=n3_bottom, gate="bottom")
    xmsn2 = mos(cell, nfet, 6, 0.15, x=xsn + 1.6, y=n3_bottom, gate="bottom")

    _row_implant(cell, [xminvn, xmcr, xmcl], "nsdm")
    _row_implant(cell, [xmsn1, xmsn2], "nsdm")
    rect(cell, "met1", (xminvn.gate[0] - 0.4, xminvn.gate[1], xminvn.gate[2], xminvn.gate[3]))
    cn2.stub("en", xminvn.source[0][0] + 0.115, center(xminvn.gate)[1])
    cn2.stub("enb", *_bottom(xminvn.drain[0]))
    _gate_to_drain(cell, xmcr)
    cn2.stub("vcl", center(xmcr.gate)[0] - 0.1, center(xmcr.gate)[1])
    cn2.stub("scl", *_bottom(xmcr.source[0]))
    cn2.stub("vcl", center(xmcl.gate)[0], center(xmcl.gate)[1])
    for device, gate_net, drain_net in ((xmsn1, "snkp", "out"), (xmsn2, "snkn", "dump")):
        xg = center(device.drain[0])[0]
        _extend_gate(cell, device, xg)
        cn2.stub(gate_net, xg, center(device.gate)[1])
        cn2.stub("sn", *_bottom(device.source[0]))

    # p ring; the middle channel sits on its top side
    p_ring, p_sides = guard_ring(cell, (x_in, y_in, p_ring_right, p_ring_top), "p")
    strap(cell, sources, p_sides[0][1], p_sides[0][3])
    middle = Channel(cell, p_ring[3] + 0.3, ["out", "", "dump"])
    _stub(cell, *_top(xminvn.source[0]), center(p_sides[1])[1])
    for device, net in ((xmsn1, "out"), (xmsn2, "dump"), (xmcl, "out")):
        middle.stub(net, *_top(device.source[0] if device is xmcl else device.drain[0]))

    # n ring interior, bottom to top
    n_ring_bottom = middle.top + 0.3
    y_nin = n_ring_bottom + TAP_WIDTH
    p3_bottom = y_nin + 0.4
    p3_top = p3_bottom + 5.0
    c2 = Channel(cell, p3_top + 0.48 + 0.3, ["srcp", "", "srcn", "sp", "bp", "vdd"])
    p2_bottom = c2.top + 0.3
    p2_top = p2_bottom + 4.8
    c1 = Channel(cell, p2_top + 0.48 + 0.3, ["ap", "enb", "en", "vcl", "tp7", "tp6", "bp"])
    p1_bottom = c1.top + 0.3 + 0.48
    p1_top = p1_bottom + 4.8
    n_ring_top = p1_top + 0.4

    # vdd for the clamp's drain comes from the n ring's bottom side
    xmcl_top = _top(xmcl.drain[0])
    _stub(cell, xmcl_top[0], xmcl_top[1], n_ring_bottom + TAP_WIDTH / 2)

    # The sourcing pair sits at the left end of its row, just past the lanes, so that srcp
    # and srcn stay short. Their wiring slows the sourcing edges, and that moves the
    # extracted static phase error by about 2 ps per fF at tt and ff.
    xsp = snap(lanes_end + 0.35)
    xmsp1 = mos(cell, pfet, 5, 0.15, x=xsp, y=p3_bottom)
    xmsp2 = mos(cell, pfet, 5, 0.15, x=xsp + 1.6, y=p3_bottom)
    _row_implant(cell, [xmsp1, xmsp2], "psdm")
    for device, gate_net, drain_net in ((xmsp1, "srcn", "out"), (xmsp2, "srcp", "dump")):
        xg = center(device.drain[0])[0]
        _extend_gate(cell, device, xg)
        c2.stub(gate_net, xg, center(device.gate)[1])
        c2.stub("sp", *_top(device.source[0]))
        middle.stub(drain_net, *_bottom(device.drain[0]))

    # sourcing mirror row: xm6 (A) and xm7 (B) as W 4.8 fingers on a common centroid, the
    # clamp's source xmcs (C) beside them, a dummy at each end; the cascodes sit in the same
    # columns underneath
    order = "DCBABBABBABBABBABD"
    x0 = lanes_end + 0.9
    xminvp = mos(cell, pfet, 0.84, 0.15, x=x0, y=p1_bottom, gate="bottom")
    xmoffp = mos(cell, pfet, 1, 0.15, x=x0 + 1.2, y=p1_bottom, gate="bottom")
    en_bar = _join_gates(cell, [xminvp, xmoffp])
    c1.stub("en", xmoffp.source[0][0] + 0.115, center(en_bar)[1])
    c1.stub("enb", *_bottom(xminvp.drain[0]))
    c1.stub("bp", *_bottom(xmoffp.drain[0]))
    slot_p = snap(slot0 - COLUMN * int((slot0 - x0 - 2.6) // COLUMN))
    top_sources = [xminvp.source[0], xmoffp.source[0]]
    upper, lower = [], []
    for index, kind in enumerate(order):
        x = slot_p + index * COLUMN
        device = mos(cell, pfet, 4.8, 0.75, x=x, y=p1_bottom, gate="bottom")
        upper.append(device)
        if kind == "D":
            _tie_dummy(cell, device)
            top_sources += device.strips
        else:
            top_sources += device.source
            c1.stub({"A": "tp6", "B": "tp7", "C": "vcl"}[kind], *_bottom(device.drain[0]))
        below = mos(cell, pfet, 4.8, 0.5, x=x, y=p2_bottom)
        lower.append(below)
        if kind in "DC":
            _tie_dummy(cell, below)
            for strip in below.strips:
                rect(cell, "met1", (strip[0], c2.y["vdd"], strip[2], strip[1] + 0.1))
            c2.reach("vdd", below.strips[0][0], below.strips[-1][2])
        else:
            c1.stub({"A": "tp6", "B": "tp7"}[kind], *_top(below.source[0]))
            c2.stub({"A": "bp", "B": "sp"}[kind], *_bottom(below.drain[0]))
    _row_implant(cell, [xminvp, xmoffp] + upper, "psdm")
    _row_implant(cell, lower, "psdm")
    bp_bar = _join_gates(cell, upper[1:-1])
    c1.stub("bp", snap(center(upper[1].gate)[0]), center(bp_bar)[1])
    ap_bar = _join_gates(cell, lower[2:-1])
    c1.stub("ap", snap(center(lower[9].gate)[0]), center(ap_bar)[1])
    n_ring_right = snap(slot_p + len(order) * COLUMN + 0.2)

    # n ring; its top side lies under the vdd rail
    n_ring, n_sides = guard_ring(cell, (x_in, y_nin, n_ring_right, n_ring_top), "n")
    strap(cell, top_sources, n_sides[1][1], n_sides[1][3])
    c2.reach("vdd", x_in, n_ring_right)
    width = snap(n_ring[2] + EDGE)
    height = snap(n_ring[3] + RAIL - TAP_WIDTH - 0.09)
    _supply_rails(cell, width, height)

    # lanes; ib and en start at their bottom-edge pins
    for net in ("ib", "en"):
        x = lane_x[net]
        pin(cell, "met2", net, (x - 0.3, 0, x + 0.3, 0.6))
    _lane(cell, lane_x["ib"], "ib", [resistor_channel, cn2], y0=0)
    _lane(cell, lane_x["en"], "en", [cn2, c1], y0=0)
    _lane(cell, lane_x["bp"], "bp", [resistor_channel, c1, c2])
    # The clamp's xrc runs as one straight 30 um resistor outside the rings along the left
    # edge: the kit's model adds an end resistance to every instance, so pieces in series
    # would read about 5 % high once extracted. Its bottom head sits on the vss rail and its
    # top head meets the scl lane on met1 over the p ring.
    link_y = middle.y["out"]
    clamp_x = snap(ring_x0 - 1.45)
    ((rc_low, rc_high),) = res_high_po_0p35(cell, clamp_x, snap(link_y - 31.5 - 2.16), 30)
    rect(cell, "met1", (rc_low[0], 0, rc_low[2], rc_low[3]))
    half = CHANNEL_TRACK / 2
    rect(cell, "met1", (rc_high[0], link_y - half, lane_x["scl"] + 0.2, link_y + half))
    _via(cell, lane_x["scl"], link_y)
    scl = _lane(cell, lane_x["scl"], "scl", [cn2])
    rect(cell, "met2", (scl[0], scl[1], scl[2], link_y + 0.16))
    _lane(cell, lane_x["bn"], "bn", [cn1, cn2])
    _lane(cell, lane_x["ap"], "ap", [cn2, c1])
    _lane(cell, lane_x["enb"], "enb", [cn1, cn2, c1])
    _lane(cell, lane_x["vcl"], "vcl", [cn2, c1])

    # pump inputs enter at their tracks over the rings' left sides
    bridge_x = snap(x_in + 0.35)
    for channel, nets in ((cn2, ("snkp", "snkn")), (c2, ("srcp", "srcn"))):
        for net in nets:
            _input(cell, net, channel.y[net], bridge_x)
            channel.reach(net, bridge_x)

    # reservoirs: csp (sp to vdd) under the middle channel, cdump (dump to vss) below it;
    # csp is centred on the column grid for sp to come down between the cascodes' drain stubs
    mim_x = snap(p_ring[2] + 2.6)
    sp_x = snap(slot_p + COLUMN * round((mim_x + 5.35 - slot_p) / COLUMN) + 0.08)
    csp = mim_cap(cell, sp_x - 4.35, middle.bottom - 2.0 - 8.7 - 0.3, 8.7, "right", "top")
    cdump_y = snap(csp["box"][1] - 1.6 - 10.0)
    cdump = mim_cap(cell, mim_x, cdump_y, 10.0, "bottom", "left")
    c2.reach("sp", sp_x)
    _via(cell, sp_x, c2.y["sp"])
    rect(cell, "met2", (sp_x - STUB / 2, csp["top"][1], sp_x + STUB / 2, c2.y["sp"] + 0.16))
    vdd_x = center(csp["bottom"])[0]
    _via(cell, vdd_x, center(n_sides[0])[1])
    rect(cell, "met2", (vdd_x - 0.3, csp["bottom"][1], vdd_x + 0.3, n_sides[0][3]))
    dump_x = center(cdump["top"])[0]
    middle.reach("dump", dump_x)
    _via(cell, dump_x, middle.y["dump"])
    rect(cell, "met2", (dump_x - STUB / 2, cdump["top"][1], dump_x + STUB / 2, middle.y["dump"] + 0.16))
    vss_x = center(cdump["bottom"])[0]
    _via(cell, vss_x, 0.75)
    rect(cell, "met2", (vss_x - 0.5, 0.5, vss_x + 0.5, cdump["bottom"][3]))

    # out and dump leave on the right edge
    for net in ("out", "dump"):
        y = middle.y[net]
        middle.reach(net, width - 0.6)
        _via(cell, width - 0.4, y)
        pin(cell, "met2", net, (width - 0.6, y - 0.3, width, y + 0.3))

    for channel in (resistor_channel, cn1, cn2, middle, c1, c2):
        channel.draw()
    return cell


# Op amp
def _clear_x(x, taken, gap=0.45, step=0.05):
    """The x nearest to x that keeps gap from every stub in taken."""
    for offset in range(0, 200):
        for candidate in (x + offset * step, x - offset * step):
            if all(abs(candidate - other) >= gap for other in taken):
                return snap(candidate)
    raise ValueError(f"no free stub position near {x}")


def draw_opamp(lib):
    cell = lib.new_cell("opamp")
    nfet, plvt = "nfet_01v8", "pfet_01v8_lvt"

    # Floorplan: the output stage's pfets with the lvt mirror in one row under the vdd rail,
    # the nfet sinks and the bias mirror in one row over the vss rail, and between them the
    # Miller capacitor with its zero resistor on the left and the native pair on the right,
    # where inp, inn and out reach the right edge in a few um.
    nrow_bottom = RAIL + 0.4
    nrow_top = nrow_bottom + 4.0
    n_ring_top = nrow_top + 0.48 + 0.3
    lower = Channel(cell, n_ring_top + TAP_WIDTH + 0.3, ["ib", "tail", "out"])
    middle_bottom = lower.top + 0.35
    cap_size = 17.0
    cap_y = middle_bottom + MIM_MARGIN + 0.1
    upper = Channel(cell, cap_y + cap_size + MIM_MARGIN + 0.4, ["out", "n2", "n1"])
    p_ring_bottom = upper.top + 0.3
    prow_bottom = p_ring_bottom + TAP_WIDTH + 0.2 + 0.48
    prow_top = prow_bottom + 8.0

    # pfet row: sixteen xmp3 units of two W 8 fingers, eight each side of the mirror, whose
    # W 8 halves read ABBA in the middle of the row; xmp1, xmp2 and the output units share
    # one centroid, and a dummy closes each end
    x = EDGE + TAP_WIDTH + 0.4
    row = []
    for kind in "D" + "O" * 8 + "ABBA" + "O" * 8 + "D":
        nf = 2 if kind == "O" else 1
        device = mos(cell, plvt, 8, 0.75, nf=nf, x=x, y=prow_bottom, gate="bottom")
        row.append((kind, device))
        x += device.diff[2] - device.diff[0] + 0.4
    devices = [device for kind, device in row]
    _row_implant(cell, devices, "psdm")
    rect(cell, "lvtn", grow(union(*(device.diff for device in devices)), 0.18))
    p_right = snap(x - 0.4 + 0.5)
    width = snap(p_right + TAP_WIDTH + EDGE)

    taken = []
    sources = []
    for kind, device in row:
        if kind == "D":
            _tie_dummy(cell, device)
            sources += device.strips
            continue
        sources += device.source
        net = {"O": "out", "A": "n1", "B": "n2"}[kind]
        for drain in device.drain:
            upper.stub(net, *_bottom(drain))
            taken.append(center(drain)[0])
    groups = [[d for k, d in row[1:9]], [d for k, d in row[9:13]], [d for k, d in row[13:21]]]
    for group, net in zip(groups, ("n2", "n1", "n2")):
        bar = _join_gates(cell, group)
        middle_poly = group[len(group) // 2].poly[0]
        xg = _clear_x((middle_poly[0] + middle_poly[2]) / 2, taken)
        upper.stub(net, xg, center(bar)[1])
        taken.append(xg)

    p_box = (EDGE + TAP_WIDTH, p_ring_bottom + TAP_WIDTH, p_right, prow_top + 0.4)
    p_ring, p_sides = guard_ring(cell, p_box, "n")
    strap(cell, sources, p_sides[1][1], p_sides[1][3])
    height = snap(p_ring[3] + RAIL - TAP_WIDTH - 0.09)
    _supply_rails(cell, width, height)

    # native pair at the right edge
    pair_box = native_pair(gdstk.Cell("scratch"), 0, 0)["box"]
    pair_x = snap(width - EDGE - pair_box[2])
    pair = native_pair(cell, pair_x, middle_bottom)
    ring = pair["box"]
    exit_x = snap(ring[2] - TAP_WIDTH - 0.5)
    for net in ("inp", "inn"):
        bus = pair[net]
        y = center(bus)[1]
        rect(cell, "met1", (bus[0], bus[1], exit_x + 0.2, bus[3]))
        _via(cell, exit_x, y)
        rect(cell, "met2", (exit_x - 0.13, y - 0.13, width, y + 0.13))
        pin(cell, "met2", net, (width - 0.6, y - 0.275, width, y + 0.275))

    # pair outputs up to their tracks, clear of the pfets' stubs
    n1_pad = pair["n1"]
    n1_x = _clear_x(center(n1_pad)[0], taken)
    rect(cell, "met1", (min(n1_x, n1_pad[0]) - 0.15, n1_pad[1], max(n1_x, n1_pad[2]) + 0.15, n1_pad[3]))
    upper.stub("n1", n1_x, center(n1_pad)[1])
    taken.append(n1_x)
    n2_bar = pair["n2"]
    n2_x = _clear_x(n2_bar[2] - 1.0, taken)
    upper.stub("n2", n2_x, center(n2_bar)[1])
    taken.append(n2_x)

    # Miller capacitor, bottom plate (out) on its left side, top plate (cz) landing on the right
    cap_x = EDGE + TAP_WIDTH + MIM_MARGIN + MIM_CONTACT + 0.2
    cc = mim_cap(cell, cap_x, cap_y, cap_size, "left", "right")
    out_x = center(cc["bottom"])[0]
    lower.reach("out", out_x)
    upper.reach("out", out_x)
    _via(cell, out_x, lower.y["out"])
    _via(cell, out_x, upper.y["out"])
    rect(cell, "met2", (cc["bottom"][0], lower.y["out"] - 0.16, cc["bottom"][2], upper.y["out"] + 0.16))

    # zero resistor between the landing and the pair; its top head is n2
    landing = cc["top"]
    rz_x = _clear_x(landing[2] + 1.3, taken, gap=0.6)
    ((rz_low, rz_high),) = res_high_po_0p35(cell, rz_x, center(landing)[1] - 1.0, 1.9)
    rect(cell, "met2", (landing[0], landing[1], center(rz_low)[0] + 0.13, landing[3]))
    _via(cell, center(rz_low)[0], center(landing)[1])
    upper.stub("n2", *_top(rz_high))

    # nfet row: xmd and xmt in the middle under the pair's tail, four xmn3 each side
    order = "D" + "S" * 4 + "TM" + "S" * 4 + "D"
    n_x0 = snap(pair_x + 1.0)
    pitch = 2.02
    nrow = []
    for index, kind in enumerate(order):
        device = mos(cell, nfet, 4, 1, x=n_x0 + index * pitch, y=nrow_bottom)
        nrow.append((kind, device))
    _row_implant(cell, [device for kind, device in nrow], "nsdm")
    n_sources = []
    for kind, device in nrow:
        if kind == "D":
            _tie_dummy(cell, device)
            n_sources += device.strips
            continue
        n_sources += device.source
        if kind == "M":
            _gate_to_drain(cell, device)
        else:
            lower.stub("out" if kind == "S" else "tail", *_top(device.drain[0]))
    ib_bar = _join_gates(cell, [device for kind, device in nrow[1:-1]])
    xmd = nrow[order.index("M")][1]
    xmt = nrow[order.index("T")][1]
    lower.stub("ib", snap(center(xmd.gate)[0]), center(ib_bar)[1])
    n_box = (n_x0 - 0.6, RAIL, snap(n_x0 + len(order) * pitch + 0.1), n_ring_top)
    n_ring, n_sides = guard_ring(cell, n_box, "p")
    strap(cell, n_sources, n_sides[0][1], n_sides[0][3])

    lower.stub("tail", center(xmt.drain[0])[0], center(pair["tail"])[1])

    # ib from its bottom-edge pin, left of the nfet ring
    ib_x = snap(n_ring[0] - 0.8)
    pin(cell, "met2", "ib", (ib_x - 0.3, 0, ib_x + 0.3, 0.6))
    _lane(cell, ib_x, "ib", [lower], y0=0)

    # out leaves on the right edge from its upper track
    upper.reach("out", width - 0.6)
    _via(cell, width - 0.4, upper.y["out"])
    pin(cell, "met2", "out", (width - 0.6, upper.y["out"] - 0.3, width, upper.y["out"] + 0.3))

    for channel in (lower, upper):
        channel.draw()
    return cell


# Top cell

LABEL_LAYERS = {(68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4"}
STRAP_WIDTH = 2.5
STRAP_GAP = 1.0
TIE_WIDTH = 2.0
BIAS_ZONE = 2.0
GAP_ROUTE = 8.0
GAP_PUMP = 5.0
GAP_BUFFERS = 3.0
ROUTE_WIDTH = 0.3
ROUTE_PITCH = 1.0


def ports(cell):
    """Port boxes of a block by name, in the block's own um: the smallest shape under each label."""
    found = {}
    for text in cell.labels:
        layer = LABEL_LAYERS.get((text.layer, text.texttype))
        if layer is None:
            continue
        number, datatype = LAYER[layer]
        best = None
        for polygon in cell.get_polygons(layer=number, datatype=datatype):
            if polygon.contain(text.origin):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                if best is None or (x1 - x0) * (y1 - y0) < (best[2] - best[0]) * (best[3] - best[1]):
                    best = (x0, y0, x1, y1)
        if best is not None and text.text not in found:
            found[text.text] = (layer, best)
    return found


class Placed:
    """A block placed in the top cell at (x, y), optionally mirrored left to right, with its size
    and port boxes in the top's um."""

    def __init__(self, top, cell, x, y, mirror=False):
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.cell, self.x, self.y = cell, snap(x), snap(y)
        self.width, self.height = snap(x1), snap(y1)
        if mirror:
            top.add(gdstk.Reference(cell, (self.x + self.width, self.y), rotation=math.pi, x_reflection=True))
            flip = lambda b: (self.x + self.width - b[2], b[1] + self.y, self.x + self.width - b[0], b[3] + self.y)
        else:
            top.add(gdstk.Reference(cell, (self.x, self.y)))
            flip = lambda b: (b[0] + self.x, b[1] + self.y, b[2] + self.x, b[3] + self.y)
        self.ports = {name: (layer, flip(b)) for name, (layer, b) in ports(cell).items()}

    def at(self, name):
        return center(self.ports[name][1])

    @property
    def box(self):
        return (self.x, self.y, self.x + self.width, self.y + self.height)


def _via2(cell, x, y):
    """via2 at a bend: wide on met2 for the horizontal run, tall on met3 for the vertical one."""
    rect(cell, "via2", (x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    rect(cell, "met2", (x - 0.185, y - 0.15, x + 0.185, y + 0.15))
    rect(cell, "met3", (x - 0.165, y - 0.365, x + 0.165, y + 0.365))


class Router:
    """Wires between blocks: horizontal runs on met2, vertical runs on met3, a via2 at each bend.
    Every shape is kept with its net, so that a short or a spacing fault between two nets stops
    the script before the checks do."""

    def __init__(self, cell):
        self.cell, self.shapes = cell, []

    def add(self, net, layer, box):
        box = rect(self.cell, layer, box)
        self.shapes.append((net, layer, box))

    def route(self, net, points):
        half = ROUTE_WIDTH / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if ya == yb:
                self.add(net, "met2", (min(xa, xb) - half, ya - half, max(xa, xb) + half, ya + half))
            elif xa == xb:
                self.add(net, "met3", (xa - half, min(ya, yb) - half, xa + half, max(ya, yb) + half))
            else:
                raise ValueError(f"{net}: route {points} is not Manhattan")
        kinds = ["h" if ya == yb else "v" for (_, ya), (_, yb) in zip(points, points[1:])]
        for k, (x, y) in enumerate(points):
            before = kinds[k - 1] if k > 0 else "h"
            after = kinds[k] if k < len(kinds) else "h"
            if "v" in (before, after):
                _via2(self.cell, x, y)
                self.shapes.append((net, "met2", (x - 0.185, y - 0.15, x + 0.185, y + 0.15)))
                self.shapes.append((net, "met3", (x - 0.165, y - 0.365, x + 0.165, y + 0.365)))

    def check(self):
        space = {"met1": 0.28, "met2": 0.14, "met3": 0.3}
        for k, (net_a, layer_a, a) in enumerate(self.shapes):
            for net_b, layer_b, b in self.shapes[k + 1:]:
                if layer_a != layer_b or net_a == net_b:
                    continue
                gap = space[layer_a]
                if a[0] - gap < b[2] and b[0] - gap < a[2] and a[1] - gap < b[3] and b[1] - gap < a[3]:
                    raise ValueError(f"top: {net_a} and {net_b} meet on {layer_a} at {a} and {b}")


def draw_pfdcp(lib, pfd, cmlbuf_p, cmlbuf_n, cp, opamp):
    """Top cell: the detector, the two CML buffers stacked, the pump and its op amp, left to right."""
    top = lib.new_cell("pfdcp")
    router = Router(top)
    size = {cell.name: cell.bounding_box()[1] for cell in (pfd, cmlbuf_p, cmlbuf_n, cp, opamp)}

    # floorplan: left to right so that vctrl and dump leave far from the detector and buffers
    x_buffers = size["pfd"][0] + GAP_ROUTE
    x_cp = x_buffers + max(size["cmlbuf_p"][0], size["cmlbuf_n"][0]) + GAP_ROUTE
    x_opamp = x_cp + size["cp"][0] + GAP_PUMP
    # cmlbuf_n sits on top, next to the pump's sourcing inputs, because its loads are twice
    # cmlbuf_p's and the sourcing edges are the ones that wiring slows
    bufp = Placed(top, cmlbuf_p, x_buffers, 0)
    bufn = Placed(top, cmlbuf_n, x_buffers, size["cmlbuf_p"][1] + GAP_BUFFERS)
    lower, upper = bufp, bufn
    pump = Placed(top, cp, x_cp, 0)
    # the op amp's vctrl and dump side faces the pump across a short gap, mirrored if need be
    amp_ports = ports(opamp)
    amp = Placed(top, opamp, x_opamp, 0, mirror=center(amp_ports["inp"][1])[0] > size["opamp"][0] / 2)

    # the detector sits midway, so the up and down wires to the buffers are equally long
    probe = ports(pfd)
    pins_pfd = (center(probe["up"][1])[1] + center(probe["upb"][1])[1] + center(probe["dn"][1])[1]
                + center(probe["dnb"][1])[1]) / 4
    pins_buf = (bufp.at("inp")[1] + bufp.at("inn")[1] + bufn.at("inp")[1] + bufn.at("inn")[1]) / 4
    det = Placed(top, pfd, 0, max(0.0, pins_buf - pins_pfd))
    blocks = [det, bufp, bufn, pump, amp]
    width = amp.x + amp.width

    # detector to buffers: a met3 lane each in the gap, met2 runs into the pins
    # A true output and its complement switch against each other, so their lanes are kept
    # three pitches apart. The up lanes run below the detector's outputs and the down lanes
    # above, so the two pairs can share lane positions.
    for a, b, pin_a, pin_b, k in ((det, bufp, "up", "inp", 0), (det, bufp, "upb", "inn", 3),
                                  (det, bufn, "dnb", "inn", 0), (det, bufn, "dn", "inp", 3)):
        (xa, ya), (xb, yb), lane = a.at(pin_a), b.at(pin_b), snap(det.width + 1.0 + ROUTE_PITCH * k)
        router.route(pin_a, [(xa, ya), (lane, ya), (lane, yb), (xb, yb)])

    # buffers to pump
    lanes = iter(bufn.x + max(bufp.width, bufn.width) + 3.0 + ROUTE_PITCH * k for k in range(6))
    for a, b, pin_a, pin_b in ((bufp, pump, "outp", "snkp"), (bufp, pump, "outn", "snkn"),
                               (bufn, pump, "outp", "srcp"), (bufn, pump, "outn", "srcn")):
        (xa, ya), (xb, yb), lane = a.at(pin_a), b.at(pin_b), snap(next(lanes))
        router.route(pin_b, [(xa, ya), (lane, ya), (lane, yb), (xb, yb)])

    # pump to op amp: vctrl and dump stay in the short gap between them
    vctrl_lane, dump_lane = snap(pump.x + pump.width + 2.0), snap(pump.x + pump.width + 3.0)
    for net, pin_a, targets, lane in (("vctrl", "out", ["inp"], vctrl_lane), ("dump", "dump", ["inn", "out"], dump_lane)):
        xa, ya = pump.at(pin_a)
        for target in targets:
            xb, yb = amp.at(target)
            router.route(net, [(xa, ya), (lane, ya), (lane, yb), (xb, yb)])

    # supplies: straps along the bottom and top, tied to every block's rails by narrow met1 so that
    # no merged shape grows past 3 um, where met1 needs 0.28 um to the blocks' own wiring
    high = max(b.y + b.height for b in blocks) + STRAP_GAP
    vctrl_pin = (vctrl_lane - 0.3, high + STRAP_WIDTH - 0.6, vctrl_lane + 0.3, high + STRAP_WIDTH)
    router.add("vctrl", "met3", (vctrl_lane - ROUTE_WIDTH / 2, pump.at("out")[1], vctrl_lane + ROUTE_WIDTH / 2,
                                 high + STRAP_WIDTH))
    vss = rect(top, "met1", (0, -STRAP_GAP - STRAP_WIDTH, width, -STRAP_GAP))
    vdd = rect(top, "met1", (0, high, width, high + STRAP_WIDTH))
    for block in blocks:
        for x0 in (block.x + 1.0, block.x + block.width - 1.0 - TIE_WIDTH):
            if block is not upper:
                rect(top, "met1", (x0, -STRAP_GAP, x0 + TIE_WIDTH, block.y + 1.0))
            if block is not lower:
                rect(top, "met1", (x0, block.y + block.height - 1.0, x0 + TIE_WIDTH, high))
    # the stacked buffers reach their outer rails through the gaps beside them
    rect(top, "met1", (upper.x - 2.5, upper.y, upper.x, upper.y + RAIL))
    rect(top, "met1", (upper.x - 2.5, -STRAP_GAP, upper.x - 1.0, upper.y + RAIL))
    right = bufn.x + max(bufp.width, bufn.width)
    rect(top, "met1", (right, lower.y + lower.height - RAIL, right + 2.5, lower.y + lower.height))
    rect(top, "met1", (right + 1.0, lower.y + lower.height - RAIL, right + 2.5, high))

    # bias and enable: down through the vss strap to pins on the bottom edge
    bottom = -STRAP_GAP - STRAP_WIDTH - BIAS_ZONE
    for block, name, net in ((pump, "ib", "ib_cp"), (pump, "en", "en"), (amp, "ib", "ib_op"), (lower, "ib", "ib_cml")):
        x, _ = block.at(name)
        box = block.ports[name][1]
        router.add(net, "met2", (x - 0.25, bottom, x + 0.25, box[3]))
        pin(top, "met2", net, (x - 0.3, bottom, x + 0.3, bottom + 0.6))
    # the upper buffer's bias drops into the gap between the buffers and down the left lane
    x, _ = upper.at("ib")
    y_gap = snap(lower.y + lower.height + GAP_BUFFERS / 2)
    lane = snap(det.width + 1.0 + ROUTE_PITCH * 4)
    x_low, _ = lower.at("ib")
    router.add("ib_cml", "met2", (x - 0.15, y_gap - 0.15, x + 0.15, upper.ports["ib"][1][3]))
    router.route("ib_cml", [(x, y_gap), (lane, y_gap), (lane, bottom + 1.2), (x_low, bottom + 1.2)])

    # ports of the cell
    for name in ("ref", "div"):
        layer, box = det.ports[name]
        pin(top, layer, name, box)
    pin(top, "met3", "vctrl", vctrl_pin)
    pin(top, "met1", "vss", vss)
    pin(top, "met1", "vdd", vdd)
    router.check()
    return top


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/gds/pfdcp.gds")
    lib = gdstk.Library("pfdcp", unit=1e-6, precision=1e-9)
    cell = draw_pfdcp(lib, draw_pfd(lib), draw_cmlbuf_p(lib), draw_cmlbuf_n(lib), draw_cp(lib), draw_opamp(lib))
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{out}: pfdcp {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main(sys.argv)
