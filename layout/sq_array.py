import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
PSD = (14, 0)
NWELL = (31, 0)

ROWS = 16
COLUMNS = 16
# Replica cells with their wordlines on, counted from row 0.
REPLICA_ON = 6

# Cell pitch and the outline of the cell's features, um. The cell is drawn
# with port A on the left, port B on the right and its NWell at the top.
# Mirrored columns put the same port's bitlines of two columns side by side,
# which coupled 10.8 fF between them. EDGE on each side of the features
# makes room for a vss shield on every column boundary.
FEATURES = 2.67
EDGE = 0.2
WIDTH = FEATURES + 2 * EDGE
HEIGHT = 3.53
# Well tie column between columns 7 and 8 (LU.a)
MID_TAP = 0.6
# Substrate tie rows below row 0, between rows 7 and 8, and above row 15
TIE_HEIGHT = 1.0
TAP_WIDTH = 1.6
# NWell and pSD reach this far on each side of a row pair's shared edge.
WELL_HALF = 1.07
# Pull-up contacts, spaced for 0.20 um gates with 0.07 um from gate to
# the widened Activ at each contact
PULL_UP_CONTACTS = (0.695, 1.335, 1.975)

# Metal3 tracks of a cell in schematic order
TRACKS = {"a_bl": 0.255, "a_blb": 0.795, "vss": 1.335, "b_bl": 1.875, "b_blb": 2.415}
REPLICA_TRACKS = {"a_rbl": 0.255, "a_rwl": 0.795, "vss": 1.335, "b_rbl": 1.875, "b_rwl": 2.415}

layout = db.Layout()
layout.dbu = 0.001
layers = {}


def layer(spec):
    if spec not in layers:
        layers[spec] = layout.layer(*spec)
    return layers[spec]


def um(value):
    return int(round(value * 1000))


def rect(cell, spec, x1, y1, x2, y2):
    cell.shapes(layer(spec)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def square(cell, spec, x, y, size):
    rect(cell, spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(cell, x, y):
    square(cell, CONT, x, y, 0.16)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.19)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.19)


def pad_stack(cell, x, y, up=True):
    contact(cell, x, y)
    square(cell, METAL1, x, y, 0.30)
    if up:
        via1(cell, x, y)
        rect(cell, METAL2, x - 0.15, y - 0.335, x + 0.15, y + 0.145)
        via2(cell, x, y)


def label(cell, spec, name, x1, y1, x2, y2):
    rect(cell, spec, x1, y1, x2, y2)
    cell.shapes(layer(spec)).insert(db.Text(name, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


# BIT CELL
def draw_cell(name, replica=False, replica_on=False):
    cell = layout.create_cell(name)
    # Lower strip: port A complement access on the left, port B true access on the right
    rect(cell, ACTIV, 0.105, 0.28, 0.915, 0.58)
    rect(cell, ACTIV, 1.755, 0.28, 2.565, 0.58)
    # Upper strip: port A true access, both pull-downs, port B complement access
    rect(cell, ACTIV, 0.105, 1.07, 2.565, 1.37)
    rect(cell, ACTIV, 0.685, 1.07, 1.985, 1.97)
    # Pull-ups, 0.15 um at the gates and widened at the contacts
    rect(cell, ACTIV, 0.545, 3.015, 2.125, 3.165)
    for x in PULL_UP_CONTACTS:
        rect(cell, ACTIV, x - 0.15, 2.94, x + 0.15, 3.24)

    # Port wordline gates with their contact heads
    rect(cell, GATPOLY, 0.445, 0.10, 0.575, 1.87)
    rect(cell, GATPOLY, 0.105, 1.57, 0.575, 1.87)
    rect(cell, GATPOLY, 2.095, 0.10, 2.225, 2.32)
    rect(cell, GATPOLY, 2.095, 2.02, 2.565, 2.32)
    # Inverter gates: qb drives the left pair, q the right pair
    rect(cell, GATPOLY, 0.955, 0.665, 1.085, 3.345)
    rect(cell, GATPOLY, 0.76, 0.665, 1.085, 0.965)
    rect(cell, GATPOLY, 0.955, 2.54, 1.305, 2.84)
    rect(cell, GATPOLY, 1.585, 0.665, 1.715, 3.345)
    rect(cell, GATPOLY, 1.585, 0.665, 1.91, 0.965)
    rect(cell, GATPOLY, 1.285, 2.06, 1.715, 2.36)
    # Pull-up gates 0.20 um long, with their end caps
    rect(cell, GATPOLY, 0.915, 2.835, 1.115, 3.345)
    rect(cell, GATPOLY, 1.555, 2.835, 1.755, 3.345)

    # Diffusion contacts
    for x in (0.765, 1.905):
        contact(cell, x, 0.43)
        contact(cell, x, 1.22)
    for x in PULL_UP_CONTACTS:
        contact(cell, x, 3.09)
    # Gate contacts
    contact(cell, 0.91, 0.815)
    contact(cell, 1.76, 0.815)
    contact(cell, 1.435, 2.21)
    contact(cell, 1.155, 2.69)
    contact(cell, 2.415, 2.17)

    # Storage nodes: q on the left, qb on the right
    rect(cell, METAL1, 0.685, 1.09, 0.845, 3.22)
    rect(cell, METAL1, 0.685, 2.13, 1.565, 2.29)
    rect(cell, METAL1, 1.825, 1.09, 1.985, HEIGHT if replica else 3.22)
    rect(cell, METAL1, 1.025, 2.61, 1.985, 2.77)
    rect(cell, METAL1, 0.585, 2.96, 0.845, 3.22)
    rect(cell, METAL1, 1.825, 2.96, 2.085, 3.22)
    # Lower strip nodes to the inverter gates
    rect(cell, METAL1, 0.685, 0.30, 0.845, 0.895)
    rect(cell, METAL1, 0.685, 0.735, 1.04, 0.895)
    rect(cell, METAL1, 1.825, 0.30, 1.985, 0.895)
    rect(cell, METAL1, 1.63, 0.735, 1.985, 0.895)
    # Pull-up source to the VDD rail on the cell's top edge
    rect(cell, METAL1, 1.255, 2.96, 1.415, HEIGHT)
    # Pull-down sources to the VSS track
    contact(cell, 1.335, 1.22)
    rect(cell, METAL1, 1.23, 1.075, 1.44, 1.52)
    via1(cell, 1.335, 1.22)
    rect(cell, METAL2, 1.185, 0.885, 1.485, 1.365)
    via2(cell, 1.335, 1.22)

    # Bitline contacts
    pad_stack(cell, 0.255, 1.22)
    pad_stack(cell, 2.415, 1.22, up=not replica)
    for x, track in ((0.255, 0.795), (2.415, 1.875)):
        replica_complement = replica and x == 0.255
        pad_stack(cell, x, 0.43, up=False)
        if not replica_complement:
            via1(cell, x, 0.43)
            rect(cell, METAL2, min(x, track) - 0.145, 0.33, max(x, track) + 0.145, 0.53)
            via2(cell, track, 0.43)
    if replica:
        # The complement node and both complement bitline contacts of a
        # replica cell sit on vdd.
        rect(cell, METAL1, 0.105, 0.35, 0.845, 0.51)
        rect(cell, METAL1, 1.825, 1.14, 2.565, 1.30)

    # Wordline contacts
    contact(cell, 0.255, 1.72)
    square(cell, METAL1, 0.255, 1.72, 0.30)
    via1(cell, 0.255, 1.72)
    square(cell, METAL1, 2.415, 2.17, 0.30)
    via1(cell, 2.415, 2.17)
    if replica_on:
        rect(cell, METAL2, 0.11, 1.62, 0.94, 1.82)
        via2(cell, 0.795, 1.72)
        rect(cell, METAL2, 2.265, 1.93, 2.565, 2.41)
        via2(cell, 2.415, 2.17)
    elif replica:
        rect(cell, METAL2, 0.11, 1.62, 1.48, 1.82)
        via2(cell, 1.335, 1.72)
        rect(cell, METAL2, 1.19, 2.07, 2.56, 2.27)
        via2(cell, 1.335, 2.17)

    # Shift inside the pitch
    for index in layers.values():
        cell.shapes(index).transform(db.Trans(um(EDGE), 0))
    if not replica:
        rect(cell, METAL2, 0, 1.62, WIDTH, 1.82)
        rect(cell, METAL2, 0, 2.07, WIDTH, 2.27)
    return cell


# ARRAY
def row_y(row):
    return row * HEIGHT + (TIE_HEIGHT if row >= ROWS // 2 else 0)


def place(parent, cell, x, y, flip_x, flip_y):
    code = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
            (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(flip_x, flip_y)]
    origin = db.Vector(um(x + (WIDTH if flip_x else 0)), um(y + (HEIGHT if flip_y else 0)))
    parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans(code), origin)))


def column_x(column):
    return column * WIDTH + (MID_TAP if column >= COLUMNS // 2 else 0)


def cell_x(column, offset):
    return column_x(column) + (WIDTH - EDGE - offset if column % 2 else EDGE + offset)


def cell_y(row, offset):
    return row_y(row) + (HEIGHT - offset if row % 2 else offset)


bit_cell = draw_cell("sq_cell8t")
replica_on = draw_cell("sq_cellrep_on", replica=True, replica_on=True)
replica_off = draw_cell("sq_cellrep_off", replica=True)
top = layout.create_cell("sq_array")

for row in range(ROWS):
    for column in range(COLUMNS):
        place(top, bit_cell, column_x(column), row_y(row), column % 2 == 1, row % 2 == 1)

x_replica = column_x(COLUMNS)
for row in range(ROWS):
    place(top, replica_on if row < REPLICA_ON else replica_off, x_replica, row_y(row), False, row % 2 == 1)

x_left = -TAP_WIDTH
x_right = x_replica + WIDTH + TAP_WIDTH
y_bottom = -TIE_HEIGHT
y_top = row_y(ROWS - 1) + HEIGHT + TIE_HEIGHT

# WELLS, PULL-UP RAILS AND WELL TIES
for pair in range(ROWS // 2):
    y = row_y(2 * pair) + HEIGHT
    rect(top, NWELL, x_left + 0.2, y - WELL_HALF, x_right - 0.2, y + WELL_HALF)
    rect(top, PSD, 0, y - WELL_HALF, column_x(COLUMNS // 2) - MID_TAP, y + WELL_HALF)
    rect(top, PSD, column_x(COLUMNS // 2), y - WELL_HALF, x_replica + WIDTH, y + WELL_HALF)
    rect(top, METAL1, x_left + 0.4, y - 0.13, x_right - 0.45, y + 0.13)
    for x in (x_left + 0.7, column_x(COLUMNS // 2) - MID_TAP / 2, x_replica + WIDTH + 0.8):
        rect(top, ACTIV, x - 0.25, y - 0.33, x + 0.25, y + 0.33)
        contact(top, x, y - 0.17)
        contact(top, x, y + 0.17)
        rect(top, METAL1, x - 0.3, y - 0.33, x + 0.3, y + 0.33)
rect(top, METAL1, x_left + 0.4, y_bottom, x_left + 1.0, y_top)
label(top, METAL1_PIN, "vdd", x_left + 0.4, y_bottom, x_left + 1.0, y_bottom + 0.4)

# SUBSTRATE TIES
# Tie rows below row 0, between rows 7 and 8 and above row 15 keep every
# NMOS within 14 um of a tie (LU.b allows 20 um).
tie_rows = (y_bottom, row_y(ROWS // 2) - TIE_HEIGHT, row_y(ROWS - 1) + HEIGHT)
# Shields on the column boundaries, the one between columns 7 and 8 in the
# middle of the well tie column
shields = [column_x(column) for column in range(COLUMNS + 1) if column != COLUMNS // 2]
shields.append(column_x(COLUMNS // 2) - MID_TAP / 2)
vss_tracks = [cell_x(column, TRACKS["vss"]) for column in range(COLUMNS)]
vss_tracks += shields + [x_replica + EDGE + REPLICA_TRACKS["vss"]]
for index, y in enumerate(tie_rows):
    x_end = x_replica + (7.5 if index == 0 else WIDTH - 0.1)
    rect(top, PSD, 0.07, y + 0.25, x_end + 0.03, y + 0.75)
    rect(top, ACTIV, 0.1, y + 0.28, x_end, y + 0.72)
    rect(top, METAL1, -0.3, y + 0.3, x_end, y + 0.7)
    x = 0.3
    while x < x_end - 0.2:
        contact(top, x, y + 0.5)
        x += 0.5
    for x in vss_tracks:
        via1(top, x, y + 0.5)
        rect(top, METAL2, x - 0.24, y + 0.35, x + 0.24, y + 0.65)
        via2(top, x, y + 0.5)
label(top, METAL1_PIN, "vss", 0.0, y_bottom + 0.3, 0.4, y_bottom + 0.7)

# REPLICA WORDLINE LOADS
# Two 6 um NMOS under the replica column, gates across a shared vss strip.
x = x_replica + EDGE
rect(top, ACTIV, x + 1.1, y_bottom - 1.79, x + 7.1, y_bottom - 0.45)
rect(top, GATPOLY, x + 0.645, y_bottom - 0.94, x + 7.28, y_bottom - 0.81)
rect(top, GATPOLY, x + 0.645, y_bottom - 1.025, x + 0.945, y_bottom - 0.725)
rect(top, GATPOLY, x + 0.145, y_bottom - 1.45, x + 7.28, y_bottom - 1.32)
rect(top, GATPOLY, x + 0.145, y_bottom - 1.85, x + 0.445, y_bottom - 1.32)
for y in (-0.62, -1.13, -1.64):
    for step in range(15):
        contact(top, x + 1.30 + 0.38 * step, y_bottom + y)
    rect(top, METAL1, x + 1.17, y_bottom + y - 0.1, x + 7.5, y_bottom + y + 0.1)
rect(top, METAL1, x + 7.2, y_bottom - 1.74, x + 7.5, y_bottom + 0.5)
for gate_x, gate_y in ((x + 0.795, y_bottom - 0.875), (x + 0.295, y_bottom - 1.7)):
    contact(top, gate_x, gate_y)
    square(top, METAL1, gate_x, gate_y, 0.30)
    via1(top, gate_x, gate_y)
rect(top, METAL2, x + 0.645, y_bottom - 1.115, x + 0.945, y_bottom - 0.635)
via2(top, x + 0.795, y_bottom - 0.875)
rect(top, METAL2, x + 0.15, y_bottom - 1.8, x + 2.56, y_bottom - 1.6)
via2(top, x + 2.415, y_bottom - 1.7)

# BITLINES, SUPPLY TRACKS AND PORT LABELS
for column in range(COLUMNS):
    for name, offset in TRACKS.items():
        x = cell_x(column, offset)
        y1 = y_bottom + 0.2 if name == "vss" else 0.2
        rect(top, METAL3, x - 0.1, y1, x + 0.1, y_top)
        if name != "vss":
            label(top, METAL3_PIN, f"{name}{column}", x - 0.1, y_top - 0.4, x + 0.1, y_top)
for x in shields:
    rect(top, METAL3, x - 0.1, y_bottom + 0.2, x + 0.1, y_top)
for name, offset in REPLICA_TRACKS.items():
    x = x_replica + EDGE + offset
    y1 = {"a_rwl": y_bottom - 1.02, "b_rwl": y_bottom - 1.845}.get(name, y_bottom + 0.2)
    rect(top, METAL3, x - 0.1, y1, x + 0.1, y_top)
    if name != "vss":
        label(top, METAL3_PIN, name, x - 0.1, y_top - 0.4, x + 0.1, y_top)
for row in range(ROWS):
    for port, offset in (("a_wl", 1.72), ("b_wl", 2.17)):
        y = cell_y(row, offset)
        label(top, METAL2_PIN, f"{port}{row}", 0.0, y - 0.1, 0.4, y + 0.1)
        rect(top, METAL2, column_x(COLUMNS // 2) - MID_TAP, y - 0.1, column_x(COLUMNS // 2), y + 0.1)

os.makedirs("build/gds", exist_ok=True)
layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sq_array.gds")
