#!/usr/bin/env python3
"""Hardening deck for HR1 to HR4 (tie rings, tie distance, copy spacing, shared wells) on each GDS given."""

import argparse
import math
import re
import sys
from collections import Counter
from fractions import Fraction
from itertools import combinations
from pathlib import Path

# The deck runs as a plain script, so gorse is taken from the checkout it sits in
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db  # noqa: E402
import klayout.rdb as rdb  # noqa: E402

from gorse.block.branches import branch  # noqa: E402
from gorse.gds import GdsError, read_gds  # noqa: E402
from gorse.hardening_rules import HARDENING_RULES, hardening_rule  # noqa: E402
from gorse.layers import layer  # noqa: E402
from gorse.lefdef import PLACED, Refusal, read_def  # noqa: E402
from gorse.pcells import DRAW  # noqa: E402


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
MOS_NODES = 4


class Fault(Exception):
    pass


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layer(layout, name)))


def labels(layout, top):
    found = db.Texts()
    for name in LABEL_LAYERS:
        found += db.Texts(top.begin_shapes_rec(layer(layout, name)))
    return found


# Parts, copies and branches

ORIENTATIONS = ("r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135")

# DEF orientation of each KLayout (angle, mirror), as KLayout's own DEF reader places them
DEF_ORIENTATION = {(0, False): "N", (1, False): "W", (2, False): "S", (3, False): "E",
                   (0, True): "FS", (1, True): "FW", (2, True): "FN", (3, True): "FE"}

VOTER = "voter"
BLOCK = ("block",)  # scope of a routed block's branches, unequal to any part's key


def describe(cell, trans, dbu):
    return f"{cell.name} {ORIENTATIONS[trans.s_trans().rot]} at ({trans.disp.x * dbu:.3f}, {trans.disp.y * dbu:.3f})"


class Part:
    """GatPoly of one part in top-cell coordinates, with the copy, voter or branch role it has at each level.

    roles runs from the top down, as (scope, role) with role a copy or branch index or VOTER.
    """

    def __init__(self, key, name, roles):
        self.key, self.name, self.roles = key, name, roles
        self.gates = db.Region()

    @property
    def indexed(self):
        return any(isinstance(role, int) for _, role in self.roles)


def def_names(layout, top, design, def_path):
    """DEF component name of each top-level placement, keyed by (cell index, placement)."""
    boundary, gate_layer = layer(layout, "prBoundary"), layer(layout, "GatPoly")
    dbu = Fraction(repr(layout.dbu))
    where = f"{def_path.name} ({design.name})"

    components = {}
    for component in design.components:
        if component.status in PLACED:
            spot = (component.macro, Fraction(component.x, design.units), Fraction(component.y, design.units),
                    component.orientation)
            components.setdefault(spot, []).append(component)

    names, used = {}, {}
    for instance in top.each_inst():
        child = instance.cell
        outline = db.Region(child.begin_shapes_rec(boundary))
        if outline.is_empty() and child.begin_shapes_rec(gate_layer).at_end():
            continue
        for placement in instance.cell_inst.each_cplx_trans():
            seen = describe(child, placement, layout.dbu)
            if outline.is_empty():
                raise Fault(f"top-level {seen} has no prBoundary to match against {where}")
            if placement.is_complex():
                raise Fault(f"top-level {seen} is magnified or turned off the grid, so no DEF component fits it")
            corner = outline.bbox().transformed(placement).p1
            simple = placement.s_trans()
            spot = (child.name, corner.x * dbu, corner.y * dbu, DEF_ORIENTATION[simple.angle, simple.is_mirror()])
            found = components.get(spot, [])
            if len(found) != 1:
                listed = f" ({', '.join(component.name for component in found[:4])})" if found else ""
                raise Fault(f"top-level {seen} matches {len(found)} components of {where}{listed}")
            matched = found[0].name
            if matched in used:
                raise Fault(f"top-level {seen} and {used[matched]} both match component {matched} of {where}")
            used[matched] = seen
            names[child.cell_index(), str(placement)] = matched

    missing = [component.name for spots in components.values() for component in spots
               if component.macro.startswith("gorse_") and component.name not in used]
    if missing:
        raise Fault(f"{len(missing)} placed gorse components of {where} match no top-level instance "
                    f"({', '.join(sorted(missing)[:4])})")
    return names


def parts(layout, top, names=None):
    """Each part of the top cell by key, and a reason when the copies of some cell cannot be told.

    A part is a subcell instance that holds GatPoly, except a PCell static of its parent, and the top cell's
    own devices form one more. Its key names it for HR1. In a cell that places one part cell twice or more,
    those placements are copies, numbered from left to right (then bottom to top), and every other part is
    a voter, as are the cell's own devices. names gives the DEF names of the top-level instances of a routed
    block, whose branches take the place of copies there.
    """
    gate_layer = layer(layout, "GatPoly")
    holds, found, undecided = {}, {}, []

    def holds_gates(cell):
        if cell.cell_index() not in holds:
            holds[cell.cell_index()] = not cell.begin_shapes_rec(gate_layer).at_end()
        return holds[cell.cell_index()]

    def placements(cell):
        listed = []
        for instance in cell.each_inst():
            child = instance.cell
            if holds_gates(child):
                static = child.name.startswith(cell.name) and PCELL_PART.fullmatch(child.name[len(cell.name):])
                listed.extend((child, placement, not static) for placement in instance.cell_inst.each_cplx_trans())
        return listed

    def copy_roles(cell, listed):
        counts = Counter(child.name for child, _, part in listed if part)
        repeated = sorted(name for name, count in counts.items() if count > 1)
        if len(repeated) > 1:
            undecided.append(f"{cell.name} places {' and '.join(f'{name} {counts[name]} times' for name in repeated)}, "
                             "so its redundant copies are ambiguous (a routed block needs --def)")
            repeated = []
        if not repeated:
            return [None] * len(listed), False
        corners = {k: child.bbox().transformed(placement).p1 for k, (child, placement, part) in enumerate(listed)
                   if part and child.name == repeated[0]}
        roles = [VOTER if part else None for _, _, part in listed]
        for index, k in enumerate(sorted(corners, key=lambda k: (corners[k].x, corners[k].y))):
            roles[k] = index
        return roles, True

    def walk(cell, trans, key, name, roles, outermost=False):
        listed = placements(cell)
        if outermost and names is not None:
            named = [names[child.cell_index(), str(placement)] for child, placement, _ in listed]
            child_roles = [(BLOCK, branch(label)) for label in named]
            own_roles = roles
        else:
            named = [None] * len(listed)
            indices, has_copies = copy_roles(cell, listed)
            child_roles = [(key, index) for index in indices]
            own_roles = (*roles, (key, VOTER)) if has_copies else roles

        if not cell.shapes(gate_layer).is_empty():
            found.setdefault(key, Part(key, name or top.name, own_roles)).gates.insert(cell.shapes(gate_layer), trans)
        for (child, placement, part), label, (scope, role) in zip(listed, named, child_roles):
            inner = trans * placement
            if not part:
                walk(child, inner, key, name, own_roles)
                continue
            if label is None:
                label = f"{child.name}[{role}]" if isinstance(role, int) else child.name
            inner_roles = (*roles, (scope, role)) if role is not None else roles
            walk(child, inner, describe(child, inner, layout.dbu), f"{name}/{label}" if name else label, inner_roles)

    walk(top, db.ICplxTrans(), top.name, "", (), outermost=True)
    return found, (undecided[0] if undecided else None)


def judged(first, second, voters=False):
    """Whether one strike on the two parts must be kept from upsetting both.

    Two parts are judged when they are different copies or branches of one scope, or when one is a block
    branch and the other sits in a copy of another index. With voters, a voter is judged against every copy
    of its own scope.
    """
    for scope, role in first:
        for other_scope, other_role in second:
            if scope != other_scope:
                continue
            indices = [value for value in (role, other_role) if isinstance(value, int)]
            if len(indices) == 2 and indices[0] != indices[1]:
                return True
            if voters and len(indices) == 1 and VOTER in (role, other_role):
                return True
    for one, other in ((first, second), (second, first)):
        branch_index = next((role for scope, role in one if scope == BLOCK), None)
        if branch_index is None or any(scope == BLOCK for scope, _ in other):
            continue
        copy = next((role for scope, role in other if scope != BLOCK), None)
        if isinstance(copy, int) and copy != branch_index:
            return True
    return False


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


# HR3

def edge_gap(first, second):
    """Least distance between two edges that do not cross, in grid units."""

    def to_edge(point, edge):
        dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
        length = dx * dx + dy * dy
        along = 0 if length == 0 else min(1, max(0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
        return math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy)

    return min(to_edge(first.p1, second), to_edge(first.p2, second),
               to_edge(second.p1, first), to_edge(second.p2, first))


def box_gap(first, second):
    across = max(0, first.left - second.right, second.left - first.right)
    up = max(0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(across, up)


def region_gap(first, second, reach):
    """Least distance between two regions in grid units with a marker there, or None when it is reach or more.

    Touching or overlapping regions are 0 apart, and the marker is the part of first that touches second.
    """
    touching = first.interacting(second)
    if not touching.is_empty():
        return 0.0, touching
    pairs = first.separation_check(second, math.ceil(reach) + 1, False, db.Metrics.Euclidian, None, None, None, False)
    found = min(((edge_gap(pair.first, pair.second), pair) for pair in pairs.each()), key=lambda entry: entry[0],
                default=None)
    return found if found is not None and found[0] < reach else None


class Side:
    """Sensitive diffusion of one part."""

    def __init__(self, part, shapes):
        self.part, self.shapes, self.box = part, shapes, shapes.bbox()


def copy_spacing(sides, limit):
    """Least distance between sensitive diffusions of two judged parts, and each judged pair nearer than limit.

    Pairs are taken in the order of the gap between their bounding boxes, which no pair can beat, so the
    search stops once that gap reaches both the limit and the least distance found. The least is None when
    no pair is judged, else (distance, first, second, marker), and the list holds the same for each pair below
    limit.
    """
    pairs = sorted(((box_gap(first.box, second.box), first, second) for first, second in combinations(sides, 2)
                    if judged(first.part.roles, second.part.roles)), key=lambda entry: entry[0])
    least, near = None, []
    for bound, first, second in pairs:
        if least is not None and bound >= max(limit, least[0]):
            break
        if least is None:
            union = first.box + second.box
            reach = max(limit, math.hypot(union.width(), union.height()) + 1)
        else:
            reach = max(limit, least[0])
        found = region_gap(first.shapes, second.shapes, reach)
        if found is None:
            if least is None:
                raise Fault(f"no distance found between {first.part.name} and {second.part.name} within their extent")
            continue
        entry = (found[0], first, second, found[1])
        if least is None or entry[0] < least[0]:
            least = entry
        if entry[0] < limit:
            near.append(entry)
    return least, near


# HR4

def well_sharing(nwell, pmos):
    """Each NWell region that holds PMOS of two parts judged with voters, with the parts so judged in it.

    pmos gives the PMOS gates of each part that has a role.
    """
    wells = list(nwell.each_merged())
    held = {}
    for part, gates in pmos.items():
        for index, well in enumerate(wells):
            if well.bbox().overlaps(gates.bbox()) and not db.Region(well).overlapping(gates).is_empty():
                held.setdefault(index, []).append(part)
    shared = []
    for index, holders in sorted(held.items()):
        judged_here = {part for pair in combinations(holders, 2) if judged(pair[0].roles, pair[1].roles, voters=True)
                       for part in pair}
        if judged_here:
            shared.append((wells[index], sorted(part.name for part in judged_here)))
    return shared


# Netlist

class Device:
    """One M or X line of a subcircuit, with its nodes and model or subcircuit last."""

    def __init__(self, number, line, words):
        self.number, self.line = number, line.strip()
        self.plain = [word for word in words[1:] if "=" not in word]
        match = re.search(r"(?i)\bm\s*=\s*(\d+)\b", line)
        self.count = int(match[1]) if match else 1
        self.model = self.plain[-1].lower() if self.plain else None

    def fault(self, ports):
        """Why the line cannot be counted, given the ports of each subcircuit, or None."""
        shown = f"line {self.number} '{self.line[:60]}'"
        if not self.plain:
            return f"{shown} names no model"
        nodes = len(self.plain) - 1
        given = f"{nodes} node{'s' * (nodes != 1)}"
        if MOS_MODEL.fullmatch(self.model):
            if nodes != MOS_NODES:
                return f"{shown} gives its MOS {given}, not {MOS_NODES}"
        elif self.model not in ports:
            return f"{shown} names {self.plain[-1]}, which is no MOS model and no subcircuit of the netlist"
        elif nodes != ports[self.model]:
            count = ports[self.model]
            return f"{shown} gives {self.plain[-1]} {given}, not its {count} port{'s' * (count != 1)}"
        return None


def logical_lines(text):
    """(number, text) of each line, with the + lines that continue it joined on."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return joined


def port_count(words):
    count = 0
    for word in words[2:]:
        if word.lower() == "params:":
            break
        count += "=" not in word
    return count


def unclosed(name, last, ports, before=""):
    """Reason for a subcircuit left without .ends, which names the device line it stops in if that is cut short."""
    if last is not None and last.fault(ports) is not None:
        return (f"truncated netlist: subcircuit {name} has no .ends{before}, and its last line {last.number} "
                f"'{last.line[:60]}' is a device line cut short")
    return f"subcircuit {name} has no .ends{before or ' before the end of the file'}, so the netlist is truncated"


def netlist_transistors(path):
    """{subcircuit in lower case: transistors in it and below}, with m= multipliers."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Fault(f"unreadable netlist ({error.__class__.__name__})") from None
    statements = [(number, line, line.split()) for number, line in logical_lines(text) if line.split()]
    ports = {words[1].lower(): port_count(words) for _, _, words in statements
             if words[0].lower() == ".subckt" and len(words) > 1}
    if not ports:
        raise Fault("no .subckt in the netlist")

    # Subcircuits and their devices
    devices, current, last = {}, None, None
    for number, line, words in statements:
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise Fault(f"line {number}: .subckt names no subcircuit")
            if current is not None:
                raise Fault(unclosed(current, last, ports, f" before .subckt {words[1]} on line {number}"))
            current, last = words[1].lower(), None
            devices[current] = []
        elif head == ".ends":
            if current is None:
                raise Fault(f"line {number}: .ends with no .subckt open")
            current = None
        elif current is not None and not head.startswith("*"):
            last = Device(number, line, words) if head[0] in "mx" else None
            if last is not None:
                devices[current].append(last)
    if current is not None:
        raise Fault(unclosed(current, last, ports))

    # Counts
    own, children = {}, {}
    for name, listed in devices.items():
        for device in listed:
            reason = device.fault(ports)
            if reason is not None:
                raise Fault(reason)
        own[name] = sum(device.count for device in listed if MOS_MODEL.fullmatch(device.model))
        children[name] = [(device.model, device.count) for device in listed if not MOS_MODEL.fullmatch(device.model)]

    def total(name, seen=()):
        if name in seen:
            raise Fault(f"subcircuit {name} instantiates itself")
        return own[name] + sum(count * total(child, (*seen, name)) for child, count in children[name])

    return {name: total(name) for name in own}


# One layout

class Result:
    def __init__(self, path, top):
        self.path, self.top = path, top
        self.transistors = self.parts = self.contacts = 0
        self.unguarded = []
        self.distance = 0.0
        self.beyond = db.Region()
        self.farthest = db.Region()
        self.stranded = db.Region()
        self.compared = False
        self.copies = self.scopes = self.voters = 0
        self.branches = []
        self.undecided = None
        self.closest = None
        self.near = []
        self.shared = []


def check(path, netlist, designs, tops):
    try:
        layout, top = read_gds(path)
    except GdsError as error:
        raise Fault(str(error)) from None
    tops.add(top.name)
    result = Result(path, top.name)
    scale = db.ICplxTrans(layout.dbu / RESOLUTION)

    def get(name):
        return region(layout, top, name).transformed(scale).merged()

    activ, gatpoly, nwell, psd, cont, metal1 = map(get, ("Activ", "GatPoly", "NWell", "pSD", "Cont", "Metal1"))
    if activ.is_empty():
        raise Fault(f"top cell {top.name} holds no Activ, so there is nothing to check")

    # Parts, and the branch names of a routed block
    names = None
    if top.name in designs:
        def_path, design = designs[top.name]
        names = def_names(layout, top, design, def_path)
    found, result.undecided = parts(layout, top, names)

    # Devices, by part
    gates = {key: (part.gates.transformed(scale) & activ).merged() for key, part in found.items()}
    in_well = set()
    for shapes in gates.values():
        in_well.update(shapes.overlapping(nwell).each())
    devices = [(gate, copy, "PMOS" if gate in in_well else "NMOS") for copy, shapes in gates.items() for gate in shapes.each()]
    result.transistors, result.parts = len(devices), sum(not shapes.is_empty() for shapes in gates.values())

    # Ties and their rings
    device_activ = list(activ.overlapping(gatpoly).each_merged())
    tie_activ = activ.not_overlapping(gatpoly)
    ties = {"ptap1": (tie_activ - nwell) & psd, "ntap1": (tie_activ & nwell) - psd}
    rings = {kind: holes(shapes) for kind, shapes in ties.items()}

    # Rails and contacted ties
    texts = labels(layout, top).transformed(scale)
    contacted, supply = db.Region(), db.Region()
    for kind, tie in ties.items():
        net = RAIL_OF[kind]
        rail = metal1.interacting(texts.with_text(net, False))
        if rail.is_empty():
            raise Fault(f"no Metal1 shape carries a {net} label, so no tie can reach its rail")
        on_tie = cont.inside(tie)
        contacted += on_tie.overlapping(rail)
        result.stranded += on_tie.not_overlapping(rail)
        supply += cont.overlapping(rail)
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
    if result.undecided:
        return result

    # Copies and branches found
    held = [part for key, part in found.items() if not gates[key].is_empty()]
    copies = {(scope, role) for part in held for scope, role in part.roles if isinstance(role, int) and scope != BLOCK}
    result.copies, result.scopes = len(copies), len({scope for scope, _ in copies})
    result.voters = len({scope for part in held for scope, role in part.roles if role == VOTER})
    if names is not None:
        indices = [branch(name) for name in names.values()]
        result.branches = [index for index in indices if index is not None]

    # HR3, over source and drain pieces that no contact ties to a rail
    pieces = activ.overlapping(gatpoly) - gatpoly
    sensitive = pieces.not_overlapping(supply)
    sides = []
    for part in held:
        if part.indexed:
            shapes = sensitive.interacting(gates[part.key])
            if not shapes.is_empty():
                sides.append(Side(part, shapes))
    result.closest, result.near = copy_spacing(sides, hardening_rule("HR3") / RESOLUTION)

    # HR4
    pmos = {part: gates[part.key].overlapping(nwell) for part in held if part.roles}
    result.shared = well_sharing(nwell, {part: shapes for part, shapes in pmos.items() if not shapes.is_empty()})
    return result


# Report database

class Report:
    def __init__(self, paths):
        self.database = rdb.ReportDatabase("hardening")
        self.database.generator = "rules/hardening.py"
        self.database.original_file = " ".join(str(path) for path in paths)
        self.database.description = "Hardening rules HR1 to HR4"
        if len(paths) == 1:
            self.database.top_cell_name = paths[0].stem
        self.categories = {}
        for name in ("HR1", "HR2", "HR3", "HR4"):
            category = self.database.create_category(name)
            rule = HARDENING_RULES[name]
            category.description = f"{name}: {rule.statement} (limit {rule.value:g} {rule.unit})"
            self.categories[name] = category
        for parent, name, text in (("HR2", "farthest", "where the tie distance was measured"),
                                   ("HR2", "stranded", "tie contacts whose Metal1 does not reach their rail"),
                                   ("HR3", "closest", "where the copy spacing was measured")):
            category = self.database.create_category(self.categories[parent], name)
            category.description = text
            self.categories[name] = category
        self.to_microns = db.CplxTrans(RESOLUTION)

    def item(self, cell, category, marker, text):
        item = self.database.create_item(cell.rdb_id(), self.categories[category].rdb_id())
        if isinstance(marker, db.Region):
            for polygon in marker.each():
                item.add_value(self.to_microns * polygon)
        else:
            item.add_value(self.to_microns * marker)
        item.add_value(text)

    def add(self, result):
        cell = self.database.create_cell(result.top, result.path.name)
        for gate, reason in result.unguarded:
            self.item(cell, "HR1", gate, reason)
        for name, shapes in (("HR2", result.beyond), ("farthest", result.farthest), ("stranded", result.stranded)):
            self.database.create_items(cell.rdb_id(), self.categories[name].rdb_id(), self.to_microns, shapes)
        for category, entries in (("HR3", result.near), ("closest", [result.closest] if result.closest else [])):
            for distance, first, second, marker in entries:
                self.item(cell, category, marker, f"{first.part.name} and {second.part.name}, "
                                                  f"{distance * RESOLUTION:.4f} um apart")
        for well, holders in result.shared:
            self.item(cell, "HR4", well, f"one NWell holds PMOS of {', '.join(holders)}")

    def save(self, path):
        self.database.save(str(path))


def read_designs(paths):
    """{DESIGN name: (path, design)} of each DEF given."""
    designs = {}
    for path in paths:
        try:
            design = read_def(path)
        except Refusal as refusal:
            raise Fault(str(refusal)) from None
        if design.name is None:
            raise Fault(f"{path}: no DESIGN statement")
        if design.name in designs:
            raise Fault(f"{path}: DESIGN {design.name} again, after {designs[design.name][0]}")
        designs[design.name] = (path, design)
    return designs


def summary(result, designs):
    notes = [f"{result.transistors} transistor{'s' * (result.transistors != 1)} in {result.parts} "
             f"part{'s' * (result.parts != 1)}", f"{result.contacts} contacted tie contacts"]
    if result.copies:
        voters = f" and {result.voters} voter{'s' * (result.voters != 1)}" if result.voters else ""
        notes.append(f"{result.copies} redundant copies{voters} in {result.scopes} cell{'s' * (result.scopes != 1)}")
    if result.top in designs:
        count, source = len(result.branches), designs[result.top][0].name
        if count:
            indices = ", ".join(map(str, sorted(set(result.branches))))
            notes.append(f"{count} instance{'s' * (count != 1)} named in {source} on branches {indices}")
        else:
            notes.append(f"no instance named in {source} on a branch")
    if not result.stranded.is_empty():
        notes.append(f"{result.stranded.count()} tie contacts that reach no rail")
    return notes


def main():
    parser = argparse.ArgumentParser(prog="python rules/hardening.py", description=__doc__)
    parser.add_argument("gds", nargs="*", type=Path)
    parser.add_argument("--report", type=Path, help="KLayout report database (.lyrdb) to write")
    parser.add_argument("--netlist", type=Path,
                        help="SPICE netlist whose subcircuit of each top cell must hold as many transistors")
    parser.add_argument("--def", dest="defs", type=Path, action="append", default=[],
                        help="DEF of a routed block, whose instance names give the branches of the GDS of its DESIGN")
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
    try:
        designs = read_designs(arguments.defs)
    except Fault as fault:
        print(f"hardening: {fault}", file=sys.stderr)
        return 1

    report, failed, tops = Report(arguments.gds), False, set()
    for path in arguments.gds:
        try:
            result = check(path, netlist, designs, tops)
        except Fault as fault:
            print(f"hardening: {path}: {fault}", file=sys.stderr)
            failed = True
            continue
        except Exception as error:  # a crash in the deck still names the file, on one line
            first = (str(error).splitlines() or [""])[0]
            print(f"hardening: {path}: deck failed ({error.__class__.__name__}: {first})", file=sys.stderr)
            failed = True
            continue
        notes = summary(result, designs)
        if netlist is not None:
            notes.append("transistor count " + ("matches the netlist" if result.compared else "not in the netlist"))
        print(f"{path}: top cell {result.top}, {', '.join(notes)}")
        print(f"unguarded_devices = {len(result.unguarded)}")
        print(f"tie_distance_um = {result.distance:.4f}")
        report.add(result)
        if result.undecided:
            print(f"hardening: {path}: {result.undecided}", file=sys.stderr)
            failed = True
            continue
        if result.closest is None:
            print("copy spacing not measured, no sensitive diffusions of two copies or branches to compare")
        else:
            print(f"copy_spacing_um = {result.closest[0] * RESOLUTION:.4f}")
        print(f"shared_wells = {len(result.shared)}")

    for name, (path, _) in designs.items():
        if name not in tops:
            print(f"hardening: {path}: DESIGN {name} is the top cell of no GDS checked", file=sys.stderr)
            failed = True

    if arguments.report is not None:
        try:
            report.save(arguments.report)
        except RuntimeError as error:
            print(f"hardening: {arguments.report}: report not written ({str(error).splitlines()[0]})", file=sys.stderr)
            return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
