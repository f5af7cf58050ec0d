#!/usr/bin/env python3
"""U-TSPC 2/3 prescaler layout: python3 layout/prescaler.py build/gds/prescaler.gds"""

import sys
from pathlib import Path

import gdstk

# SKY130 layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)

# Pitches, in um, from the kit's minimum rules
CUT = 0.17              # licon and mcon
CUT_PITCH = 0.34        # licon spacing 0.17
CONTACT_TO_GATE = 0.14  # licon half width and 0.055 to the gate
DIFF_END = 0.125        # licon half width and 0.04 of diffusion
COLUMN = 0.34           # li stubs 0.17 apart, met2 stubs 0.14 beside a 0.26 via pad
STRIP_GAP = 0.40        # gate pad to the next strip's diffusion, poly licon 0.19 off it
LEVEL = 0.48            # gate pads of one strip, poly pads 0.27 tall and 0.21 apart
FIRST_LEVEL = 0.35      # gate pad clear of the diffusion's licons, npc and met1 pads
TRACK = 0.46            # met2 pads 0.32 tall on two tracks, 0.14 apart
TRACK_GAP = 0.46        # two nets on one track, met1 pads 0.32 wide and 0.14 apart
ENDCAP = 0.13
IMPLANT = 0.125
WELL = 0.18
TAP_GAP = 0.27
TIE = 0.42              # licon 0.12 inside the tie across it

# Strips of diffusion from left to right in each row: width, gate length,
# then contacts and gates in order. A contact names its net, a gate is
# (device, gate net), and None is a node with no contact between two gates in
# series. DFF1 with its header and reservoir is on the left, DFF2 and the
# output buffer on the right.
NMOS = [
    (2.0, 2.0, ["vss", ("decap", "vdd_dff1"), "vss"]),
    (0.7, 0.15, ["dff1_s1", ("dff1_n1", "q2"), "vss", ("dff1_n2", "mc"), "dff1_s1"]),
    (2.0, 0.15, ["vss", ("dff1_n4", "clk"), None, ("dff1_n3", "dff1_s1"), "dff1_s2"]),
    (2.0, 0.15, ["q1", ("dff1_n5", "clk"), None, ("dff1_n6", "dff1_s2"), "vss"]),
    (1.25, 0.15, ["vss", ("inv1_n", "q1"), "q1b"]),
    (1.0, 0.15, ["vss", ("dff2_n2", "q2"), None, ("dff2_n1", "q1b"), "dff2_s1"]),
    (3.0, 0.15, ["dff2_s2", ("dff2_n3", "dff2_s1"), None, ("dff2_n4", "clk"), "vss"]),
    (2.5, 0.15, ["vss", ("dff2_n6", "dff2_s2"), None, ("dff2_n5", "clk"), "q2"]),
    (1.5, 0.15, ["buf", ("buf1_n", "q2"), "vss"]),
    (3.0, 0.15, ["out", ("buf2_n", "buf"), "vss"]),
]
PMOS = [
    (9.0, 0.15, ["vdd", ("header", "mc"), "vdd_dff1"]),
    (4.0, 0.15, ["vdd_dff1", ("dff1_p1", "q2"), "dff1_a"]),
    (5.0, 0.15, ["dff1_a", ("dff1_p2", "clk"), "dff1_s1"]),
    (5.0, 0.15, ["dff1_s2", ("dff1_p3", "clk"), "vdd_dff1"]),
    (2.0, 0.15, ["vdd_dff1", ("dff1_p4", "dff1_s2"), "q1"]),
    (2.5, 0.15, ["vdd", ("inv1_p", "q1"), "q1b"]),
    (3.0, 0.15, ["vdd", ("dff2_p1", "q1b"), "dff2_a"]),
    (6.0, 0.15, ["dff2_a", ("dff2_p3", "clk"), "dff2_s1"]),
    (5.0, 0.15, ["dff2_a", ("dff2_p2", "q2"), "vdd"]),
    (3.0, 0.15, ["vdd", ("dff2_p4", "clk"), "dff2_s2"]),
    (3.5, 0.15, ["vdd", ("dff2_p5", "dff2_s2"), "q2"]),
    (1.5, 0.15, ["vdd", ("buf1_p", "q2"), "buf"]),
    (8.0, 0.15, ["vdd", ("buf2_p", "buf"), "out"]),
]
PORTS = ["clk", "mc", "out"]


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def centred(cell, layer, x, y, width, height):
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def riser(cell, x, y):
    """mcon, met1, via and met2 pads that lift a pmos contact or gate pad to its met2 stub."""
    centred(cell, MCON, x, y, CUT, CUT)
    centred(cell, MET1, x, y, 0.26, 0.32)
    centred(cell, VIA, x, y, 0.15, 0.15)
    centred(cell, MET2, x, y, 0.26, 0.32)


def row(cell, strips, edge, sign, rail_net, rail_y):
    """One row of strips whose channel-side diffusion edge lies at y = edge.

    sign is +1 for the nmos row, with the channel above it, and -1 for the
    pmos row. Returns the stub columns (x, net, y), the edge of the gate pads
    towards the channel, and the x where the row ends.
    """
    columns = []
    x = 0.0
    pad_edge = edge
    for width, length, items in strips:
        inner, outer = edge, edge - sign * width

        # x of every contact and gate centre
        positions = []
        cursor = x
        previous = None
        for item in items:
            if isinstance(item, tuple):
                cursor += CONTACT_TO_GATE if isinstance(previous, str) else 0.21
                positions.append((item, cursor + length / 2))
                cursor += length
                previous = item
            elif isinstance(item, str):
                if previous is not None:
                    cursor += CONTACT_TO_GATE
                positions.append((item, cursor))
                previous = item
        box(cell, DIFF, x - DIFF_END, inner, cursor + DIFF_END, outer)

        # contacts: licon stack and li strip, then a stub, or li on to the rail
        count = int((width - 0.12 - CUT) / CUT_PITCH) + 1
        stack = (count - 1) * CUT_PITCH
        middle = (inner + outer) / 2
        cuts = [middle - stack / 2 + k * CUT_PITCH for k in range(count)]
        near = max(cuts) if sign > 0 else min(cuts)
        for item, px in positions:
            if not isinstance(item, str):
                continue
            for cy in cuts:
                centred(cell, LICON, px, cy, CUT, CUT)
            if item == rail_net:
                box(cell, LI, px - CUT / 2, near + sign * (CUT / 2 + 0.08), px + CUT / 2, rail_y)
                continue
            box(cell, LI, px - CUT / 2, min(cuts) - CUT / 2 - 0.08, px + CUT / 2, max(cuts) + CUT / 2 + 0.08)
            if sign < 0:
                riser(cell, px, near)
            columns.append((px, item, near))

        # gates: the rightmost gate takes the nearest pad, so no jog crosses a gate
        gates = [(item, px) for item, px in positions if isinstance(item, tuple)]
        column = cursor + COLUMN
        pads = []
        for level, ((_, net), gx) in enumerate(reversed(gates)):
            py = inner + sign * (FIRST_LEVEL + level * LEVEL)
            box(cell, POLY, gx - length / 2, outer - sign * ENDCAP, gx + length / 2, py)
            box(cell, POLY, gx - length / 2, py - 0.075, column + 0.165, py + 0.075)
            centred(cell, POLY, column, py, 0.33, 0.27)
            centred(cell, LICON, column, py, CUT, CUT)
            centred(cell, LI, column, py, CUT, 0.35)
            if sign < 0:
                riser(cell, column, py)
            columns.append((column, net, py))
            pads.append((column, py))
            column += COLUMN
        xs = [p[0] for p in pads]
        ys = [p[1] for p in pads]
        box(cell, NPC, min(xs) - 0.185, min(ys) - 0.185, max(xs) + 0.185, max(ys) + 0.185)
        reach = max(ys) + 0.185 if sign > 0 else min(ys) - 0.185
        pad_edge = max(pad_edge, reach) if sign > 0 else min(pad_edge, reach)
        x = column - COLUMN + STRIP_GAP
    return columns, pad_edge, x


def rail(cell, far, sign, x_end, net, pwell):
    """Tie strip under li and met1 beyond the row's far diffusion edge; returns its far edge."""
    tap_near = far - sign * TAP_GAP
    tap_far = tap_near - sign * TIE
    middle = (tap_near + tap_far) / 2
    box(cell, TAP, -0.5, tap_near, x_end, tap_far)
    box(cell, PSDM if pwell else NSDM, -0.5 - IMPLANT, far - sign * IMPLANT, x_end + IMPLANT,
        tap_far - sign * IMPLANT)
    box(cell, LI, -0.5, tap_near, x_end, tap_far)
    box(cell, MET1, -0.5, tap_near, x_end, tap_far)
    cx = -0.5 + 0.2
    while cx + 0.2 <= x_end:
        centred(cell, LICON, cx, middle, CUT, CUT)
        centred(cell, MCON, cx, middle, CUT, CUT)
        cx += 0.38
    label(cell, MET1_LABEL, net, -0.3, middle)
    box(cell, MET1_PIN, -0.5, tap_near, -0.1, tap_far)
    return tap_far


def pack(spans):
    """Track of each net by the left-edge rule, the first track nearest the nmos row."""
    ends = []
    found = {}
    for net, (low, high) in sorted(spans.items(), key=lambda entry: entry[1]):
        for index, end in enumerate(ends):
            if low >= end + TRACK_GAP:
                break
        else:
            index = len(ends)
            ends.append(0.0)
        ends[index] = high
        found[net] = index
    return found


def spans_of(columns):
    spans = {}
    for x, net, _ in columns:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    return spans


def main(path):
    library = gdstk.Library("fukal_prescaler")
    cell = library.new_cell("prescaler")
    n_far = -max(width for width, _, _ in NMOS)

    # nmos row, its stubs rising in li; the pmos row's stubs fall in met2
    nmos_columns, nmos_pads, nmos_end = row(cell, NMOS, 0.0, +1, "vss", n_far - TAP_GAP - TIE / 2)
    pmos_trial, pmos_reach, _ = row(gdstk.Cell("trial"), PMOS, 0.0, -1, "vdd", 0.0)
    spans = spans_of(nmos_columns + pmos_trial)
    index = pack(spans)
    first = nmos_pads + 0.30
    tracks = {net: first + found * TRACK for net, found in index.items()}
    pmos_edge = first + max(index.values()) * TRACK + 0.30 - pmos_reach
    p_far = pmos_edge + max(width for width, _, _ in PMOS)
    pmos_columns, _, pmos_end = row(cell, PMOS, pmos_edge, -1, "vdd", p_far + TAP_GAP + TIE / 2)
    x_end = max(nmos_end, pmos_end)

    # implants, well and rails with their ties
    box(cell, NSDM, -0.5 - IMPLANT, IMPLANT, x_end + IMPLANT, n_far - IMPLANT)
    box(cell, PSDM, -0.5 - IMPLANT, pmos_edge - IMPLANT, x_end + IMPLANT, p_far + IMPLANT)
    rail(cell, n_far, +1, x_end, "vss", True)
    ntap_far = rail(cell, p_far, -1, x_end, "vdd", False)
    box(cell, NWELL, -0.5 - WELL, pmos_edge - WELL, x_end + WELL, ntap_far + WELL)

    # channel: met1 tracks, nmos stubs in li and pmos stubs in met2
    for x, net, y in nmos_columns:
        track = tracks[net]
        box(cell, LI, x - CUT / 2, y, x + CUT / 2, track + CUT / 2)
        centred(cell, MCON, x, track, CUT, CUT)
        centred(cell, MET1, x, track, 0.29, 0.23)
    for x, net, y in pmos_columns:
        track = tracks[net]
        box(cell, MET2, x - 0.07, track, x + 0.07, y)
        centred(cell, MET2, x, track, 0.26, 0.32)
        centred(cell, VIA, x, track, 0.15, 0.15)
        centred(cell, MET1, x, track, 0.32, 0.26)
    for net, (low, high) in spans.items():
        track = tracks[net]
        box(cell, MET1, low, track - 0.07, high, track + 0.07)
        if net in PORTS:
            label(cell, MET1_LABEL, net, low, track)
            centred(cell, MET1_PIN, low, track, 0.14, 0.14)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/prescaler.gds")
