#!/usr/bin/env python3
"""Hardening deck for HR1 (tie rings) and HR2 (tie distance), run on the top cell of each GDS given."""

import argparse
import math
import re
import sys
from pathlib import Path

# The deck runs as a plain script, so gorse is taken from the checkout it sits in
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db  # noqa: E402
import klayout.rdb as rdb  # noqa: E402

from gorse.hardening_rules import HARDENING_RULES, hardening_rule  # noqa: E402
from gorse.layers import layer  # noqa: E402
from gorse.pcells import DRAW  # noqa: E402

GDS_HEADER = b"\x00\x06\x00\x02"

# Ties, rails and rings
RAIL_OF = {"ptap1": "VSS", "ntap1": "VDD"}
RING_OF = {"NMOS": "ptap1", "PMOS": "ntap1"}
LABEL_LAYERS = ("Metal1.text", "Metal1.pin")

# A subcell named PARENT_<pcell>N is a PCell made static by CellDrawing.write, so it belongs to PARENT
PCELL_PART = re.compile(rf"_(?:{'|'.join(map(re.escape, DRAW))})\d+")

# Distance search
RESOLUTION = 1e-4  # um
COARSE_SIDES = 16
FINE_SIDES = 256  # divisible by 4 and by COARSE_SIDES
FIRST_TRY = 1.0  # um

# Netlist devices
MOS_MODEL = re.compile(r"\w*[np]mos", re.I)


class Fault(Exception):
    pass


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layer(layout, name)))


def labels(layout, top):
    found = db.Texts()
    for name in LABEL_LAYERS:
        found += db.Texts(top.begin_shapes_rec(layer(layout, name)))
    return found


def read_gds(path):
    if not path.is_file():
        raise Fault("no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise Fault("not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Fault(f"unreadable GDS: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Fault(f"{len(tops)} top cells ({' '.join(cell.name for cell in tops[:4])}), the deck checks one")
    return layout, tops[0]


# Copies

ORIENTATIONS = ("r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135")


def describe(cell, trans, dbu):
    return f"{cell.name} {ORIENTATIONS[trans.s_trans().rot]} at ({trans.disp.x * dbu:.3f}, {trans.disp.y * dbu:.3f})"


def copies(layout, top):
    """GatPoly of each copy in top-cell coordinates, keyed by the description of its innermost copy instance.

    Every subcell instance that holds GatPoly is a copy of its own, except a PCell static of its parent.
    The top cell's own devices form one more copy under its name.
    """
    gate_layer = layer(layout, "GatPoly")
    holds = {}

    def holds_gates(cell):
        if cell.cell_index() not in holds:
            holds[cell.cell_index()] = not cell.begin_shapes_rec(gate_layer).at_end()
        return holds[cell.cell_index()]

    found = {}

    def walk(cell, trans, key):
        if not cell.shapes(gate_layer).is_empty():
            found.setdefault(key, db.Region()).insert(cell.shapes(gate_layer), trans)
        for instance in cell.each_inst():
            child = instance.cell
            if not holds_gates(child):
                continue
            part = child.name.startswith(cell.name) and PCELL_PART.fullmatch(child.name[len(cell.name):])
            for placement in instance.cell_inst.each_cplx_trans():
                inner = trans * placement
                walk(child, inner, key if part else describe(child, inner, layout.dbu))

    walk(top, db.ICplxTrans(), top.name)
    return found


# HR1

def holes(ties):
    """Each hole of each merged tie polygon, as a polygon of its own."""
    found = []
    for polygon in ties.each_merged():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            found.append((hole, hole.area()))
    return found


def guard_faults(devices, device_activ, rings):
    """(gate, reason) for each unguarded transistor."""

    def overlaps(polygon, other):
        return polygon.bbox().overlaps(other.bbox()) and not (db.Region(polygon) & db.Region(other)).is_empty()

    def within(polygon, hole):
        return polygon.bbox().inside(hole.bbox()) and (db.Region(polygon) - db.Region(hole)).is_empty()

    held = {}

    def copies_in(kind, index):
        if (kind, index) not in held:
            hole = rings[kind][index][0]
            held[kind, index] = {copy for gate, copy, _ in devices if overlaps(gate, hole)}
        return held[kind, index]

    faults = []
    for gate, copy, kind in devices:
        activ = next(polygon for polygon in device_activ if overlaps(gate, polygon))
        ring = RING_OF[kind]
        around = [(area, index) for index, (hole, area) in enumerate(rings[ring]) if within(activ, hole)]
        if not around:
            faults.append((gate, f"{kind} of {copy} lies in no closed {ring} ring"))
            continue
        others = sorted(copies_in(ring, min(around)[1]) - {copy})
        if others:
            faults.append((gate, f"{kind} of {copy} shares its {ring} ring with {', '.join(others)}"))
    return faults


# HR2

def circle(radius, sides):
    """Corners of a polygon inscribed in the circle of this radius (grid units), anticlockwise from angle 0.

    They are set one unit in, so that snapping to the grid keeps them inside the circle.
    """
    inner = radius - 1
    return [(round(inner * math.cos(2 * math.pi * k / sides)), round(inner * math.sin(2 * math.pi * k / sides)))
            for k in range(sides)]


def grown(contacts, radius, sides):
    """Each contact grown by the inscribed polygon."""
    corners = circle(radius, sides)
    quarter = sides // 4
    shapes = []
    for contact in contacts.each():
        if not contact.is_box():
            shapes.extend(db.Region(contact).minkowski_sum(db.Polygon([db.Point(*corner) for corner in corners])).each())
            continue

        # A box grows into the four quarters of the polygon, each moved out to its own corner of the box
        box = contact.bbox()
        ends = ((box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom))
        points = []
        for side, (x, y) in enumerate(ends):
            for k in range(side * quarter, (side + 1) * quarter + 1):
                dx, dy = corners[k % sides]
                points.append(db.Point(x + dx, y + dy))
        shapes.append(db.Polygon(points))
    return db.Region(shapes)


def beyond(target, contacts, radius, sides):
    """The part of target that the contacts, grown by the inscribed polygon, leave uncovered."""
    return target - grown(contacts.interacting(target.extents(radius + 2)), radius, sides)


def tie_distance(target, contacts):
    """Farthest point of target from the contacts, in grid units, and the target left over just short of it.

    An inscribed polygon reaches less far than its circle, so the figure can only come out large. Once a
    radius leaves something uncovered, every larger radius covers what it covered, so each search step
    only has to look at what the last step left over. A coarse polygon brackets the figure and a fine
    one closes in on it.
    """
    if target.is_empty():
        return 0, db.Region()

    # Coarse bracket, doubling from the first try, then halving
    low, high, left = 0, round(FIRST_TRY / RESOLUTION), target
    history = [(low, left)]
    while not (trial := beyond(left, contacts, high, COARSE_SIDES)).is_empty():
        low, high, left = high, 2 * high, trial
        history.append((low, left))
    while high - low > max(2, high // 200):
        middle = (low + high) // 2
        trial = beyond(left, contacts, middle, COARSE_SIDES)
        if trial.is_empty():
            high = middle
        else:
            low, left = middle, trial
            history.append((low, left))

    # The coarse polygon at low reaches past the circle of floor, so the fine search starts there. The fine
    # polygon holds the coarse one of the same radius, so it may go on from any coarse leftover up to floor.
    floor = math.floor(low * math.cos(math.pi / COARSE_SIDES))
    start, left = [(value, shapes) for value, shapes in history if value <= floor][-1]
    if not (trial := beyond(left, contacts, floor, FINE_SIDES)).is_empty():
        start, left = floor, trial
    low = start
    while high - low > 1:
        middle = (low + high) // 2
        trial = beyond(left, contacts, middle, FINE_SIDES)
        if trial.is_empty():
            high = middle
        else:
            low, left = middle, trial
    return high, left


# Netlist

def netlist_transistors(path):
    """{subcircuit in lower case: transistors in it and below}, with m= multipliers."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Fault(f"unreadable netlist ({error.__class__.__name__})") from None
    own, children, current = {}, {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1].lower()
            own[current], children[current] = 0, []
        elif head == ".ends":
            current = None
        elif current and head[0] in "mx":
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise Fault(f"device line '{line.strip()[:60]}' names no model")
            match = re.search(r"(?i)\bm\s*=\s*(\d+)\b", line)
            count = int(match[1]) if match else 1
            if MOS_MODEL.fullmatch(plain[-1]):
                own[current] += count
            else:
                children[current].append((plain[-1].lower(), count))
    if not own:
        raise Fault("no .subckt in the netlist")

    def total(name, seen=()):
        if name in seen:
            raise Fault(f"subcircuit {name} instantiates itself")
        return own[name] + sum(count * total(child, (*seen, name)) for child, count in children[name] if child in own)

    return {name: total(name) for name in own}


# One layout

class Result:
    def __init__(self, path, top):
        self.path, self.top = path, top
        self.transistors = self.copies = self.contacts = 0
        self.unguarded = []
        self.distance = 0.0
        self.beyond = db.Region()
        self.farthest = db.Region()
        self.stranded = db.Region()
        self.compared = False


def check(path, netlist):
    layout, top = read_gds(path)
    result = Result(path, top.name)
    scale = db.ICplxTrans(layout.dbu / RESOLUTION)

    def get(name):
        return region(layout, top, name).transformed(scale).merged()

    activ, gatpoly, nwell, psd, cont, metal1 = map(get, ("Activ", "GatPoly", "NWell", "pSD", "Cont", "Metal1"))
    if activ.is_empty():
        raise Fault(f"top cell {top.name} holds no Activ, so there is nothing to check")

    # Devices, by copy
    gates = {copy: (shapes.transformed(scale) & activ).merged() for copy, shapes in copies(layout, top).items()}
    in_well = set()
    for shapes in gates.values():
        in_well.update(shapes.overlapping(nwell).each())
    devices = [(gate, copy, "PMOS" if gate in in_well else "NMOS") for copy, shapes in gates.items() for gate in shapes.each()]
    result.transistors, result.copies = len(devices), sum(not shapes.is_empty() for shapes in gates.values())

    # Ties and their rings
    device_activ = list(activ.overlapping(gatpoly).each_merged())
    tie_activ = activ.not_overlapping(gatpoly)
    ties = {"ptap1": (tie_activ - nwell) & psd, "ntap1": (tie_activ & nwell) - psd}
    rings = {kind: holes(shapes) for kind, shapes in ties.items()}

    # Rails and contacted ties
    texts = labels(layout, top).transformed(scale)
    contacted = db.Region()
    for kind, tie in ties.items():
        net = RAIL_OF[kind]
        rail = metal1.interacting(texts.with_text(net, False))
        if rail.is_empty():
            raise Fault(f"no Metal1 shape carries a {net} label, so no tie can reach its rail")
        on_tie = cont.inside(tie)
        contacted += on_tie.overlapping(rail)
        result.stranded += on_tie.not_overlapping(rail)
    result.contacts = contacted.count()

    # Netlist count
    if netlist is not None:
        expected = netlist.get(top.name.lower())
        if expected is not None and expected != result.transistors:
            raise Fault(f"{result.transistors} transistors in the layout, {expected} in the netlist's {top.name}")
        result.compared = expected is not None

    # HR1
    result.unguarded = guard_faults(devices, device_activ, rings)

    # HR2, over P+ and N+ Activ, that is Activ outside the gates
    target = activ - gatpoly
    if contacted.is_empty():
        stranded = f" ({result.stranded.count()} tie contacts reach no rail)" if not result.stranded.is_empty() else ""
        raise Fault(f"{result.transistors} transistors and no contacted tie{stranded}, so HR2 has no figure")
    distance, result.farthest = tie_distance(target, contacted)
    result.distance = distance * RESOLUTION
    limit = hardening_rule("HR2")
    if result.distance > limit:
        result.beyond = beyond(target, contacted, round(limit / RESOLUTION), FINE_SIDES)
    return result


# Report database

class Report:
    def __init__(self, paths):
        self.database = rdb.ReportDatabase("hardening")
        self.database.generator = "rules/hardening.py"
        self.database.original_file = " ".join(str(path) for path in paths)
        self.database.description = "Hardening rules HR1 and HR2"
        if len(paths) == 1:
            self.database.top_cell_name = paths[0].stem
        self.categories = {}
        for name in ("HR1", "HR2"):
            category = self.database.create_category(name)
            rule = HARDENING_RULES[name]
            category.description = f"{name}: {rule.statement} (limit {rule.value:g} {rule.unit})"
            self.categories[name] = category
        for name, text in (("farthest", "where the tie distance was measured"),
                           ("stranded", "tie contacts whose Metal1 does not reach their rail")):
            category = self.database.create_category(self.categories["HR2"], name)
            category.description = text
            self.categories[name] = category
        self.to_microns = db.CplxTrans(RESOLUTION)

    def add(self, result):
        cell = self.database.create_cell(result.top, result.path.name)
        for gate, reason in result.unguarded:
            item = self.database.create_item(cell.rdb_id(), self.categories["HR1"].rdb_id())
            item.add_value(self.to_microns * gate)
            item.add_value(reason)
        for name, shapes in (("HR2", result.beyond), ("farthest", result.farthest), ("stranded", result.stranded)):
            self.database.create_items(cell.rdb_id(), self.categories[name].rdb_id(), self.to_microns, shapes)

    def save(self, path):
        self.database.save(str(path))


def main():
    parser = argparse.ArgumentParser(prog="python rules/hardening.py", description=__doc__)
    parser.add_argument("gds", nargs="*", type=Path)
    parser.add_argument("--report", type=Path, help="KLayout report database (.lyrdb) to write")
    parser.add_argument("--netlist", type=Path,
                        help="SPICE netlist whose subcircuit of each top cell must hold as many transistors")
    arguments = parser.parse_args()
    if not arguments.gds:
        print("hardening: no GDS file given", file=sys.stderr)
        return 2

    netlist = None
    if arguments.netlist is not None:
        try:
            netlist = netlist_transistors(arguments.netlist)
        except Fault as fault:
            print(f"hardening: {arguments.netlist}: {fault}", file=sys.stderr)
            return 1

    report, failed = Report(arguments.gds), False
    for path in arguments.gds:
        try:
            result = check(path, netlist)
        except Fault as fault:
            print(f"hardening: {path}: {fault}", file=sys.stderr)
            failed = True
            continue
        except Exception as error:  # a crash in the deck still names the file, on one line
            first = (str(error).splitlines() or [""])[0]
            print(f"hardening: {path}: deck failed ({error.__class__.__name__}: {first})", file=sys.stderr)
            failed = True
            continue
        notes = [f"{result.transistors} transistor{'s' * (result.transistors != 1)} in {result.copies} "
                 f"cop{'y' if result.copies == 1 else 'ies'}", f"{result.contacts} contacted tie contacts"]
        if not result.stranded.is_empty():
            notes.append(f"{result.stranded.count()} tie contacts that reach no rail")
        if netlist is not None:
            notes.append("transistor count " + ("matches the netlist" if result.compared else "not in the netlist"))
        print(f"{path}: top cell {result.top}, {', '.join(notes)}")
        print(f"unguarded_devices = {len(result.unguarded)}")
        print(f"tie_distance_um = {result.distance:.4f}")
        report.add(result)

    if arguments.report is not None:
        try:
            report.save(arguments.report)
        except RuntimeError as error:
            print(f"hardening: {arguments.report}: report not written ({str(error).splitlines()[0]})", file=sys.stderr)
            return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
