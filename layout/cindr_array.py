#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cindr_array.py  Draws the power and sense unit array
# ---------------------------------------------------------------------------
import os
import sys

import klayout.db as db

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cindr_array.gds"

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------
LAYERS = {
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "npc":   (95, 20),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via1":  (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "via3":  (70, 44),
    "met4":  (71, 20),
    "via4":  (71, 44),
    "met5":  (72, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "hvi":   (75, 20),
    "hvntm": (125, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
          "met4": (71, 5), "met5": (72, 5)}

# ---------------------------------------------------------------------------
# Grid (um)
# ---------------------------------------------------------------------------
# The active block is 19 rows of 53 units. Its four corners and the two ends
# of the centre row are dummies, which leaves 1001 units, and the sense unit
# sits at the centre. A ring of dummies surrounds the block.
ROWS, COLUMNS = 21, 55
CENTRE_ROW, CENTRE_COLUMN = 10, 27
INNER_DUMMIES = {(1, 1), (1, 53), (19, 1), (19, 53), (10, 1), (10, 53)}

PITCH_X = 5.92
PITCH_Y = 10.4

# unit: source left, drain right, channel W along y
W, L = 8.0, 5.0
SD_LENGTH = 0.30
DIFF_X = 2 * SD_LENGTH + L
GATE_X0, GATE_X1 = SD_LENGTH, SD_LENGTH + L
SOURCE_X = 0.15
DRAIN_X = DIFF_X - 0.15

# gate contact row above the channel, substrate tap below it
POLY_Y0, POLY_Y1 = -0.2, 8.7
GATE_CUT_Y = 8.4
GATE_LI = (8.32, 8.65)
GATE_MET1 = (8.25, 8.72)
TAP_Y = (-1.2, -0.7)
TAP_CUT_Y = -1.035
TAP_LI = (-1.115, -0.785)
TAP_MET1 = (-1.15, -0.75)
TAP_MET2 = (-1.25, -0.65)

# drain and source stripes on met2, and in the centre row the sense drain
# strap over short patches
SOURCE_MET2 = (0.1, 3.85)
DRAIN_MET2 = (4.15, 7.9)
PATCH_MET2 = (0.1, 1.3)
SENSE_MET2 = (1.6, 7.9)

# met3 columns over every unit, and the shield over the sense drain strap
SOURCE_MET3 = (0.15, 2.7)
DRAIN_MET3 = (3.1, 5.65)
SHIELD_GAP = (1.2, 8.3)
SHIELD_MET3 = (1.6, 7.9)

# The source takes the thicker met5, because its drop also lowers the gate
# drive. Source islands in the met4 drain plane lift it there.
ISLAND_X = (0.35, 2.3)
ISLAND_Y = (3.0, 5.0)
HOLE_BLOAT = 0.4

CUT = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2, "via4": 0.8}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cindr_array")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
shapes = {name: top.shapes(layer) for name, layer in index.items()}


def nm(value):
    return int(round(value * 1000))


def box(layer, x0, y0, x1, y1):
    shapes[layer].insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


def cut(layer, x, y):
    half = CUT[layer] / 2
    box(layer, x - half, y - half, x + half, y + half)


def cuts(layer, xs, ys):
    for x in xs:
        for y in ys:
            cut(layer, x, y)


def steps(start, stop, pitch):
    values = []
    value = start
    while value <= stop + 1e-9:
        values.append(round(value, 4))
        value += pitch
    return values


def label(layer, text, x, y):
    shapes_label = top.shapes(layout.layer(*LABELS[layer]))
    shapes_label.insert(db.Text(text, db.Trans(nm(x), nm(y))))


def origin(row, column):
    return column * PITCH_X, row * PITCH_Y


def kind(row, column):
    if row in (0, ROWS - 1) or column in (0, COLUMNS - 1) or (row, column) in INNER_DUMMIES:
        return "dummy"
    if (row, column) == (CENTRE_ROW, CENTRE_COLUMN):
        return "sense"
    return "power"


ACTIVE_ROWS = range(1, ROWS - 1)
ACTIVE_COLUMNS = range(1, COLUMNS - 1)
X_LEFT = 0.0
X_RIGHT = (COLUMNS - 1) * PITCH_X + DIFF_X
BUS_X0 = origin(0, 1)[0]
BUS_X1 = origin(0, COLUMNS - 2)[0] + PITCH_X + 0.4
BUS_Y0 = origin(1, 0)[1] + TAP_MET2[0] - 0.1
BUS_Y1 = origin(ROWS - 1, 0)[1] + TAP_MET2[1] + 0.1

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------
contact_ys = steps(0.175 + 0.085, W - 0.175 - 0.085, 0.34)
mcon_ys = steps(0.285, W - 0.285, 0.36)
gate_cut_xs = steps(GATE_X0 + 0.205 + 0.085, GATE_X1 - 0.205 - 0.085, 0.34)

for row in range(ROWS):
    for column in range(COLUMNS):
        x0, y0 = origin(row, column)
        role = kind(row, column)

        # device
        box("diff", x0, y0, x0 + DIFF_X, y0 + W)
        box("poly", x0 + GATE_X0, y0 + POLY_Y0, x0 + GATE_X1, y0 + POLY_Y1)
        cuts("licon", [x0 + SOURCE_X, x0 + DRAIN_X], [y0 + y for y in contact_ys])
        cuts("licon", [x0 + x for x in gate_cut_xs], [y0 + GATE_CUT_Y + 0.085])

        # A dummy's source, drain and gate are one li sheet reaching the tap
        # below, so it is shorted to GND and LVS drops it.
        if role == "dummy":
            top_y = GATE_LI[1]
            if row == 0 or row == ROWS - 1:
                top_y = PITCH_Y + TAP_LI[1]
            box("li", x0 - 0.02, y0 + TAP_LI[0], x0 + DIFF_X + 0.02, y0 + top_y)
            continue

        # source and drain straps
        for x in (SOURCE_X, DRAIN_X):
            box("li", x0 + x - 0.165, y0 + 0.095, x0 + x + 0.165, y0 + W - 0.095)
            box("met1", x0 + x - 0.16, y0 + 0.1, x0 + x + 0.16, y0 + W - 0.1)
            cuts("mcon", [x0 + x], [y0 + y for y in mcon_ys])

        # gate contacts onto the row's gate line
        cuts("mcon", [x0 + x for x in gate_cut_xs[::2]], [y0 + GATE_CUT_Y + 0.085])

        # met2 to met3 columns
        source_xs = [x0 + x for x in steps(SOURCE_MET3[0] + 0.25, SOURCE_MET3[1] - 0.165, 0.4)]
        drain_xs = [x0 + x for x in steps(DRAIN_MET3[0] + 0.25, DRAIN_MET3[1] - 0.165, 0.4)]
        if row != CENTRE_ROW:
            cuts("via1", [x0 + SOURCE_X], [y0 + y for y in steps(0.425, 3.625, 0.4)])
            cuts("via1", [x0 + DRAIN_X], [y0 + y for y in steps(4.475, 7.675, 0.4)])
            cuts("via2", source_xs, [y0 + y for y in steps(0.35, 3.55, 0.4)])
            cuts("via2", drain_xs, [y0 + y for y in steps(4.35, 7.55, 0.4)])

        # The centre row keeps its upper part for the sense drain strap, so
        # its units reach the met3 columns through short patches at the bottom.
        else:
            patch_ys = [y0 + y for y in steps(0.425, 0.825, 0.4)]
            box("met2", x0 - 0.1, y0 + PATCH_MET2[0], x0 + SOURCE_MET3[1], y0 + PATCH_MET2[1])
            cuts("via1", [x0 + SOURCE_X], patch_ys)
            cuts("via2", source_xs, patch_ys)
            if role == "power":
                box("met2", x0 + DRAIN_MET3[0] + 0.05, y0 + PATCH_MET2[0], x0 + DIFF_X + 0.05, y0 + PATCH_MET2[1])
                cuts("via1", [x0 + DRAIN_X], patch_ys)
                cuts("via2", drain_xs, patch_ys)
            else:
                cuts("via1", [x0 + DRAIN_X], [y0 + y for y in steps(1.875, 7.475, 0.4)])

        # met3 to the met4 drain plane and the source islands
        drain_via3_top = 0.5 if row == CENTRE_ROW else 7.5
        cuts("via3", drain_xs, [y0 + y for y in steps(0.5, drain_via3_top, 0.8)])
        island_xs = [x0 + x for x in steps(ISLAND_X[0] + 0.165, ISLAND_X[1] - 0.165, 0.4)]
        island_ys = [y0 + y for y in steps(ISLAND_Y[0] + 0.2, ISLAND_Y[1] - 0.2, 0.4)]
        cuts("via3", island_xs[:4], island_ys[:4])
        box("met4", x0 + ISLAND_X[0], y0 + ISLAND_Y[0], x0 + ISLAND_X[1], y0 + ISLAND_Y[1])
        cut("via4", x0 + sum(ISLAND_X) / 2, y0 + sum(ISLAND_Y) / 2)

# ---------------------------------------------------------------------------
# Rows: implants, gate lines, stripes and taps
# ---------------------------------------------------------------------------
for row in range(ROWS):
    _, y0 = origin(row, 0)
    box("nsdm", X_LEFT - 0.3, y0 - 0.35, X_RIGHT + 0.3, y0 + 8.25)
    box("hvntm", X_LEFT - 0.185, y0 - 0.185, X_RIGHT + 0.185, y0 + W + 0.185)
    box("npc", X_LEFT, y0 + GATE_CUT_Y - 0.1, X_RIGHT, y0 + GATE_CUT_Y + 0.27)
    if row not in ACTIVE_ROWS:
        continue

    active = [column for column in range(COLUMNS) if kind(row, column) != "dummy"]
    first, _ = origin(row, active[0])
    last, _ = origin(row, active[-1])

    box("li", first + GATE_X0, y0 + GATE_LI[0], last + GATE_X1, y0 + GATE_LI[1])
    box("met1", X_LEFT - 3.0, y0 + GATE_MET1[0], X_RIGHT + 3.0, y0 + GATE_MET1[1])

    if row != CENTRE_ROW:
        box("met2", first - 0.1, y0 + SOURCE_MET2[0], last + DIFF_X + 0.1, y0 + SOURCE_MET2[1])
        box("met2", first - 0.1, y0 + DRAIN_MET2[0], last + DIFF_X + 0.1, y0 + DRAIN_MET2[1])

# Every row has a p tap below it, and one more closes the top.
for row in range(ROWS + 1):
    _, y0 = origin(row, 0)
    box("tap", X_LEFT - 0.5, y0 + TAP_Y[0], X_RIGHT + 0.5, y0 + TAP_Y[1])
    box("psdm", X_LEFT - 0.75, y0 + TAP_Y[0] - 0.25, X_RIGHT + 0.75, y0 - 0.35)
    box("li", X_LEFT - 0.5, y0 + TAP_LI[0], X_RIGHT + 0.5, y0 + TAP_LI[1])
    tap_xs = steps(X_LEFT - 0.25, X_RIGHT + 0.25, 0.5)
    cuts("licon", tap_xs, [y0 + TAP_CUT_Y + 0.085])
    if row in (0, ROWS):
        continue

    box("met1", X_LEFT - 0.5, y0 + TAP_MET1[0], X_RIGHT + 0.5, y0 + TAP_MET1[1])
    cuts("mcon", tap_xs[::2], [y0 + TAP_CUT_Y + 0.085])
    for column in ACTIVE_COLUMNS:
        x0, _ = origin(row, column)
        box("met2", x0 + SOURCE_MET3[0], y0 + TAP_MET2[0], x0 + SOURCE_MET3[1], y0 + TAP_MET2[1])
        cuts("via1", steps(x0 + SOURCE_MET3[0] + 0.2, x0 + SOURCE_MET3[1] - 0.2, 0.4), [y0 - 0.95])
        cuts("via2", steps(x0 + SOURCE_MET3[0] + 0.25, x0 + SOURCE_MET3[1] - 0.165, 0.4), [y0 - 0.95])

# ---------------------------------------------------------------------------
# Columns and planes
# ---------------------------------------------------------------------------
# The drain columns break over the centre row, where a met3 plate on GND
# shields the sense drain strap from the drain metal above it. Unshielded,
# the strap took 80 fF from K, enough for an unpowered cathode ramp to drive
# SD into the sense cascode's well junction.
_, shield_y = origin(CENTRE_ROW, 0)
for column in ACTIVE_COLUMNS:
    x0, _ = origin(0, column)
    box("met3", x0 + SOURCE_MET3[0], BUS_Y0, x0 + SOURCE_MET3[1], BUS_Y1)
    box("met3", x0 + DRAIN_MET3[0], BUS_Y0 + 1.0, x0 + DRAIN_MET3[1], shield_y + SHIELD_GAP[0])
    box("met3", x0 + DRAIN_MET3[0], shield_y + SHIELD_GAP[1], x0 + DRAIN_MET3[1], BUS_Y1 - 1.0)
box("met3", BUS_X0, shield_y + SHIELD_MET3[0], BUS_X1, shield_y + SHIELD_MET3[1])

# The drain plane on met4 has a hole round every source island.
holes = db.Region()
for row in ACTIVE_ROWS:
    for column in ACTIVE_COLUMNS:
        if kind(row, column) == "dummy":
            continue
        x0, y0 = origin(row, column)
        holes.insert(db.Box(nm(x0 + ISLAND_X[0] - HOLE_BLOAT), nm(y0 + ISLAND_Y[0] - HOLE_BLOAT),
                            nm(x0 + ISLAND_X[1] + HOLE_BLOAT), nm(y0 + ISLAND_Y[1] + HOLE_BLOAT)))
plane = db.Region(db.Box(nm(BUS_X0), nm(BUS_Y0), nm(BUS_X1), nm(BUS_Y1)))
shapes["met4"].insert(plane - holes)
box("met5", BUS_X0, BUS_Y0, BUS_X1, BUS_Y1)

# ---------------------------------------------------------------------------
# Gate spines, sense drain strap, marker layers
# ---------------------------------------------------------------------------
spine_y0 = origin(1, 0)[1] + GATE_MET1[0]
spine_y1 = origin(ROWS - 2, 0)[1] + GATE_MET1[1]
box("met1", X_LEFT - 3.0, spine_y0, X_LEFT - 2.0, spine_y1)
box("met1", X_RIGHT + 2.0, spine_y0, X_RIGHT + 3.0, spine_y1)

sense_x, centre_y = origin(CENTRE_ROW, CENTRE_COLUMN)
strap_x1 = X_RIGHT + 6.0
box("met2", sense_x + DRAIN_X - 0.2, centre_y + SENSE_MET2[0], strap_x1, centre_y + SENSE_MET2[1])

box("hvi", X_LEFT - 1.5, origin(0, 0)[1] + TAP_Y[0] - 1.0, X_RIGHT + 1.5, origin(ROWS, 0)[1] + TAP_Y[1] + 1.0)

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
label("met4", "K", (BUS_X0 + BUS_X1) / 2, (BUS_Y0 + BUS_Y1) / 2)
label("met5", "GND", (BUS_X0 + BUS_X1) / 2, (BUS_Y0 + BUS_Y1) / 2)
label("met1", "G", X_LEFT - 2.5, (spine_y0 + spine_y1) / 2)
label("met2", "SD", strap_x1 - 0.5, centre_y + sum(SENSE_MET2) / 2)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {X_RIGHT - X_LEFT + 6.0:.1f} um x {BUS_Y1 - BUS_Y0:.1f} um")
