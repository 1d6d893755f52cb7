from gorse import template as t
from gorse.cells.frame import CellDrawing

SITES = 13
INPUTS = ("A", "B", "C")
OUTPUTS = {"X": "(A&B)|(B&C)|(C&A)"}

# Sizes. Every NMOS is 0.90, the full band, and the output PMOS is 1.70 as in gorse_inv_1. The voter PMOS
# are 1.60, which leaves room for the A run between their contacts and the VDD strap. The gate columns set the
# width of the cell, so the wide fingers cost no area, and they let the series pairs pull XN about as hard
# as one finger of half the width would.
#
# Only internal nets go on Metal2. The LEF keeps only the top layer of a pin, so an input joined on Metal2
# would lose its Metal1 in the abstract. That is why the B columns meet under the NMOS, the A columns over
# the PMOS, and the pull-up puts B next to XN so that no VDD source stands between the A columns.


def join(cell, lower, upper, jog):
    """Gate join from the N contact at x = lower to the P contact at x = upper, stepping across at y = jog."""
    cell.add("Metal1", lower - 0.08, 1.57, lower + 0.08, jog + 0.08)
    cell.add("Metal1", min(lower, upper) - 0.08, jog - 0.08, max(lower, upper) + 0.08, jog + 0.08)
    cell.add("Metal1", upper - 0.08, jog - 0.08, upper + 0.08, 4.11)


def draw():
    cell = CellDrawing("gorse_maj3_1", SITES)
    cell.frame()

    # Devices, gate columns left to right XN B A C B A
    cell.place("stack", 0.73, t.N_ACTIV.low, type="n", gates=6, w=t.WIDEST_N, l=t.LENGTH_N,
               contacted="1101111", gate_side="top")
    cell.place("stack", 0.36, t.P_ACTIV.low, type="p", gates=1, w=t.WIDEST_P, l=t.LENGTH_P, gate_side="bottom")
    cell.place("stack", 1.65, t.P_ACTIV.low, type="p", gates=5, w=1.60, l=t.LENGTH_P,
               contacted="111101", gate_side="bottom")

    # Sources to the rails
    for x in (1.71, 4.90):
        cell.add("Metal1", x - 0.08, 0.0, x + 0.08, 1.33)
    cell.add("Metal1", 1.21, 4.24, 1.37, t.VDD_TIE.low)
    for x in (2.58, 5.57):
        cell.add("Metal1", x - 0.08, 4.36, x + 0.08, t.VDD_TIE.low)

    # Gate columns across the middle bars
    join(cell, 1.295, 0.90, 3.00)
    cell.add("Metal1", 2.045, 1.57, 2.27, 4.11)
    join(cell, 2.825, 2.97, 2.40)
    join(cell, 3.655, 3.75, 3.52)
    cell.add("Metal1", 3.495, 2.10, 3.735, 3.20)
    cell.add("Metal1", 4.405, 1.57, 4.61, 4.11)
    cell.add("Metal1", 5.10, 1.57, 5.395, 4.11)

    # B columns meet under the NMOS, A columns over the PMOS
    for x in (2.125, 4.485):
        cell.add("Metal1", x - 0.08, 0.34, x + 0.08, 1.57)
    cell.add("Metal1", 2.045, 0.34, 4.565, 0.50)
    for x in (2.97, 5.18):
        cell.add("Metal1", x - 0.08, 4.11, x + 0.08, 6.11)
    cell.add("Metal1", 2.89, 5.82, 5.26, 6.11)

    # XN drains to the output gates on Metal2
    cell.add("Metal1", 1.215, 0.885, 1.375, 1.57)
    cell.via1(1.295, 1.03)
    cell.via1(3.24, 1.03)
    cell.add("Metal2", 1.15, 0.93, 3.385, 1.13)
    cell.add("Metal1", 0.82, 4.11, 0.98, 4.745)
    cell.via1(0.90, 4.60)
    cell.via1(4.14, 4.60)
    cell.add("Metal2", 0.755, 4.50, 4.285, 4.70)

    # Split series nodes hop over a source on Metal2
    cell.via1(4.07, 1.03)
    cell.via1(5.73, 1.03)
    cell.add("Metal2", 3.925, 0.93, 5.875, 1.13)
    cell.via1(1.80, 5.20)
    cell.via1(3.36, 5.20)
    cell.add("Metal2", 1.655, 5.10, 3.505, 5.30)

    # Output joins both drains, stepping left below the XN column's step
    cell.add("Metal1", 0.80, 1.33, 0.96, 2.50)
    cell.add("Metal1", 0.43, 2.355, 0.96, 2.645)
    cell.add("Metal1", 0.43, 2.50, 0.59, 4.24)

    # Pins, reached on the Metal2 tracks at x = 3.12 to 5.04 for A, 2.16 for B, 3.60 for C, 0.72 for X
    cell.pin("A", 2.89, 5.82, 5.26, 6.11)
    cell.pin("B", 2.045, 1.57, 2.27, 4.11)
    cell.pin("C", 3.495, 2.10, 3.735, 3.20)
    cell.pin("X", 0.43, 2.355, 0.96, 2.645)
    return cell
