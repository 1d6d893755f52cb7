from gorse import template as t
from gorse.cells.description import Cell
from gorse.cells.frame import N_DIFFUSION_STRAP, P_DIFFUSION_STRAP, CellDrawing

CELL = Cell("gorse_inv_1", sites=5, inputs=("A",), outputs={"Y": "!A"})


def draw():
    cell = CellDrawing(CELL.name, CELL.sites)
    cell.frame()

    # Stacks on the 1.20 track
    cell.place("stack", 0.635, t.N_ACTIV.low, type="n", gates=1, w=t.WIDEST_N, l=t.LENGTH_N, gate_side="top")
    cell.place("stack", 0.66, t.P_ACTIV.low, type="p", gates=1, w=t.WIDEST_P, l=t.LENGTH_P, gate_side="bottom")

    # Sources to the rails
    cell.add("Metal1", 0.705, 0.0, 0.865, N_DIFFUSION_STRAP.high)
    cell.add("Metal1", 0.73, P_DIFFUSION_STRAP.low, 0.89, t.VDD_TIE.low)

    # Input across the middle bars
    cell.pin("A", *cell.join(1.20, 1.20, width=0.22))

    # Output joins both drains
    output = (1.51, N_DIFFUSION_STRAP.low, 1.785, P_DIFFUSION_STRAP.high)
    cell.add("Metal1", *output)
    cell.pin("Y", *output)
    return cell
