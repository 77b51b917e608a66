import argparse
import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

SHIFTER = "wastro_level_shifter"
DETECTOR = "wastro_vddd_detect"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "thickox": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal4": (50, 0), "metal5": (67, 0), "topmetal1": (126, 0),
    "metal1.pin": (8, 2), "metal1.text": (8, 25), "metal2.pin": (10, 2), "metal2.text": (10, 25),
    "metal3.pin": (30, 2), "metal3.text": (30, 25),
}
SPACE = {"metal1": 0.18, "metal2": 0.21, "metal3": 0.21}

# shifter row cell
SHIFTER_WIDTH = 10.34
DEVICE_GAP = 0.4
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.24
RAIL_WIDTH = 0.6

# detector rows
ROW_TRACK_PITCH = 0.6
ROW_TRACK_WIDTH = 0.24
SPINE_PITCH = 0.6
ROW_GAP = 1.0
WELL_GAP = 2.6   # NWell of another net, and nBuLay of its taps (NW.b1, NBL.d)


def um(value):
    return f"{value:g}u"


# DRAWING

class Drawing:
    """Shapes and PCells of one cell, with the metal of every known net kept for the short check"""

    def __init__(self, layout, name):
        self.layout, self.name = layout, name
        self.cell = layout.create_cell(name)
        self.variants = {}
        self.nets = {}

    def box(self, layer, x1, y1, x2, y2, net=None):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        if net is not None and layer in SPACE:
            self.nets.setdefault((layer, net), db.Region()).insert(box.to_itype(self.layout.dbu))

    def via(self, lower, x, y, net, pad=0.3):
        """One cut from metal<lower> to the metal above, with a square pad on both"""
        self.box(f"via{lower}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (lower, lower + 1):
            # a lone Metal2 pad needs 0.38 um a side for its minimum area (M2.d)
            side = max(pad, 0.38) if metal == 2 else pad
            self.box(f"metal{metal}", x - side / 2, y - side / 2, x + side / 2, y + side / 2, net)

    def cut(self, lower, x, y):
        self.box(f"via{lower}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            proxy = self.layout.create_cell(name, "SG13_dev", params)
            # KLayout only prints a PCell's exception and goes on with an empty cell
            if proxy is None or proxy.bbox().empty():
                raise RuntimeError(f"SG13_dev {name} {params} drew nothing")

            # a static copy under a name of our own, so that the macro can merge leaves
            index = self.layout.convert_cell_to_static(proxy.cell_index())
            count = sum(1 for other in self.variants if other[0] == name)
            self.layout.cell(index).name = f"{self.name}_{name}_{count}"
            self.layout.delete_cell(proxy.cell_index())
            self.variants[key] = index
        self.cell.insert(db.DCellInstArray(self.variants[key], db.DTrans(x, y)))

    def label(self, metal, net, x, y):
        x, y = round(x, 2), round(y, 2)
        self.box(f"{metal}.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(self.layout.layer(*LAYERS[f"{metal}.text"])).insert(db.DText(net, db.DTrans(x, y)))

    def check(self):
        """Stop on metal of two nets that touch or come closer than the spacing rule"""
        dbu = self.layout.dbu
        for layer, space in SPACE.items():
            grown = [(net, region.merged().sized(round(space / dbu / 2) - 1))
                     for (metal, net), region in self.nets.items() if metal == layer]
            for n, (net, region) in enumerate(grown):
                for other, other_region in grown[n + 1:]:
                    clash = region & other_region
                    if not clash.is_empty():
                        where = clash.bbox().to_dtype(dbu).center()
                        raise RuntimeError(f"{self.name}: {layer} of {net} and {other} meet near {where}")


def gate_contacts(d, x, l, edge, direction, net):
    """Poly beyond the channel on one side, with contacts and a Metal1 pad, as the loop draws them"""
    centre = x + l / 2 + 0.34
    half = min((l - 0.22) / 2, 0.8)
    d.box("poly", x + 0.34, edge, x + l + 0.34, edge + 0.65 * direction)
    d.box("metal1", centre - half, edge + 0.33 * direction, centre + half, edge + 0.59 * direction, net)
    count = int((2 * half - 0.1 + 0.18) / 0.34)
    first = centre - (count * 0.34 - 0.18) / 2
    for n in range(count):
        d.box("cont", first + n * 0.34, edge + 0.38 * direction, first + n * 0.34 + 0.16, edge + 0.54 * direction)
    return centre, edge + 0.46 * direction


# LEVEL SHIFTER
# A row cell: out and outb leave at the bottom edge toward the DAC, in enters at the top edge from
# the logic's side, and vdda, hold, vss and vddd run across at the same heights on both edges.
#
#     y 18.5..19.1   vddd ntap strip and rail
#     y 17.1..18.1   MINP in its own vddd well
#     y 15.9..16.4   MINN, gate shared with MINP
#     y 15.0..15.6   vss ptap strip and rail
#     y  8.2..14.2   hv NMOS, gates facing down
#     y  3.7..7.2    eight Metal2 tracks, hold across the whole cell
#     y  1.7..2.8    hv PMOS, gates facing up
#     y  0.2..0.8    vdda ntap strip and rail

VDDA_TAP = (0.24, 0.84)
PMOS_Y = 1.75
FIRST_TRACK = 3.75
NMOS_Y = 8.2
VSS_TAP = (15.0, 15.6)
MINN_Y = 15.95
VDDD_WELL = 16.8
MINP_Y = 17.12
VDDD_TAP = (18.5, 19.1)
SHIFTER_HEIGHT = VDDD_TAP[1] + 0.24

TRACKS = ["outb", "nodea", "hold", "nodeb", "out", "in", "inb", "holdb"]

# (kind, w, lengths, nets as drain gate source gate ... along the Activ, x of the left edge)
# The orientations, offsets and track order keep every stub from the PMOS row clear of the stubs
# that come down from the NMOS row.
PMOS_ROW = [
    ("pmosHV", 0.5, (2, 2), ("nodea", "nodeb", "vdda", "nodea", "nodeb"), 0.62),       # MLATA, MLATB
    ("pmosHV", 0.5, (0.5,), ("vdda", "hold", "holdb"), 6.08),                            # MHLDP
    ("pmosHV", 1.0, (0.5, 0.5), ("outb", "nodeb", "vdda", "nodea", "out"), 7.66),      # MOUTBP, MOUTP
]
NMOS_ROW = [
    ("nmosHV", 6.0, (0.5, 0.5, 0.5), ("nodea", "in", "nodeh", "holdb", "vss", "inb", "nodeb"), 1.16),  # MPDA, MPDAH, MPDB
    ("nmosHV", 2.0, (0.5,), ("vss", "hold", "nodeb"), 4.5),                                           # MPDBH
    ("nmosHV", 0.5, (0.5, 0.5), ("outb", "nodeb", "vss", "nodea", "out"), 6.08),                    # MOUTBN, MOUTN
    ("nmosHV", 0.5, (0.5,), ("holdb", "hold", "vss"), 8.54),                                          # MHLDN
]
LV_X = 1.6
PIN_X = {"out": 7.3, "outb": 9.95}


def series(d, kind, w, lengths, nets, x, y, direction):
    """Devices in series on one Activ; each shared diffusion is one contact column. Returns the
    terminals that leave toward the tracks as (net, x, y) and the rail columns as (net, x)."""
    terminals, rails = [], []
    edge = y + w if direction > 0 else y
    columns = [x + 0.15]
    for n, l in enumerate(lengths):
        d.pcell(kind, {"w": um(w), "l": um(l), "ng": "1"}, x, y)
        terminals.append((nets[2 * n + 1], *gate_contacts(d, x, l, edge, direction, nets[2 * n + 1])))
        x += l + 0.38
        columns.append(x + 0.15)
    for net, cx in zip(nets[::2], columns):
        d.box("metal1", cx - 0.08, y, cx + 0.08, y + w, net)
        if net in ("vdda", "vss"):
            rails.append((net, cx))
        elif net != "nodeh":
            terminals.append((net, cx, y + (w - 0.1 if direction > 0 else 0.1)))
    return terminals, rails


def shifter(layout):
    d = Drawing(layout, SHIFTER)
    width = SHIFTER_WIDTH
    track_y = {net: FIRST_TRACK + TRACK_PITCH * n for n, net in enumerate(TRACKS)}
    reach = {net: [] for net in TRACKS}

    # rails and taps
    rails = {"vdda": VDDA_TAP, "vss": VSS_TAP, "vddd": VDDD_TAP}
    for net, (low, high) in rails.items():
        kind, margin = ("ptap1", 0.2) if net == "vss" else ("ntap1", 0.24)
        d.pcell(kind, {"w": um(round(width - 2 * margin, 3)), "l": um(round(high - low, 3))}, margin, low)
        d.box("metal1", 0, low, width, high, net)
        d.box("metal2", 0, low, width, high, net)
        for k in range(int(width / 1.0)):
            d.box("via1", 0.5 + k - 0.095, (low + high) / 2 - 0.095, 0.5 + k + 0.095, (low + high) / 2 + 0.095)
        d.label("metal2", net, 0.3, (low + high) / 2)

    # hv rows
    stubs = []
    for kind, w, lengths, nets, x in PMOS_ROW:
        terminals, rail_columns = series(d, kind, w, lengths, nets, x, PMOS_Y, 1)
        stubs += [(net, tx, ty, 1) for net, tx, ty in terminals]
        for net, cx in rail_columns:
            d.box("metal1", cx - 0.11, VDDA_TAP[1] - 0.1, cx + 0.11, PMOS_Y + w, net)
    for kind, w, lengths, nets, x in NMOS_ROW:
        terminals, rail_columns = series(d, kind, w, lengths, nets, x, NMOS_Y, -1)
        stubs += [(net, tx, ty, -1) for net, tx, ty in terminals]
        for net, cx in rail_columns:
            d.box("metal1", cx - 0.11, NMOS_Y, cx + 0.11, VSS_TAP[0] + 0.1, net)

    # one pSD over the PMOS row, since the devices stand closer than the PCells' own pSD allows
    d.box("psd", PMOS_ROW[0][4] - 0.18, PMOS_Y - 0.4, PMOS_ROW[-1][4] + 2.24, PMOS_Y + 1.4)

    # stubs to the tracks
    for net, x, y, direction in stubs:
        track = track_y[net]
        d.box("metal1", x - 0.11, y, x + 0.11, track + 0.15 * direction, net)
        d.cut(1, x, track)
        reach[net].append(x)

    # input inverter on vddd
    d.pcell("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, LV_X, MINN_Y)
    d.pcell("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, LV_X, MINP_Y)
    middle = (MINN_Y + 0.5 + MINP_Y) / 2
    d.box("poly", LV_X + 0.34, MINN_Y + 0.5, LV_X + 0.47, MINP_Y)
    d.box("poly", LV_X - 0.45, middle - 0.15, LV_X + 0.47, middle + 0.15)
    contact_x = LV_X - 0.28
    d.box("cont", contact_x - 0.08, middle - 0.08, contact_x + 0.08, middle + 0.08)
    in_x = contact_x - 0.4
    d.box("metal1", in_x - 0.15, middle - 0.15, contact_x + 0.13, middle + 0.15, "in")
    d.box("metal1", LV_X + 0.07, VSS_TAP[1] - 0.1, LV_X + 0.23, MINN_Y + 0.5, "vss")
    d.box("metal1", LV_X + 0.07, MINP_Y, LV_X + 0.23, VDDD_TAP[0] + 0.1, "vddd")
    inb_x = LV_X + 0.69
    d.box("metal1", LV_X + 0.58, MINN_Y, LV_X + 0.74, MINP_Y + 1.0, "inb")
    d.box("metal1", LV_X + 0.54, middle - 0.15, LV_X + 0.84, middle + 0.15, "inb")
    for net, x in (("in", in_x), ("inb", inb_x)):
        d.via(1, x, middle, net)
        d.via(2, x, middle, net, pad=0.3)
        top = SHIFTER_HEIGHT if net == "in" else middle + 0.2
        d.box("metal3", x - 0.15, track_y[net] - 0.2, x + 0.15, top, net)
        d.cut(2, x, track_y[net])
        reach[net].append(x)
    d.label("metal3", "in", in_x, SHIFTER_HEIGHT - 0.3)

    # outputs down to the bottom edge
    for net, x in PIN_X.items():
        d.box("metal3", x - 0.15, 0, x + 0.15, track_y[net] + 0.2, net)
        d.cut(2, x, track_y[net])
        reach[net].append(x)
        d.label("metal3", net, x, 0.3)

    # tracks, hold across the cell for the row
    for net, y in track_y.items():
        low, high = (0, width) if net == "hold" else (min(reach[net]) - 0.25, max(reach[net]) + 0.25)
        d.box("metal2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2, net)
    d.label("metal2", "hold", 0.3, track_y["hold"])

    # wells and thick oxide
    d.box("nwell", 0, 0, width, PMOS_Y + 1.0 + 0.62)
    d.box("nwell", 0, VDDD_WELL, width, SHIFTER_HEIGHT)
    d.box("thickox", 0, PMOS_Y - 0.62, width, NMOS_Y + 6.0 + 0.52)
    d.check()
    return d.cell


# VDDD DETECTOR
# Rows of devices with a channel of Metal2 tracks above each, joined by Metal3 spines on the right.
# Each element knows its size, the nets it leaves on vertical stubs from its top, and how to draw
# itself with its lower-left corner at (x, y). Stubs are (net, x, y, layer) relative to that corner.

class Mos:
    def __init__(self, kind, w, l, left, gate, right, bulk=None):
        self.kind, self.w, self.l = kind, w, l
        self.nets = (left, gate, right)
        self.width = l + 0.68
        self.bottom, self.top = -0.62, w + 0.65
        self.activ_top = w
        self.well = bulk
        self.feol = True

    def stubs(self):
        left, gate, right = self.nets
        return [(left, 0.15, self.w - 0.1, "metal1"), (gate, self.l / 2 + 0.34, self.w + 0.4, "metal1"),
                (right, self.l + 0.53, self.w - 0.1, "metal1")]

    def draw(self, d, x, y):
        d.pcell(self.kind, {"w": um(self.w), "l": um(self.l), "ng": "1"}, x, y)
        gate_contacts(d, x, self.l, y + self.w, 1, self.nets[1])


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

    def draw(self, d, x, y):
        d.pcell(self.kind, {"w": "1u", "l": um(self.height)}, x, y)


class Capacitor:
    """cmim with both plates brought up to Metal3 above its top edge"""

    def __init__(self, size, top_plate, bottom_plate):
        self.size = size
        self.nets = (top_plate, bottom_plate)
        self.width = size + 1.6
        self.bottom, self.top = 0.0, size + 3.5
        self.well = self.feol = False

    def stubs(self):
        s = self.size
        return [(self.nets[0], 1.72, s + 2.6, "metal3"), (self.nets[1], s + 0.5, s + 2.6, "metal3")]

    def draw(self, d, x, y):
        s = self.size
        x0, y0 = x + 0.6, y + 0.6
        d.pcell("cmim", {"w": um(s), "l": um(s)}, x0, y0)

        # top plate riser on TopMetal1
        # via_stack compares its counts with numbers, so these two go in as integers
        d.box("topmetal1", x0 + 0.3, y0 + s - 1.0, x0 + 1.94, y0 + s + 2.9)
        d.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 1,
                              "vn_rows": 1}, x0 + 1.12, y0 + s + 2.0)
        d.box("metal4", x0 + 0.82, y0 + s + 1.7, x0 + 1.42, y0 + s + 2.3)

        # bottom plate tab on Metal5, beside the riser
        d.box("metal5", x0 + s - 0.6, y0 + s, x0 + s + 0.4, y0 + s + 2.4)
        d.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 1,
                              "vn_rows": 1}, x0 + s - 0.1, y0 + s + 2.0)
        d.box("metal4", x0 + s - 0.4, y0 + s + 1.7, x0 + s + 0.2, y0 + s + 2.3)


class PullUp:
    """The weak pull-up chain, one pmosHV a row. Rows pair up on a shared ntap strip, and the gates
    of two pairs meet in one poly band with the vss contacts. The chain snakes up: row links on the
    right join rows across a tap strip, links on the left join them across a gate band."""

    PAIR_PITCH = 3.4
    TAP_GAP = 0.6
    TAP_HEIGHT = 0.6
    FIRST = 1.0     # room for the gate poly and its thick oxide below the first row
    LEFT = 1.6      # room for the vdda riser and the left links

    def __init__(self, count, w, l, nets):
        self.count, self.w, self.l = count, w, l
        self.nets = nets      # vdda, then the node after each device
        self.length = l + 0.68
        self.right_link = self.LEFT + self.length + 0.5
        self.vss_x = self.LEFT + self.length + 1.2
        self.width = self.vss_x + 0.5
        self.top = self.row_y(count - 1) + w + 1.0

    def row_y(self, n):
        pair, upper = divmod(n, 2)
        return self.FIRST + self.PAIR_PITCH * pair + upper * (self.w + 2 * self.TAP_GAP + self.TAP_HEIGHT)

    def risers(self):
        return [("vdda", 0.3), ("vss", self.vss_x), (self.nets[-1], self.LEFT - 0.5)]

    def draw(self, d, x, y):
        w, l, x0 = self.w, self.l, x + self.LEFT
        x1 = x0 + self.length
        for n in range(self.count):
            row = y + self.row_y(n)
            d.pcell("pmosHV", {"w": um(w), "l": um(l), "ng": "1"}, x0, row)
            first, second = self.nets[n], self.nets[n + 1]
            left, right = (first, second) if n % 2 == 0 else (second, first)
            d.box("metal1", x0 + 0.07, row, x0 + 0.23, row + w, left)
            d.box("metal1", x1 - 0.23, row, x1 - 0.07, row + w, right)

            # gates: lower rows of a pair face down, upper rows up, and two pairs share a band
            upper = n % 2 == 1
            edge = row + w if upper else row
            direction = 1 if upper else -1
            outer = n in (0, self.count - 1)
            reach = 0.65 if outer else 0.5
            d.box("poly", x0 + 0.34, edge, x0 + 0.34 + l, edge + reach * direction)
            if outer or upper:
                self.gate_row(d, x0, l, edge + (0.46 if outer else 0.5) * direction, x + self.vss_x)
            # the pSD of the two rows would stand 0.2 apart across the band (pSD.b)
            if upper and not outer:
                d.box("psd", x0 - 0.18, edge, x1 + 0.18, edge + 1.0)

            # row links, and the two ends of the chain
            if n % 2 == 0 and n + 1 < self.count:
                self.link(d, x1 - 0.23, x + self.right_link, row, y + self.row_y(n + 1), right)
            if n % 2 == 1 and n + 1 < self.count:
                self.link(d, x0 + 0.23, x + self.LEFT - 0.5, row, y + self.row_y(n + 1), left)
            if n == 0:
                d.box("metal1", x + 0.3 - 0.15, row, x0 + 0.23, row + w, "vdda")
                d.via(1, x + 0.3, row + w / 2, "vdda")
                d.via(2, x + 0.3, row + w / 2, "vdda")
            if n == self.count - 1:
                end_x = x + self.LEFT - 0.5
                d.box("metal1", end_x - 0.15, row, x0 + 0.23, row + w, left)
                d.via(1, end_x, row + w / 2, left)
                d.via(2, end_x, row + w / 2, left)
                d.box("metal3", end_x - 0.15, row, end_x + 0.15, y + self.top, left)

            # ntap strip of the pair, tied to vdda on the left
            if n % 2 == 0:
                tap = row + w + self.TAP_GAP
                d.pcell("ntap1", {"w": um(self.length), "l": um(self.TAP_HEIGHT)}, x0, tap)
                d.box("metal1", x + 0.15, tap, x0 + 0.5, tap + self.TAP_HEIGHT, "vdda")
                d.via(1, x + 0.3, tap + self.TAP_HEIGHT / 2, "vdda")
                d.via(2, x + 0.3, tap + self.TAP_HEIGHT / 2, "vdda")

        d.box("metal3", x + 0.15, y + self.row_y(0), x + 0.45, y + self.top, "vdda")
        d.box("metal3", x + self.vss_x - 0.15, y + self.FIRST - 0.6, x + self.vss_x + 0.15, y + self.top, "vss")
        d.box("nwell", x0 - 0.62, y, x1 + 0.62, y + self.top)
        d.box("thickox", x0 - 0.62, y, x1 + 0.62, y + self.top)

    @staticmethod
    def gate_row(d, x0, l, middle, vss_x):
        centre = x0 + 0.34 + l / 2
        for k in range(-2, 3):
            cx = centre + 0.34 * k
            d.box("cont", cx - 0.08, middle - 0.08, cx + 0.08, middle + 0.08)
        d.box("metal1", centre - 0.8, middle - 0.13, vss_x + 0.15, middle + 0.13, "vss")
        d.via(1, vss_x, middle, "vss")
        d.via(2, vss_x, middle, "vss")

    @staticmethod
    def link(d, column, x, low, high, net):
        side = min(column, x), max(column, x)
        d.box("metal1", side[0] - 0.11, low, side[1] + 0.11, low + 0.3, net)
        d.box("metal1", side[0] - 0.11, high, side[1] + 0.11, high + 0.3, net)
        d.box("metal1", x - 0.11, low, x + 0.11, high + 0.3, net)


class Block:
    """Rows drawn with their lower-left corner at origin"""

    def __init__(self, drawing, origin, ports, joined=()):
        self.d = drawing
        self.ox, self.oy = origin
        self.ports, self.joined = ports, joined
        self.spine_x, self.spine_span = {}, {}

    def build(self, rows):
        """Place rows bottom up, each with a channel of Metal2 tracks above it, and join tracks of
        one net in different channels by Metal3 spines on the right"""
        d = self.d
        channels = []
        y, previous_well, right = self.oy, None, self.ox
        for elements in rows:
            gaps = [0.0] + [self.spacing(a, b) for a, b in zip(elements, elements[1:])]
            xs, x = [], self.ox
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
                element.draw(d, x, base)
            self.wells(elements, xs, base, well)

            stubs = [(net, x + sx, base + sy, layer) for element, x in zip(elements, xs)
                     for net, sx, sy, layer in element.stubs()]
            floor = base + max(element.top for element in elements)
            nets = list(dict.fromkeys(net for net, *_ in stubs))
            tracks = {net: floor + ROW_TRACK_PITCH * (n + 1) for n, net in enumerate(nets)}
            channels.append({"stubs": stubs, "tracks": tracks, "floor": floor})
            y = floor + ROW_TRACK_PITCH * (len(nets) + 1)
            y = max(y, floor + ROW_GAP)
            previous_well = well

        count = {}
        for channel in channels:
            for net in channel["tracks"]:
                count[net] = count.get(net, 0) + 1
        spines = [net for net in dict.fromkeys(net for channel in channels for net in channel["tracks"])
                  if count[net] > 1 or net in self.ports or net in self.joined]
        spine_x = {net: right + 1.0 + SPINE_PITCH * n for n, net in enumerate(spines)}
        missing = (set(self.ports) | set(self.joined)) - set(spines)
        if missing:
            raise RuntimeError(f"ports without a net in the drawing: {sorted(missing)}")

        for channel in channels:
            for net, track_y in channel["tracks"].items():
                xs = [x for name, x, _, _ in channel["stubs"] if name == net]
                if net in spine_x:
                    xs.append(spine_x[net])
                    d.cut(2, spine_x[net], track_y)
                d.box("metal2", min(xs) - 0.25, track_y - ROW_TRACK_WIDTH / 2, max(xs) + 0.25,
                      track_y + ROW_TRACK_WIDTH / 2, net)
            for net, x, y, layer in channel["stubs"]:
                track_y = channel["tracks"][net]
                half = 0.11 if layer == "metal1" else 0.15
                d.box(layer, x - half, y, x + half, track_y + 0.15, net)
                d.cut(1 if layer == "metal1" else 2, x, track_y)

        for net, x in spine_x.items():
            ys = [channel["tracks"][net] for channel in channels if net in channel["tracks"]]
            self.spine_x[net] = x
            self.spine_span[net] = (min(ys), max(ys))
        self.top, self.right = y, right

    def reach(self, net, y):
        """Stretch a spine to a Metal2 line at y, with its cut"""
        low, high = self.spine_span[net]
        self.spine_span[net] = (min(low, y), max(high, y))
        self.d.cut(2, self.spine_x[net], y)

    def spines(self):
        for net, x in self.spine_x.items():
            low, high = self.spine_span[net]
            self.d.box("metal3", x - 0.15, low - 0.3, x + 0.15, high + 0.3, net)
            if net in self.ports:
                self.d.label("metal3", net, x, high)

    @staticmethod
    def spacing(a, b):
        if not (a.feol and b.feol):
            return 2.0
        if isinstance(a, Tap) or isinstance(b, Tap):
            return 1.2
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
        self.d.box("thickox", left, bottom, right, top)
        if well:
            self.d.box("nwell", left, bottom, right, top)


def pmos(w, l, left, gate, right):
    return Mos("pmosHV", w, l, left, gate, right, "vdda")


def nmos(w, l, left, gate, right):
    return Mos("nmosHV", w, l, left, gate, right)


def detector(layout):
    d = Drawing(layout, DETECTOR)
    chain = PullUp(16, 0.3, 25, ["vdda"] + [f"pu{n}" for n in range(1, 17)])
    chain.draw(d, 0, 0)

    # the other devices beside the chain
    block = Block(d, (chain.width + 1.0, 0), ["vdda", "vddd", "vss", "hold"], joined=["pu16"])
    block.build([
        [Tap("ntap1", "vdda"), pmos(0.3, 1, "pu16", "sense", "sense"), pmos(0.5, 1, "vdda", "sense", "senseb"),
         pmos(4, 0.5, "vdda", "senseb", "hold"), Tap("ntap1", "vdda"), Capacitor(4, "vdda", "sense")],
        [Tap("ptap1", "vss"), nmos(0.3, 9, "sense", "vddd", "vss"), nmos(0.5, 1, "vss", "sense", "senseb"),
         nmos(2, 0.5, "vss", "senseb", "hold"), Tap("ptap1", "vss")],
    ])
    if block.top > chain.top:
        raise RuntimeError(f"devices reach {block.top:.2f}, above the chain's {chain.top:.2f}")

    # straps over the chain's top edge to the spines
    for n, (net, x) in enumerate(chain.risers()):
        y = chain.top + 0.4 + ROW_TRACK_PITCH * n
        d.box("metal3", x - 0.15, chain.top - 0.5, x + 0.15, y + 0.2, net)
        d.cut(2, x, y)
        d.box("metal2", x - 0.25, y - ROW_TRACK_WIDTH / 2, block.spine_x[net] + 0.25, y + ROW_TRACK_WIDTH / 2, net)
        block.reach(net, y)
    block.spines()
    d.check()
    return d.cell


# OUTPUT

def write_png(paths, png):
    import klayout.lay as lay

    sheet = db.Layout()
    top = sheet.create_cell("wastro_control")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = sheet.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 5.0

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.show_layout(sheet, False)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    width = 800
    view.save_image(png, width, max(200, int(width * box.height() / box.width() * 1.1)))


def main():
    parser = argparse.ArgumentParser(description="Draw wastro_level_shifter and wastro_vddd_detect.")
    parser.add_argument("folder")
    parser.add_argument("--png")
    args = parser.parse_args()

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cells = [shifter(layout), detector(layout)]

    os.makedirs(args.folder, exist_ok=True)
    paths = []
    for cell in cells:
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.clear_cells()
        options.add_cell(cell.cell_index())
        path = os.path.join(args.folder, cell.name + ".gds")
        layout.write(path, options)
        paths.append(path)
        box = cell.dbbox()
        print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")

    if args.png:
        write_png(paths, args.png)


if __name__ == "__main__":
    main()
