"""Small layouts for tests/test_hardening.py, in micrometres on the kit's layers."""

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


def transistor(sketch, kind, left, bottom, width=0.90, cell=None):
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
