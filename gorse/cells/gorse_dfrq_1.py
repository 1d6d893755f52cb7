from gorse import template as t
from gorse.cells.description import Cell
from gorse.cells.frame import HALF_STRAP, VIA1_REACH, CellDrawing, diffusion_strap
from gorse.kit_rules import rule
from gorse.pcells.draw import GRID
from gorse.pcells.stack import diffusion_widths, parse_contacted

CELL = Cell(
    "gorse_dfrq_1", sites=30, inputs=("D", "CLK", "RESET_B"), outputs={"Q": "IQ"},
    flip_flop={"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"},
    # Latch nodes in each settled state, for the leakage runs. The master follows D while CLK is low and
    # holds the stored value while CLK is high, and reset sets the master as it clears the slave.
    nodesets={"master": "(CLK&!IQ)|(!CLK&!D)", "master_n": "(CLK&IQ)|(!CLK&D)", "slave": "IQ", "slave_n": "!IQ"},
)

PMOS_WIDTH = 1.65

# Strips by left edge, with the nets of their diffusions. The P strips are offset so that each straight
# column and the joins beside it line up, and the spare width goes to the left margin (CLK and D near their
# Metal2 tracks) and to the gaps before the NANDs. Both strips break between the RESET_B columns, because each
# NAND pull-up drain drops over the uncontacted series node to a run under the NMOS, which needs the P gates
# of the NAND within 40 nm of its N gates.
N_STRIPS = (
    (0.57, ("clk_n", "VSS", "clk_p")),
    (2.74, ("Q", "VSS", "slave_fb", "slave", "master_n", "VSS", "d_n", "master", "master_fb")),
    (9.99, ("master_fb", "r1", "VSS")),
    (12.08, ("VSS", "r2", "slave_n")),
)
P_STRIPS = (
    (0.595, ("clk_n", "VDD", "clk_p")),
    (2.99, ("Q", "VDD", "slave_fb", "slave", "master_n", "VDD", "d_n", "master", "master_fb")),
    (9.975, ("VDD", "master_fb", "VDD")),
    (12.065, ("VDD", "slave_n", "VDD")),
)
SERIES_NODES = ("r1", "r2")

# Gate columns, left to right
(CLK, CLK_N, OUTPUT, SLAVE_FEEDBACK, SLAVE_GATE_1, SLAVE_GATE_2, MASTER, D, MASTER_GATE_1, MASTER_GATE_2,
 MASTER_N, MASTER_RESET, SLAVE_RESET, SLAVE) = range(14)

# Transmission-gate columns by the clock of their NMOS, the PMOS taking the other clock. Both halves of a
# gate then sit over the same gaps, so each internal node crosses the middle on one join.
NMOS_ON_CLK_N = (SLAVE_GATE_1, MASTER_GATE_1)
NMOS_ON_CLK_P = (SLAVE_GATE_2, MASTER_GATE_2)

# Metal2 runs, bottom to top. A Via1 pad of Metal2 is 0.29 tall against 0.20 for a run, so vias on
# neighbouring runs must not share an x.
SLAVE_N_RUN = 0.79
MASTER_RUN = 1.245
N_PAD_RUN = 1.70
CLK_N_LOW = 2.155
SLAVE_RUN = 2.61
MASTER_N_RUN = 3.07
CLK_N_HIGH = 3.525
P_PAD_RUN = 3.98

# Metal1 under the NMOS
UNDER_NMOS = 0.42

# Heights of the join steps
CLK_N_STEP = 2.72
CLK_P_STEP = 2.90
SLAVE_FB_STEP = 2.56
SLAVE_N_BAR = 2.90
OUTPUT_STEP = 3.26
SLAVE_STEP = 3.10
MASTER_N_STEP = 2.85
D_N_STEP = 3.20
MASTER_STEP = 2.72
MASTER_FB_STEP = 2.30

# Lone clock pad ends (M1.d)
N_PAD_STUB_END = 1.20
P_PAD_STUB_END = 4.50

# Pin landings, on Metal2 tracks at heights that none of our Metal2 runs covers
CLK_TRACK, CLK_LANDING = 1.20, 2.84
D_TRACK, D_LANDING = 7.44, 4.60
Q_TRACK, Q_LANDING = 3.12, 4.60
RESET_BAR = 3.20
BAR = 0.29

# Via1 centre to landing side
VIA1_SIDE = rule("V1.a") / 2 + rule("V1.c")


def snap(x):
    """The nearest point of the manufacturing grid."""
    return round(round(x * 1000 / GRID) * GRID / 1000, 3)


def place_strips(cell, kind, strips, width, length, gate_side):
    """Place the strips; return the gate centres in order and the contact centres of each net, left to right."""
    band = {"n": t.N_ACTIV, "p": t.P_ACTIV}[kind]
    half_contact, enclosure, space = rule("Cnt.a") / 2, rule("Cnt.c"), rule("Cnt.f")
    gates, contacts = [], {}
    for left, nets in strips:
        count = len(nets) - 1
        pattern = "".join("0" if net in SERIES_NODES else "1" for net in nets)
        cell.place("stack", left, band.low, type=kind, gates=count, w=width, l=length, contacted=pattern,
                   gate_side=gate_side)
        x = left
        for index, diffusion in enumerate(diffusion_widths(count, parse_contacted(pattern, count))):
            if nets[index] not in SERIES_NODES:
                if index == 0:
                    centre = x + enclosure + half_contact
                elif index == count:
                    centre = x + diffusion - enclosure - half_contact
                else:
                    centre = x + space + half_contact
                contacts.setdefault(nets[index], []).append(round(centre, 3))
            x += diffusion
            if index < count:
                gates.append(round(x + length / 2, 3))
                x += length
    return gates, contacts


def draw():
    cell = CellDrawing(CELL.name, CELL.sites)
    cell.frame()
    draw_core(cell)
    return cell


def draw_core(cell):
    """Devices, wiring and pins of the flip-flop, which gorse_tmrdfrq_1 also draws as each of its cores."""
    n_strap = diffusion_strap("n", t.WIDEST_N)
    p_strap = diffusion_strap("p", PMOS_WIDTH)
    n_pad_bottom = round(t.N_GATE_CONTACT.low - rule("M1.c1"), 3)
    p_pad_bottom = round(t.P_GATE_CONTACT.low - rule("M1.c1"), 3)
    under = UNDER_NMOS - HALF_STRAP

    def column(x, bottom, top, half=HALF_STRAP):
        cell.add("Metal1", x - half, bottom, x + half, top)

    def bar(left, right, y, half=HALF_STRAP):
        cell.add("Metal1", left - HALF_STRAP, y - half, right + HALF_STRAP, y + half)

    def step(lower, upper, y, bottom=n_strap.low, top=p_strap.high):
        """Metal1 up from x = lower, across to x = upper at height y, and on up."""
        column(lower, bottom, y + HALF_STRAP)
        bar(min(lower, upper), max(lower, upper), y)
        column(upper, y - HALF_STRAP, top)

    def metal2(y, *xs):
        cell.metal2_run(y, min(xs), max(xs))
        for x in sorted(xs)[1:-1]:
            cell.via1(x, y)

    def landing(x, y):
        box = (x - VIA1_SIDE, y - VIA1_REACH, x + VIA1_SIDE, y + VIA1_REACH)
        cell.add("Metal1", *box)
        return box

    # Transistor strips
    n_gates, n = place_strips(cell, "n", N_STRIPS, t.WIDEST_N, t.LENGTH_N, "top")
    p_gates, p = place_strips(cell, "p", P_STRIPS, PMOS_WIDTH, t.LENGTH_P, "bottom")

    # Sources to the rails
    for x in n["VSS"]:
        column(x, 0.0, n_strap.high)
    for x in p["VDD"]:
        column(x, p_strap.low, t.VDD_TIE.low)

    # Straight gate columns
    for index in (CLK, MASTER, D, MASTER_N, MASTER_RESET, SLAVE_RESET, SLAVE):
        cell.join(n_gates[index], p_gates[index])
    cell.join(n_gates[CLK_N], p_gates[CLK_N], jog=CLK_N_STEP)

    # Local clock drains
    for x in (n["clk_n"][0], p["clk_n"][0]):
        column(x, n_strap.low, p_strap.high)
    clk_n_drains = snap((n["clk_n"][0] + p["clk_n"][0]) / 2)
    step(n["clk_p"][0], p["clk_p"][0], CLK_P_STEP)

    # Transmission-gate clocks
    for index in NMOS_ON_CLK_N:
        column(n_gates[index], n_pad_bottom, CLK_N_LOW)
        column(p_gates[index], P_PAD_RUN, P_PAD_STUB_END)
    for index in NMOS_ON_CLK_P:
        column(n_gates[index], N_PAD_STUB_END, N_PAD_RUN)
        column(p_gates[index], CLK_N_HIGH, p_pad_bottom)
    metal2(CLK_N_LOW, clk_n_drains, n_gates[CLK_N], *(n_gates[index] for index in NMOS_ON_CLK_N))
    metal2(CLK_N_HIGH, clk_n_drains, p_gates[CLK_N], *(p_gates[index] for index in NMOS_ON_CLK_P))
    metal2(N_PAD_RUN, n["clk_p"][0], *(n_gates[index] for index in NMOS_ON_CLK_P))
    metal2(P_PAD_RUN, p["clk_p"][0], *(p_gates[index] for index in NMOS_ON_CLK_N))

    # Output drains and slave_n columns
    step(n["Q"][0], p["Q"][0], OUTPUT_STEP)
    for index in (OUTPUT, SLAVE_FEEDBACK):
        cell.join(n_gates[index], p_gates[index], jog=SLAVE_N_BAR)
    bar(n_gates[OUTPUT], p_gates[SLAVE_FEEDBACK], SLAVE_N_BAR)

    # Nodes joined across the middle
    step(n["slave_fb"][0], p["slave_fb"][0], SLAVE_FB_STEP)
    step(n["slave"][0], p["slave"][0], SLAVE_STEP)
    step(n["master_n"][0], p["master_n"][0], MASTER_N_STEP)
    step(n["d_n"][0], p["d_n"][0], D_N_STEP)
    step(n["master"][0], p["master"][0], MASTER_STEP)

    # master_fb drains
    gate_drain, nand_drain = n["master_fb"]
    step(gate_drain, p["master_fb"][0], MASTER_FB_STEP, bottom=under)
    column(nand_drain, under, n_strap.high)
    column(p["master_fb"][1], under, p_strap.high)
    bar(gate_drain, p["master_fb"][1], UNDER_NMOS)

    # slave_n drains under the NMOS
    slave_n_drain = n["slave_n"][0]
    column(p["slave_n"][0], under, p_strap.high)
    column(slave_n_drain, under, n_strap.high)
    column(slave_n_drain, under, SLAVE_N_RUN, half=VIA1_SIDE)
    bar(p["slave_n"][0], slave_n_drain, UNDER_NMOS)

    # Long hops on Metal2
    column(n_gates[OUTPUT], SLAVE_N_RUN - VIA1_REACH, n_pad_bottom)
    metal2(SLAVE_N_RUN, n_gates[OUTPUT], slave_n_drain)
    column(n_gates[MASTER], MASTER_RUN - VIA1_REACH, n_pad_bottom)
    metal2(MASTER_RUN, n_gates[MASTER], n["master"][0])
    metal2(SLAVE_RUN, n["slave"][0], snap((n_gates[SLAVE] + p_gates[SLAVE]) / 2))
    metal2(MASTER_N_RUN, p["master_n"][0], snap((n_gates[MASTER_N] + p_gates[MASTER_N]) / 2))

    # Pin shapes
    reset_bar = (min(n_gates[MASTER_RESET], p_gates[MASTER_RESET]) - HALF_STRAP, RESET_BAR - BAR / 2,
                 max(n_gates[SLAVE_RESET], p_gates[SLAVE_RESET]) + HALF_STRAP, RESET_BAR + BAR / 2)
    cell.add("Metal1", *reset_bar)
    cell.pin("RESET_B", *reset_bar)
    clk_landing = (n_gates[CLK] - HALF_STRAP, CLK_LANDING - VIA1_REACH,
                   CLK_TRACK + VIA1_SIDE, CLK_LANDING + VIA1_REACH)
    cell.add("Metal1", *clk_landing)
    cell.pin("CLK", *clk_landing)
    column(p_gates[D], p_pad_bottom, D_LANDING + VIA1_REACH)
    cell.pin("D", *landing(D_TRACK, D_LANDING))
    cell.pin("Q", *landing(Q_TRACK, Q_LANDING))
    return {"clock": (n_gates[CLK], p_gates[CLK]), "output": n["Q"][0], "reset": reset_bar}
