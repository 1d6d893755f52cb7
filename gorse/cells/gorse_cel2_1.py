from gorse import template as t
from gorse.cells.description import Cell
from gorse.cells.frame import GATE_COLUMN, HALF_STRAP, SIGNAL_TOP, CellDrawing, diffusion_strap
from gorse.kit_rules import rule

CELL = Cell("gorse_cel2_1", sites=13, inputs=("A", "B"), outputs={"Q": "IQ"}, state={"IQ": "(A&B)|(IQ&(A|B))"})

# Both strips run Q -XN- VDD/VSS -A- k -Q- XN -A- p1/n1 -B- VDD/VSS -B- k. The Q bar crosses the middle to
# its keeper column, so the XN and first A columns cannot join straight. The XN pads reach their drains on
# Metal2 instead, and the A columns meet under the NMOS and over the PMOS. Every PMOS is 1.65 (four contact
# rows) rather than 1.70, so that its straps end M1.b below the A run.
PMOS_WIDTH = 1.65

# Gate centres, left to right
N_GATES = (1.11, 1.94, 2.77, 3.60, 4.30, 5.13)
P_GATES = (1.235, 2.015, 2.795, 3.575, 4.225, 5.005)

# Contacted diffusions
N_OUTPUT, P_OUTPUT = 0.695, 0.845
N_RAILS, P_RAILS = (1.525, 4.715), (1.625, 4.615)
N_KEEPER, P_KEEPER = (2.355, 5.545), (2.405, 5.395)
XN_DRAIN = 3.185

# Horizontal runs
UNDER_NMOS = 0.42
MIDDLE = 2.70
N_PAD, P_PAD = 1.70, 3.98
N_KEEPER_RUN, P_KEEPER_RUN = 1.03, 5.20
BAR = 0.29

# Lone XN pad ends (M1.d)
XN_STUB_ENDS = (1.15, 4.45)


def draw():
    cell = CellDrawing(CELL.name, CELL.sites)
    cell.frame()
    n_strap = diffusion_strap("n", t.WIDEST_N)
    p_strap = diffusion_strap("p", PMOS_WIDTH)
    n_pad_top = round(t.N_GATE_CONTACT.high + rule("M1.c1"), 3)
    p_pad_bottom = round(t.P_GATE_CONTACT.low - rule("M1.c1"), 3)
    xn, a_left, q, a_right, b_left, b_right = range(6)

    def column(x, bottom, top):
        cell.add("Metal1", x - HALF_STRAP, bottom, x + HALF_STRAP, top)

    # Transistor stacks
    cell.place("stack", 0.545, t.N_ACTIV.low, type="n", gates=6, w=t.WIDEST_N, l=t.LENGTH_N,
               contacted="1111011", gate_side="top")
    cell.place("stack", 0.695, t.P_ACTIV.low, type="p", gates=6, w=PMOS_WIDTH, l=t.LENGTH_P,
               contacted="1111011", gate_side="bottom")

    # Sources to the rails
    for x in N_RAILS:
        column(x, 0.0, n_strap.high)
    for x in P_RAILS:
        column(x, p_strap.low, t.VDD_TIE.low)

    # Straight gate columns
    q_column = cell.join(N_GATES[q], P_GATES[q])
    cell.join(N_GATES[a_right], P_GATES[a_right])
    b_columns = [cell.join(N_GATES[index], P_GATES[index]) for index in (b_left, b_right)]

    # A runs under and over
    under = UNDER_NMOS - HALF_STRAP
    column(N_GATES[a_left], under, n_pad_top)
    column(N_GATES[a_right], under, GATE_COLUMN.low)
    cell.add("Metal1", N_GATES[a_left] - HALF_STRAP, under, N_GATES[a_right] + HALF_STRAP, UNDER_NMOS + HALF_STRAP)
    column(P_GATES[a_left], p_pad_bottom, SIGNAL_TOP)
    column(P_GATES[a_right], GATE_COLUMN.high, SIGNAL_TOP)
    over = round(p_strap.high + rule("M1.b"), 3)
    a_run = (P_GATES[a_left] - HALF_STRAP, over, P_GATES[a_right] + HALF_STRAP, SIGNAL_TOP)
    cell.add("Metal1", *a_run)

    # Q bar between XN pads
    bar = (MIDDLE - BAR / 2, MIDDLE + BAR / 2)
    column(N_OUTPUT, n_strap.low, bar[1])
    column(P_OUTPUT, bar[0], p_strap.high)
    q_bar = (N_OUTPUT - HALF_STRAP, bar[0], q_column[2], bar[1])
    cell.add("Metal1", *q_bar)

    # XN drains to output gates
    column(XN_DRAIN, n_strap.low, p_strap.high)
    column(N_GATES[xn], XN_STUB_ENDS[0], n_pad_top)
    column(P_GATES[xn], p_pad_bottom, XN_STUB_ENDS[1])
    cell.metal2_run(N_PAD, N_GATES[xn], XN_DRAIN)
    cell.metal2_run(P_PAD, P_GATES[xn], XN_DRAIN)

    # Split keeper nodes on Metal2
    cell.metal2_run(N_KEEPER_RUN, *N_KEEPER)
    cell.metal2_run(P_KEEPER_RUN, *P_KEEPER)

    # B columns joined across
    b_bar = (b_columns[0][0], bar[0], b_columns[1][2], bar[1])
    cell.add("Metal1", *b_bar)

    # Pins, reached on the Metal2 tracks at x = 2.16 to 3.12 for A, 4.56 and 5.04 for B, 0.72 to 2.64 for Q
    cell.pin("A", *a_run)
    cell.pin("B", *b_bar)
    cell.pin("Q", *q_bar)
    return cell
