#!/usr/bin/env python3
"""U-TSPC 2/3 prescaler drawn with gdstk: python3 layout/prescaler.py build/gds/prescaler.gds"""

import sys
from pathlib import Path

import gdstk

from grid import box, snap
from layers import (DIFF, LI, LICON, LVTN, MCON, MET1, MET1_LABEL, MET1_PIN, MET2, NPC, NSDM, NWELL, POLY, PSDM,
                    TAP, VIA)

# Devices of the schematic: kind, gate net, finger width and gate length in um.
# Every device is folded into fingers of at most 2 um that share their diffusion strips.
DEVICES = {
    "header": ("pfet", "mc", 1.8, 0.15),            # 5 fingers, w=9
    "decap": ("nfet", "vdd_dff1", 2.0, 2.0),        # 1 finger, w=2 l=2

    "dff1_p1": ("pfet", "q2", 1.665, 0.15),         # 3 fingers, w=5
    "dff1_p2": ("pfet", "clk", 1.835, 0.15),        # 3 fingers, w=5.5
    "dff1_p3": ("pfet", "clk", 1.665, 0.15),        # 3 fingers, w=5
    "dff1_p4": ("pfet", "dff1_s2", 2.0, 0.15),      # 2 fingers, w=4
    "dff1_n1": ("nfet_lvt", "q2", 1.0, 0.15),
    "dff1_n2": ("nfet_lvt", "mc", 0.7, 0.15),
    "dff1_n3": ("nfet_lvt", "dff1_s1", 1.5, 0.15),  # 2 fingers, w=3
    "dff1_n4": ("nfet_lvt", "clk", 1.5, 0.15),      # 2 fingers, w=3
    "dff1_n5": ("nfet_lvt", "clk", 2.0, 0.15),
    "dff1_n6": ("nfet_lvt", "dff1_s2", 2.0, 0.15),

    "inv1_p": ("pfet", "q1", 2.0, 0.15),
    "inv1_n": ("nfet_lvt", "q1", 1.25, 0.15),

    "dff2_p1": ("pfet", "q1b", 1.5, 0.15),          # 2 fingers, w=3
    "dff2_p2": ("pfet", "q2", 2.0, 0.15),           # 2 fingers, w=4
    "dff2_p3": ("pfet", "clk", 1.665, 0.15),        # 3 fingers, w=5
    "dff2_p4": ("pfet", "clk", 1.75, 0.15),         # 2 fingers, w=3.5
    "dff2_p5": ("pfet", "dff2_s2", 2.0, 0.15),      # 3 fingers, w=6
    "dff2_n1": ("nfet_lvt", "q1b", 1.0, 0.15),
    "dff2_n2": ("nfet_lvt", "q2", 1.0, 0.15),
    "dff2_n3": ("nfet_lvt", "dff2_s1", 1.75, 0.15),  # 2 fingers, w=3.5
    "dff2_n4": ("nfet_lvt", "clk", 1.75, 0.15),      # 2 fingers, w=3.5
    "dff2_n5": ("nfet_lvt", "clk", 1.5, 0.15),       # 2 fingers, w=3
    "dff2_n6": ("nfet_lvt", "dff2_s2", 1.5, 0.15),   # 2 fingers, w=3

    "buf1_p": ("pfet", "q2", 1.25, 0.15),           # 2 fingers, w=2.5
    "buf1_n": ("nfet_lvt", "q2", 1.5, 0.15),
    "buf2_p": ("pfet", "buf", 2.0, 0.15),           # 3 fingers, w=6
    "buf2_n": ("nfet_lvt", "buf", 1.75, 0.15),      # 2 fingers, w=3.5
}

# Diffusion strips, left to right: x of each contact with its net, and of each gate finger with its device.
# Two gates in a row share an uncontacted diffusion node (a series stack of single fingers).
STRIPS = [
    # header and reservoir
    [(0.125, "vdd"), (0.34, "header"), (0.555, "vdd_dff1"), (0.77, "header"), (0.985, "vdd"), (1.2, "header"),
     (1.415, "vdd_dff1"), (1.63, "header"), (1.845, "vdd"), (2.06, "header"), (2.275, "vdd_dff1")],
    [(0.125, "vss"), (1.265, "decap"), (2.405, "vss")],

    # dff1
    [(2.925, "dff1_s2"), (3.14, "dff1_p3"), (3.355, "vdd_dff1"), (3.57, "dff1_p3"), (3.785, "dff1_s2"),
     (4.0, "dff1_p3"), (4.215, "vdd_dff1"), (4.475, "dff1_p4"), (4.69, "q1"), (4.905, "dff1_p4"),
     (5.165, "vdd_dff1"), (5.38, "dff1_p1"), (5.595, "dff1_a"), (5.81, "dff1_p1"), (6.025, "vdd_dff1"),
     (6.24, "dff1_p1"), (6.455, "dff1_a"), (6.715, "dff1_p2"), (6.93, "dff1_s1"), (7.145, "dff1_p2"),
     (7.36, "dff1_a"), (7.575, "dff1_p2"), (7.79, "dff1_s1")],
    [(4.21, "q1"), (4.425, "dff1_n5"), (4.855, "dff1_n6"), (5.115, "vss"), (5.33, "dff1_n2"), (5.545, "dff1_s1"),
     (5.805, "dff1_n1"), (6.02, "vss"), (6.28, "dff1_n3"), (6.495, "dff1_b"), (6.71, "dff1_n4"),
     (6.925, "dff1_s2"), (7.14, "dff1_n4"), (7.355, "dff1_b"), (7.57, "dff1_n3"), (7.785, "vss")],

    # inv1
    [(8.31, "vdd"), (8.525, "inv1_p"), (8.74, "q1b")],
    [(8.31, "vss"), (8.525, "inv1_n"), (8.74, "q1b")],

    # dff2
    [(9.26, "dff2_a"), (9.475, "dff2_p1"), (9.69, "vdd"), (9.905, "dff2_p1"), (10.12, "dff2_a"), (10.38, "dff2_p2"),
     (10.595, "vdd"), (10.81, "dff2_p2"), (11.07, "dff2_a"), (11.285, "dff2_p3"), (11.5, "dff2_s1"),
     (11.715, "dff2_p3"), (11.93, "dff2_a"), (12.145, "dff2_p3"), (12.36, "dff2_s1")],
    [(12.88, "vdd"), (13.095, "dff2_p4"), (13.31, "dff2_s2"), (13.525, "dff2_p4"), (13.74, "vdd"), (14.0, "dff2_p5"),
     (14.215, "q2"), (14.43, "dff2_p5"), (14.645, "vdd"), (14.86, "dff2_p5"), (15.075, "q2")],
    [(9.79, "dff2_s1"), (10.005, "dff2_n1"), (10.435, "dff2_n2"), (10.65, "vss"), (10.91, "dff2_n3"),
     (11.125, "dff2_c"), (11.34, "dff2_n4"), (11.555, "dff2_s2"), (11.77, "dff2_n4"), (11.985, "dff2_c"),
     (12.2, "dff2_n3"), (12.46, "vss"), (12.675, "dff2_n6"), (12.89, "dff2_d"), (13.105, "dff2_n5"), (13.32, "q2"),
     (13.535, "dff2_n5"), (13.75, "dff2_d"), (13.965, "dff2_n6"), (14.18, "vss")],

    # buffers
    [(15.595, "vdd"), (15.81, "buf1_p"), (16.025, "buf"), (16.24, "buf1_p"), (16.455, "vdd"), (16.715, "buf2_p"),
     (16.93, "out"), (17.145, "buf2_p"), (17.36, "vdd"), (17.575, "buf2_p"), (17.79, "out")],
    [(15.975, "buf"), (16.19, "buf1_n"), (16.405, "vss"), (16.665, "buf2_n"), (16.88, "out"), (17.095, "buf2_n"),
     (17.31, "vss")],
]

# Met1 tracks over each row, from point to point; every contact of the net in that row drops onto its track
NMOS_TRACKS = {
    "q1": [(4.05, -0.2), (4.85, -0.2)],
    "dff1_b": [(6.335, -0.2), (7.515, -0.2)],
    "dff1_s2": [(4.93, -0.62), (7.085, -0.62)],
    "dff1_s1": [(5.385, -1.04), (7.09, -1.04)],
    "q1b": [(8.58, -0.2), (8.92, -0.2)],
    "dff2_s1": [(9.63, -0.62), (11.66, -0.62)],
    "dff2_c": [(10.965, -0.2), (12.145, -0.2)],
    "dff2_s2": [(11.395, -1.04), (13.47, -1.04)],
    "dff2_d": [(12.73, -0.2), (13.91, -0.2)],
    "q2": [(13.16, -0.62), (14.375, -0.62)],
    "buf": [(15.815, -0.2), (16.185, -0.2)],
    "out": [(16.72, -0.2), (17.09, -0.2)],
}
PMOS_TRACKS = {
    "vdd_dff1": [(0.395, 3.14), (6.185, 3.14)],
    "dff1_s2": [(2.765, 3.56), (5.25, 3.56)],
    "q1": [(4.53, 3.98), (4.87, 3.98)],
    "dff1_a": [(5.435, 3.56), (7.52, 3.56)],
    "dff1_s1": [(6.77, 3.14), (7.95, 3.14)],
    "q1b": [(8.58, 3.14), (8.92, 3.14)],
    "dff2_a": [(9.1, 3.14), (12.09, 3.14)],
    "dff2_s1": [(11.34, 3.56), (12.52, 3.56)],
    "dff2_s2": [(13.15, 3.14), (13.49, 3.14)],
    "q2": [(14.055, 3.14), (15.235, 3.14)],
    "buf": [(15.865, 3.14), (16.205, 3.14)],
    "out": [(16.77, 3.14), (17.95, 3.14)],
}

# Gate lines between the rows: met1 from point to point over the gate pads of the net
GATE_LINES = [
    ("vdd_dff1", [(1.105, 0.37), (1.445, 0.37)]),
    ("q1", [(4.53, 0.37), (8.685, 0.37)]),
    ("dff2_s1", [(10.75, 0.37), (12.36, 0.37)]),
    ("mc", [(1.04, 0.92), (5.49, 0.92)]),
    ("dff1_s1", [(6.12, 0.92), (7.73, 0.92)]),
    ("clk", [(3.41, 1.47), (13.265, 1.47)]),
    ("dff1_s2", [(4.695, 2.02), (5.25, 2.02)]),
    ("q1b", [(8.58, 2.02), (10.065, 2.02)]),
    ("dff2_s2", [(12.515, 2.02), (14.59, 2.02)]),
    ("buf", [(15.865, 2.02), (17.305, 2.02)]),
    ("q2", [(5.65, 2.57), (16.35, 2.57)]),
]

# Gate pads: net, x and y of the contacted pad, then the x of the nmos and the pmos fingers that it joins
GATE_PADS = [
    # header and reservoir
    ("vdd_dff1", 1.265, 0.37, [1.265], []),
    ("mc", 1.2, 0.92, [], [0.34, 0.77, 1.2, 1.63, 2.06]),

    # dff1
    ("clk", 3.57, 1.47, [4.425], [3.14, 3.57, 4.0]),
    ("dff1_s2", 4.855, 2.02, [4.855], [4.475, 4.905]),
    ("mc", 5.33, 0.92, [5.33], []),
    ("q2", 5.81, 2.57, [5.805], [5.38, 5.81, 6.24]),
    ("dff1_s1", 6.28, 0.92, [6.28], []),
    ("clk", 7.14, 1.47, [6.71, 7.14], [6.715, 7.145, 7.575]),
    ("dff1_s1", 7.57, 0.92, [7.57], []),

    # inv1
    ("q1", 8.525, 0.37, [8.525], [8.525]),

    # dff2
    ("q1b", 9.905, 2.02, [10.005], [9.475, 9.905]),
    ("q2", 10.435, 2.57, [10.435], [10.38, 10.81]),
    ("dff2_s1", 10.91, 0.37, [10.91], []),
    ("clk", 11.715, 1.47, [11.34, 11.77], [11.285, 11.715, 12.145]),
    ("dff2_s1", 12.2, 0.37, [12.2], []),
    ("dff2_s2", 12.675, 2.02, [12.675], []),
    ("clk", 13.105, 1.47, [13.105, 13.535], [13.095, 13.525]),
    ("dff2_s2", 14.43, 2.02, [13.965], [14.0, 14.43, 14.86]),

    # buffers
    ("q2", 16.19, 2.57, [16.19], [15.81, 16.24]),
    ("buf", 17.145, 2.02, [16.665, 17.095], [16.715, 17.145, 17.575]),
]

# Met2 jumpers, each with a via onto every met1 line of its net that it meets
JUMPERS = [
    ("vdd_dff1", [(1.265, 0.37), (1.265, 3.14)]),
    ("q1", [(4.69, -0.2), (4.69, 0.37), (4.69, 3.98)]),
    ("dff1_s2", [(5.09, -0.62), (5.09, 2.02), (5.09, 3.56)]),
    ("dff1_s1", [(6.93, -1.04), (6.93, 0.92), (6.93, 3.14)]),
    ("q1b", [(8.74, -0.2), (8.74, 2.02), (8.74, 3.14)]),
    ("dff2_s1", [(11.5, -0.62), (11.5, 0.37), (11.5, 3.56)]),
    ("dff2_s2", [(13.31, -1.04), (13.31, 2.02), (13.31, 3.14)]),
    ("q2", [(14.215, -0.62), (14.215, 2.57), (14.215, 3.14)]),
    ("buf", [(16.025, -0.2), (16.025, 2.02), (16.025, 3.14)]),
    ("out", [(16.93, -0.2), (16.93, 3.14)]),
]

# Ports on met1 lines; vdd and vss are labelled on their rails
PORTS = [("clk", 3.48, 1.47), ("mc", 1.11, 0.92), ("out", 16.79, -0.2)]

# Cell outline in x, and the inner edges of the two rows: nmos diffusion hangs below 0, pmos stands above 2.94
LEFT, RIGHT = -0.3, 18.215
PMOS_EDGE = 2.94

# Rules, in um
CUT = 0.17
CUT_PITCH = 0.34
DIFF_END = 0.125        # licon half width and 0.04 of diffusion
STEP = 0.065            # diffusion of each finger past a shared contact
ENDCAP = 0.13
LINE = 0.23
PAD_X = 0.27
PAD_Y = 0.33


def centred(cell, layer, x, y, width, height):
    x, y = snap(x), snap(y)
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def wire(cell, layer, points, width):
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if ya == yb:
            box(cell, layer, xa, ya - width / 2, xb, yb + width / 2)
        else:
            box(cell, layer, xa - width / 2, ya, xb + width / 2, yb)


def rail(cell, net, near, far):
    """Tie strip under li and met1 along the whole cell, with licon and mcon every 0.38 um."""
    middle = (near + far) / 2
    box(cell, TAP, LEFT, near, RIGHT, far)
    box(cell, LI, LEFT, near, RIGHT, far)
    box(cell, MET1, LEFT, near, RIGHT, far)
    x = LEFT + 0.2
    while x + 0.2 <= RIGHT:
        centred(cell, LICON, x, middle, CUT, CUT)
        centred(cell, MCON, x, middle, CUT, CUT)
        x += 0.38
    label(cell, MET1_LABEL, net, LEFT + 0.2, middle)
    box(cell, MET1_PIN, LEFT, near, LEFT + 0.4, far)
    return middle


def strip(cell, items, rails):
    """Diffusion, gate fingers and contacts of one strip; the row and threshold follow from its devices."""
    devices = [DEVICES[name] for _, name in items if name in DEVICES]
    pmos = devices[0][0] == "pfet"
    edge, sign = (PMOS_EDGE, 1) if pmos else (0.0, -1)
    contacts = [index for index, (_, name) in enumerate(items) if name not in DEVICES]

    # diffusion between neighbouring contacts, as wide as the finger next to the left one
    width_at = {}
    for a, b in zip(contacts, contacts[1:]):
        width = DEVICES[items[a + 1][1]][2]
        left = items[a][0] - (DIFF_END if a == 0 else STEP)
        right = items[b][0] + (DIFF_END if b == len(items) - 1 else STEP)
        box(cell, DIFF, left, edge, right, edge + sign * width)
        for index in (a, b):
            width_at[index] = min(width_at.get(index, width), width)

    # gate fingers across the diffusion, and the low-threshold implant around them
    gates = [(x, DEVICES[name]) for x, name in items if name in DEVICES]
    for x, (_, _, width, length) in gates:
        box(cell, POLY, x - length / 2, edge + sign * (width + ENDCAP), x + length / 2, edge)
    if devices[0][0] == "nfet_lvt":
        low = min(x - device[3] / 2 for x, device in gates) - 0.18
        high = max(x + device[3] / 2 for x, device in gates) + 0.18
        box(cell, LVTN, low, edge - sign * 0.18, high, edge + sign * (max(d[2] for d in devices) + 0.18))

    # contact stacks, each dropped in li to its rail or to its net's met1 track
    tracks = PMOS_TRACKS if pmos else NMOS_TRACKS
    for index in contacts:
        x, net = items[index]
        width = width_at[index]
        number = int((width - 0.12 - CUT) / CUT_PITCH + 1e-9) + 1
        # a stack that falls between two grid points goes to the even one
        half_steps = round((edge + sign * width / 2 - (number - 1) * CUT_PITCH / 2) / 0.0025)
        first = snap(round(half_steps / 2) * 0.005)
        cuts = [first + k * CUT_PITCH for k in range(number)]
        for y in cuts:
            centred(cell, LICON, x, y, CUT, CUT)
        low, high = min(cuts) - CUT / 2 - 0.08, max(cuts) + CUT / 2 + 0.08
        if net in rails:
            box(cell, LI, x - CUT / 2, rails[net], x + CUT / 2, low if pmos else high)
            continue
        y = tracks[net][0][1]
        box(cell, LI, x - CUT / 2, min(low, y - CUT / 2), x + CUT / 2, max(high, y + CUT / 2))
        centred(cell, MCON, x, y, CUT, CUT)


def gate_pad(cell, net, pad, y, nmos, pmos):
    """Gate poly from each finger to the line, a bar across them, and one contacted pad."""
    fingers = [(x, 0.0) for x in nmos] + [(x, PMOS_EDGE) for x in pmos]
    lengths = {x: DEVICES[name][3] for items in STRIPS for x, name in items
               if name in DEVICES and DEVICES[name][1] == net}
    for x, edge in fingers:
        box(cell, POLY, x - lengths[x] / 2, edge, x + lengths[x] / 2, y)
    box(cell, POLY, min(x - lengths[x] / 2 for x, _ in fingers), y - 0.075,
        max(x + lengths[x] / 2 for x, _ in fingers), y + 0.075)
    if nmos and pmos:
        # nmos and pmos gates interleaved: one solid pad, so no gap under 0.21 is left between them
        box(cell, POLY, min(x - max(lengths[x], PAD_X) / 2 for x, _ in fingers), y - PAD_Y / 2,
            max(x + max(lengths[x], PAD_X) / 2 for x, _ in fingers), y + PAD_Y / 2)
    centred(cell, POLY, pad, y, max(lengths[pad], PAD_X), PAD_Y)
    centred(cell, LICON, pad, y, CUT, CUT)
    centred(cell, LI, pad, y, CUT, PAD_Y)
    centred(cell, MCON, pad, y, CUT, CUT)


def draw(path):
    library = gdstk.Library("fukal_prescaler")
    cell = library.new_cell("prescaler")

    # rails, implants and well
    rails = {"vss": rail(cell, "vss", -2.27, -2.69), "vdd": rail(cell, "vdd", 5.21, 5.63)}
    box(cell, PSDM, LEFT - 0.125, -2.125, RIGHT + 0.125, -2.815)
    box(cell, NSDM, LEFT - 0.125, 0.125, RIGHT + 0.125, -2.125)
    box(cell, PSDM, LEFT - 0.125, 2.815, RIGHT + 0.125, 5.065)
    box(cell, NSDM, LEFT - 0.125, 5.065, RIGHT + 0.125, 5.755)
    box(cell, NWELL, LEFT - 0.18, 2.76, RIGHT + 0.18, 5.81)

    # devices
    for items in STRIPS:
        strip(cell, items, rails)
    for pad in GATE_PADS:
        gate_pad(cell, *pad)
    box(cell, NPC, 0.005, 0.185, 17.91, 2.755)

    # met1 tracks and gate lines, met2 jumpers, port labels
    for points in list(NMOS_TRACKS.values()) + list(PMOS_TRACKS.values()) + [p for _, p in GATE_LINES]:
        wire(cell, MET1, points, LINE)
    for _, points in JUMPERS:
        wire(cell, MET2, points, 0.14)
        for x, y in points:
            centred(cell, MET1, x, y, 0.32, 0.26)
            centred(cell, VIA, x, y, 0.15, 0.15)
            centred(cell, MET2, x, y, 0.26, 0.32)
    for net, x, y in PORTS:
        label(cell, MET1_LABEL, net, x, y)
        centred(cell, MET1_PIN, x, y, 0.14, 0.14)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/prescaler.gds")
