"""Picture of a routed block with its redundant branches marked, from the routed GDS and DEF."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from gorse.block.branches import branch
from gorse.cells import well_breaks
from gorse.gds import GdsError, read_gds, reason
from gorse.layers import LAYERS
from gorse.lefdef import PLACED, Refusal, read_def, read_lef

# Marker layers, outside the kit's numbers, one for each branch and one for the well breaks
MARKERS = {0: (1000, 0), 1: (1001, 0), 2: (1002, 0), "wellbreak": (1003, 0)}
COLOURS = {0: 0xd62728, 1: 0x2ca02c, 2: 0x1f77b4, "wellbreak": 0x7f7f7f}
SHOWN = {"Activ": 0x3fa03f, "GatPoly": 0xc03030, "Metal1": 0x4060ff, "Metal2": 0xd040d0, "NWell": 0xb0b0b0}
PIXELS = (2400, 1600)


def regions(def_path, lef_path):
    """Outline of each placed component on a branch, and of each well break, in microns."""
    design = read_def(def_path)
    macros = read_lef(lef_path)
    found = {}
    for component in design.components:
        if component.status not in PLACED or component.macro not in macros:
            continue
        index = branch(component.name)
        key = "wellbreak" if component.macro in well_breaks() else index
        if key is None:
            continue
        macro = macros[component.macro]
        x, y = component.x / design.units, component.y / design.units
        found.setdefault(key, []).append((x, y, x + float(macro.width), y + float(macro.height)))
    if not any(isinstance(key, int) for key in found):
        raise Refusal(f"{def_path}: no component on a branch")
    return found


def draw(gds, def_path, lef_path, out):
    try:
        layout, top = read_gds(gds)
    except GdsError as error:
        raise Refusal(f"{gds}: {error}") from None
    for key, boxes in regions(def_path, lef_path).items():
        target = top.shapes(layout.layer(*MARKERS[key]))
        for box in boxes:
            target.insert(db.DBox(*box))

    path = Path(out).with_suffix(".gds")
    try:
        layout.write(str(path))
    except RuntimeError as error:
        raise Refusal(f"{path}: not written ({reason(error)})") from None
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(path), True)
    view.max_hier()
    colours = {LAYERS[name]: colour for name, colour in SHOWN.items()}
    colours.update({MARKERS[key]: colour for key, colour in COLOURS.items()})
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in colours
        if properties.visible:
            properties.fill_color = properties.frame_color = colours[key]
            properties.dither_pattern = 1 if key in MARKERS.values() else 2
            properties.width = 3 if key in MARKERS.values() else 1
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    try:
        view.save_image(str(out), *PIXELS)
    except RuntimeError as error:
        raise Refusal(f"{out}: not written ({reason(error)})") from None


def main():
    parser = argparse.ArgumentParser(prog="python -m gorse.block.picture")
    parser.add_argument("gds", type=Path)
    parser.add_argument("def_path", type=Path, metavar="def")
    parser.add_argument("lef", type=Path)
    parser.add_argument("out", type=Path, help="PNG to write")
    arguments = parser.parse_args()
    for path in (arguments.gds, arguments.def_path, arguments.lef):
        if not path.is_file():
            print(f"picture: {path}: no such file", file=sys.stderr)
            return 1
    try:
        draw(arguments.gds, arguments.def_path, arguments.lef, arguments.out)
    except Refusal as refusal:
        print(f"picture: {refusal}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
