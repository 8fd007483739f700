import math
import os
import sys
from collections import Counter, defaultdict

import pya

OUTPUT = "build/layout/odira_core.gds"

# wires are sized for 10 mA a side by the SG13G2 Process Specification, section 2.15 Maximum Current
# Densities (11 years at 105 C): Metal1 1 mA/um (w > 0.36 um), Metal2 to Metal5 2 mA/um (w > 0.3 um),
# TopMetal1 15 mA/um, contact 0.3 mA, Via1 to Via4 0.4 mA and TopVia1 1.4 mA each
SIDE_MA = 10.0
UNIT_MA = SIDE_MA / 64
DIODE_MA = 4 * UNIT_MA
METAL_MA_PER_UM = 2.0
LEAST_WIDTH = 0.3
SPACE = 0.3
M1_MA_PER_UM, M1_LEAST_WIDTH = 1.0, 0.4
CONT_MA, VIA_MA, TOP_VIA_MA = 0.3, 0.4, 1.4
TOP_MA_PER_UM = 15.0

# TopMetal1 width and space, TopVia1 size and space, and its enclosure by the metals below and above
# (TM1.a, TM1.b, TV1.a to TV1.d)
TOP_WIDTH = max(1.64, SIDE_MA / TOP_MA_PER_UM)
TOP_SPACE = 1.64
TOP_VIA, TOP_VIA_SPACE = 0.42, 0.42
TOP_VIA_BELOW, TOP_VIA_ABOVE = 0.1, 0.42

LAYERS = {"activ": (1, 0), "psd": (14, 0), "tgo": (44, 0), "poly": (5, 0), "cont": (6, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
          "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
LABEL_PURPOSE = 25
METALS = ["m1", "m2", "m3", "m4", "m5"]

# block plan
TRUNK_OUTER = 81.5
COLUMNS, COLUMN_PITCH, ROW_PITCH = 34, 3.9, 13.2
BLOCK_UNITS = {0: 1, 1: 1, 2: 2, 3: 4, 4: 8, 5: 16, 6: 32}
SWITCH_DRAIN = {6: "32", 5: "16", 4: "8a", 3: "4", 2: "2", 1: "1a", 0: "1b"}
SWITCH_GAP, STACK = 2.2, 0.8

# the sub-segments' rows are 1 um further apart, which cuts the coupling between their gate pairs to about
# a quarter, as their couplers are only 80 to 320 fF
SEGMENTS = [("32", 10, 10.0, 2.5), ("16", 5, 10.0, 2.5), ("8a", 5, 5.0, 2.5), ("4", 4, 3.125, 3.5),
            ("2", 2, 3.125, 3.5), ("1a", 1, 3.125, 3.5), ("1b", 1, 3.125, 3.5)]
SEGMENT_UNITS = {"32": 32, "16": 16, "8a": 8, "4": 4, "2": 2, "1a": 1, "1b": 1}
RISER_CLEARANCE = 1.0

# quad drain taps, measured from a row's inner edge
LINE_TAP, BAR_CLEARANCE, STACK_HEIGHT = 1.0, 1.6, 0.75

# array slots, rows 0 to 3 from the top; the upper left quadrant is listed and the other three are its
# mirror images with A and B exchanged across each axis, so each block of A and of B is centred on one point
QUADRANT = [[5, 4, 5, 3, 5, 4, 5, 2, 5, 4, 5, 3, 5, 4, "01", "diode", "diode"],
            [6] * 8 + [5] + [6] * 8]


# klayout exits 0 on sys.exit with a message, so the message goes to stderr and the code is given
def fail(message):
    print(f"odira_core: {message}", file=sys.stderr)
    sys.exit(1)


def width_for(milliamps):
    return max(LEAST_WIDTH, round(milliamps / METAL_MA_PER_UM / 0.05 + 0.499) * 0.05)


TRUNK_WIDTH = width_for(SIDE_MA + DIODE_MA)


def nm(value):
    return int(round(value * 200)) * 5


# a failed run leaves no GDS behind to be judged in place of the one it should have written
if os.path.exists(OUTPUT):
    os.remove(OUTPUT)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("odira_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
wires = defaultdict(list)
cut_counts = defaultdict(Counter)
loads = []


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


# where a riser crosses a wire one metal below and the crossing holds too few cuts for the current, a pad on
# the riser's metal reaches along the wire from the riser's edge at start past its edge at far
def landing(cut, net, start, far, low, high, milliamps):
    step = math.copysign(0.05, far - start)
    while len(grid(cut, start, low, far, high)) * VIA_MA < milliamps:
        far += step
    rect(METALS[int(cut[-1])], start, low, far, high, net)
    cuts(cut, start, low, far, high, net, milliamps=milliamps)


def label(net, metal, x, y):
    top.shapes(layout.layer(LAYERS[metal][0], LABEL_PURPOSE)).insert(pya.Text(net, nm(x), nm(y)))


pcells = {}


class Mos:
    def __init__(self, x, y, w, l, ng, mirrored=False):
        self.x, self.y, self.l, self.ng, self.mirrored = x, y, l, ng, mirrored
        self.finger = w / ng
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.30
        key = (round(w, 3), l, ng)
        if key not in pcells:
            pcells[key] = layout.create_cell("nmosHV", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
            if pcells[key] is None:
                fail("the kit's PCell library SG13_dev is not loaded (set KLAYOUT_PATH)")
        origin = pya.Trans(nm(x + self.width if mirrored else x), nm(y))
        top.insert(pya.CellInstArray(pcells[key].cell_index(), origin * (pya.Trans.M90 if mirrored else pya.Trans.R0)))

    def local(self, offset):
        return self.x + (self.width - offset if self.mirrored else offset)

    def strips(self):
        return [(index, self.local(0.15 + index * self.pitch)) for index in range(self.ng + 1)]

    def gate_centres(self):
        return [self.local(0.34 + index * self.pitch + self.l / 2) for index in range(self.ng)]


# metal1 of a source or drain column is widened to 0.3 um, which holds Via1 with its end caps
def column(x, y1, y2, net=None):
    rect("m1", x - 0.15, y1, x + 0.15, y2, net)


# a quad strip gathers its current evenly along the finger, so its metal1 widens towards where it leaves
def quad_strip(x, y1, y2, net, milliamps, exit_y):
    pieces = []
    steps = math.ceil((y2 - y1) / 0.05 - 1e-6)
    for step in range(steps):
        low, high = y1 + step * 0.05, min(y2, y1 + (step + 1) * 0.05)
        near = min(max(exit_y, low), high)
        carried = milliamps * max(near - y1, y2 - near) / (y2 - y1) if low < exit_y < high else \
            milliamps * ((high - y1) if high <= exit_y else (y2 - low)) / (y2 - y1)
        width = max(M1_LEAST_WIDTH, math.ceil(carried / M1_MA_PER_UM / 0.05 - 1e-6) * 0.05)
        if pieces and abs(pieces[-1][2] - width) < 1e-6:
            pieces[-1][1] = high
        else:
            pieces.append([low, high, width])
    for low, high, width in pieces:
        rect("m1", x - width / 2, low, x + width / 2, high, net)


# contacts stay 0.3 um clear of the active area
def strap(mos, net, below, contacts=None):
    centres = mos.gate_centres()
    edge, sign = (mos.y, -1) if below else (mos.y + mos.finger, 1)
    rect("poly", min(centres) - mos.l / 2, edge + sign * 0.10, max(centres) + mos.l / 2, edge + sign * 0.56, net)
    for x in contacts or centres:
        cuts("cont", x - 0.08, edge + sign * 0.30, x + 0.08, edge + sign * 0.46, net, enclosure=0)


def ptap(x1, x2, y, height=0.7):
    rect("m1", x1, y, x2, y + height, "vss")
    rect("activ", x1 + 0.1, y + 0.1, x2 - 0.1, y + height - 0.1)
    rect("psd", x1, y, x2, y + height)
    cuts("cont", x1 + 0.1, y + 0.1, x2 - 0.1, y + height - 0.1, "vss", enclosure=0.07)


def vss_tie(y1, y2, milliamps=0):
    rect("m1", -TRUNK_OUTER, y1, TRUNK_OUTER, y2, "vss")
    for sign in (-1, 1):
        stack("vss", sign * TRUNK_OUTER, y1, sign * (TRUNK_OUTER - TRUNK_WIDTH), y2, "m1", "m3", milliamps)


def device_width(fingers, l=0.45):
    return fingers * (l + 0.38) + 0.30


def block_width(block):
    return width_for(BLOCK_UNITS[block] * UNIT_MA)


# array slots
slots = {}
for row, blocks in enumerate(QUADRANT):
    for place, block in enumerate(blocks):
        own, other = ("A", "B") if (row + place) % 2 == 0 else ("B", "A")
        upper, lower = (0, 1) if block == "01" else (block, block)
        slots[row, place] = (own, upper)
        slots[3 - row, COLUMNS - 1 - place] = (own, lower)
        slots[row, COLUMNS - 1 - place] = (other, upper)
        slots[3 - row, place] = (other, lower)


def unit_x(place):
    return (place - (COLUMNS - 1) / 2) * COLUMN_PITCH


def drain_net(array, block):
    return "i" + array.lower() if block == "diode" else f"d{array.lower()}{block}"


# switches of A from the axis outwards, the widest first, and B mirrored
switch_left = {}
x = -0.5
for block in (6, 5, 4, 3, 2, 1, 0):
    switch_left[block] = x - device_width(BLOCK_UNITS[block])
    x = switch_left[block] - SWITCH_GAP
blk_end = switch_left[0] - 0.5 - STACK

# quad plan: a segment's half span, and the rf trunk beside it, clear of the other line's end
def quad_span(half_fingers):
    half_width = device_width(half_fingers)
    return 1.5 * (half_width + 1.0) + half_width / 2


def trunk_x(half_fingers):
    first_drain = 0.15 + 0.45 + 0.38
    line_end = quad_span(half_fingers) - first_drain + TOP_VIA / 2 + TOP_VIA_ABOVE
    return line_end + TOP_SPACE + TOP_WIDTH / 2


# quad source risers beside the widest segment's trunks, the innermost from the lowest lane
lane_width = {name: width_for(SEGMENT_UNITS[name] * UNIT_MA) for name in SEGMENT_UNITS}
riser = {}
x = -(trunk_x(SEGMENTS[0][1]) + TOP_WIDTH / 2 + RISER_CLEARANCE)
for name in lane_width:
    riser[name] = (x - lane_width[name], x)
    x -= lane_width[name] + SPACE

# array rails, metal1 over a substrate tie; a rail takes about half of two rows' sources, at most
# 2.7 mA out of each end, so it is 3 um wide, and each trunk at the edges carries half of both
# arrays and both diodes, 10.6 mA. The tie at either end is checked for the rail's whole share.
y_rows = [4.1 + (3 - row) * ROW_PITCH for row in range(4)]
for rail in range(5):
    bottom = rail * ROW_PITCH
    beside = [row for row in (3 - rail, 4 - rail) if 0 <= row < 4]
    vss_tie(bottom, bottom + 3.0, len(beside) * COLUMNS * UNIT_MA / 2)
    rect("activ", -70.5, bottom + 0.2, 70.5, bottom + 2.8)
    rect("psd", -70.6, bottom + 0.1, 70.6, bottom + 2.9)
    for y in (bottom + 0.95, bottom + 1.85):
        cuts("cont", -70.4, y, 70.4, y + 0.2, "vss", enclosure=0.02)

# drain tracks over each row, widest at the top
tracks = {}
for row in range(4):
    counts = Counter(drain_net(*slots[row, place]) for place in range(COLUMNS) if slots[row, place][1] != "diode")
    upper = y_rows[row] + 7.75
    for net in sorted(counts, key=lambda net: (-int(net[2]), net[1])):
        width = width_for(counts[net] * UNIT_MA)
        tracks[row, net] = (upper - width, upper)
        upper -= width + SPACE
    if upper < y_rows[row] + 0.25:
        fail(f"the drain tracks of array row {row} do not fit over its units")

# array units; A takes its gate above the row and B below, and a dummy ends each row
units = defaultdict(list)
for row, y in enumerate(y_rows):
    for place in range(-1, COLUMNS + 1):
        centre = unit_x(place)
        mos = Mos(centre - 1.53, y, 16, 1.0, 2)
        dummy = place in (-1, COLUMNS)
        array, block = ("", None) if dummy else slots[row, place]
        gate = "vss" if dummy else "i" + array.lower()
        above = dummy or array == "A"
        edge, side = (y + 8, 1) if above else (y, -1)

        for index, x in mos.strips()[::2]:
            column(x, y - 1.1, y + 9.1, "vss")

        strap(mos, gate, not above, [centre])
        if dummy:
            rect("m1", centre - 0.15, edge + 0.25, centre + 0.15, edge + 1.2, "vss")
            column(centre, y - 1.1, y + 8)
            continue
        rect("m1", centre - 0.15, edge + side * 0.25, centre + 0.15, edge + side * 0.85, gate)
        cuts("via1", centre - 0.15, edge + side * 0.55, centre + 0.15, edge + side * 0.85, gate,
             milliamps=UNIT_MA if block == "diode" else 0)
        units[array, block].append((centre, y + 4))
        if block == "diode":
            column(centre, min(y, edge + side * 0.25), max(y + 8, edge + side * 0.25))
            continue
        net = drain_net(array, block)
        low, high = tracks[row, net]
        column(centre, y, y + 8)
        cuts("via1", centre - 0.15, low, centre + 0.15, high, net, milliamps=UNIT_MA)

# gate rails, ia and ib collected at the array's ends
for row, y in enumerate(y_rows):
    diodes = {array: sum(slots[row, place] == (array, "diode") for place in range(COLUMNS)) for array in "AB"}
    rect("m2", -72.5, y + 8.55, 70.2, y + 8.95, "ia")
    rect("m2", -70.2, y - 0.95, 72.5, y - 0.55, "ib")
    stack("ia", -73.0, y + 8.55, -72.0, y + 8.95, "m2", "m3", diodes["A"] * UNIT_MA)
    stack("ib", 72.0, y - 0.95, 73.0, y - 0.55, "m2", "m3", diodes["B"] * UNIT_MA)
for net, sign in (("ia", -1), ("ib", 1)):
    rect("m3", sign * 73.0, y_rows[3] - 2.5, sign * 72.0, y_rows[0] + 8.95, net)
    label(net, "m3", sign * 72.5, y_rows[3] - 2.0)

# switch region: block enables, source buses, switches, then the lanes to the quad
blk_y = {block: y_rows[0] + 12.6 + block * 1.0 for block in BLOCK_UNITS}
bus_top = blk_y[0] + 7.5 + block_width(6)
switch_y = bus_top + 1.35
lane_y = {}
y = switch_y + 6.35
for name in lane_width:
    lane_y[name] = (y, y + lane_width[name])
    y += lane_width[name] + SPACE
quad_bottom = y + 0.5

ptap(-TRUNK_OUTER, TRUNK_OUTER, switch_y + 5.45)
vss_tie(switch_y + 5.45, switch_y + 6.15)

for block, left in switch_left.items():
    fingers = BLOCK_UNITS[block]
    width = device_width(fingers)
    bus_bottom = bus_top - block_width(block)
    lane_low, lane_high = lane_y[SWITCH_DRAIN[block]]
    for array, sign in (("A", 1), ("B", -1)):
        x1 = left if sign > 0 else -(left + width)
        mos = Mos(x1, switch_y, fingers * 5.0, 0.45, fingers, mirrored=sign < 0)
        source = f"d{array.lower()}{block}"
        drain = ("sa" if array == "A" else "sb") + SWITCH_DRAIN[block]
        gate = f"blk{block}"

        # gate down to its enable line
        strap(mos, gate, below=True)
        outer = sign * (left - 0.5)
        rect("m1", outer - sign * STACK, switch_y - 1.05, sign * (left + width), switch_y - 0.25, gate)
        stack(gate, outer - sign * STACK, switch_y - 1.05, outer, switch_y - 0.25, "m1", "m4")
        rect("m4", outer - sign * STACK, blk_y[block], outer, switch_y - 0.25, gate)
        cuts("via4", outer - sign * STACK, blk_y[block], outer, blk_y[block] + 0.6, gate)

        # sources down to the bus, drains up to the lane
        rect("m3", x1, bus_bottom, x1 + width, bus_top, source)
        for index, x in mos.strips():
            net = drain if index % 2 else source
            milliamps = UNIT_MA * (2 if 0 < index < fingers else 1)
            column(x, switch_y, switch_y + 5.0)
            cuts("via1", x - 0.15, switch_y, x + 0.15, switch_y + 5.0, net, milliamps=milliamps)
            if index % 2 == 0:
                rect("m2", x - 0.15, bus_bottom, x + 0.15, switch_y + 5.0, source)
                cuts("via2", x - 0.15, bus_bottom, x + 0.15, bus_top, source, milliamps=milliamps)
            else:
                rect("m2", x - 0.15, switch_y, x + 0.15, lane_high, drain)
                cuts("via2", x - 0.15, lane_low, x + 0.15, lane_high, drain, milliamps=milliamps)

for block, y in blk_y.items():
    rect("m5", -TRUNK_OUTER, y, -blk_end, y + 0.6, f"blk{block}")
    label(f"blk{block}", "m5", -TRUNK_OUTER + 0.5, y + 0.3)

for name, (low, high) in lane_y.items():
    served = [block for block in SWITCH_DRAIN if SWITCH_DRAIN[block] == name]
    outer = min(switch_left[block] for block in served)
    inner = max([riser[name][1]] + [switch_left[block] + device_width(BLOCK_UNITS[block]) for block in served])
    for net, sign in (("sa" + name, 1), ("sb" + name, -1)):
        rect("m3", sign * outer, low, sign * inner, high, net)
        landing("via3", net, sign * riser[name][1], sign * riser[name][0], low, high, SEGMENT_UNITS[name] * UNIT_MA)

# risers from the array's drain tracks up to the switches' source buses
for block in BLOCK_UNITS:
    centre = switch_left[block] + device_width(BLOCK_UNITS[block]) / 2
    width = block_width(block)
    for array, sign in (("A", 1), ("B", -1)):
        net = f"d{array.lower()}{block}"
        x1, x2 = sign * (centre - width / 2), sign * (centre + width / 2)
        rows = [row for row in range(4) if (row, net) in tracks]
        rect("m3", x1, tracks[max(rows), net][0], x2, bus_top, net)
        for row in rows:
            low, high = tracks[row, net]
            reach = [unit_x(place) for place in range(COLUMNS) if drain_net(*slots[row, place]) == net]
            rect("m2", min(reach + [x1, x2]) - 0.15, low, max(reach + [x1, x2]) + 0.15, high, net)
            start, far = sorted((x1, x2), reverse=sum(reach) / len(reach) < sign * centre)
            landing("via2", net, start, far, low, high, len(reach) * UNIT_MA)

# quad segments: the halves of each device in two rows, a c c a over b d d b, with each row's gates
# fed from the channel between the rows by a two-level tree and its sources taken outwards
branches = defaultdict(set)
reaches = []
y = quad_bottom
for name, half_fingers, finger, channel in SEGMENTS:
    half_width = device_width(half_fingers)
    pitch = half_width + 1.0
    span = quad_span(half_fingers)
    trunk = trunk_x(half_fingers)
    bus = width_for(SEGMENT_UNITS[name] * UNIT_MA)
    band = 2 * bus + SPACE
    half_ma = SEGMENT_UNITS[name] * UNIT_MA / 2
    finger_ma = half_ma / half_fingers
    bar_widths = (max(STACK_HEIGHT, width_for(half_ma)), max(STACK_HEIGHT, width_for(2 * half_ma)))
    # a short finger keeps its bar inside the row, nearer the line
    bar_tap = min(LINE_TAP + TOP_WIDTH / 2 + BAR_CLEARANCE, finger - bar_widths[1]) + bar_widths[1] / 2
    gp, gn, sa, sb = "lo_gp" + name, "lo_gn" + name, "sa" + name, "sb" + name
    nets = {"a": ("rf_p", gp, sa), "b": ("rf_n", gn, sa), "c": ("rf_n", gp, sb), "d": ("rf_p", gn, sb)}

    # source buses counted outwards from each row, the inner one exchanged between the rows
    lower_band = {net: (y + band - (level + 1) * bus - level * SPACE, y + band - level * (bus + SPACE))
                  for level, net in enumerate([sb, sa])}
    lower_tap = y + band + 0.2
    lower_row = lower_tap + 1.15
    upper_row = lower_row + finger + channel
    upper_tap = upper_row + finger + 0.45
    upper_band = {net: (upper_tap + 0.9 + level * (bus + SPACE), upper_tap + 0.9 + level * (bus + SPACE) + bus)
                  for level, net in enumerate([sa, sb])}

    for tap_y in (lower_tap, upper_tap):
        ptap(-span, span, tap_y)
        vss_tie(tap_y, tap_y + 0.7)

    # each row's outer halves rise to a TopMetal1 line along its inner edge and its inner halves to a
    # Metal5 bar deeper in the row; the line runs out to one trunk and the bar to the other, so the two
    # rf nets never cross
    reach = []
    for bands, row_y, kinds, outward in ((upper_band, upper_row, "acca", 1), (lower_band, lower_row, "bddb", -1)):
        edge, outer = (row_y, row_y + finger) if outward > 0 else (row_y + finger, row_y)
        line_net, bar_net = nets[kinds[0]][0], nets[kinds[1]][0]
        line_y, bar_y = edge + outward * LINE_TAP, edge + outward * bar_tap
        top_vias, bar_strips = [], defaultdict(list)
        for index, kind in enumerate(kinds):
            centre = (index - 1.5) * pitch
            mos = Mos(centre - half_width / 2, row_y, half_fingers * finger, 0.45, half_fingers, mirrored=index > 1)
            drain, gate, source = nets[kind]
            strap(mos, gate, below=outward > 0)
            branches[name].add((round(pitch + abs(abs(centre) - pitch), 3), half_fingers))
            for strip, x in mos.strips():
                milliamps = finger_ma * (2 if 0 < strip < half_fingers else 1)
                if strip % 2 == 0:
                    pad = (outer - outward * 0.8, outer - outward * 0.05)
                    low, high = bands[source]
                    quad_strip(x, row_y, row_y + finger, source, milliamps, sum(pad) / 2)
                    cuts("via1", x - 0.15, pad[0], x + 0.15, pad[1], source, milliamps=milliamps)
                    rect("m2", x - 0.15, pad[0], x + 0.15, high if outward > 0 else low, source)
                    cuts("via2", x - 0.15, low, x + 0.15, high, source, milliamps=milliamps)
                    continue
                tap = line_y if index in (0, 3) else bar_y
                quad_strip(x, row_y, row_y + finger, drain, milliamps, tap)
                stack(drain, x - 0.15, tap - STACK_HEIGHT / 2, x + 0.15, tap + STACK_HEIGHT / 2, "m1", "m5", milliamps)
                if index in (0, 3):
                    rect("m5", x - 0.31, tap - STACK_HEIGHT / 2, x + 0.31, tap + STACK_HEIGHT / 2, drain)
                    cuts("topvia1", x - TOP_VIA / 2, tap - TOP_VIA / 2, x + TOP_VIA / 2, tap + TOP_VIA / 2, drain, 0,
                         milliamps)
                    top_vias.append(x)
                else:
                    bar_strips[index].append(x)

        # the line from its trunk to the far outer half
        side = -1 if line_net == "rf_p" else 1
        far = -side * (max(-side * x for x in top_vias) + TOP_VIA / 2 + TOP_VIA_ABOVE)
        rect("tm1", side * (trunk + TOP_WIDTH / 2), line_y - TOP_WIDTH / 2, far, line_y + TOP_WIDTH / 2, line_net)

        # the bar, as wide as one half's current over the far half and both halves' current beyond
        side = -1 if bar_net == "rf_p" else 1
        far_half = 2 if side < 0 else 1
        far = -side * (max(-side * x for x in bar_strips[far_half]) + 0.15)
        rect("m5", 0, bar_y - bar_widths[0] / 2, far, bar_y + bar_widths[0] / 2, bar_net)
        rect("m5", side * trunk, bar_y - bar_widths[1] / 2, 0, bar_y + bar_widths[1] / 2, bar_net)
        count = math.ceil(2 * half_ma / TOP_VIA_MA)
        length = count * TOP_VIA + (count - 1) * TOP_VIA_SPACE
        rect("m5", side * trunk - TOP_VIA / 2 - TOP_VIA_BELOW, bar_y - length / 2 - TOP_VIA_BELOW,
             side * trunk + TOP_VIA / 2 + TOP_VIA_BELOW, bar_y + length / 2 + TOP_VIA_BELOW, bar_net)
        cuts("topvia1", side * trunk - TOP_VIA / 2, bar_y - length / 2, side * trunk + TOP_VIA / 2, bar_y + length / 2,
             bar_net, 0, 2 * half_ma)
        reach += [line_y - TOP_WIDTH / 2, line_y + TOP_WIDTH / 2,
                  bar_y - length / 2 - TOP_VIA_ABOVE, bar_y + length / 2 + TOP_VIA_ABOVE]

        # gate tree: root at the axis, metal2 trunk to the via between each pair of halves, metal1 bar to both
        gate = nets[kinds[0]][1]
        bar = (edge - outward * 1.05, edge - outward * 0.25)
        for sign in (-1, 1):
            rect("m1", sign * 0.5, bar[0], sign * 2 * pitch, bar[1], gate)
            cuts("via1", sign * pitch - 0.4, bar[0], sign * pitch + 0.4, bar[1], gate)
        rect("m2", -pitch - 0.4, bar[0], pitch + 0.4, bar[1], gate)
        stack(gate, -0.4, bar[0], 0.4, bar[1], "m2", "m5")
        label(gate, "m5", 0, sum(bar) / 2)

    # source buses out to their risers beside the trunks
    for bands in (upper_band, lower_band):
        for net, (low, high) in bands.items():
            sign = 1 if net == sa else -1
            rect("m3", sign * riser[name][0], low, sign * span, high, net)
            landing("via3", net, sign * riser[name][0], sign * riser[name][1], low, high, SEGMENT_UNITS[name] * UNIT_MA)
    for net, sign in ((sa, 1), (sb, -1)):
        rect("m4", sign * riser[name][0], lane_y[name][0], sign * riser[name][1], upper_band[net][1], net)
    y = upper_band[sb][1] + 0.6
    reaches.append((trunk, min(reach), y))

# rf trunks on TopMetal1 up to the top edge, stepping in where the segments narrow; both cover the
# same heights, so they are equal
block_top = y + 2.0
for net, side in (("rf_p", -1), ("rf_n", 1)):
    bottom = reaches[0][1]
    for (trunk, _, boundary), (inner, _, _) in zip(reaches, reaches[1:]):
        if inner == trunk:
            continue
        step = boundary - TOP_WIDTH / 2
        rect("tm1", side * trunk - TOP_WIDTH / 2, bottom, side * trunk + TOP_WIDTH / 2, step + TOP_WIDTH, net)
        rect("tm1", side * (trunk + TOP_WIDTH / 2), step, side * (inner - TOP_WIDTH / 2), step + TOP_WIDTH, net)
        bottom = step
    trunk = reaches[-1][0]
    rect("tm1", side * trunk - TOP_WIDTH / 2, bottom, side * trunk + TOP_WIDTH / 2, block_top, net)
    label(net, "tm1", side * trunk, block_top - 1.0)

# vss: the edge trunks meet a bus along the bottom edge, whose centre is the pin
for sign in (-1, 1):
    rect("m3", sign * TRUNK_OUTER, 0, sign * (TRUNK_OUTER - TRUNK_WIDTH), block_top, "vss")
rect("m3", -TRUNK_OUTER, -TRUNK_WIDTH, TRUNK_OUTER, 0, "vss")
label("vss", "m3", 0, -TRUNK_WIDTH / 2)

# one thick gate oxide over the whole block
extent = top.dbbox()
rect("tgo", extent.left - 0.5, extent.bottom - 0.5, extent.right + 0.5, extent.top + 0.5)

# symmetry of the lo and rf wiring and of the arrays
failures = []


def measure(net):
    return round(sum(max(shape.width(), shape.height()) for shape in wires[net]) / 1000, 3), dict(sorted(cut_counts[net].items()))


pairs = [("lo_gp" + name, "lo_gn" + name) for name, *_ in SEGMENTS] + [("rf_p", "rf_n")]
for first, second in pairs:
    print(f"{first} and {second}: {measure(first)} and {measure(second)} (um of wire, cuts)")
    if measure(first) != measure(second):
        failures.append(f"{first} and {second} differ: {measure(first)} against {measure(second)}")
for name, found in branches.items():
    print(f"segment {name}: every gate branch {sorted(found)} (um from the root to the strap, contacts)")
    if len(found) != 1:
        failures.append(f"the gate branches of segment {name} differ: {sorted(found)}")

# blocks 0 and 1 are one unit each, so they are centred as a pair
for group in (["diode"], [0, 1], [2], [3], [4], [5], [6]):
    centres = {}
    for array in ("A", "B"):
        placed = [point for block in group for point in units[array, block]]
        centres[array] = tuple(round(sum(point[axis] for point in placed) / len(placed), 3) for axis in (0, 1))
    print(f"array blocks {group}: centroids of A {centres['A']} and B {centres['B']} (um)")
    if centres["A"] != centres["B"]:
        failures.append(f"array blocks {group}: centroids of A and B differ")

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

if failures:
    fail("; ".join(failures))
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"odira_core: wrote {OUTPUT}, {extent.width():g} x {extent.height():g} um")
