"""DEF of a routed block, which names the top-level instances that its GDS leaves unnamed."""

from fractions import Fraction

import klayout.db as db

from gorse.hardening import Fault
from gorse.hardening.hierarchy import describe
from gorse.layers import layer
from gorse.lefdef import PLACED, Refusal, read_def

# DEF orientation of each KLayout (angle, mirror), as KLayout's own DEF reader places them
DEF_ORIENTATION = {(0, False): "N", (1, False): "W", (2, False): "S", (3, False): "E",
                   (0, True): "FS", (1, True): "FW", (2, True): "FN", (3, True): "FE"}

SHOWN = 4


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


def placed_components(design):
    """Placed components by (macro, x, y, orientation), with x and y exact in microns."""
    components = {}
    for component in design.components:
        if component.status in PLACED:
            spot = (component.macro, Fraction(component.x, design.units), Fraction(component.y, design.units),
                    component.orientation)
            components.setdefault(spot, []).append(component)
    return components


def spot_of(child, placement, outline, dbu):
    """(macro, x, y, orientation) at which the DEF must place this instance."""
    corner = outline.bbox().transformed(placement).p1
    simple = placement.s_trans()
    return child.name, corner.x * dbu, corner.y * dbu, DEF_ORIENTATION[simple.angle, simple.is_mirror()]


def instance_names(layout, top, def_path, design):
    """DEF component name of each top-level placement, keyed by (cell index, placement)."""
    boundary, gate_layer = layer(layout, "prBoundary"), layer(layout, "GatPoly")
    dbu = Fraction(repr(layout.dbu))
    where = f"{def_path.name} ({design.name})"
    components = placed_components(design)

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
            found = components.get(spot_of(child, placement, outline, dbu), [])
            if len(found) != 1:
                listed = f" ({', '.join(component.name for component in found[:SHOWN])})" if found else ""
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
                    f"({', '.join(sorted(missing)[:SHOWN])})")
    return names
