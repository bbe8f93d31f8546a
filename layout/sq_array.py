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
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
PSD = (14, 0)
NWELL = (31, 0)

ROWS = 16
COLUMNS = 16
# Replica cells with their wordlines on, counted from row 0.
REPLICA_ON = 5

# Cell pitch, um. The cell is drawn with port A on the left, port B on the
# right and its NWell at the top. Its features reach 0.105 um from each side,
# so mirrored neighbours keep the Activ, GatPoly and Metal1 spaces with no
# margin.
WIDTH = 2.81
HEIGHT = 3.865
# Well tie column between columns 7 and 8 (LU.a)
MID_TAP = 0.6
# A gap before the replica column keeps the Metal2 space between the row
# wordlines of column 15 and the replica cell's wordline straps.
REPLICA_GAP = 0.1
# Substrate tie rows below row 0, between rows 7 and 8, and above row 15
TIE_HEIGHT = 1.0
TAP_WIDTH = 1.6
# NWell and pSD reach this far on each side of a row pair's shared edge.
WELL_HALF = 1.07

# TRACK PLAN
# Five tracks a column at a pitch of WIDTH / 6, and a Metal3 vss shield on
# every column boundary. The true bitlines run on Metal3 and the complement
# lines on Metal4 above a Metal3 vss track. Each bitline has vss beside it
# on its own layer and vss or nothing above or below it on the other layer.
TRACK_X = (0.47, 0.935, 1.405, 1.875, 2.34)
METAL3_TRACKS = ("a_bl", "vss", "vss", "vss", "b_bl")
METAL4_TRACKS = ("vss", "a_blb", "vss", "b_blb", "vss")
REPLICA_METAL3_TRACKS = ("a_rbl", "vss", "vss", "vss", "b_rbl")
REPLICA_METAL4_TRACKS = ("vss", "a_rwl", "vss", "b_rwl", "vss")
# Storage strip rows and wordline heads, cell y
LOWER = 0.48
UPPER = 1.40
A_WORDLINE = 2.68
B_WORDLINE = 3.13
# Pull-up contacts, with 0.08 um from each 0.20 um gate to the widened Activ
PULL_UP_CONTACTS = (0.755, 1.405, 2.055)
PULL_DOWN_SOURCE = 1.405

# LANDINGS
# A complement line (or replica wordline) comes down from Metal4 through a
# Metal3 bar that runs across the middle track, away from the true line
# beside it, and meets the Metal3 area rule with only its 0.2 um end facing
# that line. The Metal4 line widens over the bar so that the Via3 sits
# 0.06 um further from the true line. Bars: port, Via3 x, bar x1, bar x2,
# Metal4 widening x1, x2.
BARS = {
    "a": (0.995, 0.85, 1.56, 0.835, 1.095),
    "b": (1.815, 1.25, 1.96, 1.715, 1.975),
}
BAR_HALF = 0.105
# Vias of the bitline connections and the Metal2 vss line, cell y
LOWER_VIA = 0.47
UPPER_VIA = 1.39
UPPER_B_VIA = 1.405
LOWER_B_VIA = 0.45
VSS_LINE = 0.975
# Landing rows, cell y
CELL_BARS = (("a", LOWER_VIA), ("b", UPPER_B_VIA))
REPLICA_BARS = (("a", B_WORDLINE), ("b", A_WORDLINE))
# Space of the vss tracks from a bar
BAR_SPACE = 0.21
# Metal3 pad under the Via3 of a Metal4 vss line or replica wordline load
PAD_HALF = 0.24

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
    cell.shapes(layer(spec)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(cell, spec, x, y, size):
    rect(cell, spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(cell, x, y):
    square(cell, CONT, x, y, 0.16)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.19)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.19)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.19)


def landing(cell, spec, x, y):
    """A 0.30 x 0.48 um pad around a via at (x, y), the smallest that meets the area rule."""
    rect(cell, spec, x - 0.15, y - PAD_HALF, x + 0.15, y + PAD_HALF)


def contact_stack(cell, x, y):
    """Diffusion or gate contact with Via1, Metal1 reaching inward to 0.43 um for the area rule."""
    contact(cell, x, y)
    if x < WIDTH / 2:
        rect(cell, METAL1, x - 0.145, y - 0.105, x + 0.285, y + 0.105)
    else:
        rect(cell, METAL1, x - 0.285, y - 0.105, x + 0.145, y + 0.105)
    via1(cell, x, y)


def strap(cell, y, x_from, x_to):
    """Metal2 from the Via1 at x_from to a Via2 at x_to, at least 0.72 um long for the area rule."""
    x1, x2 = min(x_from, x_to) - 0.145, max(x_from, x_to) + 0.145
    if x2 - x1 < 0.72:
        if x_from < x_to:
            x2 = x1 + 0.72
        else:
            x1 = x2 - 0.72
    rect(cell, METAL2, x1, y - 0.1, x2, y + 0.1)
    via2(cell, x_to, y)


def bar(cell, port, y):
    """Landing bar from Metal2 at its Via3 up to the widened Metal4 line."""
    x_via, x1, x2, m4_x1, m4_x2 = BARS[port]
    rect(cell, METAL3, x1, y - BAR_HALF, x2, y + BAR_HALF)
    via3(cell, x_via, y)
    rect(cell, METAL4, m4_x1, y - 0.2, m4_x2, y + 0.2)


def label(cell, spec, name, x1, y1, x2, y2):
    rect(cell, spec, x1, y1, x2, y2)
    cell.shapes(layer(spec)).insert(db.Text(name, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


# BIT CELL
def draw_cell(name, replica=False, replica_on=False):
    cell = layout.create_cell(name)
    # Lower strip: port A complement access on the left, port B true access on the right
    rect(cell, ACTIV, 0.105, 0.28, 0.985, 0.76)
    rect(cell, ACTIV, 1.825, 0.28, 2.705, 0.76)
    # Upper strip: port A true access, both pull-downs, port B complement access
    rect(cell, ACTIV, 0.105, 1.20, 2.705, 1.68)
    rect(cell, ACTIV, 0.755, 1.20, 2.055, 2.45)
    # Pull-ups, 0.15 um at the gates and widened at the contacts
    rect(cell, ACTIV, 0.605, 3.445, 2.205, 3.595)
    for x in PULL_UP_CONTACTS:
        rect(cell, ACTIV, x - 0.15, 3.37, x + 0.15, 3.67)

    # Port wordline gates, 0.13 um long, with their contact heads
    rect(cell, GATPOLY, 0.48, 0.10, 0.61, A_WORDLINE + 0.15)
    rect(cell, GATPOLY, 0.105, A_WORDLINE - 0.15, 0.61, A_WORDLINE + 0.15)
    rect(cell, GATPOLY, 2.20, 0.10, 2.33, B_WORDLINE + 0.15)
    rect(cell, GATPOLY, 2.20, B_WORDLINE - 0.15, 2.705, B_WORDLINE + 0.15)
    # Inverter gates: qb drives the left pair, q the right pair
    rect(cell, GATPOLY, 1.025, 0.83, 1.155, 3.775)
    rect(cell, GATPOLY, 0.83, 0.83, 1.155, 1.13)
    rect(cell, GATPOLY, 1.025, 3.00, 1.375, 3.30)
    rect(cell, GATPOLY, 1.655, 0.83, 1.785, 3.775)
    rect(cell, GATPOLY, 1.655, 0.83, 1.98, 1.13)
    rect(cell, GATPOLY, 1.355, 2.52, 1.785, 2.82)
    # Pull-up gates 0.20 um long, with their end caps
    rect(cell, GATPOLY, 0.975, 3.265, 1.175, 3.775)
    rect(cell, GATPOLY, 1.635, 3.265, 1.835, 3.775)

    # Storage node contacts. The port A complement device has its node on
    # the outer side and its bitline on the inner side, right of the a_bl
    # track, so that no Metal2 of a_blb passes under a_bl.
    contact(cell, 0.255, LOWER)
    contact(cell, 1.975, LOWER)
    contact(cell, 0.835, UPPER)
    contact(cell, 1.975, UPPER)
    for x in PULL_UP_CONTACTS:
        contact(cell, x, 3.52)
    # Gate contacts
    contact(cell, 0.98, 0.98)
    contact(cell, 1.83, 0.98)
    contact(cell, 1.505, 2.67)
    contact(cell, 1.225, 3.15)

    # Storage nodes: q on the left, qb on the right
    rect(cell, METAL1, 0.755, 1.27, 0.915, 3.60)
    rect(cell, METAL1, 0.755, 2.59, 1.635, 2.75)
    rect(cell, METAL1, 1.895, 1.27, 2.055, HEIGHT if replica else 3.60)
    rect(cell, METAL1, 1.095, 3.07, 2.055, 3.23)
    # Pull-up contact pads end 0.05 um beyond the contact in x, so that the
    # vdd rail can sit 0.18 um above them.
    rect(cell, METAL1, 0.625, 3.44, 0.915, 3.60)
    rect(cell, METAL1, 1.895, 3.44, 2.185, 3.60)
    # Lower strip nodes to the inverter gates
    rect(cell, METAL1, 0.175, 0.35, 0.335, 1.06)
    rect(cell, METAL1, 0.175, 0.90, 1.11, 1.06)
    rect(cell, METAL1, 1.895, 0.35, 2.055, 1.06)
    rect(cell, METAL1, 1.70, 0.90, 2.055, 1.06)
    # Pull-up source to the vdd rail on the cell's top edge
    rect(cell, METAL1, 1.275, 3.44, 1.535, HEIGHT)
    # Pull-down sources to a Metal2 vss line across the cell between the
    # lower and upper bitline connections
    contact(cell, PULL_DOWN_SOURCE, UPPER)
    rect(cell, METAL1, PULL_DOWN_SOURCE - 0.105, VSS_LINE - 0.145, PULL_DOWN_SOURCE + 0.105, 1.53)
    via1(cell, PULL_DOWN_SOURCE, VSS_LINE)
    rect(cell, METAL2, 0, VSS_LINE - 0.1, WIDTH, VSS_LINE + 0.1)

    # TRUE BITLINES
    # Each goes up through a Via1 under its own track, so that no Metal2 of
    # a bitline reaches the column edge, where it would face the same
    # line of the mirrored column.
    contact(cell, 0.255, UPPER)
    rect(cell, METAL1, 0.175, 1.245, 0.575, 1.535)
    via1(cell, TRACK_X[0], UPPER_VIA)
    rect(cell, METAL2, 0.32, 1.285, 1.0, 1.51)
    via2(cell, TRACK_X[0], UPPER_VIA)
    contact(cell, 2.555, LOWER)
    rect(cell, METAL1, 2.235, 0.305, 2.635, 0.61)
    via1(cell, TRACK_X[4], LOWER_B_VIA)
    rect(cell, METAL2, 1.80, 0.30, 2.485, 0.57)
    via2(cell, TRACK_X[4], LOWER_B_VIA)
    # Metal1 vss between the two port B contacts
    rect(cell, METAL1, 2.235, VSS_LINE - 0.105, 2.665, VSS_LINE + 0.105)
    via1(cell, 2.45, VSS_LINE)

    # COMPLEMENT BITLINES
    contact(cell, 0.835, LOWER)
    rect(cell, METAL1, 0.73, 0.195, 0.94, 0.625)
    contact(cell, 2.555, UPPER)
    if replica:
        # The complement node and both complement bitline contacts of a
        # replica cell sit on vdd.
        rect(cell, METAL1, 0.175, LOWER - 0.08, 0.94, LOWER + 0.08)
        rect(cell, METAL1, 2.41, UPPER - 0.105, 2.70, UPPER + 0.105)
        rect(cell, METAL1, 1.895, UPPER - 0.08, 2.70, UPPER + 0.08)
    else:
        via1(cell, 0.835, LOWER_VIA)
        rect(cell, METAL2, 0.69, LOWER_VIA - 0.1, 1.41, LOWER_VIA + 0.1)
        via2(cell, BARS["a"][0], LOWER_VIA)
        rect(cell, METAL1, 2.235, 1.26, 2.635, 1.55)
        via1(cell, TRACK_X[4], UPPER_B_VIA)
        rect(cell, METAL2, 1.67, UPPER_B_VIA - 0.1, 2.485, UPPER_B_VIA + 0.1)
        via2(cell, BARS["b"][0], UPPER_B_VIA)
        for port, y in CELL_BARS:
            bar(cell, port, y)

    # WORDLINE CONTACTS
    contact(cell, 0.255, A_WORDLINE)
    rect(cell, METAL1, 0.11, A_WORDLINE - 0.105, 0.54, A_WORDLINE + 0.105)
    via1(cell, 0.255, A_WORDLINE)
    contact_stack(cell, 2.555, B_WORDLINE)
    if replica:
        # Port A's head turns up to B_WORDLINE and port B's down to
        # A_WORDLINE, clear of the replica bitlines' Metal2.
        rect(cell, METAL2, 0.11, A_WORDLINE - 0.1, 0.40, B_WORDLINE + 0.1)
        rect(cell, METAL2, 2.455, A_WORDLINE - 0.1, 2.655, B_WORDLINE + 0.145)
        if replica_on:
            rect(cell, METAL2, 0.155, B_WORDLINE - 0.1, BARS["a"][0] + 0.145, B_WORDLINE + 0.1)
            via2(cell, BARS["a"][0], B_WORDLINE)
            rect(cell, METAL2, BARS["b"][0] - 0.145, A_WORDLINE - 0.1, 2.655, A_WORDLINE + 0.1)
            via2(cell, BARS["b"][0], A_WORDLINE)
            for port, y in REPLICA_BARS:
                bar(cell, port, y)
        else:
            rect(cell, METAL2, 0.155, B_WORDLINE - 0.1, TRACK_X[1] + 0.145, B_WORDLINE + 0.1)
            via2(cell, TRACK_X[1], B_WORDLINE)
            rect(cell, METAL2, TRACK_X[3] - 0.145, A_WORDLINE - 0.1, 2.655, A_WORDLINE + 0.1)
            via2(cell, TRACK_X[3], A_WORDLINE)
    else:
        rect(cell, METAL2, 0, A_WORDLINE - 0.1, WIDTH, A_WORDLINE + 0.1)
        rect(cell, METAL2, 0, B_WORDLINE - 0.1, WIDTH, B_WORDLINE + 0.1)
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
    return column_x(column) + (WIDTH - offset if column % 2 else offset)


def cell_y(row, offset):
    return row_y(row) + (HEIGHT - offset if row % 2 else offset)


bit_cell = draw_cell("sq_cell8t")
replica_on = draw_cell("sq_cellrep_on", replica=True, replica_on=True)
replica_off = draw_cell("sq_cellrep_off", replica=True)
top = layout.create_cell("sq_array")

for row in range(ROWS):
    for column in range(COLUMNS):
        place(top, bit_cell, column_x(column), row_y(row), column % 2 == 1, row % 2 == 1)

x_replica = column_x(COLUMNS) + REPLICA_GAP
for row in range(ROWS):
    place(top, replica_on if row < REPLICA_ON else replica_off, x_replica, row_y(row), False, row % 2 == 1)

x_left = -TAP_WIDTH
x_right = x_replica + WIDTH + TAP_WIDTH
y_bottom = -TIE_HEIGHT
y_top = row_y(ROWS - 1) + HEIGHT + TIE_HEIGHT
columns = list(range(COLUMNS + 1))


def track_x(column, index):
    if column == COLUMNS:
        return x_replica + TRACK_X[index]
    return cell_x(column, TRACK_X[index])


def to_array_x(column, offset):
    if column == COLUMNS:
        return x_replica + offset
    return cell_x(column, offset)


def bars(column):
    """(port, y) of every landing bar in a column."""
    if column == COLUMNS:
        return [(port, cell_y(row, y)) for row in range(REPLICA_ON) for port, y in REPLICA_BARS]
    return [(port, cell_y(row, y)) for row in range(ROWS) for port, y in CELL_BARS]


def track_names(column, metal):
    if column == COLUMNS:
        return REPLICA_METAL3_TRACKS if metal == 3 else REPLICA_METAL4_TRACKS
    return METAL3_TRACKS if metal == 3 else METAL4_TRACKS


# WELLS, PULL-UP RAILS AND WELL TIES
pair_middles = [row_y(2 * pair) + HEIGHT for pair in range(ROWS // 2)]
for y in pair_middles:
    rect(top, NWELL, x_left + 0.2, y - WELL_HALF, x_right - 0.2, y + WELL_HALF)
    rect(top, PSD, 0, y - WELL_HALF, column_x(COLUMNS // 2) - MID_TAP, y + WELL_HALF)
    rect(top, PSD, column_x(COLUMNS // 2), y - WELL_HALF, x_replica + WIDTH, y + WELL_HALF)
    rect(top, METAL1, x_left + 0.4, y - 0.08, x_right - 0.45, y + 0.08)
    for x in (x_left + 0.7, column_x(COLUMNS // 2) - MID_TAP / 2, x_replica + WIDTH + 0.8):
        rect(top, ACTIV, x - 0.25, y - 0.33, x + 0.25, y + 0.33)
        contact(top, x, y - 0.17)
        contact(top, x, y + 0.17)
        rect(top, METAL1, x - 0.3, y - 0.33, x + 0.3, y + 0.33)
rect(top, METAL1, x_left + 0.4, y_bottom, x_left + 1.0, y_top)
label(top, METAL1_PIN, "vdd", x_left + 0.4, y_bottom, x_left + 1.0, y_bottom + 0.4)

# Shields on the column boundaries, the one between columns 7 and 8 in the
# middle of the well tie column, and on both sides of the replica column
shields = [column_x(column) for column in range(COLUMNS) if column != COLUMNS // 2]
shields += [column_x(COLUMNS // 2) - MID_TAP / 2, x_replica - REPLICA_GAP / 2, x_replica + WIDTH]
tie_rows = (y_bottom, row_y(ROWS // 2) - TIE_HEIGHT, row_y(ROWS - 1) + HEIGHT)
tie_middles = [y + TIE_HEIGHT / 2 for y in tie_rows]
# Metal2 vss line of every row
vss_lines = [cell_y(row, VSS_LINE) for row in range(ROWS)]
track_bottom = y_bottom + 0.2
bitline_bottom = 0.2
# Replica wordline loads below the column: gate heads of port A and port B.
# The top of their Activ keeps pSD.d (0.18 um) to the tie row's pSD above.
LOAD_WIDTH = 10.56
LOAD_LENGTH = 0.13
load_top = y_bottom + 0.25 - 0.18
load_contacts = [load_top - 0.15 - step * (0.16 + 2 * 0.11 + LOAD_LENGTH) for step in range(3)]
load_y = {1: (load_contacts[0] + load_contacts[1]) / 2, 3: (load_contacts[1] + load_contacts[2]) / 2}

# SUBSTRATE TIES
# Tie rows below row 0, between rows 7 and 8 and above row 15 keep every
# NMOS within 15.5 um of a tie (LU.b allows 20 um). Each carries a Metal2 strip
# under the vss tracks.
for index, y in enumerate(tie_rows):
    x_end = x_replica + WIDTH + 0.25
    rect(top, PSD, 0.07, y + 0.25, x_end + 0.03, y + 0.75)
    rect(top, ACTIV, 0.1, y + 0.28, x_end, y + 0.72)
    rect(top, METAL1, -0.3, y + 0.3, x_end, y + 0.7)
    x = 0.3
    while x < x_end - 0.2:
        contact(top, x, y + 0.5)
        x += 0.5
    rect(top, METAL2, -0.3, y + 0.4, x_replica + WIDTH + 0.15, y + 0.6)
label(top, METAL1_PIN, "vss", 0.0, y_bottom + 0.3, 0.4, y_bottom + 0.7)


def tie_down(x, y):
    """Via2 onto the Metal2 of a vss line or tie row, and Via1 on to a tie row's Metal1."""
    via2(top, x, y)
    if y in tie_middles:
        via1(top, x, y)


for x in shields:
    rect(top, METAL3, x - 0.1, track_bottom, x + 0.1, y_top)
    for y in tie_middles + (vss_lines if x < x_replica + WIDTH else []):
        tie_down(x, y)
for y in vss_lines:
    rect(top, METAL2, -0.15, y - 0.1, 0, y + 0.1)
    rect(top, METAL2, column_x(COLUMNS // 2) - MID_TAP, y - 0.1, column_x(COLUMNS // 2), y + 0.1)
    rect(top, METAL2, x_replica - REPLICA_GAP, y - 0.1, x_replica, y + 0.1)

# COLUMN TRACKS
for column in columns:
    # Metal3 bitlines
    for index, name in enumerate(track_names(column, 3)):
        x = track_x(column, index)
        if name != "vss":
            rect(top, METAL3, x - 0.1, bitline_bottom, x + 0.1, y_top)
            label(top, METAL3_PIN, name if column == COLUMNS else f"{name}{column}", x - 0.1, y_top - 0.4, x + 0.1, y_top)
    # Metal3 vss tracks between them, broken around the bars that cross
    # them. A piece too short for the area rule is left out. Each piece
    # reaches vss through a tie row, a Metal2 vss line, or a strap across
    # the three tracks in the middle of a row pair, whose middle track has a
    # Via3 to the Metal4 vss line above.
    for index in (1, 2, 3):
        x = track_x(column, index)
        breaks = sorted(y for port, y in bars(column)
                        if min(to_array_x(column, BARS[port][1]), to_array_x(column, BARS[port][2])) < x + 0.1
                        and max(to_array_x(column, BARS[port][1]), to_array_x(column, BARS[port][2])) > x - 0.1)
        start, pieces = track_bottom, []
        for y in breaks:
            pieces.append((start, y - BAR_HALF - BAR_SPACE))
            start = y + BAR_HALF + BAR_SPACE
        pieces.append((start, y_top))
        for y1, y2 in pieces:
            if y2 - y1 < 0.75:
                continue
            rect(top, METAL3, x - 0.1, y1, x + 0.1, y2)
            ties = [y for y in tie_middles + vss_lines if y1 + 0.145 <= y <= y2 - 0.145]
            straps = [y for y in pair_middles if y1 + 0.15 < y < y2 - 0.15]
            for y in ties:
                tie_down(x, y)
            if ties or straps:
                continue
            # A piece that ends close to its only vss line widens around
            # the via there.
            ends = [y for y in vss_lines if y1 + 0.1 <= y <= y2 - 0.1]
            if not ends:
                raise SystemExit(f"floating vss piece at x {x:.3f}, y {y1:.3f} to {y2:.3f}")
            for y in ends:
                tie_down(x, y)
                rect(top, METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    for y in pair_middles:
        rect(top, METAL3, track_x(column, 1), y - 0.15, track_x(column, 3), y + 0.15)
        via3(top, track_x(column, 2), y)
    # Metal4: vss over the bitlines and the middle track, complement lines
    # (replica wordlines) over the outer vss tracks
    for index, name in enumerate(track_names(column, 4)):
        x = track_x(column, index)
        if name == "vss":
            rect(top, METAL4, x - 0.1, track_bottom, x + 0.1, y_top)
            if index == 2:
                for y in tie_middles:
                    via3(top, x, y)
            else:
                # The Metal4 vss lines over the bitlines reach Metal3 only
                # below row 0, where the bitlines end.
                tie_down(x, tie_middles[0])
                landing(top, METAL3, x, tie_middles[0])
                via3(top, x, tie_middles[0])
            continue
        lowest = load_y[index] - 0.145 if column == COLUMNS else min(y for port, y in bars(column)) - 0.2
        rect(top, METAL4, x - 0.1, lowest, x + 0.1, y_top)
        label(top, METAL4_PIN, name if column == COLUMNS else f"{name}{column}", x - 0.1, y_top - 0.4, x + 0.1, y_top)

# REPLICA WORDLINE LOADS
# Two 10.56 um NMOS of one finger each under columns 12 to 15 and the replica
# column, gates across a shared vss strip, so that they add no width to the
# array. Their gate heads sit right of the Activ, under the replica column,
# and reach the replica wordlines on Metal4 through pads in the Metal3
# tracks below them.
head_x = x_replica + 0.795
load_right = head_x - 0.305
load_left = load_right - LOAD_WIDTH
rect(top, ACTIV, load_left, load_contacts[2] - 0.15, load_right, load_top)
for index in (1, 3):
    y = load_y[index]
    rect(top, GATPOLY, load_left - 0.18, y - LOAD_LENGTH / 2, head_x, y + LOAD_LENGTH / 2)
    square(top, GATPOLY, head_x, y, 0.30)
    contact(top, head_x, y)
    square(top, METAL1, head_x, y, 0.30)
    via1(top, head_x, y)
    strap(top, y, head_x, x_replica + TRACK_X[index])
    landing(top, METAL3, x_replica + TRACK_X[index], y)
    via3(top, x_replica + TRACK_X[index], y)
count = int((LOAD_WIDTH - 0.4) / 0.38) + 1
for y in load_contacts:
    for step in range(count):
        contact(top, load_left + 0.2 + 0.38 * step, y)
    rect(top, METAL1, load_left - 0.4, y - 0.1, load_right - 0.07, y + 0.1)
# Sources, drains and bodies to the tie row's Metal1
rect(top, METAL1, load_left - 0.4, load_contacts[2] - 0.1, load_left - 0.1, y_bottom + 0.5)

# WORDLINE PORTS
for row in range(ROWS):
    for port, offset in (("a_wl", A_WORDLINE), ("b_wl", B_WORDLINE)):
        y = cell_y(row, offset)
        label(top, METAL2_PIN, f"{port}{row}", 0.0, y - 0.1, 0.4, y + 0.1)
        rect(top, METAL2, column_x(COLUMNS // 2) - MID_TAP, y - 0.1, column_x(COLUMNS // 2), y + 0.1)

os.makedirs("build/gds", exist_ok=True)
layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sq_array.gds")
