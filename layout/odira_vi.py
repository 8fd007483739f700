import math
import os
import sys
from collections import Counter, defaultdict

import pya

OUTPUT = "build/layout/odira_vi.gds"

# wires and cuts are sized by the SG13G2 Process Specification, section 2.15 Maximum Current Densities
# (11 years at 105 C): Metal1 1 mA/um (w > 0.36 um), Metal2 to Metal5 2 mA/um (w > 0.3 um), TopMetal1
# 15 mA/um, contact 0.3 mA, Via1 to Via4 0.4 mA and TopVia1 1.4 mA each
# at full envelope the fuller half of the pair carries 1.21 mA and each source 0.67 mA (ff_hot, vi_block)
PAIR_MA = 1.25
SOURCE_MA = 0.7
DEGENERATION_MA = 0.6
METAL_MA_PER_UM = {"m1": 1.0, "m2": 2.0, "m3": 2.0, "m4": 2.0, "m5": 2.0, "tm1": 15.0}
CONT_MA, VIA_MA, TOP_VIA_MA = 0.3, 0.4, 1.4

LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0), "poly": (5, 0), "cont": (6, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
          "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
LABEL_PURPOSE = 25
METALS = ["m1", "m2", "m3", "m4", "m5"]

# rows: sources, pair and clamps at the top, the switch array below, the resistor row at the bottom
SOURCE_Y, PAIR_Y, CLAMP_Y = 15.0, 0.0, -6.5
SPLIT_SPINE, OUTPUT_SPINE = 21.8, 24.0
ROW_TOPS = [-14.0, -26.5, -39.5, -52.0]
COLUMN_PITCH, COLUMN_RIGHT = 44.2, 131.6
SWITCH_WIDTH = 50 * 0.78 + 0.3
SLOTS, SLOT_PITCH = 8, 44.2 / 8
RESISTOR_Y = -72.0
BUS_Y, M0_STRAP_Y = 5.0, -5.6
CAP_X, CAP_Y, CAP_SIZE = 40.0, -8.0, 47.8

# fine sections as groups of parallel units in series, each unit 56.4 ohm
SECTIONS = [[("u1a", 1), ("u1b", 1), ("u1c", 1), ("u1d", 1), ("n1", 4)],
            [("u2a", 1), ("u2b", 1), ("u2c", 1), ("u2d", 1), ("n2", 2)],
            [("u3a", 1), ("u3b", 1), ("u3c", 1), ("u3d", 1), ("n3", 1)],
            [("u4a", 1), ("u4b", 1), ("u4c", 1), ("u4d", 1), ("u4e", 1), ("n4", 2)],
            [("u5a", 1), ("u5b", 1), ("u5c", 1), ("u5d", 1), ("u5e", 1), ("m5", 1)]]
NODES = ["m0", "n1", "n2", "n3", "n4", "m5"]


# klayout exits 0 on sys.exit with a message, so the message goes to stderr and the code is given
def fail(message):
    print(f"odira_vi: {message}", file=sys.stderr)
    sys.exit(1)


def nm(value):
    return int(round(value * 200)) * 5


# a failed run leaves no GDS behind to be judged in place of the one it should have written
if os.path.exists(OUTPUT):
    os.remove(OUTPUT)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("odira_vi")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
wires = defaultdict(list)
cut_counts = defaultdict(Counter)
loads = []
wire_loads = []


def box(x1, y1, x2, y2):
    return pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


# a wire given milliamps is held against its metal's current density across its narrower side
def rect(name, x1, y1, x2, y2, net=None, milliamps=0):
    shape = box(x1, y1, x2, y2)
    top.shapes(layer[name]).insert(shape)
    if net:
        wires[net].append(shape)
    if milliamps:
        wire_loads.append((name, net, min(abs(x2 - x1), abs(y2 - y1)), milliamps))


def grid(name, x1, y1, x2, y2, enclosure=0.05):
    size, space = {"cont": (0.16, 0.18), "topvia1": (0.42, 0.42)}.get(name, (0.19, 0.22))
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
    start_x = (left + right - columns * size - (columns - 1) * space) / 2
    start_y = (bottom + upper - rows * size - (rows - 1) * space) / 2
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
        rect(metal, x1, y1, x2, y2, net)
    for lower in metals[:-1]:
        cuts(f"via{METALS.index(lower) + 1}", x1, y1, x2, y2, net, milliamps=milliamps)


def label(net, metal, x, y):
    top.shapes(layout.layer(LAYERS[metal][0], LABEL_PURPOSE)).insert(pya.Text(net, nm(x), nm(y)))


pcells = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})
        if pcells[key] is None:
            fail("the kit's PCell library SG13_dev is not loaded (set KLAYOUT_PATH)")
    return pcells[key]


# the contacts that the kit's PCell puts on each strip, counted for the ratings
def strip_contacts(cell, offset):
    found = cell.shapes(layer["cont"]).each()
    return sum(abs(shape.dbox.center().x - offset) < 0.01 for shape in found)


class Mos:
    def __init__(self, x, y, w, l, ng, mirrored=False, kind="pmosHV"):
        self.x, self.y, self.l, self.ng, self.mirrored = x, y, l, ng, mirrored
        self.finger = w / ng
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.30
        cell = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        self.contacts = strip_contacts(cell, 0.15)
        origin = pya.Trans(nm(x + self.width if mirrored else x), nm(y))
        top.insert(pya.CellInstArray(cell.cell_index(), origin * (pya.Trans.M90 if mirrored else pya.Trans.R0)))

    def local(self, offset):
        return self.x + (self.width - offset if self.mirrored else offset)

    def strips(self):
        return [(index, self.local(0.15 + index * self.pitch)) for index in range(self.ng + 1)]

    def gate_centres(self):
        return [self.local(0.34 + index * self.pitch + self.l / 2) for index in range(self.ng)]

    def centre(self):
        return (round(self.x + self.width / 2, 3), round(self.y + self.finger / 2, 3))


# contacts stay 0.3 um clear of the active area; the bar returns the gate's metal1
def strap(mos, net, below):
    centres = mos.gate_centres()
    edge, sign = (mos.y, -1) if below else (mos.y + mos.finger, 1)
    rect("poly", min(centres) - mos.l / 2, edge + sign * 0.10, max(centres) + mos.l / 2, edge + sign * 0.56)
    for x in centres:
        cuts("cont", x - 0.08, edge + sign * 0.30, x + 0.08, edge + sign * 0.46, net, enclosure=0)
    bar = (edge + sign * 0.25, edge + sign * 1.05)
    rect("m1", mos.x, bar[0], mos.x + mos.width, bar[1], net)
    return min(bar), max(bar)


# every strip gets a 0.3 um metal1 column and a Via1 onto its net's track; a dummy ties its gate too
def wire(mos, source, drain, tracks, milliamps, reach=(0, 0)):
    per_finger = milliamps / mos.ng
    for index, x in mos.strips():
        net = drain if index % 2 else source
        carried = per_finger * (2 if 0 < index < mos.ng else 1)
        rect("m1", x - 0.15, mos.y + reach[0], x + 0.15, mos.y + mos.finger + (reach[1] if net == source else 0), net,
             carried)
        low, high = tracks[net]
        cuts("via1", x - 0.15, low, x + 0.15, high, net, milliamps=carried)
        if carried:
            loads.append(("cont", net, x, mos.y + mos.finger / 2, mos.contacts, carried))


# a tie that abuts another keeps its contacts back from the shared edge
def ntap(x1, y1, x2, y2, net, held_back=0):
    rect("activ", x1, y1, x2, y2)
    rect("m1", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08, net)
    cuts("cont", x1 + 0.08, y1 + 0.08, x2 - 0.08 - held_back, y2 - 0.08, net, enclosure=0.07)


def ptap(x1, x2, y, height=0.7):
    rect("m1", x1, y, x2, y + height, "vss")
    rect("activ", x1 + 0.1, y + 0.1, x2 - 0.1, y + height - 0.1)
    rect("psd", x1, y, x2, y + height)
    cuts("cont", x1 + 0.1, y + 0.1, x2 - 0.1, y + height - 0.1, "vss", enclosure=0.07)


# a vertical wire on metal3 meets a horizontal one on metal2, with the Via1 to metal1 below where asked
def junction(net, x1, x2, y1, y2, milliamps, to_m1=False):
    rect("m2", x1, y1, x2, y2, net)
    if to_m1:
        cuts("via1", x1, y1, x2, y2, net, milliamps=milliamps)
    cuts("via2", x1, y1, x2, y2, net, milliamps=milliamps)


# source row: dummy, A, B, B, A, dummy in one well at vdd; A is xsp and B xsn
PART_GAP = 1.0
source_part = 5 * 1.38 + 0.3
source_dummy = 2 * 1.38 + 0.3
source_tracks = {"vdd": (SOURCE_Y + 1.0, SOURCE_Y + 1.8), "sp": (SOURCE_Y + 3.0, SOURCE_Y + 3.6),
                 "sn": (SOURCE_Y + 4.6, SOURCE_Y + 5.2)}
placed = defaultdict(list)
edge = 0.5
source_parts = []
for name, width in (("B", source_part), ("A", source_part), ("dummy", source_dummy)):
    source_parts.append((name, edge, width))
    edge += width + PART_GAP
source_edge = edge - PART_GAP
for name, left, width in source_parts:
    for sign in (-1, 1):
        x = left if sign > 0 else -(left + width)
        if name == "dummy":
            mos = Mos(x, SOURCE_Y, 20, 1.0, 2, mirrored=sign < 0)
            strap(mos, "vdd", below=True)
            wire(mos, "vdd", "vdd", source_tracks, 0, reach=(-1.05, 1.2))
            continue
        mos = Mos(x, SOURCE_Y, 50, 1.0, 5, mirrored=sign < 0)
        strap(mos, "vp", below=True)
        wire(mos, "vdd", "sp" if name == "A" else "sn", source_tracks, SOURCE_MA / 2, reach=(0, 1.2))
        placed["source " + name].append(mos.centre())
ntap(-source_edge, SOURCE_Y + 10.6, source_edge, SOURCE_Y + 11.6, "vdd")
rect("nwell", -source_edge - 0.62, SOURCE_Y - 0.62, source_edge + 0.62, SOURCE_Y + 12.22)
rect("m2", -source_edge, SOURCE_Y - 1.05, source_edge, SOURCE_Y - 0.25, "vp")
for name, left, width in source_parts[:2]:
    for sign in (-1, 1):
        x = sign * (left + width / 2)
        cuts("via1", x - width / 2, SOURCE_Y - 1.05, x + width / 2, SOURCE_Y - 0.25, "vp")
rect("m2", -source_edge, source_tracks["vdd"][0], source_edge, source_tracks["vdd"][1], "vdd", 2 * SOURCE_MA)
for net in ("sp", "sn"):
    rect("m2", -SPLIT_SPINE - 0.5, source_tracks[net][0], SPLIT_SPINE + 0.5, source_tracks[net][1], net, SOURCE_MA)
label("vp", "m2", 0, SOURCE_Y - 0.65)
label("vdd", "m2", 0, sum(source_tracks["vdd"]) / 2)

# pair row: dummy and A in a well at sn, B and B in a well at sp, A and dummy in a well at sn
pair_part = 6 * 0.88 + 0.3
pair_dummy = 2 * 0.88 + 0.3
pair_tracks = {"ia": (PAIR_Y + 1.0, PAIR_Y + 1.8), "ib": (PAIR_Y + 2.4, PAIR_Y + 3.2),
               "sn": (PAIR_Y + 4.6, PAIR_Y + 5.4), "sp": (PAIR_Y + 6.2, PAIR_Y + 7.0)}
WELL_GAP = 0.62 + 1.8 + 0.62 + 0.06
b_left = 0.5
a_left = b_left + pair_part + WELL_GAP
dummy_left = a_left + pair_part + PART_GAP
pair_edge = dummy_left + pair_dummy
gate_tracks = {"env_p": (PAIR_Y - 1.95, PAIR_Y - 1.55), "env_n": (PAIR_Y - 2.75, PAIR_Y - 2.35)}
for sign in (-1, 1):
    for name, left in (("A", a_left), ("B", b_left)):
        x = left if sign > 0 else -(left + pair_part)
        mos = Mos(x, PAIR_Y, 60, 0.5, 6, mirrored=sign < 0)
        gate, source, drain = ("env_n", "sn", "ia") if name == "A" else ("env_p", "sp", "ib")
        low, high = strap(mos, gate, below=True)
        centre = x + pair_part / 2
        rect("m1", centre - 0.15, gate_tracks["env_n"][0], centre + 0.15, low, gate)
        cuts("via1", centre - 0.15, gate_tracks[gate][0], centre + 0.15, gate_tracks[gate][1], gate)
        wire(mos, source, drain, pair_tracks, PAIR_MA / 2, reach=(0, 1.2))
        placed["pair " + name].append(mos.centre())
    x = dummy_left if sign > 0 else -(dummy_left + pair_dummy)
    mos = Mos(x, PAIR_Y, 20, 0.5, 2, mirrored=sign < 0)
    strap(mos, "sn", below=True)
    wire(mos, "sn", "sn", pair_tracks, 0, reach=(-1.05, 1.2))
wells = [(a_left, pair_edge, "sn"), (-pair_edge, -a_left, "sn"), (-b_left - pair_part, b_left + pair_part, "sp")]
for left, right, net in wells:
    ntap(left, PAIR_Y + 10.6, right, PAIR_Y + 11.6, net)
    rect("nwell", left - 0.62, PAIR_Y - 0.62, right + 0.62, PAIR_Y + 12.22)
for net, (low, high) in pair_tracks.items():
    reach = OUTPUT_SPINE if net in ("ia", "ib") else SPLIT_SPINE
    rect("m2", -reach - 0.5, low, reach + 0.5, high, net, PAIR_MA)
for net, (low, high) in gate_tracks.items():
    rect("m2", -OUTPUT_SPINE - 0.5, low, OUTPUT_SPINE + 0.5, high, net)
label("env_n", "m2", -OUTPUT_SPINE, sum(gate_tracks["env_n"]) / 2)
label("env_p", "m2", OUTPUT_SPINE, sum(gate_tracks["env_p"]) / 2)

# power-down clamps, each drain under its spine
clamp_bars = (CLAMP_Y - 1.05, CLAMP_Y - 0.25)
ptap(-OUTPUT_SPINE - 1.5, OUTPUT_SPINE + 1.5, CLAMP_Y + 2.0)
label("vss", "m1", 0, CLAMP_Y + 2.35)
clamps = [("sn", SPLIT_SPINE, -1), ("ia", OUTPUT_SPINE, -1), ("sp", SPLIT_SPINE, 1), ("ib", OUTPUT_SPINE, 1)]
for net, spine, sign in clamps:
    x = sign * spine - 0.98 if sign > 0 else sign * spine - 0.15
    mos = Mos(x, CLAMP_Y, 1, 0.45, 1, mirrored=sign < 0, kind="nmosHV")
    strap(mos, "bias_en_n", below=True)
    cuts("via1", mos.x, clamp_bars[0], mos.x + mos.width, clamp_bars[1], "bias_en_n")
    for index, strip in mos.strips():
        if index == 0:
            rect("m1", strip - 0.15, CLAMP_Y, strip + 0.15, CLAMP_Y + 2.2, "vss")
        else:
            rect("m1", strip - 0.15, CLAMP_Y, strip + 0.15, CLAMP_Y + 1.0, net)
            junction(net, strip - 0.15, strip + 0.15, CLAMP_Y + 0.2, CLAMP_Y + 0.95, 0, to_m1=True)
rect("m2", -OUTPUT_SPINE - 1.5, clamp_bars[0], OUTPUT_SPINE + 1.5, clamp_bars[1], "bias_en_n")
label("bias_en_n", "m2", 0, sum(clamp_bars) / 2)

# spines of the pair's sources and outputs, each landing on its tracks
def spine_tracks(net):
    return [(pair_tracks[net], PAIR_MA)] + ([(source_tracks[net], SOURCE_MA)] if net in source_tracks else [])


for net, x in (("sn", -SPLIT_SPINE), ("sp", SPLIT_SPINE), ("ia", -OUTPUT_SPINE), ("ib", OUTPUT_SPINE)):
    # both spines of a pair of nets reach the higher one's track, so that they are equal
    partner = {"sn": "sp", "sp": "sn", "ia": "ib", "ib": "ia"}[net]
    upper = max(high for name in (net, partner) for (_, high), _ in spine_tracks(name))
    rect("m3", x - 0.5, CLAMP_Y + 0.2, x + 0.5, upper, net, PAIR_MA)
    for (low, high), milliamps in spine_tracks(net):
        cuts("via2", x - 0.5, low, x + 0.5, high, net, milliamps=milliamps)
    if net in ("ia", "ib"):
        label(net, "m3", x, CLAMP_Y + 3.0)
rect("tgo", -pair_edge - 8.0, CLAMP_Y - 1.6, pair_edge + 8.0, SOURCE_Y + 12.8)


def column_right(column):
    return COLUMN_RIGHT - column * COLUMN_PITCH


# switch array: column k sits in a well at the node on its right, and the switch's drain reaches the next
# column's tie; rows 1 and 2 hold the charge dummies, rows 3 and 4 the halves of the switch
def column_devices(column):
    rows = {}
    if column <= 4:
        number = column + 1
        rows[0 if number % 2 else 1] = (f"f{number}_n", f"xd{number}a")
        rows[2] = rows[3] = (f"f{number}", f"xs{number}")
    if column >= 1:
        number = column
        rows[0 if number % 2 else 1] = (f"f{number}_n", f"xd{number}b")
    return rows


bands = {}
fine_tracks = defaultdict(list)
for column in range(6):
    right = column_right(column)
    net = NODES[column]
    device_right = right - 2.4
    device_left = device_right - SWITCH_WIDTH
    well_left = device_left - 0.62
    bottom = ROW_TOPS[3] - 10 - 2.0

    # well tie: a comb of a strip at the right edge and one above, between and below the rows
    ntap(right - 1.62, bottom, right - 0.62, ROW_TOPS[0] + 2.0, net)
    for y in (ROW_TOPS[0] + 1.0, ROW_TOPS[2] + 1.0, ROW_TOPS[3] - 12.0):
        ntap(device_left, y, right - 1.62, y + 1.0, net, held_back=0.25)
        rect("m1", right - 1.8, y + 0.08, right - 1.5, y + 0.92, net)
    rect("nwell", well_left, bottom - 0.62, right, ROW_TOPS[0] + 2.62)

    for row, (gate, name) in column_devices(column).items():
        y = ROW_TOPS[row] - 10
        mos = Mos(device_left, y, 500, 0.4, 50)
        low, high = strap(mos, gate, below=row in (0, 2))
        if name.startswith("xs"):
            drain = NODES[column + 1]
            tracks = {net: (y + 4.0, y + 4.6), drain: (y + 6.0, y + 6.6)}
            wire(mos, net, drain, tracks, DEGENERATION_MA / 2)
            rect("m2", column_right(column + 1) - 1.62, y + 6.0, device_right, y + 6.6, drain, DEGENERATION_MA / 2)
            junction(drain, column_right(column + 1) - 1.54, column_right(column + 1) - 0.7, y + 6.0, y + 6.6,
                     DEGENERATION_MA / 2, to_m1=True)
            bands.setdefault(column, []).append((low, high))
        else:
            tracks = {net: (y + 4.0, y + 4.6)}
            wire(mos, net, net, tracks, 0)
            fine_tracks[gate].append((device_left, device_right, low, high))
        rect("m2", device_left, y + 4.0, right - 0.7, y + 4.6, net, DEGENERATION_MA / 2)
        junction(net, right - 1.54, right - 0.7, y + 4.0, y + 4.6, DEGENERATION_MA / 2, to_m1=True)

# each switch's two halves share one gate bar between rows 3 and 4
for column, found in bands.items():
    low, high = min(low for low, _ in found), max(high for _, high in found)
    device_right = column_right(column) - 2.4
    rect("m1", device_right - SWITCH_WIDTH, low, device_right, high, f"f{column + 1}")
    label(f"f{column + 1}", "m1", device_right - SWITCH_WIDTH / 2, (low + high) / 2)

# the dummies' enables run on metal2 over their bars from one column to the next
for gate, found in fine_tracks.items():
    left, right = min(item[0] for item in found), max(item[1] for item in found)
    low, high = found[0][2], found[0][3]
    rect("m2", left, low, right, high, gate)
    for x1, x2, _, _ in found:
        cuts("via1", x1, low, x2, high, gate)
    label(gate, "m2", (left + right) / 2, (low + high) / 2)
array_left = column_right(5) - 2.4 - SWITCH_WIDTH - 0.62
rect("tgo", array_left - 0.8, ROW_TOPS[3] - 12.0 - 1.4, COLUMN_RIGHT + 0.8, ROW_TOPS[0] + 3.4)

# resistor row: units of rppd 4 x 0.6 um in eight slots under each column, then the degeneration halves
unit = pcell("rppd", w="4u", l="0.6u", b=0)
half = pcell("rppd", w="2u", l="3.28u", b=0)
UNIT_HEADS = ((RESISTOR_Y - 0.43, RESISTOR_Y - 0.13), (RESISTOR_Y + 0.73, RESISTOR_Y + 1.03))
HALF_TOP = (RESISTOR_Y + 3.41, RESISTOR_Y + 3.71)


# the kit draws each head's contact as one bar, rated as the square contacts that its length would hold
def place(cell, x, net=None, milliamps=0):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(RESISTOR_Y))))
    for shape in cell.shapes(layer["cont"]).each() if milliamps else []:
        bar = shape.dbox
        count = int((max(bar.width(), bar.height()) + 0.18) // 0.34)
        loads.append(("cont", net, x + bar.center().x, RESISTOR_Y + bar.center().y, count, milliamps))


def head_strap(net, side, x1, x2, milliamps):
    low, high = UNIT_HEADS[side]
    reach = max(0.3, math.ceil(milliamps / METAL_MA_PER_UM["m1"] / 0.05 - 1e-6) * 0.05) - 0.3
    if side == 0:
        low -= reach
    else:
        high += reach
    rect("m1", x1, low, x2, high, net, milliamps)


def dummy_resistor(cell, x, width, top_head):
    place(cell, x)
    rect("m1", x + 0.02, UNIT_HEADS[0][0], x + 0.42, top_head[1], "vss")
    rect("m1", x + 0.02, RESISTOR_Y - 3.0, x + 0.42, UNIT_HEADS[0][1], "vss")


def slot_x(column, slot):
    return column_right(column) - 4.1 - slot * SLOT_PITCH


ends = {}
side = 1
node = "m0"
for column, section in enumerate(SECTIONS):
    slot = 0
    for index, (end, count) in enumerate(section):
        xs = [slot_x(column, slot + part) for part in range(count)]
        for x in xs:
            place(unit, x, end, DEGENERATION_MA / count)
        previous = [slot_x(column, slot - 1)] if slot else []
        head_strap(node, side, min(xs + previous), max(xs + previous) + 4.0, DEGENERATION_MA)
        if count > 1:
            head_strap(end, 1 - side, min(xs), max(xs) + 4.0, DEGENERATION_MA)
        if slot == 0:
            ends[node] = ends.get(node, []) + [(side, xs[-1])]
        slot += count
        node, side = end, 1 - side
    ends[node] = [(side, xs[0])]
    for spare in range(slot, SLOTS):
        dummy_resistor(unit, slot_x(column, spare), 4.0, UNIT_HEADS[1])

# degeneration halves outside a unit dummy at each end, each with a dummy of its own
half_x = COLUMN_RIGHT + 1.425 + 4.0 + 1.1
dummy_resistor(unit, COLUMN_RIGHT + 1.425, 4.0, UNIT_HEADS[1])
dummy_resistor(half, half_x + 3.5, 2.0, HALF_TOP)
dummy_resistor(half, -half_x - 2.0 - 3.5, 2.0, HALF_TOP)
for x, net in ((half_x, "sp"), (-half_x - 2.0, "sn")):
    place(half, x, net, DEGENERATION_MA)
row_left, row_right = -half_x - 7.0, half_x + 7.0
ptap(row_left, row_right, RESISTOR_Y - 3.7)

# node straps on metal2 from a section's last unit over the spares to the next section and its spine; m0
# and m5 also reach the degeneration halves' lower heads
for index, name in enumerate(NODES):
    spine = column_right(index) - 1.12
    sides = {side for side, _ in ends[name]}
    if len(sides) != 1:
        fail(f"node {name} meets its units on both sides")
    straps = [(sides.pop(), [(x, 4.0) for _, x in ends[name]])]
    if name == "m0":
        straps.append((0, [(half_x, 2.0)]))
    if name == "m5":
        straps[0][1].append((-half_x - 2.0, 2.0))
    lowest = UNIT_HEADS[1][0] - 0.15
    for side, heads in straps:
        low, high = UNIT_HEADS[side]
        pad = (low - 2.5, high + 0.45) if name in ("m0", "m5") and side == 0 else (low - 0.15, high + 0.15)
        left = min([x for x, _ in heads] + [spine - 0.5])
        right = max([x + width for x, width in heads] + [spine + 0.5])
        rect("m2", left, pad[0], right, pad[1], name, DEGENERATION_MA)
        for x, width in heads:
            cuts("via1", x + 0.1, low, x + width - 0.1, high, name, enclosure=0, milliamps=DEGENERATION_MA)
        cuts("via2", spine - 0.5, pad[0], spine + 0.5, pad[1], name, milliamps=DEGENERATION_MA)
        lowest = min(lowest, pad[0])
    upper = M0_STRAP_Y + 1.0 if name in ("m0", "m5") else ROW_TOPS[0]
    rect("m3", spine - 0.5, lowest, spine + 0.5, upper, name, DEGENERATION_MA)

# degeneration caps beside the top rows: top plate (TopMetal1) at sp or sn, bottom plate at m0 or m5
cap = pcell("cmim", w=f"{CAP_SIZE:g}u", l=f"{CAP_SIZE:g}u")
for sign, split, node, column in ((1, "sp", "m0", 0), (-1, "sn", "m5", 5)):
    x = CAP_X if sign > 0 else -CAP_X - CAP_SIZE
    top.insert(pya.CellInstArray(cap.cell_index(), pya.Trans(nm(x), nm(CAP_Y))))
    inner = sign * CAP_X
    # the bus and riser are wide because they are in series with the 0.96 k; at 88 mohm a square they
    # add about 5 ohm a side
    bus = (BUS_Y - 2.0, BUS_Y + 2.0)

    # top plate to the split node's metal4 bus, which runs on to the degeneration half
    riser = sign * (half_x + 1.0)
    rect("m4", sign * (SPLIT_SPINE - 0.5), bus[0], riser + sign * 1.5, bus[1], split, DEGENERATION_MA)
    cuts("via3", sign * SPLIT_SPINE - 0.5, bus[0], sign * SPLIT_SPINE + 0.5, bus[1], split, milliamps=DEGENERATION_MA)
    near = inner - sign * 7.2
    rect("m5", near, bus[0] - 0.5, near + sign * 3.0, bus[1] + 0.5, split)
    cuts("via4", near, bus[0], near + sign * 3.0, bus[1], split, milliamps=DEGENERATION_MA)
    cuts("topvia1", near, bus[0] - 0.5, near + sign * 3.0, bus[1] + 0.5, split, enclosure=0.42,
         milliamps=DEGENERATION_MA)
    rect("tm1", near, bus[0] - 0.5, inner + sign * 0.5, bus[1] + 0.5, split, DEGENERATION_MA)

    # the riser down the array's side to the half's top head
    rect("m3", riser - 1.5, HALF_TOP[0], riser + 1.5, bus[1], split, DEGENERATION_MA)
    cuts("via3", riser - 1.5, bus[0], riser + 1.5, bus[1], split, milliamps=DEGENERATION_MA)
    junction(split, riser - 1.0, riser + 1.0, *HALF_TOP, DEGENERATION_MA, to_m1=True)

    # bottom plate to the node's spine
    spine = column_right(column) - 1.12
    outer = inner + sign * (CAP_SIZE + 0.6)
    rect("m5", outer, M0_STRAP_Y - 1.0, spine + sign * 0.5, M0_STRAP_Y + 1.0, node, DEGENERATION_MA)
    rect("m4", spine - 0.5, M0_STRAP_Y - 1.0, spine + 0.5, M0_STRAP_Y + 1.0, node)
    cuts("via4", spine - 0.5, M0_STRAP_Y - 1.0, spine + 0.5, M0_STRAP_Y + 1.0, node)
    cuts("via3", spine - 0.5, M0_STRAP_Y - 1.0, spine + 0.5, M0_STRAP_Y + 1.0, node)

# symmetry and matching
failures = []


def measure(net):
    length = round(sum(max(shape.width(), shape.height()) for shape in wires[net]) / 1000, 3)
    return length, dict(sorted(cut_counts[net].items()))


for first, second in (("ia", "ib"), ("env_p", "env_n")):
    print(f"{first} and {second}: {measure(first)} and {measure(second)} (um of wire, cuts)")
    if measure(first) != measure(second):
        failures.append(f"{first} and {second} differ: {measure(first)} against {measure(second)}")
for group in ("source", "pair"):
    centres = {}
    for part in "AB":
        points = placed[f"{group} {part}"]
        centres[part] = tuple(round(sum(point[axis] for point in points) / len(points), 3) for axis in (0, 1))
    print(f"{group}: centroids of A {centres['A']} and B {centres['B']} (um)")
    if centres["A"] != centres["B"]:
        failures.append(f"the {group}'s centroids of A and B differ")

# every junction's cuts against its current
rating = {"cont": CONT_MA, "topvia1": TOP_VIA_MA}
fullest, junctions = defaultdict(float), Counter()
for name, net, x, y, count, milliamps in loads:
    held = count * rating.get(name, VIA_MA)
    fullest[name] = max(fullest[name], milliamps / held)
    junctions[name] += 1
    if held < milliamps - 1e-9:
        failures.append(f"{net} carries {milliamps:g} mA through only {count} {name} at ({x:.2f}, {y:.2f})")
for name in sorted(junctions):
    print(f"{name}: {junctions[name]} junctions with current, the fullest at {fullest[name]:.0%} of its rating")

# every wire that carries current against its metal's density
fullest = defaultdict(float)
for name, net, width, milliamps in wire_loads:
    held = width * METAL_MA_PER_UM[name]
    fullest[name] = max(fullest[name], milliamps / held)
    if held < milliamps - 1e-9:
        failures.append(f"{net} carries {milliamps:g} mA in only {width:g} um of {name}")
for name in sorted(fullest):
    print(f"{name}: wires with current, the fullest at {fullest[name]:.0%} of its rating")

if failures:
    fail("; ".join(failures))
extent = top.dbbox()
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"odira_vi: wrote {OUTPUT}, {extent.width():g} x {extent.height():g} um")
