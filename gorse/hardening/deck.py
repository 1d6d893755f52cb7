"""The hardening deck on one layout: read it, then judge it rule by rule."""

import klayout.db as db

from gorse.block.branches import branch
from gorse.hardening import Fault
from gorse.hardening.checks import Side, copy_spacing, guard_rings, shared_wells, tie_distance
from gorse.hardening.designs import instance_names
from gorse.hardening.hierarchy import BLOCK, VOTER, parts
from gorse.hardening.layout import (RESOLUTION, Layers, device_activ, holes, part_gates, sensitive_diffusion,
                                    tie_contacts, ties, transistors)
from gorse.hardening.rules import hardening_rule


class Result:
    """What the deck found in one layout, for the figures and the report."""

    def __init__(self, path, top):
        self.path, self.top = path, top
        self.design_file = None
        self.transistors = self.parts = self.contacts = 0
        self.compared = None
        self.unguarded = []
        self.distance = 0.0
        self.beyond = db.Region()
        self.farthest = db.Region()
        self.stranded = db.Region()
        self.copies = self.scopes = self.voters = 0
        self.branches = []
        self.undecided = None
        self.closest = None
        self.near = []
        self.shared = []


def count_against(netlist, top, count):
    """Whether the netlist has a subcircuit for the top cell, which must hold count transistors."""
    expected = netlist.get(top.lower())
    if expected is not None and expected != count:
        raise Fault(f"{count} transistors in the layout, {expected} in the netlist's {top}")
    return expected is not None


def roles_found(result, held, names):
    """Count the copies, scopes and voters among the parts, and the branch of each named instance."""
    copies = {(scope, role) for part in held for scope, role in part.roles if isinstance(role, int) and scope != BLOCK}
    result.copies, result.scopes = len(copies), len({scope for scope, _ in copies})
    result.voters = len({scope for part in held for scope, role in part.roles if role == VOTER})
    if names is not None:
        indices = [branch(name) for name in names.values()]
        result.branches = [index for index in indices if index is not None]


def sensitive_sides(held, gates, sensitive):
    """Sensitive diffusion of each part that holds a copy or branch index."""
    sides = []
    for part in held:
        if part.indexed:
            shapes = sensitive.interacting(gates[part.key])
            if not shapes.is_empty():
                sides.append(Side(part, shapes))
    return sides


def pmos_of_parts(held, gates, nwell):
    """PMOS gates of each part that has a role, for the parts that have any."""
    pmos = {part: gates[part.key].overlapping(nwell) for part in held if part.roles}
    return {part: shapes for part, shapes in pmos.items() if not shapes.is_empty()}


def check(path, layout, top, netlist=None, design=None):
    """Findings in one layout. netlist gives transistors by subcircuit, design the (path, Design) of its DEF."""
    result = Result(path, top.name)
    layers = Layers(layout, top)

    # Parts and transistors
    names = None
    if design is not None:
        result.design_file = design[0].name
        names = instance_names(layout, top, *design)
    found, result.undecided = parts(layout, top, names)
    gates = part_gates(found, layers)
    devices = transistors(gates, layers.nwell)
    result.transistors, result.parts = len(devices), sum(not shapes.is_empty() for shapes in gates.values())

    # Ties, rings and contacts
    tie_shapes = ties(layers)
    rings = {kind: holes(shapes) for kind, shapes in tie_shapes.items()}
    contacts = tie_contacts(layers, tie_shapes)
    result.contacts, result.stranded = contacts.contacted.count(), contacts.stranded

    if netlist is not None:
        result.compared = count_against(netlist, top.name, result.transistors)

    result.unguarded = guard_rings(devices, device_activ(layers), rings)

    # HR2
    if contacts.contacted.is_empty():
        stranded = f" ({result.stranded.count()} tie contacts reach no rail)" if not result.stranded.is_empty() else ""
        raise Fault(f"{result.transistors} transistors and no contacted tie{stranded}, so HR2 has no figure")
    result.distance, result.farthest, result.beyond = tie_distance(layers.activ - layers.gatpoly, contacts.contacted,
                                                                   hardening_rule("HR2"))
    if result.undecided:
        return result

    # Copies and branches
    held = [part for key, part in found.items() if not gates[key].is_empty()]
    roles_found(result, held, names)
    sides = sensitive_sides(held, gates, sensitive_diffusion(layers, contacts.supply))
    result.closest, result.near = copy_spacing(sides, hardening_rule("HR3") / RESOLUTION)
    result.shared = shared_wells(layers.nwell, pmos_of_parts(held, gates, layers.nwell))
    return result
