#!/usr/bin/env python3
"""LC oscillator core layout: python3 layout/vco_core.py build/gds/vco_core.gds"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from grid import box as rect, snap
from layers import (CAPM, DIFF, LI, LICON, LVTN, MCON, MET1, MET1_LABEL, MET1_PIN, MET2,  # noqa: E402
                    MET2_LABEL, MET2_PIN, MET3, MET3_LABEL, MET3_PIN, MET4, NPC, NSDM, NWELL, POLY, POLY_RES,
                    PSDM, RPM, TAP, VIA, VIA2, VIA3)

# Device sizes, as in the schematic (um)
PAIR_N_WIDTH, PAIR_N_LENGTH, PAIR_N_FINGERS = 10.0, 0.15, 10      # Xn1, Xn2
PAIR_P_WIDTH, PAIR_P_LENGTH, PAIR_P_FINGERS = 10.0, 0.35, 8       # Xp1, Xp2
TAIL_WIDTH, TAIL_LENGTH, TAIL_FINGERS = 555.0 / 24, 0.3, 24        # Xtail
MIM_SIDE = 20.0                                                    # Xct1
FILTER_CAP_WIDTH, FILTER_CAP_LENGTH, FILTER_CAP_FINGERS = 10.0, 10.0, 8
DIODE_WIDTH, DIODE_LENGTH = 3.0, 0.3
OFF_WIDTH, OFF_LENGTH = 0.42, 0.15
SETTLE_WIDTH, SETTLE_LENGTH = 4.0, 0.15
RESISTOR_WIDTH, RESISTOR_SEGMENTS, RESISTOR_SEGMENT = 0.35, 49, 40.0   # 49 x 40 = 1960 um

# Rules in use (um)
SD = 0.31             # source or drain stripe between gates, holds one licon column
ENDCAP = 0.13
BAR_GAP = 0.25        # diffusion edge to the poly bar that joins the gates
BAR = 0.33            # poly bar, licon with 0.08 above and below
RAIL = 0.5            # met1 bar over a poly bar
RAIL_REACH = BAR_GAP + 0.02 + RAIL   # diffusion edge to the far edge of that met1 bar
OUTER_GAP = 0.45      # from the inner rail to the outer gate bar, kept wide against tankp-tankn coupling
LINE = 0.32           # met2 line over the outer gate bars, holds one via
IMPLANT = 0.125
LVT_ENCLOSURE = 0.18
WELL = 0.18
RING = 0.34           # guard ring tap width
RING_GAP = 0.7        # from the devices to a guard ring
BUS = 2.0             # tank bus and port width
BUS_CENTRE = 2.5      # tank buses at -2.5 (tankp) and +2.5 (tankn)


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Centred array of square cuts inside a box."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
    bottom = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            rect(cell, layer, x, y, snap(x + size), snap(y + size))


CUT = {  # lower metal, cut, upper metal, cut size and space, inset of the cuts from the box
    1: (MET1, VIA, MET2, 0.15, 0.17, 0.09),
    2: (MET2, VIA2, MET3, 0.2, 0.2, 0.09),
    3: (MET3, VIA3, MET4, 0.2, 0.2, 0.1),
}


def stack(cell, x0, y0, x1, y1, low, high):
    """Vias from metal `low` up to metal `high` over one box, with its pads."""
    for level in range(low, high):
        lower, via, upper, size, space, inset = CUT[level]
        rect(cell, lower, x0, y0, x1, y1)
        rect(cell, upper, x0, y0, x1, y1)
        cuts(cell, via, x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)


def label(cell, metal, text, x0, y0, x1, y1):
    layers = {1: (MET1, MET1_LABEL, MET1_PIN), 2: (MET2, MET2_LABEL, MET2_PIN), 3: (MET3, MET3_LABEL, MET3_PIN)}[metal]
    rect(cell, layers[0], x0, y0, x1, y1)
    rect(cell, layers[2], x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layers[1][0],
                         texttype=layers[1][1]))


# Devices

def fingers(cell, x, y, width, length, count, kind, lvt=False):
    """One diffusion of `count` gates with a contacted stripe between each; returns stripe centres."""
    right = x + (count + 1) * SD + count * length
    rect(cell, DIFF, x, y, right, y + width)
    rect(cell, NSDM if kind == "n" else PSDM, x - IMPLANT, y - IMPLANT, right + IMPLANT, y + width + IMPLANT)
    if lvt:
        rect(cell, LVTN, x - LVT_ENCLOSURE, y - LVT_ENCLOSURE, right + LVT_ENCLOSURE, y + width + LVT_ENCLOSURE)
    stripes = []
    for k in range(count + 1):
        centre = snap(x + SD / 2 + k * (SD + length))
        stripes.append(centre)
        cuts(cell, LICON, centre - 0.085, y + 0.1, centre + 0.085, y + width - 0.1, 0.17, 0.17)
        rect(cell, LI, centre - 0.085, y + 0.02, centre + 0.085, y + width - 0.02)
        cuts(cell, MCON, centre - 0.085, y + 0.08, centre + 0.085, y + width - 0.08, 0.17, 0.19)
        rect(cell, MET1, centre - 0.13, y, centre + 0.13, y + width)
    return stripes


def gate(cell, stripes, k, length, y0, y1):
    """Poly of gate k (between stripes k and k+1) from y0 to y1."""
    middle = (stripes[k] + stripes[k + 1]) / 2
    rect(cell, POLY, middle - length / 2, y0, middle + length / 2, y1)


def poly_bar(cell, x0, x1, y):
    """Contacted poly bar from y to y + BAR, with its li and mcons; the caller draws the met1."""
    rect(cell, POLY, x0, y, x1, y + BAR)
    count = max(1, int((x1 - x0 - 0.27) / 0.36 + 1e-6) + 1)
    left = snap((x0 + x1 - count * 0.17 - (count - 1) * 0.19) / 2)
    for i in range(count):
        cx = left + i * 0.36
        rect(cell, LICON, cx, y + 0.08, cx + 0.17, y + 0.25)
        rect(cell, MCON, cx, y + 0.08, cx + 0.17, y + 0.25)
    right = left + (count - 1) * 0.36 + 0.17
    rect(cell, NPC, left - 0.1, y - 0.02, right + 0.1, y + BAR + 0.02)
    rect(cell, LI, left - 0.08, y + 0.04, right + 0.08, y + 0.29)
    return left, right


def ring(cell, x0, y0, x1, y1, kind):
    """Guard ring of tap whose inner edge is the box, with li and met1 over it."""
    implant = PSDM if kind == "p" else NSDM
    for a, b, c, d in ((x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
                       (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)):
        rect(cell, TAP, a, b, c, d)
        rect(cell, LI, a, b, c, d)
        rect(cell, MET1, a, b, c, d)
        # cuts stay 0.25 from the corners, where the sides meet
        inset_x = 0.085 if c - a < 1.0 else 0.25
        inset_y = 0.085 if d - b < 1.0 else 0.25
        cuts(cell, LICON, a + inset_x, b + inset_y, c - inset_x, d - inset_y, 0.17, 0.17)
        cuts(cell, MCON, a + inset_x, b + inset_y, c - inset_x, d - inset_y, 0.17, 0.19)
    rect(cell, implant, x0 - RING - IMPLANT, y0 - RING - IMPLANT, x1 + RING + IMPLANT, y0 + IMPLANT)
    rect(cell, implant, x0 - RING - IMPLANT, y1 - IMPLANT, x1 + RING + IMPLANT, y1 + RING + IMPLANT)
    rect(cell, implant, x0 - RING - IMPLANT, y0, x0 + IMPLANT, y1)
    rect(cell, implant, x1 - IMPLANT, y0, x1 + RING + IMPLANT, y1)
    if kind == "n":
        rect(cell, NWELL, x0 - RING - WELL, y0 - RING - WELL, x1 + RING + WELL, y1 + RING + WELL)


def pair(cell, y, width, length, units, kind, lvt):
    """Cross-coupled pair centred on x = 0, units of two gates around one drain.

    Units alternate between the device whose drain is tankp (gate tankn) and the
    one whose drain is tankn (gate tankp), so the row is the same after a half
    turn with tankp and tankn swapped. Each unit's gates are contacted at both
    ends, because C-only extraction would not show the resistance of a 10 um
    finger fed from one end. The met1 rail just above the diffusion is tankn and
    joins the first device's upper gate bars to the second device's drains; the
    rail below is tankp and does the reverse. The second device's upper bars and
    the first device's lower bars lie one level further out, on met2 lines.
    Returns the rails and lines by net, the source strap and the row's extent.
    """
    row = (2 * units + 1) * SD + 2 * units * length
    x = snap(-row / 2)
    stripes = fingers(cell, x, y, width, length, 2 * units, kind, lvt)
    top_bar, bottom_bar = y + width + BAR_GAP, y - BAR_GAP - BAR
    top_rail = (y + width + RAIL_REACH - RAIL, y + width + RAIL_REACH)
    bottom_rail = (y - RAIL_REACH, y - RAIL_REACH + RAIL)
    outer_top_bar = top_rail[1] + OUTER_GAP
    outer_bottom_bar = bottom_rail[0] - OUTER_GAP - BAR
    top_line = (outer_top_bar + 0.02, outer_top_bar + 0.02 + LINE)
    bottom_line = (outer_bottom_bar + BAR - 0.02 - LINE, outer_bottom_bar + BAR - 0.02)
    for unit in range(units):
        first, second = 2 * unit, 2 * unit + 1
        drain = stripes[second]
        bar_x0 = (stripes[first] + stripes[second]) / 2 - length / 2
        bar_x1 = (stripes[second] + stripes[second + 1]) / 2 + length / 2
        if unit % 2 == 0:
            inner, outer, line = top_bar, outer_bottom_bar, bottom_line
            rect(cell, MET1, drain - 0.13, bottom_rail[0], drain + 0.13, y)
        else:
            inner, outer, line = bottom_bar, outer_top_bar, top_line
            rect(cell, MET1, drain - 0.13, y + width, drain + 0.13, top_rail[1])
        for finger in (first, second):
            gate(cell, stripes, finger, length, min(inner, outer), max(inner, outer) + BAR)
        poly_bar(cell, bar_x0, bar_x1, inner)
        pad = poly_bar(cell, bar_x0, bar_x1, outer)
        rect(cell, MET1, min(pad[0] - 0.06, drain - 0.25), line[0], max(pad[1] + 0.06, drain + 0.25), line[1])
        stack(cell, drain - 0.25, line[0], drain + 0.25, line[1], 1, 2)
    for rail in (top_rail, bottom_rail):
        rect(cell, MET1, x, rail[0], x + row, rail[1])
    for line in (top_line, bottom_line):
        rect(cell, MET2, x, line[0], x + row, line[1])

    strap = (y + width / 2 - 1.5, y + width / 2 + 1.5)
    rect(cell, MET2, x, strap[0], x + row, strap[1])
    for source in stripes[::2]:
        cuts(cell, VIA, source - 0.075, strap[0] + 0.09, source + 0.075, strap[1] - 0.09, 0.15, 0.17)
    nets = {"tankn": (top_rail, bottom_line), "tankp": (bottom_rail, top_line)}
    return x, row, nets, strap, (bottom_line[0], top_line[1])


def resistor(cell, x_first, y):
    """Xfilter as straight segments in series, the first at x_first and the rest to its left.

    Returns the free heads (x, y of the met1 centre): the first at the bottom, the last on top."""
    pitch = RESISTOR_WIDTH + 0.48
    half = RESISTOR_WIDTH / 2
    heads = []
    for k in range(RESISTOR_SEGMENTS):
        cx = snap(x_first - k * pitch)
        rect(cell, POLY, cx - half, y - 2.08, cx + half, y + RESISTOR_SEGMENT + 2.08)
        rect(cell, POLY_RES, cx - half, y, cx + half, y + RESISTOR_SEGMENT)
        rect(cell, NPC, cx - half - 0.095, y - 2.175, cx + half + 0.095, y + RESISTOR_SEGMENT + 2.175)
        for base in (y - 2.0, y + RESISTOR_SEGMENT):
            rect(cell, LICON, cx - 0.095, base, cx + 0.095, base + 2.0)
            rect(cell, LI, cx - half, base - 0.08, cx + half, base + 2.08)
            cuts(cell, MCON, cx - 0.085, base + 0.07, cx + 0.085, base + 1.93, 0.17, 0.19)
            rect(cell, MET1, cx - 0.125, base, cx + 0.125, base + 2.0)
        heads.append(cx)
    for k in range(RESISTOR_SEGMENTS - 1):
        base = y + RESISTOR_SEGMENT if k % 2 == 0 else y - 2.0
        rect(cell, MET1, heads[k + 1] - 0.125, base, heads[k] + 0.125, base + 2.0)
    left, right = heads[-1] - half, heads[0] + half
    rect(cell, RPM, left - 0.46, y - 2.28, right + 0.46, y + RESISTOR_SEGMENT + 2.28)
    rect(cell, PSDM, left - 0.6, y - 2.6, right + 0.6, y + RESISTOR_SEGMENT + 2.6)
    return (heads[0], y - 1.0), (heads[-1], y + RESISTOR_SEGMENT + 1.0)


def pin_down(cell, text, pad, y, away):
    """Gate pad of a switch taken down to a met2 pin on the bottom edge, across the iref line.

    The via widens the pad on the side away from the switch's drain (away = -1 for the left)."""
    x0, x1 = pad[0] - 0.06, pad[1] + 0.06
    centre = x1 - 0.2 if away < 0 else x0 + 0.2
    rect(cell, MET1, x0, y - 1.6, x1, y - BAR_GAP - 0.02)
    stack(cell, centre - 0.2, y - 1.6, centre + 0.2, y - 1.1, 1, 2)
    rect(cell, MET2, centre - 0.2, 1.0, centre + 0.2, y - 1.1)
    label(cell, 2, text, centre - 0.2, 0.0, centre + 0.2, 1.0)


def draw(path):
    library = gdstk.Library("vco_core", unit=1e-6, precision=5e-9)
    cell = library.new_cell("vco_core")

    # nfet pair in its ptap ring
    n_y = 4.0
    n_x, n_row, n_nets, n_strap, n_extent = pair(cell, n_y, PAIR_N_WIDTH, PAIR_N_LENGTH, PAIR_N_FINGERS,
                                                 "n", True)
    n_ring = (n_x - RING_GAP, n_extent[0] - RING_GAP, n_x + n_row + RING_GAP, n_extent[1] + RING_GAP)
    ring(cell, *n_ring, "p")
    rect(cell, MET2, n_ring[0] - RING, n_strap[0], n_ring[2] + RING, n_strap[1])
    for side in (n_ring[0] - RING, n_ring[2]):
        cuts(cell, VIA, side + 0.095, n_strap[0] + 0.09, side + RING - 0.095, n_strap[1] - 0.09, 0.15, 0.17)
    label(cell, 1, "vss", n_ring[0] - RING, 0.0, n_ring[0] - RING + 1.0, n_ring[1] - RING)

    # pfet pair and tail in one ntap ring
    p_y = snap(n_ring[3] + RING + 1.6 + RING + RING_GAP + (n_y - n_extent[0]))
    p_x, p_row, p_nets, p_strap, p_extent = pair(cell, p_y, PAIR_P_WIDTH, PAIR_P_LENGTH, PAIR_P_FINGERS,
                                                 "p", True)
    tail_y = snap(p_extent[1] + 1.5)
    tail_row = (TAIL_FINGERS + 1) * SD + TAIL_FINGERS * TAIL_LENGTH
    tail_x = snap(-tail_row / 2)
    tail = fingers(cell, tail_x, tail_y, TAIL_WIDTH, TAIL_LENGTH, TAIL_FINGERS, "p")
    tail_bar = tail_y + TAIL_WIDTH + BAR_GAP
    for k in range(TAIL_FINGERS):
        gate(cell, tail, k, TAIL_LENGTH, tail_y - ENDCAP, tail_bar + BAR)
    poly_bar(cell, tail_x + SD, tail_x + tail_row - SD, tail_bar)
    tgate_rail = (tail_bar + 0.02, tail_bar + 0.02 + RAIL)
    rect(cell, MET1, tail_x + SD, tgate_rail[0], tail_x + tail_row - SD, tgate_rail[1])
    drain_strap = (tail_y + 1.0, tail_y + 7.0)
    source_strap = (tail_y + TAIL_WIDTH - 7.0, tail_y + TAIL_WIDTH - 1.0)
    rect(cell, MET2, tail_x, drain_strap[0], tail_x + tail_row, drain_strap[1])
    for k, stripe in enumerate(tail):
        strap = source_strap if k % 2 == 0 else drain_strap
        cuts(cell, VIA, stripe - 0.075, strap[0] + 0.09, stripe + 0.075, strap[1] - 0.09, 0.15, 0.17)

    p_ring = (tail_x - RING_GAP, p_extent[0] - RING_GAP, tail_x + tail_row + RING_GAP, tgate_rail[1] + RING_GAP)
    ring(cell, *p_ring, "n")
    rect(cell, MET2, p_ring[0] - RING, source_strap[0], p_ring[2] + RING, source_strap[1])
    for side in (p_ring[0] - RING, p_ring[2]):
        cuts(cell, VIA, side + 0.095, source_strap[0] + 0.09, side + RING - 0.095, source_strap[1] - 0.09,
             0.15, 0.17)
    label(cell, 1, "vdd", p_ring[0] - RING, p_ring[3], p_ring[0] + 1.0, p_ring[3] + RING)

    # tail node: riser from the pair's sources to the tail's drains
    stack(cell, -0.75, p_strap[0], 0.75, p_strap[1], 2, 3)
    stack(cell, -0.75, drain_strap[0], 0.75, drain_strap[1], 2, 3)
    rect(cell, MET3, -0.75, p_strap[0], 0.75, drain_strap[1])

    # tank buses, ports on the bottom edge
    for sign, net in ((-1, "tankp"), (1, "tankn")):
        x0, x1 = sign * BUS_CENTRE - BUS / 2, sign * BUS_CENTRE + BUS / 2
        rect(cell, MET3, x0, 0.0, x1, p_extent[1] + 0.05)
        for rail, line in (n_nets[net], p_nets[net]):
            stack(cell, x0, rail[0], x1, rail[1], 1, 3)
            stack(cell, x0, line[0] - 0.05, x1, line[1] + 0.05, 2, 3)
        label(cell, 3, net, x0, 0.0, x1, BUS)

    # Xct1 beside the tail, top plate to the tail node on met4
    mim_x, mim_y = p_ring[2] + RING + 3.0, drain_strap[0] - 0.5
    rect(cell, CAPM, mim_x, mim_y, mim_x + MIM_SIDE, mim_y + MIM_SIDE)
    rect(cell, MET3, mim_x - 1.6, mim_y - 0.14, mim_x + MIM_SIDE + 0.14, mim_y + MIM_SIDE + 0.14)
    rect(cell, MET4, mim_x + 0.2, mim_y + 0.2, mim_x + MIM_SIDE - 0.2, mim_y + MIM_SIDE - 0.2)
    cuts(cell, VIA3, mim_x + 0.3, mim_y + 0.3, mim_x + MIM_SIDE - 0.3, mim_y + MIM_SIDE - 0.3, 0.2, 0.2)
    rect(cell, MET4, -0.75, drain_strap[0], mim_x + 1.0, drain_strap[1])
    cuts(cell, VIA3, -0.65, drain_strap[0] + 0.1, 0.65, drain_strap[1] - 0.1, 0.2, 0.2)
    rect(cell, MET2, p_ring[2], source_strap[0], mim_x - 0.3, source_strap[1])
    cuts(cell, VIA2, mim_x - 1.5, source_strap[0] + 0.1, mim_x - 0.4, min(source_strap[1], mim_y + MIM_SIDE) - 0.1,
         0.2, 0.2)

    # filter capacitor: two rows of four gates, its own ntap ring, tgate riser inside the ring
    fc_row = (FILTER_CAP_FINGERS // 2 + 1) * SD + FILTER_CAP_FINGERS // 2 * FILTER_CAP_LENGTH
    fc_ring_right = p_ring[0] - RING - WELL - 1.4 - WELL - RING
    tgate_x = snap(fc_ring_right - 1.0)
    fc_x = snap(tgate_x - 0.9 - fc_row)
    fc_rows = (snap(tgate_rail[1] - RAIL_REACH - FILTER_CAP_WIDTH - 12.2),
               snap(tgate_rail[1] - RAIL_REACH - FILTER_CAP_WIDTH))
    for fy in fc_rows:
        stripes = fingers(cell, fc_x, fy, FILTER_CAP_WIDTH, FILTER_CAP_LENGTH, FILTER_CAP_FINGERS // 2, "p")
        bar = fy + FILTER_CAP_WIDTH + BAR_GAP
        for k in range(FILTER_CAP_FINGERS // 2):
            gate(cell, stripes, k, FILTER_CAP_LENGTH, fy - ENDCAP, bar + BAR)
        poly_bar(cell, fc_x + SD, fc_x + fc_row - SD, bar)
        rect(cell, MET1, fc_x + SD, bar + 0.02, tgate_x + 0.4, bar + 0.02 + RAIL)
        stack(cell, tgate_x - 0.3, bar + 0.02, tgate_x + 0.3, bar + 0.02 + RAIL, 1, 2)
        rail = (fy - RAIL_REACH, fy - RAIL_REACH + RAIL)
        rect(cell, MET1, fc_x - RING_GAP, rail[0], fc_ring_right, rail[1])
        for stripe in stripes:
            rect(cell, MET1, stripe - 0.13, rail[0], stripe + 0.13, fy)
    fc_ring = (fc_x - RING_GAP, fc_rows[0] - RAIL_REACH - RING_GAP, fc_ring_right, tgate_rail[1] + RING_GAP)
    ring(cell, *fc_ring, "n")
    bridge = (fc_ring[1] + fc_ring[3]) / 2
    rect(cell, MET1, fc_ring[2], bridge - 0.5, p_ring[0] - RING, bridge + 0.5)
    fc_bottom = fc_ring[1] - RING

    # tail gate line on met2, from the settle switch past the filter capacitor to the tail
    rect(cell, MET2, tgate_x - 0.15, fc_bottom - 1.5 - SETTLE_WIDTH, tgate_x + 0.15, tgate_rail[1])
    stack(cell, tail_x + SD, tgate_rail[0], tail_x + SD + 1.0, tgate_rail[1], 1, 2)

    # bias mirror diode and its switch, in an nwell below the filter capacitor
    diode_x, diode_y = fc_x + 2.0, snap(fc_bottom - 0.8 - DIODE_WIDTH)
    diode = fingers(cell, diode_x, diode_y, DIODE_WIDTH, DIODE_LENGTH, 1, "p")
    gate(cell, diode, 0, DIODE_LENGTH, diode_y - BAR_GAP - BAR, diode_y + DIODE_WIDTH + ENDCAP)
    poly_bar(cell, diode[0], diode[1], diode_y - BAR_GAP - BAR)
    rect(cell, MET1, diode[0] - 0.13, diode_y - RAIL_REACH, diode[1] + 0.13, diode_y - RAIL_REACH + RAIL)
    rect(cell, MET1, diode[1] - 0.13, 2.5, diode[1] + 0.13, diode_y)
    rect(cell, MET1, diode[0] - 0.13, diode_y + DIODE_WIDTH, diode[0] + 0.13, fc_bottom + RING)

    off_x, off_y = diode_x + 3.0, snap(fc_bottom - 0.8 - OFF_WIDTH)
    off = fingers(cell, off_x, off_y, OFF_WIDTH, OFF_LENGTH, 1, "p")
    off_gate = (off[0] + off[1]) / 2
    gate(cell, off, 0, OFF_LENGTH, off_y - BAR_GAP - BAR, off_y + OFF_WIDTH + ENDCAP)
    pad = poly_bar(cell, off_gate - 0.5, off_gate + OFF_LENGTH / 2, off_y - BAR_GAP - BAR)
    pin_down(cell, "en", pad, off_y, -1)
    rect(cell, MET1, off[1] - 0.13, 2.5, off[1] + 0.13, off_y)
    rect(cell, MET1, off[0] - 0.13, off_y + OFF_WIDTH, off[0] + 0.13, fc_bottom + RING)
    rect(cell, NWELL, diode_x - 1.0, diode_y - WELL, off_x + 2.0, fc_bottom)

    # settle switch, its source on the tail gate line, and a ptap beside it
    settle_x = snap(tgate_x - 1.5 * SD - SETTLE_LENGTH)
    settle_y = snap(fc_bottom - 1.5 - SETTLE_WIDTH)
    settle = fingers(cell, settle_x, settle_y, SETTLE_WIDTH, SETTLE_LENGTH, 1, "n")
    settle_gate = (settle[0] + settle[1]) / 2
    gate(cell, settle, 0, SETTLE_LENGTH, settle_y - BAR_GAP - BAR, settle_y + SETTLE_WIDTH + ENDCAP)
    pad = poly_bar(cell, settle_gate - SETTLE_LENGTH / 2, settle_gate + 0.5, settle_y - BAR_GAP - BAR)
    pin_down(cell, "settle", pad, settle_y, 1)
    rect(cell, MET1, settle[0] - 0.13, 2.5, settle[0] + 0.13, settle_y)
    cuts(cell, VIA, settle[1] - 0.075, settle_y + 0.2, settle[1] + 0.075, settle_y + SETTLE_WIDTH - 0.2, 0.15, 0.17)
    tap_x = snap(settle_x + 2 * SD + SETTLE_LENGTH + 0.6)
    rect(cell, TAP, tap_x, settle_y, tap_x + RING, settle_y + SETTLE_WIDTH)
    rect(cell, PSDM, tap_x - IMPLANT, settle_y - IMPLANT, tap_x + RING + IMPLANT, settle_y + SETTLE_WIDTH + IMPLANT)
    rect(cell, LI, tap_x, settle_y, tap_x + RING, settle_y + SETTLE_WIDTH)
    cuts(cell, LICON, tap_x + 0.085, settle_y + 0.2, tap_x + RING - 0.085, settle_y + SETTLE_WIDTH - 0.2, 0.17, 0.17)
    cuts(cell, MCON, tap_x + 0.085, settle_y + 0.2, tap_x + RING - 0.085, settle_y + SETTLE_WIDTH - 0.2, 0.17, 0.19)
    rect(cell, MET1, tap_x, settle_y, tap_x + RING, settle_y + SETTLE_WIDTH)
    # down to the nfet pair's ring, below the pfet ring, which is vdd
    rect(cell, MET1, tap_x, 8.0, tap_x + RING, settle_y)
    rect(cell, MET1, tap_x, 8.0, n_ring[0] - RING, 8.5)

    # filter resistor, iref from its first segment to the mirror
    first, last = resistor(cell, snap(fc_x - RING_GAP - RING - WELL - 2.0), 6.0)
    rect(cell, MET1, first[0] - 0.125, 2.5, first[0] + 0.125, first[1])
    rect(cell, MET1, first[0] - 0.125, 2.5, settle[0] + 0.13, 3.0)
    label(cell, 1, "iref", first[0] - 0.25, 0.0, first[0] + 0.25, 2.5)
    stack(cell, last[0] - 0.2, last[1] - 0.5, last[0] + 0.2, last[1] + 0.5, 1, 2)
    rect(cell, MET2, last[0] - 0.15, last[1] - 0.5, last[0] + 0.15, tgate_rail[1])
    rect(cell, MET2, last[0] - 0.15, tgate_rail[0], tail_x + SD + 1.0, tgate_rail[1])

    cell.flatten()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco_core.gds")
