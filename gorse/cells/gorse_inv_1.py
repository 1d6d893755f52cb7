from gorse import template as t
from gorse.cells.frame import CellDrawing

SITES = 5
INPUTS = ("A",)
OUTPUTS = {"Y": "!A"}


def draw():
    cell = CellDrawing("gorse_inv_1", SITES)
    cell.frame()

    # Devices, both gates centred on the Metal2 track at x = 1.20
    cell.place("stack", 0.635, t.N_ACTIV.low, type="n", gates=1, w=t.WIDEST_N, l=t.LENGTH_N, gate_side="top")
    cell.place("stack", 0.66, t.P_ACTIV.low, type="p", gates=1, w=t.WIDEST_P, l=t.LENGTH_P, gate_side="bottom")

    # Sources to the rails
    cell.add("Metal1", 0.705, 0.0, 0.865, 1.33)
    cell.add("Metal1", 0.73, 4.24, 0.89, t.VDD_TIE.low)

    # Input across the middle bars
    cell.add("Metal1", 1.09, 1.57, 1.31, 4.11)
    cell.pin("A", 1.09, 1.57, 1.31, 4.11)

    # Output joins both drains
    cell.add("Metal1", 1.51, 0.73, 1.785, 5.86)
    cell.pin("Y", 1.51, 0.73, 1.785, 5.86)
    return cell
