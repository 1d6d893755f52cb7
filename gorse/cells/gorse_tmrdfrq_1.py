from gorse import template as t
from gorse.cells import gorse_dfrq_1, gorse_maj3_1
from gorse.cells.frame import HALF_STRAP, CellDrawing
from gorse.cells.gorse_dfrq_1 import snap
from gorse.kit_rules import rule

SITES = 132
INPUTS = ("D", "CLK", "RESET_B0", "RESET_B1", "RESET_B2")
OUTPUTS = {"Q": "IQ"}

# The three resets are legal only when equal. Liberty reads them as one clear, written as the majority that
# the voter makes of the three cores, and the characteriser drives the last two with the first.
RESETS = ("RESET_B0", "RESET_B1", "RESET_B2")
FLIP_FLOP = {"next_state": "D", "clocked_on": "CLK",
             "clear": "(!RESET_B0&!RESET_B1)|(!RESET_B0&!RESET_B2)|(!RESET_B1&!RESET_B2)"}
TIED = (RESETS,)

# Core nodes as sign-off's extraction names them, after the schematic's instances
NODESETS = {f"xcore{index}_{node}": function for index in range(3) for node, function in gorse_dfrq_1.NODESETS.items()}

# Row from left to right: a well break, core 0, the voter, core 1, core 2 and a well break. Each core and
# the voter has its own rings and NWell. The breaks at both ends keep a neighbour's NWell, which reaches
# 0.77 into the cell, NW.b away from an end core. Cores 1 and 2 are 9 sites apart, which puts their
# sensitive diffusions 0.49 + 4.32 + 0.57 = 5.38 apart (HR3); the voter keeps cores 0 and 1 farther apart.
CORE_SITES = gorse_dfrq_1.SITES
VOTER_SITES = gorse_maj3_1.SITES
CORES = (2.40, 27.84, 46.56)
VOTER = 19.20

# Metal2. D and CLK run as horizontal spines above the cores' own Metal2 and rise over the voter's. Q of
# cores 0 and 2 leaves from the core's own Q landing on the lane below the spines, which passes over core 1,
# and drops to the voter in the gap beside it. Q of core 1 leaves on the middle lane to the left, between the
# core's clock runs, straight into the voter. No Metal2 comes within 0.355 of a rail, where the block's power
# grid stacks its vias.
OUTPUT_TOP_LANE = gorse_dfrq_1.Q_LANDING
CLOCK_LANE = 5.10
DATA_LANE = 5.60
CLOCK_OVER_VOTER = 5.80
DATA_OVER_VOTER = 6.30
OUTPUT_MIDDLE_LANE = 2.84

# Each copy's Q reaches its own voter input, at this height
VOTER_INPUTS = (("B", 3.40), ("C", OUTPUT_MIDDLE_LANE), ("A", 3.40))

# D and CLK are pins on Metal2. Each pin is a piece of its spine over core 0 that crosses three Metal2
# tracks, and the LEF keeps the rest of the spine as obstruction (lef/write.tcl).
METAL2_PINS = ("D", "CLK")
PIN_TRACKS = 3

# Vertical Metal2 in the gaps, on Metal2 tracks
DATA_UP, CLOCK_UP = 17.52, 18.00
CLOCK_DOWN, DATA_DOWN = 26.16, 26.64
OUTPUT_DOWN = (17.04, None, 25.68)

WIRE = rule("M2.a")


def draw():
    cell = CellDrawing("gorse_tmrdfrq_1", SITES)
    core_width = round(CORE_SITES * t.SITE_WIDTH, 3)
    voter_width = round(VOTER_SITES * t.SITE_WIDTH, 3)
    spans = sorted([(x, round(x + core_width, 3)) for x in CORES] + [(VOTER, round(VOTER + voter_width, 3))])
    cell.frame(wells=spans)

    # Parts
    core = CellDrawing("gorse_tmrdfrq_1_core", CORE_SITES, labelled=False)
    marks = gorse_dfrq_1.draw_core(core)
    voter = CellDrawing("gorse_tmrdfrq_1_voter", VOTER_SITES, labelled=False)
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

    # Landings on each core: the clock and data gate columns carried up to the spines, and Q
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

    # Spines
    first, last = CORES[0], CORES[-1]
    metal2((first + clock_x, CLOCK_LANE), (CLOCK_UP, CLOCK_LANE), (CLOCK_UP, CLOCK_OVER_VOTER),
           (CLOCK_DOWN, CLOCK_OVER_VOTER), (CLOCK_DOWN, CLOCK_LANE), (last + clock_x, CLOCK_LANE))
    metal2((first + data_x, DATA_LANE), (DATA_UP, DATA_LANE), (DATA_UP, DATA_OVER_VOTER),
           (DATA_DOWN, DATA_OVER_VOTER), (DATA_DOWN, DATA_LANE), (last + data_x, DATA_LANE))

    # Each core's Q to its voter input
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

    # Pins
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
