#!/usr/bin/env python3
"""wastro_array drawn as one common-centroid array on the kit's PCells."""

import argparse
import os
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PY = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KLAYOUT_PY, os.path.join(KLAYOUT_PY, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

CELL = "wastro_array"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
CUT, CUT_PITCH, ENCLOSE = 0.19, 0.41, 0.06
GRID = 0.01

# FLOORPLAN
# in um, x to the right and y up
#
#     y 58..97   unit sources: 14 columns of sg13_hv_pmos in one n-well ring.
#                Columns 1..6 hold half a of units 0..5 and columns 7..12 half b of units 5..0,
#                each half w = 1u (LVS adds the parallel halves to w = 2u); columns 0 and 13 are dummies.
#                From the top: MU (l = 8u), the cas band, MC (l = 2u), the unit band, the uxb band,
#                MSX, MSY, the ux band. The bands hold one M2 track a unit.
#     y 0..57    left: 6 x 6 npn13G2 (Nx = 1), the 4 x 4 core of sides X and Y
#                      X Y Y X / Y X X Y / Y X X Y / X Y Y X (rows top to bottom)
#                      in a ring of 20 dummies, closed in by ptap strips;
#                right: the rsil strips D X Y Y X X Y Y X D (each side 4 x l = 43.925u in series);
#                above both, the rppd row D X Y D; one outer ptap ring round all of it.
#
# Nets on metal: collectors and bases (xd, yd) M1 up to one M3 track of each side in every core row,
# then an M4 line for each side, which xd follows to its rppd and yd leaves for M5; the emitters (e)
# M2 row strips, M4 columns, one M4 bar that leaves the block at its bottom edge; x and y M3 lines
# from the switches down to the rsil strips 8 and 7.

# sides of the 4 x 4 core, row 1 at the bottom
CORE = {4: "XYYX", 3: "YXXY", 2: "YXXY", 1: "XYYX"}


class Drawing:
    """Boxes, vias, labels and PCell instances in the top cell, in um."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.cells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def place(self, pcell, params, x, y, rotation=0, mirror=False):
        """One instance of a kit PCell. Each set of parameters is made once, one at a time."""
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(pcell, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"the kit has no PCell {pcell} in SG13_dev")

            # a static copy under a name of its own, so that the macro can hold every leaf
            index = self.layout.convert_cell_to_static(cell.cell_index())
            count = sum(1 for other in self.cells if other[0] == pcell)
            self.layout.cell(index).name = f"{CELL}_{pcell}_{count}"
            self.layout.delete_cell(cell.cell_index())
            self.cells[key] = self.layout.cell(index)
        self.top.insert(db.DCellInstArray(self.cells[key].cell_index(), db.DCplxTrans(1, rotation, mirror, x, y)))

    def via(self, lower, x, y, nx=1, ny=1, pad=(0.0, 0.0)):
        """nx by ny cuts from Metal<lower> to Metal<lower+1>, centred at (x, y), with a pad on both metals."""
        wx, wy = nx * CUT + (nx - 1) * (CUT_PITCH - CUT), ny * CUT + (ny - 1) * (CUT_PITCH - CUT)
        for i in range(nx):
            for j in range(ny):
                cx, cy = x - wx / 2 + CUT / 2 + i * CUT_PITCH, y - wy / 2 + CUT / 2 + j * CUT_PITCH
                self.box(VIAS[lower - 1], cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
        px, py = max(wx + 2 * ENCLOSE, pad[0]), max(wy + 2 * ENCLOSE, pad[1])
        for metal in (lower, lower + 1):
            self.box(METALS[metal - 1], x - px / 2, y - py / 2, x + px / 2, y + py / 2)

    def stack(self, lower, upper, x, y, nx=2, ny=1, pad=(0.0, 0.0)):
        for metal in range(lower, upper):
            self.via(metal, x, y, nx, ny, pad)

    def label(self, metal, text, x, y, half=0.15):
        """A port: its name and a pin shape on the metal's pin layer, over drawn metal."""
        number = LAYERS[METALS[metal - 1]][0]
        x, y = round(x / GRID) * GRID, round(y / GRID) * GRID
        pin = self.layout.layer(number, 2)
        self.top.shapes(pin).insert(db.DBox(x - half, y - half, x + half, y + half))
        self.top.shapes(pin).insert(db.DText(text, x, y))


# ---------------------------------------------------------------------------------------------
# BIPOLAR CORE
# npn13G2 (Nx = 1) pins, about the PCell's origin: C bar M1 (-0.925, 1.01; 0.925, 1.25),
# B bar M1 (-0.975, -1.26; 0.975, -1.02), E M1 (-0.35, -0.785; 0.35, 0.77) with Via1 to
# E M2 (-0.925, -0.785; 0.925, 0.77). Its Activ ring reaches (-3.15, -3.13; 3.15, 3.58).
BX, BY = 5.0, 5.0          # centre of the dummy in column 0, row 0
PX, PY = 7.0, 7.6          # pitch
X_TRACK = (1.55, 2.05)     # M3 track of side X above each core row's centres
Y_TRACK = (2.35, 2.85)     # M3 track of side Y
XV = 39.0                  # M4 line of xd (over dummy column 5)
YV = 41.0                  # M4 line of yd
RING = {"left": 0.35, "bottom": 0.37, "middle": 43.65, "top_bipolar": 47.08}
RING_W = 1.0


def centre(col, row):
    return BX + PX * col, BY + PY * row


def draw_bipolar(d):
    for col in range(6):
        for row in range(6):
            cx, cy = centre(col, row)
            d.place("npn13G2", {"Nx": 1}, cx, cy)
            core = 1 <= col <= 4 and 1 <= row <= 4
            if not core:
                # dummy: C, B and E joined on M1 (E reaches M2 through the PCell's own Via1)
                d.box("Metal1", cx - 0.35, cy + 0.7, cx + 0.35, cy + 1.1)
                d.box("Metal1", cx - 0.35, cy - 1.1, cx + 0.35, cy - 0.7)
                continue
            side = CORE[row][col - 1]
            # diode connection: C to B on both sides of the emitter, 0.25 from its M1 (M1.e: 0.22
            # beside the 0.7 um emitter over its 1.56 um run)
            d.box("Metal1", cx + 0.6, cy - 1.26, cx + 0.95, cy + 1.25)
            d.box("Metal1", cx - 0.95, cy - 1.26, cx - 0.6, cy + 1.25)
            # collector riser to this side's M3 track
            lo, hi = X_TRACK if side == "X" else Y_TRACK
            d.box("Metal1", cx - 0.925, cy + 1.01, cx + 0.925, cy + hi)
            d.stack(1, 3, cx, cy + (lo + hi) / 2, nx=2, ny=1, pad=(1.0, hi - lo))
            # emitter: Via2 and Via3 to the M4 column of e
            d.stack(2, 4, cx, cy, nx=2, ny=2, pad=(1.0, 1.0))

    # pSD: the npn rings lie 0.3 apart in x and 0.5 from the ptap ring, under pSD.b (0.31), so fill the gaps
    for col in range(5):
        for row in range(6):
            cx, cy = centre(col, row)
            d.box("pSD", cx + 3.3, cy - 3.33, cx + PX - 3.3, cy + 3.78)
    (x_lo, y_lo), (x_hi, y_hi) = centre(0, 0), centre(5, 5)
    x_lo, y_lo, x_hi, y_hi = x_lo - 3.35, y_lo - 3.33, x_hi + 3.35, y_hi + 3.78
    inner = (RING["left"] + RING_W, RING["bottom"] + RING_W, RING["middle"], RING["top_bipolar"])
    d.box("pSD", inner[0] - 0.05, inner[1] - 0.05, x_lo + 0.05, inner[3] + 0.05)
    d.box("pSD", x_hi - 0.05, inner[1] - 0.05, inner[2] + 0.05, inner[3] + 0.05)
    d.box("pSD", inner[0] - 0.05, inner[1] - 0.05, inner[2] + 0.05, y_lo + 0.05)
    d.box("pSD", inner[0] - 0.05, y_hi - 0.05, inner[2] + 0.05, inner[3] + 0.05)

    # emitters of each core row on one M2 strip
    for row in range(1, 5):
        cy = centre(0, row)[1]
        d.box("Metal2", centre(1, 0)[0] - 0.925, cy - 0.6, centre(4, 0)[0] + 0.925, cy + 0.6)
    # e: an M4 column over each core column, one M4 bar in dummy row 0, and a stub out of the block
    for col in range(1, 5):
        cx = centre(col, 0)[0]
        d.box("Metal4", cx - 0.7, centre(0, 0)[1] - 0.7, cx + 0.7, centre(0, 4)[1] + 0.5)
    ebar = (centre(1, 0)[0] - 0.7, BY - 0.7, centre(4, 0)[0] + 0.7, BY + 0.7)
    d.box("Metal4", *ebar)
    emid = (centre(2, 0)[0] + centre(3, 0)[0]) / 2
    d.box("Metal4", emid - 1.5, -1.0, emid + 1.5, BY)
    d.label(4, "e", emid, -0.7)

    # side tracks (M3) in every core row, to the M4 lines xd and yd
    for row in range(1, 5):
        cy = centre(0, row)[1]
        x0 = centre(1, 0)[0] - 0.5
        d.box("Metal3", x0, cy + X_TRACK[0], XV + 0.4, cy + X_TRACK[1])
        d.box("Metal3", x0, cy + Y_TRACK[0], YV + 0.4, cy + Y_TRACK[1])
        d.via(3, XV, cy + sum(X_TRACK) / 2, nx=2, ny=1, pad=(0.8, X_TRACK[1] - X_TRACK[0]))
        d.via(3, YV, cy + sum(Y_TRACK) / 2, nx=2, ny=1, pad=(0.8, Y_TRACK[1] - Y_TRACK[0]))

    # dummies: an M2 ring through their emitters, tied to the ptap ring at its four corners
    lo, hi = centre(0, 0), centre(5, 5)
    for y in (lo[1], hi[1]):
        d.box("Metal2", lo[0] - 0.6, y - 0.6, hi[0] + 0.6, y + 0.6)
    for x in (lo[0], hi[0]):
        d.box("Metal2", x - 0.6, lo[1] - 0.6, x + 0.6, hi[1] + 0.6)
    left_tap = RING["left"] + RING_W / 2
    right_tap = RING["middle"] + RING_W / 2
    for y in (lo[1], hi[1]):
        d.box("Metal2", left_tap, y - 0.3, lo[0], y + 0.3)
        d.via(1, left_tap, y, nx=1, ny=2)
        d.box("Metal2", hi[0], y - 0.3, right_tap, y + 0.3)
        d.via(1, right_tap, y, nx=1, ny=2)


# ---------------------------------------------------------------------------------------------
# RESISTORS
# rsil strips (w = 0.5u, l = 43.925u, four in series a side): body (0, 0; 0.5, l) about the origin,
# M1 heads (0.02, -0.33; 0.48, -0.07) and (0.02, l + 0.07; 0.48, l + 0.33).
RSIL_L = 43.925
RX0, RPITCH, RY0 = 45.5, 2.0, 2.4
STRIPS = "DXYYXXYYXD"
# rppd (w = 4u, l = 5.22u): heads (0.02, -0.43; 3.98, -0.13) and (0.02, l + 0.13; 3.98, l + 0.43).
RPPD_L = 5.22
RPY = 49.4
RPPD_X = {"D0": 40.5, "X": 46.0, "Y": 51.5, "D1": 57.0}
RING_RIGHT = 68.0
RING_TOP = 56.0


def strip_x(k):
    return RX0 + RPITCH * k


def head(k, end):
    """M1 head of strip k, end 'b' or 't': (x0, y0, x1, y1)."""
    x = strip_x(k)
    if end == "b":
        return x + 0.02, RY0 - 0.33, x + 0.48, RY0 - 0.07
    return x + 0.02, RY0 + RSIL_L + 0.07, x + 0.48, RY0 + RSIL_L + 0.33


def head_centre(k, end):
    x0, y0, x1, y1 = head(k, end)
    return (x0 + x1) / 2, (y0 + y1) / 2


def link(d, metal, a, b, end):
    """Joins the heads of strips a and b at one end, on M1 or (over other heads) on M2."""
    (xa, ya), (xb, yb) = head_centre(a, end), head_centre(b, end)
    if metal == 1:
        d.box("Metal1", xa - 0.23, ya - 0.13, xb + 0.23, ya + 0.13)
        return
    for x in (xa, xb):
        d.via(1, x, ya, nx=1, ny=1, pad=(0.46, 0.26))
    d.box("Metal2", xa - 0.2, ya - 0.2, xb + 0.2, ya + 0.2)


def draw_resistors(d):
    for k, side in enumerate(STRIPS):
        d.place("rsil", {"w": "0.5u", "l": f"{RSIL_L}u"}, strip_x(k), RY0)
    # X: x = 8t, 8b-5b, 5t-4t, 4b-1b, 1t = xm.   Y: y = 7t, 7b-6b, 6t-3t, 3b-2b, 2t = ym.
    link(d, 1, 6, 7, "b")
    link(d, 2, 5, 8, "b")
    link(d, 1, 4, 5, "t")
    link(d, 2, 3, 6, "t")
    link(d, 1, 2, 3, "b")
    link(d, 2, 1, 4, "b")
    # dummy strips: both heads on the ptap ring
    for k, ring_x in ((0, RING["middle"] + RING_W - 0.1), (9, RING_RIGHT + 0.1)):
        for end in "bt":
            x0, y0, x1, y1 = head(k, end)
            d.box("Metal1", min(x0, ring_x), y0, max(x1, ring_x), y1)

    for name, x in RPPD_X.items():
        d.place("rppd", {"w": "4u", "l": f"{RPPD_L}u"}, x, RPY)
    bottom = lambda x: (x + 0.02, RPY - 0.43, x + 3.98, RPY - 0.13)  # noqa: E731
    top = lambda x: (x + 0.02, RPY + RPPD_L + 0.13, x + 3.98, RPY + RPPD_L + 0.43)  # noqa: E731
    # dummy rppd: the top head up to the ring, the bottom head by a strap on the outer side
    for name, strap in (("D0", (RPPD_X["D0"] - 0.7, RPPD_X["D0"] - 0.3)), ("D1", (RPPD_X["D1"] + 4.3, RPPD_X["D1"] + 4.7))):
        b, t = bottom(RPPD_X[name]), top(RPPD_X[name])
        d.box("Metal1", t[0], t[1], t[2], RING_TOP + 0.1)
        d.box("Metal1", min(b[0], strap[0]), b[1], max(b[2], strap[1]), b[3])
        d.box("Metal1", strap[0], b[1], strap[1], RING_TOP + 0.1)

    # xm: strip 1 top head straight up to the bottom head of rppd X
    x0, y0, x1, y1 = head(1, "t")
    d.box("Metal1", x0, y0, x1, bottom(RPPD_X["X"])[3])
    d.label(1, "xm", (x0 + x1) / 2, (y1 + RPY - 0.43) / 2)
    # ym: strip 2 top head up, right under rppd X, and up to the bottom head of rppd Y
    x0, y0, x1, y1 = head(2, "t")
    jog = (y1 + 0.5, y1 + 0.85)
    yx = RPPD_X["Y"] + 0.6
    d.box("Metal1", x0, y0, x1, jog[1])
    d.box("Metal1", x0, jog[0], yx + 0.3, jog[1])
    d.box("Metal1", yx - 0.3, jog[0], yx + 0.3, bottom(RPPD_X["Y"])[3])
    d.label(1, "ym", yx, (jog[0] + jog[1]) / 2)

    # xd: rppd X top head up to M4, left to the M4 line of xd, down over the X tracks
    ty = (top(0)[1] + top(0)[3]) / 2
    xs = RPPD_X["X"] + 1.0
    d.stack(1, 4, xs, ty, nx=2, ny=1, pad=(0.8, 0.3))
    d.box("Metal4", XV - 0.4, ty - 0.3, xs + 0.4, ty + 0.3)
    lowest = centre(0, 1)[1] + X_TRACK[0]
    d.box("Metal4", XV - 0.4, lowest, XV + 0.4, ty + 0.3)
    # yd: rppd Y top head up to M5, left and down to the M4 line of yd above the highest Y track
    ys = RPPD_X["Y"] + 1.0
    d.stack(1, 5, ys, ty, nx=2, ny=1, pad=(0.8, 0.3))
    d.box("Metal5", YV - 0.4, ty - 0.3, ys + 0.4, ty + 0.3)
    high = centre(0, 4)[1] + Y_TRACK[1] + 0.6
    d.box("Metal5", YV - 0.4, high - 0.4, YV + 0.4, ty + 0.3)
    d.via(4, YV, high, nx=1, ny=2, pad=(0.8, 0.8))
    d.box("Metal4", YV - 0.4, centre(0, 1)[1] + Y_TRACK[0], YV + 0.4, high + 0.4)


def draw_ptap_rings(d):
    """Substrate ties: an outer ptap ring round everything below the sources, and two inner strips
    that close a ring round the npn array. Each strip's M1 is drawn over its whole Activ, so that
    abutting strips join on M1 too."""
    left, bottom, middle = RING["left"], RING["bottom"], RING["middle"]
    top_b, w, right = RING["top_bipolar"], RING_W, RING_RIGHT
    strips = [
        (left, bottom, right + w, bottom + w),                      # bottom
        (left, bottom + w, left + w, RING_TOP),                     # left
        (right, bottom + w, right + w, RING_TOP),                   # right
        (left, RING_TOP, right + w, RING_TOP + w),                  # top
        (middle, bottom + w, middle + w, top_b),                    # between the npn array and the rsil strips
        (left + w, top_b, middle + w, top_b + w),                   # above the npn array
    ]
    for x0, y0, x1, y1 in strips:
        d.place("ptap1", {"w": f"{round(x1 - x0, 3)}u", "l": f"{round(y1 - y0, 3)}u"}, x0, y0)
        d.box("Metal1", x0, y0, x1, y1)
    d.label(1, "vss", left + w / 2, bottom + w / 2)


# ---------------------------------------------------------------------------------------------
# UNIT SOURCES
# pmosHV (R0): Activ (0, 0; l + 0.68, w), gate (0.34, -0.18; 0.34 + l, w + 0.18), S/D M1 strips at
# x 0.07..0.23 and l + 0.45..l + 0.61 over the whole width. Rotated by 90 degrees and moved by
# (tx, ty): Activ x tx - w..tx, y ty..ty + l + 0.68, S/D strips across the bottom and the top.
PCOL = 2.2
XC0 = 33.0                  # centre of column 0
COLUMNS = 14
TRACK_W, TRACK_PITCH = 0.3, 0.6
Y_NTAP_BOTTOM = 58.4
Y_UX = 60.4                 # centre of the first track of the ux band
Y_MSY, Y_MSX = 64.6, 66.4   # bottom of the switch Activ
Y_UXB = 68.9
Y_UNIT = 73.0
Y_MC = 77.2                 # bottom of the MC Activ
Y_CAS = 80.9
Y_MU = 85.0
Y_VDDA = (94.0, 95.87)
Y_NTAP_TOP = 94.9


def column_x(k):
    return XC0 + PCOL * k


def unit_of(k):
    """The unit whose half sits in column k, or None for a dummy column."""
    if 1 <= k <= 6:
        return k - 1
    if 7 <= k <= 12:
        return 12 - k
    return None


def track_y(base, unit):
    return base + TRACK_PITCH * unit


def rotated(d, k, l, ty, dummy):
    """A rotated pmosHV (w = 1u) in column k with its gate contact on the side away from the ring;
    returns the gate's centre y."""
    xc = column_x(k)
    d.place("pmosHV", {"w": "1u", "l": f"{l}u", "ng": "1"}, xc + 0.5, ty, rotation=90)
    gc = ty + 0.34 + l / 2
    s = -1 if k != COLUMNS - 1 else 1   # the right dummy has its contact on the right
    edge = xc + 0.5 * s
    d.box("GatPoly", edge, gc - 0.2, edge + 0.4 * s, gc + 0.2)
    d.box("Cont", edge + 0.17 * s, gc - 0.08, edge + 0.33 * s, gc + 0.08)
    d.box("Metal1", edge + 0.1 * s, gc - 0.25, edge + 0.4 * s, gc + 0.25)
    if dummy:
        d.box("Metal1", xc - 0.9 if s < 0 else xc - 0.5, ty, xc + 0.5 if s < 0 else xc + 0.9, ty + l + 0.68)
    return gc


def switch(d, k, sy, up, dummy):
    """An unrotated pmosHV (w = 1u, l = 0.5u) centred in column k, its gate contact up or down."""
    sx = column_x(k) - 0.59
    d.place("pmosHV", {"w": "1u", "l": "0.5u", "ng": "1"}, sx, sy)
    if up:
        d.box("GatPoly", sx + 0.34, sy + 1.0, sx + 0.84, sy + 1.42)
        d.box("Cont", sx + 0.51, sy + 1.17, sx + 0.67, sy + 1.33)
        d.box("Metal1", sx + 0.44, sy + 1.12, sx + 0.74, sy + 1.5)
    else:
        d.box("GatPoly", sx + 0.34, sy - 0.42, sx + 0.84, sy)
        d.box("Cont", sx + 0.51, sy - 0.33, sx + 0.67, sy - 0.17)
        d.box("Metal1", sx + 0.44, sy - 0.5, sx + 0.74, sy - 0.12)
    if dummy:
        d.box("Metal1", sx, sy if up else sy - 0.5, sx + 1.18, sy + 1.5 if up else sy + 1.0)
    return sx


def draw_sources(d):
    left, right = column_x(0), column_x(COLUMNS - 1)
    label_x = left - 3.4
    for k in range(COLUMNS):
        xc = column_x(k)
        unit = unit_of(k)
        dummy = unit is None
        g_mu = rotated(d, k, 8, Y_MU, dummy)
        g_mc = rotated(d, k, 2, Y_MC, dummy)
        sx_x = switch(d, k, Y_MSX, True, dummy)
        switch(d, k, Y_MSY, False, dummy)
        # MU source (top strip) to the vdda bus
        d.box("Metal1", xc - 0.5, Y_MU + 8.45, xc + 0.5, Y_VDDA[0] + 0.1)
        if dummy:
            # dummies sit on vdda: their M1 joins the ring's strap
            strap = (left - 2.8, left - 0.9) if k == 0 else (right + 0.9, right + 2.8)
            for y0, y1 in ((Y_MU, Y_MU + 8.68), (Y_MC, Y_MC + 2.68), (Y_MSX, Y_MSX + 1.5), (Y_MSY - 0.5, Y_MSY + 1.0)):
                d.box("Metal1", min(strap[0], xc), y0, max(strap[1], xc), y1)
            continue
        # gates of MU and MC to the vbu and vbuc lines
        d.via(1, xc - 0.75, g_mu, pad=(0.3, 0.5))
        d.via(1, xc - 0.75, g_mc, pad=(0.3, 0.5))
        # cas: MU drain (bottom strip) down to the MC source (top strip), and to this unit's cas track
        d.box("Metal1", xc - 0.15, Y_MC + 2.45, xc + 0.15, Y_MU + 0.23)
        d.via(1, xc, track_y(Y_CAS, unit), pad=(0.3, 0.31))
        # unit: MC drain (bottom strip) down along the switches' sources, and to this unit's unit track
        ux0, ux1 = xc - 0.69, xc - 0.40   # 0.25 from the gate riser (M1.e)
        d.box("Metal1", ux0, Y_MSY, ux1, Y_MC + 0.23)
        d.box("Metal1", ux0, Y_MC + 0.07, xc + 0.5, Y_MC + 0.23)
        d.via(1, (ux0 + ux1) / 2, track_y(Y_UNIT, unit), pad=(0.33, 0.31))
        # MSX gate up to its uxb track, MSY gate down to its ux track
        d.box("Metal1", xc - 0.15, Y_MSX + 1.12, xc + 0.15, track_y(Y_UXB, unit) + 0.2)
        d.via(1, xc, track_y(Y_UXB, unit), pad=(0.3, 0.31))
        d.box("Metal1", xc - 0.15, track_y(Y_UX, unit) - 0.2, xc + 0.15, Y_MSY - 0.12)
        d.via(1, xc, track_y(Y_UX, unit), pad=(0.3, 0.31))
        # drains: MSX to the x line, MSY to the y line (M3)
        for sy in (Y_MSX, Y_MSY):
            d.box("Metal1", sx_x + 0.95, sy + 0.15, sx_x + 1.45, sy + 0.85)
            d.stack(1, 3, sx_x + 1.2, sy + 0.5, nx=1, ny=2, pad=(0.5, 0.7))

    # bands: one M2 track a unit; ux and uxb run out to the left edge for their labels
    for unit in range(6):
        a, b = column_x(unit + 1), column_x(12 - unit)
        for base in (Y_CAS, Y_UNIT):
            y = track_y(base, unit)
            d.box("Metal2", a - 0.8, y - TRACK_W / 2, b + 0.3, y + TRACK_W / 2)
        for base, name in ((Y_UXB, "uxb"), (Y_UX, "ux")):
            y = track_y(base, unit)
            d.box("Metal2", label_x - 0.3, y - TRACK_W / 2, b + 0.3, y + TRACK_W / 2)
            d.label(2, f"{name}{unit}", label_x, y, half=0.1)
    # vbu and vbuc
    for ty, l, name in ((Y_MU, 8, "vbu"), (Y_MC, 2, "vbuc")):
        gc = ty + 0.34 + l / 2
        d.box("Metal2", label_x - 0.3, gc - 0.25, column_x(12) - 0.5, gc + 0.25)
        d.label(2, name, label_x, gc)
    # x and y lines, down to the rsil strips 8 (x) and 7 (y)
    for sy, k, name in ((Y_MSX, 8, "x"), (Y_MSY, 7, "y")):
        hx, hy = head_centre(k, "t")
        y0, y1 = sy + 0.15, sy + 0.85
        d.box("Metal3", column_x(1) - 0.2, y0, hx + 0.4, y1)
        d.box("Metal3", hx - 0.4, hy - 0.2, hx + 0.4, y1)
        d.stack(1, 3, hx, hy, nx=1, ny=1, pad=(0.46, 0.4))
        d.label(3, name, hx, (y0 + y1) / 2)

    # vdda: the bus over the MU sources, an ntap ring under an M1 ring
    d.box("Metal1", left - 2.8, Y_VDDA[0], right + 2.8, Y_VDDA[1])
    x_in, x_out = left - 2.9, right + 2.9
    for x0, y0, x1, y1 in ((x_in, Y_NTAP_BOTTOM, x_out, Y_NTAP_BOTTOM + 1),
                           (x_in, Y_NTAP_BOTTOM + 1, x_in + 1, Y_NTAP_TOP),
                           (x_out - 1, Y_NTAP_BOTTOM + 1, x_out, Y_NTAP_TOP),
                           (x_in, Y_NTAP_TOP, x_out, Y_NTAP_TOP + 1)):
        d.place("ntap1", {"w": f"{round(x1 - x0, 3)}u", "l": f"{round(y1 - y0, 3)}u"}, x0, y0)
    for x0, x1 in ((x_in + 0.08, left - 0.9), (right + 0.9, x_out - 0.08)):
        d.box("Metal1", x0, Y_NTAP_BOTTOM + 0.03, x1, Y_NTAP_TOP + 0.97)
    d.box("Metal1", x_in + 0.08, Y_NTAP_BOTTOM + 0.03, x_out - 0.08, Y_NTAP_BOTTOM + 0.97)
    d.label(1, "vdda", x_in + 0.5, Y_NTAP_TOP + 0.5)
    # one n-well, one thick-oxide region, and pSD over each row of devices and their gate contacts
    d.box("NWell", x_in - 0.62, Y_NTAP_BOTTOM - 0.62, x_out + 0.62, Y_NTAP_TOP + 1.62)
    d.box("ThickGateOx", x_in - 0.62, Y_NTAP_BOTTOM - 0.62, x_out + 0.62, Y_NTAP_TOP + 1.62)
    for y0, y1 in ((Y_MU - 0.18, Y_MU + 8.86), (Y_MC - 0.18, Y_MC + 2.86), (Y_MSY - 0.6, Y_MSX + 1.6)):
        d.box("pSD", left - 1.1, y0, right + 1.1, y1)


# ---------------------------------------------------------------------------------------------
def write_png(gds, png, width=800):
    """A picture of the cell, width pixels wide, drawn by KLayout with the kit's layer properties."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    bbox = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = round(width * bbox.height() / bbox.width())
    view.save_image_with_options(png, width, height, 0, 1, 0, bbox, False)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("outdir")
    parser.add_argument("--png", help="also write a picture of the cell to this path")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(CELL)
    d = Drawing(layout, top)
    draw_bipolar(d)
    draw_resistors(d)
    draw_ptap_rings(d)
    draw_sources(d)

    os.makedirs(args.outdir, exist_ok=True)
    gds = os.path.join(args.outdir, f"{CELL}.gds")
    layout.write(gds)
    print(f"wrote {gds}")
    if args.png:
        os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
        write_png(gds, args.png)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
