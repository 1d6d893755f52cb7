from gorse.cells.frame import CellDrawing

SITES = 4


def draw():
    cell = CellDrawing("gorse_fill_4", SITES)
    cell.frame(with_p_select=False)
    return cell
