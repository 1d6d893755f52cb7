"""Parts of a layout, with the copy, voter or branch role that each holds at every level above it."""

import re
from collections import Counter

import klayout.db as db

from gorse.block.branches import branch
from gorse.layers import layer
from gorse.pcells import DRAW

# A subcell named PARENT_<pcell>N is a PCell made static by CellDrawing.write, so it belongs to PARENT
PCELL_PART = re.compile(rf"_(?:{'|'.join(map(re.escape, DRAW))})\d+")

ORIENTATIONS = ("r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135")

VOTER = "voter"

# Scope of a routed block's branches, unequal to any part's key
BLOCK = ("block",)


def describe(cell, trans, dbu):
    """Cell, orientation and origin of one placement, as the deck names it."""
    x, y = trans.disp.x * dbu, trans.disp.y * dbu
    return f"{cell.name} {ORIENTATIONS[trans.s_trans().rot]} at ({x:.3f}, {y:.3f})"


class Part:
    """GatPoly of one part in top-cell coordinates, and its roles from the top down as (scope, index or VOTER)."""

    def __init__(self, key, name, roles):
        self.key, self.name, self.roles = key, name, roles
        self.gates = db.Region()

    @property
    def indexed(self):
        return any(isinstance(role, int) for _, role in self.roles)


def copy_roles(cell, listed):
    """Copy index or VOTER of each placement listed, whether the cell has copies, and why they are ambiguous."""
    counts = Counter(child.name for child, _, part in listed if part)
    repeated = sorted(name for name, count in counts.items() if count > 1)
    if len(repeated) > 1:
        places = " and ".join(f"{name} {counts[name]} times" for name in repeated)
        return [None] * len(listed), False, (f"{cell.name} places {places}, so its redundant copies are ambiguous "
                                             "(a routed block needs --def)")
    if not repeated:
        return [None] * len(listed), False, None

    corners = []
    for index, (child, placement, part) in enumerate(listed):
        if part and child.name == repeated[0]:
            corner = child.bbox().transformed(placement).p1
            corners.append((corner.x, corner.y, index))
    roles = [VOTER if part else None for _, _, part in listed]
    for copy, (_, _, index) in enumerate(sorted(corners)):
        roles[index] = copy
    return roles, True, None


class PartFinder:
    """Walks the hierarchy of a top cell for its parts. names holds the DEF names of a routed block's instances."""

    def __init__(self, layout, top, names):
        self.layout, self.top, self.names = layout, top, names
        self.gate_layer = layer(layout, "GatPoly")
        self.holding = {}
        self.found = {}
        self.undecided = []

    def holds_gates(self, cell):
        index = cell.cell_index()
        if index not in self.holding:
            self.holding[index] = not cell.begin_shapes_rec(self.gate_layer).at_end()
        return self.holding[index]

    def placements(self, cell):
        """(child, placement, whether it is a part) for each placement of a child that holds GatPoly."""
        listed = []
        for instance in cell.each_inst():
            child = instance.cell
            if self.holds_gates(child):
                static = child.name.startswith(cell.name) and PCELL_PART.fullmatch(child.name[len(cell.name):])
                listed.extend((child, placement, not static) for placement in instance.cell_inst.each_cplx_trans())
        return listed

    def child_roles(self, cell, key, roles, listed, outermost):
        """DEF name, or None, and (scope, role) of each placement listed, and the roles of the cell's own devices."""
        if outermost and self.names is not None:
            labels = [self.names[child.cell_index(), str(placement)] for child, placement, _ in listed]
            return labels, [(BLOCK, branch(label)) for label in labels], roles
        indices, has_copies, undecided = copy_roles(cell, listed)
        if undecided:
            self.undecided.append(undecided)
        own_roles = (*roles, (key, VOTER)) if has_copies else roles
        return [None] * len(listed), [(key, index) for index in indices], own_roles

    def walk(self, cell, trans, key, name, roles, outermost=False):
        listed = self.placements(cell)
        labels, child_roles, own_roles = self.child_roles(cell, key, roles, listed, outermost)

        own_gates = cell.shapes(self.gate_layer)
        if not own_gates.is_empty():
            self.found.setdefault(key, Part(key, name or self.top.name, own_roles)).gates.insert(own_gates, trans)

        for (child, placement, part), label, (scope, role) in zip(listed, labels, child_roles):
            inner = trans * placement
            if not part:
                self.walk(child, inner, key, name, own_roles)
                continue
            if label is None:
                label = f"{child.name}[{role}]" if isinstance(role, int) else child.name
            inner_roles = (*roles, (scope, role)) if role is not None else roles
            self.walk(child, inner, describe(child, inner, self.layout.dbu), f"{name}/{label}" if name else label,
                      inner_roles)


def parts(layout, top, names=None):
    """Each part of the top cell by key, and the reason when the copies of some cell cannot be told apart."""
    finder = PartFinder(layout, top, names)
    finder.walk(top, db.ICplxTrans(), top.name, "", (), outermost=True)
    return finder.found, (finder.undecided[0] if finder.undecided else None)


def judged(first, second, voters=False):
    """Whether one strike on two parts of these roles must be kept from upsetting both, voters too if asked."""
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
