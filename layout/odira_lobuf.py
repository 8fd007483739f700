import math
import os
import sys
from collections import Counter, defaultdict

import pya

OUTPUT = "build/layout/odira_lobuf.gds"

# wires and cuts are sized by the SG13G2 Process Specification, section 2.15 Maximum Current Densities
# (11 years at 105 C): Metal1 1 mA/um (w > 0.36 um), Metal2 to Metal5 2 mA/um (w > 0.3 um), TopMetal1
# 15 mA/um, contact 0.3 mA, Via1 to Via4 0.4 mA and TopVia1 1.4 mA each
METAL_MA_PER_UM, TOP_MA_PER_UM, M1_MA_PER_UM = 2.0, 15.0, 1.0
CONT_MA, VIA_MA, TOP_VIA_MA = 0.3, 0.4, 1.4
SUPPLY_MA = 20.0
LEAST_WIDTH, TOP_WIDTH, TOP_SPACE = 0.3, 1.64, 1.64
TOP_VIA, TOP_VIA_SPACE, TOP_VIA_ABOVE = 0.42, 0.42, 0.42

LAYERS = {"activ": (1, 0), "psd": (14, 0), "tgo": (44, 0), "poly": (5, 0), "cont": (6, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
          "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
LABEL_PURPOSE = 25
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]

GAP = 1.0
# a MIM's Metal5 plate reaches 0.6 um past it; p and n couplers sit 1.1 um either side of their pair's axis
PLATE, HALF_GAP = 0.6, 1.1
SLICE_SPACE = 1.5

# stage 2 slices from the bottom in the core's order of gate ports: name, coupler side, pair w and ng, tail w and
# ng, parts a side, load w, l and count a side, side current in mA
SEGMENTS = [("32", 41, 96, 24, 170, 68, 4, 4, 3.5, 2, 3.2), ("16", 29, 48, 12, 85, 34, 4, 4, 3.5, 1, 1.6),
            ("8a", 20.5, 24, 6, 42.5, 17, 2, 2, 3.5, 1, 0.8), ("4", 18.25, 12, 6, 19.6, 8, 2, 1, 3.86, 1, 0.37),
            ("2", 12.5, 6, 2, 10.8, 4, 2, 0.5, 3.5, 1, 0.2), ("1a", 10.5, 4, 2, 6, 2, 2, 0.5, 6.3, 1, 0.12),
            ("1b", 10.5, 4, 2, 6, 2, 2, 0.5, 6.3, 1, 0.12)]
TAIL_SUFFIX = {"32": "a", "16": "b", "8a": "c", "4": "d4", "2": "d2", "1a": "d1a", "1b": "d1b"}


# klayout exits 0 on sys.exit with a message, so the message goes to stderr and the code is given
def fail(message):
    print(f"odira_lobuf: {message}", file=sys.stderr)
    sys.exit(1)


def width_for(milliamps, per_um=METAL_MA_PER_UM, least=LEAST_WIDTH):
    return max(least, math.ceil(milliamps / per_um / 0.05 - 1e-6) * 0.05)


def nm(value):
    return int(round(value * 200)) * 5


# a failed run leaves no GDS behind to be judged in place of the one it should have written
if os.path.exists(OUTPUT):
    os.remove(OUTPUT)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("odira_lobuf")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
wires = defaultdict(list)
cut_counts = defaultdict(Counter)
loads = []
centres = defaultdict(list)


def box(x1, y1, x2, y2):
    return pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


def rect(name, x1, y1, x2, y2, net=None):
    shape = box(x1, y1, x2, y2)
    top.shapes(layer[name]).insert(shape)
    if net:
        wires[net].append(shape)


def grid(name, x1, y1, x2, y2, enclosure=0.05):
    size, space = {"cont": (0.16, 0.18), "topvia1": (TOP_VIA, TOP_VIA_SPACE)}.get(name, (0.19, 0.22))
    left, right = min(x1, x2) + enclosure, max(x1, x2) - enclosure
    bottom, upper = min(y1, y2) + enclosure, max(y1, y2) - enclosure

    def fit(span):
        return int((span + space + 1e-6) // (size + space))

    columns, rows = fit(right - left), fit(upper - bottom)
    if columns > 3 and rows > 3 and name != "topvia1":
        space = 0.2 if name == "cont" else 0.29
        columns, rows = fit(right - left), fit(upper - bottom)
    if columns < 1 or rows < 1:
        fail(f"no room for {name} in ({x1:g}, {y1:g}; {x2:g}, {y2:g})")
    start_x = round((left + right - columns * size - (columns - 1) * space) / 2 / 0.005) * 0.005
    start_y = round((bottom + upper - rows * size - (rows - 1) * space) / 2 / 0.005) * 0.005
    return [box(start_x + column * (size + space), start_y + row * (size + space),
                start_x + column * (size + space) + size, start_y + row * (size + space) + size)
            for column in range(columns) for row in range(rows)]


# a cut array given milliamps is a junction, whose count the checks hold against that current
def cuts(name, x1, y1, x2, y2, net=None, enclosure=0.05, milliamps=0):
    placed = grid(name, x1, y1, x2, y2, enclosure)
    for shape in placed:
        top.shapes(layer[name]).insert(shape)
    if net:
        cut_counts[net][name] += len(placed)
    if milliamps:
        loads.append((name, net, (x1 + x2) / 2, (y1 + y2) / 2, len(placed), milliamps))
    return len(placed)


def stack(net, x1, y1, x2, y2, low, high, milliamps=0):
    metals = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in metals:
        if metal == "tm1":
            continue
        rect(metal, x1, y1, x2, y2, net)
    for lower in metals[:-1]:
        cut = CUTS[METALS.index(lower)]
        if cut == "topvia1":
            cuts(cut, x1, y1, x2, y2, net, TOP_VIA_ABOVE, milliamps)
        else:
            cuts(cut, x1, y1, x2, y2, net, milliamps=milliamps)


def label(net, metal, x, y):
    top.shapes(layout.layer(LAYERS[metal][0], LABEL_PURPOSE)).insert(pya.Text(net, nm(x), nm(y)))


pcells = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: (v if isinstance(v, str) else f"{v:g}u")
                                                            for k, v in parameters.items()})
        if pcells[key] is None:
            fail("the kit's PCell library SG13_dev is not loaded (set KLAYOUT_PATH)")
    return pcells[key]


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))


def mos_width(ng, l):
    return ng * (l + 0.38) + 0.30


def ptap(x1, y1, x2, y2):
    rect("m1", x1, y1, x2, y2, "vss")
    rect("activ", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    rect("psd", x1, y1, x2, y2)
    cuts("cont", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, "vss", enclosure=0.07)


def track(net, x1, x2, band):
    rect("m2", x1, band[0], x2, band[1], net)


# one device row: mos parts, dummies and resistors side by side from x, their active or body from y, every
# strip or pin taken by a metal1 column to its net's metal2 band; a part's gate is contacted once, in the gap
# to its right, and lifted to a metal3 line along the row
def row(x, y, parts, bands, via_bands={}):
    gate_spans = defaultdict(list)
    for part in parts:
        kind = part["kind"]
        if kind == "res":
            w, l = part["w"], part["l"]
            place(pcell("rppd", w=w, l=l, b="0"), x + 0.2, y)
            for net, pin, outward in ((part["top"], y + l + 0.28, 1), (part["bottom"], y - 0.28, -1)):
                low, high = bands[net]
                far = high if outward > 0 else low
                rect("m1", x + 0.22, pin, x + w + 0.18, far, net)
                cuts("via1", x + 0.22, low, x + w + 0.18, high, net, milliamps=part.get("ma", 0))
            x += w + 0.4 + GAP
            continue

        model, l, finger, ng = part["model"], part["l"], part["finger"], part["ng"]
        cell = "nmosHV" if model == "hv" else "nmos"
        place(pcell(cell, w=finger * ng, l=l, ng=str(ng)), x, y)
        width = mos_width(ng, l)
        pitch = l + 0.38
        strips = [x + 0.15 + index * pitch for index in range(ng + 1)]
        gates = [x + 0.34 + index * pitch + l / 2 for index in range(ng)]
        if kind == "dummy":
            edge = y + finger
            rect("poly", gates[0] - 0.15, edge + 0.10, gates[-1] + 0.15, edge + 0.56)
            for gate in gates:
                cuts("cont", gate - 0.08, edge + 0.30, gate + 0.08, edge + 0.46, "vss", enclosure=0)
            for strip in strips:
                rect("m1", strip - 0.15, y, strip + 0.15, edge + 0.56, "vss")
            rect("m1", x, edge + 0.20, x + width, edge + 0.56, "vss")
            tap = (x - 1.6, x - 0.9) if part["end"] == "left" else (x + width + 0.9, x + width + 1.6)
            ptap(tap[0], y, tap[1], edge + 0.56)
            rect("m1", min(tap[0], x), edge + 0.20, max(tap[1], x + width), edge + 0.56, "vss")
            x += width + GAP
            continue

        # over the active a strip keeps the PCell's 0.16 um of metal1 until its gathered current needs more,
        # which cuts the drains' coupling to the sources beside them by a third; it widens to 0.3 um where its
        # current passes 0.16 mA and to its full width only where it passes 0.3 mA, so the parts of two
        # neighbours wider than 0.3 um lie at opposite ends of the finger (Metal1 rules M1.b and M1.e: 0.18 um,
        # and 0.22 um beside a line wider than 0.3 um over a run of more than 1.0 um)
        per_finger = part.get("ma", 0) / ng
        spans = []
        for index, strip in enumerate(strips):
            net = part["drain"] if index % 2 else part["source"]
            low, high = part.get("bands", {}).get(net) or via_bands.get(net, bands[net])
            milliamps = per_finger * (2 if 0 < index < ng else 1)
            half = max(0.3, math.ceil(milliamps / M1_MA_PER_UM / 0.01 - 1e-6) * 0.01) / 2
            # each step (half width, from, to) reaches from the exit end as far as the narrower metal is short
            steps = [(0.08, y, y + finger)]
            for step, narrower in ((0.15, 0.16), (half, 0.3)):
                if step > steps[-1][0]:
                    reach = finger * max(0.0, 1 - M1_MA_PER_UM * narrower / milliamps) if milliamps else 0.0
                    if low < y:
                        steps.append((step, low, y + reach))
                    else:
                        steps.append((step, y + finger - reach, high))
                    rect("m1", strip - step, steps[-1][1], strip + step, steps[-1][2], net)
            cuts("via1", strip - 0.15, low, strip + 0.15, high, net, milliamps=milliamps)
            spans.append((net, milliamps, steps))
        for (net, milliamps, steps), (_, _, beside) in zip(spans, spans[1:]):
            for a, a1, a2 in steps:
                for b, b1, b2 in beside:
                    run, space = min(a2, b2) - max(a1, b1), pitch - a - b
                    if run > 0 and (space < 0.18 - 1e-6 or (max(a, b) > 0.15 and run > 1.0 and space < 0.22 - 1e-6)):
                        fail(f"{net}'s strip of {milliamps:g} mA and the one beside it break M1.b or M1.e at a "
                             f"{pitch:g} um pitch")
        if "pair" in part:
            centres[part["pair"]].append((x + width / 2, y + finger / 2, ng))

        side = part["side"]
        edge, sign = (y + finger, 1) if side == "up" else (y, -1)
        contact = x + width + GAP / 2
        gate = part["gate"]
        rect("poly", gates[0] - l / 2, edge + sign * 0.10, contact + 0.15, edge + sign * 0.56, gate)
        cuts("cont", contact - 0.08, edge + sign * 0.30, contact + 0.08, edge + sign * 0.46, gate, enclosure=0)
        rect("m1", contact - 0.2, edge + sign * 0.22, contact + 0.2, edge + sign * 0.56, gate)
        cuts("via1", contact - 0.2, edge + sign * 0.22, contact + 0.2, edge + sign * 0.56, gate)
        rect("m2", contact - 0.2, edge + sign * 0.10, contact + 0.2, edge + sign * 0.56, gate)
        cuts("via2", contact - 0.2, edge + sign * 0.10, contact + 0.2, edge + sign * 0.56, gate)
        gate_spans[gate, side].append((contact, edge + sign * 0.10, edge + sign * 0.56))
        if part.get("tie"):
            low, high = bands[gate]
            rect("m3", contact - 0.2, edge + sign * 0.33, contact + 0.2, high if high > y else low, gate)
            cuts("via2", contact - 0.2, low, contact + 0.2, high, gate)
        if model == "hv":
            rect("tgo", x - 0.6, y - 1.0, contact + 0.6, y + finger + 1.0)
        x += width + GAP
    lines = {}
    for (gate, side), spots in gate_spans.items():
        xs = [spot[0] for spot in spots]
        y1, y2 = spots[0][1:]
        lines[gate] = (min(xs) - 0.2, max(xs) + 0.2, min(y1, y2), max(y1, y2))
    return x, lines


def gate_line(net, line, reach):
    x1, x2, y1, y2 = line
    rect("m3", min(x1, reach), y1, x2, y2, net)


# block plan along x
X_CAP_IN = 1.6
IN_SIDE = 30
X_EXIT = X_CAP_IN + IN_SIDE + PLATE + 0.5
X_VSS = X_EXIT + 4.0
VSS_WIDTH = max(3.0, width_for(SUPPLY_MA, TOP_MA_PER_UM, TOP_WIDTH))
X_ITAIL = X_VSS + VSS_WIDTH + 0.8
X_ICM = X_ITAIL + 2.0
BUS_WIDTH = {"itail": 0.6, "icm": 0.6, "in2p": 0.6, "in2n": 0.6}
X_ROWS = X_ICM + 2.6


def stage_parts(a_gate, b_gate, a_drain, b_drain, tail_net, pair_w, pair_ng, parts_a_side, finger_ma, tail_w,
                tail_ng, tail_gate, tail_l, names):
    finger = pair_w / pair_ng
    each = pair_ng // parts_a_side
    pair = [{"kind": "dummy", "model": "lv", "l": 0.13, "finger": finger, "ng": 2, "end": "left"}]
    for letter in "ABBA" * (parts_a_side // 2):
        gate, drain = (a_gate, a_drain) if letter == "A" else (b_gate, b_drain)
        pair.append({"kind": "mos", "model": "lv", "l": 0.13, "finger": finger, "ng": each, "gate": gate,
                     "drain": drain, "source": tail_net, "side": "up" if letter == "A" else "down",
                     "ma": finger_ma * each, "pair": (names, letter)})
    pair.append({"kind": "dummy", "model": "lv", "l": 0.13, "finger": finger, "ng": 2, "end": "right"})
    tail_finger = tail_w / tail_ng
    count = max(1, round(tail_ng / 17))
    split = [tail_ng // count + (1 if index < tail_ng % count else 0) for index in range(count)]
    tail_ma = 2 * finger_ma * pair_ng / tail_ng
    tail = [{"kind": "mos", "model": "lv", "l": tail_l, "finger": tail_finger, "ng": ng, "gate": tail_gate,
             "drain": tail_net, "source": "vss", "side": "down", "ma": tail_ma * ng} for ng in split]
    return pair, tail, finger, tail_finger


def row_width(parts):
    total = 0
    for part in parts:
        total += (part["w"] + 0.4) if part["kind"] == "res" else mos_width(part["ng"], part["l"])
        total += GAP
    return total


# every slice: the pair row on its axis, drains to bands mirrored about it, the tail row below, the loads to
# the east between the drain bands, the couplers beyond
slices = []
stage1 = {"name": "1", "side": 40, "pair": stage_parts("inp", "inn", "s1n", "s1p", "t1", 128, 32, 4, 3.15 / 32,
                                                       145, 29, "itail", 0.26, ("xm1p", "xm1n")),
          "load": (2, 0.65, 1), "ma": 3.15, "p": "s1p", "n": "s1n", "tail_ma": 6.3}
slices.append(stage1)
for name, side, pair_w, pair_ng, tail_w, tail_ng, parts_a_side, load_w, load_l, load_count, side_ma in SEGMENTS:
    suffix = TAIL_SUFFIX[name]
    slices.append({"name": name, "side": side,
                   "pair": stage_parts("in2p", "in2n", "s2n" + name, "s2p" + name, "t2" + suffix, pair_w,
                                       pair_ng, parts_a_side, side_ma / pair_ng, tail_w, tail_ng, "itail", 0.26,
                                       ("xm2p" + suffix, "xm2n" + suffix)),
                   "load": (load_w, load_l, load_count), "ma": side_ma, "p": "s2p" + name, "n": "s2n" + name,
                   "tail_ma": 2 * side_ma})

for s in slices:
    pair, tail, finger, tail_finger = s["pair"]
    load_w, load_l, load_count = s["load"]
    s["finger"], s["tail_finger"] = finger, tail_finger
    s["rail"] = max(0.5, width_for(s["ma"]))
    s["pad"] = max(s["rail"], 1.3)
    s["band"] = width_for(s["ma"])
    s["t"] = max(1.2, width_for(s["tail_ma"]))
    s["v"] = max(1.0, width_for(s["tail_ma"]))
    s["tie"] = width_for(s["tail_ma"] / 2)
    s["h"] = max(finger / 2 + 1.0, load_l / 2 + 0.43 + s["rail"] / 2 + s["pad"] / 2 + 0.5)
    s["below"] = s["h"] + s["band"] + 1.0 + s["t"] + 0.6 + tail_finger + 1.0 + s["v"]
    s["half"] = max(HALF_GAP + s["side"] + PLATE, s["below"] + 0.5)
    s["loads"] = (2 + 2 * load_count) * (load_w + 0.4 + GAP) - GAP
    s["east"] = max(row_width(pair) + 0.6, row_width(tail)) + 0.8 + s["tie"] + 1.0 + s["loads"] + 2.0

# each slice's rows and loads sit against the vdd_lo bus, so that its drain bands stay short
X_VDD = X_ROWS + 1.6 + max(s["east"] for s in slices)
VDD_WIDTH = VSS_WIDTH
X_STACK = X_VDD + VDD_WIDTH + TOP_SPACE
X_MIM_RIGHT = X_STACK + 1.3 + 1.0 + PLATE + max(s["side"] for s in slices)
X_EDGE = X_MIM_RIGHT + PLATE + 1.5

# in2p and in2n rise on metal5 over the rows, just west of the tail ties, so that the gate lines of the
# small slices stay short; 6 um apart, so that the two halves of the swing couple little
X_IN2P = min(X_VDD - 2.0 - s["loads"] - 1.0 - s["tie"] for s in slices) - 2.0
X_IN2N = X_IN2P - 6.0
X_FEED = X_IN2N - 3.0
BUS_X = {"itail": X_ITAIL, "icm": X_ICM, "in2p": X_IN2P, "in2n": X_IN2N}

y = 1.0
for s in slices:
    s["axis"] = y + s["half"]
    y = s["axis"] + s["half"] + SLICE_SPACE
block_top = y

bus_reach = defaultdict(list)
gate_contacts = defaultdict(list)

for s in slices:
    axis, finger, h, band = s["axis"], s["finger"], s["h"], s["band"]
    pair, tail = s["pair"][0], s["pair"][1]
    p_net, n_net = s["p"], s["n"]
    tail_net = pair[1]["source"]
    x_load = X_VDD - 2.0 - s["loads"]
    x_tie = x_load - 1.0 - s["tie"]
    x_pair = x_tie - 0.8 - 0.6 - row_width(pair)
    x_tail = x_tie - 0.8 - row_width(tail)

    # the a parts take their sources up and the b parts down, each beyond its own drain band, so no drain
    # column runs beside a source column; the two tail bands meet on metal4 past the row
    bands = {p_net: (axis + h, axis + h + band), n_net: (axis - h - band, axis - h)}
    t_band = (bands[n_net][0] - 1.0 - s["t"], bands[n_net][0] - 1.0)
    t_up = (bands[p_net][1] + 1.0, bands[p_net][1] + 1.0 + s["t"])
    tail_top = t_band[0] - 0.6
    tail_bottom = tail_top - s["tail_finger"]
    v_band = (tail_bottom - 1.0 - s["v"], tail_bottom - 1.0)
    bands[tail_net] = t_band
    bands["vss"] = v_band
    for part in pair:
        if part.get("side") == "up":
            part["bands"] = {tail_net: t_up}

    # pair and tail rows; the b parts' sources and the tail's drains meet on a metal1 fill over the tail
    # band, each through its own half of it, since their strips do not line up
    middle = sum(t_band) / 2
    pair_end, pair_lines = row(x_pair, axis - finger / 2, pair, bands, {tail_net: (middle + 0.1, t_band[1])})
    tail_end, tail_lines = row(x_tail, tail_bottom, tail, bands, {tail_net: (t_band[0], middle - 0.1)})
    rect("m1", min(x_pair, x_tail), t_band[0], x_tie - 0.8, t_band[1], tail_net)
    for net in (p_net, n_net):
        track(net, x_pair + mos_width(2, 0.13) + GAP, X_VDD - 0.4, bands[net])
    track(tail_net, min(x_pair, x_tail), x_tie + s["tie"], t_band)
    track(tail_net, x_pair, x_tie + s["tie"], t_up)
    rect("m4", x_tie, t_band[0], x_tie + s["tie"], t_up[1], tail_net)
    for low, high in (t_band, t_up):
        stack(tail_net, x_tie, low, x_tie + s["tie"], high, "m2", "m4", s["tail_ma"] / 2)
    rect("m1", X_VSS, v_band[0], X_VDD - 2.0, v_band[1], "vss")
    rect("m2", X_VSS, v_band[0], X_VDD - 2.0, v_band[1], "vss")
    rect("activ", x_tail - 1.5, v_band[0] + 0.15, tail_end, v_band[1] - 0.15)
    rect("psd", x_tail - 1.6, v_band[0] + 0.05, tail_end + 0.1, v_band[1] - 0.05)
    cuts("cont", x_tail - 1.5, v_band[0] + 0.15, tail_end, v_band[1] - 0.15, "vss", enclosure=0.07)

    # gate lines to their buses; both span the same stretch, so both are equally long
    west = min([line[0] for line in pair_lines.values()] + [X_IN2N])
    east = max([line[1] for line in pair_lines.values()] + [X_IN2P + BUS_WIDTH["in2p"]])
    for gate, line in pair_lines.items():
        if s["name"] == "1":
            line = (line[0], max(other[1] for other in pair_lines.values()), line[2], line[3])
            gate_line(gate, line, X_EXIT)
            gate_contacts[gate] = line
            continue
        rect("m3", west, line[2], east, line[3], gate)
        stack(gate, BUS_X[gate], line[2], BUS_X[gate] + BUS_WIDTH[gate], line[3], "m3", "m5")
        bus_reach[gate] += [line[2], line[3]]
    for gate, line in tail_lines.items():
        gate_line(gate, line, X_ITAIL)
        cuts("via3", X_ITAIL, line[2], X_ITAIL + BUS_WIDTH["itail"], line[3], gate)
        bus_reach["itail"] += [line[2], line[3]]

    # vss band to the bus
    pad = (sum(v_band) / 2 - max(1.25, s["v"] / 2), sum(v_band) / 2 + max(1.25, s["v"] / 2))
    rect("m2", X_VSS, pad[0], X_VSS + VSS_WIDTH, pad[1], "vss")
    cuts("via2", X_VSS, v_band[0], X_VSS + VSS_WIDTH, v_band[1], "vss", milliamps=s["tail_ma"])
    stack("vss", X_VSS, pad[0], X_VSS + VSS_WIDTH, pad[1], "m3", "tm1", s["tail_ma"])

    # loads: dummies at the ends, p and n in between, p taken up to its band and n down to its own
    load_w, load_l, load_count = s["load"]
    order = ["dummy"] + (["p", "n", "n", "p"] if load_count == 2 else ["p", "n"]) + ["dummy"]
    body = (axis - load_l / 2, axis + load_l / 2)
    rails = {"top": (body[1] + 0.43, body[1] + 0.43 + s["rail"]), "bottom": (body[0] - 0.43 - s["rail"], body[0] - 0.43)}
    load_ma = s["ma"] / load_count
    x = x_load
    for kind in order:
        place(pcell("rppd", w=load_w, l=load_l, b="0"), x + 0.2, body[0])
        left, right = x + 0.22, x + load_w + 0.18
        if kind == "dummy":
            rect("m1", left, body[0] - 0.43, right, body[1] + 0.43, "vss")
            rect("m1", left, v_band[0], right, body[0] - 0.13, "vss")
            cuts("via1", left, v_band[0], right, v_band[1], "vss")
        else:
            net = p_net if kind == "p" else n_net
            low, high = bands[net]
            if kind == "p":
                rect("m1", left, body[1] + 0.13, right, high, net)
                supply = (rails["bottom"][0], body[0] - 0.13)
            else:
                rect("m1", left, low, right, body[0] - 0.13, net)
                supply = (body[1] + 0.13, rails["top"][1])
            cuts("via1", left, low, right, high, net, milliamps=load_ma)
            rect("m1", left, supply[0], right, supply[1], "vdd_lo")
            rail = rails["bottom"] if kind == "p" else rails["top"]
            stack("vdd_lo", left, rail[0], right, rail[1], "m1", "m3", load_ma)
        x += load_w + 0.4 + GAP
    for rail in rails.values():
        rect("m3", x_load, rail[0], X_VDD + VDD_WIDTH, rail[1], "vdd_lo")
        pad = (sum(rail) / 2 - s["pad"] / 2, sum(rail) / 2 + s["pad"] / 2)
        rect("m3", X_VDD, pad[0], X_VDD + VDD_WIDTH, pad[1], "vdd_lo")
        stack("vdd_lo", X_VDD, pad[0], X_VDD + VDD_WIDTH, pad[1], "m3", "tm1", s["ma"])

    # couplers, p above the axis and n below, right edges in line; the drain bands rise past the loads to
    # metal5 and run under the vdd_lo bus to the bottom plates
    side = s["side"]
    mim_left = X_MIM_RIGHT - side
    for net, sign in ((p_net, 1), (n_net, -1)):
        low = axis + HALF_GAP if sign > 0 else axis - HALF_GAP - side
        place(pcell("cmim", w=side, l=side), mim_left, low)
        band_low, band_high = bands[net]
        stack(net, X_VDD - 1.6, band_low, X_VDD - 0.4, band_high, "m2", "m5", s["ma"])
        rect("m5", X_VDD - 1.6, band_low, mim_left - PLATE + 0.3, band_high, net)
        centre = low + side / 2
        if s["name"] == "1":
            continue
        gate = ("lo_gp" if sign > 0 else "lo_gn") + s["name"]
        rect("tm1", X_MIM_RIGHT - 1.0, centre - TOP_WIDTH / 2, X_EDGE, centre + TOP_WIDTH / 2, gate)
        label(gate, "tm1", X_EDGE - 0.5, centre)

# interstage coupler top plates west on metal4 under the buses to the feed resistors
s = stage1
axis = s["axis"]
offset = HALF_GAP + s["side"] / 2
feed = (X_FEED, X_FEED + 0.5)
for net, sign in (("in2p", 1), ("in2n", -1)):
    centre = axis + sign * offset
    rect("tm1", X_STACK, centre - 1.0, X_MIM_RIGHT - s["side"] + 1.0, centre + 1.0, net)
    rect("m5", X_STACK, centre - 1.0, X_STACK + 1.3, centre + 1.0, net)
    cuts("topvia1", X_STACK, centre - 1.0, X_STACK + 1.3, centre + 1.0, net, TOP_VIA_ABOVE)
    cuts("via4", X_STACK, centre - 1.0, X_STACK + 1.3, centre + 1.0, net)
    rect("m4", X_FEED - 0.05, centre - 1.0, X_STACK + 1.3, centre + 1.0, net)
    cuts("via4", BUS_X[net], centre - 1.0, BUS_X[net] + BUS_WIDTH[net], centre + 1.0, net)
    bus_reach[net] += [centre - 1.0, centre + 1.0]

    # feed resistor, 10 um of rppd from the strap away from the axis, icm at its far end
    body = (centre + 1.6, centre + 11.6) if sign > 0 else (centre - 11.6, centre - 1.6)
    place(pcell("rppd", w=0.5, l=10, b="0"), feed[0], body[0])
    near, far = (body[0] - 0.28, body[1] + 0.28) if sign > 0 else (body[1] + 0.28, body[0] - 0.28)
    rect("m1", feed[0] + 0.02, centre - 0.4 * sign, feed[1] - 0.02, near + 0.15 * sign, net)
    stack(net, feed[0] - 0.05, centre - 0.4, feed[1] + 0.05, centre + 0.4, "m1", "m4")
    stack("icm", feed[0] - 0.05, far - 0.4, feed[1] + 0.05, far + 0.4, "m1", "m3")
    rect("m1", feed[0] + 0.02, far - 0.4, feed[1] - 0.02, far + 0.15 * sign, "icm")
    rect("m3", X_ICM, far - 0.4, feed[1] + 0.05, far + 0.4, "icm")
    cuts("via3", X_ICM, far - 0.4, X_ICM + BUS_WIDTH["icm"], far + 0.4, "icm")
    bus_reach["icm"] += [far - 0.4, far + 0.4]

# input couplers west of stage 1, lo on their bottom plates, inp and inn from their top plates to the gate lines
exits = {}
for net, lo, sign in (("inp", "lo_p", 1), ("inn", "lo_n", -1)):
    low = axis + HALF_GAP if sign > 0 else axis - HALF_GAP - IN_SIDE
    place(pcell("cmim", w=IN_SIDE, l=IN_SIDE), X_CAP_IN, low)
    centre = low + IN_SIDE / 2
    rect("m5", 0, centre - 1.0, X_CAP_IN, centre + 1.0, lo)
    label(lo, "m5", 0.3, centre)
    line = gate_contacts[net]
    strap = (axis + sign * (HALF_GAP + 0.21), axis + sign * (HALF_GAP + 0.21 + 2.0))
    rect("tm1", X_CAP_IN + IN_SIDE - 1.0, strap[0], X_EXIT + 1.3, strap[1], net)
    pad = (min(line[2], min(strap)) - 0.1, max(line[3], max(strap)) + 0.1)
    stack(net, X_EXIT, pad[0], X_EXIT + 1.3, pad[1], "m3", "m5")
    cuts("topvia1", X_EXIT, strap[0], X_EXIT + 1.3, strap[1], net, TOP_VIA_ABOVE)
    exits[net] = pad

# bias row above the input couplers: clamps, replica, tail diode and the input feeds
bias_y = axis + HALF_GAP + IN_SIDE + PLATE + 7.0
above = ["icm", "itail", "rcm"]
below = ["inp", "inn", "vss"]
bias_bands = {}
for level, net in enumerate(above):
    low = bias_y + 10.43 + 0.8 + level * 1.0
    bias_bands[net] = (low, low + 0.5)
for level, net in enumerate(below):
    high = bias_y - 1.3 - level * 1.0
    bias_bands[net] = (high - (1.0 if net == "vss" else 0.5), high)
hv = {"kind": "mos", "model": "hv", "l": 0.45, "side": "down"}
lv = {"kind": "mos", "model": "lv", "side": "down"}
bias_parts = [dict(hv, finger=5, ng=4, gate="lo_en_n", drain="inp", source="inn"),
              dict(hv, finger=4, ng=1, gate="lo_en_n", drain="inp", source="icm", ma=0.06),
              dict(hv, finger=2, ng=1, gate="bias_en_n", drain="icm", source="vss"),
              dict(hv, finger=2, ng=1, gate="bias_en_n", drain="itail", source="vss"),
              {"kind": "gap", "w": 1.6},
              dict(lv, l=0.13, finger=2, ng=1, gate="icm", drain="icm", source="rcm", tie=True, ma=0.07),
              dict(lv, l=0.26, finger=4.2, ng=1, gate="itail", drain="itail", source="vss", tie=True, ma=0.2),
              {"kind": "res", "w": 0.5, "l": 10, "top": "icm", "bottom": "inp"},
              {"kind": "res", "w": 0.5, "l": 10, "top": "icm", "bottom": "inn"},
              {"kind": "res", "w": 0.5, "l": 7, "top": "rcm", "bottom": "vss", "ma": 0.07}]
x = 2.0
bias_lines = {}
for part in bias_parts:
    if part["kind"] == "gap":
        x += part["w"]
        continue
    x, lines = row(x, bias_y, [part], bias_bands)
    for gate, line in lines.items():
        old = bias_lines.get(gate)
        bias_lines[gate] = line if old is None else (min(old[0], line[0]), max(old[1], line[1]), line[2], line[3])
bias_end = x
for gate, line in bias_lines.items():
    gate_line(gate, line, line[0])
label("lo_en_n", "m3", bias_lines["lo_en_n"][0] + 0.1, sum(bias_lines["lo_en_n"][2:]) / 2)
label("bias_en_n", "m3", bias_lines["bias_en_n"][0] + 0.1, sum(bias_lines["bias_en_n"][2:]) / 2)
for net, band in bias_bands.items():
    reach = {"icm": X_ICM + 0.6, "itail": X_ITAIL + 0.6, "vss": X_VSS + VSS_WIDTH, "inp": X_EXIT + 1.0,
             "inn": X_EXIT + 2.8}.get(net, bias_end)
    track(net, 1.0, reach, band)
ptap(1.0, bias_bands["vss"][0], bias_end, bias_bands["vss"][1])
vss_band = bias_bands["vss"]
pad = (sum(vss_band) / 2 - 1.25, sum(vss_band) / 2 + 1.25)
rect("m2", X_VSS, pad[0], X_VSS + VSS_WIDTH, pad[1], "vss")
cuts("via2", X_VSS, vss_band[0], X_VSS + VSS_WIDTH, vss_band[1], "vss", milliamps=0.3)
stack("vss", X_VSS, pad[0], X_VSS + VSS_WIDTH, pad[1], "m3", "tm1", 0.3)
for net in ("icm", "itail"):
    band = bias_bands[net]
    stack(net, BUS_X[net], band[0], BUS_X[net] + BUS_WIDTH[net], band[1], "m2", "m4")
    bus_reach[net] += list(band)

# inp and inn up to the bias row on metal4
for net, column in (("inp", X_EXIT), ("inn", X_EXIT + 1.8)):
    band = bias_bands[net]
    pad = exits[net]
    rect("m4", X_EXIT, pad[0], max(column + 1.0, X_EXIT + 1.3), pad[1], net)
    rect("m4", column, pad[0], column + 1.0, band[1], net)
    stack(net, column, band[0], column + 1.0, band[1], "m2", "m4")

# buses; in2p and in2n span the same heights, so their lengths are equal
span = min(bus_reach["in2p"] + bus_reach["in2n"]), max(bus_reach["in2p"] + bus_reach["in2n"])
for net in ("in2p", "in2n"):
    rect("m5", BUS_X[net], span[0], BUS_X[net] + BUS_WIDTH[net], span[1], net)
for net in ("itail", "icm"):
    rect("m4", BUS_X[net], min(bus_reach[net]), BUS_X[net] + BUS_WIDTH[net], max(bus_reach[net]), net)
    label(net, "m4", BUS_X[net] + BUS_WIDTH[net] / 2, max(bus_reach[net]) - 0.2)
supply_span = (slices[0]["axis"] - slices[0]["half"], block_top - SLICE_SPACE)
rect("tm1", X_VSS, supply_span[0], X_VSS + VSS_WIDTH, supply_span[1], "vss")
rect("tm1", X_VDD, supply_span[0], X_VDD + VDD_WIDTH, supply_span[1], "vdd_lo")
label("vss", "tm1", X_VSS + VSS_WIDTH / 2, supply_span[1] - 1.0)
label("vdd_lo", "tm1", X_VDD + VDD_WIDTH / 2, supply_span[1] - 1.0)

# checks: matched wiring of every p and n net, centroids of every pair, and the cuts of every junction
failures = []


def measure(net):
    return round(sum(max(shape.width(), shape.height()) for shape in wires[net]) / 1000, 3), dict(sorted(cut_counts[net].items()))


pairs = [("lo_gp" + name, "lo_gn" + name) for name, *_ in SEGMENTS] + \
        [("s2p" + name, "s2n" + name) for name, *_ in SEGMENTS] + [("s1p", "s1n"), ("in2p", "in2n")]
for first, second in pairs:
    print(f"{first} and {second}: {measure(first)} and {measure(second)} (um of wire, cuts)")
    if measure(first) != measure(second):
        failures.append(f"{first} and {second} differ: {measure(first)} against {measure(second)}")

for names in sorted({key[0] for key in centres}):
    found = {}
    for letter in "AB":
        placed = centres[names, letter]
        weight = sum(point[2] for point in placed)
        found[letter] = tuple(round(sum(point[axis_index] * point[2] for point in placed) / weight, 3)
                              for axis_index in (0, 1))
    print(f"{names[0]} and {names[1]}: centroids {found['A']} and {found['B']} (um)")
    if found["A"] != found["B"]:
        failures.append(f"the centroids of {names[0]} and {names[1]} differ")

rating = {"cont": CONT_MA, "topvia1": TOP_VIA_MA}
fullest, junctions = defaultdict(float), Counter()
for name, net, x, y, count, milliamps in loads:
    if name == "tm1":
        continue
    held = count * rating.get(name, VIA_MA)
    fullest[name] = max(fullest[name], milliamps / held)
    junctions[name] += 1
    if held < milliamps - 1e-9:
        failures.append(f"{net} carries {milliamps:g} mA through only {count} {name} at ({x:.2f}, {y:.2f})")
for name in sorted(junctions):
    print(f"{name}: {junctions[name]} junctions with current, the fullest at {fullest[name]:.0%} of its rating")

if failures:
    fail("; ".join(failures))
extent = top.dbbox()
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"odira_lobuf: wrote {OUTPUT}, {extent.width():g} x {extent.height():g} um")
