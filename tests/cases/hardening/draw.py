"""Small layouts for the hardening and picture tests, in micrometres on the kit's layers."""

import klayout.db as db

from gorse import template
from gorse.layers import layer

BAR = 0.30
CONTACT = 0.16
CONTACT_PITCH = 0.48
SELECT_MARGIN = 0.03
WELL_MARGIN = 0.62
METAL_CAP = 0.07

# Rails, centred on y = 0 and y = 7.56 as in the row template
VSS_RAIL = (-0.15, 0.15)
VDD_RAIL = (7.41, 7.71)

# Transistor
FINGER_LENGTH = 1.20
FINGER_WIDTH = 0.90
GATE_OFFSET = 0.35
GATE_END = 0.18
OXIDE_MARGIN = 0.34


def nm(microns):
    return int(round(microns * 1000))


def box(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


class Sketch:
    def __init__(self, name="case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def cell(self, name):
        return self.layout.create_cell(name)

    def add(self, name, left, bottom, right, top, cell=None):
        (cell or self.top).shapes(layer(self.layout, name)).insert(box(left, bottom, right, top))

    def add_region(self, name, shapes, cell=None):
        (cell or self.top).shapes(layer(self.layout, name)).insert(shapes)

    def label(self, net, x, y, cell=None):
        (cell or self.top).shapes(layer(self.layout, "Metal1.text")).insert(db.Text(net, db.Trans(nm(x), nm(y))))

    def place(self, child, x=0.0, y=0.0, cell=None):
        (cell or self.top).insert(db.CellInstArray(child.cell_index(), db.Trans(nm(x), nm(y))))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path


# Parts

def rails(sketch, left, right, labels=("VSS", "VDD")):
    for net, (low, high) in (("VSS", VSS_RAIL), ("VDD", VDD_RAIL)):
        sketch.add("Metal1", left, low, right, high)
        if net in labels:
            sketch.label(net, (left + right) / 2, (low + high) / 2)


def contact_row(sketch, left, right, bottom, cell=None):
    """Contacts on the pitch along a bar from left to right, the row centred on it, with Metal1 over them."""
    count = int((right - left - CONTACT) // CONTACT_PITCH) + 1
    start = left + (right - left - (count - 1) * CONTACT_PITCH - CONTACT) / 2
    for index in range(count):
        low = round(start + index * CONTACT_PITCH, 3)
        sketch.add("Cont", low, bottom, low + CONTACT, bottom + CONTACT, cell)
    sketch.add("Metal1", left, bottom - METAL_CAP, right, bottom + CONTACT + METAL_CAP, cell)


def ring(sketch, kind, hole, gap=False, well="full", select=True, contacted=True, cell=None):
    """Tie ring of BAR around hole = (left, bottom, right, top).

    A ptap1 ring is contacted along its bottom bar, an ntap1 ring along its top bar. gap cuts the bar
    opposite the contacts. For ntap1, well is full (NWell over the whole ring and hole), bars (over the
    bars only) or none. For ptap1, select=False leaves out its pSD.
    """
    left, bottom, right, top = hole
    outer = db.Region(box(left - BAR, bottom - BAR, right + BAR, top + BAR))
    bars = outer - db.Region(box(*hole))
    if gap:
        middle = (left + right) / 2
        cut_low, cut_high = (top, top + BAR) if kind == "ptap1" else (bottom - BAR, bottom)
        bars -= db.Region(box(middle - BAR / 2, cut_low, middle + BAR / 2, cut_high))
    sketch.add_region("Activ", bars, cell)
    if contacted:
        across = bottom - BAR / 2 - CONTACT / 2 if kind == "ptap1" else top + BAR / 2 - CONTACT / 2
        contact_row(sketch, left, right, across, cell)

    grow = nm(SELECT_MARGIN if kind == "ptap1" else WELL_MARGIN)
    inside = db.Region(box(*hole)).sized(-grow)
    if kind == "ptap1" and select:
        sketch.add_region("pSD", outer.sized(grow) - inside, cell)
    if kind == "ntap1" and well == "full":
        sketch.add_region("NWell", outer.sized(grow), cell)
    if kind == "ntap1" and well == "bars":
        sketch.add_region("NWell", outer.sized(grow) - inside, cell)


def transistor(sketch, kind, left, bottom, width=FINGER_WIDTH, cell=None):
    """One finger, Activ from (left, bottom), FINGER_LENGTH long and width wide, gate across it."""
    right, top = left + FINGER_LENGTH, bottom + width
    sketch.add("Activ", left, bottom, right, top, cell)
    gate = left + GATE_OFFSET
    length = template.LENGTH_N if kind == "NMOS" else template.LENGTH_P
    sketch.add("GatPoly", gate, bottom - GATE_END, gate + length, top + GATE_END, cell)
    sketch.add("ThickGateOx", left - OXIDE_MARGIN, bottom - OXIDE_MARGIN, right + OXIDE_MARGIN, top + OXIDE_MARGIN, cell)
    if kind == "PMOS":
        sketch.add("pSD", left - SELECT_MARGIN, bottom - SELECT_MARGIN, right + SELECT_MARGIN, top + SELECT_MARGIN, cell)


# Cases for HR1

P_HOLE = (0.0, 0.15, 3.00, 2.00)
N_HOLE = (0.0, 4.80, 3.00, 7.41)


def nmos_in_ring(path, offset):
    """An NMOS whose Activ stands offset from the left side of the ptap1 hole, negative for outside the ring."""
    sketch = Sketch()
    rails(sketch, -1.5, 3.15)
    ring(sketch, "ptap1", P_HOLE)
    left = P_HOLE[0] + offset if offset >= 0 else P_HOLE[0] - BAR + offset - FINGER_LENGTH
    transistor(sketch, "NMOS", left, 0.60)
    return sketch.write(path)


def ring_with_gap(path):
    sketch = Sketch()
    rails(sketch, -0.15, 3.15)
    ring(sketch, "ptap1", P_HOLE, gap=True)
    transistor(sketch, "NMOS", 0.90, 0.60)
    return sketch.write(path)


def wrong_ring(path, kind):
    """An NMOS in a closed ntap1 ring, or a PMOS in a closed ptap1 ring."""
    sketch = Sketch()
    rails(sketch, -0.15, 3.15)
    if kind == "NMOS":
        ring(sketch, "ntap1", N_HOLE, well="bars")
        transistor(sketch, "NMOS", 0.90, 5.60)
        ring(sketch, "ptap1", P_HOLE)
    else:
        ring(sketch, "ptap1", P_HOLE)
        sketch.add("NWell", 0.60, 0.40, 2.40, 1.90)
        transistor(sketch, "PMOS", 0.90, 0.80, width=0.50)
        ring(sketch, "ntap1", N_HOLE)
    return sketch.write(path)


def unmarked_ring(path, kind):
    """A closed ring around a transistor, its Activ drawn as for the right kind of tie, but without the pSD
    (around an NMOS) or the NWell (around a PMOS) that would make it one."""
    sketch = Sketch()
    rails(sketch, -0.15, 3.15)
    if kind == "NMOS":
        ring(sketch, "ptap1", P_HOLE, select=False)
        transistor(sketch, "NMOS", 0.90, 0.60)
        ring(sketch, "ntap1", N_HOLE)
    else:
        ring(sketch, "ptap1", P_HOLE)
        ring(sketch, "ntap1", N_HOLE, well="none")
        sketch.add("NWell", 0.60, 5.30, 2.40, 6.80)
        transistor(sketch, "PMOS", 0.90, 5.80, width=0.50)
    return sketch.write(path)


def pmos_in_ring(path):
    sketch = Sketch()
    rails(sketch, -0.15, 3.15)
    ring(sketch, "ntap1", N_HOLE)
    transistor(sketch, "PMOS", 0.90, 5.60)
    return sketch.write(path)


def two_devices(path, arrangement, names=("pair_copy0", "pair_copy1")):
    """Two NMOS, each in a subcell of its own, in one shared ptap1 ring, in neighbouring rings, or in
    rings of their own inside one outer ring."""
    sketch = Sketch("pair")
    rails(sketch, -1.0, 8.0)
    if arrangement == "shared":
        ring(sketch, "ptap1", (0.0, 0.15, 6.30, 2.00))
    elif arrangement == "neighbours":
        ring(sketch, "ptap1", (0.0, 0.15, 3.00, 2.00))
        ring(sketch, "ptap1", (3.30, 0.15, 6.30, 2.00))
    elif arrangement == "nested":
        ring(sketch, "ptap1", (-0.60, 0.15, 6.90, 2.60))
        ring(sketch, "ptap1", (0.60, 0.60, 2.40, 1.70), contacted=False)
        ring(sketch, "ptap1", (3.90, 0.60, 5.70, 1.70), contacted=False)
    for name, x in zip(names, (0.90, 4.20)):
        child = sketch.cell(name)
        transistor(sketch, "NMOS", 0.0, 0.0, width=0.50, cell=child)
        sketch.place(child, x, 0.90)
    return sketch.write(path)


def bare_devices(path):
    """Transistors and rails, and no tie at all."""
    sketch = Sketch()
    rails(sketch, -0.15, 3.15)
    transistor(sketch, "NMOS", 0.90, 0.60)
    return sketch.write(path)


# Cases for HR2

def tie_bar(sketch, contact_left, left_arm, right_arm):
    """A ptap1 bar as high as its one contact, reaching left_arm and right_arm beyond the contact's edges."""
    left, right = contact_left - left_arm, contact_left + CONTACT + right_arm
    sketch.add("Activ", left, 0.0, right, CONTACT)
    sketch.add("pSD", left - SELECT_MARGIN, -SELECT_MARGIN, right + SELECT_MARGIN, CONTACT + SELECT_MARGIN)
    sketch.add("Cont", contact_left, 0.0, contact_left + CONTACT, CONTACT)
    sketch.add("Metal1", contact_left - 0.05, VSS_RAIL[0], contact_left + CONTACT + 0.05, CONTACT + 0.05)


def tie_arms(path, left_arm, right_arm):
    """One contacted bar, with Activ reaching left_arm to the left of its contact and right_arm to the right."""
    sketch = Sketch()
    rails(sketch, 0.0, 8.0)
    tie_bar(sketch, 4.0, left_arm, right_arm)
    return sketch.write(path)


def tie_only(path, labels=("VSS", "VDD")):
    sketch = Sketch()
    rails(sketch, -0.15, 3.15, labels)
    ring(sketch, "ptap1", P_HOLE)
    return sketch.write(path)


def stranded_contact(path):
    """A ptap1 ring whose only contacts sit on Metal1 that reaches no rail, so it has no contacted tie."""
    sketch = Sketch()
    rails(sketch, -0.15, 3.15)
    ring(sketch, "ptap1", (0.0, 1.15, 3.00, 3.00))
    return sketch.write(path)


# Cases for HR3 and HR4

CORE_HOLE = (0.0, 0.15, 3.00, 2.00)
DEVICE_LEFT = 0.90
NMOS_BOTTOM = 0.60
PMOS_BOTTOM = 5.60
CONTACT_BOTTOM = {"NMOS": 0.97, "PMOS": 5.97}
SUPPLY_RAIL = {"NMOS": VSS_RAIL, "PMOS": VDD_RAIL}


def nmos_core(sketch, cell, tied=None):
    """A ptap1 ring around one NMOS, whose right source/drain carries a contact on VSS, on a pad, or none."""
    ring(sketch, "ptap1", CORE_HOLE, cell=cell)
    transistor(sketch, "NMOS", DEVICE_LEFT, NMOS_BOTTOM, cell=cell)
    if tied:
        drain_contact(sketch, cell, "NMOS", tied)


def pmos_core(sketch, cell, tied=None):
    """An ntap1 ring in its own NWell around one PMOS, whose right source/drain may carry a contact."""
    ring(sketch, "ntap1", N_HOLE, cell=cell)
    transistor(sketch, "PMOS", DEVICE_LEFT, PMOS_BOTTOM, cell=cell)
    if tied:
        drain_contact(sketch, cell, "PMOS", tied)


def drain_contact(sketch, cell, kind, tied):
    """A contact on the right source/drain, with Metal1 run to the rail (tied = rail) or a pad of its own."""
    middle = DEVICE_LEFT + FINGER_LENGTH - 0.20
    bottom = CONTACT_BOTTOM[kind]
    left = middle - CONTACT / 2
    sketch.add("Cont", left, bottom, left + CONTACT, bottom + CONTACT, cell)
    low, high = bottom - METAL_CAP, bottom + CONTACT + METAL_CAP
    if tied == "rail":
        rail = sum(SUPPLY_RAIL[kind]) / 2
        low, high = min(low, rail), max(high, rail)
    sketch.add("Metal1", left - METAL_CAP, low, left + CONTACT + METAL_CAP, high, cell)


def copies(path, gaps, kind="NMOS", tied=None):
    """Copies of one core cell in a row, with gaps between the Activ of neighbouring devices."""
    sketch = Sketch()
    core = sketch.cell("case_core")
    (nmos_core if kind == "NMOS" else pmos_core)(sketch, core, tied)
    x = 0.0
    for gap in (None, *gaps):
        if gap is not None:
            x = round(x + FINGER_LENGTH + gap, 3)
        sketch.place(core, x)
    rails(sketch, -1.0, x + 4.0)
    return sketch.write(path)


TWIN_SPAN = 10.0


def scattered_copies(path, placements):
    """Copies of a cell with two NMOS TWIN_SPAN apart, at each (x, y) of placements, and one contacted tie.

    The bounding box of a copy's diffusion is mostly empty, so copies whose boxes are near can be far apart.
    """
    sketch = Sketch()
    core = sketch.cell("case_core")
    for x in (0.0, TWIN_SPAN):
        transistor(sketch, "NMOS", x, 0.0, cell=core)
    for x, y in placements:
        sketch.place(core, x, y)
    rails(sketch, -20.0, 20.0)
    tie_bar(sketch, -18.0, 0.0, 0.0)
    return sketch.write(path)


def well_row(path, placements, bridge=False):
    """PMOS cells in a row, each given as (cell name, x); names repeat for copies. bridge joins the NWells
    of the first two placements."""
    sketch = Sketch()
    cells = {}
    for name, x in placements:
        if name not in cells:
            cells[name] = sketch.cell(name)
            pmos_core(sketch, cells[name])
        sketch.place(cells[name], x)
    if bridge:
        (_, first), (_, second) = placements[:2]
        sketch.add("NWell", first, 4.0, second + 3.0, 7.0)
    rails(sketch, -1.0, max(x for _, x in placements) + 4.0)
    return sketch.write(path)


# A routed block, for the DEF texts bank_*.def beside this file. Each gorse_case_inv is an NMOS and a PMOS in
# rings of their own, 3.60 wide, with its devices at 1.20 to 2.40. gorse_case_tmr places gorse_case_tmr_core,
# the same drawing, at 0 and 6.00.
INVERTER_WIDTH = 3.60
ROW_HEIGHT = 7.56
TMR_WIDTH = 9.60
TMR_CORES = (0.0, 6.0)
BANK_INVERTERS = ((0.0, "N"), (3.60, "FN"), (22.20, "N"))
BANK_TMR = 12.0


def inverter(sketch, cell):
    shift = (INVERTER_WIDTH - CORE_HOLE[2]) / 2
    for kind, hole, bottom in (("ptap1", CORE_HOLE, NMOS_BOTTOM), ("ntap1", N_HOLE, PMOS_BOTTOM)):
        left, low, right, high = hole
        ring(sketch, kind, (left + shift, low, right + shift, high), cell=cell)
        transistor(sketch, "NMOS" if kind == "ptap1" else "PMOS", DEVICE_LEFT + shift, bottom, cell=cell)


def bank(path):
    sketch = Sketch("bank")
    inv = sketch.cell("gorse_case_inv")
    inverter(sketch, inv)
    sketch.add("prBoundary", 0, 0, INVERTER_WIDTH, ROW_HEIGHT, inv)
    tmr = sketch.cell("gorse_case_tmr")
    core = sketch.cell("gorse_case_tmr_core")
    inverter(sketch, core)
    # Placed right to left, so that their numbers must come from their positions
    for x in reversed(TMR_CORES):
        sketch.place(core, x, cell=tmr)
    sketch.add("prBoundary", 0, 0, TMR_WIDTH, ROW_HEIGHT, tmr)

    for x, orientation in BANK_INVERTERS:
        # FN mirrors about the cell's left edge, so the origin moves to what becomes the right edge
        if orientation == "FN":
            sketch.top.insert(db.CellInstArray(inv.cell_index(), db.Trans(db.Trans.M90, nm(x + INVERTER_WIDTH), 0)))
        else:
            sketch.place(inv, x)
    sketch.place(tmr, BANK_TMR)
    rails(sketch, -1.0, 27.0)
    return sketch.write(path)

