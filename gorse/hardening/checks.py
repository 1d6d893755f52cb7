"""HR1 to HR4 on the shapes that the deck has read, on its fine grid."""

import math
from collections import namedtuple
from itertools import combinations
from operator import itemgetter

import klayout.db as db

from gorse.hardening import Fault
from gorse.hardening.hierarchy import judged
from gorse.hardening.layout import RESOLUTION

RING_OF = {"NMOS": "ptap1", "PMOS": "ntap1"}

# Tie distance search
COARSE_SIDES = 16
FINE_SIDES = 256  # divisible by 4 and by COARSE_SIDES
FIRST_TRY = 1.0  # um


def overlaps(polygon, other):
    return polygon.bbox().overlaps(other.bbox()) and not (db.Region(polygon) & db.Region(other)).is_empty()


def within(polygon, hole):
    return polygon.bbox().inside(hole.bbox()) and (db.Region(polygon) - db.Region(hole)).is_empty()


# HR1

def ring_holders(hole, devices):
    """Keys of the parts with a gate over a ring hole."""
    return {key for gate, key, _ in devices if overlaps(gate, hole)}


def guard_rings(devices, device_activ, rings):
    """HR1: (gate, reason) for each transistor outside a ring of its own kind, or in one that another part shares."""
    holders = {}
    faults = []
    for gate, key, kind in devices:
        activ = next(polygon for polygon in device_activ if overlaps(gate, polygon))
        ring = RING_OF[kind]
        around = [(area, index) for index, (hole, area) in enumerate(rings[ring]) if within(activ, hole)]
        if not around:
            faults.append((gate, f"{kind} of {key} lies in no closed {ring} ring"))
            continue
        innermost = min(around)[1]
        if (ring, innermost) not in holders:
            holders[ring, innermost] = ring_holders(rings[ring][innermost][0], devices)
        others = sorted(holders[ring, innermost] - {key})
        if others:
            faults.append((gate, f"{kind} of {key} shares its {ring} ring with {', '.join(others)}"))
    return faults


# HR2

TieDistance = namedtuple("TieDistance", "distance farthest beyond")


def circle(radius, sides):
    """Corners of a polygon inscribed in the circle, set one unit in so that snapping keeps them inside."""
    inner = radius - 1
    return [(round(inner * math.cos(2 * math.pi * k / sides)), round(inner * math.sin(2 * math.pi * k / sides)))
            for k in range(sides)]


def grown_box(box, corners):
    """A box grown by the inscribed polygon, each quarter of the polygon moved out to its own corner of the box."""
    sides = len(corners)
    quarter = sides // 4
    ends = ((box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom))
    points = []
    for side, (x, y) in enumerate(ends):
        for k in range(side * quarter, (side + 1) * quarter + 1):
            dx, dy = corners[k % sides]
            points.append(db.Point(x + dx, y + dy))
    return db.Polygon(points)


def grown(contacts, radius, sides):
    """Each contact grown by the inscribed polygon."""
    corners = circle(radius, sides)
    shapes = []
    for contact in contacts.each():
        if contact.is_box():
            shapes.append(grown_box(contact.bbox(), corners))
        else:
            polygon = db.Polygon([db.Point(*corner) for corner in corners])
            shapes.extend(db.Region(contact).minkowski_sum(polygon).each())
    return db.Region(shapes)


def beyond(target, contacts, radius, sides):
    """The part of target that the contacts, grown by the inscribed polygon, leave uncovered."""
    return target - grown(contacts.interacting(target.extents(radius + 2)), radius, sides)


def coarse_bracket(target, contacts):
    """Radii low and high that bracket the farthest distance, and (radius, leftover) of each radius found short."""
    low, high, left = 0, round(FIRST_TRY / RESOLUTION), target
    history = [(low, left)]
    while not (trial := beyond(left, contacts, high, COARSE_SIDES)).is_empty():
        low, high, left = high, 2 * high, trial
        history.append((low, left))
    low, high, left, found = narrow(left, contacts, low, high, COARSE_SIDES, coarse=True)
    return low, high, history + found


def farthest(target, contacts):
    """Distance of the farthest point of target from the contacts, and the target left over just short of it."""
    if target.is_empty():
        return 0, db.Region()
    low, high, history = coarse_bracket(target, contacts)

    # The coarse polygon at low reaches past the circle of floor, so the fine search starts there. The fine
    # polygon holds the coarse one of the same radius, so it may go on from any coarse leftover up to floor.
    floor = math.floor(low * math.cos(math.pi / COARSE_SIDES))
    start, left = [(value, shapes) for value, shapes in history if value <= floor][-1]
    if not (trial := beyond(left, contacts, floor, FINE_SIDES)).is_empty():
        start, left = floor, trial
    _, high, left, _ = narrow(left, contacts, start, high, FINE_SIDES, coarse=False)
    return high, left


def narrow(left, contacts, low, high, sides, coarse):
    """Bisection of the radius between low (short) and high (enough), with each short radius and its leftover.
    The coarse search stops within half a percent, the fine one at the resolution."""
    found = []
    while high - low > (max(2, high // 200) if coarse else 1):
        middle = (low + high) // 2
        trial = beyond(left, contacts, middle, sides)
        if trial.is_empty():
            high = middle
        else:
            low, left = middle, trial
            found.append((low, left))
    return low, high, left, found


def tie_distance(target, contacts, limit):
    """HR2: farthest distance of target from a contact in um, where it was found, and the target beyond limit."""
    distance, leftover = farthest(target, contacts)
    distance *= RESOLUTION
    outside = db.Region()
    if distance > limit:
        outside = beyond(target, contacts, round(limit / RESOLUTION), FINE_SIDES)
    return TieDistance(distance, leftover, outside)


# HR3

class Side:
    """Sensitive diffusion of one part."""

    def __init__(self, part, shapes):
        self.part, self.shapes, self.box = part, shapes, shapes.bbox()


def point_to_edge(point, edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = dx * dx + dy * dy
    along = 0 if length == 0 else min(1, max(0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
    return math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy)


def edge_gap(first, second):
    """Least distance between two edges that do not cross."""
    return min(point_to_edge(first.p1, second), point_to_edge(first.p2, second),
               point_to_edge(second.p1, first), point_to_edge(second.p2, first))


def box_gap(first, second):
    across = max(0, first.left - second.right, second.left - first.right)
    up = max(0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(across, up)


def region_gap(first, second, reach):
    """Least distance between two regions with a marker there, or None when it is reach or more."""
    touching = first.interacting(second)
    if not touching.is_empty():
        return 0.0, touching
    pairs = first.separation_check(second, math.ceil(reach) + 1, False, db.Metrics.Euclidian, None, None, None, False)
    found = min(((edge_gap(pair.first, pair.second), pair) for pair in pairs.each()), key=itemgetter(0), default=None)
    return found if found is not None and found[0] < reach else None


def copy_spacing(sides, limit):
    """HR3: (distance, side, side, marker) of the nearest judged pair, or None, and of every pair under limit."""
    pairs = sorted(((box_gap(first.box, second.box), first, second) for first, second in combinations(sides, 2)
                    if judged(first.part.roles, second.part.roles)), key=itemgetter(0))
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

def shared_wells(nwell, pmos):
    """HR4: (well, part names) of each NWell that holds PMOS of two parts judged with voters."""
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
