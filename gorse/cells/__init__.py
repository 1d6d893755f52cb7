import importlib

# The library, in library order
NAMES = ("gorse_inv_1", "gorse_maj3_1", "gorse_cel2_1", "gorse_dfrq_1", "gorse_tmrdfrq_1", "gorse_tap_1",
         "gorse_fill_1", "gorse_fill_2", "gorse_fill_4", "gorse_fill_8", "gorse_wellbreak_9")


def module(name):
    """The module that describes and draws a cell of the library."""
    if name not in NAMES:
        raise KeyError(f"{name} is not a gorse cell")
    return importlib.import_module(f"gorse.cells.{name}")


def read_descriptions():
    found = {}
    for name in NAMES:
        cell = module(name).CELL
        if cell.name != name:
            raise ValueError(f"gorse.cells.{name} describes {cell.name}")
        found[name] = cell
    return found


DESCRIPTIONS = read_descriptions()


def physical_cells():
    """Cells without outputs, in library order."""
    return [name for name in NAMES if DESCRIPTIONS[name].physical]


def logic_cells():
    return [name for name in NAMES if not DESCRIPTIONS[name].physical]


# Taps, fills and well breaks all carry ties, so a physical cell is told by its name, as lef/write.tcl does for
# its LEF class
KINDS = ("tap", "fill", "wellbreak")


def kind(name):
    """tap, fill or wellbreak for a physical cell."""
    found = [word for word in KINDS if f"_{word}_" in name]
    if len(found) != 1:
        raise ValueError(f"physical cell {name} is named none of {', '.join(f'*_{word}_*' for word in KINDS)}")
    return found[0]


def taps():
    return [name for name in physical_cells() if kind(name) == "tap"]


def tap():
    """The one tap of the library."""
    found = taps()
    if len(found) != 1:
        raise ValueError(f"the library has {len(found)} taps ({' '.join(found) or 'none'}), the platform takes one")
    return found[0]


def fills():
    """Fill cells, widest first."""
    found = [name for name in physical_cells() if kind(name) == "fill"]
    return sorted(found, key=lambda name: -DESCRIPTIONS[name].sites)


def well_breaks():
    return [name for name in physical_cells() if kind(name) == "wellbreak"]
