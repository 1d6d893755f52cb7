"""Transistors, ties, rings and rails of one GDS, taken flat from its top cell onto a fine grid."""

import klayout.db as db

from gorse.gds import GdsError, read_gds
from gorse.hardening import Fault
from gorse.layers import layer

# Grid of every measure
RESOLUTION = 1e-4  # um

RAIL_OF = {"ptap1": "VSS", "ntap1": "VDD"}
LABEL_LAYERS = ("Metal1.text", "Metal1.pin")


def read_layout(path):
    """The layout of a GDS and its one top cell."""
    try:
        return read_gds(path)
    except GdsError as error:
        raise Fault(str(error)) from None


def flat(layout, top, name, scale):
    """Merged shapes of one layer under the top cell, on the fine grid."""
    return db.Region(top.begin_shapes_rec(layer(layout, name))).transformed(scale).merged()


def labels(layout, top, scale):
    found = db.Texts()
    for name in LABEL_LAYERS:
        found += db.Texts(top.begin_shapes_rec(layer(layout, name)))
    return found.transformed(scale)


class Layers:
    """The layers that the deck reads, on the fine grid."""

    def __init__(self, layout, top):
        self.scale = db.ICplxTrans(layout.dbu / RESOLUTION)
        self.activ = flat(layout, top, "Activ", self.scale)
        self.gatpoly = flat(layout, top, "GatPoly", self.scale)
        self.nwell = flat(layout, top, "NWell", self.scale)
        self.psd = flat(layout, top, "pSD", self.scale)
        self.cont = flat(layout, top, "Cont", self.scale)
        self.metal1 = flat(layout, top, "Metal1", self.scale)
        if self.activ.is_empty():
            raise Fault(f"top cell {top.name} holds no Activ, so there is nothing to check")
        self.texts = labels(layout, top, self.scale)


# Transistors

def part_gates(found, layers):
    """Merged gates of each part, by key."""
    return {key: (part.gates.transformed(layers.scale) & layers.activ).merged() for key, part in found.items()}


def transistors(gates, nwell):
    """(gate, part key, NMOS or PMOS) of every transistor, a PMOS being one whose gate overlaps NWell."""
    in_well = set()
    for shapes in gates.values():
        in_well.update(shapes.overlapping(nwell).each())
    return [(gate, key, "PMOS" if gate in in_well else "NMOS")
            for key, shapes in gates.items() for gate in shapes.each()]


def device_activ(layers):
    """Each merged Activ polygon that carries a gate."""
    return list(layers.activ.overlapping(layers.gatpoly).each_merged())


# Ties and rings

def ties(layers):
    """Tie Activ, which carries no gate, of each kind."""
    tie_activ = layers.activ.not_overlapping(layers.gatpoly)
    return {"ptap1": (tie_activ - layers.nwell) & layers.psd, "ntap1": (tie_activ & layers.nwell) - layers.psd}


def holes(shapes):
    """(hole, area) of each hole of each merged polygon, the hole as a polygon of its own."""
    found = []
    for polygon in shapes.each_merged():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            found.append((hole, hole.area()))
    return found


# Rails and contacts

class Contacts:
    """Tie contacts that reach their rail, those that do not, and every contact on a rail."""

    def __init__(self):
        self.contacted, self.stranded, self.supply = db.Region(), db.Region(), db.Region()


def tie_contacts(layers, tie_shapes):
    """Contacts of the ties, sorted by whether their Metal1 is the rail of their kind."""
    found = Contacts()
    for kind, tie in tie_shapes.items():
        net = RAIL_OF[kind]
        rail = layers.metal1.interacting(layers.texts.with_text(net, False))
        if rail.is_empty():
            raise Fault(f"no Metal1 shape carries a {net} label, so no tie can reach its rail")
        on_tie = layers.cont.inside(tie)
        found.contacted += on_tie.overlapping(rail)
        found.stranded += on_tie.not_overlapping(rail)
        found.supply += layers.cont.overlapping(rail)
    return found


def sensitive_diffusion(layers, supply):
    """Source and drain pieces that no contact ties to a rail."""
    pieces = layers.activ.overlapping(layers.gatpoly) - layers.gatpoly
    return pieces.not_overlapping(supply)
