import re
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from gorse import template
from gorse.abstracts import pin_info
from gorse.block.tracks import pin_access
from gorse.lefdef import read_lef
from gorse.cells import DESCRIPTIONS, NAMES, module
from gorse.cells.frame import METAL2_RAIL_CLEARANCE
from gorse.layers import layer
from gorse.pcells.draw import nm

ROOT = Path(__file__).resolve().parents[1]
POWER = {"VDD", "VSS"}
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}


# Sources and layouts

def source(name, suffix):
    return (ROOT / "cells" / name / f"{name}.{suffix}").read_text()


@pytest.fixture(scope="module", params=NAMES)
def built(request, tmp_path_factory):
    name = request.param
    generator = module(name)
    path = tmp_path_factory.mktemp(name) / f"{name}.gds"
    generator.draw().write(path)
    layout = db.Layout()
    layout.read(str(path))
    outline = db.Box(0, 0, nm(DESCRIPTIONS[name].width), nm(template.ROW_HEIGHT))
    return name, layout, outline


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layer(layout, name)))


# Layout checks

def test_gds_holds_one_top_cell_named_after_the_cell(built):
    name, layout, _ = built
    assert [cell.name for cell in layout.top_cells()] == [name]


def test_outline_is_the_row_box(built):
    _, layout, outline = built
    boundary = region(layout, "prBoundary")
    assert boundary.count() == 1 and boundary.is_box() and boundary.bbox() == outline
    assert (db.Region(outline) - region(layout, "RadHard")).is_empty()


def near_rails(metal2, outline):
    clear = nm(METAL2_RAIL_CLEARANCE)
    keep_out = db.Region([db.Box(outline.left, -clear, outline.right, clear),
                          db.Box(outline.left, outline.top - clear, outline.right, outline.top + clear)])
    return metal2 & keep_out


def test_metal2_keeps_clear_of_the_rails(built):
    _, layout, outline = built
    assert near_rails(region(layout, "Metal2"), outline).is_empty()


@pytest.mark.parametrize("bottom, near", [(0.355, False), (0.354, True), (7.56 - 0.355 - 0.2, False),
                                          (7.56 - 0.354 - 0.2, True)])
def test_metal2_a_nanometre_inside_the_rail_clearance_is_found(bottom, near):
    assert METAL2_RAIL_CLEARANCE == 0.355
    outline = db.Box(0, 0, nm(2.4), nm(template.ROW_HEIGHT))
    wire = db.Region(db.Box(nm(0.5), nm(bottom), nm(1.5), nm(bottom + 0.2)))
    assert (not near_rails(wire, outline).is_empty()) == near


def test_labels_sit_on_pins_and_name_every_port(built):
    name, layout, _ = built
    found = []
    for metal in ("Metal1", "Metal2"):
        pins = list(region(layout, f"{metal}.pin").each())
        labels = list(db.Texts(layout.top_cell().shapes(layer(layout, f"{metal}.text"))).each())
        for label in labels:
            assert any(pin.inside(label.position()) for pin in pins), f"{metal} label {label.string} is off its pin"
        found += [label.string for label in labels]
    assert sorted(found) == sorted(pin_info(name))

    # No labels in the parts
    texts = [layer(layout, f"{metal}.{kind}") for metal in ("Metal1", "Metal2") for kind in ("text", "pin")]
    for cell in layout.each_cell():
        if cell.cell_index() != layout.top_cell().cell_index():
            assert all(cell.shapes(index).is_empty() for index in texts), f"{cell.name} holds pins or labels"


def test_gate_poly_stays_inside_the_outline(built):
    _, layout, outline = built
    assert (region(layout, "GatPoly") - db.Region(outline)).is_empty()


def test_pcell_variants_are_static(built):
    name, layout, _ = built
    children = [layout.cell(index) for index in layout.top_cell().called_cells()]
    assert children and layout.cells() == len(children) + 1
    for child in children:
        assert not child.is_proxy() and not child.is_library_cell()
        assert child.name.startswith(f"{name}_")


# Netlist and model

@pytest.mark.parametrize("name", NAMES)
def test_spice_ports_match_verilog(name):
    spice, verilog = source(name, "spice"), source(name, "v")
    subckt = re.search(rf"^\.subckt\s+{name}\b(.*)$", spice, re.M | re.I)
    module = re.search(rf"^module\s+{name}\s*\(([^)]*)\)\s*;", verilog, re.M)
    assert subckt and module, f"{name}: no .subckt or module header"
    ports = subckt.group(1).split()
    assert sorted(ports) == sorted(pin_info(name)) and POWER <= set(ports)

    # Models without supplies
    signals = [port for port in ports if port not in POWER]
    assert signals == [port.strip() for port in module.group(1).split(",") if port.strip()]
    declared = {port.strip(): direction
                for direction, names in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", verilog, re.M)
                for port in names.split(",")}
    assert declared == {port: DIRECTIONS[pin_info(name)[port]] for port in signals}


# LEF pin access

def unreached(macros):
    """Signal pins that no Metal2 track of the template reaches through a Via1 or a Via2 landing."""
    missed = []
    for macro in macros.values():
        positions = [Fraction(str(x)) - macro.origin[0] for x in template.metal2_tracks(macro.width)]
        missed += [(macro.name, pin.name) for pin in macro.pins.values()
                   if not pin.supply and pin_access(pin.shapes, positions) is None]
    return missed


def test_lef_signal_pins_reach_a_metal2_track():
    macros = read_lef(ROOT / "lef" / "gorse.lef")
    assert {"gorse_inv_1", "gorse_maj3_1"} <= set(macros)
    assert unreached(macros) == []


def test_lef_pin_test_takes_metal2_on_a_track_only():
    macros = read_lef(ROOT / "tests" / "cases" / "tracks" / "pins.lef")
    assert unreached(macros) == [
        ("landing_short", "D"), ("landing_thin", "D"), ("stub", "D"), ("narrow_spine", "D"),
        ("neither_reached", "D"), ("metal3_only", "D")]


# Cells with several wells

SPAN_SITES = 40


@pytest.mark.parametrize("spans, problem", [
    ([(2.16, 6.0), (8.16, 19.2)], None),
    ([(2.16, 6.0), (8.15, 19.2)], "gap of 2.15 between NWell spans"),
    ([(0.0, 6.0), (8.16, 19.2)], None),
    ([(2.15, 6.0), (8.16, 19.2)], "gap of 2.15 at the cell edge"),
    ([(2.16, 6.0), (8.16, 17.04)], None),
    ([(2.16, 6.0), (8.16, 17.05)], "gap of 2.15 at the cell edge"),
    ([(2.16, 6.0), (6.0, 19.2)], "gap of 0 between NWell spans"),
    ([(2.16, 2.63), (8.16, 19.2)], "under one site"),
    ([(8.16, 19.2), (2.16, 6.0)], "gap of -17.04 between NWell spans"),
])
def test_nwell_spans_keep_their_gaps(spans, problem):
    from gorse.cells.frame import WELL_GAP, CellDrawing
    assert WELL_GAP == 2.16
    cell = CellDrawing("spans", SPAN_SITES)
    if problem is None:
        assert cell.well_spans(spans) == spans
    else:
        with pytest.raises(ValueError, match=problem):
            cell.well_spans(spans)


def test_wells_and_rings_follow_the_spans():
    from gorse.cells.frame import CellDrawing
    cell = CellDrawing("spans", SPAN_SITES)
    cell.frame(wells=[(2.40, 6.24), (8.64, 16.80)])
    top = cell.top
    wells = db.Region(top.begin_shapes_rec(layer(cell.layout, "NWell"))).merged()
    assert [(round(box.left / 1000, 3), round(box.right / 1000, 3)) for box in (p.bbox() for p in wells.each())] == \
        [(1.63, 7.01), (7.87, 17.57)]
    # Five ptap1 rings between the edges 0, 2.40, 6.24, 8.64, 16.80 and 19.20, and an ntap1 ring in each span
    rings = [instance for instance in top.each_inst() if instance.cell.is_proxy()]
    assert len(rings) == 7
