import argparse
import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

CELL = "wastro_trim_dac"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "thickox": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal4": (50, 0), "metal5": (67, 0), "topmetal1": (126, 0),
    "metal3.pin": (30, 2), "metal3.text": (30, 25),
}

# FLOORPLAN
# x to the right, y up, in um
#
#     y 0..96     sink array: 6 columns of 28 groups (nmosHV 2.4u x 30u, ng = 1) with a ptap strip
#                 between columns, a dummy row above and below, three dummies turned upright down each
#                 side, and a ptap ring round it all
#     y 96..112   channel: one Metal2 track for each sink net, reached by Metal3 risers from the array
#                 and by Metal1 stubs from the switches
#     y 113..158  left: reference copy, cascodes, unit copy, cascode bias and kick in rows, each with a
#                 channel above it and Metal3 spines on the right;
#                 right: the switch row (sum | seg | nseg | segb | dump for each segment and bit), with
#                 the trim lines going straight up to the top edge
#
# Groups of the array, top row first, as seen on the drawing. R is a reference group, F a group of the
# fixed part, S0..S14 the four groups of each segment, B4..B0 the binary bits, U the cascode-bias
# source, D a spare dummy. R2, R8, F2, F4, B2, B1 and B0 are stacks of 2, 4 or 8 groups in series
# that run up one column. Each segment's groups sit at mirrored places about the centre, and every
# other group has its partner at the point mirrored through the centre.
ARRAY = """
    D   S13 R   U   S13 R
    F   R   S6  S6  R   R
    S1  S14 F   R   S14 S1
    R   F   S4  S4  R   F
    S3  R   R   F   F   S3
    R   S12 S2  S2  S12 R
    S5  R   R   R   R   S5
    F   S10 S0  S0  S10 U
    S7  F   F   R   R   S7
    R   S8  F   B4  S8  R
    S9  B2  R8  B0  F2  S9
    F   B2  R8  B0  F2  R
    S11 F4  R8  B0  B1  S11
    R   F4  R8  B0  B1  F
    F   F4  R8  B0  B1  R
    S11 F4  R8  B0  B1  S11
    R   R2  R8  B0  R   F
    S9  R2  R8  B0  B3  S9
    R   S8  B4  U   S8  R
    S7  R   R   F   F   S7
    U   S10 S0  S0  S10 F
    S5  R   R   R   R   S5
    R   S12 S2  S2  S12 R
    S3  F   F   R   R   S3
    F   R   S4  S4  F   R
    S1  S14 R   F   S14 S1
    R   R   S6  S6  R   F
    R   S13 U   R   S13 D
"""

STACKS = {"R2": 2, "R8": 8, "F2": 2, "F4": 4, "B2": 2, "B1": 4, "B0": 8}

GROUP = {"w": "2.4u", "l": "30u", "ng": "1"}
GROUP_WIDTH, GROUP_LENGTH = 2.4, 30.68    # Activ
TAP_WIDTH, TAP_GAP = 1.0, 1.2
COLUMN_PITCH = TAP_WIDTH + 2 * TAP_GAP + GROUP_LENGTH
ROW_PITCH = 3.0
RING_GAP = 2.1   # room for the three upright dummies down each side
SIDE = TAP_WIDTH + 2 * TAP_GAP + GROUP_WIDTH
TRACK_PITCH_ARRAY = 0.8
CHANNEL_PITCH = 0.7

# switch row
SWITCH = {"w": "1u", "l": "0.5u", "ng": "1"}
PAIR_WIDTH = 2.06   # two switches on one Activ, the shared middle is nseg
SWITCH_GAP = 0.94
LINE_PITCH = 0.8

# periphery rows
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.3
SPINE_PITCH = 1.4
ROW_GAP = 1.0
WELL_GAP = 2.6   # NWell of another net, and nBuLay of its taps (NW.b1, NBL.d)


def um(value):
    return f"{value:g}u"


# DRAWING

class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def via1(self, x, y):
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via(self, lower, x, y, pad=0.31):
        """One cut from metal<lower> to the metal above, with a square pad on both"""
        self.box(f"via{lower}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (lower, lower + 1):
            self.box(f"metal{metal}", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def pcell(self, name, params, x, y, rot=0):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            proxy = self.layout.create_cell(name, "SG13_dev", params)
            # KLayout only prints a PCell's exception and goes on with an empty cell
            if proxy is None or proxy.bbox().empty():
                raise RuntimeError(f"SG13_dev {name} {params} drew nothing")

            # a static copy under a name of our own, so that the macro can merge leaves
            index = self.layout.convert_cell_to_static(proxy.cell_index())
            count = sum(1 for other in self.variants if other[0] == name)
            self.layout.cell(index).name = f"{CELL}_{name}_{count}"
            self.layout.delete_cell(proxy.cell_index())
            self.variants[key] = index
        self.cell.insert(db.DCellInstArray(self.variants[key], db.DTrans(rot, False, x, y)))

    def label(self, net, x, y):
        x, y = round(x, 2), round(y, 2)
        self.box("metal3.pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.cell.shapes(self.layout.layer(*LAYERS["metal3.text"])).insert(db.DText(net, db.DTrans(x, y)))


# SINK ARRAY

def strip_x(column):
    return SIDE + column * COLUMN_PITCH


def group_x(column):
    return strip_x(column) + TAP_WIDTH + TAP_GAP


def row_y(row):
    return TAP_WIDTH + RING_GAP + (row + 1) * ROW_PITCH


def read_array():
    lines = [line.split() for line in ARRAY.strip().splitlines()]
    rows = len(lines)
    grid = {(column, rows - 1 - n): token for n, line in enumerate(lines) for column, token in enumerate(line)}
    return grid, len(lines[0]), rows


def drain_net(token):
    if token[0] in "RFU":
        return {"R": "vbn", "F": "nfix", "U": "vbuc"}[token[0]]
    return {"B": "nbin", "S": "nseg"}[token[0]] + token[1:]


def stacks(grid, columns, rows):
    """Runs of one stack token up a column, as (token, column, first row, length)"""
    runs = []
    for column in range(columns):
        row = 0
        while row < rows:
            token = grid[column, row]
            if token not in STACKS:
                row += 1
                continue
            length = STACKS[token]
            if any(grid.get((column, row + k)) != token for k in range(length)):
                raise RuntimeError(f"stack {token} at column {column}, row {row} is not {length} groups long")
            runs.append((token, column, row, length))
            row += length
    found = sorted(token for token, *_ in runs)
    if found != sorted(STACKS):
        raise RuntimeError(f"stacks found {found}, expected one each of {sorted(STACKS)}")
    return runs


def check_array(grid, columns, rows):
    counts = {}
    for token in grid.values():
        counts[token] = counts.get(token, 0) + 1
    expected = {"R": 45, "F": 23, "U": 5, "D": 2, "B4": 2, "B3": 1}
    expected.update({f"S{k}": 4 for k in range(15)})
    expected.update(STACKS)
    if counts != expected:
        raise RuntimeError(f"array holds {counts}")
    for (column, row), token in grid.items():
        if token.startswith("S") and grid[columns - 1 - column, rows - 1 - row] != token:
            raise RuntimeError(f"{token} at column {column}, row {row} has no mirrored partner")
        if token.startswith("S") and grid[columns - 1 - column, row] != token:
            raise RuntimeError(f"{token} at column {column}, row {row} is not mirrored left to right")


class Array:
    def __init__(self, drawing):
        self.d = drawing
        self.grid, self.columns, self.rows = read_array()
        check_array(self.grid, self.columns, self.rows)
        self.right = strip_x(self.columns) + TAP_WIDTH + SIDE
        self.top = row_y(self.rows) + GROUP_WIDTH + RING_GAP + TAP_WIDTH
        self.drains = {}   # (column, net) -> y of each drain via
        self.tracks = {}   # (column, net) -> x of its riser

    def draw(self):
        d = self.d
        self.draw_taps()
        self.assign_tracks()
        for column in range(self.columns):
            for row in range(-1, self.rows + 1):
                d.pcell("nmosHV", GROUP, group_x(column), row_y(row))
            self.draw_gates(column)
            self.draw_dummy_rows(column)
        self.draw_side_dummies()

        # groups
        runs = stacks(self.grid, self.columns, self.rows)
        in_stack = {(column, row + k) for _, column, row, length in runs for k in range(length)}
        for (column, row), token in self.grid.items():
            if token == "D":
                self.bridge(column, row, "left")
                self.bridge(column, row, "right")
            elif (column, row) not in in_stack:
                self.drain(column, row, drain_net(token))
                self.bridge(column, row, "right")
        # a stack snakes up its column: drain at the left of its lowest group, vss at the left of its top one
        for token, column, row, length in runs:
            self.drain(column, row, drain_net(token))
            for k in range(length - 1):
                self.link(column, row + k, "right" if k % 2 == 0 else "left")
            self.bridge(column, row + length - 1, "left")

        # one thick-oxide region over the array and its taps
        d.box("thickox", -0.3, -0.3, self.right + 0.3, self.top + 0.3)

    def draw_taps(self):
        d, right, top = self.d, self.right, self.top
        strips = [(0, 0, right, TAP_WIDTH), (0, top - TAP_WIDTH, right, top),
                  (0, TAP_WIDTH, TAP_WIDTH, top - TAP_WIDTH), (right - TAP_WIDTH, TAP_WIDTH, right, top - TAP_WIDTH)]
        strips += [(strip_x(column), TAP_WIDTH, strip_x(column) + TAP_WIDTH, top - TAP_WIDTH)
                   for column in range(self.columns + 1)]
        for x1, y1, x2, y2 in strips:
            d.pcell("ptap1", {"w": um(round(x2 - x1, 3)), "l": um(round(y2 - y1, 3))}, x1, y1)
            d.box("metal1", x1, y1, x2, y2)

    def assign_tracks(self):
        """One Metal3 riser for each net in a column, over the gates, vbn first"""
        for column in range(self.columns):
            nets = {drain_net(token) for (c, _), token in self.grid.items() if c == column and token != "D"}
            nets = ["vbn"] + sorted(nets - {"vbn"}, key=lambda net: (net.rstrip("0123456789"), len(net), net))
            for n, net in enumerate(nets):
                self.tracks[column, net] = group_x(column) + 1.4 + TRACK_PITCH_ARRAY * n

    def gate_net(self, column, row):
        if row < 0 or row >= self.rows or self.grid[column, row] == "D":
            return "vss"
        return "vbn"

    def draw_gates(self, column):
        """Poly fills the gap between two groups whose gates share a net, and a vbn gap gets
        contacts and a via to the column's vbn riser"""
        d = self.d
        x = group_x(column)
        for row in range(-1, self.rows):
            below, above = self.gate_net(column, row), self.gate_net(column, row + 1)
            if below != above:
                continue
            bottom, top = row_y(row) + GROUP_WIDTH, row_y(row + 1)
            d.box("poly", x + 0.34, bottom, x + 30.34, top)
            if below == "vss":
                continue
            middle = (bottom + top) / 2
            d.box("metal1", x + 0.7, middle - 0.13, x + 30.0, middle + 0.13)
            for k in range(15):
                d.box("cont", x + 1.0 + 2 * k, middle - 0.08, x + 1.16 + 2 * k, middle + 0.08)
            track = self.tracks[column, "vbn"]
            d.via(1, track, middle, pad=0.4)
            d.via(2, track, middle)
            self.drains.setdefault((column, "vbn"), []).append(middle)

    def draw_dummy_rows(self, column):
        """Gate contacts towards the ring, every terminal on vss"""
        d = self.d
        x = group_x(column)
        for row, sign in ((-1, -1), (self.rows, 1)):
            y = row_y(row)
            edge = y if sign < 0 else y + GROUP_WIDTH
            ring = TAP_WIDTH if sign < 0 else self.top - TAP_WIDTH
            d.box("poly", x + 0.34, edge, x + 30.34, edge + 0.5 * sign)
            for k in range(15):
                d.box("cont", x + 1.0 + 2 * k, edge + 0.22 * sign, x + 1.16 + 2 * k, edge + 0.38 * sign)
            d.box("metal1", x + 0.7, edge + 0.17 * sign, x + 30.0, ring + 0.1 * sign)
            self.bridge(column, row, "left")
            self.bridge(column, row, "right")

    def draw_side_dummies(self):
        """Three groups turned upright down each side, every terminal on the inner ptap strip"""
        d = self.d
        span = 3 * GROUP_LENGTH + 2 * 0.4
        first = (self.top - span) / 2
        for side in (-1, 1):
            if side < 0:
                outer = TAP_WIDTH + TAP_GAP
                inner, strip = outer + GROUP_WIDTH, strip_x(0) + TAP_WIDTH / 2
            else:
                inner = strip_x(self.columns) + TAP_WIDTH + TAP_GAP
                outer, strip = inner + GROUP_WIDTH, strip_x(self.columns) + TAP_WIDTH / 2
            toward = 1 if strip > inner else -1
            for n in range(3):
                y = first + n * (GROUP_LENGTH + 0.4)
                d.pcell("nmosHV", GROUP, max(inner, outer), y, rot=1)
                d.box("poly", inner, y + 0.34, inner + 0.5 * toward, y + 30.34)
                for k in range(15):
                    cy = y + 1.0 + 2 * k
                    d.box("cont", inner + 0.2 * toward, cy, inner + 0.36 * toward, cy + 0.16)
                d.box("metal1", inner + 0.15 * toward, y, strip, y + GROUP_LENGTH)
                for end in (0.07, GROUP_LENGTH - 0.23):
                    d.box("metal1", inner - 0.4 * toward, y + end, inner + 0.2 * toward, y + end + 0.16)

    def bridge(self, column, row, side):
        x, y = group_x(column), row_y(row)
        if side == "left":
            self.d.box("metal1", strip_x(column) + 0.5, y + 0.3, x + 0.23, y + 2.1)
        else:
            self.d.box("metal1", x + 30.45, y + 0.3, strip_x(column + 1) + 0.5, y + 2.1)

    def link(self, column, row, side):
        x = group_x(column) + (0.07 if side == "left" else 30.45)
        self.d.box("metal1", x, row_y(row) + GROUP_WIDTH - 0.2, x + 0.16, row_y(row + 1) + 0.2)

    def drain(self, column, row, net):
        d = self.d
        x, y = group_x(column) + 0.15, row_y(row) + 1.2
        track = self.tracks[column, net]
        d.via(1, x, y)
        d.box("metal2", x - 0.155, y - 0.15, track + 0.155, y + 0.15)
        d.via(2, track, y)
        self.drains.setdefault((column, net), []).append(y)

    def risers(self, channel):
        for (column, net), ys in self.drains.items():
            x, top = self.tracks[column, net], channel[net]
            self.d.box("metal3", x - 0.15, min(ys) - 0.155, x + 0.15, top + 0.155)
            self.d.via(2, x, top)
            yield net, x


# PERIPHERY
# Rows of devices with a channel of Metal2 tracks above each, joined by Metal3 spines on the right.
# Each element knows its size, the nets it leaves on vertical stubs from its top, and how to draw
# itself with its lower-left corner at (x, y). Stubs are (net, x, y, layer) relative to that corner.

class Mos:
    def __init__(self, kind, w, l, left, gate, right, bulk=None, tap=False):
        self.kind, self.w, self.l = kind, w, l
        self.nets = (left, gate, right)
        self.width = l + 0.68
        self.bottom, self.top = (-2.82 if tap else -0.62), w + 0.65
        self.activ_top = w
        self.well = bulk
        self.tap = tap
        self.feol = True

    def stubs(self):
        left, gate, right = self.nets
        stubs = [(left, 0.15, self.w - 0.1, "metal1"), (gate, self.l / 2 + 0.34, self.w + 0.4, "metal1"),
                 (right, self.l + 0.53, self.w - 0.1, "metal1")]
        if self.tap:
            stubs.append((self.well, -0.69, -1.9, "metal1"))
        return stubs

    def draw(self, block, x, y):
        block.pcell(self.kind, {"w": um(self.w), "l": um(self.l), "ng": "1"}, x, y)

        # well tie along a long device, so that every part of it is near a tie (LU.a)
        if self.tap:
            block.pcell("ntap1", {"w": um(self.width), "l": "1u"}, x, y - 2.2)
            block.box("metal1", x - 0.8, y - 2.0, x + 0.5, y - 1.4)

        # gate contacts above the channel
        w, l = self.w, self.l
        centre = x + l / 2 + 0.34
        half = min((l - 0.22) / 2, 0.8)
        block.box("poly", x + 0.34, y + w, x + l + 0.34, y + w + 0.65)
        block.box("metal1", centre - half, y + w + 0.33, centre + half, y + w + 0.59)
        count = int((2 * half - 0.1 + 0.18) / 0.34)
        first = centre - (count * 0.34 - 0.18) / 2
        for n in range(count):
            block.box("cont", first + n * 0.34, y + w + 0.38, first + n * 0.34 + 0.16, y + w + 0.54)


class Tap:
    def __init__(self, kind, net, height=1.0):
        self.kind, self.net, self.height = kind, net, height
        self.width = 1.0
        self.bottom, self.top = -0.62, height + 0.62
        self.activ_top = height
        self.well = net if kind == "ntap1" else None
        self.feol = True

    def stubs(self):
        return [(self.net, 0.5, self.height - 0.2, "metal1")]

    def draw(self, block, x, y):
        block.pcell(self.kind, {"w": "1u", "l": um(self.height)}, x, y)


class Capacitor:
    """cmim with both plates brought up to Metal3 above its top edge"""

    def __init__(self, size, top_plate, bottom_plate):
        self.size = size
        self.nets = (top_plate, bottom_plate)
        self.width = size + 1.2
        self.bottom, self.top = 0.0, size + 3.5
        self.well = self.feol = False

    def stubs(self):
        s = self.size
        return [(self.nets[0], 2.42, s + 2.6, "metal3"), (self.nets[1], s - 0.9, s + 2.6, "metal3")]

    def draw(self, block, x, y):
        s = self.size
        x0, y0 = x + 0.6, y + 0.6
        block.pcell("cmim", {"w": um(s), "l": um(s)}, x0, y0)

        # top plate riser on TopMetal1
        # via_stack compares its counts with numbers, so these two go in as integers
        block.box("topmetal1", x0 + 1.0, y0 + s - 1.0, x0 + 2.64, y0 + s + 2.9)
        block.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 1,
                                  "vn_rows": 1}, x0 + 1.82, y0 + s + 2.0)
        block.box("metal4", x0 + 1.52, y0 + s + 1.7, x0 + 2.12, y0 + s + 2.3)

        # bottom plate tab on Metal5
        block.box("metal5", x0 + s - 2.0, y0 + s, x0 + s - 1.0, y0 + s + 2.4)
        block.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 1,
                                  "vn_rows": 1}, x0 + s - 1.5, y0 + s + 2.0)
        block.box("metal4", x0 + s - 1.8, y0 + s + 1.7, x0 + s - 1.2, y0 + s + 2.3)


class Block:
    """Elements drawn into the drawing's cell with their lower-left corner at origin"""

    def __init__(self, drawing, origin, ports, labels):
        self.d = drawing
        self.ox, self.oy = origin
        self.ports, self.labels = ports, labels
        self.spine_x, self.spine_span = {}, {}

    def box(self, layer, x1, y1, x2, y2):
        self.d.box(layer, x1 + self.ox, y1 + self.oy, x2 + self.ox, y2 + self.oy)

    def via1(self, x, y):
        self.d.via1(x + self.ox, y + self.oy)

    def via2(self, x, y):
        self.d.via2(x + self.ox, y + self.oy)

    def pcell(self, name, params, x, y, rot=0):
        self.d.pcell(name, params, x + self.ox, y + self.oy, rot)

    def build(self, rows):
        """Place rows bottom up, each with a channel of Metal2 tracks above it, and join tracks of
        one net in different channels by Metal3 spines on the right"""
        channels = []
        y, previous_well, right = 0.0, None, 0.0
        for elements in rows:
            gaps = [0.0] + [self.spacing(a, b) for a, b in zip(elements, elements[1:])]
            xs, x = [], 0.0
            for element, gap in zip(elements, gaps):
                x += gap
                xs.append(x)
                x += element.width
            right = max(right, x)

            wells = {element.well for element in elements if element.well}
            if len(wells) > 1:
                raise RuntimeError(f"one row holds the wells {sorted(wells)}")
            well = wells.pop() if wells else None
            if channels and previous_well != well and (well or previous_well):
                y = max(y, channels[-1]["floor"] + WELL_GAP)
            base = y - min(element.bottom for element in elements)
            for element, x in zip(elements, xs):
                element.draw(self, x, base)
            self.wells(elements, xs, base, well)

            stubs = [(net, x + sx, base + sy, layer) for element, x in zip(elements, xs)
                     for net, sx, sy, layer in element.stubs()]
            floor = base + max(element.top for element in elements)
            nets = list(dict.fromkeys(net for net, *_ in stubs))
            tracks = {net: floor + TRACK_PITCH * (n + 1) for n, net in enumerate(nets)}
            channels.append({"stubs": stubs, "tracks": tracks, "floor": floor})
            y = floor + TRACK_PITCH * (len(nets) + 1)
            y = max(y, floor + ROW_GAP)
            previous_well = well

        count = {}
        for channel in channels:
            for net in channel["tracks"]:
                count[net] = count.get(net, 0) + 1
        spines = [net for net in dict.fromkeys(net for channel in channels for net in channel["tracks"])
                  if count[net] > 1 or net in self.ports]
        spine_x = {net: right + 1.5 + SPINE_PITCH * n for n, net in enumerate(spines)}
        missing = set(self.ports) - set(spines)
        if missing:
            raise RuntimeError(f"ports without a net in the drawing: {sorted(missing)}")

        for channel in channels:
            for net, track_y in channel["tracks"].items():
                xs = [x for name, x, _, _ in channel["stubs"] if name == net]
                if net in spine_x:
                    xs.append(spine_x[net])
                    self.via2(spine_x[net], track_y)
                self.box("metal2", min(xs) - 0.25, track_y - TRACK_WIDTH / 2, max(xs) + 0.25, track_y + TRACK_WIDTH / 2)
            for net, x, y, layer in channel["stubs"]:
                track_y = channel["tracks"][net]
                half = 0.11 if layer == "metal1" else 0.15
                self.box(layer, x - half, y, x + half, track_y + 0.15)
                (self.via1 if layer == "metal1" else self.via2)(x, track_y)

        for net, x in spine_x.items():
            ys = [channel["tracks"][net] for channel in channels if net in channel["tracks"]]
            self.spine_x[net] = x + self.ox
            self.spine_span[net] = (min(ys) + self.oy, max(ys) + self.oy)
        self.top = y + self.oy
        self.right = right + self.ox

    def spines(self):
        """Metal3 spines, once the other parts have stretched them, and the port labels"""
        for net, x in self.spine_x.items():
            low, high = self.spine_span[net]
            half = 0.25 if net in ("vdda", "vss") else 0.15
            self.d.box("metal3", x - half, low - 0.3, x + half, high + 0.3)
            if net in self.labels:
                self.d.label(net, x, high)

    def reach(self, net, y):
        """Stretch a spine down or up to a Metal2 line at y, and drop a via there"""
        low, high = self.spine_span[net]
        self.spine_span[net] = (min(low, y), max(high, y))
        self.d.via2(self.spine_x[net], y)

    @staticmethod
    def spacing(a, b):
        if not (a.feol and b.feol):
            return 2.0
        if isinstance(a, Tap) or isinstance(b, Tap):
            return 1.2
        # the ntap strips of two long devices are 1.5 apart at least (NBL.b)
        if a.tap and b.tap:
            return 2.0
        return 0.8

    def wells(self, elements, xs, base, well):
        """One NWell for the PMOS row with its taps, and one ThickGateOx over every HV device"""
        placed = [(element, x) for element, x in zip(elements, xs) if element.feol]
        if not any(isinstance(element, Mos) for element, _ in placed):
            return
        left = min(x for _, x in placed) - 0.62
        right = max(x + element.width for element, x in placed) + 0.62
        bottom = base + min(element.bottom for element, _ in placed)
        top = base + max(element.activ_top for element, _ in placed) + 0.62
        self.box("thickox", left, bottom, right, top)
        if well:
            self.box("nwell", left, bottom, right, top)


def pmos(w, l, left, gate, right, tap=False):
    return Mos("pmosHV", w, l, left, gate, right, "vdda", tap)


def nmos(w, l, left, gate, right):
    return Mos("nmosHV", w, l, left, gate, right)


def periphery(drawing, origin):
    block = Block(drawing, origin, ["vdda", "vss", "vbp", "vbpc", "vbu", "vbuc", "vbn", "sum", "dump"],
                  ["vdda", "vss", "vbp", "vbpc", "vbu", "vbuc"])
    block.build([
        [Tap("ptap1", "vss"), nmos(10, 1, "sum", "vcn", "vbu"), nmos(10, 1, "vdda", "vcn", "dump"),
         Tap("ptap1", "vss"), nmos(2, 2, "vbn", "vcn", "vcn"), Tap("ptap1", "vss"), Capacitor(10, "kick", "vss")],
        [Tap("ntap1", "vdda"), pmos(2, 8, "vdda", "vbp", "refp"), pmos(2, 2, "refp", "vbpc", "vcn"),
         Tap("ntap1", "vdda"), pmos(1, 8, "vdda", "vbu", "xu"), pmos(1, 8, "xu", "vbu", "vdda"),
         pmos(1, 2, "xu", "vbuc", "vbu"), pmos(1, 2, "vbu", "vbuc", "xu"), Tap("ntap1", "vdda"),
         pmos(0.3, 2, "vdda", "kick", "vcn"), Tap("ntap1", "vdda")],
        [pmos(0.5, 32, "vdda", "vbu", "kick", tap=True), pmos(0.5, 80, "vdda", "vbuc", "vbuc", tap=True)],
    ])
    return block


# SWITCH ROW

def switch_row(d, x0, y):
    """The switch row, with the places where its nseg, nbin and nfix stubs leave downwards"""
    items = ["tap", "fix"]
    for first in range(0, 15, 5):
        items += [("seg", k) for k in range(first, first + 5)] + ["tap"]
    items += [("bin", k) for k in range(5)] + ["tap"]

    lines = {net: y + 2.4 + LINE_PITCH * n for n, net in enumerate(("vss", "sum", "dump", "vdda"))}
    gate_y = lines["vdda"] + LINE_PITCH
    stubs, pins, taps = [], [], []
    x, previous = x0, None
    for item in items:
        if previous is not None:
            x += TAP_GAP if "tap" in (item, previous) else SWITCH_GAP
        if item == "tap":
            d.pcell("ptap1", {"w": "1u", "l": "1u"}, x, y)
            d.box("metal1", x, y, x + 1.0, y + 1.0)
            d.box("metal1", x + 0.35, y + 1.0, x + 0.65, lines["vss"])
            d.via(1, x + 0.5, lines["vss"])
            taps.append(x + 0.5)
            x += 1.0
        elif item == "fix":
            d.pcell("nmosHV", SWITCH, x, y)
            gate(d, x + 0.59, y, lines["vdda"])
            d.via(1, x + 0.59, lines["vdda"])
            riser(d, x + 0.15, y, lines["sum"])
            stubs.append(("nfix", x + 1.03, y))
            x += 1.18
        else:
            kind, k = item
            d.pcell("nmosHV", SWITCH, x, y)
            d.pcell("nmosHV", SWITCH, x + 0.88, y)
            riser(d, x + 0.15, y, lines["sum"])
            riser(d, x + 1.91, y, lines["dump"])
            for gx, net in ((x + 0.59, f"{kind}{k}"), (x + 1.47, f"{kind}b{k}")):
                gate(d, gx, y, gate_y)
                d.via(1, gx, gate_y)
                d.via(2, gx, gate_y, pad=0.4)
                pins.append((net, gx))
            stubs.append((f"n{kind}{k}", x + 1.03, y))
            x += PAIR_WIDTH
        previous = item

    d.box("thickox", x0 - 0.62, y - 0.62, x + 0.62, y + 1.62)
    return {"stubs": stubs, "pins": pins, "taps": taps, "lines": lines, "gate_y": gate_y, "left": x0, "right": x}


def gate(d, x, y, top):
    """Gate contact above a switch, and Metal1 up to top"""
    d.box("poly", x - 0.25, y + 1.0, x + 0.25, y + 1.65)
    d.box("cont", x - 0.08, y + 1.38, x + 0.08, y + 1.54)
    d.box("metal1", x - 0.14, y + 1.33, x + 0.14, y + 1.59)
    d.box("metal1", x - 0.08, y + 1.33, x + 0.08, top)


def riser(d, x, y, top):
    d.box("metal1", x - 0.08, y + 0.5, x + 0.08, top)
    d.via(1, x, top)


# CELL

def draw(layout):
    top_cell = layout.create_cell(CELL)
    d = Drawing(layout, top_cell)

    array = Array(d)
    array.draw()

    # channel above the array
    nets = [f"nseg{k}" for k in range(15)] + [f"nbin{k}" for k in range(5)] + ["nfix", "vbn", "vbuc"]
    floor = array.top + 1.0
    channel = {net: floor + CHANNEL_PITCH * n for n, net in enumerate(nets)}
    reach = {net: [] for net in nets}
    for net, x in array.risers(channel):
        reach[net].append(x)

    # periphery and switch row above the channel
    above = channel["vbuc"] + 1.0
    block = periphery(d, (1.0, above))
    switches = switch_row(d, block.right + 2.0 + SPINE_PITCH * len(block.spine_x), above + 0.62)
    if switches["right"] > array.right:
        raise RuntimeError(f"switch row ends at {switches['right']:.2f}, past the array's {array.right:.2f}")

    for net, x, y in switches["stubs"]:
        track = channel[net]
        d.box("metal1", x - 0.08, track, x + 0.08, y + 0.5)
        d.via(1, x, track)
        reach[net].append(x)
    for x in switches["taps"]:
        d.box("metal1", x - 0.3, array.top - 0.5, x + 0.3, above + 0.62)
    for net in ("vbn", "vbuc"):
        block.reach(net, channel[net])
        reach[net].append(block.spine_x[net])
    for net, xs in reach.items():
        d.box("metal2", min(xs) - 0.2, channel[net] - 0.15, max(xs) + 0.2, channel[net] + 0.15)

    for net, y in switches["lines"].items():
        block.reach(net, y)
        half = 0.25 if net in ("vdda", "vss") else 0.15
        d.box("metal2", block.spine_x[net] - 0.2, y - half, switches["right"], y + half)
    block.spines()

    # trim lines up to the top edge
    top = max(block.top, switches["gate_y"] + 2.0)
    for net, x in switches["pins"]:
        d.box("metal3", x - 0.15, switches["gate_y"] - 0.2, x + 0.15, top)
        d.label(net, x, top - 0.3)
    return top_cell


# OUTPUT

def write_png(gds, png, width=800):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)


def main():
    parser = argparse.ArgumentParser(description="Draw wastro_trim_dac.")
    parser.add_argument("folder")
    parser.add_argument("--png")
    args = parser.parse_args()

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = draw(layout)

    os.makedirs(args.folder, exist_ok=True)
    gds = os.path.join(args.folder, f"{CELL}.gds")
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(gds, options)
    box = cell.dbbox()
    print(f"wrote {gds}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    if args.png:
        write_png(gds, args.png)


if __name__ == "__main__":
    main()
