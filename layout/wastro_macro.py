import argparse
import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

CELL = "wastro"
LOGIC_GDS = "build/flow/results/ihp-sg13g2/wastro_logic/base/6_final.gds"

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}   # 6 is TopMetal1
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}                # 5 is TopVia1
PIN, TEXT = 2, 25
SPACE = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21, 5: 0.21, 6: 1.64}
GUARD = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.25, 5: 0.25, 6: 1.64}   # wide lines need 0.24 (Mn.e)

# FLOORPLAN
# x to the right and y up from the macro's lower left corner, in um
#
#   top left    logic, its inputs and state outputs pinned on the top edge, and a fan of 27
#               columns right of it for the lines to the level shifters
#   top right   the 20 trim shifters in one abutted row, seg0..seg14 and bin0..bin4 in the DAC's
#               pin order, their lines from the logic above them
#   under logic the vddd detector and the 7 DEM shifters in a row of their own, their jog tracks
#               under the row; then the op-amp and the bias core (both mirrored, pins facing right)
#   middle      trim DAC under the trim shifters, a jog channel between them; the DEM lines and
#               the loop's spines down a channel between the op-amp and the DAC
#   bottom      chopper, array, start-up; vbe, vbe5 and vss_sense leave at the bottom edge
#   right edge  TopMetal1 trunks of vss, vdda and vddd, over the DAC's right edge
#
# Metal4 runs only vertically and Metal5 only horizontally, so two nets meet only at a via that
# the script places. Metal3 and below are used only for stubs at the leaves' pins.

WIRE = 0.3          # signal strap width on Metal3 to Metal5
PITCH = 0.6         # signal track pitch
STRAP = 2.0         # supply straps on Metal4 and Metal5
TRUNK = 3.0         # TopMetal1 supply trunks
SHIFTER_WIDTH = 10.34
SHIFTER_HEIGHT = 19.34
LOGIC_SIZE = (96.0, 95.76)

DEM_SHIFTERS = ["ux0", "ux1", "ux2", "ux3", "ux4", "ux5", "sx"]
TRIM_SHIFTERS = [f"seg{index}" for index in range(15)] + [f"bin{index}" for index in range(5)]
SHIFTERS = DEM_SHIFTERS + TRIM_SHIFTERS
# shifter outputs (out, outb) and the logic line at its input; unit_x[0] and side_x arrive inverted
SHIFTER_NETS = {"ux0": ("uxb0", "ux0", "unit_x0_n"), "sx": ("sxb", "sx", "side_x_n")}
SHIFTER_NETS.update({f"ux{index}": (f"ux{index}", f"uxb{index}", f"unit_x[{index}]") for index in range(1, 6)})
SHIFTER_NETS.update({f"seg{index}": (f"seg{index}", f"segb{index}", f"seg[{index}]") for index in range(15)})
SHIFTER_NETS.update({f"bin{index}": (f"bin{index}", f"binb{index}", f"bin[{index}]") for index in range(5)})

# macro pins on the top edge, from the logic's own pins; the reference names them without brackets
LOGIC_PINS = {"clk": "clk", "rst_n": "rst_n", "step": "step", "first": "first"}
LOGIC_PINS.update({f"trim[{index}]": f"trim{index}" for index in range(9)})
LOGIC_PINS.update({f"state[{index}]": f"state{index}" for index in range(3)})

TOP_TRACKS = 1.0 + 20 * PITCH        # logic lines above the trim row
JOG_TRACKS = 1.5 + 40 * PITCH        # trim lines between the trim row and the DAC
DEM_TRACKS = 1.0 + 7 * PITCH         # logic lines between the logic and the DEM row
SHIFTER_X = 96.0 + 1.0 + 27 * PITCH + 1.0
CHANNEL_X = 127.3                    # DEM columns, then the spines of vbp and vbpc
DETECTOR_HEIGHT = 30.1
TRUNK_X = {"vss": 0.0, "vdda": TRUNK + 2.0, "vddd": 2 * (TRUNK + 2.0)}   # from the trunk zone's left edge


def grid(value):
    return round(value / 0.005) * 0.005


# MACRO DRAWING

class Macro:
    """The macro's top cell: placed leaves, straps by net, pins"""

    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell(CELL)
        self.shapes = {}      # (metal, net) -> Region of the straps drawn here
        self.landings = {}    # (metal, net) -> Region of leaf shapes that a strap may touch
        self.leaves = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    # leaves

    def read_leaf(self, path):
        """Copy a leaf with its own cell tree; stop where a cell name is taken by other content."""
        source = db.Layout()
        source.read(path)
        tops = source.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"{path} has {len(tops)} top cells")
        for cell in source.each_cell():
            if self.layout.has_cell(cell.name):
                raise SystemExit(f"{path}: cell {cell.name} exists already; two leaves would share it")
        target = self.layout.create_cell(tops[0].name)
        target.copy_tree(tops[0])
        for cell in self.layout.each_cell():
            if "$" in cell.name:
                raise SystemExit(f"{path}: copying made the renamed cell {cell.name}")
        pins = {}
        for metal, (layer, _) in METAL.items():
            for datatype in (PIN, TEXT):
                index = source.find_layer(layer, datatype)
                if index is None:
                    continue
                for shape in tops[0].shapes(index).each():
                    if shape.is_text():
                        pins.setdefault(shape.text_string, (metal, shape.text_dpos))
        self.leaves[tops[0].name] = (target, pins)
        return target

    def place(self, name, x, y, mirror=False):
        cell, pins = self.leaves[name]
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return Placed(self, cell, pins, trans)

    # straps

    def add(self, metal, net, box, layer=None):
        box = db.DBox(grid(box.left), grid(box.bottom), grid(box.right), grid(box.top))
        self.cell.shapes(self.layer(layer or METAL[metal])).insert(box)
        if layer is None:
            self.shapes.setdefault((metal, net), db.Region()).insert(box.to_itype(self.layout.dbu))

    def hline(self, net, metal, x1, x2, y, width=WIRE):
        self.add(metal, net, db.DBox(min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2))

    def vline(self, net, metal, x, y1, y2, width=WIRE):
        self.add(metal, net, db.DBox(x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2))

    def via(self, net, lower, x, y):
        if lower == 5:
            cut, pads = 0.42, (0.62, 1.26)
        else:
            cut, pads = 0.19, (0.29, 0.29)
        self.add(None, net, db.DBox(x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2), layer=VIA[lower])
        for metal, pad in zip((lower, lower + 1), pads):
            self.add(metal, net, db.DBox(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2))

    def stack(self, net, x, y, low, high):
        for lower in range(low, high):
            self.via(net, lower, x, y)

        # a pad between two cuts needs the metals' minimum area (0.144 um2)
        for metal in range(low + 1, min(high, 6)):
            self.add(metal, net, db.DBox(x - 0.25, y - 0.145, x + 0.25, y + 0.145))

    def route(self, net, points, first=4):
        """Alternating vertical (Metal4) and horizontal (Metal5) runs through the points, with vias"""
        metal = first
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if metal == 4:
                if abs(x1 - x2) > 1e-6:
                    raise SystemExit(f"{net}: Metal4 run from {x1, y1} to {x2, y2} is not vertical")
                self.vline(net, 4, x1, y1, y2)
            else:
                if abs(y1 - y2) > 1e-6:
                    raise SystemExit(f"{net}: Metal5 run from {x1, y1} to {x2, y2} is not horizontal")
                self.hline(net, 5, x1, x2, y1)
            metal = 9 - metal
        for x, y in points[1:-1]:
            self.via(net, 4, x, y)

    def land(self, net, metal, point):
        """Declare the leaf shape under point as this net's, so that straps may touch it"""
        x, y = point
        probe = db.Region(db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(self.layout.dbu))
        found = self.leaf_region(metal).interacting(probe)
        if found.is_empty():
            raise SystemExit(f"{net}: no leaf shape on metal {metal} at {x:.3f}, {y:.3f}")
        self.landings.setdefault((metal, net), db.Region()).insert(found)

    def leaf_region(self, metal):
        if not hasattr(self, "_leaf_regions"):
            self._leaf_regions = {}
        if metal not in self._leaf_regions:
            region = db.Region()
            for instance in self.cell.each_inst():
                child = db.Region(instance.cell.begin_shapes_rec(self.layer(METAL[metal])))
                region.insert(child.transformed(instance.cplx_trans))
            self._leaf_regions[metal] = region.merged()
        return self._leaf_regions[metal]

    def label(self, net, metal, x, y, half=0.15, box=None):
        box = box or db.DBox(x - half, y - half, x + half, y + half)
        self.add(None, net, box, layer=(METAL[metal][0], PIN))
        self.cell.shapes(self.layer((METAL[metal][0], TEXT))).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    # check

    def check(self):
        """Stop on straps of two nets that touch or come closer than the guard space, and on straps
        that touch or crowd a leaf shape other than the pins they land on."""
        faults = []
        dbu = self.layout.dbu
        for metal in sorted({metal for metal, _ in self.shapes}):
            nets = {net: region.merged() for (level, net), region in self.shapes.items() if level == metal}
            guard = round(GUARD[metal] / dbu)
            leaves = self.leaf_region(metal)
            names = sorted(nets)
            for index, net in enumerate(names):
                for other in names[index + 1:]:
                    near = nets[net].sized(guard // 2 + 1) & nets[other].sized(guard // 2 + 1)
                    if not near.is_empty():
                        faults.append(f"metal {metal}: {net} and {other} near {near.bbox().to_dtype(dbu)}")
                own = self.landings.get((metal, net), db.Region())
                foreign = leaves - own.sized(1)
                near = nets[net].sized(round(SPACE[metal] / dbu) - 1) & foreign
                if not near.is_empty():
                    faults.append(f"metal {metal}: {net} crowds a leaf shape near {near.bbox().to_dtype(dbu)}")
        if faults:
            raise SystemExit("strap check failed:\n  " + "\n  ".join(faults[:40]))


class Placed:
    def __init__(self, macro, cell, pins, trans):
        self.macro, self.cell, self.pins, self.trans = macro, cell, pins, trans
        self.box = cell.dbbox().transformed(trans)

    def pin(self, name, dx=0.0, dy=0.0):
        """A pin's label point, moved by (dx, dy) in the leaf's own frame, and its metal"""
        metal, point = self.pins[name]
        moved = self.trans * db.DPoint(point.x + dx, point.y + dy)
        return metal, (grid(moved.x), grid(moved.y))

    def at(self, x, y):
        moved = self.trans * db.DPoint(x, y)
        return grid(moved.x), grid(moved.y)


# PLACEMENT

def floorplan():
    """Leaf origins and the macro's size. The left column (bias core up to the logic) sets the
    height, and the DAC with the trunks over its right edge the width."""
    bias_y = 0.3 - 0.59                               # the bias core's box starts 0.59 above its origin
    opamp_y = bias_y + 92.295 + 1.0
    band_y = opamp_y + 109.62 + 1.0                   # detector and DEM row
    logic_y = band_y + DETECTOR_HEIGHT + DEM_TRACKS
    height = grid(logic_y + LOGIC_SIZE[1])

    bottom = 10.0                                     # rppd and the vss strap under the array
    dac_y = bottom + 96.52 + 6.3                      # gap for the unit-bias jogs and the array's vdda
    row_y = dac_y + 157.66 + JOG_TRACKS
    if row_y + SHIFTER_HEIGHT + TOP_TRACKS > height:
        raise SystemExit("the right-hand column is taller than the left")

    dac_x = CHANNEL_X + 14 * PITCH + 2 * PITCH + 1.2
    trunks = grid(dac_x + 217.38 - 13.0)
    array_x = dac_x + 2.7
    return {
        "height": height, "width": trunks + 2 * (TRUNK + 2.0) + TRUNK + 1.0, "trunks": trunks,
        "logic": (0.0, logic_y), "detector": (0.2, band_y),
        "dem_row": (53.9, band_y + DETECTOR_HEIGHT - SHIFTER_HEIGHT),
        "opamp": (99.42, opamp_y), "bias": (114.82, bias_y),
        "row": (SHIFTER_X, row_y), "dac": (dac_x, dac_y),
        "array": (array_x, bottom), "chopper": (array_x - 6.9, 1.0), "startup": (array_x + 86.2, bottom),
        "spines": {"vbp": CHANNEL_X + 14 * PITCH + 0.3, "vbpc": CHANNEL_X + 15 * PITCH + 0.3},
    }


# NETS BETWEEN BLOCKS

def logic_lines(macro, logic, shifters, plan):
    """Logic outputs on its right edge, out along Metal3 to a fan column, then up over the trim row
    or down under the logic to the DEM row on Metal5, and down onto each shifter's input"""
    _, logic_y = plan["logic"]
    columns = iter(97.3 + index * PITCH for index in range(27))
    above = iter(plan["height"] - TOP_TRACKS + 0.8 + index * PITCH for index in range(20))
    below = iter(logic_y - 0.8 - index * PITCH for index in range(7))
    lines = sorted(SHIFTERS, key=lambda name: logic.pin(SHIFTER_NETS[name][2])[1][1])
    for name in lines:
        net = SHIFTER_NETS[name][2]
        metal, (x, y) = logic.pin(net)
        if metal != 3:
            raise SystemExit(f"logic pin {net} is on metal {metal}; the fan expects the right edge on Metal3")
        column = next(columns)
        track = next(below) if name in DEM_SHIFTERS else next(above)
        macro.land(net, 3, (x, y))
        macro.hline(net, 3, x, column, y)
        macro.stack(net, column, y, 3, 4)
        _, (in_x, in_y) = shifters[name].pin("in", dy=-0.3)
        macro.route(net, [(column, y), (column, track), (in_x, track), (in_x, in_y)])
        macro.land(net, 3, (in_x, in_y))
        macro.stack(net, in_x, in_y, 3, 4)


def dem_lines(macro, shifters, array, chopper, plan):
    """Unit and side lines: down from the DEM shifters, along a jog track to a column between the
    op-amp and the DAC, down the column and across to the array's bands or the chopper's gates"""
    _, row_y = plan["dem_row"]
    targets = {}
    for unit in range(6):
        targets[f"ux{unit}"] = (array, f"ux{unit}")
        targets[f"uxb{unit}"] = (array, f"uxb{unit}")
    targets["sx"] = (chopper, "sx")
    targets["sxb"] = (chopper, "sxb")
    gate_track = {"sxb": 33.0, "sx": 34.2}

    index = 0
    for name in DEM_SHIFTERS:
        shifter = shifters[name]
        for pin, net in zip(("out", "outb"), SHIFTER_NETS[name][:2]):
            _, (x, y) = shifter.pin(pin, dy=0.3)
            jog = row_y - 1.0 - index * PITCH
            column = CHANNEL_X + index * PITCH
            index += 1
            macro.land(net, 3, (x, y))
            macro.stack(net, x, y, 3, 4)
            placed, target = targets[net]
            metal, (tx, ty) = placed.pin(target)
            if placed is array:
                tx = grid(tx)
                points = [(x, y), (x, jog), (column, jog), (column, ty), (tx, ty)]
                macro.route(net, points)
                macro.land(net, metal, (tx, ty))
                macro.stack(net, tx, ty, metal, 5)
            else:
                track = gate_track[net]
                points = [(x, y), (x, jog), (column, jog), (column, track), (tx, track), (tx, ty)]
                macro.route(net, points)
                macro.land(net, metal, (tx, ty))
                macro.stack(net, tx, ty, metal, 4)


def trim_lines(macro, shifters, dac, plan):
    """Trim lines straight down from their shifters, along a jog track, down onto the DAC's pins"""
    _, row_y = plan["row"]
    nets = []
    for name in TRIM_SHIFTERS:
        for pin, net in zip(("out", "outb"), SHIFTER_NETS[name][:2]):
            nets.append((net, shifters[name].pin(pin, dy=0.3)[1]))
    for index, (net, (x, y)) in enumerate(track_order(nets, dac)):
        jog = row_y - 1.0 - index * PITCH
        metal, (tx, ty) = dac.pin(net)
        ty = grid(ty - 0.3)
        macro.land(net, 3, (x, y))
        macro.stack(net, x, y, 3, 4)
        macro.route(net, [(x, y), (x, jog), (tx, jog), (tx, ty)])
        macro.land(net, metal, (tx, ty))
        macro.stack(net, tx, ty, metal, 4)


def track_order(nets, dac):
    """Nets in the order of their jog tracks, top down. A net whose drop onto the DAC lies under
    another net's run down from its shifter must take a lower track than that net."""
    drops = {net: dac.pin(net)[1][0] for net, _ in nets}
    after = {net: set() for net, _ in nets}
    for net, (x, _) in nets:
        for other, drop in drops.items():
            if other != net and abs(drop - x) < 2 * PITCH:
                after[net].add(other)
    order, placed = [], set()
    while len(order) < len(nets):
        ready = [item for item in nets if item[0] not in placed
                 and all(net in placed for net in before(after, item[0]))]
        if not ready:
            raise SystemExit("the trim lines' jog tracks cannot be ordered")
        order.append(ready[0])
        placed.add(ready[0][0])
    return order


def before(after, net):
    return [other for other, later in after.items() if net in later]


def detector_lines(macro, shifters, detector):
    """hold and the detector's supplies from the rails of the first shifter, which every shifter
    shares by abutment"""
    first = shifters[SHIFTERS[0]]
    rails = {"hold": (3.0, 4.75, 12.0), "vdda": (4.0, 0.54, 24.0), "vss": (5.0, 15.3, 20.0),
             "vddd": (6.0, 18.8, 16.79)}
    for net, (rail_x, rail_y, pin_y) in rails.items():
        x, y = first.at(rail_x, rail_y)
        macro.land(net, 2, (x, y))
        macro.stack(net, x, y, 2, 4)
        metal, (px, _) = detector.pin(net)
        _, (_, py) = detector.pin(net, dy=pin_y - detector.pins[net][1].y)
        macro.route(net, [(x, y), (x, py), (px, py)])
        macro.land(net, metal, (px, py))
        macro.stack(net, px, py, metal, 5)


def dem_row_rails(macro, shifters):
    """The DEM row's rails from the trim row's, by Metal4 runs down the channel beside the op-amp"""
    source, target = shifters[TRIM_SHIFTERS[1]], shifters[DEM_SHIFTERS[-1]]
    for net, rail_x, rail_y in (("hold", 3.0, 4.75), ("vdda", 4.0, 0.54), ("vss", 5.0, 15.3), ("vddd", 6.0, 18.8)):
        top, end = source.at(rail_x, rail_y), target.at(rail_x, rail_y)
        for point in (top, end):
            macro.land(net, 2, point)
        macro.stack(net, *top, 2, 4)
        macro.stack(net, *end, 2, 5)
        macro.route(net, [top, (top[0], end[1]), end])


def loop_lines(macro, opamp, bias, startup, dac, plan):
    """vbp and vbpc from the DAC's inputs over to two spines between the op-amp and the DAC, with a
    branch to each pin on them; va and vb between bias core and op-amp"""
    spine = plan["spines"]
    for net in spine:
        metal, (x, y) = dac.pin(net)
        macro.land(net, metal, (x, y))
        macro.stack(net, x, y, metal, 5)
        macro.hline(net, 5, x, spine[net], y)
        macro.via(net, 4, spine[net], y)
    branches = {
        "vbp": [(opamp, "vbp", None), (opamp, "out", 170.0), (bias, "vbp", 85.0), (startup, "vbp", 30.0)],
        "vbpc": [(opamp, "vbpc", 198.0), (bias, "vbpc", None)],
    }
    for net, ends in branches.items():
        _, (_, top) = dac.pin(net)
        lowest = top
        for placed, pin, level in ends:
            metal, (px, py) = placed.pin(pin)
            if level is not None:
                py = level
            macro.land(net, metal, (px, py))
            macro.stack(net, px, py, metal, 5)
            macro.hline(net, 5, px, spine[net], py)
            macro.via(net, 4, spine[net], py)
            lowest = min(lowest, py)
        macro.vline(net, 4, spine[net], lowest, top)

    for net, opamp_pin, level in (("va", "inn", 88.0), ("vb", "inp", 89.0)):
        metal, (bx, _) = bias.pin(net)
        _, (_, by) = bias.pin(net, dy=level - bias.pins[net][1].y) if False else (None, (None, level))
        macro.land(net, metal, (bx, by))
        macro.stack(net, bx, by, metal, 4)
        metal, (ox, oy) = opamp.pin(opamp_pin)
        macro.route(net, [(bx, by), (bx, oy), (ox, oy)])
        macro.land(net, metal, (ox, oy))
        macro.stack(net, ox, oy, metal, 5)


def unit_bias(macro, dac, array):
    """vbu and vbuc down over the DAC, across the gap under it and down onto the array's gate bands"""
    for net, start_y, gap_y, column in (("vbu", 245.0, 110.5, 40.0), ("vbuc", 230.0, 109.3, 50.0)):
        metal, (x, _) = dac.pin(net)
        macro.land(net, metal, (x, start_y))
        macro.stack(net, x, start_y, metal, 4)
        _, (ax, ay) = array.pin(net)
        ax = grid(array.at(column, 0)[0])
        macro.route(net, [(x, start_y), (x, gap_y), (ax, gap_y), (ax, ay)])
        macro.land(net, 2, (ax, ay))
        macro.stack(net, ax, ay, 2, 4)


def taps(macro, array, chopper):
    """The array's four taps to the chopper's inputs, over the array's resistors"""
    sources = {"xm": (47.75, 47.81), "ym": (52.1, 47.33), "x": (61.75, 50.0), "y": (59.75, 50.0)}
    tracks = {"xm": 24.0, "x": 25.2, "ym": 26.4, "y": 27.6}
    for net, (sx, sy) in sources.items():
        x, y = array.at(sx, sy)
        metal = 1 if net in ("xm", "ym") else 3
        macro.land(net, metal, (x, y))
        macro.stack(net, x, y, metal, 4)
        _, (cx, cy) = chopper.pin(net)
        track = tracks[net]
        macro.route(net, [(x, y), (x, track), (cx, track), (cx, cy)])
        macro.land(net, 3, (cx, cy))
        macro.stack(net, cx, cy, 3, 4)


# SUPPLIES

def trunk_x(plan, net):
    return plan["trunks"] + TRUNK_X[net] + TRUNK / 2


def feed(macro, plan, net, x, y, metal, top=5):
    """A leaf's supply pin up to Metal5 and along it to the net's TopMetal1 trunk"""
    macro.land(net, metal, (x, y))
    macro.stack(net, x, y, metal, 5)
    end = trunk_x(plan, net)
    macro.hline(net, 5, x, end, y, width=1.0)
    macro.via(net, 5, end, y)


def rise_and_feed(macro, plan, net, leaf, level, width):
    """A leaf's supply pin up a Metal4 run to level and along Metal5 to the net's trunk"""
    metal, (x, y) = leaf.pin(net)
    macro.land(net, metal, (x, y))
    macro.stack(net, x, y, metal, 4)
    macro.vline(net, 4, x, y, level)
    macro.via(net, 4, x, level)
    macro.hline(net, 5, x, trunk_x(plan, net), level, width=width)
    macro.via(net, 5, trunk_x(plan, net), level)


def to_bottom(macro, net, x, y, metal, strap_y):
    """A leaf's vss pin down a Metal4 run onto the bottom vss strap"""
    macro.land(net, metal, (x, y))
    macro.stack(net, x, y, metal, 4)
    macro.vline(net, 4, x, y, strap_y)
    macro.via(net, 4, x, strap_y)


def supplies(macro, plan, placed, shifters):
    width, height = plan["width"], plan["height"]
    strap_y = 4.0
    macro.hline("vss", 5, 2.0, trunk_x(plan, "vss"), strap_y, width=STRAP)
    macro.via("vss", 5, trunk_x(plan, "vss"), strap_y)

    # TopMetal1 trunks on the right edge, pinned at the top edge
    _, row_y = plan["row"]
    for net in ("vss", "vdda", "vddd"):
        x = trunk_x(plan, net)
        low = row_y if net == "vddd" else 0.0
        macro.add(6, net, db.DBox(x - TRUNK / 2, low, x + TRUNK / 2, height))
        macro.label(net, 6, x, height - 1.0, half=0.8)

    # leaves' own pins
    opamp, bias, dac = placed["opamp"], placed["bias"], placed["dac"]
    array, chopper, startup = placed["array"], placed["chopper"], placed["startup"]
    for leaf, net, level in ((opamp, "vdda", 185.0), (opamp, "vss", 155.0), (bias, "vdda", 67.0),
                             (dac, "vdda", 250.0), (dac, "vss", 235.0), (startup, "vdda", 60.0)):
        metal, (x, _) = leaf.pin(net)
        feed(macro, plan, net, x, level, metal)
    metal, (x, y) = bias.pin("vss")
    to_bottom(macro, "vss", x, y, metal, strap_y)
    metal, (x, _) = startup.pin("vss")
    to_bottom(macro, "vss", x, 20.0, metal, strap_y)
    metal, (x, y) = chopper.pin("vss")
    to_bottom(macro, "vss", x, y, metal, strap_y)
    metal, (x, y) = array.pin("vss")
    to_bottom(macro, "vss", x, y, metal, strap_y)

    # the emitters' node meets vss here, and only here
    x, y = array.at(22.5, 0.0)
    to_bottom(macro, "vss", x, y, 4, strap_y)

    rise_and_feed(macro, plan, "vdda", chopper, 36.0, 1.0)
    rise_and_feed(macro, plan, "vdda", array, 107.6, 0.6)

    # shifter rails, joined at the row's right end
    last = shifters[SHIFTERS[-1]]
    for net, rail_y, reach in (("vdda", 0.54, 1.1), ("vss", 15.3, 2.1), ("vddd", 18.8, 3.1)):
        x0, y = last.at(SHIFTER_WIDTH, rail_y)
        x = x0 + reach
        macro.hline(net, 2, x0 - 0.3, x + 0.2, y, width=0.6)
        macro.land(net, 2, (x0 - 0.2, y))
        macro.stack(net, x, y, 2, 5)
        macro.hline(net, 5, x, trunk_x(plan, net), y, width=0.6)
        macro.via(net, 5, trunk_x(plan, net), y)


def logic_supplies(macro, logic, plan):
    """The logic's own TopMetal2 stripes (VDD outer, VSS inner) carried over to the trunks"""
    for net, (low, high), left in (("vddd", (87.1, 92.1), 94.0), ("vss", (80.1, 85.1), 87.0)):
        x0, y0 = logic.at(left, low)
        _, y1 = logic.at(left, high)
        end = trunk_x(plan, net)
        macro.cell.shapes(macro.layer((134, 0))).insert(db.DBox(x0, y0, end + TRUNK / 2, y1))
        for offset in (-0.7, 0.7):
            x, y = end, (y0 + y1) / 2 + offset * 2
            macro.cell.shapes(macro.layer((133, 0))).insert(db.DBox(x - 0.45, y - 0.45, x + 0.45, y + 0.45))


def sense(macro, array):
    """vss_sense through about 1 kOhm of rppd from the emitters' node"""
    x, y = array.at(13.0, -4.0)
    trans = db.DTrans(db.DTrans.R90, db.DVector(x + 4.03, y))
    cell = macro.layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "3.6u"})
    if cell is None or cell.bbox().empty():
        raise SystemExit("SG13_dev rppd drew nothing")
    index = macro.layout.convert_cell_to_static(cell.cell_index())
    macro.layout.cell(index).name = f"{CELL}_rppd_0"
    macro.layout.delete_cell(cell.cell_index())
    macro.cell.insert(db.DCellInstArray(index, trans))
    macro._leaf_regions = {}
    head_e = (grid(x + 4.03 + 0.28), grid(y + 0.5))       # the head at the PCell's y = -0.28
    head_s = (grid(x + 4.03 - 3.88), grid(y + 0.5))       # the head at y = 3.88
    return head_e, head_s


# PINS

def top_pins(macro, logic, height):
    """The logic's own top-edge pins, named as the macro's"""
    for inner, outer in LOGIC_PINS.items():
        metal, (x, y) = logic.pin(inner)
        macro.label(outer, metal, x, y, box=db.DBox(x - 0.1, height - 0.72, x + 0.1, height))


def bottom_pins(macro, chopper, sense_head):
    """vbe and vbe5 straight down from the chopper, vss_sense from its resistor"""
    for net in ("vbe", "vbe5"):
        metal, (x, y) = chopper.pin(net, dy=-0.3)
        macro.land(net, metal, (x, y + 0.1))
        macro.vline(net, 3, x, 0.15, y + 0.3)
        macro.label(net, 3, x, 0.15)
    x, y = sense_head
    macro.land("vss_sense", 1, (x, y))
    macro.stack("vss_sense", x, y, 1, 3)
    macro.vline("vss_sense", 3, x, 0.15, y)
    macro.label("vss_sense", 3, x, 0.15)


def draw(layout, gds_folder):
    macro = Macro(layout)
    plan = floorplan()
    for name in ("wastro_opamp", "wastro_bias", "wastro_startup", "wastro_trim_dac", "wastro_array",
                 "wastro_chopper", "wastro_level_shifter", "wastro_vddd_detect"):
        macro.read_leaf(os.path.join(gds_folder, f"{name}.gds"))
    macro.read_leaf(LOGIC_GDS)

    placed = {
        "logic": macro.place("wastro_logic", *plan["logic"]),
        "detector": macro.place("wastro_vddd_detect", *plan["detector"]),
        "opamp": macro.place("wastro_opamp", *plan["opamp"], mirror=True),
        "bias": macro.place("wastro_bias", *plan["bias"], mirror=True),
        "dac": macro.place("wastro_trim_dac", *plan["dac"]),
        "array": macro.place("wastro_array", *plan["array"]),
        "chopper": macro.place("wastro_chopper", *plan["chopper"]),
        "startup": macro.place("wastro_startup", *plan["startup"]),
    }
    shifters = {}
    for row, names in (("dem_row", DEM_SHIFTERS), ("row", TRIM_SHIFTERS)):
        row_x, row_y = plan[row]
        for index, name in enumerate(names):
            shifters[name] = macro.place("wastro_level_shifter", row_x + index * SHIFTER_WIDTH, row_y)

    logic_lines(macro, placed["logic"], shifters, plan)
    dem_lines(macro, shifters, placed["array"], placed["chopper"], plan)
    trim_lines(macro, shifters, placed["dac"], plan)
    detector_lines(macro, shifters, placed["detector"])
    dem_row_rails(macro, shifters)
    loop_lines(macro, placed["opamp"], placed["bias"], placed["startup"], placed["dac"], plan)
    unit_bias(macro, placed["dac"], placed["array"])
    taps(macro, placed["array"], placed["chopper"])
    supplies(macro, plan, placed, shifters)
    logic_supplies(macro, placed["logic"], plan)
    top_pins(macro, placed["logic"], plan["height"])
    head_e, head_s = sense(macro, placed["array"])
    macro.land("vss", 1, head_e)
    macro.stack("vss", *head_e, 1, 4)
    macro.vline("vss", 4, head_e[0], head_e[1], 4.0)
    macro.via("vss", 4, head_e[0], 4.0)
    bottom_pins(macro, placed["chopper"], head_s)
    macro.check()
    return macro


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
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)


def main():
    parser = argparse.ArgumentParser(description="Assemble the WASTRO macro from its leaves.")
    parser.add_argument("folder", help="folder of the leaves' GDS, where the macro is written")
    parser.add_argument("--png")
    args = parser.parse_args()

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    macro = draw(layout, args.folder)

    gds = os.path.join(args.folder, f"{CELL}.gds")
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(gds, options)
    # the boundary that the LEF abstract takes
    plan = floorplan()
    with open(os.path.join(args.folder, f"{CELL}.size"), "w") as size:
        size.write(f"{plan['width']:g} {plan['height']:g}\n")
    box = macro.cell.dbbox()
    if box.left < 0 or box.bottom < 0 or box.right > plan["width"] or box.top > plan["height"]:
        raise SystemExit(f"the macro's shapes {box} leave its boundary")
    print(f"wrote {gds}: {plan['width']:g} x {plan['height']:g} um, {plan['width'] * plan['height']:.0f} um2")
    if args.png:
        write_png(gds, args.png)


if __name__ == "__main__":
    main()
