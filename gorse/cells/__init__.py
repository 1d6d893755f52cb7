import importlib

CELLS = ["gorse_inv_1", "gorse_maj3_1", "gorse_cel2_1", "gorse_dfrq_1", "gorse_tmrdfrq_1", "gorse_tap_1", "gorse_fill_1", "gorse_fill_2", "gorse_fill_4", "gorse_fill_8", "gorse_wellbreak_9"]


def generator(name):
    return importlib.import_module(f"gorse.cells.{name}")


def physical_cells():
    """Cells without OUTPUTS, in library order."""
    return [name for name in CELLS if not getattr(generator(name), "OUTPUTS", None)]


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
    return sorted(found, key=lambda name: -generator(name).SITES)


def well_breaks():
    return [name for name in physical_cells() if kind(name) == "wellbreak"]
