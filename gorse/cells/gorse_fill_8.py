from gorse.cells.frame import CellDrawing

SITES = 8


def draw():
    cell = CellDrawing("gorse_fill_8", SITES)
    cell.frame(with_p_select=False)
    return cell
