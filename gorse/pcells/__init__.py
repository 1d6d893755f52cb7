import klayout.db as db

from gorse.pcells.ring import Ring, draw_ring
from gorse.pcells.stack import Stack, draw_stack
from gorse.pcells.tap_row import TapRow, draw_tap_row

LIBRARY = "gorse"

DRAW = {
    "stack": lambda cell, p: draw_stack(cell, p["type"], p["gates"], p["w"], p["l"], p["contacted"], p["gate_side"]),
    "ring": lambda cell, p: draw_ring(cell, p["type"], p["inner_width"], p["inner_height"], p["pitch"], p["contacted"]),
    "tap_row": lambda cell, p: draw_tap_row(cell, p["type"], p["length"], p["width"], p["pitch"], p["contacted"]),
}


class GorseLibrary(db.Library):
    def __init__(self):
        self.description = "gorse hardened 3.3 V cells: stack, ring, tap_row"
        self.layout().register_pcell("stack", Stack())
        self.layout().register_pcell("ring", Ring())
        self.layout().register_pcell("tap_row", TapRow())
        self.register(LIBRARY)


def library():
    found = db.Library.library_by_name(LIBRARY)
    return found if found is not None else GorseLibrary()


def parameters(pcell, given):
    """The full parameter set of a PCell, with the declared defaults for what is not given."""
    declaration = library().layout().pcell_declaration(pcell)
    if declaration is None:
        raise ValueError(f"the {LIBRARY} library has no PCell {pcell}")
    names = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
    unknown = set(given) - set(names)
    if unknown:
        raise ValueError(f"{pcell}: unknown parameter {sorted(unknown)[0]!r}")
    return {**names, **given}


def validate(pcell, given):
    """Draw once into a scratch layout, so that a refused request raises here.

    KLayout catches an exception inside produce_impl and leaves an empty variant, which would pass unseen.
    """
    scratch = db.Layout()
    scratch.dbu = 0.001
    full = parameters(pcell, given)
    DRAW[pcell](scratch.create_cell(pcell), full)
    return full
