import importlib
import re
from pathlib import Path

import klayout.db as db
import pytest

from gorse import template
from gorse.abstracts import pin_info
from gorse.lefdef import read_lef
from gorse.cells import CELLS
from gorse.layers import layer
from gorse.pcells.draw import nm

ROOT = Path(__file__).resolve().parents[1]
POWER = {"VDD", "VSS"}
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}


# Sources and layouts

def source(name, suffix):
    return (ROOT / "cells" / name / f"{name}.{suffix}").read_text()


@pytest.fixture(scope="module", params=CELLS)
def built(request, tmp_path_factory):
    name = request.param
    generator = importlib.import_module(f"gorse.cells.{name}")
    path = tmp_path_factory.mktemp(name) / f"{name}.gds"
    generator.draw().write(path)
    layout = db.Layout()
    layout.read(str(path))
    outline = db.Box(0, 0, nm(generator.SITES * template.SITE_WIDTH), nm(template.ROW_HEIGHT))
    return name, layout, outline


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layer(layout, name)))


# Layout

def test_one_top_cell(built):
    name, layout, _ = built
    assert [cell.name for cell in layout.top_cells()] == [name]


def test_outline(built):
    _, layout, outline = built
    boundary = region(layout, "prBoundary")
    assert boundary.count() == 1 and boundary.is_box() and boundary.bbox() == outline
    assert (db.Region(outline) - region(layout, "RadHard")).is_empty()


def test_pins_and_labels(built):
    name, layout, _ = built
    pins = list(region(layout, "Metal1.pin").each())
    labels = list(db.Texts(layout.top_cell().begin_shapes_rec(layer(layout, "Metal1.text"))).each())
    assert sorted(label.string for label in labels) == sorted(pin_info(name))
    for label in labels:
        assert any(pin.inside(label.position()) for pin in pins), f"label {label.string} is off its pin"


def test_gate_poly_inside_outline(built):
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

@pytest.mark.parametrize("name", CELLS)
def test_spice_ports_match_verilog(name):
    spice, verilog = source(name, "spice"), source(name, "v")
    subckt = re.search(rf"^\.subckt\s+{name}\b(.*)$", spice, re.M | re.I)
    module = re.search(rf"^module\s+{name}\s*\(([^)]*)\)\s*;", verilog, re.M)
    assert subckt and module, f"{name}: no .subckt or module header"
    ports = subckt.group(1).split()
    assert sorted(ports) == sorted(pin_info(name)) and POWER <= set(ports)

    # The models leave out the supplies
    signals = [port for port in ports if port not in POWER]
    assert signals == [port.strip() for port in module.group(1).split(",") if port.strip()]
    declared = {port.strip(): direction
                for direction, names in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", verilog, re.M)
                for port in names.split(",")}
    assert declared == {port: DIRECTIONS[pin_info(name)[port]] for port in signals}


def test_lef_signal_pins_reach_metal1():
    # Magic's lef write -toplayer keeps only a pin's top layer, so a pin joined on Metal2 loses its Metal1.
    macros = read_lef(ROOT / "lef" / "gorse.lef")
    assert {"gorse_inv_1", "gorse_maj3_1"} <= set(macros)
    bare = [(macro.name, pin.name) for macro in macros.values() for pin in macro.pins.values()
            if not pin.supply and not pin.rects]
    assert not bare
