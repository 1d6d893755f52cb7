from gorse.cells.description import Cell
from gorse.cells.frame import CellDrawing
from gorse.cells.ties import solid_ties

CELL = Cell("gorse_tap_1", sites=1)


def draw():
    cell = CellDrawing(CELL.name, CELL.sites)
    cell.frame(with_rings=False, with_p_select=False)
    solid_ties(cell, middle_contacts=True)
    return cell
