#!/usr/bin/env python3
"""Coarse tuning bank layout: python3 layout/cap_bank.py build/gds/cap_bank.gds"""

import sys

import gdstk

from grid import box, snap
from layers import (CAPM, DIFF, LI, LICON, MCON, MET1, MET2, MET2_LABEL, MET2_PIN, MET3,
                    MET4, MET4_LABEL, MET4_PIN, NPC, NSDM, POLY, POLY_RES, PSDM, RPM, TAP, VIA,
                    VIA2, VIA3)

# Device sizes, as in the schematic
SWITCH_W = 24.0
SWITCH_NF = 6
SWITCH_L = 0.15
PULL_W = 0.42
PULL_L = 0.15
UNIT_MIM = 5.3
FIXED_MIM = 7.0
BIAS_L = 98.0
BIAS_SEGMENTS = 10
GATE_TOP_L = 9.59
GATE_BOTTOM_L = 186.6
GATE_BOTTOM_SEGMENTS = 12
UNITS = 15

# Kit rules and pitches, in um
CUT = 0.17              # licon and mcon
VIA_CUT = 0.15
VIA2_CUT = 0.2
VIA3_CUT = 0.2
CONTACT_PITCH = 0.48    # contact to contact across one gate
DIFF_END = 0.145        # diffusion past the outer contact's centre line and half the contact
ENDCAP = 0.13
RES_W = 0.35
HEAD = 2.08             # poly past the resistor body at each end
SLOT = 2.0              # licon slot along a resistor head
RES_PITCH = 0.65
RPM_MARGIN = 0.2
RPM_SIDE = 0.46         # across the outer segments, so that one segment's rpm is 1.27 wide
NPC_MARGIN = 0.095
MIM_MARGIN = 0.2        # met3 around capm
MIM_CUT_INSET = 0.35    # via3 inside capm
TAP_W = 0.41

# Unit cell, x = 0 on its axis of symmetry: tankp side to the left, tankn side to the right.
# Every place below follows from the sizes above.
UNIT_PITCH = 7.0
SWITCH_Y = 3.5
SWITCH_HALF = SWITCH_W / SWITCH_NF / 2          # fingers lie along x
STRIP_SPAN = SWITCH_NF / 2 * CONTACT_PITCH      # outer contact strips from the switch's centre line
PAD_Y = SWITCH_Y - STRIP_SPAN - DIFF_END - 0.425  # gate poly strip and the met1 stub to the gate lines
PULL_DRAIN_X = SWITCH_HALF + 0.95
RING_X = PULL_DRAIN_X + CONTACT_PITCH + DIFF_END + 0.3   # ring's inner edge
RING_BOTTOM = PAD_Y - 0.35
RING_TOP = SWITCH_Y + STRIP_SPAN + DIFF_END + 0.3
STACK_X = RING_X + TAP_W + 0.215                # inner edge of the via stack to the MIM's plate
STACK_HALF = max(0.6, STRIP_SPAN + 0.115)
STRAP_X = (SWITCH_HALF + 0.23, STACK_X + 1.4)   # switch side to the via stack, met1, 0.28 from the other net's strips
MIM_X = STACK_X + 2.0                           # capm's inner edge
PLATE_X = STACK_X - 0.1
TRUNK_X = (MIM_X + 0.195, MIM_X + UNIT_MIM - 0.195)   # over capm only, as the kit's own MIM draws its top plate
BIAS_X = MIM_X + UNIT_MIM + 0.8                 # inner end of the bias resistor
BIAS_STACK_X = BIAS_X + 1.0
BIAS_FIRST_Y = 0.35

# Gate and vss lines (met2) down the middle of the array
GATE_X = {0: -1.8, 1: -0.9, 2: 0.9, 3: 1.8}
LINE_W = 0.4

# Top cell
FIXED_Y = 1.0
ARRAY_Y = 12.0
DIVIDER_GAP = 1.5
DIVIDER_X = 4.5


def centred(cell, layer, x, y, width, height):
    x, y = snap(x), snap(y)
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Fills a rectangle with as many cuts as fit, centred."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    first_x = snap((x0 + x1) / 2 - (nx - 1) * pitch / 2)
    first_y = snap((y0 + y1) / 2 - (ny - 1) * pitch / 2)
    for i in range(nx):
        for j in range(ny):
            centred(cell, layer, first_x + i * pitch, first_y + j * pitch, size, size)


def label(cell, layers, text, x0, y0, x1, y1):
    metal_label, pin = layers
    box(cell, pin, x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=metal_label[0], texttype=metal_label[1]))


def stack(cell, x, y, top):
    """Single-cut stack from li up to metal level top (1 to 4), 0.6 um pads."""
    centred(cell, MCON, x, y, CUT, CUT)
    centred(cell, MET1, x, y, 0.5, 0.5)
    if top >= 2:
        centred(cell, VIA, x, y, VIA_CUT, VIA_CUT)
        centred(cell, MET2, x, y, 0.5, 0.5)
    if top >= 3:
        centred(cell, VIA2, x, y, VIA2_CUT, VIA2_CUT)
        centred(cell, MET3, x, y, 0.7, 0.7)
    if top >= 4:
        centred(cell, VIA3, x, y, VIA3_CUT, VIA3_CUT)
        centred(cell, MET4, x, y, 0.7, 0.7)


# Devices

def resistor(cell, inner, first, body, count, direction, vertical=False):
    """High-resistance poly as straight segments in series, joined by li at alternate ends.

    Segments run along x (along y if vertical) from inner in the given direction and are
    stacked across at RES_PITCH from first. Returns the across position of the last segment;
    the terminals are the inner heads of the first and last segments. Neighbouring resistors
    share their rpm, psdm and npc, which implants() draws over the group.
    """
    def along_box(layer, a0, a1, across, width):
        if vertical:
            box(cell, layer, across - width / 2, a0, across + width / 2, a1)
        else:
            box(cell, layer, a0, across - width / 2, a1, across + width / 2)

    outer = inner + direction * (2 * HEAD + body)
    last = first + (count - 1) * RES_PITCH
    for i in range(count):
        across = first + i * RES_PITCH
        along_box(POLY, inner, outer, across, RES_W)
        along_box(POLY_RES, inner + direction * HEAD, outer - direction * HEAD, across, RES_W)
        for end, inward in ((inner, direction), (outer, -direction)):
            body_edge = end + inward * HEAD
            along_box(LICON, body_edge - inward * SLOT, body_edge, across, 0.19)
            along_box(LI, end, body_edge + inward * 0.08, across, RES_W)

    # li links, at the outer end first
    for i in range(count - 1):
        end, inward = (outer, -direction) if i % 2 == 0 else (inner, direction)
        a0, a1 = end, end + inward * (HEAD + 0.08)
        c0, c1 = first + i * RES_PITCH - RES_W / 2, first + (i + 1) * RES_PITCH + RES_W / 2
        if vertical:
            box(cell, LI, c0, a0, c1, a1)
        else:
            box(cell, LI, a0, c0, a1, c1)

    return last


def implants(cell, x0, y0, x1, y1):
    """rpm, psdm and npc over a group of resistor segments whose poly spans the given box."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    box(cell, RPM, x0 - RPM_MARGIN, y0 - RPM_MARGIN, x1 + RPM_MARGIN, y1 + RPM_MARGIN)
    box(cell, PSDM, x0 - RPM_MARGIN, y0 - RPM_MARGIN, x1 + RPM_MARGIN, y1 + RPM_MARGIN)
    box(cell, NPC, x0 - NPC_MARGIN, y0 - NPC_MARGIN, x1 + NPC_MARGIN, y1 + NPC_MARGIN)


def mim(cell, x0, y0, size):
    """capm with its top plate's via3 array; met3 and met4 are drawn with the wiring."""
    box(cell, CAPM, x0, y0, x0 + size, y0 + size)
    cuts(cell, VIA3, x0 + MIM_CUT_INSET, y0 + MIM_CUT_INSET, x0 + size - MIM_CUT_INSET,
         y0 + size - MIM_CUT_INSET, VIA3_CUT, 0.2)


def switch(cell):
    """Bank switch, fingers along x: the middle strip is the tankp side, the outer strips the tankn side."""
    half = SWITCH_W / SWITCH_NF / 2
    strips = [SWITCH_Y + (i - SWITCH_NF / 2) * CONTACT_PITCH for i in range(SWITCH_NF + 1)]
    box(cell, DIFF, -half, strips[0] - DIFF_END, half, strips[-1] + DIFF_END)
    box(cell, NSDM, -half - 0.125, strips[0] - DIFF_END - 0.125, half + 0.125, strips[-1] + DIFF_END + 0.125)
    for i, y in enumerate(strips):
        cuts(cell, LICON, -half + 0.2, y, half - 0.2, y, CUT, 0.17)
        box(cell, LI, -half - 0.02, y - CUT / 2, half + 0.02, y + CUT / 2)
        cuts(cell, MCON, -half + 0.2, y, half - 0.2, y, CUT, 0.19)
        if i % 2:
            box(cell, MET1, -STRAP_X[0], y - 0.115, half - 0.05, y + 0.115)
        else:
            box(cell, MET1, -half + 0.05, y - 0.115, STRAP_X[0] + 0.15, y + 0.115)

    # gates, joined at the tankp end and taken down to the pad strip
    for y in strips[:-1]:
        gate = y + CONTACT_PITCH / 2
        box(cell, POLY, -half - ENDCAP - 0.33, gate - SWITCH_L / 2, half + ENDCAP, gate + SWITCH_L / 2)
    box(cell, POLY, -half - ENDCAP - 0.33, PAD_Y - 0.165, -half - ENDCAP,
        strips[-1] - CONTACT_PITCH / 2 + SWITCH_L / 2 + 0.075)


def pull_down(cell, s):
    """Minimum nfet from the switch side to vss, mirrored by s."""
    drain, gate, source = PULL_DRAIN_X, PULL_DRAIN_X + 0.24, PULL_DRAIN_X + 0.48
    box(cell, DIFF, s * (drain - DIFF_END), SWITCH_Y - PULL_W / 2, s * (source + DIFF_END), SWITCH_Y + PULL_W / 2)
    box(cell, NSDM, s * (drain - DIFF_END - 0.125), SWITCH_Y - 0.75, s * (source + DIFF_END + 0.125),
        SWITCH_Y + 0.75)
    box(cell, POLY, s * (gate - PULL_L / 2), PAD_Y - 0.165, s * (gate + PULL_L / 2), SWITCH_Y + PULL_W / 2 + ENDCAP)
    for x in (drain, source):
        centred(cell, LICON, s * x, SWITCH_Y, CUT, CUT)
    centred(cell, LI, s * drain, SWITCH_Y, CUT, 0.33)
    centred(cell, MCON, s * drain, SWITCH_Y, CUT, CUT)
    box(cell, LI, s * (source - CUT / 2), RING_BOTTOM - 0.1, s * (source + CUT / 2), SWITCH_Y + 0.165)


def ring(cell):
    """ptap guard ring to vss around the switch and its pull-downs."""
    outer_x, bottom, top = RING_X + TAP_W, RING_BOTTOM - TAP_W, RING_TOP + TAP_W
    sides = [(-outer_x, bottom, outer_x, RING_BOTTOM), (-outer_x, RING_TOP, outer_x, top),
             (-outer_x, bottom, -RING_X, top), (RING_X, bottom, outer_x, top)]
    for x0, y0, x1, y1 in sides:
        box(cell, TAP, x0, y0, x1, y1)
        box(cell, LI, x0, y0, x1, y1)
        box(cell, PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    for y in ((bottom + RING_BOTTOM) / 2, (RING_TOP + top) / 2):
        cuts(cell, LICON, -RING_X + 0.1, y, RING_X - 0.1, y, CUT, 0.17)
    for x in (-(RING_X + TAP_W / 2), RING_X + TAP_W / 2):
        cuts(cell, LICON, x, RING_BOTTOM + 0.1, x, RING_TOP - 0.1, CUT, 0.17)

    # vss line contact at the top of the ring
    stack(cell, 0, (RING_TOP + top) / 2, 2)


def side(cell, s):
    """One half of the unit, mirrored by s: strap, plate, MIM, bias resistor, trunk."""
    # switch side to the MIM's bottom plate, short and wide
    strap = STRIP_SPAN + 0.115
    box(cell, MET1, s * STRAP_X[0], SWITCH_Y - strap, s * STRAP_X[1], SWITCH_Y + strap)
    box(cell, MET1, s * STACK_X, SWITCH_Y - STACK_HALF, s * STRAP_X[1], SWITCH_Y + STACK_HALF)
    box(cell, MET2, s * STACK_X, SWITCH_Y - STACK_HALF, s * STRAP_X[1], SWITCH_Y + STACK_HALF)
    cuts(cell, VIA, s * (STACK_X + 0.085), SWITCH_Y - STACK_HALF + 0.085, s * (STRAP_X[1] - 0.085),
         SWITCH_Y + STACK_HALF - 0.085, VIA_CUT, 0.17)
    cuts(cell, VIA2, s * (STACK_X + 0.1), SWITCH_Y - STACK_HALF + 0.1, s * (STRAP_X[1] - 0.1),
         SWITCH_Y + STACK_HALF - 0.1, VIA2_CUT, 0.2)

    # MIM and its bottom plate
    mim_y = SWITCH_Y - UNIT_MIM / 2
    mim_x = MIM_X if s > 0 else -MIM_X - UNIT_MIM
    mim(cell, mim_x, mim_y, UNIT_MIM)
    plate_top = mim_y + UNIT_MIM + MIM_MARGIN
    box(cell, MET3, s * PLATE_X, mim_y - MIM_MARGIN, s * (MIM_X + UNIT_MIM + MIM_MARGIN), plate_top)

    # bias resistor: first head to the tank trunk, last head to the plate
    last = resistor(cell, s * BIAS_X, BIAS_FIRST_Y, BIAS_L / BIAS_SEGMENTS, BIAS_SEGMENTS, s)
    outer = BIAS_X + 2 * HEAD + BIAS_L / BIAS_SEGMENTS
    box(cell, RPM, s * (BIAS_X - RPM_MARGIN), 0, s * (outer + RPM_MARGIN), UNIT_PITCH)
    box(cell, PSDM, s * (BIAS_X - RPM_MARGIN), 0, s * (outer + RPM_MARGIN), UNIT_PITCH)
    box(cell, NPC, s * (BIAS_X - NPC_MARGIN), 0, s * (outer + NPC_MARGIN), UNIT_PITCH)
    stack(cell, s * BIAS_STACK_X, BIAS_FIRST_Y, 4)
    stack(cell, s * BIAS_STACK_X, last, 3)
    box(cell, MET3, s * (BIAS_STACK_X + 0.35), last - 0.35, s * (MIM_X + UNIT_MIM), plate_top)

    # tank trunk over the MIM, the whole unit high so that the units abut, and a branch to the resistor
    box(cell, MET4, s * TRUNK_X[0], 0, s * TRUNK_X[1], UNIT_PITCH)
    box(cell, MET4, s * (TRUNK_X[1] - 0.1), 0, s * BIAS_STACK_X, 0.6)


def unit_cell():
    cell = gdstk.Cell("cap_bank_unit")
    switch(cell)
    ring(cell)
    for s in (-1, 1):
        pull_down(cell, s)
        side(cell, s)

    # gate poly strip and its met1 stub; the top cell joins the stub to the unit's gate line
    outer = PULL_DRAIN_X + 0.24 + PULL_L / 2
    box(cell, POLY, -outer, PAD_Y - 0.165, outer, PAD_Y + 0.165)
    centred(cell, LICON, 0, PAD_Y, CUT, CUT)
    centred(cell, NPC, 0, PAD_Y, 0.37, 0.37)
    centred(cell, LI, 0, PAD_Y, CUT + 0.16, CUT)
    centred(cell, MCON, 0, PAD_Y, CUT, CUT)
    box(cell, MET1, GATE_X[0] - 0.3, PAD_Y - 0.16, GATE_X[3] + 0.3, PAD_Y + 0.16)
    return cell


def divider(cell, bit, s, first):
    """Gate divider of one bit: the long resistor beside the gate lines, the short one on its line."""
    x = GATE_X[bit]
    last = resistor(cell, s * DIVIDER_X, first, GATE_BOTTOM_L / GATE_BOTTOM_SEGMENTS, GATE_BOTTOM_SEGMENTS, s)
    inner_head = s * (DIVIDER_X + 1.0)

    # first head to the gate line, last head to the vss line
    stack(cell, inner_head, first, 1)
    box(cell, MET1, inner_head, first - 0.15, x, first + 0.15)
    centred(cell, MET1, x, first, 0.4, 0.3)
    centred(cell, VIA, x, first, VIA_CUT, VIA_CUT)
    stack(cell, inner_head, last, 1)
    box(cell, MET1, inner_head, last - 0.15, 0, last + 0.15)
    centred(cell, MET1, 0, last, 0.4, 0.3)
    centred(cell, VIA, 0, last, VIA_CUT, VIA_CUT)
    return last


def top_cell(unit):
    cell = gdstk.Cell("cap_bank")

    # fixed MIM between the trunks at the port end: top plate to tankp, bottom plate to the
    # tankn trunk's inner edge, so that little met3 hangs on tankn alone
    mim(cell, -FIXED_MIM / 2, FIXED_Y, FIXED_MIM)
    box(cell, MET3, -FIXED_MIM / 2 - MIM_MARGIN, FIXED_Y - MIM_MARGIN, TRUNK_X[0] + 1.4,
        FIXED_Y + FIXED_MIM + MIM_MARGIN)
    cuts(cell, VIA3, TRUNK_X[0] + 0.1, FIXED_Y, TRUNK_X[0] + 1.2, FIXED_Y + FIXED_MIM, VIA3_CUT, 0.2)
    box(cell, MET4, -TRUNK_X[0], FIXED_Y + 0.195, FIXED_MIM / 2 - 0.195, FIXED_Y + FIXED_MIM - 0.195)
    for s in (-1, 1):
        box(cell, MET4, s * TRUNK_X[0], 0, s * TRUNK_X[1], ARRAY_Y)
    label(cell, (MET4_LABEL, MET4_PIN), "tankp", -TRUNK_X[1], 0, -TRUNK_X[0], 0.6)
    label(cell, (MET4_LABEL, MET4_PIN), "tankn", TRUNK_X[0], 0, TRUNK_X[1], 0.6)

    # units 1 to 15 from the port end; unit k belongs to the bit of its binary weight
    for k in range(1, UNITS + 1):
        y = ARRAY_Y + (k - 1) * UNIT_PITCH
        cell.add(gdstk.Reference(unit, (0, y)))
        bit = k.bit_length() - 1
        centred(cell, VIA, GATE_X[bit], y + PAD_Y, VIA_CUT, VIA_CUT)
    array_top = ARRAY_Y + UNITS * UNIT_PITCH

    # gate dividers beside the gate lines' far end, two lower resistors and two upper ones
    short_bottom = array_top + DIVIDER_GAP
    lower = short_bottom + 0.2
    upper = lower + GATE_BOTTOM_SEGMENTS * RES_PITCH + 0.3
    gate_ends = {0: lower, 1: upper, 3: lower, 2: upper}
    for bit, first in gate_ends.items():
        vss_y = divider(cell, bit, -1 if bit < 2 else 1, first)
    top_y = vss_y + 1.5
    long_outer = DIVIDER_X + 2 * HEAD + GATE_BOTTOM_L / GATE_BOTTOM_SEGMENTS
    for s in (-1, 1):
        implants(cell, s * DIVIDER_X, lower - RES_W / 2 - RPM_SIDE + RPM_MARGIN, s * long_outer,
                 vss_y + RES_W / 2 + RPM_SIDE - RPM_MARGIN)
    short_top = short_bottom + 2 * HEAD + GATE_TOP_L
    implants(cell, GATE_X[0] - RES_W / 2 - RPM_SIDE + RPM_MARGIN, short_bottom,
             GATE_X[3] + RES_W / 2 + RPM_SIDE - RPM_MARGIN, short_top)
    for bit, x in GATE_X.items():
        resistor(cell, short_bottom, x, GATE_TOP_L, 1, 1, vertical=True)
        gate_head = short_bottom + 1.0
        band_head = short_top - 1.0
        stack(cell, x, gate_head, 2)
        stack(cell, x, band_head, 2)
        box(cell, MET2, x - LINE_W / 2, ARRAY_Y + PAD_Y - 0.3, x + LINE_W / 2, max(gate_ends[bit], gate_head) + 0.25)
        box(cell, MET2, x - LINE_W / 2, band_head - 0.25, x + LINE_W / 2, top_y)
        label(cell, (MET2_LABEL, MET2_PIN), f"band{bit}", x - LINE_W / 2, top_y - 0.5, x + LINE_W / 2, top_y)

    # vss line down the middle, and vdd, which nothing in the bank uses
    box(cell, MET2, -LINE_W / 2, ARRAY_Y + PAD_Y - 0.3, LINE_W / 2, top_y)
    label(cell, (MET2_LABEL, MET2_PIN), "vss", -LINE_W / 2, top_y - 0.5, LINE_W / 2, top_y)
    label(cell, (MET2_LABEL, MET2_PIN), "vdd", 3.0, top_y - 0.5, 3.6, top_y)
    box(cell, MET2, 3.0, top_y - 0.5, 3.6, top_y)
    return cell


def main(path):
    library = gdstk.Library("cap_bank", unit=1e-6, precision=5e-9)
    unit = unit_cell()
    library.add(unit, top_cell(unit))
    library.write_gds(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cap_bank.py OUT.gds")
    main(sys.argv[1])
