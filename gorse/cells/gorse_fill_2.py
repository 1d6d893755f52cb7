from gorse.cells.description import Cell
from gorse.cells.frame import CellDrawing

CELL = Cell("gorse_fill_2", sites=2)


def draw():
    cell = CellDrawing(CELL.name, CELL.sites)
    cell.frame(with_p_select=False)
    return cell
