#!/usr/bin/env python3
import importlib.util
import math
from pathlib import Path

import klayout.db as db

from current_paths import Checkpoints, sidecar_for

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "layout" / "vco_core.gds"

# SIZES FROM THE SCHEMATIC'S GENERATOR
_spec = importlib.util.spec_from_file_location("vco_core_sizes", ROOT / "cells" / "vco_core.py")
SIZES = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(SIZES)

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "rpm": (86, 20),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "boundary": (235, 4),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
CUTS = [  # name, size, space, enclosure
    ("mcon", 0.17, 0.19, 0.06), ("via1", 0.15, 0.17, 0.085), ("via2", 0.20, 0.20, 0.09),
    ("via3", 0.20, 0.20, 0.09), ("via4", 0.80, 0.80, 0.31),
]

# PLACEMENT
BANK_PITCH = 8.0            # capm.11 in Magic's rules keeps unrelated met3 1.34 um from a MIM
INVERTER_PITCH = 1.8        # met1 of one copy's output to the next copy's gate contact
CODE_Y = -3.0               # first code line, then 0.6 um a bit downward
BIAS_Y = 25.2               # first bias line above the bank, mirrored below
VSS_Y = -6.2
BUS_Y = 3.195               # tank bus on met4 over the bank's top plates, mirrored for tn
BUS_WIDTH = 4.91            # the bus's met4 and met5, wider than a 4.5 um unit for less series resistance
VARACTOR_ROW = 42           # gate fingers in one row, five rows a side
VARACTOR_BASE = 0.7         # first channel's lower edge, clear of the well tap on the axis
CHANNEL = 0.7               # gate line channel between varactor rows
STACK_WIDTH = 1.0           # via stacks from the gate lines to the met4 plate
STACK_PITCH = 2.4           # a stack and a vtune bus
PLATE_GAP = 0.8             # tp and tn met5 plates clear the axis by half of met5's spacing

# The core draws at most 12 mA, at the fast corner, and each half carries half of it.
CORE_MA = 12.0
HEADER_ROWS = 2
TAIL_WIDTH = 5.73           # res_high_po_5p73
BIAS_WIDTH = 0.35           # res_high_po_0p35


def snap(value):
    return round(value * 200) / 200  # 5 nm grid


class Pen:
    """Draws in local coordinates, moved by (ox, oy) and mirrored in y when sy is -1."""

    def __init__(self, cell, layout, ox=0.0, oy=0.0, sy=1):
        self.cell, self.layout, self.ox, self.oy, self.sy = cell, layout, ox, oy, sy

    def at(self, dx, dy=0.0, flip=False):
        return Pen(self.cell, self.layout, self.ox + dx, self.oy + self.sy * dy, -self.sy if flip else self.sy)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def point(self, x, y):
        return self.ox + x, self.oy + self.sy * y

    def box(self, x1, y1, x2, y2):
        (ax, ay), (bx, by) = self.point(x1, y1), self.point(x2, y2)
        return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)

    def rect(self, name, x1, y1, x2, y2):
        ya, yb = self.oy + self.sy * y1, self.oy + self.sy * y2
        box = db.DBox(snap(self.ox + min(x1, x2)), snap(min(ya, yb)), snap(self.ox + max(x1, x2)), snap(max(ya, yb)))
        self.cell.shapes(self.layer(name)).insert(box)

    def cuts(self, name, x1, y1, x2, y2, size, space):
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        nx = int((x2 - x1 + space + 1e-6) // (size + space))
        ny = int((y2 - y1 + space + 1e-6) // (size + space))
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {name} in {x2 - x1:.3f} x {y2 - y1:.3f} um at ({self.ox + x1:.3f}, {self.oy + self.sy * y1:.3f})")
        sx = snap((x1 + x2 - nx * size - (nx - 1) * space) / 2)
        sy = snap((y1 + y2 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (size + space), sy + j * (size + space)
                self.rect(name, x, y, x + size, y + size)

    def via(self, x1, y1, x2, y2, low, high):
        """Metal pads from level low to high (li = 0, met5 = 5) on one box, with every cut between."""
        for level in range(low, high + 1):
            self.rect(METALS[level], x1, y1, x2, y2)
        for level in range(low, high):
            name, size, space, enclosure = CUTS[level]
            self.cuts(name, min(x1, x2) + enclosure, min(y1, y2) + enclosure,
                      max(x1, x2) - enclosure, max(y1, y2) - enclosure, size, space)

    def label(self, level, text, x1, y1, x2, y2):
        name = METALS[level]
        number = LAYERS[name][0]
        ya, yb = self.oy + self.sy * y1, self.oy + self.sy * y2
        box = db.DBox(snap(self.ox + x1), snap(min(ya, yb)), snap(self.ox + x2), snap(max(ya, yb)))
        self.cell.shapes(self.layout.layer(number, 16)).insert(box)
        self.cell.shapes(self.layout.layer(number, 5)).insert(db.DText(text, db.DTrans(box.center().x, box.center().y)))


# DEVICES

def mos(pen, x0, y0, finger, length, nf, implant):
    """Diffusion with nf fingers' worth of contacted columns; returns column centres and gate left edges."""
    pitch = length + 0.33
    width = nf * pitch + 0.29
    pen.rect("diff", x0, y0, x0 + width, y0 + finger)
    pen.rect(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + finger + 0.125)
    columns = [x0 + 0.145 + k * pitch for k in range(nf + 1)]
    gates = [x0 + 0.31 + k * pitch for k in range(nf)]
    for x in columns:
        pen.cuts("licon", x - 0.085, y0 + 0.1, x + 0.085, y0 + finger - 0.1, 0.17, 0.17)
        pen.rect("li", x - 0.085, y0, x + 0.085, y0 + finger)
        pen.cuts("mcon", x - 0.085, y0 + 0.06, x + 0.085, y0 + finger - 0.06, 0.17, 0.19)
        pen.rect("met1", x - 0.13, y0, x + 0.13, y0 + finger)
    return columns, gates, width


def gate_bar(pen, gates, length, y0, finger, grow="both"):
    """Poly fingers joined by a contacted bar above the diffusion; returns the bar's x span."""
    x1, x2 = gates[0], gates[-1] + length
    short = max(0.0, 0.44 - (x2 - x1))
    if grow == "left":
        x1 -= short
    elif grow == "right":
        x2 += short
    else:
        x1, x2 = x1 - short / 2, x2 + short / 2
    top = y0 + finger
    for g in gates:
        pen.rect("poly", g, y0 - 0.155, g + length, top + 0.485)
    pen.rect("poly", x1, top + 0.155, x2, top + 0.485)
    pen.rect("npc", x1 - 0.1, top + 0.135, x2 + 0.1, top + 0.505)
    pen.cuts("licon", x1 + 0.08, top + 0.235, x2 - 0.08, top + 0.405, 0.17, 0.17)
    pen.rect("li", x1, top + 0.235, x2, top + 0.405)
    pen.cuts("mcon", x1 + 0.08, top + 0.235, x2 - 0.08, top + 0.405, 0.17, 0.19)
    pen.rect("met1", x1, top + 0.205, x2, top + 0.605)
    return x1, x2


def strap(pen, columns, picked, y1, y2, x1, x2):
    """Horizontal met2 strap over a diffusion, tied to the picked columns by via1."""
    pen.rect("met2", x1, y1, x2, y2)
    for k in picked:
        x = columns[k]
        pen.cuts("via1", x - 0.075, y1 + 0.085, x + 0.075, y2 - 0.085, 0.15, 0.17)


def tap(pen, x1, y1, x2, y2, kind, trim=0.0):
    """Substrate or well tap with li and met1; trim keeps the cuts clear of a crossing strip."""
    pen.rect("tap", x1, y1, x2, y2)
    pen.rect("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    pen.rect("li", x1, y1, x2, y2)
    pen.rect("met1", x1, y1, x2, y2)
    horizontal = (x2 - x1) > (y2 - y1)
    ax1, ax2 = (x1 + trim, x2 - trim) if horizontal else (x1, x2)
    ay1, ay2 = (y1, y2) if horizontal else (y1 + trim, y2 - trim)
    pen.cuts("licon", ax1 + 0.1, ay1 + 0.12, ax2 - 0.1, ay2 - 0.12, 0.17, 0.17)
    pen.cuts("mcon", ax1 + 0.1, ay1 + 0.1, ax2 - 0.1, ay2 - 0.1, 0.17, 0.19)


def ring(pen, x1, y1, x2, y2, kind, width=0.45):
    """Tap ring whose inner edge is the box given."""
    tap(pen, x1 - width, y2, x2 + width, y2 + width, kind)
    tap(pen, x1 - width, y1 - width, x2 + width, y1, kind)
    tap(pen, x1 - width, y1, x1, y2, kind, trim=0.3)
    tap(pen, x2, y1, x2 + width, y2, kind, trim=0.3)


def resistor(pen, x, y0, width, length):
    """res_high_po leg centred on x from y0 upward; returns the two heads' met1 y spans."""
    top = y0 + length + 4.16
    rpm_half = max(width / 2 + 0.2, 0.635)
    pen.rect("poly", x - width / 2, y0, x + width / 2, top)
    pen.rect("rpm", x - rpm_half, y0 - 0.2, x + rpm_half, top + 0.2)
    pen.rect("psdm", x - width / 2 - 0.11, y0 - 0.11, x + width / 2 + 0.11, top + 0.11)
    pen.rect("npc", x - width / 2 - 0.095, y0 - 0.095, x + width / 2 + 0.095, top + 0.095)
    pen.rect("polyres", x - width / 2, y0 + 2.08, x + width / 2, y0 + 2.08 + length)
    if width < 1:
        slots = [x - 0.095]
    else:
        count = int((width - 0.57 + 0.52) // 0.71)
        start = x - (count * 0.19 + (count - 1) * 0.52) / 2
        slots = [start + k * 0.71 for k in range(count)]
    heads = []
    for h1 in (y0 + 0.08, top - 2.08):
        for s in slots:
            pen.rect("licon", s, h1, s + 0.19, h1 + 2.0)
        pen.rect("li", x - width / 2, h1 - 0.08, x + width / 2, h1 + 2.08)
        pen.cuts("mcon", x - width / 2 + 0.005, h1 + 0.01, x + width / 2 - 0.005, h1 + 1.99, 0.17, 0.19)
        m1 = max(width / 2 - 0.02, 0.16)
        pen.rect("met1", x - m1, h1 - 0.055, x + m1, h1 + 2.05)
        heads.append((h1 - 0.055, h1 + 2.05))
    return heads


def mim(pen, x, y0, side, length=None):
    """cap_mim_m3_1 centred on x from y0 upward, top plate on met4; returns the met4 plate."""
    length = side if length is None else length
    pen.rect("capm", x - side / 2, y0, x + side / 2, y0 + length)
    pen.rect("met3", x - side / 2 - 0.14, y0 - 0.14, x + side / 2 + 0.14, y0 + length + 0.14)
    plate = (x - side / 2 + 0.195, y0 + 0.195, x + side / 2 - 0.195, y0 + length - 0.195)
    pen.rect("met4", *plate)
    pen.cuts("via3", plate[0] + 0.2, plate[1] + 0.2, plate[2] - 0.2, plate[3] - 0.2, 0.2, 0.2)
    return plate


# BLOCKS

def bank_unit(pen, xc, bit, dummy):
    """One unit cell: tp MIM over the switch over the tn MIM (mirrored), with its two bias legs."""
    finger = SIZES.SWITCH_W / SIZES.SWITCH_NF
    width = SIZES.SWITCH_NF * 0.48 + 0.29
    x0 = xc - width / 2
    columns, gates, _ = mos(pen, x0, -finger / 2, finger, 0.15, SIZES.SWITCH_NF, "nsdm")
    flipped = pen.at(0, 0, flip=True)
    bar = gate_bar(flipped, gates, 0.15, -finger / 2, finger)
    drains = range(0, SIZES.SWITCH_NF + 1, 2)
    sources = range(1, SIZES.SWITCH_NF + 1, 2)
    res_x = xc + 2.6
    strap_end = res_x + 0.3

    # substrate tap beside the switch, run down to the vss rail
    tap(pen, xc - 2.725, -finger / 2 - 0.5, xc - 2.275, finger / 2 + 0.5, "p")
    pen.rect("met1", xc - 2.725, VSS_Y, xc - 2.275, -finger / 2)

    for half, picked in ((pen, drains), (flipped, sources)):
        strap(half, columns, picked, 0.3, finger / 2 - 0.3, xc - 2.7 if dummy else x0, strap_end)
        mim(half, xc, 3.0, SIZES.UNIT_MIM)
        legs = resistor(half, res_x, 0.4, BIAS_WIDTH, SIZES.BIAS_L)
        half.cuts("via1", res_x - 0.075, 0.51, res_x + 0.075, finger / 2 - 0.385, 0.15, 0.17)
        if dummy:
            # plates shorted to the bus, switch and legs to vss, so that the dummy drops out of the match
            half.rect("met3", xc - SIZES.UNIT_MIM / 2 - 0.14, 0.3, xc + SIZES.UNIT_MIM / 2 + 0.14, 3.0)
            half.via(xc - 2.4, 0.6, xc - 1.4, 2.2, 3, 4)
            half.rect("met4", xc - 2.4, 0.6, xc - 1.4, 3.5)
            half.cuts("via1", xc - 2.65, 0.385, xc - 2.35, finger / 2 - 0.385, 0.15, 0.17)
            half.rect("met1", res_x - 0.16, legs[0][0], res_x + 0.16, legs[1][1])
        else:
            # the tab spans the unit, for a short path from the bottom plate to the switch
            half.rect("met3", xc - 2.4, 0.3, xc + 2.4, 3.0)
            half.cuts("via2", x0 + 0.1, 0.39, xc + 2.2, finger / 2 - 0.39, 0.2, 0.2)
            line = BIAS_Y + 0.6 * bit
            half.rect("met1", res_x - 0.16, legs[1][0], res_x + 0.16, line + 0.3)
            half.cuts("via1", res_x - 0.075, line + 0.075, res_x + 0.075, line + 0.225, 0.15, 0.17)

    pen.rect("rpm", res_x - 0.635, -0.3, res_x + 0.635, 0.3)

    # gate to its code line, or to vss for a dummy
    if dummy:
        pen.rect("met1", xc - 2.725, -finger / 2 - 0.605, bar[0], -finger / 2 - 0.205)
    else:
        line = CODE_Y - 0.6 * bit
        pen.rect("met1", xc - 0.2, line - 0.3, xc + 0.2, -finger / 2 - 0.205)
        pen.cuts("via1", xc - 0.075, line - 0.225, xc + 0.075, line - 0.075, 0.15, 0.17)


def inverter(pen, x0, bit):
    """One copy of a bit inverter on vaon: pfet over nfet with a shared gate, output on a met3 riser to both bias lines."""
    pn, nn = SIZES.INVERTER_P_W, SIZES.INVERTER_N_W
    pcols, gates, _ = mos(pen, x0, 1.0, pn, 0.15, 1, "psdm")
    ncols, _, _ = mos(pen, x0, -1.0 - nn, nn, 0.15, 1, "nsdm")
    g = gates[0]
    pen.rect("poly", g, -1.0 - nn - 0.155, g + 0.15, 1.0 + pn + 0.155)
    pen.rect("poly", x0 - 0.65, -0.2, g + 0.15, 0.2)
    pen.rect("npc", x0 - 0.6, -0.2, x0 - 0.2, 0.2)
    pen.rect("licon", x0 - 0.485, -0.085, x0 - 0.315, 0.085)
    pen.rect("li", x0 - 0.565, -0.2, x0 - 0.235, 0.2)
    pen.rect("mcon", x0 - 0.485, -0.085, x0 - 0.315, 0.085)
    line = CODE_Y - 0.6 * bit
    pen.rect("met1", x0 - 0.6, line - 0.3, x0 - 0.2, 0.2)
    pen.cuts("via1", x0 - 0.475, line - 0.225, x0 - 0.325, line - 0.075, 0.15, 0.17)

    # supplies and the output
    pen.rect("met1", pcols[0] - 0.13, 1.0 + pn, pcols[0] + 0.13, 3.45)
    pen.rect("met1", ncols[0] - 0.13, VSS_Y, ncols[0] + 0.13, -1.0)
    x = pcols[1]
    pen.rect("met1", x - 0.13, -1.0 - nn, x + 0.13, 1.0 + pn)
    pen.cuts("via1", x - 0.075, -0.3, x + 0.075, 0.3, 0.15, 0.17)
    pen.rect("met2", x - 0.25, -0.4, x + 0.25, 0.4)
    pen.cuts("via2", x - 0.1, -0.1, x + 0.1, 0.1, 0.2, 0.2)
    top = BIAS_Y + 0.6 * bit + 0.5
    pen.rect("met3", x - 0.3, -top, x + 0.3, top)
    for sy in (1, -1):
        y = sy * (BIAS_Y + 0.6 * bit)
        pen.cuts("via2", x - 0.1, y + sy * 0.05, x + 0.1, y + sy * 0.25, 0.2, 0.2)


def varactor_half(pen, x0, stacks, buses):
    """Varactor rows of one tank side. Each channel between rows holds one gate line that both
    rows' fingers reach, so every gate is contacted at both ends; a met4 plate over the half ties
    the lines through via stacks, and vtune's met3 buses cross between the stacks."""
    finger = SIZES.VARACTOR_W / SIZES.VARACTOR_NF
    length = SIZES.VARACTOR_L
    rows = SIZES.VARACTOR_FINGERS * SIZES.VARACTOR_NF // VARACTOR_ROW
    pitch = finger + CHANNEL
    base = VARACTOR_BASE
    channels = [base + c * pitch + CHANNEL / 2 for c in range(rows + 1)]  # gate line centres

    # ROWS
    width = 0.0
    straps = []
    for r in range(rows):
        y0 = base + CHANNEL + r * pitch
        columns, gates, width = mos(pen, x0, y0, finger, length, VARACTOR_ROW, "psdm")
        straps.append((y0 + 0.3, y0 + finger - 0.3))
        strap(pen, columns, range(VARACTOR_ROW + 1), y0 + 0.3, y0 + finger - 0.3, x0 - 0.2, x0 + width + 0.2)

    # GATES
    for g in gates:
        pen.rect("poly", g, channels[0] - 0.165, g + length, channels[-1] + 0.165)
        for y in channels:
            xc = g + length / 2
            pen.rect("licon", xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
            pen.rect("li", xc - 0.09, y - 0.165, xc + 0.09, y + 0.165)
            pen.rect("mcon", xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
    for y in channels:
        pen.rect("met1", x0, y - 0.16, x0 + width, y + 0.16)
        pen.rect("npc", x0, y - 0.185, x0 + width, y + 0.185)

    # STACKS TO THE PLATE
    for xs in stacks:
        x1, x2 = xs - STACK_WIDTH / 2, xs + STACK_WIDTH / 2
        for y in channels:
            pen.cuts("via1", x1 + 0.085, y - 0.105, x2 - 0.085, y + 0.105, 0.15, 0.17)
            pen.rect("met2", x1, y - 0.16, x2, y + 0.16)
            pen.cuts("via2", x1 + 0.085, y - 0.12, x2 - 0.085, y + 0.12, 0.2, 0.2)
            pen.rect("met3", x1, y - 0.22, x2, y + 0.22)
            pen.cuts("via3", x1 + 0.09, y - 0.16, x2 - 0.09, y + 0.16, 0.2, 0.2)
    top = channels[-1] + 0.22
    pen.rect("met4", x0, channels[0] - 0.22, x0 + width, top)

    # vtune buses meet each row's strap
    for xb in buses:
        for y1, y2 in straps:
            pen.cuts("via2", xb - 0.31, y1 + 0.09, xb + 0.31, y2 - 0.09, 0.2, 0.2)
    return width, top, straps


def pair_row(pen, x0, pattern):
    """One row of the pair, with a dummy at each end; pattern gives A (drain tp) or B (drain tn) per instance."""
    finger = SIZES.PAIR_W / SIZES.PAIR_NF
    nf = SIZES.PAIR_NF
    count = len(pattern) * nf + 2
    y0 = 1.5
    columns, gates, width = mos(pen, x0, y0, finger, 0.15, count, "psdm")
    top = y0 + finger
    nets = {"cs": [], "tp": [], "tn": []}
    lines = {"tn": (top + 0.9, top + 1.3), "tp": (top + 1.6, top + 2.0)}

    # dummies, gate on their own source
    for g, grow, c in ((gates[0], "left", 0), (gates[-1], "right", count)):
        gate_bar(pen, [g], 0.15, y0, finger, grow)
        x = columns[c]
        pen.rect("met1", x - 0.13, top, x + 0.13, top + 0.3)
    nets["cs"] += [0, count]

    # Each instance's gates are joined by a bar at both ends, which quarters the gate resistance
    # of a finger contacted at one end. The bar toward the axis is returned for its drop.
    toward_axis = pen.at(0, 2 * y0 + finger, flip=True)
    instances = []
    for i, kind in enumerate(pattern):
        first = 1 + i * nf
        drain, gate_net = ("tp", "tn") if kind == "A" else ("tn", "tp")
        for k in range(nf + 1):
            (nets["cs"] if k % 2 == 0 else nets[drain]).append(first + k)
        x1, x2 = gate_bar(pen, gates[first:first + nf], 0.15, y0, finger)
        gate_bar(toward_axis, gates[first:first + nf], 0.15, y0, finger)
        xm = (x1 + x2) / 2
        instances.append((xm, gate_net))
        ly1, ly2 = lines[gate_net]
        pen.rect("met1", xm - 0.2, top + 0.205, xm + 0.2, ly2)
        pen.cuts("via1", xm - 0.075, ly1 + 0.085, xm + 0.075, ly2 - 0.085, 0.15, 0.17)

    pen.rect("npc", x0 + 0.2, top + 0.135, x0 + width - 0.2, top + 0.505)
    pen.rect("npc", x0 + 0.2, y0 - 0.505, x0 + width - 0.2, y0 - 0.135)
    band = (finger - 1.1) / 3
    straps = {net: (y0 + 0.15 + k * (band + 0.4), y0 + 0.15 + k * (band + 0.4) + band)
              for k, net in enumerate(("tp", "cs", "tn"))}  # cs parts tp from tn
    for net, (s1, s2) in straps.items():
        extra = 2.05 if net == "cs" else 0.0
        strap(pen, columns, sorted(set(nets[net])), s1, s2, x0 - extra, x0 + width + extra)
    for net, (l1, l2) in lines.items():
        pen.rect("met2", x0, l1, x0 + width, l2)
    return width, straps, lines, top + 2.0, instances


# CORE

def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vco_core")
    pen = Pen(top, layout)
    points = Checkpoints("vco_core")
    sides = ((pen, "tp"), (pen.at(0, 0, flip=True), "tn"))
    bits = [bit for bit in range(4) for _ in range(2 ** bit)]

    # BIT INVERTERS
    # One copy a bank unit, in the bank's bit order, so bit k drives its bias lines with 2^k copies.
    inverter_x = [2.0 + INVERTER_PITCH * k for k in range(len(bits))]
    for bit, x in zip(bits, inverter_x):
        inverter(pen, x, bit)
    first_copy = {bit: inverter_x[bits.index(bit)] for bit in range(4)}
    pen.rect("nwell", inverter_x[0] - 1.0, 0.82, inverter_x[-1] + 1.2, 3.63)
    tap(pen, inverter_x[0] - 0.7, 3.0, inverter_x[-1] + 0.9, 3.45, "n")
    tap(pen, inverter_x[0] - 0.7, VSS_Y, inverter_x[-1] + 0.9, VSS_Y + 0.45, "p")
    pen.label(1, "vaon", inverter_x[0] - 0.7, 3.0, inverter_x[0] - 0.2, 3.45)

    # BANK
    bank_x = inverter_x[-1] + 7.5
    units = [None] + bits + [None]
    centres = [bank_x + k * BANK_PITCH for k in range(len(units))]
    for xc, bit in zip(centres, units):
        bank_unit(pen, xc, bit if bit is not None else 0, bit is None)
    bank_end = centres[-1] + BANK_PITCH / 2
    pen.rect("met1", inverter_x[0] - 0.7, VSS_Y, centres[-1] - 2.275, VSS_Y + 0.45)
    pen.label(1, "vss", inverter_x[0] - 0.7, VSS_Y, inverter_x[0] - 0.2, VSS_Y + 0.45)
    for bit in range(4):
        y = CODE_Y - 0.6 * bit
        pen.rect("met2", 0.0, y - 0.3, centres[-2] + 0.3, y)
        pen.label(2, f"code{bit}", 0.0, y - 0.3, 0.5, y)
        for half, _ in sides:
            half.rect("met2", first_copy[bit] + 0.3, BIAS_Y + 0.6 * bit, centres[-2] + 2.9, BIAS_Y + 0.6 * bit + 0.3)

    # TANK EXITS
    # The band needs no fixed capacitor beside the varactor's and pair's wiring, so the exits
    # take its place between the bank and the varactors.
    exit_x = bank_end + 3.5
    exit_y = 3.75

    # VARACTORS
    # The two sides' rows are mirrored about a well tap on the axis. vtune's buses carry the
    # differential current from one side's rows to the other's.
    var_x = exit_x + 5.0
    var_width = VARACTOR_ROW * (SIZES.VARACTOR_L + 0.33) + 0.29
    count = int((var_width - STACK_WIDTH) // STACK_PITCH) + 1
    start = var_x + (var_width - (count - 1) * STACK_PITCH) / 2
    stacks = [start + k * STACK_PITCH for k in range(count)]
    buses = [x + STACK_PITCH / 2 for x in stacks[:-1]]
    for half, _ in sides:
        var_width, var_top, var_straps = varactor_half(half, var_x, stacks, buses)
    for xb in buses:
        pen.rect("met3", xb - 0.4, -var_straps[-1][1], xb + 0.4, var_straps[-1][1])
    inner = (var_x - 1.0, -var_top - 0.4, var_x + var_width + 1.0, var_top + 0.4)
    ring(pen, *inner, "n")
    tap(pen, inner[0], -0.45, inner[2], 0.45, "n")
    pen.rect("nwell", inner[0] - 0.63, inner[1] - 0.63, inner[2] + 0.63, inner[3] + 0.63)
    for half, _ in sides:
        for y1, y2 in var_straps:
            for x in (inner[0] - 0.45, inner[2]):
                half.rect("met2", min(x, var_x), y1, max(x + 0.45, var_x + var_width), y2)
                half.cuts("via1", x + 0.075, y1 + 0.085, x + 0.375, y2 - 0.085, 0.15, 0.17)
        half.cuts("via4", var_x + 0.31, VARACTOR_BASE + 0.31, var_x + var_width - 0.31, var_top - 0.31, 0.8, 0.8)
    pen.label(1, "vtune", inner[0] - 0.45, -0.5, inner[0], 0.5)
    var_height = 2 * var_top

    # CROSS-COUPLED PAIR
    pair_x = inner[2] + 4.5
    n = SIZES.PAIR_FINGERS
    top_row = ["A" if i % 4 in (0, 3) else "B" for i in range(n)]
    bottom_row = ["B" if kind == "A" else "A" for kind in top_row]
    rows = []
    for (half, _), pattern in zip(sides, (top_row, bottom_row)):
        width, straps, lines, height, instances = pair_row(half, pair_x, pattern)
        rows.append(instances)
    pair_width = width

    # gate lines on the axis, fed by the bars toward it
    axis = {"tp": (0.15, 0.55), "tn": (-0.55, -0.15)}
    for net, (y1, y2) in axis.items():
        pen.rect("met2", pair_x, y1, pair_x + width, y2)
    for instances, offset, bar in zip(rows, (-0.55, 0.55), (1.295, -1.295)):
        for xm, gate_net in instances:
            x = xm + offset
            y1, y2 = axis[gate_net]
            pen.rect("met1", x - 0.2, min(bar, y1), x + 0.2, max(bar, y2))
            pen.cuts("via1", x - 0.075, y1 + 0.085, x + 0.075, y2 - 0.085, 0.15, 0.17)

    # Drain risers, one over each instance of the top row, so that they follow its ABBA pattern and
    # are mirrored about the pair's centre too. Each rises past the rows to a met4 pad under its
    # met5 plate.
    riser_nets = ["tp" if kind == "A" else "tn" for kind in top_row]
    spacing = width / n
    reach = 0.35
    far = height + 4.0
    for k, net in enumerate(riser_nets):
        x = pair_x + spacing * (k + 0.5)
        pen_net, pen_other = (sides[0][0], sides[1][0]) if net == "tp" else (sides[1][0], sides[0][0])
        pen_net.rect("met3", x - reach, -height, x + reach, far)
        pen_net.rect("met4", x - 0.85, height + 0.4, x + 0.85, far)
        pen_net.cuts("via3", x - reach + 0.09, height + 0.5, x + reach - 0.09, far - 0.1, 0.2, 0.2)
        pen_net.cuts("via4", x - 0.54, height + 0.71, x + 0.54, far - 0.31, 0.8, 0.8)
        for p in (pen_net, pen_other):
            for y1, y2 in (straps[net], lines[net]):
                p.cuts("via2", x - reach + 0.09, y1 + 0.09, x + reach - 0.09, y2 - 0.09, 0.2, 0.2)
        y1, y2 = axis[net]
        pen.cuts("via2", x - reach + 0.09, y1 + 0.09, x + reach - 0.09, y2 - 0.09, 0.2, 0.2)

    # Source risers between the drain risers carry the core's current up to the cs plate on met4.
    s1, s2 = straps["cs"]
    cs_plate = height - 0.2
    for k in range(n + 1):
        x = pair_x + spacing * k
        pen.rect("met3", x - 0.35, -s2, x + 0.35, s2)
        for half, _ in sides:
            half.cuts("via2", x - 0.26, s1 + 0.09, x + 0.26, s2 - 0.09, 0.2, 0.2)
        pen.cuts("via3", x - 0.26, -s2 + 0.1, x + 0.26, s2 - 0.1, 0.2, 0.2)

    for (half, net), row_net in zip(sides, ("tp", "tn")):
        points.cuts("core supply", f"pair, source straps to the source risers, {row_net} row", "via2", CORE_MA / 2,
                    half.box(pair_x - 0.5, s1, pair_x + width + 0.5, s2))
    points.cuts("core supply", "pair, source risers to the cs plate", "via3", CORE_MA,
                (pair_x - 0.5, -s2, pair_x + width + 0.5, s2))
    # Each side's half of the current shares the n / 2 risers of its net, and each riser takes it
    # from both rows.
    riser_ma = CORE_MA / n
    for k, net in enumerate(riser_nets):
        x = pair_x + spacing * (k + 0.5)
        half = sides[0][0] if net == "tp" else sides[1][0]
        points.cuts("core supply", f"pair, {net} drain riser {k} to its met4 pad", "via3", riser_ma,
                    half.box(x - 0.5, height + 0.4, x + 0.5, far))
        points.cuts("core supply", f"pair, {net} drain riser {k} pad to the met5 plate", "via4", riser_ma,
                    half.box(x - 0.85, height + 0.4, x + 0.85, far))
        points.wire("core supply", f"pair, {net} drain riser {k} above the rows", "met3", riser_ma,
                    half.point(x - 1.0, height + 0.2), half.point(x + 1.0, height + 0.2))
        for row, row_half in (("tp", sides[0][0]), ("tn", sides[1][0])):
            y1, y2 = straps[net]
            points.cuts("core supply", f"pair, {net} drain strap of the {row} row to riser {k}", "via2", riser_ma / 2,
                        row_half.box(x - 0.5, y1, x + 0.5, y2))

    inner = (pair_x - 1.6, -height - 0.5, pair_x + width + 1.6, height + 0.5)
    ring(pen, *inner, "n")
    for half, _ in sides:
        for x in (inner[0] - 0.45, inner[2]):
            half.cuts("via1", x + 0.075, s1 + 0.085, x + 0.375, s2 - 0.085, 0.15, 0.17)
    pen.rect("nwell", inner[0] - 0.63, inner[1] - 0.63, inner[2] + 0.63, inner[3] + 0.63)
    guard = (inner[0] - 1.4, inner[1] - 1.4, inner[2] + 1.4, inner[3] + 1.4)
    ring(pen, *guard, "p")
    pair_right = guard[2] + 0.45

    # TAIL RESISTOR
    half_width = TAIL_WIDTH / 2
    tail_x = pair_right + 3.0 + half_width
    legs = [tail_x + k * (TAIL_WIDTH + 1.0) for k in range(SIZES.TAIL_LEGS)]
    head = (SIZES.TAIL_L / 2, SIZES.TAIL_L / 2 + 1.5)
    for x in legs:
        resistor(pen, x, -SIZES.TAIL_L / 2 - 2.08, TAIL_WIDTH, SIZES.TAIL_L)
        for half, _ in sides:
            half.cuts("via1", x - half_width + 0.165, head[0] + 0.1, x + half_width - 0.165, head[1] - 0.1, 0.15, 0.17)
    pen.rect("rpm", legs[0] - half_width - 0.2, -SIZES.TAIL_L / 2 - 2.28, legs[-1] + half_width + 0.2, SIZES.TAIL_L / 2 + 2.28)
    tail_end = legs[-1] + half_width

    # Both heads' straps are doubled on met3, since the whole core current reaches their ends.
    flipped = sides[1][0]
    pen.rect("met2", legs[0] - half_width, head[0], tail_end, head[1])
    pen.rect("met3", legs[0] - half_width, head[0] - 0.4, tail_end, head[1] + 0.4)
    pen.cuts("via2", legs[0] - half_width + 0.1, head[0] + 0.09, tail_end - 0.1, head[1] - 0.09, 0.2, 0.2)
    flipped.rect("met2", inner[2], head[0], tail_end, head[1])
    flipped.rect("met3", inner[2], head[0] - 0.4, tail_end - 1.9, head[1] + 0.4)
    flipped.cuts("via2", inner[2] + 0.1, head[0] + 0.09, tail_end - 2.0, head[1] - 0.09, 0.2, 0.2)
    flipped.cuts("via3", inner[2] + 0.1, head[0] - 0.3, tail_end - 2.0, head[1] + 0.3, 0.2, 0.2)
    flipped.rect("met2", inner[2], min(head[0], s1), inner[2] + 0.45, max(head[1], s2))
    pen.rect("met4", pair_x - 0.5, -cs_plate, tail_end - 1.9, cs_plate)
    flipped.rect("met4", inner[2], head[0] - 0.4, tail_end - 1.9, head[1] + 0.4)  # a long tail's head lies past the plate
    x = pair_right + 1.5
    points.wire("core supply", "cs plate between the pair and the tail", "met4", CORE_MA, (x, -cs_plate - 0.5), (x, cs_plate + 0.5))
    points.wire("core supply", "tail cs head strap on met3, at the pair's end", "met3", CORE_MA,
                flipped.point(x, head[0] - 1.0), flipped.point(x, head[1] + 1.0))
    points.cuts("core supply", "tail cs head strap to the cs plate", "via3", CORE_MA,
                flipped.box(inner[2], head[0] - 0.4, tail_end - 1.9, head[1] + 0.4))
    points.cuts("core supply", "tail cs head strap, met2 to met3", "via2", CORE_MA,
                flipped.box(inner[2], head[0], tail_end - 1.9, head[1]))
    x = tail_end - 1.0
    points.wire("core supply", "tail hv head strap on met3, at the header's end", "met3", CORE_MA,
                (x, head[0] - 1.0), (x, head[1] + 1.0))
    points.cuts("core supply", "tail hv head strap, met2 to met3", "via2", CORE_MA,
                (legs[0] - half_width, head[0], tail_end, head[1]))
    for k, x in enumerate(legs[:1] + legs[-1:]):
        for half, name in ((pen, "hv"), (flipped, "cs")):
            points.cuts("core supply", f"tail leg {0 if k == 0 else len(legs) - 1}, {name} head", "via1",
                        CORE_MA / len(legs), half.box(x - half_width, head[0], x + half_width, head[1]))

    # HEADER
    finger = SIZES.HEADER_W / SIZES.HEADER_NF
    per_row = math.ceil(SIZES.HEADER_FINGERS / HEADER_ROWS)
    head_x = tail_end + 4.0
    width = per_row * SIZES.HEADER_NF * 0.48 + 0.29
    for r, (half, _) in enumerate(sides):
        count = min(per_row, SIZES.HEADER_FINGERS - r * per_row) * SIZES.HEADER_NF
        y0 = 0.8
        columns, gates, row_width = mos(half, head_x, y0, finger, 0.15, count, "psdm")
        half.rect("hvtp", head_x - 0.18, y0 - 0.18, head_x + row_width + 0.18, y0 + finger + 0.18)
        gate_bar(half, gates, 0.15, y0, finger)
        strap(half, columns, range(1, count + 1, 2), y0 + 0.3, y0 + finger / 2 - 0.3, head_x - 2.0, head_x + row_width)
        strap(half, columns, range(0, count + 1, 2), y0 + finger / 2 + 0.3, y0 + finger - 0.3, head_x, head_x + width + 1.6)
        t = y0 + finger
        half.rect("met2", head_x, t + 0.205, head_x + width + 2.5, t + 0.605)
        half.cuts("via1", head_x + 0.5, t + 0.33, head_x + row_width - 0.5, t + 0.48, 0.15, 0.17)
    reach = y0 + finger / 2 - 0.3
    pen.rect("met3", tail_end - 1.5, -reach, head_x - 0.3, reach)
    # A column joins the tail's hv head strap where it lies above the header's drain straps.
    pen.rect("met3", tail_end - 2.5, 0.0, tail_end, head[1] + 0.4)
    for half, _ in sides:
        half.cuts("via2", head_x - 1.7, y0 + 0.4, head_x - 0.4, y0 + finger / 2 - 0.4, 0.2, 0.2)
    gx = head_x + width + 1.8
    pen.rect("met3", gx - 0.4, -(t + 0.605), gx + 0.4, t + 0.605)
    for half, _ in sides:
        half.cuts("via2", gx - 0.35, t + 0.25, gx + 0.35, t + 0.56, 0.2, 0.2)
    pen.label(2, "hdr_gate", gx - 0.4, t + 0.205, gx + 0.4, t + 0.605)
    inner = (head_x - 0.9, -(t + 1.2), head_x + width + 0.9, t + 1.2)
    ring(pen, *inner, "n")
    for half, _ in sides:
        half.cuts("via1", inner[2] + 0.075, y0 + finger / 2 + 0.385, inner[2] + 0.375, y0 + finger - 0.385, 0.15, 0.17)
    pen.rect("nwell", inner[0] - 0.63, inner[1] - 0.63, inner[2] + 0.63, inner[3] + 0.63)
    # vdd arrives on met4 over both rows' source straps, not through the well ring.
    for half, _ in sides:
        y1, y2 = y0 + finger / 2 + 0.3, y0 + finger - 0.3
        half.rect("met3", head_x, y1, head_x + row_width, y2)
        half.cuts("via2", head_x + 0.1, y1 + 0.09, head_x + row_width - 0.1, y2 - 0.09, 0.2, 0.2)
        half.cuts("via3", head_x + 0.1, y1 + 0.1, head_x + row_width - 0.1, y2 - 0.1, 0.2, 0.2)
    pen.rect("met4", head_x, -(y0 + finger - 0.3), head_x + row_width, y0 + finger - 0.3)
    pen.label(4, "vdd", head_x, -0.5, head_x + 1.0, 0.5)
    x = head_x + row_width / 2
    points.wire("core supply", "vdd plate over the header, at its middle", "met4", CORE_MA,
                (head_x - 0.5, 0.0), (head_x + row_width + 0.2, 0.0))
    for half, net in sides:
        y1, y2 = y0 + finger / 2 + 0.3, y0 + finger - 0.3
        points.cuts("core supply", f"header, vdd plate to the {net} half's met3", "via3", CORE_MA / 2,
                    half.box(head_x, y1, head_x + row_width, y2))
        points.cuts("core supply", f"header, {net} half's met3 to its source straps", "via2", CORE_MA / 2,
                    half.box(head_x, y1, head_x + row_width, y2))
        points.cuts("core supply", f"header, {net} half's drain straps to the hv block", "via2", CORE_MA / 2,
                    half.box(head_x - 2.0, y0, head_x - 0.3, y0 + finger / 2))
        points.wire("core supply", f"header, {net} half's drain strap at the hv block", "met2", CORE_MA / 2,
                    half.point(head_x - 0.2, y0), half.point(head_x - 0.2, y0 + finger / 2))

    # TANK PLATES
    # Each side's bus is a met5 plate over its half, on the bank's met4 bus and the varactors'
    # met4 plate.
    bus_top = BUS_Y + max(BUS_WIDTH, SIZES.UNIT_MIM - 0.39)
    plate_top = max(var_height / 2, far)
    for half, net in sides:
        half.rect("met4", centres[0] - 2.455, BUS_Y, exit_x + 2.0, bus_top)
        half.rect("met5", centres[0] - 2.455, BUS_Y, exit_x, bus_top)
        # via4 only between the MIMs, which Magic would take for the top plate's contact
        for xc in centres[:-1]:
            x = xc + BANK_PITCH / 2
            half.cuts("via4", x - 0.4, BUS_Y + 0.31, x + 0.4, bus_top - 0.31, 0.8, 0.8)
        half.rect("met5", exit_x - 2.0, PLATE_GAP, pair_x + pair_width + 0.5, plate_top)
        half.via(exit_x - 2.0, exit_y, exit_x + 2.0, bus_top, 4, 5)
        points.wire("core supply", f"{net} plate between the pair and the exit", "met5", CORE_MA / 2,
                    half.point(var_x - 1.5, PLATE_GAP - 0.5), half.point(var_x - 1.5, plate_top + 0.5))

    # SUBSTRATE GUARD RING
    bbox = top.dbbox()
    outer = (bbox.left - 1.0, bbox.bottom - 1.0, bbox.right + 1.0, bbox.top + 1.0)
    ring(pen, *outer, "p")
    pen.rect("met1", outer[0], VSS_Y, inverter_x[0] - 0.7, VSS_Y + 0.45)
    for half, _ in sides:
        half.rect("met1", guard[2], guard[3], guard[2] + 0.45, outer[3])
    for half, net in sides:
        half.rect("met5", exit_x - 2.0, exit_y, exit_x + 2.0, outer[3] + 0.45)
        half.label(5, net, exit_x - 2.0, outer[3] - 1.55, exit_x + 2.0, outer[3] + 0.45)
        points.wire("core supply", f"{net} exit on met5", "met5", CORE_MA / 2,
                    half.point(exit_x - 2.5, outer[3]), half.point(exit_x + 2.5, outer[3]))

    bbox = top.dbbox()
    pen.rect("boundary", bbox.left, bbox.bottom, bbox.right, bbox.top)
    return layout, points


def main():
    layout, points = build()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    points.write(sidecar_for(OUT))
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
