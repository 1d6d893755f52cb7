from gorse.cells.frame import CellDrawing

SITES = 2


def draw():
    cell = CellDrawing("gorse_fill_2", SITES)
    cell.frame(with_p_select=False)
    return cell
