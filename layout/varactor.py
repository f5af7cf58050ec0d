#!/usr/bin/env python3
"""Tuning varactor layout: python3 layout/varactor.py build/gds/varactor.gds"""

import sys

import gdstk

from layers import (CAPM, DIFF, LI, LICON, MCON, MET1, MET1_LABEL, MET1_PIN, MET2, MET2_LABEL, MET2_PIN, MET3,
                    MET3_LABEL, MET3_PIN, MET4, MET4_LABEL, MET4_PIN, NPC, NSDM, NWELL, POLY, POLY_RES, PSDM, RPM, TAP,
                    VIA, VIA2, VIA3)

# Tuning and temperature groups, bottom to top along the trunk:
# name, coupling MIM side, varactor finger width and fingers, gate resistor length, bias net, channel net
GROUPS = [
    ("4", 20.0, 7.0, 4, 14.5, "tbias", "tsource"),
    ("2", 11.7, 4.75, 8, 9.59, "top", "vtune"),
    ("3", 11.17, 4.0, 2, 9.59, "mid", "vtune"),
    ("1", 23.03, 5.665, 6, 9.59, "low", "vtune"),
]
VARACTOR_L = 0.5

# Temperature group's bias
MULTIPLIER_FINGERS = 160        # Xtnm1 and Xtnm2 side by side, 80 fingers of 10 um each
MULTIPLIER_W = 10.0
MULTIPLIER_L = 0.5
NCAP_FINGERS = 4                # Xtncap in two rows of four
NCAP_W = 10.0
NCAP_L = 18.0
PMOS_FINGERS = 20               # Xtpm
PMOS_W = 10.0
PMOS_L = 0.5
SWITCH_W = 4.0                  # Xtnsettle
INVERTER_P_W = 0.84
INVERTER_N_W = 0.42
SHORT_L = 0.15
DECOUPLING = 20.0               # Xtdec side

# res_high_po_0p35 segments in series, at most 50 um each; lengths and the nets at both ends
SEGMENT_MAX = 50.0
BIAS_RESISTORS = [
    ("tnrf", [17.84], "vdd", "tunf"),
    ("tnr1", [49.1], "tunf", "tng"),
    ("tnr2", [24.08], "tng", "vss"),
    ("tnfilter", [50.0, 50.0], "tunf", "tbias"),
    ("tpr2", [50.0] * 6, "vdd", "tpg"),
    ("tpr1", [50.0] * 3, "tpg", "tsource"),
    ("tprf", [50.0] * 2, "tsource", "vss"),
]
# res_high_po_1p41 ladder, vdd to vss
LADDER = [0.975, 2.85, 11.93, 10.68]

# Floorplan, um; the drawing is mirrored about x = 0, tankp and its groups on the left
TRUNK_W = 2.0
TRUNK_GAP = 2.0
CAP_EDGE = 5.0                  # inner edge of every coupling MIM
CAP_GAP = 4.0                   # between MIMs along the trunk
VARACTOR_EDGE = 32.0            # inner edge of every varactor's diffusion
RESISTOR_EDGE = 41.0            # inner end of every gate resistor
BUS_X = {"tbias": 62.0, "top": 63.5, "mid": 65.0, "low": 66.5, "tsource": 68.0, "vtune": 69.5}
LINE_Y = {"vtune": -3.5, "tsource": -4.7, "low": -5.9, "mid": -7.1, "top": -8.3, "tbias": -9.5}
RING_X = 71.5
RING_TOP = -11.0
RING_W = 0.41


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(cell, layer, x0, x1, y, width):
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, layer, x, y0, y1, width):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def mcon(cell, x, y):
    square(cell, MCON, x, y, 0.17)
    square(cell, MET1, x, y, 0.29)


def via1(cell, x, y):
    square(cell, VIA, x, y, 0.15)
    square(cell, MET1, x, y, 0.32)
    square(cell, MET2, x, y, 0.32)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)
    square(cell, MET2, x, y, 0.4)
    square(cell, MET3, x, y, 0.4)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.2)
    square(cell, MET3, x, y, 0.4)
    square(cell, MET4, x, y, 0.4)


def stack(cell, x, y, top=3):
    via1(cell, x, y)
    if top >= 3:
        via2(cell, x, y)


def port(cell, layer, label, pin, text, x0, y0, x1, y1):
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, pin, x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=label[0], texttype=label[1]))


def count(length, pitch, cut):
    return int((length - cut) / pitch + 1e-9) + 1


# Devices

def mos(cell, x0, y0, w, l, nf, implant=NSDM, gate_below=False):
    """Fingers side by side along x, gates contacted on one li and met1 bar; returns the contact columns' x,
    their met1 span in y, and the gate bar's centre y."""
    pitch = l + 0.29
    width = 0.29 + nf * pitch

    def flip(y):
        return 2 * y0 + w - y if gate_below else y

    def box(layer, ax, ay, bx, by):
        rect(cell, layer, ax, flip(ay), bx, flip(by))

    box(DIFF, x0, y0, x0 + width, y0 + w)
    box(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)

    # source and drain columns
    cuts = count(w - 0.12, 0.34, 0.17)
    first = snap(y0 + (w - (cuts - 1) * 0.34) / 2)
    last = first + (cuts - 1) * 0.34
    vias = count(last - first + 0.17, 0.38, 0.17)
    bottom = snap((first + last) / 2 - (vias - 1) * 0.19)
    low = min(bottom - 0.145, bottom + (vias - 1) * 0.38 + 0.145 - 0.37)
    high = bottom + (vias - 1) * 0.38 + 0.145
    columns = []
    for i in range(nf + 1):
        x = x0 + 0.145 + i * pitch
        columns.append(x)
        for k in range(cuts):
            square(cell, LICON, x, flip(first + k * 0.34), 0.17)
        for k in range(vias):
            square(cell, MCON, x, flip(bottom + k * 0.38), 0.17)
        box(LI, x - 0.085, first - 0.165, x + 0.085, last + 0.165)
        box(MET1, x - 0.115, low, x + 0.115, high)

    # gates, contacted beyond the diffusion
    for i in range(nf):
        gx = x0 + 0.29 + i * pitch
        box(POLY, gx, y0 - 0.13, gx + l, y0 + w + (0.44 if l >= 0.27 else 0.11))
        centre = gx + l / 2
        if l < 0.27:
            box(POLY, centre - 0.135, y0 + w + 0.11, centre + 0.135, y0 + w + 0.44)
        heads = count(max(l - 0.1, 0.17), 0.34, 0.17)
        for k in range(heads):
            x = centre + (k - (heads - 1) / 2) * 0.34
            box(LICON, x - 0.085, y0 + w + 0.19, x + 0.085, y0 + w + 0.36)
    box(NPC, x0, y0 + w + 0.09, x0 + width, y0 + w + 0.46)
    box(LI, x0 + 0.145, y0 + w + 0.19, x0 + width - 0.145, y0 + w + 0.36)
    bar = width - 0.29
    vias = count(bar, 0.38, 0.17)
    start = x0 + 0.145 + (bar - (vias - 1) * 0.38) / 2
    for k in range(vias):
        box(MCON, start + k * 0.38 - 0.085, y0 + w + 0.19, start + k * 0.38 + 0.085, y0 + w + 0.36)
    reach = max((vias - 1) * 0.38 / 2 + 0.145, 0.185)
    middle = x0 + width / 2
    box(MET1, middle - reach, y0 + w + 0.16, middle + reach, y0 + w + 0.39)
    return columns, sorted((flip(low), flip(high))), flip(y0 + w + 0.275), x0 + width


def resistor(cell, u0, v, length, width, along_x=True):
    """res_high_po body from u0 to u0 + length, heads of 2.08 um at both ends; returns the heads' centres."""
    def box(layer, a0, b0, a1, b1):
        if along_x:
            rect(cell, layer, a0, b0, a1, b1)
        else:
            rect(cell, layer, b0, a0, b1, a1)

    def dot(layer, a, b, size):
        box(layer, a - size / 2, b - size / 2, a + size / 2, b + size / 2)

    u1 = u0 + length
    half = width / 2
    box(POLY, u0 - 2.08, v - half, u1 + 2.08, v + half)
    box(POLY_RES, u0, v - half, u1, v + half)
    box(NPC, u0 - 2.175, v - half - 0.095, u1 + 2.175, v + half + 0.095)
    box(RPM, u0 - 2.28, v - max(half + 0.2, 0.635), u1 + 2.28, v + max(half + 0.2, 0.635))
    box(PSDM, u0 - 2.28, v - max(half + 0.2, 0.635), u1 + 2.28, v + max(half + 0.2, 0.635))
    slots = [0.0] if width < 1 else [-0.355, 0.355]
    rows = [-0.54, -0.18, 0.18, 0.54] if width > 1 else [0.0]
    metal = 0.125 if width < 1 else 0.655
    for sign, end in ((1, u1), (-1, u0)):
        def head(layer, a, b, v0, v1):
            p, q = end + sign * a, end + sign * b
            box(layer, min(p, q), v0, max(p, q), v1)
        for s in slots:
            head(LICON, 0, 2.0, v + s - 0.095, v + s + 0.095)
        head(LI, -0.08, 2.08, v - half, v + half)
        head(MET1, -0.055, 2.05, v - metal, v + metal)
        for k in range(6):
            for r in rows:
                dot(MCON, end + sign * (0.095 + k * 0.36), v + r, 0.17)
    ends = [(u0 - 1.04, v), (u1 + 1.04, v)]
    return ends if along_x else [(b, a) for a, b in ends]


def mim(cell, x0, y0, w, l):
    """cap_mim_m3_1: capm on a met3 bottom plate, via3 array to the met4 top plate."""
    rect(cell, CAPM, x0, y0, x0 + w, y0 + l)
    rect(cell, MET3, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    rect(cell, MET4, x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    nx, ny = count(w - 0.57, 0.4, 0.2), count(l - 0.57, 0.4, 0.2)
    sx = x0 + (w - (nx - 1) * 0.4) / 2
    sy = y0 + (l - (ny - 1) * 0.4) / 2
    for i in range(nx):
        for k in range(ny):
            square(cell, VIA3, sx + i * 0.4, sy + k * 0.4, 0.2)


def tap(cell, x0, y0, x1, y1, implant=PSDM, metal=True):
    """Substrate or well tap strip with li, and met1 over it."""
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, LI, x0, y0, x1, y1)
    if metal:
        rect(cell, MET1, x0, y0, x1, y1)
    along_x = x1 - x0 > y1 - y0
    length = (x1 - x0) if along_x else (y1 - y0)
    n = count(length - 0.24, 0.38, 0.17)
    start = (x0 if along_x else y0) + (length - (n - 1) * 0.38) / 2
    for k in range(n):
        a = start + k * 0.38
        x, y = (a, (y0 + y1) / 2) if along_x else ((x0 + x1) / 2, a)
        square(cell, LICON, x, y, 0.17)
        if metal:
            square(cell, MCON, x, y, 0.17)


def ring(cell, x0, y0, x1, y1):
    tap(cell, x0, y1 - RING_W, x1, y1)
    tap(cell, x0, y0, x1, y0 + RING_W)
    tap(cell, x0, y0 + RING_W, x0 + RING_W, y1 - RING_W)
    tap(cell, x1 - RING_W, y0 + RING_W, x1, y1 - RING_W)


# Tank side, drawn for tankp and mirrored for tankn

def tank_side(cell):
    """Trunk half, coupling MIMs, varactors, gate resistors and their bias buses; returns the trunk's top."""
    inner = -TRUNK_GAP / 2
    reach = {}
    y0 = 0.0
    for name, side, finger, nf, length, bias, channel in GROUPS:
        centre = y0 + side / 2

        # coupling MIM, top plate strapped to the trunk
        mim(cell, -CAP_EDGE - side, y0, side, side)
        strap = min(side - 2.0, 8.0)
        rect(cell, MET4, -CAP_EDGE - 1.0, centre - strap / 2, inner - TRUNK_W / 2, centre + strap / 2)

        # varactor, gate bar on top and channel bar below
        width = 0.29 + nf * (VARACTOR_L + 0.29)
        x0, bottom = -VARACTOR_EDGE - width, snap(centre - finger / 2)
        columns, (low, high), gate, _ = mos(cell, x0, bottom, finger, VARACTOR_L, nf)
        for x in columns:
            rect(cell, MET1, x - 0.115, bottom - 0.6, x + 0.115, low)
        channel_y = bottom - 0.75
        hwire(cell, MET1, columns[0] - 0.115, columns[-1] + 0.115, channel_y, 0.3)

        # gate to the MIM's bottom plate
        joint = -VARACTOR_EDGE + 1.0
        hwire(cell, MET1, x0 + width / 2, joint, gate, 0.23)
        stack(cell, joint, gate)
        hwire(cell, MET3, joint - 0.2, -CAP_EDGE - side, gate, 0.6)

        # gate resistor to the bias bus
        far, near = resistor(cell, -RESISTOR_EDGE - 2.08 - length, gate, length, 0.35)
        hwire(cell, MET1, near[0], x0 + width / 2, gate, 0.23)
        via1(cell, *far)
        hwire(cell, MET2, far[0], -BUS_X[bias], gate, 0.3)
        via2(cell, -BUS_X[bias], gate)
        reach[bias] = max(reach.get(bias, -99), gate)

        # channel to its bus
        via1(cell, columns[0], channel_y)
        hwire(cell, MET2, columns[0], -BUS_X[channel], channel_y, 0.3)
        via2(cell, -BUS_X[channel], channel_y)
        reach[channel] = max(reach.get(channel, -99), channel_y)
        y0 += side + CAP_GAP

    top = y0 - CAP_GAP + 3.0
    rect(cell, MET4, inner - TRUNK_W, -1.0, inner, top)

    # varactor body tie, li on a tap strip down to the guard ring
    tap(cell, -RESISTOR_EDGE + 1.1, RING_TOP - RING_W, -RESISTOR_EDGE + 1.51, y0 - CAP_GAP, metal=False)

    # bias buses down to their lines across the block
    for net, x in BUS_X.items():
        vwire(cell, MET3, -x, LINE_Y[net] - 0.2, reach[net] + 0.2, 0.8)
        via2(cell, -x, LINE_Y[net])
    return top


def main(path):
    library = gdstk.Library("varactor")
    top = library.new_cell("varactor")
    side = gdstk.Cell("side")
    trunk_top = tank_side(side)
    top.add(gdstk.Reference(side))
    top.add(gdstk.Reference(side, rotation=3.141592653589793, x_reflection=True))
    top.flatten()

    # lines that join the two sides' buses
    for net, y in LINE_Y.items():
        hwire(top, MET2, -BUS_X[net], BUS_X[net], y, 0.6)

    # ports
    inner = TRUNK_GAP / 2
    port(top, MET4, MET4_LABEL, MET4_PIN, "tankp", -inner - TRUNK_W, trunk_top - 2.0, -inner, trunk_top)
    port(top, MET4, MET4_LABEL, MET4_PIN, "tankn", inner, trunk_top - 2.0, inner + TRUNK_W, trunk_top)
    vtune = BUS_X["vtune"]
    port(top, MET2, MET2_LABEL, MET2_PIN, "vtune", -vtune - 0.4, LINE_Y["vtune"] - 0.3, -vtune + 0.4,
         LINE_Y["vtune"] + 0.3)

    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1])
