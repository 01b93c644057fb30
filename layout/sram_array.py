#!/usr/bin/env python3
"""Draws the 16 x 16 bit cell array with its replica column on IHP SG13G2."""
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "sram_array.gds"

WORDS = 16
BITS = 16
REPLICA_ON = 4

# Cell pitch in um. The cell is point symmetric about its centre: the true
# half is drawn once and the complement half is the same cell turned by 180
# degrees.
WIDTH = 4.0
HEIGHT = 1.8
CENTRE = WIDTH / 2

# Heights of the inverter gate, the storage node and the access gate in the
# true half. The complement half has them at HEIGHT minus these.
GATE_Y = 0.66
NODE_Y = HEIGHT - GATE_Y
ACCESS_Y = 1.51
WORDLINE_Y = HEIGHT / 2

# x of the pull-down and access column (contacts and bitline), the pull-up
# contact column and the wordline contact in the gap between the wells
NMOS_RIGHT = 0.86
NMOS_X = 0.71
PMOS_X = 1.63
WL_X = 1.17

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
}
PIN_LAYERS = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50}

CONT = 0.16
VIA = 0.19


def nm(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def square(self, layer, x, y, size):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def cont(self, x, y):
        self.square("cont", x, y, CONT)

    def via(self, number, x, y):
        self.square(f"via{number}", x, y, VIA)

    def pin(self, metal, name, x0, y0, x1, y1):
        number = PIN_LAYERS[metal]
        self.box(metal, x0, y0, x1, y1)
        self.cell.shapes(self.layout.layer(number, 2)).insert(
            db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
        text = db.Text(name, db.Trans(nm((x0 + x1) / 2), nm((y0 + y1) / 2)))
        self.cell.shapes(self.layout.layer(number, 25)).insert(text)


def draw_halfcell(layout):
    """True half: pull-down, access and pull-up of the node on bl."""
    cell = layout.create_cell("sram_halfcell")
    d = Drawing(layout, cell)

    # pull-down and access diffusion, vss contact at the bottom edge and
    # bitline contact at the top edge, both shared with the mirrored row
    d.box("activ", NMOS_RIGHT - 0.50, -0.15, NMOS_RIGHT, NODE_Y + 0.15)
    d.box("activ", NMOS_RIGHT - 0.20, NODE_Y, NMOS_RIGHT, HEIGHT - 0.15)
    d.box("activ", NMOS_RIGHT - 0.30, HEIGHT - 0.15, NMOS_RIGHT, HEIGHT + 0.15)
    for y in (0, NODE_Y, HEIGHT):
        d.cont(NMOS_X, y)

    # pull-up diffusion, widened outwards at its contacts
    d.box("activ", PMOS_X, -0.15, PMOS_X + 0.15, NODE_Y + 0.15)
    for y in (0, NODE_Y):
        d.box("activ", PMOS_X - 0.15, y - 0.15, PMOS_X + 0.15, y + 0.15)
        d.cont(PMOS_X, y)

    # wells and implant, shared with the other half
    d.box("nwell", CENTRE - 0.83, 0, CENTRE + 0.83, HEIGHT)
    d.box("psd", CENTRE - 0.70, 0, CENTRE + 0.70, HEIGHT)

    # substrate tie on the column edge
    d.box("activ", -0.15, -0.30, 0.15, 0.30)
    d.box("psd", -0.18, -0.35, 0.18, 0.35)
    d.cont(0, 0)

    # inverter gate: 0.13 um over the pull-down, 0.30 um over the pull-up,
    # ending in a contact at the centre under the other node's wire
    d.box("poly", NMOS_RIGHT - 0.68, GATE_Y - 0.065, CENTRE - 0.83, GATE_Y + 0.065)
    d.box("poly", CENTRE - 0.83, GATE_Y - 0.15, CENTRE + 0.15, GATE_Y + 0.15)
    d.cont(CENTRE, GATE_Y)

    # access gate and its contact between the wells
    d.box("poly", NMOS_RIGHT - 0.38, ACCESS_Y - 0.065, WL_X - 0.15, ACCESS_Y + 0.065)
    d.box("poly", WL_X - 0.15, ACCESS_Y - 0.15, WL_X + 0.15, ACCESS_Y + 0.15)
    d.cont(WL_X, ACCESS_Y)

    # storage node wire, to the other half's gate contact at the centre
    d.box("metal1", NMOS_X - 0.13, NODE_Y - 0.08, CENTRE + 0.13, NODE_Y + 0.08)

    # vss to the tie and the column's vss line
    d.box("metal1", -0.145, -0.105, NMOS_X + 0.13, 0.105)
    d.via(1, 0, 0)
    d.box("metal2", -0.10, 0, 0.10, HEIGHT)

    # vdd to the centre line
    d.box("metal1", PMOS_X - 0.13, -0.105, CENTRE + 0.145, 0.105)
    d.via(1, CENTRE, 0)
    d.box("metal2", CENTRE - 0.10, 0, CENTRE + 0.10, HEIGHT)

    # bitline
    d.box("metal1", NMOS_X - 0.115, HEIGHT - 0.20, NMOS_X + 0.115, HEIGHT + 0.20)
    d.via(1, NMOS_X, HEIGHT)
    d.box("metal2", NMOS_X - 0.10, 0, NMOS_X + 0.10, HEIGHT)

    # access gate up to the wordline strap in Metal3
    d.box("metal1", WL_X - 0.16, ACCESS_Y - 0.105, WL_X + 0.28, ACCESS_Y + 0.105)
    d.via(1, WL_X, ACCESS_Y)
    d.box("metal2", WL_X - 0.10, WORDLINE_Y - 0.145, WL_X + 0.10, ACCESS_Y + 0.145)
    d.via(2, WL_X, WORDLINE_Y)
    return cell


def place_halves(cell, half):
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.R0, 0, 0)))
    cell.insert(db.CellInstArray(half.cell_index(),
                                 db.Trans(db.Trans.R180, nm(WIDTH), nm(HEIGHT))))


def draw_bitcell(layout, half):
    cell = layout.create_cell("sram_bitcell")
    place_halves(cell, half)
    Drawing(layout, cell).box("metal3", 0, WORDLINE_Y - 0.10, WIDTH, WORDLINE_Y + 0.10)
    return cell


def draw_replica_cell(layout, half):
    """Bit cell with the complement node on vdd and its own wordline piece."""
    cell = layout.create_cell("sram_replica_cell")
    place_halves(cell, half)
    d = Drawing(layout, cell)

    # complement node (the true gate contact) to the vdd line
    d.box("metal1", CENTRE - 0.145, GATE_Y - 0.105, CENTRE + 0.145, GATE_Y + 0.105)
    d.via(1, CENTRE, GATE_Y)

    # wordline cut at both column edges
    d.box("metal3", WL_X - 0.17, WORDLINE_Y - 0.10, WIDTH - WL_X + 0.17, WORDLINE_Y + 0.10)
    return cell


# Replica column lines in Metal4, x within the replica cell
RWL_X = CENTRE - 0.40
REPLICA_VSS_X = CENTRE + 0.50


def draw_edge(d, flip, columns):
    """Ties and supply straps along the bottom edge, or the top edge when flip."""
    top = WORDS * HEIGHT

    def box(layer, x0, y0, x1, y1):
        if flip:
            y0, y1 = top - y1, top - y0
        d.box(layer, x0, y0, x1, y1)

    def square(layer, x, y, size):
        d.square(layer, x, top - y if flip else y, size)

    for column in range(columns):
        x = column * WIDTH

        # well, implant and well tie under the column's vdd line
        box("psd", x + CENTRE - 0.70, -0.33, x + CENTRE + 0.70, 0)
        box("nwell", x + CENTRE - 0.83, -1.05, x + CENTRE + 0.83, 0)
        box("activ", x + CENTRE - 0.20, -0.80, x + CENTRE + 0.20, -0.45)
        square("cont", x + CENTRE, -0.625, CONT)
        box("metal1", x + CENTRE - 0.20, -0.80, x + CENTRE + 0.20, -0.45)
        square("via1", x + CENTRE, -0.625, VIA)
        box("metal2", x + CENTRE - 0.10, -1.20, x + CENTRE + 0.10, 0)
        square("via2", x + CENTRE, -1.05, VIA)

        # complement bitline contact on the edge row
        box("metal2", x + WIDTH - NMOS_X - 0.10, -0.25, x + WIDTH - NMOS_X + 0.10, 0)

    # vss lines between columns down to the tie row
    for column in range(columns + 1):
        x = column * WIDTH
        box("metal2", x - 0.10, -1.75, x + 0.10, 0)
        square("via1", x, -1.60, VIA)

    # substrate tie row with its vss strap, and the vdd strap
    width = columns * WIDTH
    box("activ", -0.15, -1.75, width + 0.15, -1.45)
    box("psd", -0.18, -1.78, width + 0.18, -1.42)
    for step in range(int(width)):
        square("cont", step + 0.5, -1.60, CONT)
    box("metal1", -0.20, -1.75, width + 0.20, -1.45)
    box("metal3", -0.20, -1.20, width + 0.20, -0.90)

    # replica column: rblb on vdd, its vss line down to the tie row
    replica = BITS * WIDTH
    box("metal2", replica + WIDTH - NMOS_X - 0.10, -1.20, replica + WIDTH - NMOS_X + 0.10, 0)
    square("via2", replica + WIDTH - NMOS_X, -1.05, VIA)
    box("metal2", replica + REPLICA_VSS_X - 0.15, -1.75, replica + REPLICA_VSS_X + 0.15, -1.25)
    box("metal3", replica + REPLICA_VSS_X - 0.25, -1.75, replica + REPLICA_VSS_X + 0.25, -1.45)
    for number in (1, 2, 3):
        square(f"via{number}", replica + REPLICA_VSS_X, -1.60, VIA)


def bitline_pin(d, name, x):
    d.box("metal2", x - 0.10, -2.65, x + 0.10, 0)
    d.via(2, x, -2.40)
    d.pin("metal3", name, x - 0.15, -2.65, x + 0.15, -2.15)


def draw_array(layout, bitcell, replica_cell):
    top = layout.create_cell("sram_array")
    d = Drawing(layout, top)

    # rows mirrored in pairs so that neighbours share contacts
    for row in range(WORDS):
        if row % 2 == 0:
            trans = (db.Trans.R0, row * HEIGHT)
        else:
            trans = (db.Trans.M0, (row + 1) * HEIGHT)
        for column in range(BITS + 1):
            cell = replica_cell if column == BITS else bitcell
            top.insert(db.CellInstArray(
                cell.cell_index(), db.Trans(trans[0], nm(column * WIDTH), nm(trans[1]))))

    columns = BITS + 1
    draw_edge(d, False, columns)
    draw_edge(d, True, columns)

    # replica wordline and the off cells' gate line down the replica column
    replica = BITS * WIDTH
    height = WORDS * HEIGHT
    d.box("metal4", replica + RWL_X - 0.10, -2.65, replica + RWL_X + 0.10, height)
    d.box("metal4", replica + REPLICA_VSS_X - 0.10, -1.75,
          replica + REPLICA_VSS_X + 0.10, height + 1.75)
    for row in range(WORDS):
        x = RWL_X if row < REPLICA_ON else REPLICA_VSS_X
        d.via(3, replica + x, row * HEIGHT + WORDLINE_Y)

    # ports
    for row in range(WORDS):
        y = row * HEIGHT + WORDLINE_Y
        d.pin("metal3", f"wl{row}", -0.20, y - 0.10, 0.40, y + 0.10)
    for column in range(BITS):
        bitline_pin(d, f"bl{column}", column * WIDTH + NMOS_X)
        bitline_pin(d, f"blb{column}", column * WIDTH + WIDTH - NMOS_X)
    bitline_pin(d, "rbl", replica + NMOS_X)
    d.pin("metal4", "rwl", replica + RWL_X - 0.10, -2.65, replica + RWL_X + 0.10, -2.15)
    d.pin("metal3", "vdd", -0.20, -1.20, 0.40, -0.90)
    d.pin("metal1", "vss", -0.20, -1.75, 0.40, -1.45)
    return top


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    layout = db.Layout()
    layout.dbu = 0.001
    half = draw_halfcell(layout)
    bitcell = draw_bitcell(layout, half)
    replica_cell = draw_replica_cell(layout, half)
    draw_array(layout, bitcell, replica_cell)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    main()
