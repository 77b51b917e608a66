import argparse
import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

CELL = "wastro_chopper"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "thickox": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal1.pin": (8, 2), "metal1.text": (8, 25), "metal2.pin": (10, 2), "metal2.text": (10, 25),
    "metal3.pin": (30, 2), "metal3.text": (30, 25),
}

# FLOORPLAN
# x to the right from the centre line, y up from the bottom edge, in um
#
#     y 8.4..9.4   ptap strip; x, xm, y, ym and the gate lines reach the top edge on Metal3
#     y 7.0..8.0   gate tracks on Metal2: sx below, sxb above
#     y 4.8..6.0   row A, the vbe switches: MX1 left, MY1 right
#     y 2.0..3.2   row B, the vbe5 switches: MX5 left, MY5 right
#     y 0..1.0     ptap strip; vbe and vbe5 leave at the bottom edge on Metal3
#
# The right half is the mirror image of the left, so MX1 and MY1 (and MX5 and MY5) are drawn alike.
# Every switch is an nmosHV turned upright: its source strip faces the taps above and its drain strip
# the outputs below, and its gate contact sits on the outer side, where the gate lines run.

SWITCH = {"w": "2u", "l": "0.5u", "ng": "1"}
WIDTH, HEIGHT = 2.0, 1.18     # Activ of an upright switch
INNER = 1.2                   # Activ's inner edge from the centre line
ROW_A, ROW_B = 4.8, 2.0       # bottom of the Activ of each row
SOURCE_TOP, DRAIN_BOTTOM = 1.75, -0.55
TAP_X = {"A": 1.7, "B": 2.7}  # where each row's tap leaves its source pad, from the centre line
DROP_X = 0.5                  # vbe left of the centre line, vbe5 right of it
GATE_X = {"A": 4.3, "B": 4.9}
TRACK = {"sx": 7.2, "sxb": 7.8}
RING = (5.5, 6.5)             # ptap strips left and right
BOTTOM, TOP = (0.0, 1.0), (8.4, 9.4)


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

    def both(self, layer, x1, y1, x2, y2):
        """A box on the left and its mirror image on the right"""
        self.box(layer, x1, y1, x2, y2)
        self.box(layer, -x1, y1, -x2, y2)

    def via(self, lower, x, y, pad=(0.31, 0.31)):
        """One cut from metal<lower> to the metal above, with a pad on both"""
        self.box(f"via{lower}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (lower, lower + 1):
            self.box(f"metal{metal}", x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)

    def pcell(self, name, params, trans):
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
        self.cell.insert(db.DCellInstArray(self.variants[key], trans))

    def label(self, metal, net, x, y):
        x, y = round(x, 2), round(y, 2)
        self.box(f"metal{metal}.pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.cell.shapes(self.layout.layer(*LAYERS[f"metal{metal}.text"])).insert(db.DText(net, db.DTrans(x, y)))


# SWITCH ROWS

def switch_pair(d, row, y):
    """The two switches of a row, mirror images about the centre line, with their pads"""
    d.pcell("nmosHV", SWITCH, db.DTrans(db.DTrans.R90, db.DVector(-INNER, y)))
    d.pcell("nmosHV", SWITCH, db.DTrans(db.DTrans.M45, db.DVector(INNER, y)))
    outer = INNER + WIDTH

    # source and drain pads, beyond the Activ so that vias can land
    d.both("metal1", -outer, y + 0.95, -INNER, y + SOURCE_TOP)
    d.both("metal1", -outer, y + DRAIN_BOTTOM, -INNER, y + 0.23)

    # gate contact on the outer side, out to this row's gate line
    gate_y = y + 0.59
    d.both("poly", -outer - 0.6, y + 0.34, -outer, y + 0.84)
    d.both("cont", -outer - 0.5, gate_y - 0.08, -outer - 0.34, gate_y + 0.08)
    d.both("metal1", -GATE_X[row] - 0.155, gate_y - 0.15, -outer - 0.29, gate_y + 0.15)
    for x in (-GATE_X[row], GATE_X[row]):
        d.via(1, x, gate_y, pad=(0.4, 0.4))
        d.via(2, x, gate_y, pad=(0.4, 0.4))

    # taps: Metal3 up from the source pad
    tap_y = y + 1.45
    for x in (-TAP_X[row], TAP_X[row]):
        d.via(1, x, tap_y, pad=(0.31, 0.5))
        d.via(2, x, tap_y, pad=(0.31, 0.5))
        d.box("metal3", x - 0.15, tap_y, x + 0.15, TOP[1])

    # output strap on Metal2 under the row, from drain pad to drain pad
    strap_y = y - 0.25
    for x in (-INNER - 0.3, INNER + 0.3):
        d.via(1, x, strap_y, pad=(0.31, 0.3))
    d.box("metal2", -INNER - 0.455, strap_y - 0.15, INNER + 0.455, strap_y + 0.15)
    return strap_y, gate_y


def draw(layout):
    cell = layout.create_cell(CELL)
    d = Drawing(layout, cell)

    strap_a, gate_a = switch_pair(d, "A", ROW_A)
    strap_b, gate_b = switch_pair(d, "B", ROW_B)
    d.box("thickox", -GATE_X["A"] + 0.2, ROW_B - 0.6, GATE_X["A"] - 0.2, ROW_A + HEIGHT + 0.8)

    # outputs
    # Both drops start at the vbe strap and end at the bottom edge, so each crosses the other's strap
    # once and vbe and vbe5 carry the same length of Metal3.
    for x, strap, net in ((-DROP_X, strap_a, "vbe"), (DROP_X, strap_b, "vbe5")):
        d.box("metal3", x - 0.15, BOTTOM[0], x + 0.15, strap_a + 0.2)
        d.via(2, x, strap, pad=(0.3, 0.3))
        d.label(3, net, x, BOTTOM[0] + 0.3)

    # gate lines
    # MX1 (row A, left) and MY5 (row B, right) take sx, MX5 and MY1 take sxb. Each net goes up its
    # own Metal3 line on each side and crosses on its Metal2 track above the switches.
    lines = {"sx": ((-GATE_X["A"], gate_a), (GATE_X["B"], gate_b)),
             "sxb": ((-GATE_X["B"], gate_b), (GATE_X["A"], gate_a))}
    for net, ends in lines.items():
        track = TRACK[net]
        for x, y in ends:
            top = TOP[1] if abs(x) == GATE_X["B"] else track + 0.155
            d.box("metal3", x - 0.15, y, x + 0.15, top)
            d.via(2, x, track)
        (x0, _), (x1, _) = ends
        d.box("metal2", x0 - 0.155, track - 0.15, x1 + 0.155, track + 0.15)
        outer = next(x for x, _ in ends if abs(x) == GATE_X["B"])
        d.label(3, net, outer, TOP[1] - 0.3)

    # tap labels at the top edge
    for net, x in (("x", -TAP_X["A"]), ("y", TAP_X["A"]), ("xm", -TAP_X["B"]), ("ym", TAP_X["B"])):
        d.label(3, net, x, TOP[1] - 0.3)

    # ptap ring
    x0, x1 = RING
    strips = [(-x1, BOTTOM[0], x1, BOTTOM[1]), (-x1, TOP[0], x1, TOP[1]),
              (-x1, BOTTOM[1], -x0, TOP[0]), (x0, BOTTOM[1], x1, TOP[0])]
    for left, bottom, right, top in strips:
        d.pcell("ptap1", {"w": um(round(right - left, 3)), "l": um(round(top - bottom, 3))},
                db.DTrans(db.DVector(left, bottom)))
        d.box("metal1", left, bottom, right, top)
    d.label(1, "vss", -(x0 + x1) / 2, (BOTTOM[1] + TOP[0]) / 2)

    # vdda joins nothing in the schematic, so its pin sits on a pad of its own
    d.box("metal2", x0, TOP[0] + 0.1, x1, TOP[1] - 0.1)
    d.label(2, "vdda", (x0 + x1) / 2, (TOP[0] + TOP[1]) / 2)
    return cell


# OUTPUT

def write_png(gds, png, width=800):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.3")
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)


def main():
    parser = argparse.ArgumentParser(description="Draw wastro_chopper.")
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
