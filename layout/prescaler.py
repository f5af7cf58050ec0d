#!/usr/bin/env python3
"""U-TSPC 2/3 prescaler layout, drawn from spice/prescaler.spice: python3 layout/prescaler.py build/gds/prescaler.gds"""

import itertools
import math
import re
import sys
from pathlib import Path

import gdstk
import numpy

SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "prescaler.spice"

# SKY130 layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)

MODELS = {
    "sky130_fd_pr__nfet_01v8": ("n", False),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", True),
    "sky130_fd_pr__pfet_01v8": ("p", False),
}
RAIL = {"n": "vss", "p": "vdd"}
HEAVY = {"clk": 2.0, "q2": 2.0}   # nets that reach both flip-flops weigh double when devices are ordered

# Stages from left to right along the signal, by the first word of the device name
STAGES = [("header", "decap"), ("dff1",), ("inv1",), ("dff2",), ("buf1", "buf2")]

# Pitches, in um, from the kit's minimum rules
FINGER = 2.0            # longest gate in poly across the diffusion
CUT = 0.17              # licon and mcon
CUT_PITCH = 0.34
CONTACT_TO_GATE = 0.14  # licon half width and 0.055 to the gate
STEP_TO_GATE = 0.185    # from a contact to the wider of two fingers of unequal width
STEP = 0.065            # diffusion of each finger past a shared contact
GATE_GAP = 0.28         # between series gates, so a gate pad clears its neighbour's poly by 0.21
DIFF_END = 0.125        # licon half width and 0.04 of diffusion
DIFF_GAP = 0.27
PAD_X = 0.27            # poly pad around a licon, 0.05 and 0.08 of enclosure
PAD_Y = 0.33
LINE = 0.23             # met1 line, holds an mcon with 0.03 of enclosure
LINE_END = 0.16         # via half width and 0.085 of met1
JUMPER = 0.26           # met2 jumper, as wide as its via pads
JUMPER_PITCH = 0.40
TRACK_FIRST = 0.20      # first met1 track inside the diffusion edge
TRACK_PITCH = 0.42
TRACK_GAP = 0.14
LEVEL_FIRST = 0.37      # first gate pad level outside the diffusion edge, poly licon 0.19 clear
LEVEL_PITCH = 0.55      # an nmos and a pmos pad 0.21 apart where the poly of one passes the other
LEVEL_PITCH_FREE = 0.48 # pads of neighbouring gates 0.21 apart on the diagonal
LEVEL_GAP = 0.22
ENDCAP = 0.13
IMPLANT = 0.125
WELL = 0.18
LVT_ENCLOSURE = 0.18
TAP_GAP = 0.27
TIE = 0.42


class DrawError(Exception):
    pass


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def centred(cell, layer, x, y, width, height):
    x, y = snap(x), snap(y)
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


# Schematic

def parse_value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u)?", text)
    if not match:
        raise DrawError(f"size {text!r} is not a number in um")
    return float(match.group(1))


def read_schematic(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DrawError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None or words[1] != "prescaler":
                raise DrawError(f"unexpected subcircuit: {line}")
            ports, inside = words[2:], True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and len(words) >= 6:
            name, drain, gate, source, bulk, model = words[0][1:], *words[1:6]
            if model not in MODELS:
                raise DrawError(f"{name}: no drawing for model {model}")
            params = {}
            for word in words[6:]:
                key, _, value = word.partition("=")
                params[key.lower()] = value
            unknown = set(params) - {"w", "l", "ad", "as", "pd", "ps"}
            if unknown or "w" not in params or "l" not in params:
                raise DrawError(f"{name}: cannot draw parameters {sorted(unknown) or 'without w and l'}")
            kind, lvt = MODELS[model]
            if bulk != RAIL[kind]:
                raise DrawError(f"{name}: bulk {bulk}, but the {kind}mos body is tied to {RAIL[kind]}")
            devices.append(dict(name=name, d=drain, g=gate, s=source, kind=kind, lvt=lvt, model=model,
                                w=parse_value(params["w"]), l=parse_value(params["l"])))
        else:
            raise DrawError(f"cannot draw: {line}")
    if ports is None or not devices:
        raise DrawError("no prescaler subcircuit with devices")
    if not {"vdd", "vss"} <= set(ports):
        raise DrawError("the ports must hold vdd and vss")
    return ports, devices


def stage_of(device):
    word = device["name"].split("_")[0]
    for index, names in enumerate(STAGES):
        if word in names:
            return index
    raise DrawError(f"{device['name']}: no stage for this name")


# Diffusion units: one device, or a series stack of equal devices, folded into fingers

def units_of(devices, ports):
    uses = {}
    for device in devices:
        for terminal in ("d", "s"):
            uses.setdefault(device[terminal], []).append(device)
    gates = {device["g"] for device in devices}
    nf = {device["name"]: math.ceil(device["w"] / FINGER - 1e-9) for device in devices}

    def series(net):
        pair = uses.get(net, [])
        if net in ports or net in gates or len(pair) != 2:
            return False
        a, b = pair
        return (a is not b and a["kind"] == b["kind"] and a["lvt"] == b["lvt"] and stage_of(a) == stage_of(b)
                and nf[a["name"]] == nf[b["name"]] and abs(a["w"] - b["w"]) < 1e-9)

    units, taken = [], set()
    for device in devices:
        if device["name"] in taken:
            continue
        # the series stack that holds this device, walked from one end
        member, seen = device, {device["name"]}
        while True:
            inner = [net for net in (member["s"], member["d"]) if series(net)]
            onward = [dev for net in inner for dev in uses[net] if dev["name"] not in seen]
            if not onward:
                break
            member = onward[0]
            seen.add(member["name"])
        if len(inner) > 1:
            raise DrawError(f"{member['name']}: series loop")
        far = member["d"] if series(member["s"]) else member["s"]
        stack, current, net = [], member, far
        while True:
            other = current["d"] if current["s"] == net else current["s"]
            stack.append(current)
            if not series(other):
                break
            current = next(dev for dev in uses[other] if dev is not current)
            net = other
        items = [("c", far)]
        net = far
        for index, dev in enumerate(stack):
            other = dev["d"] if dev["s"] == net else dev["s"]
            items.append(("g", dev["name"], dev["g"], dev["l"], None))
            items.append(("c", other) if index == len(stack) - 1 else ("x", other))
            net = other
        for dev in stack:
            taken.add(dev["name"])
        head = stack[0]
        count = nf[head["name"]]
        width = snap(head["w"] / count)
        for dev in stack:
            if abs(width * count - dev["w"]) > 0.005 * dev["w"]:
                raise DrawError(f"{dev['name']}: {count} fingers of {width} um miss w={dev['w']}")
            if dev["lvt"] and width < 0.42:
                raise DrawError(f"{dev['name']}: a low-threshold finger of {width} um has no model in the kit")
        items = [item[:4] + (width,) if item[0] == "g" else item for item in items]
        units.append(dict(items=items, fingers=count, width=width, kind=head["kind"], lvt=head["lvt"],
                          stage=stage_of(head), names=[dev["name"] for dev in stack]))
    return units


def finger_items(unit, flip):
    base = unit["items"][::-1] if flip else unit["items"]
    if unit["fingers"] > 1:
        # Each finger of a folded stack has a node of its own between the gates,
        # and lvs merges only parallel devices, so these nodes are contacted and joined.
        base = [("c", item[1]) if item[0] == "x" else item for item in base]
    items = list(base)
    for k in range(1, unit["fingers"]):
        items += (base[::-1] if k % 2 else base)[1:]
    return items


def chains_of(units, flips):
    """Abut units where the end contact is shared and the threshold agrees."""
    chains = []
    for unit, flip in zip(units, flips):
        items = finger_items(unit, flip)
        if chains:
            last = chains[-1]
            if last["items"][-1] == items[0] and last["lvt"] == unit["lvt"]:
                last["items"] += items[1:]
                last["width"] = max(last["width"], unit["width"])
                continue
        chains.append(dict(items=items, width=unit["width"], lvt=unit["lvt"]))
    return chains


def place(chains, x):
    """x of every item; returns the chains with positions and the right end of the last diffusion.

    Where fingers of two widths share a contact, the wider one stands 0.045 further
    off, so that its diffusion runs 0.25 past its gate and stays 0.075 from the
    narrower one's poly.
    """
    for chain in chains:
        items = chain["items"]
        positions = []
        cursor = x
        for i, item in enumerate(items):
            if item[0] == "g":
                before = items[i - 1]
                if before[0] == "c":
                    wider = i >= 2 and item[4] > items[i - 2][4]
                    cursor += (STEP_TO_GATE if wider else CONTACT_TO_GATE) + item[3] / 2
                else:
                    gate = items[i - 2] if before[0] == "x" else before
                    cursor += GATE_GAP + gate[3] / 2 + item[3] / 2
                positions.append(cursor)
            elif item[0] == "c":
                if i > 0:
                    gate = items[i - 1]
                    wider = i + 1 < len(items) and gate[4] > items[i + 1][4]
                    cursor += gate[3] / 2 + (STEP_TO_GATE if wider else CONTACT_TO_GATE)
                positions.append(cursor)
            else:
                positions.append(None)
        chain["x"] = positions
        chain["left"] = positions[0] - DIFF_END
        chain["right"] = positions[-1] + DIFF_END
        x = chain["right"] + DIFF_GAP + DIFF_END
    return chains, chains[-1]["right"] if chains else x - DIFF_GAP - DIFF_END


def segments(chain):
    """Diffusion between neighbouring contacts: (left, right, width) and the width at each contact."""
    items, xs = chain["items"], chain["x"]
    marks = [i for i, item in enumerate(items) if item[0] == "c"]
    pieces, at = [], {}
    for a, b in zip(marks, marks[1:]):
        width = items[a + 1][4]
        left = xs[a] - (DIFF_END if a == marks[0] else STEP)
        right = xs[b] + (DIFF_END if b == marks[-1] else STEP)
        pieces.append((left, right, width))
        for m in (a, b):
            at[m] = min(at.get(m, width), width)
    return pieces, at


def wiring(chains, right, rail, pulls):
    """Span of every net over one row of a stage, pulled to the side where the net goes on."""
    spans = {}
    for chain in chains:
        for item, x in zip(chain["items"], chain["x"]):
            if x is None:
                continue
            net = item[1] if item[0] == "c" else item[2]
            if net != rail:
                spans.setdefault(net, []).append(x)
    cost = 0.0
    for net, xs in spans.items():
        if "left" in pulls.get(net, ()):
            xs.append(0.0)
        if "right" in pulls.get(net, ()):
            xs.append(right)
        cost += (max(xs) - min(xs)) * HEAVY.get(net, 1.0)
    return cost + 2.0 * len(chains)


def arrange(units, rail, pulls):
    """Order and flip the units of one row and stage for the fewest breaks and shortest nets."""
    best = None
    for order in itertools.permutations(units):
        for flips in itertools.product((False, True), repeat=len(order)):
            chains, right = place(chains_of(order, flips), 0.0)
            cost = wiring(chains, right, rail, pulls)
            if best is None or cost < best[0] - 1e-9:
                best = (cost, order, flips)
    return chains_of(best[1], best[2])


def float_row(units, rail, pulls, fixed, x0, width):
    """Order the units of the shorter row of a stage and slide each chain along the longer one.

    Every gate that stands within a pad and a poly space of a gate of another net on
    the other row makes the two gate lines take levels in a fixed order, and each
    such order can cost a level of the middle band. A gate over one of its own net
    costs nothing, because the two share a pad.
    """
    step = 0.005
    grid = x0 + step * numpy.arange(int(round(width / step)) + 1)
    gates = {(item[2], item[3]) for unit in units for item in unit["items"] if item[0] == "g"}
    penalty = {}
    for net, own in gates:
        cost = numpy.zeros_like(grid)
        for xp, other, length in fixed:
            reach = max(max(own, PAD_X) + length, own + max(length, PAD_X)) / 2 + 0.21
            near = numpy.abs(grid - xp) < reach
            cost += numpy.where(near, -0.5 if other == net else 1.0, 0.0)
        penalty[(net, own)] = cost
    best = None
    for order in itertools.permutations(units):
        for flips in itertools.product((False, True), repeat=len(order)):
            chains, right = place(chains_of(order, flips), 0.0)
            total = 0.2 * wiring(chains, right, rail, pulls)
            previous, starts = None, []
            for chain in chains:
                size = chain["right"] - chain["left"]
                limit = len(grid) - int(round(size / step))
                if limit <= 0:
                    total = None
                    break
                cost = numpy.zeros(limit)
                for item, x in zip(chain["items"], chain["x"]):
                    if item[0] == "g":
                        offset = int(round((x - chain["left"]) / step))
                        cost += penalty[(item[2], item[3])][offset:offset + limit]
                if previous is not None:
                    gap = int(round((previous[1] + DIFF_GAP) / step))
                    before = numpy.full(limit, numpy.inf)
                    running = numpy.minimum.accumulate(previous[0])
                    shifted = numpy.arange(limit) - gap
                    ok = shifted >= 0
                    before[ok] = running[numpy.minimum(shifted[ok], len(running) - 1)]
                    cost = cost + before
                starts.append(cost)
                previous = (cost, size)
            if total is None or not numpy.isfinite(previous[0]).any():
                continue
            total += float(previous[0].min())
            if best is None or total < best[0] - 1e-9:
                best = (total, order, flips, starts)
    if best is None:
        raise DrawError("the shorter row of a stage does not fit under the longer")

    # walk the choices back from the right
    chains, _ = place(chains_of(best[1], best[2]), 0.0)
    starts = best[3]
    picks = [int(numpy.argmin(starts[-1]))]
    for k in range(len(chains) - 2, -1, -1):
        size = chains[k]["right"] - chains[k]["left"]
        gap = int(round((size + DIFF_GAP) / step))
        window = starts[k][:picks[0] - gap + 1]
        picks.insert(0, int(numpy.argmin(window)))
    for chain, pick in zip(chains, picks):
        shift = snap(grid[pick] - chain["left"])
        chain["x"] = [None if p is None else p + shift for p in chain["x"]]
        chain["left"] += shift
        chain["right"] += shift
    return chains


# Routing: met1 tracks over each row and gate lines between the rows, met2 jumpers across

def pack(spans, gap, weights):
    """Level of each net, the heaviest nets first on the lowest free level."""
    levels, found = [], {}
    for net in sorted(spans, key=lambda n: (-weights.get(n, 0), spans[n], n)):
        low, high = spans[net]
        for index, taken in enumerate(levels):
            if all(low >= b + gap or high + gap <= a for a, b in taken):
                break
        else:
            index = len(levels)
            levels.append([])
        levels[index].append((low, high))
        found[net] = index
    return found


REGION = {"nt": 0, "mid": 1, "pt": 2}


def choose_jumpers(pins):
    """x of the met2 jumper of every net with more than one line."""
    jumpers, placed = {}, []

    def window(net):
        lows = [min(xs) for xs in pins[net].values()]
        highs = [max(xs) for xs in pins[net].values()]
        return max(lows), min(highs)

    nets = [net for net in pins if len(pins[net]) > 1]
    for net in sorted(nets, key=lambda n: (window(n)[1] - window(n)[0], n)):
        regions = sorted(REGION[key if isinstance(key, str) else key[0]] for key in pins[net])
        every = sorted(x for xs in pins[net].values() for x in xs)

        def stretch(x):
            return sum(max(0.0, min(xs) - x, x - max(xs)) for xs in pins[net].values())

        ideal = min(every, key=lambda x: (round(stretch(x), 6), abs(x - every[len(every) // 2])))
        found = None
        for step in range(4000):
            for x in (ideal + step * 0.005, ideal - step * 0.005):
                if all(abs(x - px) >= JUMPER_PITCH or pr[1] < regions[0] or pr[0] > regions[-1]
                       for px, pr in placed):
                    found = snap(x)
                    break
            if found is not None:
                break
        if found is None:
            raise DrawError(f"{net}: no room for a jumper")
        jumpers[net] = found
        placed.append((found, (regions[0], regions[-1])))
    return jumpers


def conflicts(a, b):
    """The pad of one run within a poly space of the other's poly."""
    return ((a["high"] + 0.21 > b["poly_low"] and b["poly_high"] + 0.21 > a["low"])
            or (b["high"] + 0.21 > a["poly_low"] and a["poly_high"] + 0.21 > b["low"]))


def middle_lines(runs):
    """One line a gate net, split into an nmos and a pmos line where the order of levels demands it.

    A line must lie below every line whose pmos runs stand over its nmos runs, or
    the poly of the two would cross. Runs of one line that nearly touch share a pad.
    """
    members = {}
    for run in runs:
        members.setdefault(run["net"], []).append(run)
    lines = {("mid", net, "np"): runs_of for net, runs_of in members.items()}
    while True:
        below = {key: set() for key in lines}
        for key, group in lines.items():
            for other, group2 in lines.items():
                if key == other:
                    continue
                if any(a["kind"] == "n" and b["kind"] == "p" and conflicts(a, b) for a in group for b in group2):
                    below[key].add(other)
        cycle = find_cycle(below)
        if not cycle:
            break
        splittable = [key for key in cycle if key[2] == "np" and {r["kind"] for r in lines[key]} == {"n", "p"}]
        if not splittable:
            raise DrawError(f"gate lines {sorted(k[1] for k in cycle)} cannot be ordered")
        key = min(splittable, key=lambda k: (len(lines[k]), k))
        group = lines.pop(key)
        for kind in "np":
            lines[("mid", key[1], kind)] = [run for run in group if run["kind"] == kind]
    result = {}
    for key, group in lines.items():
        groups = []
        for run in sorted(group, key=lambda r: r["low"]):
            if groups and run["low"] < groups[-1]["high"] + 0.21:
                groups[-1]["runs"].append(run)
                groups[-1]["high"] = max(groups[-1]["high"], run["high"])
            else:
                groups.append(dict(runs=[run], low=run["low"], high=run["high"]))
        for g in groups:
            xs = [x for run in g["runs"] for x, _ in run["gates"]]
            g["pad"] = min(xs, key=lambda x: (abs(x - (g["low"] + g["high"]) / 2), x))
        result[key] = dict(net=key[1], runs=group, groups=groups, above=below[key],
                           n=sum(len(r["gates"]) for r in group if r["kind"] == "n"),
                           p=sum(len(r["gates"]) for r in group if r["kind"] == "p"))
    return result


def find_cycle(graph):
    state, stack = {}, []

    def visit(node):
        state[node] = 1
        stack.append(node)
        for nxt in sorted(graph[node]):
            if state.get(nxt) == 1:
                return stack[stack.index(nxt):]
            if nxt not in state:
                found = visit(nxt)
                if found:
                    return found
        state[node] = 2
        stack.pop()
        return None

    for node in sorted(graph):
        if node not in state:
            found = visit(node)
            if found:
                return found
    return None


def stack_lines(lines, spans):
    """Levels and heights of the gate lines, from the order that leaves the least poly."""
    orders = [
        lambda k: (lines[k]["p"] - lines[k]["n"], k),
        lambda k: (-lines[k]["n"], lines[k]["p"], k),
        lambda k: (spans[k][0] - spans[k][1], k),
        lambda k: (spans[k][0], k),
    ]
    best = None
    for order in orders:
        levels = level_lines(lines, spans, order)
        heights = level_heights(lines, levels)
        edge = heights[-1] + LEVEL_FIRST
        poly = 0.0
        for key, line in lines.items():
            y = heights[levels[key]]
            poly += line["n"] * y + line["p"] * (edge - y)
        if best is None or poly < best[0] - 1e-9:
            best = (poly, levels, heights)
    return best[1], best[2]


def level_heights(lines, levels):
    """y of each level: a wider pitch only where an nmos pad stands under a pmos gate."""
    top = max(levels.values(), default=0)
    heights = [LEVEL_FIRST]
    for level in range(top):
        lower = [run for key in lines if levels[key] == level for run in lines[key]["runs"] if run["kind"] == "n"]
        upper = [run for key in lines if levels[key] == level + 1
                 for run in lines[key]["runs"] if run["kind"] == "p"]
        close = any(conflicts(a, b) for a in lower for b in upper)
        heights.append(heights[-1] + (LEVEL_PITCH if close else LEVEL_PITCH_FREE))
    return heights


def level_lines(lines, spans, order):
    """Level of each gate line: above the lines it must clear, clear of lines beside it."""
    def extent(key):
        low, high = spans[key]
        groups = lines[key]["groups"]
        return min(low, min(g["low"] for g in groups)), max(high, max(g["high"] for g in groups))

    preds = {key: set() for key in lines}
    for key, line in lines.items():
        for other in line["above"]:
            preds[other].add(key)
    levels, taken = {}, {}

    def free(key, level):
        low, high = extent(key)
        return all(low >= b + LEVEL_GAP or high + LEVEL_GAP <= a for a, b in taken.get(level, []))

    waiting = set(lines)
    while waiting:
        ready = [k for k in waiting if preds[k] <= set(levels)]
        key = min(ready, key=order)
        level = max((levels[p] + 1 for p in preds[key]), default=0)
        while not free(key, level):
            level += 1
        levels[key] = level
        taken.setdefault(level, []).append(extent(key))
        waiting.remove(key)

    # lift the lines that serve mostly pmos gates as high as their neighbours allow
    top = max(levels.values(), default=0)
    for key in sorted(lines, key=lambda k: (-levels[k], k)):
        if lines[key]["p"] <= lines[key]["n"]:
            continue
        ceiling = min((levels[o] - 1 for o in lines[key]["above"]), default=top)
        taken[levels[key]].remove(extent(key))
        best = levels[key]
        for level in range(ceiling, levels[key], -1):
            if free(key, level):
                best = level
                break
        levels[key] = best
        taken.setdefault(best, []).append(extent(key))
    return levels


def rail(cell, far, sign, x0, x1, net, pwell):
    """Tie strip under li and met1 beyond the row's far edge; returns its far edge."""
    tap_near = far - sign * TAP_GAP
    tap_far = tap_near - sign * TIE
    middle = (tap_near + tap_far) / 2
    box(cell, TAP, x0, tap_near, x1, tap_far)
    box(cell, PSDM if pwell else NSDM, x0 - IMPLANT, far - sign * IMPLANT, x1 + IMPLANT, tap_far - sign * IMPLANT)
    box(cell, LI, x0, tap_near, x1, tap_far)
    box(cell, MET1, x0, tap_near, x1, tap_far)
    cx = x0 + 0.2
    while cx + 0.2 <= x1:
        centred(cell, LICON, cx, middle, CUT, CUT)
        centred(cell, MCON, cx, middle, CUT, CUT)
        cx += 0.38
    label(cell, MET1_LABEL, net, x0 + 0.2, middle)
    box(cell, MET1_PIN, x0, tap_near, x0 + 0.4, tap_far)
    return middle, tap_far


def draw(schematic, path):
    ports, devices = read_schematic(schematic)
    units = units_of(devices, ports)
    stage_nets = {}
    for device in devices:
        stage_nets.setdefault(stage_of(device), set()).update((device["d"], device["g"], device["s"]))

    # rows of chains, stage by stage, the shorter row of a stage slid along the longer
    rows = {"n": [], "p": []}
    x = 0.0
    for stage in range(len(STAGES)):
        pulls = {}
        for net in stage_nets.get(stage, ()):
            sides = set()
            if any(net in stage_nets.get(s, ()) for s in range(stage)):
                sides.add("left")
            if any(net in stage_nets.get(s, ()) for s in range(stage + 1, len(STAGES))):
                sides.add("right")
            if net in ports:
                sides.add("left")
            pulls[net] = sides
        members = {kind: [unit for unit in units if unit["stage"] == stage and unit["kind"] == kind]
                   for kind in "np"}
        placed = {kind: place(arrange(members[kind], RAIL[kind], pulls), 0.0)
                  for kind in "np" if members[kind]}
        if not placed:
            continue
        longer = max(placed, key=lambda kind: (placed[kind][1], kind))
        width = placed[longer][1] + DIFF_END
        chains, _ = placed[longer]
        for chain in chains:
            shift = snap(x + DIFF_END)
            chain["x"] = [None if p is None else p + shift for p in chain["x"]]
            chain["left"] += shift
            chain["right"] += shift
            rows[longer].append(chain)
        shorter = "n" if longer == "p" else "p"
        if members[shorter]:
            fixed = [(px, item[2], item[3]) for chain in chains
                     for item, px in zip(chain["items"], chain["x"]) if item[0] == "g"]
            rows[shorter] += float_row(members[shorter], RAIL[shorter], pulls, fixed, x, width)
        x += width + DIFF_GAP

    # contacts over the diffusion, and runs of neighbouring gates on one net
    contacts, runs = [], []
    for kind, chains in rows.items():
        for chain in chains:
            run = None
            for index, (item, px) in enumerate(zip(chain["items"], chain["x"])):
                if item[0] == "c":
                    contacts.append((kind, chain, px, item[1], index))
                elif item[0] == "g":
                    if item[2] in ("vdd", "vss"):
                        raise DrawError(f"{item[1]}: gate tied to {item[2]} is not drawn")
                    if run and run["net"] == item[2]:
                        run["gates"].append((px, item[3]))
                    else:
                        run = dict(kind=kind, net=item[2], gates=[(px, item[3])])
                        runs.append(run)
    for run in runs:
        run["low"] = min(g - max(length, PAD_X) / 2 for g, length in run["gates"])
        run["high"] = max(g + max(length, PAD_X) / 2 for g, length in run["gates"])
        run["poly_low"] = min(g - length / 2 for g, length in run["gates"])
        run["poly_high"] = max(g + length / 2 for g, length in run["gates"])

    # gate lines in the middle band, nmos runs rising and pmos runs falling to them
    lines = middle_lines(runs)
    pins = {}
    for kind, chain, px, net, _ in contacts:
        if net != RAIL[kind]:
            pins.setdefault(net, {}).setdefault(kind + "t", []).append(px)
    for key, line in lines.items():
        pins.setdefault(line["net"], {})[key] = [group["pad"] for group in line["groups"]]
    for net in ports:
        if net not in ("vdd", "vss") and net not in pins:
            raise DrawError(f"port {net} reaches no device")

    jumpers = choose_jumpers(pins)
    spans = {}
    for net, found in pins.items():
        for key, xs in found.items():
            xs = xs + ([jumpers[net]] if net in jumpers else [])
            low, high = min(xs) - LINE_END, max(xs) + LINE_END
            if high - low < 0.34:
                high = low + 0.34
            spans[key if key in lines else (key, net)] = (low, high)
    levels = {}
    for kind in "np":
        track_spans = {k[1]: v for k, v in spans.items() if k[0] == kind + "t"}
        weights = {net: len(xs) for net, xs in ((n, pins[n].get(kind + "t", [])) for n in track_spans)}
        for net, level in pack(track_spans, TRACK_GAP, weights).items():
            levels[(kind + "t", net)] = level
    middle, heights = stack_lines(lines, spans)
    levels.update(middle)
    count = {kind: 1 + max((v for k, v in levels.items() if k[0] == kind + "t"), default=-1) for kind in "np"}

    # heights of the bands
    n_width = max(chain["width"] for chain in rows["n"])
    p_width = max(chain["width"] for chain in rows["p"])
    p_edge = heights[-1] + LEVEL_FIRST

    def line_y(key):
        level = levels[key]
        if key[0] == "nt":
            return -(TRACK_FIRST + level * TRACK_PITCH)
        if key[0] == "pt":
            return p_edge + TRACK_FIRST + level * TRACK_PITCH
        return heights[level]

    n_far = -max(n_width, TRACK_FIRST + max(count["n"] - 1, 0) * TRACK_PITCH + LINE / 2)
    p_far = p_edge + max(p_width, TRACK_FIRST + max(count["p"] - 1, 0) * TRACK_PITCH + LINE / 2)

    library = gdstk.Library("fukal_prescaler")
    cell = library.new_cell("prescaler")
    x0 = min(chain["left"] for chain in rows["n"] + rows["p"]) - 0.3
    x1 = max(chain["right"] for chain in rows["n"] + rows["p"]) + 0.3
    for low, high in spans.values():
        x0, x1 = min(x0, low - 0.2), max(x1, high + 0.2)
    vss_y, _ = rail(cell, n_far, +1, x0, x1, "vss", True)
    vdd_y, ntap_far = rail(cell, p_far, -1, x0, x1, "vdd", False)
    box(cell, NSDM, x0 - IMPLANT, IMPLANT, x1 + IMPLANT, n_far - IMPLANT)
    box(cell, PSDM, x0 - IMPLANT, p_edge - IMPLANT, x1 + IMPLANT, p_far + IMPLANT)
    box(cell, NWELL, x0 - WELL, p_edge - WELL, x1 + WELL, ntap_far + WELL)

    # diffusion, contacts and gates
    edge = {"n": 0.0, "p": p_edge}
    sign = {"n": -1, "p": +1}            # from the inner edge towards the rail
    for kind, chains in rows.items():
        e, s = edge[kind], sign[kind]
        for chain in chains:
            pieces, chain["contact_width"] = segments(chain)
            for left, right, w in pieces:
                box(cell, DIFF, left, e, right, e + s * w)
            gates = [(item, px) for item, px in zip(chain["items"], chain["x"]) if item[0] == "g"]
            for item, px in gates:
                box(cell, POLY, px - item[3] / 2, e + s * (item[4] + ENDCAP), px + item[3] / 2, e)
            if chain["lvt"]:
                lefts = [px - item[3] / 2 for item, px in gates]
                rights = [px + item[3] / 2 for item, px in gates]
                box(cell, LVTN, min(lefts) - LVT_ENCLOSURE, e - s * LVT_ENCLOSURE,
                    max(rights) + LVT_ENCLOSURE, e + s * (chain["width"] + LVT_ENCLOSURE))
    for kind, chain, px, net, index in contacts:
        e, s, w = edge[kind], sign[kind], chain["contact_width"][index]
        number = int((w - 0.12 - CUT) / CUT_PITCH + 1e-9) + 1
        stack = (number - 1) * CUT_PITCH
        middle = e + s * w / 2
        cuts = [snap(middle - stack / 2) + k * CUT_PITCH for k in range(number)]
        for cy in cuts:
            centred(cell, LICON, px, cy, CUT, CUT)
        low, high = min(cuts) - CUT / 2 - 0.08, max(cuts) + CUT / 2 + 0.08
        if net == RAIL[kind]:
            target = vss_y if kind == "n" else vdd_y
            box(cell, LI, px - CUT / 2, target, px + CUT / 2, high if kind == "n" else low)
            continue
        ty = line_y((kind + "t", net))
        box(cell, LI, px - CUT / 2, min(low, ty - CUT / 2), px + CUT / 2, max(high, ty + CUT / 2))
        centred(cell, MCON, px, ty, CUT, CUT)
    pad_xs = []
    for key, line in lines.items():
        py = line_y(key)
        for group in line["groups"]:
            for run in group["runs"]:
                e = edge[run["kind"]]
                for gx, length in run["gates"]:
                    box(cell, POLY, gx - length / 2, e, gx + length / 2, py)
            gates = [gate for run in group["runs"] for gate in run["gates"]]
            box(cell, POLY, min(g - length / 2 for g, length in gates), py - 0.075,
                max(g + length / 2 for g, length in gates), py + 0.075)
            if len(group["runs"]) > 1:
                # nmos and pmos gates interleaved: one solid pad, so no gap under 0.21 is left between them
                box(cell, POLY, group["low"], py - PAD_Y / 2, group["high"], py + PAD_Y / 2)
            pad_length = dict(gates)[group["pad"]]
            centred(cell, POLY, group["pad"], py, max(pad_length, PAD_X), PAD_Y)
            centred(cell, LICON, group["pad"], py, CUT, CUT)
            centred(cell, LI, group["pad"], py, CUT, PAD_Y)
            centred(cell, MCON, group["pad"], py, CUT, CUT)
            pad_xs += [group["low"], group["high"]]
    box(cell, NPC, min(pad_xs) - 0.2, LEVEL_FIRST - 0.185, max(pad_xs) + 0.2, p_edge - LEVEL_FIRST + 0.185)

    # met1 lines, met2 jumpers and port labels
    ys = {}
    for key, (low, high) in spans.items():
        y = line_y(key)
        net = lines[key]["net"] if key in lines else key[1]
        ys.setdefault(net, []).append(y)
        box(cell, MET1, low, y - LINE / 2, high, y + LINE / 2)
    for net, jx in jumpers.items():
        low, high = min(ys[net]), max(ys[net])
        box(cell, MET2, jx - 0.07, low, jx + 0.07, high)
        for y in ys[net]:
            centred(cell, MET1, jx, y, 2 * LINE_END, 0.26)
            centred(cell, VIA, jx, y, 0.15, 0.15)
            centred(cell, MET2, jx, y, JUMPER, 0.32)
    for net in ports:
        if net in ("vdd", "vss"):
            continue
        key = next(k for k in spans if (k in lines and lines[k]["net"] == net) or k == ("nt", net)
                   or k == ("pt", net))
        low, high = spans[key]
        y = line_y(key)
        label(cell, MET1_LABEL, net, low + 0.07, y)
        centred(cell, MET1_PIN, low + 0.07, y, 0.14, 0.14)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/gds/prescaler.gds"
    schematic = argv[2] if len(argv) > 2 else SCHEMATIC
    try:
        draw(schematic, path)
    except DrawError as error:
        sys.exit(f"layout/prescaler.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
