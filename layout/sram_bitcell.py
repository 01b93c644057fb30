"""Bit cell, replica cell and dummy row cells of the sram16x16 array on IHP SG13G2."""
import klayout.db as db

# Cell pitch in um. The cell is point symmetric about its centre: the true
# half is drawn once and the complement half is the same half turned by 180
# degrees. Rows are mirrored in pairs, so the edge at y = 0 (vss and vdd
# contacts of the true half) and the edge at y = HEIGHT (bitline contact)
# are each shared with the neighbouring row.
WIDTH = 3.52
HEIGHT = 1.27
CENTRE = WIDTH / 2

# Pull-down and access strip, x from the column edge
NMOS_LEFT = 0.12
NMOS_RIGHT = 0.62
ACCESS_LEFT = 0.42
NMOS_X = 0.47

# Pull-up, at its contacts 0.30 wide, 0.15 wide under the gate
PMOS_LEFT = 1.24
PMOS_X = 1.39
PMOS_GATE_LEFT = 1.39
PMOS_RIGHT = 1.54

# Heights in the true half. The complement half has them at HEIGHT less these.
GATE_Y = 0.37
NODE_Y = 0.625
WIDE_TOP = 0.78
ACCESS_Y = 0.95
PMOS_NODE_Y = 0.75
WORDLINE_Y = HEIGHT / 2

# Access gate contact and its jumper up to the wordline
ACCESS_CONT_X = 0.90
ACCESS_CONT_Y = 0.97
JUMPER_X = 0.91
JUMPER_VIA_Y = 1.02

# Wells and implant of the pull-ups, x from the column edge
NWELL_LEFT = 0.93
PSD_LEFT = 1.06

# Free track between the jumper and vdd, where the replica column's rwl and
# vss lines run in Metal4, and the height of the replica cell's wordline piece
REPLICA_TRACK_X = 1.335
PIECE_Y = 0.70

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "boundary": (189, 0),
}
PIN_LAYERS = {"metal1": 8, "metal2": 10, "metal3": 30}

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

    def place(self, child, trans, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(trans, nm(x), nm(y))))


def contact_square(d, x, y):
    """Contact with its Activ enclosure, 0.30 um square."""
    d.square("activ", x, y, 0.30)
    d.cont(x, y)


def draw_halfcell(layout):
    """True half: pull-down, access and pull-up of the node on bl."""
    cell = layout.create_cell("sram_halfcell")
    d = Drawing(layout, cell)

    # pull-down strip, narrowed to the access width above the node contact
    d.box("activ", NMOS_LEFT, 0, NMOS_RIGHT, WIDE_TOP)
    d.box("activ", ACCESS_LEFT, WIDE_TOP, NMOS_RIGHT, HEIGHT)
    for y in (0, NODE_Y, HEIGHT):
        contact_square(d, NMOS_X, y)

    # pull-up
    d.box("activ", PMOS_GATE_LEFT, 0, PMOS_RIGHT, PMOS_NODE_Y)
    for y in (0, PMOS_NODE_Y):
        contact_square(d, PMOS_X, y)

    # inverter gate: 0.13 um over the pull-down, 0.30 um over the pull-up,
    # ending in a contact at the centre under the other node's wire
    d.box("poly", NMOS_LEFT - 0.18, GATE_Y - 0.065, 1.20, GATE_Y + 0.065)
    d.box("poly", 1.20, GATE_Y - 0.15, CENTRE + 0.15, GATE_Y + 0.15)
    d.cont(CENTRE, GATE_Y)

    # access gate and its contact between the strip and the well
    d.box("poly", ACCESS_LEFT - 0.18, ACCESS_Y - 0.065, ACCESS_CONT_X - 0.15, ACCESS_Y + 0.065)
    d.square("poly", ACCESS_CONT_X, ACCESS_CONT_Y, 0.30)
    d.cont(ACCESS_CONT_X, ACCESS_CONT_Y)

    # storage node: pull-down drain, pull-up drain, the other half's gate
    d.box("metal1", NMOS_X - 0.13, NODE_Y - 0.08, PMOS_X + 0.08, NODE_Y + 0.08)
    d.box("metal1", PMOS_X - 0.08, NODE_Y - 0.08, PMOS_X + 0.08, HEIGHT - GATE_Y + 0.08)
    d.box("metal1", PMOS_X - 0.08, HEIGHT - GATE_Y - 0.08, CENTRE + 0.13, HEIGHT - GATE_Y + 0.08)

    # vss to the column edge line
    d.box("metal1", -0.105, -0.145, 0.105, 0.145)
    d.box("metal1", -0.105, -0.08, NMOS_X + 0.13, 0.08)
    d.via(1, 0, 0)
    d.box("metal2", -0.10, 0, 0.10, HEIGHT)

    # vdd to the centre line
    d.box("metal1", PMOS_X - 0.13, -0.105, CENTRE + 0.145, 0.105)
    d.via(1, CENTRE, 0)
    d.box("metal2", CENTRE - 0.10, 0, CENTRE + 0.10, HEIGHT)

    # bitline
    d.box("metal1", NMOS_X - 0.105, HEIGHT - 0.22, NMOS_X + 0.105, HEIGHT + 0.22)
    d.via(1, NMOS_X, HEIGHT)
    d.box("metal2", NMOS_X - 0.10, 0, NMOS_X + 0.10, HEIGHT)

    # access gate up to the wordline in Metal3
    d.box("metal1", 0.755, 0.885, 1.065, 1.18)
    d.via(1, JUMPER_X, JUMPER_VIA_Y)
    d.box("metal2", JUMPER_X - 0.10, 0.42, JUMPER_X + 0.10, JUMPER_VIA_Y + 0.145)
    d.via(2, JUMPER_X, WORDLINE_Y)

    # well and implant of both pull-ups
    d.box("nwell", NWELL_LEFT, 0, WIDTH - NWELL_LEFT, HEIGHT)
    d.box("psd", PSD_LEFT, 0, WIDTH - PSD_LEFT, HEIGHT)
    return cell


def place_halves(cell, half):
    d = Drawing(cell.layout(), cell)
    d.place(half, db.Trans.R0, 0, 0)
    d.place(half, db.Trans.R180, WIDTH, HEIGHT)


def draw_bitcell(layout, half):
    cell = layout.create_cell("sram_bitcell")
    place_halves(cell, half)
    Drawing(layout, cell).box("metal3", 0, WORDLINE_Y - 0.10, WIDTH, WORDLINE_Y + 0.10)
    return cell


def draw_replica_cell(layout, half, on):
    """Bit cell with the complement node on vdd and its own wordline piece.
    A cell on rwl has its piece in Metal4 on short Metal3 landings, clear of
    the data wordline crossing below it (0.9 fF less on rwl). A cell held
    off keeps a plain Metal3 piece, because twelve landings beside bl0 made
    it 0.6% heavier than blb0."""
    cell = layout.create_cell("sram_replica_cell" if on else "sram_replica_cell_off")
    place_halves(cell, half)
    d = Drawing(layout, cell)

    # complement node (the true gate contact) up to the vdd line
    d.box("metal1", CENTRE - 0.105, GATE_Y - 0.085, WIDTH - PMOS_X + 0.08, GATE_Y + 0.205)
    d.via(1, CENTRE, GATE_Y + 0.06)

    # wordline piece, cut at both column edges
    if on:
        for x in (JUMPER_X, WIDTH - JUMPER_X):
            d.box("metal3", x - 0.145, WORDLINE_Y - 0.10, x + 0.145, WORDLINE_Y + 0.40)
            d.via(3, x, PIECE_Y)
        d.box("metal4", JUMPER_X - 0.145, PIECE_Y - 0.10, WIDTH - JUMPER_X + 0.145, PIECE_Y + 0.10)
    else:
        d.box("metal3", JUMPER_X - 0.145, WORDLINE_Y - 0.10, WIDTH - JUMPER_X + 0.145, WORDLINE_Y + 0.10)
        d.via(3, REPLICA_TRACK_X, WORDLINE_Y)
    return cell


# Dummy row, below row 0. Its top edge meets row 0's vss and vdd edge, so
# its devices keep clear of row 0's contacts there. rwl runs over the dummy
# gates, and the column's N-well tie sits above them.
DUMMY_HEIGHT = 1.43
DUMMY_GATE_Y = 0.54
DUMMY_CONTACTS_Y = (0.255, 0.825)
DUMMY_WORDLINE_Y = DUMMY_GATE_Y
TIE_Y = 0.92

# Dummy devices a little narrower than the access devices, which trims rwl
# into the middle of the data wordlines' spread (design notes, Drawn array)
DUMMY_WIDTH = 0.185


def draw_dummy_half(layout, rail):
    """One dummy device on rwl, its source and drain on one rail."""
    cell = layout.create_cell(f"sram_dummy_{rail}")
    d = Drawing(layout, cell)

    # device, with no contact to the bitline above it
    bottom, top = DUMMY_CONTACTS_Y
    d.box("activ", NMOS_RIGHT - DUMMY_WIDTH, bottom, NMOS_RIGHT, top)
    for y in DUMMY_CONTACTS_Y:
        contact_square(d, NMOS_X, y)
    d.box("poly", NMOS_RIGHT - DUMMY_WIDTH - 0.18, DUMMY_GATE_Y - 0.065, ACCESS_CONT_X - 0.15, DUMMY_GATE_Y + 0.065)
    d.square("poly", ACCESS_CONT_X, DUMMY_GATE_Y, 0.30)
    d.cont(ACCESS_CONT_X, DUMMY_GATE_Y)

    # gate stacked up to rwl, no jumper
    d.box("metal1", 0.755, DUMMY_GATE_Y - 0.15, 1.065, DUMMY_GATE_Y + 0.15)
    d.via(1, JUMPER_X, DUMMY_GATE_Y)
    d.box("metal2", 0.78, DUMMY_GATE_Y - 0.145, 1.28, DUMMY_GATE_Y + 0.145)
    d.via(2, JUMPER_X, DUMMY_WORDLINE_Y)

    # source and drain joined, then to the rail
    d.box("metal1", NMOS_X - 0.08, bottom - 0.13, NMOS_X + 0.08, top + 0.13)
    if rail == "vss":
        d.box("metal1", -0.105, DUMMY_GATE_Y - 0.145, 0.105, DUMMY_GATE_Y + 0.145)
        d.box("metal1", -0.105, DUMMY_GATE_Y - 0.08, NMOS_X, DUMMY_GATE_Y + 0.08)
        d.via(1, 0, DUMMY_GATE_Y)
    else:
        # above the gate contact, to the well tie's wire
        d.box("metal1", NMOS_X - 0.08, 0.87, 1.50, 1.03)
    return cell


def draw_dummy_end(layout):
    """Lines of a column through the dummy row, and the column's N-well tie."""
    cell = layout.create_cell("sram_dummy_end")
    d = Drawing(layout, cell)
    for x in (0, NMOS_X, CENTRE, WIDTH - NMOS_X, WIDTH):
        d.box("metal2", x - 0.10, 0, x + 0.10, DUMMY_HEIGHT)

    d.box("activ", 1.17, TIE_Y - 0.15, WIDTH - 1.17, TIE_Y + 0.15)
    for x in (1.56, WIDTH - 1.56):
        d.cont(x, TIE_Y)
    d.box("metal1", 1.43, TIE_Y - 0.105, WIDTH - 1.43, TIE_Y + 0.105)
    d.via(1, CENTRE, TIE_Y)
    return cell


def draw_dummy_cell(layout, end, halves, rails):
    """Dummy cell of a data column: two dummy devices, mirrored about the
    column centre, with their rails as given (true side, complement side)."""
    cell = layout.create_cell(f"sram_dummy_cell_{rails[0]}_{rails[1]}")
    d = Drawing(layout, cell)
    d.place(end, db.Trans.R0, 0, 0)
    d.place(halves[rails[0]], db.Trans.R0, 0, 0)
    d.place(halves[rails[1]], db.Trans.M90, WIDTH, 0)
    return cell
