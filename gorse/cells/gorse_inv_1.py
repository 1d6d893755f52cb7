from gorse import template as t
from gorse.cells.frame import N_DIFFUSION_STRAP, P_DIFFUSION_STRAP, CellDrawing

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
    cell.add("Metal1", 0.705, 0.0, 0.865, N_DIFFUSION_STRAP.high)
    cell.add("Metal1", 0.73, P_DIFFUSION_STRAP.low, 0.89, t.VDD_TIE.low)

    # Input across the middle bars
    cell.pin("A", *cell.join(1.20, 1.20, width=0.22))

    # Output joins both drains
    output = (1.51, N_DIFFUSION_STRAP.low, 1.785, P_DIFFUSION_STRAP.high)
    cell.add("Metal1", *output)
    cell.pin("Y", *output)
    return cell
