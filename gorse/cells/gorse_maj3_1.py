from gorse import template as t
from gorse.cells.description import Cell
from gorse.cells.frame import (GATE_COLUMN, HALF_STRAP, N_DIFFUSION_STRAP, P_DIFFUSION_STRAP, SIGNAL_TOP, VIA1_REACH,
                               CellDrawing, diffusion_strap)
from gorse.kit_rules import rule

CELL = Cell("gorse_maj3_1", sites=13, inputs=("A", "B", "C"), outputs={"X": "(A&B)|(B&C)|(C&A)"})

# The pull-up puts B next to XN, so that no VDD source stands between the A columns.
VOTER_PMOS_WIDTH = 1.60


def draw():
    cell = CellDrawing(CELL.name, CELL.sites)
    cell.frame()
    draw_voter(cell)
    return cell


def draw_voter(cell):
    """Devices, wiring and pins of the majority gate, which gorse_tmrdfrq_1 also draws as its voter."""
    voter = diffusion_strap("p", VOTER_PMOS_WIDTH)

    # Stacks, gate order XN B A C B A
    cell.place("stack", 0.73, t.N_ACTIV.low, type="n", gates=6, w=t.WIDEST_N, l=t.LENGTH_N,
               contacted="1101111", gate_side="top")
    cell.place("stack", 0.36, t.P_ACTIV.low, type="p", gates=1, w=t.WIDEST_P, l=t.LENGTH_P, gate_side="bottom")
    cell.place("stack", 1.65, t.P_ACTIV.low, type="p", gates=5, w=VOTER_PMOS_WIDTH, l=t.LENGTH_P,
               contacted="111101", gate_side="bottom")

    # Sources to the rails
    for x in (1.71, 4.90):
        cell.add("Metal1", x - HALF_STRAP, 0.0, x + HALF_STRAP, N_DIFFUSION_STRAP.high)
    cell.add("Metal1", 1.21, P_DIFFUSION_STRAP.low, 1.37, t.VDD_TIE.low)
    for x in (2.58, 5.57):
        cell.add("Metal1", x - HALF_STRAP, voter.low, x + HALF_STRAP, t.VDD_TIE.low)

    # Gate columns across the middle
    cell.join(1.295, 0.90, 3.00)
    b_column = cell.join(2.125, 2.19)
    cell.join(2.825, 2.97, 2.40)
    cell.join(3.655, 3.75, 3.52)
    c_pad = (3.495, 2.10, 3.735, 3.20)
    cell.add("Metal1", *c_pad)
    cell.join(4.485, 4.53)
    a_column = cell.join(5.315, 5.18)

    # Input runs under and over
    b_run = 0.42
    for x in (2.125, 4.485):
        cell.add("Metal1", x - HALF_STRAP, b_run - HALF_STRAP, x + HALF_STRAP, GATE_COLUMN.low)
    cell.add("Metal1", 2.125 - HALF_STRAP, b_run - HALF_STRAP, 4.485 + HALF_STRAP, b_run + HALF_STRAP)
    a_run = (2.89, round(voter.high + rule("M1.b"), 3), 5.26, SIGNAL_TOP)
    for x in (2.97, 5.18):
        cell.add("Metal1", x - HALF_STRAP, GATE_COLUMN.high, x + HALF_STRAP, SIGNAL_TOP)
    cell.add("Metal1", *a_run)

    # XN drains to output gates
    cell.add("Metal1", 1.295 - HALF_STRAP, 1.03 - VIA1_REACH, 1.295 + HALF_STRAP, GATE_COLUMN.low)
    cell.metal2_run(1.03, 1.295, 3.24)
    cell.add("Metal1", 0.90 - HALF_STRAP, GATE_COLUMN.high, 0.90 + HALF_STRAP, 4.60 + VIA1_REACH)
    cell.metal2_run(4.60, 0.90, 4.14)

    # Split series nodes on Metal2
    cell.metal2_run(1.03, 4.07, 5.73)
    cell.metal2_run(5.20, 1.80, 3.36)

    # Output below the XN step
    cell.add("Metal1", 0.80, N_DIFFUSION_STRAP.high, 0.96, 2.50)
    x_step = (0.43, 2.355, 0.96, 2.645)
    cell.add("Metal1", *x_step)
    cell.add("Metal1", 0.43, 2.50, 0.59, P_DIFFUSION_STRAP.low)

    # Pins, reached on the Metal2 tracks at x = 3.12 to 5.04 for A, 2.16 for B, 3.60 for C, 0.72 for X
    cell.pin("A", *a_run)
    cell.pin("B", *b_column)
    cell.pin("C", *c_pad)
    cell.pin("X", *x_step)
    return {"A": a_column, "B": b_column, "C": c_pad, "X": x_step}
