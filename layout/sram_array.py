#!/usr/bin/env python3
"""Draws the 16 x 16 bit cell array with its replica column and dummy row on IHP SG13G2."""
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "scripts"))
import sram_bitcell as cells  # noqa: E402
from gen_array import BITS, DUMMY_RAILS, REPLICA_ON, WORDS  # noqa: E402
from sram_bitcell import CENTRE, HEIGHT, NMOS_X, WIDTH, WORDLINE_Y, Drawing  # noqa: E402

OUTPUT = ROOT / "build" / "layout" / "sram_array.gds"

# Space from the outer columns to the cell boundary and the heights of the
# tie rows below the dummy row and above row 15. Every shape keeps at least
# half its layer's space rule from the boundary.
MARGIN_X = 0.39
TIE_ROW = 0.59
TOP_ROW = 1.21

# Rows 0 to 7 and rows 8 to 15 are mirrored in pairs, but row 7 ends on the
# vss edge and row 8 starts on the bitline edge. Each bitline then has seven
# shared contacts and two contacts of its own, so bl and blb see the same
# junctions. The two edges cannot share, so they are kept apart.
GAP = 0.51

COLUMNS = BITS + 1
WIDTH_ALL = 2 * MARGIN_X + COLUMNS * WIDTH
DUMMY_Y = TIE_ROW
ROW0_Y = DUMMY_Y + cells.DUMMY_HEIGHT
TOP_Y = ROW0_Y + WORDS * HEIGHT + GAP
HEIGHT_ALL = TOP_Y + TOP_ROW

# The data wordlines cross the replica column in Metal3 clear of its cells'
# landings and jog up to the cells' wordline height before column 0
PASS_Y = 0.225
JOG_X = 3.00


def column_x(column):
    """Left edge of a column; column 0 is the replica column."""
    return MARGIN_X + column * WIDTH


def row_y(row):
    return ROW0_Y + row * HEIGHT + (GAP if row >= WORDS // 2 else 0)


def mirrored(row):
    """Rows whose vss edge is at the top."""
    return row % 2 == (1 if row < WORDS // 2 else 0)


def local_y(row, y):
    """A height in a row's own cell frame, as drawn in the array."""
    return row_y(row) + (HEIGHT - y if mirrored(row) else y)


def place_rows(d, bitcell, replica_cells):
    for row in range(WORDS):
        trans = db.Trans.M0 if mirrored(row) else db.Trans.R0
        y = row_y(row) + (HEIGHT if mirrored(row) else 0)
        d.place(replica_cells[row < REPLICA_ON], trans, column_x(0), y)
        for column in range(1, COLUMNS):
            d.place(bitcell, trans, column_x(column), y)


def draw_wells(d):
    for column in range(COLUMNS):
        x = column_x(column)
        d.box("nwell", x + cells.NWELL_LEFT, DUMMY_Y + 0.53, x + WIDTH - cells.NWELL_LEFT, TOP_Y + 0.90)
        d.box("psd", x + cells.PSD_LEFT, ROW0_Y - 0.33, x + WIDTH - cells.PSD_LEFT, TOP_Y + 0.33)


def draw_gap(d):
    """Lines of every column across the gap between rows 7 and 8."""
    bottom = row_y(WORDS // 2 - 1) + HEIGHT
    top = row_y(WORDS // 2)
    for column in range(COLUMNS):
        x = column_x(column)
        for line in (0, NMOS_X, CENTRE, WIDTH - NMOS_X, WIDTH):
            d.box("metal2", x + line - 0.10, bottom, x + line + 0.10, top)


def tie_strip(d, x0, x1, y):
    """Substrate tie from x0 to x1, 0.30 um high, contacts every 0.44 um."""
    d.box("activ", x0, y - 0.15, x1, y + 0.15)
    d.box("psd", x0 - 0.03, y - 0.18, x1 + 0.03, y + 0.18)
    count = int((x1 - x0 - 0.30) / 0.44) + 1
    start = round(((x0 + x1) / 2 - (count - 1) * 0.22) / 0.005) * 0.005
    for k in range(count):
        d.cont(start + k * 0.44, y)


def draw_bottom(d, dummy_cells, dummy_end):
    """Dummy row with rwl, and the substrate tie row with the vss strap."""
    d.place(dummy_end, db.Trans.R0, column_x(0), DUMMY_Y)
    for bit in range(BITS):
        d.place(dummy_cells[DUMMY_RAILS[bit]], db.Trans.R0, column_x(bit + 1), DUMMY_Y)

    # rwl along the dummy row, and up the replica column to its cells on rwl
    rwl_y = DUMMY_Y + cells.DUMMY_WORDLINE_Y
    d.box("metal3", 0, rwl_y - 0.10, column_x(COLUMNS), rwl_y + 0.10)
    track = column_x(0) + cells.REPLICA_TRACK_X
    d.via(3, track, rwl_y)
    d.box("metal4", track - 0.10, rwl_y - 0.145, track + 0.10,
          max(local_y(row, cells.PIECE_Y) for row in range(REPLICA_ON)) + 0.10)

    # substrate ties with the vss strap over them. vdd has its strap at the
    # top only: one here in Metal3 added about 3 fF to rwl.
    tie_y = DUMMY_Y - 0.255
    tie_strip(d, 0.185, WIDTH_ALL - 0.185, tie_y)
    d.box("metal1", 0, tie_y - 0.15, WIDTH_ALL, tie_y + 0.15)
    for column in range(COLUMNS):
        x = column_x(column)
        d.box("metal2", x - 0.10, tie_y - 0.145, x + 0.10, DUMMY_Y)
        d.via(1, x, tie_y)
    x = column_x(COLUMNS)
    d.box("metal2", x - 0.10, tie_y - 0.145, x + 0.10, DUMMY_Y)
    d.via(1, x, tie_y)

    # the replica column's complement line stays at vdd, through its N-well tie's wire
    x = column_x(0) + WIDTH - NMOS_X
    y = DUMMY_Y + cells.TIE_Y
    d.box("metal1", column_x(0) + WIDTH - 1.43, y - 0.105, x + 0.145, y + 0.105)
    d.via(1, x, y)


def draw_top(d):
    """N-well ties in every column, substrate ties between the wells, straps."""
    tie_y = TOP_Y + 0.51
    vdd_y = TOP_Y + 0.45
    vss_y = TOP_Y + 0.955
    for column in range(COLUMNS):
        x = column_x(column)
        d.box("activ", x + 1.17, tie_y - 0.15, x + WIDTH - 1.17, tie_y + 0.15)
        for tie_x in (1.56, WIDTH - 1.56):
            d.cont(x + tie_x, tie_y)
        d.box("metal1", x + 1.43, tie_y - 0.105, x + WIDTH - 1.43, tie_y + 0.105)
        d.box("metal2", x + CENTRE - 0.10, TOP_Y, x + CENTRE + 0.10, tie_y + 0.145)
        d.via(1, x + CENTRE, tie_y)
        d.via(2, x + CENTRE, vdd_y)

    for column in range(COLUMNS + 1):
        x = column_x(column)
        left, right = max(x - 0.69, 0.185), min(x + 0.69, WIDTH_ALL - 0.185)
        tie_strip(d, left, right, tie_y)
        d.box("metal1", max(x - 0.60, 0.10), tie_y - 0.105, min(x + 0.60, WIDTH_ALL - 0.10), tie_y + 0.105)
        d.box("metal1", x - 0.105, tie_y - 0.145, x + 0.105, tie_y + 0.145)
        d.box("metal2", x - 0.10, TOP_Y, x + 0.10, vss_y + 0.145)
        d.via(1, x, tie_y)
        d.via(2, x, vss_y)

    # bitline ends match the last contacts' stubs
    for column in range(COLUMNS):
        for line in (NMOS_X, WIDTH - NMOS_X):
            x = column_x(column) + line
            d.box("metal2", x - 0.10, TOP_Y, x + 0.10, TOP_Y + 0.145)

    # the replica column's off cells hold their wordline pieces at vss
    track = column_x(0) + cells.REPLICA_TRACK_X
    d.box("metal4", track - 0.10, local_y(REPLICA_ON, WORDLINE_Y) - 0.145, track + 0.10, vss_y + 0.145)
    d.via(3, track, vss_y)

    d.box("metal3", 0, vdd_y - 0.145, WIDTH_ALL, vdd_y + 0.145)
    d.box("metal3", 0, vss_y - 0.15, WIDTH_ALL, vss_y + 0.15)


def draw_sides(d):
    """vss pads where the missing neighbour column would have its own, so
    that the outer bitlines see what the inner ones see (without them blb15
    came out 3% lighter than bl15)."""
    right = column_x(COLUMNS)
    left = column_x(0)
    for row in range(WORDS):
        for x, y, stub in ((right, local_y(row, 0), 0.30), (left, local_y(row, HEIGHT), -0.30)):
            d.box("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            d.box("metal1", min(x, x + stub), y - 0.08, max(x, x + stub), y + 0.08)
            d.via(1, x, y)


def draw_wordlines(d):
    """Each data wordline crosses the replica column to column 0."""
    x = column_x(0)
    for row in range(WORDS):
        low, high = sorted((local_y(row, PASS_Y), local_y(row, WORDLINE_Y)))
        d.box("metal3", 0, local_y(row, PASS_Y) - 0.10, x + JOG_X + 0.20, local_y(row, PASS_Y) + 0.10)
        d.box("metal3", x + JOG_X, low - 0.10, x + JOG_X + 0.20, high + 0.10)
        d.box("metal3", x + JOG_X, local_y(row, WORDLINE_Y) - 0.10, x + WIDTH, local_y(row, WORDLINE_Y) + 0.10)


def bitline_pin(d, name, x):
    d.box("metal2", x - 0.10, 0, x + 0.10, DUMMY_Y)
    d.pin("metal2", name, x - 0.10, 0, x + 0.10, 0.35)


def draw_pins(d):
    for row in range(WORDS):
        y = local_y(row, PASS_Y)
        d.pin("metal3", f"wl{row}", 0, y - 0.10, 0.50, y + 0.10)
    y = DUMMY_Y + cells.DUMMY_WORDLINE_Y
    d.pin("metal3", "rwl", 0, y - 0.10, 0.50, y + 0.10)

    for bit in range(BITS):
        x = column_x(bit + 1)
        bitline_pin(d, f"bl{bit}", x + NMOS_X)
        bitline_pin(d, f"blb{bit}", x + WIDTH - NMOS_X)
    bitline_pin(d, "rbl", column_x(0) + NMOS_X)

    tie_y = DUMMY_Y - 0.255
    d.pin("metal1", "vss", 0, tie_y - 0.15, 0.50, tie_y + 0.15)
    y = TOP_Y + 0.45
    d.pin("metal3", "vdd", 0, y - 0.145, 0.50, y + 0.145)


def draw_array(layout):
    half = cells.draw_halfcell(layout)
    bitcell = cells.draw_bitcell(layout, half)
    replica_cells = {on: cells.draw_replica_cell(layout, half, on) for on in (True, False)}
    halves = {rail: cells.draw_dummy_half(layout, rail) for rail in sorted(set(sum(DUMMY_RAILS, ())))}
    dummy_end = cells.draw_dummy_end(layout)
    dummy_cells = {rails: cells.draw_dummy_cell(layout, dummy_end, halves, rails)
                   for rails in sorted(set(DUMMY_RAILS))}

    top = layout.create_cell("sram_array")
    d = Drawing(layout, top)
    place_rows(d, bitcell, replica_cells)
    draw_wells(d)
    draw_gap(d)
    draw_bottom(d, dummy_cells, dummy_end)
    draw_top(d)
    draw_wordlines(d)
    draw_sides(d)
    draw_pins(d)
    d.box("boundary", 0, 0, WIDTH_ALL, HEIGHT_ALL)
    return top


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    layout = db.Layout()
    layout.dbu = 0.001
    draw_array(layout)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    main()
