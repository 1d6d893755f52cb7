from gorse.cells.frame import CellDrawing
from gorse.cells.ties import solid_ties

SITES = 1


def draw():
    cell = CellDrawing("gorse_tap_1", SITES)
    cell.frame(with_rings=False, with_p_select=False)
    solid_ties(cell, middle_contacts=True)
    return cell
