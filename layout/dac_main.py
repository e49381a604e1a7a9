#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dac_main.py  drawn main DAC array, common-centroid, SG13G2
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "dac_main.gds"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
M1_TEXT  = (8, 25)
VIA1     = (19, 0)
METAL2   = (10, 0)
M2_TEXT  = (10, 25)
PSD      = (14, 0)

# ------------------------------------------------------------------------------
# Sizes in um
# ------------------------------------------------------------------------------
GRID        = 0.005
UNITS       = 7
PART_W      = 4.0             # source part, channel across the row
PART_L      = 36.0
DIFFUSION   = 0.34            # Activ past the gate, room for one contact
PART_X      = PART_L + 2 * DIFFUSION
GAP         = 3.0             # between parts of a row, holds two src tracks
COL_PITCH   = PART_X + GAP
ROW_PITCH   = 6.2
TRACK_A     = 0.9             # src track of rows 0 and 3, from the part's drain edge
TRACK_B     = 2.1             # src track of rows 1 and 2
TRACK_W     = 0.3
CELL_PITCH  = 5.5             # cascode and switch cells
CANCEL_W    = 0.50            # cancellation device width, as in the schematic
LEVEL_PITCH = 1.5             # src joiners between the array and the cells
TIE_TOP     = 0.7             # tie strip under a row, from the row's Activ
TIE_BOTTOM  = 1.2

ARRAY_X     = 2.0             # left edge of the left dummy column
ARRAY_Y     = 20.2            # bottom of the bottom dummy row
SWITCH_Y    = 2.6             # bottom of the switch Activ
CASCODE_Y   = 6.4             # bottom of the cascode Activ
PAD_Y       = 2.0             # gate contacts of the data inputs
RING_Y      = 0.5             # bottom tie of the ring

ROWS        = range(-1, 5)    # -1 and 4 hold dummies
COLUMNS     = range(-1, UNITS + 1)

cell = gdstk.Cell("dac_main")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cuts(layer, size, pitch, x0, y0, x1, y1):
    """An array of square cuts, centred in the box."""
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (nx - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            box(layer, x, y, x + size, y + size)


def contacts(x0, y0, x1, y1, pitch=0.34):
    cuts(CONT, 0.16, pitch, x0, y0, x1, y1)


def via(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def tie(x0, y0, x1, y1):
    """Substrate tie on vss: Activ in pSD, contacts at 1 um for LU.d1."""
    box(ACTIV, x0, y0, x1, y1)
    box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    box(METAL1, x0, y0, x1, y1)
    contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07, pitch=1.0)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
def column_x(column):
    return ARRAY_X + (column + 1) * COL_PITCH


def row_y(row):
    return ARRAY_Y + (row + 1) * ROW_PITCH


def unit_at(row, column):
    """Rows 0 and 3 take the units in order, rows 1 and 2 reversed."""
    return column if row in (0, 3) else UNITS - 1 - column


def track_x(column, row):
    drain_edge = column_x(column) + PART_X
    return drain_edge + (TRACK_A if row in (0, 3) else TRACK_B)


def mirrored(x, side, a, b):
    """The span a..b from the cell centre x, on the left for side -1."""
    return tuple(sorted((x + side * a, x + side * b)))


CENTRE = column_x(3) + PART_X / 2
CELL_X = [CENTRE + (unit - 3) * CELL_PITCH for unit in range(UNITS)]
LEFT = ARRAY_X - 2.0
RIGHT = column_x(UNITS) + PART_X + 2.0
TOP = row_y(5) - TIE_TOP
VBN_X = column_x(-1) + PART_X + GAP / 2
LEVEL_ORDER = (0, 6, 1, 5, 2, 4, 3)
LEVEL_Y = {unit: row_y(-1) - 2.6 - index * LEVEL_PITCH for index, unit in enumerate(LEVEL_ORDER)}


# ------------------------------------------------------------------------------
# Source parts, W 4 um L 36 um, drawn by hand past the PCell's 10 um limit
# ------------------------------------------------------------------------------
def source_part(x, y, dummy):
    gate_x0, gate_x1 = x + DIFFUSION, x + DIFFUSION + PART_L
    box(ACTIV, x, y, x + PART_X, y + PART_W)
    box(GATPOLY, gate_x0, y - 0.18, gate_x1, y + PART_W + 0.53)
    contacts(gate_x0 + 0.3, y + PART_W + 0.3, gate_x1 - 0.3, y + PART_W + 0.46, pitch=1.0)

    # source to the tie below
    contacts(x + 0.07, y + 0.07, x + 0.23, y + PART_W - 0.07)
    box(METAL1, x + 0.02, y - TIE_TOP, x + 0.28, y + PART_W - 0.17)

    # drain
    drain_x = x + PART_X - 0.23
    contacts(drain_x, y + 0.07, drain_x + 0.16, y + PART_W - 0.07)
    if not dummy:
        box(METAL1, drain_x - 0.05, y + 0.17, drain_x + 0.21, y + PART_W - 0.17)
        return

    # LVS drops a dummy only when its gate, drain and source are all on vss.
    box(METAL1, drain_x - 0.05, y - TIE_TOP, drain_x + 0.21, y + PART_W - 0.17)
    box(METAL1, gate_x0, y + PART_W + 0.25, gate_x1, y + ROW_PITCH - TIE_TOP)


def array():
    for row in ROWS:
        y = row_y(row)
        for column in COLUMNS:
            dummy = row in (-1, 4) or column in (-1, UNITS)
            source_part(column_x(column), y, dummy)
            if not dummy:
                drain_edge = column_x(column) + PART_X
                tx = track_x(column, row)
                box(METAL1, drain_edge - 0.28, y + 1.8, tx + 0.15, y + 2.2)
                via(tx, y + 2.0)
        if row in (-1, 4):
            continue

        # gate bar and its strap on vbn
        bar_x0 = column_x(0) + DIFFUSION
        bar_x1 = column_x(UNITS - 1) + DIFFUSION + PART_L
        box(GATPOLY, bar_x0, y + PART_W + 0.23, bar_x1, y + PART_W + 0.53)
        box(METAL1, VBN_X - 0.15, y + PART_W + 0.25, bar_x1, y + PART_W + 0.51)
        via(VBN_X, y + PART_W + 0.38)

    # src tracks, from the upper row of their pair down to the joiners
    for column in range(UNITS):
        for row in (3, 2):
            unit = unit_at(row, column)
            tx = track_x(column, row)
            box(METAL2, tx - TRACK_W / 2, LEVEL_Y[unit] - 0.15, tx + TRACK_W / 2, row_y(row) + 2.15)

    # vbn down to the edge
    box(METAL2, VBN_X - 0.15, 0.0, VBN_X + 0.15, row_y(3) + PART_W + 0.53)
    label(M2_TEXT, "vbn", VBN_X, 0.15)


# ------------------------------------------------------------------------------
# Joiners: each unit's two src tracks and the drop to its cascode
# ------------------------------------------------------------------------------
def joiners():
    for unit in range(UNITS):
        y = LEVEL_Y[unit]
        xs = [track_x(column, row) for row in range(4) for column in range(UNITS)
              if unit_at(row, column) == unit]
        xs = sorted(set(xs)) + [CELL_X[unit]]
        box(METAL1, min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
        for x in xs:
            via(x, y)
        box(METAL2, CELL_X[unit] - 0.15, CASCODE_Y + 1.15, CELL_X[unit] + 0.15, y + 0.15)


# ------------------------------------------------------------------------------
# Cascode, switch pair and cancellation pair of one unit
# ------------------------------------------------------------------------------
def data_input(gate_x0, gate_x1, gate_top, pad_x, name):
    """Gate jogged to its own pad, then a Metal2 line down to the edge."""
    box(GATPOLY, gate_x0, PAD_Y - 0.15, gate_x1, gate_top)
    box(GATPOLY, min(gate_x0, pad_x - 0.15), PAD_Y - 0.15, max(gate_x1, pad_x + 0.15), PAD_Y + 0.15)
    contacts(pad_x - 0.08, PAD_Y - 0.08, pad_x + 0.08, PAD_Y + 0.08)
    box(METAL1, pad_x - 0.15, PAD_Y - 0.6, pad_x + 0.15, PAD_Y + 0.13)
    box(VIA1, pad_x - 0.095, PAD_Y - 0.545, pad_x + 0.095, PAD_Y - 0.355)
    box(METAL2, pad_x - 0.13, 0.0, pad_x + 0.13, PAD_Y - 0.3)
    label(M2_TEXT, name, pad_x, 0.15)


def unit_cell(unit, x):
    # cascode, source on top, tail below
    box(ACTIV, x - 2.0, CASCODE_Y, x + 2.0, CASCODE_Y + 1.18)
    contacts(x - 1.93, CASCODE_Y + 0.07, x + 1.93, CASCODE_Y + 0.23)
    contacts(x - 1.93, CASCODE_Y + 0.95, x + 1.93, CASCODE_Y + 1.11)
    box(METAL1, x - 1.83, CASCODE_Y + 0.07, x + 1.83, CASCODE_Y + 0.23)
    box(METAL1, x - 1.83, CASCODE_Y + 0.95, x + 1.83, CASCODE_Y + 1.11)
    box(METAL1, x - 0.2, CASCODE_Y + 0.95, x + 0.2, CASCODE_Y + 1.45)
    box(VIA1, x - 0.095, CASCODE_Y + 1.205, x + 0.095, CASCODE_Y + 1.395)

    # switch pair on one Activ, tail in the middle
    box(ACTIV, x - 0.66, SWITCH_Y, x + 0.66, SWITCH_Y + 1.0)
    for cx in (-0.59, -0.08, 0.43):
        contacts(x + cx, SWITCH_Y + 0.07, x + cx + 0.16, SWITCH_Y + 0.93)
    box(METAL1, x - 0.1, SWITCH_Y + 0.03, x + 0.1, CASCODE_Y + 0.23)

    # each half is the mirror of the other: outp, d and cp on the left
    for side, switch_in, cancel_in, bus_y in ((-1, "d", "cp", SWITCH_Y + 2.2), (1, "db", "cn", SWITCH_Y + 3.2)):
        def at(a, b):
            return mirrored(x, side, a, b)

        x0, x1 = at(1.26, 2.07)
        box(ACTIV, x0, SWITCH_Y + 0.5 - CANCEL_W / 2, x1, SWITCH_Y + 0.5 + CANCEL_W / 2)
        for a, b in ((1.33, 1.49), (1.84, 2.0)):
            x0, x1 = at(a, b)
            contacts(x0, SWITCH_Y + 0.57 - CANCEL_W / 2, x1, SWITCH_Y + 0.43 + CANCEL_W / 2)
            box(METAL1, x0, SWITCH_Y + 0.2, x1, SWITCH_Y + 1.6)
        x0, x1 = at(0.43, 0.59)
        box(METAL1, x0, SWITCH_Y + 0.03, x1, SWITCH_Y + 1.6)
        x0, x1 = at(0.43, 2.0)
        box(METAL1, x0, SWITCH_Y + 1.3, x1, SWITCH_Y + 1.6)

        # output riser to its bus; both risers cross both buses, so that the halves stay mirrors
        x0, x1 = at(0.95, 1.25)
        box(METAL1, x0, SWITCH_Y + 1.3, x1, SWITCH_Y + 3.35)
        box(VIA1, x + side * 1.1 - 0.095, bus_y - 0.095, x + side * 1.1 + 0.095, bus_y + 0.095)

        # data inputs
        data_input(*at(0.19, 0.32), SWITCH_Y + 1.18, x + side * 0.6, f"{switch_in}{unit}")
        data_input(*at(1.6, 1.73), SWITCH_Y + 1.005, x + side * 1.8, f"{cancel_in}{unit}")


def cells():
    for unit, x in enumerate(CELL_X):
        unit_cell(unit, x)

    # cascode gate bar on vbc, contacted between the cells
    x0, x1 = CELL_X[0] - 3.5, CELL_X[-1] + 3.5
    box(GATPOLY, x0, CASCODE_Y + 0.34, x1, CASCODE_Y + 0.84)
    box(METAL2, x0, CASCODE_Y + 0.46, x1, CASCODE_Y + 0.72)
    for gap in range(UNITS + 1):
        gx = CELL_X[0] - 2.75 + gap * CELL_PITCH
        contacts(gx - 0.25, CASCODE_Y + 0.51, gx + 0.25, CASCODE_Y + 0.67)
        box(METAL1, gx - 0.35, CASCODE_Y + 0.41, gx + 0.35, CASCODE_Y + 0.77)
        box(VIA1, gx - 0.095, CASCODE_Y + 0.495, gx + 0.095, CASCODE_Y + 0.685)
    label(M2_TEXT, "vbc", x0 + 0.2, CASCODE_Y + 0.59)

    # two equal output buses
    x0, x1 = CELL_X[0] - CELL_PITCH / 2, CELL_X[-1] + CELL_PITCH / 2
    for name, y in (("outp", SWITCH_Y + 2.2), ("outn", SWITCH_Y + 3.2)):
        box(METAL2, x0, y - 0.2, x1, y + 0.2)
        label(M2_TEXT, name, x0 + 0.2, y)

    # vbc bounces at every code change and lies beside outn alone, so a vss
    # shield runs between them; its mirror below outp keeps both loads equal
    x0, x1 = CELL_X[0] - 3.5, CELL_X[-1] + 3.5
    shields = (SWITCH_Y + 1.59, SWITCH_Y + 3.81)
    for y in shields:
        box(METAL2, x0, y - 0.13, x1, y + 0.13)
    for gap in range(UNITS + 1):
        gx = CELL_X[0] - 2.75 + gap * CELL_PITCH
        for y in shields:
            via(gx, y)
        box(METAL1, gx - 0.15, RING_Y + 0.25, gx + 0.15, shields[1])


# ------------------------------------------------------------------------------
# Substrate ties: a ring, and a strip under every row
# ------------------------------------------------------------------------------
def ties():
    for row in list(ROWS) + [5]:
        y = row_y(row)
        tie(LEFT + 0.5, y - TIE_BOTTOM, RIGHT - 0.5, y - TIE_TOP)
    tie(LEFT, RING_Y, RIGHT, RING_Y + 0.5)
    tie(LEFT, RING_Y + 0.5, LEFT + 0.5, TOP)
    tie(RIGHT - 0.5, RING_Y + 0.5, RIGHT, TOP)
    label(M1_TEXT, "vss", LEFT + 0.25, RING_Y + 0.25)


def main():
    array()
    joiners()
    cells()
    ties()
    library = gdstk.Library("dac_main", unit=1e-6, precision=1e-9)
    library.add(cell)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    x0y0, x1y1 = cell.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {x1y1[0] - x0y0[0]:.2f} x {x1y1[1] - x0y0[1]:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
