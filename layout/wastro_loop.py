import argparse
import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "thickox": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal4": (50, 0), "metal5": (67, 0), "topmetal1": (126, 0),
    "metal3.pin": (30, 2), "metal3.text": (30, 25),
}

TRACK_PITCH = 1.0
TRACK_WIDTH = 0.3
SPINE_PITCH = 1.4   # wide, to keep the folding nodes off their neighbours
ROW_GAP = 1.0
WELL_GAP = 2.6   # NWell of another net, and nBuLay of its taps (NW.b1, NBL.d)


def um(value):
    return f"{value:g}u"


# ELEMENTS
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
        self.tie = (bulk or "vss") if tap else None   # net of the tie strip along the device
        self.feol = True

    def stubs(self):
        left, gate, right = self.nets
        stubs = [(left, 0.15, self.w - 0.1, "metal1"), (gate, self.l / 2 + 0.34, self.w + 0.4, "metal1"),
                 (right, self.l + 0.53, self.w - 0.1, "metal1")]
        if self.tie:
            stubs.append((self.tie, -0.69, -1.9, "metal1"))
        return stubs

    def draw(self, block, x, y):
        block.pcell(self.kind, {"w": um(self.w), "l": um(self.l), "ng": "1"}, x, y)

        # tie along a long device, so that every part of it is near a tie: an ntap in the PMOS's
        # well (LU.a), a ptap beside the NMOS (LU.b, 20 um from each part of N+Activ)
        if self.tie:
            block.pcell("ntap1" if self.well else "ptap1", {"w": um(self.width), "l": "1u"}, x, y - 2.2)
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


class Resistor:
    """rppd turned over, so both contacts sit at its top"""

    def __init__(self, w, l, bends, first, second):
        self.params = {"w": um(w), "l": um(l), "b": str(bends)}
        self.nets = (first, second)
        self.width, self.bottom, self.top = 4.94, 0.0, 54.985
        self.well = self.feol = False

    def stubs(self):
        return [(self.nets[0], 4.24, 54.63, "metal1"), (self.nets[1], 0.70, 54.65, "metal1")]

    def draw(self, block, x, y):
        block.pcell("rppd", self.params, x + 4.74, y + 54.355, rot=2)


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


class NpnGrid:
    """the bias pair, 2 on va and 16 on vr, common centroid in 3 x 6 inside a ring of dummies"""

    COLUMNS, ROWS = 8, 5
    PITCH_X, PITCH_Y = 6.7, 7.11

    def __init__(self):
        self.width = self.COLUMNS * self.PITCH_X
        self.bottom, self.top = 0.0, self.ROWS * self.PITCH_Y
        self.well = self.feol = False
        self.role = {}
        for row in range(1, 4):
            for column in range(1, 7):
                self.role[column, row] = "va" if row == 2 and column in (3, 4) else "vr"

    def centre(self, column, row):
        return 3.35 + column * self.PITCH_X, 3.33 + row * self.PITCH_Y

    def stubs(self):
        top = self.top - 0.5
        return [("va", self.centre(3, 0)[0] - 0.6, top, "metal3"), ("va", self.centre(4, 0)[0] - 0.6, top, "metal3"),
                ("vr", self.width - 1.0, top, "metal3"), ("vss", 1.0, top, "metal3")]

    def draw(self, block, x, y):
        for row in range(self.ROWS):
            for column in range(self.COLUMNS):
                cx, cy = self.centre(column, row)
                cx, cy = cx + x, cy + y
                block.pcell("npn13G2", {"Nx": 1}, cx, cy)

                # collector to base on both sides of the emitter, 0.25 from its M1 (M1.e: 0.22
                # beside the 0.7 um emitter over its 1.56 um run)
                block.box("metal1", cx - 0.925, cy - 1.26, cx - 0.6, cy + 1.25)
                block.box("metal1", cx + 0.6, cy - 1.26, cx + 0.925, cy + 1.25)
                net = self.role.get((column, row))
                if net is None:
                    block.box("metal1", cx - 0.975, cy - 1.26, cx + 0.975, cy + 1.25)
                else:
                    side = -0.6 if net == "va" else 0.6
                    block.via1(cx + side, cy + 1.13)
                    block.box("metal2", cx + side - 0.3, cy + 1.03, cx + side + 0.3, cy + 1.33)
                    block.via2(cx + side, cy + 1.13)

            # emitters, and every terminal of the dummies, on one Metal2 bus a row
            cy = y + self.centre(0, row)[1]
            block.box("metal2", x + 0.75, cy - 0.3, x + self.width - 0.75, cy + 0.3)
            block.via2(x + 1.0, cy)

        # vss riser at the left, vr collected below the core and brought up at the right
        first_row_y = y + self.centre(0, 0)[1]
        block.box("metal3", x + 0.85, first_row_y - 0.15, x + 1.15, y + self.top)
        bar_y = y + 1.0
        block.box("metal3", x + self.centre(1, 0)[0] + 0.45, bar_y - 0.15, x + self.width - 0.85, bar_y + 0.15)
        block.box("metal3", x + self.width - 1.15, bar_y - 0.15, x + self.width - 0.85, y + self.top)
        for column in range(1, 7):
            cx = x + self.centre(column, 0)[0]
            top_vr = max(row for (c, row), net in self.role.items() if c == column and net == "vr")
            block.box("metal3", cx + 0.45, bar_y - 0.15, cx + 0.75, y + self.centre(0, top_vr)[1] + 1.28)
            if column in (3, 4):
                block.box("metal3", cx - 0.75, y + self.centre(0, 2)[1] + 0.98, cx - 0.45, y + self.top)


# BLOCK

class Block:
    def __init__(self, layout, name, ports):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.ports = ports
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def via1(self, x, y):
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def pcell(self, name, params, x, y, rot=0):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            device = self.layout.create_cell(name, "SG13_dev", params)
            # KLayout only prints a PCell's exception and goes on with an empty cell
            if device is None or device.bbox().empty():
                raise RuntimeError(f"SG13_dev {name} {params} drew nothing")

            # a static copy under this block's name, so that the macro can hold every leaf
            index = self.layout.convert_cell_to_static(device.cell_index())
            count = sum(1 for other in self.variants if other[0] == name)
            self.layout.cell(index).name = f"{self.cell.name}_{name}_{count}"
            self.variants[key] = index
        self.cell.insert(db.DCellInstArray(self.variants[key], db.DTrans(rot, False, x, y)))

    def label(self, net, x, y):
        self.box("metal3.pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.cell.shapes(self.layout.layer(*LAYERS["metal3.text"])).insert(db.DText(net, db.DTrans(x, y)))

    def build(self, rows):
        """Place rows bottom up, each with a channel of Metal2 tracks above it, and join
        tracks of one net in different channels by Metal3 spines at the left."""
        channels = []
        y, previous_well = 0.0, None
        for elements in rows:
            gaps = [0.0] + [self.spacing(a, b) for a, b in zip(elements, elements[1:])]
            xs, x = [], 0.0
            for element, gap in zip(elements, gaps):
                x += gap
                xs.append(x)
                x += element.width

            wells = {element.well for element in elements if element.well}
            if len(wells) > 1:
                raise RuntimeError(f"{self.cell.name}: one row holds the wells {sorted(wells)}")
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
        spine_x = {net: -1.5 - SPINE_PITCH * n for n, net in enumerate(spines)}
        missing = set(self.ports) - set(spines)
        if missing:
            raise RuntimeError(f"{self.cell.name}: ports without a net in the drawing: {sorted(missing)}")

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
            self.box("metal3", x - 0.15, min(ys) - 0.3, x + 0.15, max(ys) + 0.3)
            if net in self.ports:
                self.label(net, x, max(ys))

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
        self.box("thickox", left, bottom, right, top)
        if well:
            self.box("nwell", left, bottom, right, top)


# CELLS

def pmos(w, l, left, gate, right, bulk="vdda", tap=False):
    return Mos("pmosHV", w, l, left, gate, right, bulk, tap)


def nmos(w, l, left, gate, right, tap=False):
    return Mos("nmosHV", w, l, left, gate, right, tap=tap)


def bias(layout):
    block = Block(layout, "wastro_bias", ["vdda", "vss", "vbp", "vbpc", "va", "vb"])
    vdda_dummy = pmos(2, 8, "vdda", "vdda", "vdda")
    cascode_dummy = pmos(2, 2, "vdda", "vdda", "vdda")
    block.build([
        [Tap("ptap1", "vss"), NpnGrid(), Tap("ptap1", "vss"), Resistor(1, 52.56, 3, "vb", "vr")],
        [Tap("ntap1", "vdda"), vdda_dummy, pmos(2, 8, "vdda", "vbp", "pa"), pmos(2, 8, "pb", "vbp", "vdda"),
         vdda_dummy, Tap("ntap1", "vdda")],
        [Tap("ntap1", "vdda"), cascode_dummy, pmos(2, 2, "pa", "vbpc", "va"), pmos(2, 2, "vb", "vbpc", "pb"),
         cascode_dummy, Tap("ntap1", "vdda"), Capacitor(12, "vbp", "vdda")],
    ])
    return block


def opamp(layout):
    block = Block(layout, "wastro_opamp", ["vdda", "vss", "inp", "inn", "out", "vbp", "vbpc"])
    input_dummy = pmos(40, 4, "tail", "tail", "tail", bulk="tail")
    block.build([
        [Tap("ntap1", "tail", 40), input_dummy, pmos(40, 4, "foldl", "inp", "tail", bulk="tail"),
         pmos(40, 4, "tail", "inn", "foldr", bulk="tail"), input_dummy, Tap("ntap1", "tail", 40)],
        [Tap("ptap1", "vss"), nmos(1, 16, "vbn", "vbn", "vss"), Tap("ptap1", "vss"),
         nmos(3.5, 16, "foldl", "vbn", "vss"), nmos(3.5, 16, "vss", "vbn", "foldr"), Tap("ptap1", "vss"),
         nmos(1, 16, "vbpc", "vbn", "vss"), Tap("ptap1", "vss"), nmos(1, 16, "bpls", "vbn", "vss"),
         Tap("ptap1", "vss")],
        [Tap("ptap1", "vss"), nmos(2, 2, "mirror", "vbnc", "foldl"), nmos(2, 2, "foldr", "vbnc", "out"),
         nmos(1, 4, "vbpl", "vbnc", "bpls"), Tap("ptap1", "vss"),
         nmos(0.5, 40, "vbnc", "vbnc", "vss", tap=True), Tap("ptap1", "vss")],
        [Tap("ntap1", "vdda"), pmos(1, 8, "loadl", "mirror", "vdda"), pmos(1, 8, "vdda", "mirror", "loadr"),
         Tap("ntap1", "vdda"), pmos(3, 8, "tailp", "vbp", "vdda"), pmos(0.5, 8, "vbn", "vbp", "vdda"),
         Tap("ntap1", "vdda"), pmos(0.5, 8, "vbnc", "vbp", "vdda"), Tap("ntap1", "vdda"),
         pmos(0.5, 16, "bpcu", "bpcu", "vdda"), Tap("ntap1", "vdda"), pmos(0.5, 17, "vbpl", "vbpl", "vdda"),
         Tap("ntap1", "vdda")],
        [Tap("ntap1", "vdda"), pmos(4, 1, "mirror", "vbpl", "loadl"), pmos(4, 1, "loadr", "vbpl", "out"),
         pmos(3, 2, "tail", "vbpc", "tailp"), Tap("ntap1", "vdda")],
        [Tap("ntap1", "bpcu"), pmos(2, 1, "vbpc", "vbpc", "bpcu", bulk="bpcu")],
    ])
    return block


def startup(layout):
    block = Block(layout, "wastro_startup", ["vdda", "vss", "vbp"])
    chain = ["vdda", "weak1", "weak2", "weak3", "weak4", "weak5", "kick"]
    rows = [
        [Tap("ptap1", "vss"), nmos(1, 4, "sense", "sense", "vss"), nmos(3, 4, "kick", "sense", "vss"),
         nmos(0.5, 10, "vbp", "kick", "vss"), Tap("ptap1", "vss")],
        [Tap("ntap1", "vdda"), pmos(0.35, 14, "sense", "vbp", "vdda"), Tap("ntap1", "vdda"),
         Capacitor(5, "vdda", "kick")],
    ]
    for n in range(6):
        rows.append([pmos(0.35, 100, chain[n], "vss", chain[n + 1], tap=True)])
    block.build(rows)
    return block


# OUTPUT

def write_png(paths, png):
    import klayout.lay as lay

    sheet = db.Layout()
    top = sheet.create_cell("wastro_loop")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = sheet.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 10.0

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
    parser = argparse.ArgumentParser(description="Draw wastro_opamp, wastro_bias and wastro_startup.")
    parser.add_argument("folder")
    parser.add_argument("--png")
    args = parser.parse_args()

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    blocks = [opamp(layout), bias(layout), startup(layout)]

    os.makedirs(args.folder, exist_ok=True)
    paths = []
    for block in blocks:
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.clear_cells()
        options.add_cell(block.cell.cell_index())
        path = os.path.join(args.folder, block.cell.name + ".gds")
        layout.write(path, options)
        paths.append(path)

    if args.png:
        write_png(paths, args.png)


if __name__ == "__main__":
    main()
