from gorse import template as t
from gorse.cells import gorse_dfrq_1, gorse_maj3_1
from gorse.cells.description import Cell
from gorse.cells.frame import HALF_STRAP, CellDrawing
from gorse.cells.gorse_dfrq_1 import snap
from gorse.kit_rules import rule

CORE, VOTER_CELL = gorse_dfrq_1.CELL, gorse_maj3_1.CELL

# Parts along the row
END_SITES = 5
VOTER_GAP_SITES = 5
COPY_GAP_SITES = 9
CORE_AT_SITE = (END_SITES, END_SITES + CORE.sites + VOTER_GAP_SITES + VOTER_CELL.sites + VOTER_GAP_SITES)
CORE_AT_SITE += (CORE_AT_SITE[1] + CORE.sites + COPY_GAP_SITES,)
VOTER_AT_SITE = END_SITES + CORE.sites + VOTER_GAP_SITES
CORES = tuple(round(sites * t.SITE_WIDTH, 3) for sites in CORE_AT_SITE)
VOTER = round(VOTER_AT_SITE * t.SITE_WIDTH, 3)

# Description, with tied resets
RESETS = ("RESET_B0", "RESET_B1", "RESET_B2")
CELL = Cell(
    "gorse_tmrdfrq_1", sites=CORE_AT_SITE[-1] + CORE.sites + END_SITES,
    inputs=("D", "CLK", *RESETS), outputs={"Q": "IQ"},
    flip_flop={"next_state": "D", "clocked_on": "CLK",
               "clear": "(!RESET_B0&!RESET_B1)|(!RESET_B0&!RESET_B2)|(!RESET_B1&!RESET_B2)"},
    tied=(RESETS,),
    # Core nodes, named as extracted
    nodesets={f"xcore{index}_{node}": function for index in range(3) for node, function in CORE.nodesets.items()},
    # Spine pins
    metal2_pins=("D", "CLK"),
    # Vectors for sign-off's logic check
    vectors=(
        "? D=0 CLK=0 RESET_B0=0 RESET_B1=0 RESET_B2=0",
        "RESET_B0=1 RESET_B1=1 RESET_B2=1",
        "D=1", "CLK=1", "CLK=0",
        "D=0", "CLK=1", "CLK=0",
        "D=1", "CLK=1",
        "RESET_B0=0 RESET_B1=0 RESET_B2=0",
        "CLK=0", "CLK=1", "D=0", "CLK=0",
        "RESET_B0=1 RESET_B1=1 RESET_B2=1",
        "CLK=1", "D=1", "CLK=0", "CLK=1",
        "D=0", "RESET_B0=0 RESET_B1=0 RESET_B2=0",
    ),
)

# Metal2 lanes
OUTPUT_TOP_LANE = gorse_dfrq_1.Q_LANDING
CLOCK_LANE = 5.10
DATA_LANE = 5.60
CLOCK_OVER_VOTER = 5.80
DATA_OVER_VOTER = 6.30
OUTPUT_MIDDLE_LANE = 2.84

# Voter input of each core
VOTER_INPUTS = (("B", 3.40), ("C", OUTPUT_MIDDLE_LANE), ("A", 3.40))

PIN_TRACKS = 3

# Metal2 risers in the gaps
DATA_UP, CLOCK_UP = 17.52, 18.00
CLOCK_DOWN, DATA_DOWN = 26.16, 26.64
OUTPUT_DOWN = (17.04, None, 25.68)

WIRE = rule("M2.a")


def draw():
    cell = CellDrawing(CELL.name, CELL.sites)
    spans = sorted([(x, round(x + CORE.width, 3)) for x in CORES] + [(VOTER, round(VOTER + VOTER_CELL.width, 3))])
    cell.frame(wells=spans)

    # Cores and voter
    core = CellDrawing("gorse_tmrdfrq_1_core", CORE.sites, labelled=False)
    marks = gorse_dfrq_1.draw_core(core)
    voter = CellDrawing("gorse_tmrdfrq_1_voter", VOTER_CELL.sites, labelled=False)
    inputs = gorse_maj3_1.draw_voter(voter)
    core.freeze()
    voter.freeze()
    for x in CORES:
        cell.place_part(core, x)
    cell.place_part(voter, VOTER)

    def metal2(*points):
        """Metal2 wire through the points, each leg horizontal or vertical."""
        half = WIRE / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            cell.add("Metal2", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def metal1_column(x, bottom, top):
        cell.add("Metal1", x - HALF_STRAP, bottom, x + HALF_STRAP, top)

    # Landings on each core
    clock_x, output_x = marks["clock"][1], marks["output"]
    data_x = gorse_dfrq_1.D_TRACK
    for index, x in enumerate(CORES):
        metal1_column(x + clock_x, 4.0, CLOCK_LANE)
        cell.via1(x + clock_x, CLOCK_LANE)
        metal1_column(x + data_x, gorse_dfrq_1.D_LANDING, DATA_LANE)
        cell.via1(x + data_x, DATA_LANE)
        if OUTPUT_DOWN[index] is None:
            cell.via1(x + output_x, OUTPUT_MIDDLE_LANE)
        else:
            cell.via1(x + gorse_dfrq_1.Q_TRACK, OUTPUT_TOP_LANE)

    # D and CLK spines
    first, last = CORES[0], CORES[-1]
    metal2((first + clock_x, CLOCK_LANE), (CLOCK_UP, CLOCK_LANE), (CLOCK_UP, CLOCK_OVER_VOTER),
           (CLOCK_DOWN, CLOCK_OVER_VOTER), (CLOCK_DOWN, CLOCK_LANE), (last + clock_x, CLOCK_LANE))
    metal2((first + data_x, DATA_LANE), (DATA_UP, DATA_LANE), (DATA_UP, DATA_OVER_VOTER),
           (DATA_DOWN, DATA_OVER_VOTER), (DATA_DOWN, DATA_LANE), (last + data_x, DATA_LANE))

    # Core outputs to the voter
    for index, x in enumerate(CORES):
        name, height = VOTER_INPUTS[index]
        left, _, right, _ = inputs[name]
        target = (VOTER + snap((left + right) / 2), height)
        cell.via1(*target)
        if OUTPUT_DOWN[index] is None:
            metal2((x + output_x, OUTPUT_MIDDLE_LANE), target)
        else:
            metal2((x + gorse_dfrq_1.Q_TRACK, OUTPUT_TOP_LANE), (OUTPUT_DOWN[index], OUTPUT_TOP_LANE),
                   (OUTPUT_DOWN[index], height), target)

    # Pin shapes
    for name, x, y in (("CLK", first + clock_x, CLOCK_LANE), ("D", first + data_x, DATA_LANE)):
        track = next(track for track in t.metal2_tracks(cell.width) if track >= x)
        right = track + (PIN_TRACKS - 1) * t.METAL2_PITCH
        cell.pin(name, x - WIRE / 2, y - WIRE / 2, right + WIRE / 2, y + WIRE / 2, metal="Metal2")
    for name, x in zip(RESETS, CORES):
        left, bottom, right, top = marks["reset"]
        box = (x + left, bottom, x + right, top)
        cell.add("Metal1", *box)
        cell.pin(name, *box)
    left, bottom, right, top = inputs["X"]
    box = (VOTER + left, bottom, VOTER + right, top)
    cell.add("Metal1", *box)
    cell.pin("Q", *box)
    return cell
