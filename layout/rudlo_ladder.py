"""Layout of rudlo_ladder: a row of Nauta cells under a row of MIM arrays and trim banks."""

import argparse
import os

import gdstk

# SIZES
# Every device size of the ladder, in um. A cell finger stays 7 um or wider, so the extracted
# devices fall in the same model bin as the schematic's. The models still vary with finger width
# inside a bin, so the filter bench reads its cell Go/Gm on cells built with these fingers.
GM = {  # inverter: (W, L, fingers) of the nfet and of the pfet
    "input": {"n": (23.0, 0.25, 2), "p": (46.0, 0.18, 4)},
    "diode": {"n": (11.5, 0.25, 1), "p": (23.0, 0.18, 2)},
    "cross": {"n": (14.72, 0.25, 2), "p": (29.44, 0.18, 4)},
}
# Source columns of the cross-coupled pfet that go to vddx: column 2 feeds the middle two of its
# four fingers, half of its width, as ip/rudlo_gm.spice splits it. The others go to vdda.
VDDX_SOURCES = (2,)
SWITCH_W = (0.58, 1.16, 2.32, 4.64, 9.28)  # bits 0 to 4
HALF_SWITCH_W = 0.58
MIDPOINT_W = 0.42  # off nfet at each half-LSB midpoint
BANK_L = 0.15
DRIVER = ((0.42, 0.84), (1.0, 2.0))  # (nfet W, pfet W) of the first and second inverter
MIM_SIDE = 3.1
FIXED_UNITS = {"1": 2, "2": 42, "3": 2}  # per side

# LAYERS
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM = (93, 44), (94, 20)
LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), \
    (70, 20), (70, 44), (71, 20)
CAPM = (89, 44)
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}

GRID = 0.005
SD = 0.36  # source or drain strip between gates
MIM_GAP = 2.0  # between capm edges; leaves room for a via tab between unrelated bottom plates
MIM_PITCH = MIM_SIDE + MIM_GAP
ROW_GAPS = (3.0, MIM_GAP, 3.0)  # the outer gaps carry a p and an n strip 1.9 um apart
TAB = 0.59  # bottom plate tab beyond the capm edge that carries a via2 or via3


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x1, y1, x2, y2):
    box(cell, PIN[layer], x1, y1, x2, y2)
    cell.add(gdstk.Label(text, (snap((x1 + x2) / 2), snap((y1 + y2) / 2)), layer=PIN[layer][0],
                         texttype=PIN[layer][1]))


def count(length, size, pitch):
    return max(1, int((length - size) / pitch + 1e-9) + 1)


def cuts(cell, layer, size, pitch, x1, y1, x2, y2):
    """An array of square cuts centred in a box."""
    nx, ny = count(x2 - x1, size, pitch), count(y2 - y1, size, pitch)
    ox = x1 + (x2 - x1 - (nx - 1) * pitch - size) / 2
    oy = y1 + (y2 - y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


# VIAS
# Each via carries its own landing pads, sized for the enclosure and minimum area rules.

def via1(cell, x, y):
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, M1, x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    box(cell, M2, x - 0.13, y - 0.18, x + 0.13, y + 0.18)


def via2(cell, x, y):
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, M2, x - 0.14, y - 0.19, x + 0.14, y + 0.19)
    box(cell, M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(cell, x, y):
    box(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(cell, M4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def stack12(cell, x, y):
    via1(cell, x, y)
    via2(cell, x, y)


# DEVICES

def mos(cell, x0, y0, w, l, nf, down=False, mirror=False):
    """A MOSFET of nf fingers with its diffusion from (x0, y0) up, or down when down is set.

    Its poly gates join in a contacted bar beyond the diffusion's far edge. Returns the met1
    strip of each source or drain column (x, y low, y high), left to right, the gate's met1 pad
    and the diffusion's x extent. mirror flips the device left to right.
    """
    pitch = SD + l
    length = nf * pitch + SD

    def at(x1, y1, x2, y2, layer):
        if mirror:
            x1, x2 = length - x1, length - x2
        if down:
            y1, y2 = -y1, -y2
        box(cell, layer, x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    at(0, 0, length, w, DIFF)
    columns = []
    for i in range(nf + 1):
        xc = i * pitch + SD / 2
        n = count(w - 0.12, 0.17, 0.34)
        ly = (w - (n - 1) * 0.34 - 0.17) / 2
        for k in range(n):
            at(xc - 0.085, ly + k * 0.34, xc + 0.085, ly + k * 0.34 + 0.17, LICON)
        li1, li2 = ly - 0.08, ly + (n - 1) * 0.34 + 0.17 + 0.08
        if li2 - li1 < 0.36:
            li1, li2 = (li1 + li2) / 2 - 0.18, (li1 + li2) / 2 + 0.18
        at(xc - 0.085, li1, xc + 0.085, li2, LI)
        m = count(li2 - li1, 0.17, 0.36)
        my = li1 + (li2 - li1 - (m - 1) * 0.36 - 0.17) / 2
        for k in range(m):
            at(xc - 0.085, my + k * 0.36, xc + 0.085, my + k * 0.36 + 0.17, MCON)
        m1, m2 = my - 0.06, my + (m - 1) * 0.36 + 0.17 + 0.06
        if m2 - m1 < 0.4:
            m1, m2 = (m1 + m2) / 2 - 0.2, (m1 + m2) / 2 + 0.2
        at(xc - 0.13, m1, xc + 0.13, m2, M1)
        x = x0 + (length - xc if mirror else xc)
        columns.append((x, y0 - m2 if down else y0 + m1, y0 - m1 if down else y0 + m2))
    if mirror:
        columns.reverse()

    # gate bar
    bar1, bar2 = SD, SD + (nf - 1) * pitch + l
    if bar2 - bar1 < 0.5:
        bar1, bar2 = (bar1 + bar2) / 2 - 0.25, (bar1 + bar2) / 2 + 0.25
    for j in range(nf):
        at(SD + j * pitch, -0.13, SD + j * pitch + l, w + 0.63, POLY)
    at(bar1, w + 0.30, bar2, w + 0.63, POLY)
    n = count(bar2 - bar1 - 0.16, 0.17, 0.34)
    lx = bar1 + (bar2 - bar1 - (n - 1) * 0.34 - 0.17) / 2
    for k in range(n):
        at(lx + k * 0.34, w + 0.38, lx + k * 0.34 + 0.17, w + 0.55, LICON)
    at(lx - 0.1, w + 0.28, lx + (n - 1) * 0.34 + 0.27, w + 0.65, NPC)
    li1, li2 = lx - 0.08, lx + (n - 1) * 0.34 + 0.25
    if li2 - li1 < 0.4:
        li1, li2 = (li1 + li2) / 2 - 0.2, (li1 + li2) / 2 + 0.2
    at(li1, w + 0.38, li2, w + 0.55, LI)
    m = count(li2 - li1, 0.17, 0.36)
    mx = li1 + (li2 - li1 - (m - 1) * 0.36 - 0.17) / 2
    for k in range(m):
        at(mx + k * 0.36, w + 0.38, mx + k * 0.36 + 0.17, w + 0.55, MCON)
    p1, p2 = mx - 0.06, mx + (m - 1) * 0.36 + 0.23
    if p2 - p1 < 0.4:
        p1, p2 = (p1 + p2) / 2 - 0.2, (p1 + p2) / 2 + 0.2
    at(p1, w + 0.32, p2, w + 0.61, M1)
    if mirror:
        p1, p2 = length - p2, length - p1
    gy1, gy2 = (y0 - w - 0.61, y0 - w - 0.32) if down else (y0 + w + 0.32, y0 + w + 0.61)
    return columns, (x0 + p1, gy1, x0 + p2, gy2), (x0, x0 + length)


def tap_strip(cell, x1, x2, yc, kind):
    """A contacted tap strip 0.5 um tall under a met1 rail that the caller draws."""
    box(cell, TAP, x1, yc - 0.25, x2, yc + 0.25)
    box(cell, PSDM if kind == "p" else NSDM, x1 - 0.13, yc - 0.38, x2 + 0.13, yc + 0.38)
    cuts(cell, LICON, 0.17, 0.34, x1 + 0.15, yc - 0.085, x2 - 0.15, yc + 0.085)
    box(cell, LI, x1, yc - 0.085, x2, yc + 0.085)
    cuts(cell, MCON, 0.17, 0.36, x1 + 0.1, yc - 0.085, x2 - 0.1, yc + 0.085)


# NAUTA CELL
# nfets in the lower row, pfets above them in the cell's own n-well. The left half draws
# inverters 1, 4 and 3 onto outn; the right half is its mirror image onto outp.

RAIL = 1.0
WN = max(GM[kind]["n"][0] / GM[kind]["n"][2] for kind in GM)
WP = max(GM[kind]["p"][0] / GM[kind]["p"][2] for kind in GM)
YN1 = RAIL + 0.05 + WN  # top of the nfet diffusions, within 15 um of the tap
YP0 = YN1 + 3.6  # bottom of the pfet diffusions
YP1 = YP0 + WP
CELL_TOP = YP1 + 1.5
TRACK = {"a": YN1 + 1.15, "b": YN1 + 1.85, "c": YN1 + 2.55}  # channel tracks between the rows
N_DRAIN, P_DRAIN, VDDX_TRACK = YN1 - 3.0, YP0 + 3.0, YP0 + 5.0
ORDER = ("input", "diode", "cross")


def device_length(kind, side):
    _, l, nf = GM[kind][side]
    return nf * (SD + l) + SD


SLOT = {kind: max(device_length(kind, "n"), device_length(kind, "p")) + 2.0 for kind in ORDER}
MARGIN, STRAP_GAP, MIDDLE = 1.2, 1.6, 1.6
HALF = MARGIN + SLOT["input"] + STRAP_GAP + SLOT["diode"] + SLOT["cross"]
CELL_W = 2 * HALF + MIDDLE


def slot_centre(kind):
    x = MARGIN + SLOT["input"] / 2
    if kind != "input":
        x = MARGIN + SLOT["input"] + STRAP_GAP + SLOT["diode"] / 2
    if kind == "cross":
        x += (SLOT["diode"] + SLOT["cross"]) / 2
    return x


STRAP_X = MARGIN + SLOT["input"] + STRAP_GAP / 2  # output strap of the left half


def gm_cell(name, dummy=False):
    cell = gdstk.Cell(name)
    box(cell, M1, 0, 0, CELL_W, RAIL - 0.15)
    tap_strip(cell, 0, CELL_W, RAIL / 2, "p")
    box(cell, M1, 0, YP1 + 0.2, CELL_W, YP1 + 1.2)
    tap_strip(cell, 0.9, CELL_W - 0.9, YP1 + 0.55, "n")
    box(cell, NWELL, 0.7, YP0 - 1.0, CELL_W - 0.7, YP1 + 1.5)
    box(cell, NSDM, 0, RAIL - 0.12, CELL_W, YN1 + 0.2)
    box(cell, PSDM, 0.9, YP0 - 0.4, CELL_W - 0.9, YP1 + 0.17)

    for mirror in (False, True):
        def x_of(x):
            return CELL_W - x if mirror else x

        for kind in ORDER:
            xc = x_of(slot_centre(kind))
            pads = {}
            for side in ("n", "p"):
                w, l, nf = GM[kind][side]
                wf = w / nf
                length = device_length(kind, side)
                if side == "n":
                    columns, pad, _ = mos(cell, xc - length / 2, YN1 - wf, wf, l, nf, mirror=mirror)
                else:
                    columns, pad, _ = mos(cell, xc - length / 2, YP0 + wf, wf, l, nf, down=True, mirror=mirror)
                pads[side] = pad
                for index, (x, y1, y2) in enumerate(columns):
                    source = (index % 2 == 0) != (mirror and nf % 2 == 1)
                    if side == "n" and (source or dummy):
                        box(cell, M1, x - 0.13, RAIL - 0.25, x + 0.13, y2)
                    elif side == "n":
                        via1(cell, x, N_DRAIN)
                    elif source and kind == "cross" and index in VDDX_SOURCES and not dummy:
                        via1(cell, x, VDDX_TRACK)
                    elif source or dummy:
                        box(cell, M1, x - 0.13, y1, x + 0.13, YP1 + 0.3)
                    else:
                        via1(cell, x, P_DRAIN)
                if dummy:
                    # gate to its own source column, so every terminal sits on the rail
                    x = columns[0][0]
                    gx1, gy1, gx2, gy2 = pad
                    if side == "n":
                        box(cell, M1, min(x - 0.13, gx1), gy1, max(x + 0.13, gx2), gy2)
                        box(cell, M1, x - 0.13, columns[0][2] - 0.1, x + 0.13, gy2)
                    else:
                        box(cell, M1, min(x - 0.13, gx1), gy1, max(x + 0.13, gx2), gy2)
                        box(cell, M1, x - 0.13, gy1, x + 0.13, columns[0][1] + 0.1)
            if not dummy:
                box(cell, M1, xc - 0.13, pads["n"][1], xc + 0.13, pads["p"][3])

        if dummy:
            continue

        # drain tracks of this half and its output strap
        left, right = sorted((x_of(MARGIN + 1.0), x_of(HALF - 1.0)))
        box(cell, M2, left, N_DRAIN - 0.15, right, N_DRAIN + 0.15)
        box(cell, M2, left, P_DRAIN - 0.15, right, P_DRAIN + 0.15)
        strap = x_of(STRAP_X)
        box(cell, M3, strap - 0.3, N_DRAIN - 0.3, strap + 0.3, CELL_TOP)
        for y in (N_DRAIN, P_DRAIN, TRACK["b" if mirror else "a"]):
            via2(cell, strap, y)

        # inverter 1 gate to its input strap
        xin = x_of(slot_centre("input"))
        stack12(cell, xin, TRACK["c"])
        box(cell, M3, xin - 0.3, TRACK["c"] - 0.3, xin + 0.3, CELL_TOP)

        # diode gate on its own output, cross-coupled gate on the other output
        via1(cell, x_of(slot_centre("diode")), TRACK["b" if mirror else "a"])
        via1(cell, x_of(slot_centre("cross")), TRACK["a" if mirror else "b"])

    if not dummy:
        box(cell, M2, STRAP_X - 0.4, TRACK["a"] - 0.15, CELL_W - slot_centre("cross") + 0.4, TRACK["a"] + 0.15)
        box(cell, M2, slot_centre("cross") - 0.4, TRACK["b"] - 0.15, CELL_W - STRAP_X + 0.4, TRACK["b"] + 0.15)
        box(cell, M2, 0, VDDX_TRACK - 0.2, CELL_W, VDDX_TRACK + 0.2)
    return cell


# Strap x of each pin in a cell, and the cells of the row with the nets on their pins.
PINS = {"inp": slot_centre("input"), "outn": STRAP_X, "outp": CELL_W - STRAP_X, "inn": CELL_W - slot_centre("input")}
CELLS = (  # name, inp, inn, outp, outn
    ("in1", "inp", "inn", "n1p", "n1n"),
    ("in2", "inp", "inn", "n1p", "n1n"),
    ("term1", "n1n", "n1p", "n1p", "n1n"),
    ("x21", "n2n", "n2p", "n1p", "n1n"),
    ("x12", "n1p", "n1n", "n2p", "n2n"),
    ("x32", "outn", "outp", "n2p", "n2n"),
    ("x23", "n2p", "n2n", "outp", "outn"),
    ("term3", "outn", "outp", "outp", "outn"),
)
BUSES = ("n1p", "n2p", "outp", "inp", "inn", "outn", "n2n", "n1n")
NODE = {"1": ("n1p", "n1n"), "2": ("n2p", "n2n"), "3": ("outp", "outn")}


# MIM ARRAYS
# Four rows of units in the order p, n, n, p, so each side's centroid sits on the array's centre
# line. Each row's top plates join on a met4 strip, p rows to a spine on the left and n rows to a
# spine on the right. The outer gaps hold a p and an n strip each, so both sides see the same
# surroundings; bottom-plate tabs use the middle gap and the outer edges.

ROWS = ("p", "n", "n", "p")


def bank_columns():
    """Bottom-plate net of each unit of a bank, per column, bottom row first (None: empty)."""
    columns = []
    for bit in (4, 3, 2, 1):
        for _ in range(2 ** (bit - 1)):
            columns.append([f"bp{bit}", f"bn{bit}", f"bn{bit}", f"bp{bit}"])
    columns.append(["bp0", "bn0", "hn", "hp"])
    columns.append([None, None, "bnh", "bph"])  # second half-LSB units, top plates on hn and hp
    return columns


class Array:
    def __init__(self, name, node, x0, y0, columns):
        self.name, self.node, self.x0, self.y0, self.columns = name, node, x0, y0, columns
        self.x1 = x0 + (len(columns) - 1) * MIM_PITCH + MIM_SIDE
        self.left, self.right = x0 - 2.0, self.x1 + 2.0  # spine centres
        self.lines = []  # (bottom-plate net, x, y) of each line that leaves the top edge

    def unit(self, column, row):
        x, y = self.x0 + column * MIM_PITCH, self.y0 + row * MIM_SIDE + sum(ROW_GAPS[:row])
        return x, y, x + MIM_SIDE, y + MIM_SIDE

    def top(self):
        return self.unit(0, 3)[3]


def strip_y(array, row):
    """Centre of the met4 strip that a row's top plates join."""
    _, y1, _, y2 = array.unit(0, row)
    return y2 + 0.4 if row % 2 == 0 else y1 - 0.4


def draw_array(cell, array, drop_bottom):
    columns = array.columns
    for c, nets in enumerate(columns):
        for r, net in enumerate(nets):
            if net is None:
                continue
            x1, y1, x2, y2 = array.unit(c, r)
            box(cell, CAPM, x1, y1, x2, y2)
            # Magic counts met4 over the capm as wiring to the bottom plate, so the top plate
            # takes a small contact at the edge that faces its strip.
            xm, ym = (x1 + x2) / 2, (y1 + y2) / 2
            if net in ("bnh", "bph"):
                cx, cy = x1 + 0.665, ym
            else:
                ys = strip_y(array, r)
                cx, cy = xm, (y1 + 0.665 if ys < y1 else y2 - 0.665)
                box(cell, M4, xm - 0.2, ys, xm + 0.2, cy)
            cuts(cell, VIA3, 0.2, 0.4, cx - 0.3, cy - 0.3, cx + 0.3, cy + 0.3)
            box(cell, M4, cx - 0.365, cy - 0.365, cx + 0.365, cy + 0.365)

    # top plate strips and spines
    for r, side in enumerate(ROWS):
        ys = strip_y(array, r)
        if side == "p":
            box(cell, M4, array.left - 0.5, ys - 0.15, array.x1, ys + 0.15)
        else:
            box(cell, M4, array.x0, ys - 0.15, array.right + 0.5, ys + 0.15)
    for x, side in ((array.left, "p"), (array.right, "n")):
        ys = [strip_y(array, r) for r, s in enumerate(ROWS) if s == side]
        box(cell, M4, x - 0.5, drop_bottom - 0.5, x + 0.5, max(ys) + 0.15)
        via3(cell, x, drop_bottom)
        via3(cell, x, drop_bottom - 0.5)

    # Bottom plates stay out from under the met4 strips, so the top plates see no wiring capacitance
    # to them and both sides see the same.
    if array.name.startswith("fixed"):
        for r in range(len(ROWS)):
            _, y1, _, y2 = array.unit(0, r)
            box(cell, M3, array.x0 - 1.2, y1 - 0.14, array.x1 + 0.14, y2 + 0.14)
        box(cell, M3, array.x0 - 1.2, array.y0, array.x0 - 0.14, array.top())
        via2(cell, array.x0 - 0.67, array.top() - 0.3)
        array.lines.append(("vss", array.x0 - 0.67, array.top() - 0.3))
        return

    # bottom plates of a bank: one island per net and row
    for c, nets in enumerate(columns):
        for r, net in enumerate(nets):
            if net is None:
                continue
            x1, y1, x2, y2 = array.unit(c, r)
            left = c > 0 and columns[c - 1][r] == net
            box(cell, M3, x1 - (MIM_GAP if left else 0.14), y1 - 0.14, x2 + 0.14, y2 + 0.14)
    plan = []  # (net, x, y of its via2, tab side)
    for c, nets in enumerate(columns):
        x, y, _, _ = array.unit(c, 0)
        if nets[0] and nets[0].startswith("bp") and nets[0] != "bp0" and (c == 0 or columns[c - 1][0] != nets[0]):
            plan.append((nets[0], x + 0.8, 0, "below"))
            plan.append((nets[0], x + 0.8, 3, "above"))
            plan.append((nets[1], x + 2.8, 1, "above"))
            plan.append((nets[2], x + 2.8, 2, "below"))
    cx = array.x0 + (len(columns) - 2) * MIM_PITCH
    cy = cx + MIM_PITCH
    plan += [("bp0", cx + 0.1, 0, "below"), ("bn0", cx + 1.3, 1, "above"), ("hn", cx + 2.5, 2, "below"),
             ("hp", cx + 3.45, 3, "above"), ("bnh", cy + 1.0, 2, "below"), ("bph", cy + 2.5, 3, "above")]
    lowest = {}
    for net, x, r, where in plan:
        _, y1, _, y2 = array.unit(0, r)
        column = int((x - array.x0) // MIM_PITCH)
        ux1, _, ux2, _ = array.unit(column, r)
        tab1, tab2 = min(x - 0.25, ux2 - 0.5), max(x + 0.25, ux1 + 0.5)
        if where == "below":
            y = y1 - 0.4
            box(cell, M3, tab1, y1 - TAB, tab2, y1)
        else:
            y = y2 + 0.4
            box(cell, M3, tab1, y2, tab2, y2 + TAB)
        via2(cell, x, y)
        lowest[(net, x)] = min(lowest.get((net, x), y), y)
    for (net, x), y in lowest.items():
        array.lines.append((net, x, y))

    # second half-LSB units: top plate to the first unit's bottom plate
    for r in (2, 3):
        x1, y1, x2, y2 = array.unit(len(columns) - 2, r)
        ym = (y1 + y2) / 2
        box(cell, M3, x2, ym - 0.3, x2 + TAB, ym + 0.3)
        via3(cell, x2 + 0.35, ym)
        box(cell, M4, x2 + 0.25, ym - 0.2, x2 + MIM_GAP + 0.5, ym + 0.2)


# TRIM BANK CONTROL
# Above each bank: a vss rail, one switch per bottom-plate line, the gate lines and the drivers.

GATE_NETS = ("g0", "g1", "g2", "g3", "g4", "gh")
BITS = ("b0", "b1", "b2", "b3", "b4", "half")


def switch_of(net):
    """Width, gate net and whether its drain sits left of its source."""
    if net in ("hp", "hn"):
        return MIDPOINT_W, "vss", net == "hp"
    if net in ("bph", "bnh"):
        return HALF_SWITCH_W, "gh", False
    return SWITCH_W[int(net[2])], "g" + net[2], False


def draw_control(cell, array, y_rail, y_gate, y_driver, y_bit):
    y_switch = y_rail + RAIL + 0.6
    for net, x, y in array.lines:
        w, gate, mirror = switch_of(net)
        x0 = x - 0.18 if mirror else x - SD - BANK_L - 0.18
        columns, pad, _ = mos(cell, x0, y_switch, w, BANK_L, 1, mirror=mirror)
        (xs, _, ys2), (xd, yd1, yd2) = (columns[1], columns[0]) if mirror else columns
        box(cell, M1, xs - 0.13, y_rail + 0.5, xs + 0.13, ys2)
        box(cell, M2, x - 0.2, y, x + 0.2, (yd1 + yd2) / 2)
        via1(cell, xd, (yd1 + yd2) / 2)
        gx = (pad[0] + pad[2]) / 2
        if gate == "vss":
            box(cell, M1, min(xs - 0.13, pad[0]), pad[1], max(xs + 0.13, pad[2]), pad[3])
            box(cell, M1, xs - 0.13, ys2 - 0.1, xs + 0.13, pad[3])
        else:
            yg = y_gate[GATE_NETS.index(gate)]
            box(cell, M1, gx - 0.13, pad[1], gx + 0.13, yg + 0.2)
            stack12(cell, gx, yg)

    # drivers: two inverters per bit, the second one's output on its gate line
    span = array.x1 - array.x0
    for index, (bit, gate) in enumerate(zip(BITS, GATE_NETS)):
        x = array.x0 + span * (index + 0.5) / len(BITS) - 1.5
        inverter_pair(cell, x, y_driver, y_gate[index], y_bit[index])


def inverter_pair(cell, x, y0, y_gate, y_bit):
    ym = y0 + 3.4
    for stage, (wn, wp) in enumerate(DRIVER):
        xs = x + 2.0 * stage
        yn, yp = y0 + 1.6, y0 + 4.2
        ncols, _, _ = mos_plain(cell, xs, yn, wn)
        pcols, _, _ = mos_plain(cell, xs, yp, wp)
        box(cell, POLY, xs + SD, yn - 0.13, xs + SD + BANK_L, yp + wp + 0.13)
        box(cell, POLY, xs + SD - 0.43, ym - 0.245, xs + SD + BANK_L, ym + 0.245)
        box(cell, LICON, xs + 0.01, ym - 0.085, xs + 0.18, ym + 0.085)
        box(cell, NPC, xs - 0.09, ym - 0.185, xs + 0.28, ym + 0.185)
        box(cell, LI, xs - 0.07, ym - 0.1, xs + 0.26, ym + 0.1)
        box(cell, MCON, xs + 0.01, ym - 0.085, xs + 0.18, ym + 0.085)
        box(cell, M1, xs - 0.05, ym - 0.2, xs + 0.24, ym + 0.2)
        # sources to the rails, drains joined
        box(cell, M1, ncols[0][0] - 0.13, y0 + 0.5, ncols[0][0] + 0.13, ncols[0][2])
        box(cell, M1, pcols[0][0] - 0.13, pcols[0][1], pcols[0][0] + 0.13, y0 + 7.3)
        xd = ncols[1][0]
        box(cell, M1, xd - 0.13, ncols[1][1], xd + 0.13, pcols[1][2])
        if stage == 0:
            via1(cell, xs + 0.095, ym)
            box(cell, M2, xs + 0.095 - 0.14, ym, xs + 0.095 + 0.14, y_bit)
            via2(cell, xs + 0.095, y_bit)
            box(cell, M1, xd, ym - 0.2, xs + 2.0 + 0.24, ym + 0.2)
        else:
            via1(cell, xd, ym)
            box(cell, M2, xd - 0.14, y_gate, xd + 0.14, ym)
            via2(cell, xd, y_gate)


def mos_plain(cell, x0, y0, w):
    """Diffusion and contacted columns of a one-finger device whose gate the caller draws."""
    box(cell, DIFF, x0, y0, x0 + 2 * SD + BANK_L, y0 + w)
    columns = []
    for xc in (x0 + SD / 2, x0 + SD + BANK_L + SD / 2):
        n = count(w - 0.12, 0.17, 0.34)
        ly = y0 + (w - (n - 1) * 0.34 - 0.17) / 2
        for k in range(n):
            box(cell, LICON, xc - 0.085, ly + k * 0.34, xc + 0.085, ly + k * 0.34 + 0.17)
        li1, li2 = ly - 0.08, ly + (n - 1) * 0.34 + 0.25
        if li2 - li1 < 0.36:
            li1, li2 = (li1 + li2) / 2 - 0.18, (li1 + li2) / 2 + 0.18
        box(cell, LI, xc - 0.085, li1, xc + 0.085, li2)
        cuts(cell, MCON, 0.17, 0.36, xc - 0.085, li1, xc + 0.085, li2)
        columns.append((xc, li1 - 0.03, li2 + 0.03))
        box(cell, M1, xc - 0.13, li1 - 0.03, xc + 0.13, li2 + 0.03)
    return columns, None, None


# LADDER

def build():
    library = gdstk.Library("rudlo", unit=1e-6, precision=1e-9)
    top = library.new_cell("rudlo_ladder")
    active, dummy = gm_cell("rudlo_ladder_gm"), gm_cell("rudlo_ladder_gm_dummy", dummy=True)
    library.add(active, dummy)

    # MIM row geometry first, so the cell row can be centred under it
    arrays = [("bank1", "1", bank_columns()), ("fixed1", "1", None), ("bank2a", "2", bank_columns()),
              ("fixed2", "2", None), ("bank2b", "2", bank_columns()), ("fixed3", "3", None),
              ("bank3", "3", bank_columns())]
    y_bus = [CELL_TOP + 2.0 + 2.5 * i for i in range(len(BUSES))]
    y_mim = y_bus[-1] + 6.0
    x = 6.0
    placed = []
    for name, node, columns in arrays:
        if columns is None:
            units = 2 * FIXED_UNITS[node]
            columns = [["vss"] * 4 for _ in range(units // 4)]
        array = Array(name, node, x + 3.0, y_mim, columns)
        placed.append(array)
        x = array.right + 4.0
    width = x + 2.0

    drops = [(x, BUSES.index(net)) for array in placed for x, net in zip((array.left, array.right), NODE[array.node])]

    def straps_at(x_cells):
        straps = []
        for index, (_, inp, inn, outp, outn) in enumerate(CELLS):
            xc = snap(x_cells) + (index + 1) * CELL_W
            straps += [(net, xc + PINS[pin]) for pin, net in (("inp", inp), ("inn", inn), ("outp", outp), ("outn", outn))]
        return straps

    def clear(straps):
        """No node drop from the MIM row crosses a cell strap that runs above the drop's bus."""
        return all(abs(x - xs) > 1.2 or BUSES.index(net) < bus for x, bus in drops for net, xs in straps)

    # cell row, centred under the MIM row and nudged until the drops clear the straps
    x_cells = next(x for step in range(200) for x in ((width - 10 * CELL_W) / 2 + 0.4 * step * sign for sign in (1, -1))
                   if clear(straps_at(x)))
    straps = straps_at(x_cells)
    for index in range(10):
        top.add(gdstk.Reference(dummy if index in (0, 9) else active, (snap(x_cells) + index * CELL_W, 0)))
    x_row1 = snap(x_cells)

    # node buses
    reach = {net: [x for n, x in straps if n == net] for net in BUSES}
    drop_bottom = y_mim - 2.6
    for array in placed:
        p, n = NODE[array.node]
        reach[p].append(array.left)
        reach[n].append(array.right)
    for net, y in zip(BUSES, y_bus):
        box(top, M4, min(reach[net]) - 0.6, y - 0.3, max(reach[net]) + 0.6, y + 0.3)
    for net, x in straps:
        y = y_bus[BUSES.index(net)]
        box(top, M3, x - 0.3, CELL_TOP - 0.5, x + 0.3, y + 0.3)
        via3(top, x - 0.2, y)
        via3(top, x + 0.2, y)
    for x, bus in drops:
        y = y_bus[bus]
        box(top, M3, x - 0.3, y - 0.3, x + 0.3, drop_bottom + 0.3)
        via3(top, x - 0.2, y)
        via3(top, x + 0.2, y)

    # MIM arrays and bank control
    for array in placed:
        draw_array(top, array, drop_bottom)
    y_rail = max(a.top() for a in placed) + MIM_GAP + 0.4
    y_gate = [y_rail + RAIL + 0.6 + max(SWITCH_W) + 1.6 + 1.0 * i for i in range(len(GATE_NETS))]
    y_driver = y_gate[-1] + 1.2
    y_bit = [y_driver + 9.0 + 1.0 * i for i in range(len(BITS))]
    for array in placed:
        if array.name.startswith("bank"):
            draw_control(top, array, y_rail, y_gate, y_driver, y_bit)
            for y in y_gate:
                box(top, M3, array.x0 - 1.0, y - 0.25, array.x1 + 1.0, y + 0.25)
        else:
            _, xv, yv = array.lines[0]
            box(top, M2, xv - 0.2, yv, xv + 0.2, y_rail + RAIL / 2)
            via1(top, xv, y_rail + RAIL / 2)

    # rails of the MIM row: switch vss, driver vss, driver vdd in its n-well
    x1, x2 = 0.0, width
    box(top, M1, x1, y_rail, x2, y_rail + RAIL)
    tap_strip(top, x1 + 1.0, x2 - 1.0, y_rail + RAIL / 2, "p")
    box(top, NSDM, x1, y_rail + RAIL + 0.25, x2, y_rail + RAIL + 0.6 + max(SWITCH_W) + 0.3)
    box(top, M1, x1, y_driver, x2, y_driver + RAIL)
    tap_strip(top, x1 + 1.0, x2 - 1.0, y_driver + RAIL / 2, "p")
    box(top, NSDM, x1, y_driver + 1.25, x2, y_driver + 3.0)
    box(top, PSDM, x1, y_driver + 3.9, x2, y_driver + 6.5)
    box(top, NWELL, x1, y_driver + 3.3, x2, y_driver + 8.2)
    box(top, M1, x1, y_driver + 6.8, x2, y_driver + 7.8)
    tap_strip(top, x1 + 1.0, x2 - 1.0, y_driver + 7.3, "n")
    for name, y in zip(BITS, y_bit):
        box(top, M3, x1, y - 0.25, x2, y + 0.25)
        label(top, M3, name, x1, y - 0.25, x1 + 1.0, y + 0.25)

    # vss from the cell row up both ends to the MIM row's rails
    box(top, M1, 0, 0, width, RAIL - 0.15)
    for xv in (0.5, width - 0.5):
        box(top, M2, xv - 0.4, 0, xv + 0.4, y_driver + RAIL)
        for y in (RAIL / 2, y_rail + RAIL / 2, y_driver + RAIL / 2):
            via1(top, xv - 0.2, y)
            via1(top, xv + 0.2, y)

    # ports
    label(top, M1, "vss", x_row1 + 1.0, 0, x_row1 + 3.0, RAIL - 0.15)
    label(top, M1, "vdda", x_row1 + 1.0, YP1 + 0.2, x_row1 + 3.0, YP1 + 1.2)
    label(top, M2, "vddx", x_row1 + CELL_W + 1.0, VDDX_TRACK - 0.2, x_row1 + CELL_W + 3.0, VDDX_TRACK + 0.2)
    label(top, M1, "vdd", x1, y_driver + 6.8, x1 + 2.0, y_driver + 7.8)
    for net, y in zip(BUSES, y_bus):
        if net in ("inp", "inn", "outp", "outn"):
            x = min(reach[net]) - 0.6
            label(top, M4, net, x, y - 0.3, x + 1.0, y + 0.3)
    return library, top, placed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/rudlo_ladder.gds")
    args = parser.parse_args()
    library, top, placed = build()
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    library.write_gds(args.out)
    (x1, y1), (x2, y2) = top.bounding_box()
    print(f"rudlo_ladder {x2 - x1:.1f} x {y2 - y1:.1f} um, {(x2 - x1) * (y2 - y1):.0f} um2")


if __name__ == "__main__":
    main()
