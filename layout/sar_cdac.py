import os
import sys

import pya

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

UNIT = 3.6
# C_b = (32 C_u + C_p) / 31 = (32 x 20.016 fF + 35.55 fF) / 31 = 21.81 fF, with C_p taken by
# `signoff extract signoff/sar_cdac.toml sar_cdac` from this array as drawn on 2026-12-25, once
# with the 3.675 um bridge and again with this one (both 35.55 fF). Of C_b, 0.57 fF is extracted
# wire between top_lsb and top_msb around the bridge, so the MIM is 21.24 fF.
C_B_FF = 21.81
BRIDGE_WIRE_FF = 0.57
BRIDGE = (3.71, 3.71)
BRIDGE_SHIFT = 2.0

PITCH = 5.4
STRAP = 1.64
TRACK = 0.28
TRACK_PITCH = 0.52
BUS = 0.4
BUS_PITCH = 0.8
SHIELD_OVERLAP = 0.5
# The ring columns stand 0.1 um further out, so that a vss strip of Metal5 fits between a ring
# dummy's plate, which is on a top plate, and the bottom plate of the unit beside it.
RING_GAP = 0.1
SHIELD = 0.22

METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
LABEL = 25

# rows from the bottom: reference, MSB, a row of vss dummies, LSB, vss dummies, MSB, reference
ROWS, COLUMNS = 14, 8
REFERENCE_ROWS, MSB_ROWS, LSB_ROWS, SEPARATION_ROWS = (0, 1, 12, 13), (2, 3, 10, 11), (5, 6, 7, 8), (4, 9)
BITS = ["b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bt"]

# Upper half of each sub-array; the lower half is the same turned about the centre. Each bit
# sits as much in the row beside the other group as in the row beside the vss dummies, so that
# the fringe from those rows loads every bit in proportion to its units.
PATTERNS = {
    11: ["b9", "b8", "b9", "b7", "b6", "b9", "b8", "b9"],
    10: ["b9", "b8", "b9", "b7", "b9", "b8", "b9", "b5"],
    8: ["b4", "b3", "b4", "b2", "b1", "b4", "b3", "b4"],
    7: ["b4", "b3", "b4", "b2", "b4", "b3", "b4", "bt"],
}
PARTNERS = {"b5": "spare", "bt": "b0"}
SPARE = (3, 0)


def bottoms():
    """{(row, column): bottom net} of the units of both sub-arrays and the spare place."""
    found = {}
    for row, pattern in PATTERNS.items():
        for column, net in enumerate(pattern):
            found[row, column] = net
            found[ROWS - 1 - row, COLUMNS - 1 - column] = PARTNERS.get(net, net)
    return found


def mim_ff(w, l):
    return 1.5 * w * l + 0.04 * 2 * (w + l)


def left(column):
    return column * PITCH - RING_GAP * (column < 0) + RING_GAP * (column >= COLUMNS)


def bottom(row):
    return row * PITCH


def middle(column):
    return left(column) + UNIT / 2


def centre(row):
    return bottom(row) + UNIT / 2


class Drawing:
    def __init__(self, layout, top):
        self.layout, self.top = layout, top

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(layer[0], LABEL)).insert(pya.DText(text, x, y))

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def via(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def strap(self, row, x1, x2):
        self.box(TOPMETAL1, x1, centre(row) - STRAP / 2, x2, centre(row) + STRAP / 2)

    def lane(self, column, row, metal5=True, topmetal1=True, via=True):
        """Join the plates of (row, column) and (row + 1, column) across the lane between them."""
        x, y = middle(column), bottom(row) + UNIT + (PITCH - UNIT) / 2
        if metal5:
            self.box(METAL5, x - 0.6, bottom(row) + 4.1, x + 0.6, bottom(row + 1) - 0.5)
        if topmetal1:
            self.box(TOPMETAL1, x - STRAP / 2, bottom(row) + 2.5, x + STRAP / 2, bottom(row + 1) + 1.1)
        if via:
            self.via(TOPVIA1, x, y, 0.42)

    def gap(self, row, column, via=True):
        """Join the Metal5 plates of (row, column) and (row, column + 1) under a strap."""
        x, y = (left(column) + UNIT + left(column + 1)) / 2, centre(row)
        self.box(METAL5, left(column) + 4.1, y - 0.6, left(column + 1) - 0.5, y + 0.6)
        if via:
            self.via(TOPVIA1, x, y, 0.42)


def build(path):
    assert abs(mim_ff(*BRIDGE) + BRIDGE_WIRE_FF - C_B_FF) < 0.05, f"a {BRIDGE} um bridge is no {C_B_FF} fF"
    assert bottoms()[SPARE] == "spare"
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sar_cdac")
    draw = Drawing(layout, top)

    # one PCell variant at a time
    unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
    bridge = layout.create_cell("cmim", "SG13_dev", {"w": f"{BRIDGE[0]}u", "l": f"{BRIDGE[1]}u"})

    # units, reference, dummy rows and ring
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            draw.place(unit, left(column), bottom(row))
    # the bridge outside the ring beside an MSB row, its Metal5 plate on top_msb
    bridge_left = left(COLUMNS + 1) + BRIDGE_SHIFT
    draw.place(bridge, bridge_left, bottom(3))

    units = bottoms()
    ring_right = left(COLUMNS) + 3.06
    msb_spine = (left(-1) - 0.6 - 3.0, left(-1) - 0.6 - 1.0)
    reference_spine = (msb_spine[0] - 4.0, msb_spine[0] - 2.0)

    # top-plate straps; MSB and reference rows end in ring dummies on their own top plate
    for row in REFERENCE_ROWS:
        draw.strap(row, reference_spine[0], ring_right)
    for row in MSB_ROWS:
        draw.strap(row, msb_spine[0] if row != SPARE[0] else left(1) + 0.54, ring_right)
    for row in LSB_ROWS:
        draw.strap(row, left(0) + 0.54, ring_right)
    draw.box(TOPMETAL1, msb_spine[0], centre(2) - STRAP / 2, msb_spine[1], centre(11) + STRAP / 2)
    draw.box(TOPMETAL1, reference_spine[0], centre(0) - STRAP / 2, reference_spine[1], centre(ROWS - 1) + STRAP / 2)
    draw.label(TOPMETAL1, "top_msb", sum(msb_spine) / 2, centre(6))
    draw.label(TOPMETAL1, "top_ref", sum(reference_spine) / 2, centre(6))
    draw.label(TOPMETAL1, "top_lsb", middle(COLUMNS), centre(6))

    # ring dummies with both plates on the top plate that passes through them
    for column in (-1, COLUMNS):
        for row in (0, 2, 10, 12):
            if (column, row) != (-1, 2):
                draw.lane(column, row)
    # The MSB row with the spare place is fed from its right end only, so its left ring dummy and
    # the spare are vss dummies; the ring dummy below them ties its plates through a tab.
    tab = left(-1) - 0.6
    draw.box(METAL5, tab - 0.8, centre(2) - 0.5, tab + 0.1, centre(2) + 0.5)
    draw.via(TOPVIA1, tab - 0.41, centre(2), 0.42)
    for row in (5, 6, 7):
        draw.lane(COLUMNS, row)
    for column in (-1, COLUMNS - 1):
        x = (left(column) + UNIT + left(column + 1)) / 2
        draw.box(METAL5, x - SHIELD / 2, bottom(-1) - 0.6, x + SHIELD / 2, bottom(ROWS) + 4.2)

    # bridge: Metal5 plate to the MSB ring dummy beside it, top plate up to the LSB strap above
    draw.box(METAL5, left(COLUMNS) + 4.1, centre(3) - 0.6, bridge_left - 0.5, centre(3) + 0.6)
    x = bridge_left + BRIDGE[0] / 2
    draw.strap(5, ring_right, x + STRAP / 2)
    draw.box(TOPMETAL1, x - STRAP / 2, bottom(3) + 2.5, x + STRAP / 2, centre(5))

    # vss dummies: ring rows, separation rows and the left ends of the LSB rows
    for row in (-1, *SEPARATION_ROWS, ROWS):
        draw.strap(row, left(-1) + 0.54, ring_right)
        for column in range(-1, COLUMNS):
            draw.gap(row, column)
    for row in range(3, 9):
        draw.lane(-1, row)
    draw.strap(SPARE[0], left(-1) + 0.54, left(0) + 3.06)
    draw.gap(SPARE[0], -1)
    draw.label(TOPMETAL1, "vss", middle(-1), centre(-1))

    # Metal4 vss mesh under every lane and gap, which keeps the top plates' fringe off the
    # bottom-plate tracks below it
    low, high = bottom(-1) - 0.6, bottom(ROWS + 1) - 0.6
    west, east = left(-1) - 0.6, left(COLUMNS + 1) - 0.6
    for row in range(-1, ROWS):
        draw.box(METAL4, west, bottom(row) + 4.2 - SHIELD_OVERLAP, east, bottom(row + 1) - 0.6 + SHIELD_OVERLAP)
    for column in range(-1, COLUMNS):
        draw.box(METAL4, left(column) + 4.2 - SHIELD_OVERLAP, low, left(column + 1) - 0.6 + SHIELD_OVERLAP, high)
    vss = {(row, column) for row in (-1, *SEPARATION_ROWS, ROWS) for column in range(-1, COLUMNS + 1)}
    vss |= {(row, column) for row in REFERENCE_ROWS for column in range(COLUMNS)}
    vss |= {(row, -1) for row in (SPARE[0], *LSB_ROWS)} | {SPARE}
    for row, column in vss:
        edge = bottom(row) + 3.9 if row == -1 else bottom(row) - 0.3
        draw.via(VIA4, middle(column), edge, 0.19)

    # bottom plates: Metal3 tracks under the mesh, down each column to a Metal4 bus below the ring
    bus = {net: low - 1.0 - n * BUS_PITCH for n, net in enumerate(BITS)}
    reach = {}
    for column in range(COLUMNS):
        nets = sorted({units[row, column] for row in (*MSB_ROWS, *LSB_ROWS)} - {"spare"}, key=BITS.index)
        assert len(nets) <= 6, f"column {column} needs {len(nets)} tracks"
        for k, net in enumerate(nets):
            x = middle(column) + (k - (len(nets) - 1) / 2) * TRACK_PITCH
            rows = [row for row in (*MSB_ROWS, *LSB_ROWS) if units[row, column] == net]
            draw.box(METAL3, x - TRACK / 2, bus[net] - BUS / 2, x + TRACK / 2, bottom(max(rows)) + 2.3)
            for row in rows:
                draw.box(METAL4, x - TRACK / 2, bottom(row) + 1.4, x + TRACK / 2, bottom(row) + 2.2)
                draw.via(VIA4, x, bottom(row) + 2.0, 0.19)
                draw.via(VIA3, x, bottom(row) + 1.6, 0.19)
            draw.via(VIA3, x, bus[net], 0.19)
            reach[net] = max(reach.get(net, x), x)
    start = left(0) - 0.6
    for net, y in bus.items():
        draw.box(METAL4, start, y - BUS / 2, reach[net] + 0.2, y + BUS / 2)
        draw.label(METAL4, net, start + 0.2, y)

    layout.write(path)


build(output)  # noqa: F821  given by klayout -rd output=PATH
