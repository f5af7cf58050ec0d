#!/usr/bin/env python3
"""Tuning varactor layout: python3 layout/varactor.py build/gds/varactor.gds"""

import sys

import gdstk

from grid import box as rect, snap
from layers import (CAPM, DIFF, LI, LICON, MCON, MET1, MET1_LABEL, MET1_PIN, MET2, MET2_LABEL, MET2_PIN, MET3, MET4,
                    MET4_LABEL, MET4_PIN, NPC, NSDM, NWELL, POLY, POLY_RES, PSDM, RPM, TAP, VIA, VIA2, VIA3)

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
RING_BOTTOM = -86.0
RESISTOR_X = -69.0               # first bias resistor segment
PITCH = 1.4                     # between segments, two met3 drops each
RESISTOR_TOP = -31.08
NCAP_X = -46.0
TBIAS_X = -10.0
DECOUPLING_X = 40.0
LADDER_X = -45.0
LADDER_BOTTOM = -80.0
PMOS_X = -30.0
PMOS_Y = -78.0
SETTLE_X = -8.0
SWITCH_Y = -74.0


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
    their met1 span in y, the gate bar's centre y and the diffusion's right edge."""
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

    # gates, contacted beyond the diffusion; a p diffusion keeps the poly contact 0.045 further off
    gap = 0.19 if implant == NSDM else 0.235
    top = y0 + w + gap
    for i in range(nf):
        gx = x0 + 0.29 + i * pitch
        box(POLY, gx, y0 - 0.13, gx + l, top + (0.25 if l >= 0.27 else -0.08))
        centre = gx + l / 2
        if l < 0.27:
            box(POLY, centre - 0.135, top - 0.08, centre + 0.135, top + 0.25)
        heads = count(max(l - 0.1, 0.17), 0.34, 0.17)
        for k in range(heads):
            x = centre + (k - (heads - 1) / 2) * 0.34
            box(LICON, x - 0.085, top, x + 0.085, top + 0.17)
    box(NPC, x0, top - 0.1, x0 + width, top + 0.27)
    box(LI, x0 + 0.145, top, x0 + width - 0.145, top + 0.17)
    bar = width - 0.29
    vias = count(bar, 0.38, 0.17)
    start = x0 + 0.145 + (bar - (vias - 1) * 0.38) / 2
    for k in range(vias):
        box(MCON, start + k * 0.38 - 0.085, top, start + k * 0.38 + 0.085, top + 0.17)
    half = max((vias - 1) * 0.38 / 2 + 0.145, 0.185)
    middle = x0 + width / 2
    box(MET1, middle - half, top - 0.03, middle + half, top + 0.2)
    return columns, sorted((flip(low), flip(high))), flip(top + 0.085), x0 + width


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
        columns, (low, _), gate, _ = mos(cell, x0, bottom, finger, VARACTOR_L, nf)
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
    tap(cell, -RESISTOR_EDGE + 1.1, RING_TOP, -RESISTOR_EDGE + 1.51, y0 - CAP_GAP, metal=False)

    # bias buses down to their lines across the block
    for net, x in BUS_X.items():
        vwire(cell, MET3, -x, LINE_Y[net] - 0.2, reach[net] + 0.2, 0.8)
        via2(cell, -x, LINE_Y[net])
    return top


# Gate bias ladder and the temperature group's bias, inside the guard ring

def bias_block(cell):
    """Returns the y of the vdd rail and the settle input's place."""
    ring(cell, -RING_X, RING_BOTTOM, RING_X, RING_TOP)
    rails = dict(LINE_Y)

    # VGS multiplier, Xtnm1 and Xtnm2 as one row; drains on a met2 bar, sources to the tap below
    width = 0.29 + MULTIPLIER_FINGERS * (MULTIPLIER_L + 0.29)
    x0, y0 = -snap(width / 2), -14.5 - MULTIPLIER_W
    columns, (low, _), gate, _ = mos(cell, x0, y0, MULTIPLIER_W, MULTIPLIER_L, MULTIPLIER_FINGERS)
    rails["tunf"] = y0 + MULTIPLIER_W / 2
    for i, x in enumerate(columns):
        if i % 2:
            via1(cell, x, rails["tunf"])
        else:
            rect(cell, MET1, x - 0.115, y0 - 2.4, x + 0.115, low)
    hwire(cell, MET2, RESISTOR_X - 0.5, x0 + width, rails["tunf"], 0.32)
    tap(cell, -RING_X + RING_W, y0 - 2.7, RING_X - RING_W, y0 - 2.29)
    rails["tng"] = gate

    # bias resistors, upright segments with their tops aligned, in series by met1 at alternate ends
    ends = {}
    index = 0
    for name, lengths, _, _ in BIAS_RESISTORS:
        heads = []
        upward = name == "tprf"
        for k, length in enumerate(lengths):
            x = RESISTOR_X + PITCH * (index + k)
            low, high = resistor(cell, RESISTOR_TOP - length, x, length, 0.35, along_x=False)
            heads.append((high, low) if (k % 2 == 0) != upward else (low, high))
        for k in range(len(lengths) - 1):
            (xa, ya), (xb, yb) = heads[k][1], heads[k + 1][0]
            hwire(cell, MET1, xa, xb, ya, 0.25)
        ends[name] = (heads[0][0], heads[-1][1])
        index += len(lengths)

    def drop(point, net, x=None):
        """met3 from a resistor head, or any met1 point, to the net's met2 rail."""
        px, py = point
        x = px if x is None else x
        via1(cell, px, py)
        if x != px:
            hwire(cell, MET2, px, x, py, 0.3)
        via2(cell, x, py)
        vwire(cell, MET3, x, min(py, rails[net]) - 0.2, max(py, rails[net]) + 0.2, 0.3)
        via2(cell, x, rails[net])

    drop(ends["tnrf"][0], "tunf")
    drop(ends["tnfilter"][0], "tunf")
    drop(ends["tnr1"][1], "tunf", ends["tnr1"][1][0] + PITCH / 2)
    drop(ends["tnr1"][0], "tng")
    drop(ends["tnr2"][0], "tng")
    hwire(cell, MET2, ends["tnr1"][0][0], x0 + 1.0, rails["tng"], 0.3)
    via1(cell, x0 + 1.0, rails["tng"])
    rails["tbias"] = LINE_Y["tbias"]
    drop(ends["tnfilter"][1], "tbias")
    hwire(cell, MET2, ends["tnfilter"][1][0] - 0.2, -BUS_X["tbias"], rails["tbias"], 0.6)
    rails["vdd"] = RING_BOTTOM + 1.0
    drop(ends["tnrf"][1], "vdd")
    drop(ends["tpr2"][0], "vdd", ends["tpr2"][0][0] + PITCH / 2)
    drop(ends["tprf"][0], "tsource", ends["tprf"][0][0] - PITCH / 2)
    for a, b in (("tpr2", "tpr1"), ("tpr1", "tprf")):
        hwire(cell, MET1, ends[a][1][0], ends[b][0][0], ends[a][1][1], 0.25)
    for name in ("tnr2", "tprf"):
        x, y = ends[name][1]
        rect(cell, MET1, x - 0.125, RING_BOTTOM, x + 0.125, y)
    for layer in (RPM, PSDM):
        rect(cell, layer, RESISTOR_X - 0.635, RESISTOR_TOP - SEGMENT_MAX - 2.28, RESISTOR_X + PITCH * (index - 1) + 0.635,
             RESISTOR_TOP + 2.28)

    # Xtncap in two rows, gates on tbias, channel and body on vss
    for y0 in (-40.0, -54.0):
        columns, (low, _), gate, right = mos(cell, NCAP_X, y0, NCAP_W, NCAP_L, NCAP_FINGERS)
        for x in columns:
            rect(cell, MET1, x - 0.115, y0 - 1.3, x + 0.115, low)
        tap(cell, NCAP_X, y0 - 1.5, RING_X - RING_W, y0 - 1.09)
        stack(cell, TBIAS_X, gate)
    vwire(cell, MET3, TBIAS_X, SWITCH_Y + 1.0, LINE_Y["tbias"] + 0.2, 0.3)
    via2(cell, TBIAS_X, LINE_Y["tbias"])

    # decoupling MIM, bottom plate to the ring, top plate up to the tsource line
    mim(cell, DECOUPLING_X, -52.0, DECOUPLING, DECOUPLING)
    rect(cell, MET3, DECOUPLING_X + DECOUPLING, -43.0, RING_X - 0.2, -41.0)
    stack(cell, RING_X - 0.2, -42.0)
    middle = DECOUPLING_X + DECOUPLING / 2
    rect(cell, MET4, middle - 1.0, -32.5, middle + 1.0, -29.4)
    via3(cell, middle, -29.8)
    vwire(cell, MET3, middle, -30.0, LINE_Y["tsource"] + 0.2, 0.4)
    via2(cell, middle, LINE_Y["tsource"])

    # ladder, upright res_high_po_1p41 with their bottoms aligned
    heads = []
    for k, length in enumerate(LADDER):
        heads.append(resistor(cell, LADDER_BOTTOM, LADDER_X + 3.0 * k, length, 1.41, along_x=False))
    (xa, ya), (xb, yb) = heads[0][0], heads[1][0]
    hwire(cell, MET1, xa, xb, ya, 0.5)
    (xc, yc), (xd, yd) = heads[2][0], heads[3][0]
    hwire(cell, MET1, xc, xd, yc, 0.5)
    mid = (heads[1][1][0] + heads[2][1][0]) / 2
    hwire(cell, MET1, heads[1][1][0], mid, heads[1][1][1], 0.5)
    hwire(cell, MET1, mid, heads[2][1][0], heads[2][1][1], 0.5)
    vwire(cell, MET1, mid, heads[1][1][1], heads[2][1][1], 0.3)
    drop(heads[0][1], "vdd")
    drop(((xa + xb) / 2, ya), "top")
    drop((mid, (heads[1][1][1] + heads[2][1][1]) / 2), "mid")
    drop(((xc + xd) / 2, yc), "low")
    rect(cell, MET1, xd - 0.15, heads[3][1][1], xd + 0.15, -54.0 - 1.3)

    # Xtpm with the settle switch and inverter in one n-well
    rect(cell, NWELL, PMOS_X - 1.5, RING_BOTTOM + 1.6, SETTLE_X + 3.5, PMOS_Y + PMOS_W + 1.0)
    columns, (low, _), gate, right = mos(cell, PMOS_X, PMOS_Y, PMOS_W, PMOS_L, PMOS_FINGERS, PSDM)
    rails["tsource_p"] = PMOS_Y + PMOS_W / 2
    for i, x in enumerate(columns):
        if i % 2:
            via1(cell, x, rails["tsource_p"])
        else:
            rect(cell, MET1, x - 0.115, RING_BOTTOM + 2.0, x + 0.115, low)
    hwire(cell, MET2, ends["tprf"][0][0] - PITCH / 2, right, rails["tsource_p"], 0.32)
    via2(cell, ends["tprf"][0][0] - PITCH / 2, rails["tsource_p"])
    tap(cell, PMOS_X - 1.31, RING_BOTTOM + 2.0, SETTLE_X + 2.7, RING_BOTTOM + 2.41, NSDM)
    tap(cell, PMOS_X - 1.31, RING_BOTTOM + 2.41, PMOS_X - 0.9, PMOS_Y + PMOS_W, NSDM)
    tap(cell, right + 0.9, RING_BOTTOM + 2.41, right + 1.31, PMOS_Y + PMOS_W, NSDM)
    via1(cell, PMOS_X, RING_BOTTOM + 2.2)
    vwire(cell, MET2, PMOS_X, rails["vdd"], RING_BOTTOM + 2.2, 0.32)
    rails["tpg"] = gate
    drop(ends["tpr2"][1], "tpg", ends["tpr2"][1][0] + PITCH / 2)
    hwire(cell, MET2, ends["tpr2"][1][0] + PITCH / 2, PMOS_X + 1.0, gate, 0.3)
    via1(cell, PMOS_X + 1.0, gate)

    # settle switch: tunf to tbias, gate on settleb
    columns, _, switch_gate, _ = mos(cell, SETTLE_X - 3.0, SWITCH_Y, SWITCH_W, SHORT_L, 1, PSDM)
    drop((columns[0], SWITCH_Y + 3.0), "tunf")
    via1(cell, columns[1], SWITCH_Y + 1.0)
    hwire(cell, MET2, columns[1], TBIAS_X, SWITCH_Y + 1.0, 0.4)
    via2(cell, TBIAS_X, SWITCH_Y + 1.0)

    # inverter for settleb
    p_columns, _, p_gate, _ = mos(cell, SETTLE_X, SWITCH_Y, INVERTER_P_W, SHORT_L, 1, PSDM)
    rect(cell, MET1, p_columns[1] - 0.115, RING_BOTTOM + 2.0, p_columns[1] + 0.115, SWITCH_Y + 0.4)
    n_y = SWITCH_Y - 6.0
    n_columns, _, n_gate, _ = mos(cell, SETTLE_X + 5.0, n_y, INVERTER_N_W, SHORT_L, 1)
    rect(cell, MET1, n_columns[1] - 0.115, RING_BOTTOM, n_columns[1] + 0.115, n_y + 0.3)

    # settleb: switch gate, inverter drains
    path = [(columns[0] + 0.22, switch_gate), (SETTLE_X - 1.0, switch_gate), (SETTLE_X - 1.0, SWITCH_Y + 0.4),
            (SETTLE_X + 4.0, SWITCH_Y + 0.4), (SETTLE_X + 4.0, n_y + 0.17), (n_columns[0], n_y + 0.17)]
    cell.add(gdstk.FlexPath(path, 0.3, layer=MET2[0], datatype=MET2[1]))
    via1(cell, *path[0])
    via1(cell, p_columns[0], SWITCH_Y + 0.4)
    via1(cell, n_columns[0], n_y + 0.17)

    # settle: both inverter gates
    path = [(p_columns[0] + 0.22, p_gate), (SETTLE_X + 6.5, p_gate), (SETTLE_X + 6.5, n_gate), (n_columns[0] + 0.22, n_gate)]
    cell.add(gdstk.FlexPath(path, 0.3, layer=MET2[0], datatype=MET2[1]))
    via1(cell, *path[0])
    via1(cell, *path[-1])
    return rails["vdd"], (SETTLE_X + 6.5, (p_gate + n_gate) / 2)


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
    vdd, settle = bias_block(top)
    port(top, MET2, MET2_LABEL, MET2_PIN, "vdd", RESISTOR_X - 0.6, vdd - 0.2, 0.0, vdd + 0.2)
    port(top, MET2, MET2_LABEL, MET2_PIN, "settle", settle[0] - 0.15, settle[1] - 0.15, settle[0] + 0.15, settle[1] + 0.15)
    port(top, MET1, MET1_LABEL, MET1_PIN, "vss", -RING_X, RING_BOTTOM, -RING_X + RING_W, RING_BOTTOM + RING_W)
    vtune = BUS_X["vtune"]
    port(top, MET2, MET2_LABEL, MET2_PIN, "vtune", -vtune - 0.4, LINE_Y["vtune"] - 0.3, -vtune + 0.4,
         LINE_Y["vtune"] + 0.3)

    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1])
