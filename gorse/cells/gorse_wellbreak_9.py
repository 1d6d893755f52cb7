from gorse.cells.description import Cell
from gorse.cells.frame import CellDrawing

# Nine sites keep sensitive diffusions on either side at least 0.36 + 4.32 + 0.36 = 5.04 apart (HR3)
CELL = Cell("gorse_wellbreak_9", sites=9)


def draw():
    cell = CellDrawing(CELL.name, CELL.sites)
    cell.frame(wells=[])
    return cell
