from gorse.cells.frame import CellDrawing

# A spacer that breaks the row's NWell, so that cells of different redundant branches can share a row. Nine
# sites keep sensitive diffusions on either side at least 0.36 + 4.32 + 0.36 = 5.04 apart (HR3), and the
# neighbours' NWells, each reaching 0.77 into it, 2.78 apart.
SITES = 9


def draw():
    cell = CellDrawing("gorse_wellbreak_9", SITES)
    cell.frame(wells=[])
    return cell
