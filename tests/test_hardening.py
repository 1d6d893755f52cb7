import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from gorse import template as t
from gorse.block.branches import branch
from gorse.cells import DESCRIPTIONS, NAMES, module
from gorse.hardening import hierarchy
from gorse.hardening.__main__ import main
from gorse.hardening.rules import hardening_rule
from gorse.kit_rules import rule
from gorse.pcells.stack import diffusion_widths, parse_contacted
from tests.cases.hardening import draw

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/hardening"
BUILT = ROOT / "build/gds"
BANK = ROOT / "build/block/results/gorse/regbank16/base"
LIMIT = hardening_rule("HR2")
SPACING = hardening_rule("HR3")
FIGURES = ("unguarded_devices", "tie_distance_um", "copy_spacing_um", "shared_wells")
NO_SPACING = "copy spacing not measured"


def command(*arguments):
    """The deck in a process of its own, as the layouts built by make are checked here."""
    return subprocess.run([sys.executable, "-m", "gorse.hardening", *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT)


@pytest.fixture
def run(capfd):
    """The deck's command line, called in this process to save a start-up per case, with its exit code and
    output as the command would give them."""
    def deck(*arguments):
        capfd.readouterr()
        try:
            code = main(list(map(str, arguments)))
        except SystemExit as leaving:
            code = leaving.code
        out, err = capfd.readouterr()
        return subprocess.CompletedProcess(arguments, code, out, err)
    return deck


@pytest.fixture
def one(run):
    def figures_of(path, *options):
        [result] = figures(run(*options, path))
        return result
    return figures_of


def figures(done):
    """{figure: value} of each file checked, in order. copy_spacing_um is missing where the deck says why."""
    assert done.returncode == 0, done.stderr
    blocks = re.split(r"^\S.*: top cell .*$", done.stdout, flags=re.M)
    assert len(blocks) > 1 and not blocks[0].strip(), done.stdout
    found = []
    for block in blocks[1:]:
        pairs = re.findall(r"^\s*(\w+)\s*=\s*(\S+)", block, re.M)
        names = [name for name, _ in pairs]
        measured = "copy_spacing_um" in names
        assert names == [name for name in FIGURES if measured or name != "copy_spacing_um"], done.stdout
        assert (NO_SPACING in block) != measured, done.stdout
        found.append({name: float(value) for name, value in pairs})
    return found


def fails(done, path):
    """The deck stopped with one line on stderr that names the file."""
    lines = done.stderr.strip().splitlines()
    assert done.returncode != 0
    assert len(lines) == 1 and str(path) in lines[0], done.stderr
    return lines[0]


def report(path):
    database = rdb.ReportDatabase("")
    database.load(str(path))
    counts = {}
    for item in database.each_item():
        name = database.category_by_id(item.category_id()).path()
        counts[name] = counts.get(name, 0) + 1
    return counts


# HR1

@pytest.mark.parametrize("offset, unguarded", [(0.01, 0), (-0.01, 1)])
def test_nmos_is_guarded_only_inside_its_ring(one, tmp_path, offset, unguarded):
    assert one(draw.nmos_in_ring(tmp_path / "case.gds", offset))["unguarded_devices"] == unguarded


def test_ring_with_a_gap_does_not_guard(one, tmp_path):
    assert one(draw.ring_with_gap(tmp_path / "case.gds"))["unguarded_devices"] == 1


@pytest.mark.parametrize("kind", ["NMOS", "PMOS"])
def test_ring_of_the_wrong_kind_does_not_guard(one, tmp_path, kind):
    assert one(draw.wrong_ring(tmp_path / "case.gds", kind))["unguarded_devices"] == 1


@pytest.mark.parametrize("kind", ["NMOS", "PMOS"])
def test_ring_without_its_select_or_well_does_not_guard(one, tmp_path, kind):
    assert one(draw.unmarked_ring(tmp_path / "case.gds", kind))["unguarded_devices"] == 1


def test_pmos_in_ntap_ring_is_guarded(one, tmp_path):
    assert one(draw.pmos_in_ring(tmp_path / "case.gds"))["unguarded_devices"] == 0


@pytest.mark.parametrize("arrangement, names, unguarded", [
    ("shared", ("pair_copy0", "pair_copy1"), 2),
    ("neighbours", ("pair_copy0", "pair_copy1"), 0),
    ("nested", ("pair_copy0", "pair_copy1"), 0),
    ("shared", ("pair_stack1", "pair_stack2"), 0),
])
def test_copies_need_rings_of_their_own(one, tmp_path, arrangement, names, unguarded):
    # PCell statics of the top cell belong to it, so two of them are one part
    assert one(draw.two_devices(tmp_path / "case.gds", arrangement, names))["unguarded_devices"] == unguarded


def test_report_lists_unguarded_devices(run, tmp_path):
    case = draw.two_devices(tmp_path / "case.gds", "shared")
    figures(run("--report", tmp_path / "case.lyrdb", case))
    assert report(tmp_path / "case.lyrdb").get("HR1") == 2


# HR2

@pytest.mark.parametrize("arm", [round(LIMIT - 0.01, 3), round(LIMIT + 0.01, 3)])
def test_tie_distance_is_reported_only_past_the_limit(one, tmp_path, arm):
    case = draw.tie_arms(tmp_path / "case.gds", 0.0, arm)
    distance = one(case, "--report", tmp_path / "case.lyrdb")["tie_distance_um"]
    assert distance == pytest.approx(arm, abs=0.005)
    assert (distance <= LIMIT) == (arm < LIMIT)
    assert ("HR2" in report(tmp_path / "case.lyrdb")) == (arm > LIMIT)


@pytest.mark.parametrize("left, right", [(2.50, 2.80), (2.80, 2.50)])
def test_larger_of_two_tie_distances_is_taken_in_either_order(one, tmp_path, left, right):
    distance = one(draw.tie_arms(tmp_path / "case.gds", left, right))["tie_distance_um"]
    assert distance == pytest.approx(2.80, abs=0.005)


@pytest.mark.parametrize("cell", ["gorse_inv_1", "gorse_fill_1"])
def test_tie_distance_of_a_cell_matches_hand_calculation(one, tmp_path, cell):
    # The farthest point is the outer corner of the ntap ring's side bar on the middle bar N_TIE_BAR, or of
    # the solid ntap block in gorse_fill_1
    corner_x = t.SIDE_BAR.low
    corner_y = t.N_TIE_BAR.low

    # Its nearest contact is the first one in the VDD tie, centred across the tie and, along it, as a row
    # on the contact pitch centred in the ring hole
    hole_left = t.TIE_WIDTH / 2
    hole_width = round(DESCRIPTIONS[cell].width - t.TIE_WIDTH, 3)
    contacts = math.floor(round((hole_width - rule("Cnt.a")) / t.TIE_CONTACT_PITCH, 6)) + 1
    row_span = (contacts - 1) * t.TIE_CONTACT_PITCH + rule("Cnt.a")
    contact_left = hole_left + (hole_width - row_span) / 2
    contact_bottom = t.VDD_TIE.low + (t.TIE_WIDTH - rule("Cnt.a")) / 2

    across = contact_left - corner_x
    up = contact_bottom - corner_y
    hand = math.hypot(across, up)
    assert (round(contact_left, 3), round(contact_bottom, 3)) == (0.16, 6.40)
    assert hand == pytest.approx(math.hypot(0.31, 2.94), abs=1e-9)

    path = tmp_path / f"{cell}.gds"
    module(cell).draw().write(path)
    assert one(path)["tie_distance_um"] == pytest.approx(hand, abs=0.005)


# HR3

def report_texts(path, category):
    database = rdb.ReportDatabase("")
    database.load(str(path))
    return [str(value) for item in database.each_item()
            if database.category_by_id(item.category_id()).path() == category for value in item.each_value()]


@pytest.mark.parametrize("gap", [round(SPACING - 0.01, 3), round(SPACING + 0.01, 3)])
def test_copy_spacing_is_reported_only_under_the_limit(one, tmp_path, gap):
    case = draw.copies(tmp_path / "case.gds", (gap,))
    spacing = one(case, "--report", tmp_path / "case.lyrdb")["copy_spacing_um"]
    assert spacing == pytest.approx(gap, abs=0.001)
    assert (spacing >= SPACING) == (gap > SPACING)
    assert ("HR3" in report(tmp_path / "case.lyrdb")) == (gap < SPACING)


@pytest.mark.parametrize("gaps", [(5.5, 6.5), (6.5, 5.5)])
def test_least_of_three_copy_spacings_is_taken_in_either_order(one, tmp_path, gaps):
    assert one(draw.copies(tmp_path / "case.gds", gaps))["copy_spacing_um"] == pytest.approx(5.5, abs=0.001)


@pytest.mark.parametrize("placements, spacing", [
    (((0.0, 1.0), (4.4, 4.0), (-13.5, 1.0)), 2.3),
    (((-13.5, 1.0), (4.4, 4.0), (0.0, 1.0)), 2.3),
    (((0.0, 1.0), (4.4, 6.0), (-16.3, 1.0)), 5.1),
])
def test_nearest_copies_need_not_have_the_nearest_boxes(one, tmp_path, placements, spacing):
    # The copy above the one at (0, 1) has the nearest box, 2.1 or 4.1 above it, but its devices lie
    # hypot(3.2, 2.1) or hypot(3.2, 4.1) = 5.2 away. The copy on the left ends 2.3 or 5.1 short of them.
    case = draw.scattered_copies(tmp_path / "case.gds", placements)
    assert one(case)["copy_spacing_um"] == pytest.approx(spacing, abs=0.001)


def test_report_names_the_nearest_copies(run, tmp_path):
    case = draw.copies(tmp_path / "case.gds", (6.5, 4.5))
    figures(run("--report", tmp_path / "case.lyrdb", case))
    [text] = [value for value in report_texts(tmp_path / "case.lyrdb", "HR3") if value.startswith("text")]
    assert "case_core[1] and case_core[2], 4.5000 um apart" in text


@pytest.mark.parametrize("kind", ["NMOS", "PMOS"])
@pytest.mark.parametrize("tied, counted", [("rail", False), ("pad", True), (None, True)])
def test_diffusion_on_a_rail_is_not_sensitive(one, tmp_path, kind, tied, counted):
    # The right source/drain of each copy faces the next copy; tied to its rail, the far left one counts instead
    gap = 4.5
    expected = gap if counted else gap + draw.FINGER_LENGTH - draw.GATE_OFFSET
    spacing = one(draw.copies(tmp_path / "case.gds", (gap,), kind, tied))["copy_spacing_um"]
    assert spacing == pytest.approx(expected, abs=0.001)


def closest_marker(path):
    """Polygons of the HR3 closest item, in nanometres."""
    database = rdb.ReportDatabase("")
    database.load(str(path))
    found = db.Region()
    for item in database.each_item():
        if database.category_by_id(item.category_id()).path() == "HR3.closest":
            for value in item.each_value():
                if value.is_polygon():
                    found.insert(value.polygon().to_itype(0.001))
    return found


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("second", [
    pytest.param((draw.FINGER_LENGTH, 0.0), id="abutting"),
    pytest.param((draw.FINGER_LENGTH - 0.1, 0.0), id="overlapping"),
    pytest.param((draw.FINGER_LENGTH, draw.FINGER_WIDTH), id="corner"),
])
def test_touching_copies_are_0_apart(one, tmp_path, second, reverse):
    # The right source/drain of each device of the first copy meets the left one of the second copy's
    # device, and the two merge into one diffusion that both copies share
    x, y = second
    placements = ((0.0, 0.0), second)
    case = draw.scattered_copies(tmp_path / "case.gds", placements[::-1] if reverse else placements)
    spacing = one(case, "--report", tmp_path / "case.lyrdb")["copy_spacing_um"]
    assert spacing == 0 and spacing < SPACING
    assert report(tmp_path / "case.lyrdb").get("HR3") == 1

    shared, width = db.Region(), draw.FINGER_WIDTH
    for shift in (0.0, draw.TWIN_SPAN):
        shared.insert(draw.box(shift + draw.GATE_OFFSET + t.LENGTH_N, 0.0, shift + draw.FINGER_LENGTH, width))
        shared.insert(draw.box(shift + x, y, shift + x + draw.GATE_OFFSET, y + width))
    assert (closest_marker(tmp_path / "case.lyrdb") ^ shared.merged()).is_empty()


@pytest.mark.parametrize("reverse", [False, True])
def test_copies_1_nm_apart_do_not_touch(one, tmp_path, reverse):
    placements = ((0.0, 0.0), (draw.FINGER_LENGTH + 0.001, 0.0))
    case = draw.scattered_copies(tmp_path / "case.gds", placements[::-1] if reverse else placements)
    assert one(case)["copy_spacing_um"] == pytest.approx(0.001, abs=1e-4)


# HR4

CORE, VOTER = "case_core", "case_voter"


@pytest.mark.parametrize("placements, bridge, shared", [
    (((CORE, 0.0), (CORE, 6.2)), True, 1),
    (((CORE, 0.0), (CORE, 6.2)), False, 0),
    (((CORE, 0.0), (CORE, 12.4), (VOTER, 4.0)), False, 1),
    (((CORE, 0.0), (CORE, 12.4), (VOTER, 6.2)), False, 0),
])
def test_wells_shared_by_copies_or_a_voter_are_counted(one, tmp_path, placements, bridge, shared):
    case = draw.well_row(tmp_path / "case.gds", placements, bridge)
    assert one(case, "--report", tmp_path / "case.lyrdb")["shared_wells"] == shared
    texts = [value for value in report_texts(tmp_path / "case.lyrdb", "HR4") if value.startswith("text")]
    assert len(texts) == shared
    if shared:
        holders = "case_core[0], case_core[1]" if bridge else "case_core[0], case_voter"
        assert f"one NWell holds PMOS of {holders}" in texts[0]


def test_plain_cell_has_no_copies(run, tmp_path):
    # Two different subcells in one NWell, each placed once
    case = draw.well_row(tmp_path / "case.gds", (("case_left", 0.0), ("case_right", 6.2)), bridge=True)
    [found] = figures(run(case))
    assert "copy_spacing_um" not in found and found["shared_wells"] == 0


def test_two_repeated_subcells_cannot_be_told_apart(run, tmp_path):
    placements = (("case_left", 0.0), ("case_left", 6.2), ("case_right", 12.4), ("case_right", 18.6))
    case = draw.well_row(tmp_path / "case.gds", placements)
    done = run(case)
    assert "ambiguous" in fails(done, case)
    assert "unguarded_devices = 0" in done.stdout and "shared_wells" not in done.stdout


# Which pairs are judged

BIT, OTHER_BIT = "bit r0 at (0, 0)", "bit r0 at (20, 0)"


@pytest.mark.parametrize("first, second, voters, expected", [
    (((BIT, 0),), ((BIT, 1),), False, True),
    (((BIT, 1),), ((BIT, 1),), False, False),
    (((BIT, 0),), ((OTHER_BIT, 1),), False, False),
    (((hierarchy.BLOCK, 0),), ((hierarchy.BLOCK, 2),), False, True),
    (((hierarchy.BLOCK, 0),), ((hierarchy.BLOCK, 0),), False, False),
    (((hierarchy.BLOCK, 0),), ((BIT, 1),), False, True),
    (((hierarchy.BLOCK, 1),), ((BIT, 1),), False, False),
    (((hierarchy.BLOCK, 0),), ((BIT, hierarchy.VOTER),), True, False),
    (((BIT, hierarchy.VOTER),), ((BIT, 2),), False, False),
    (((BIT, hierarchy.VOTER),), ((BIT, 2),), True, True),
    (((BIT, hierarchy.VOTER),), ((OTHER_BIT, 2),), True, False),
    (((hierarchy.BLOCK, 0),), ((hierarchy.BLOCK, 0), (BIT, 1)), False, False),
    (((hierarchy.BLOCK, 1),), ((hierarchy.BLOCK, 0), (BIT, 1)), False, True),
    ((), ((BIT, 1),), True, False),
])
def test_pairs_are_judged_alike_in_both_orders(first, second, voters, expected):
    assert hierarchy.judged(first, second, voters) == expected
    assert hierarchy.judged(second, first, voters) == expected


# Branches of a routed block

@pytest.mark.parametrize("name, index", [
    ("strobe0_inv0", 0), ("strobe2_inv1", 2), ("strobe1_lo", 1), ("strobe2_hi", 2), ("voter1", 1),
    ("reset0_inv1", 0), ("strobe12_inv0", 12), ("voter10", 10),
    ("strobe_join", None), ("written_reg", None), ("strobe0", None), ("voter", None), ("voter01", None),
    ("FILLER_0_1", None), ("PHY_EDGE_ROW_0_Left_4", None), ("rebuffer3", None),
])
def test_branch_is_read_from_the_instance_name(name, index):
    assert branch(name) == index


def test_every_instance_of_the_bank_source_has_its_branch():
    source = (ROOT / "block/regbank16/regbank16.v").read_text()
    names = set(re.findall(r"^\s*gorse_\w+\s+(\w+)\s*\(", source, re.M))
    assert {"strobe0_inv0", "voter2", "reset1_inv1", "strobe_join", "written_reg"} <= names
    for name in names:
        stem = re.fullmatch(r"(?:strobe|reset|voter)(\d)(?:_\w+)?", name)
        assert branch(name) == (int(stem[1]) if stem else None), name


@pytest.mark.parametrize("names, spacing, shared", [
    ("branches", 2.4, 1),      # strobe0_inv0 and strobe1_inv0 abut
    ("same_branch", 4.8, 0),   # strobe0_inv0 and strobe0_inv1 abut, so the bit's cores are nearest
    ("core_other", 3.0, 1),    # reset0_inv0 beside core 1
    ("core_same", 4.8, 0),     # reset1_inv0 beside core 1
])
def test_branches_are_taken_from_the_def(one, tmp_path, names, spacing, shared):
    case = draw.bank(tmp_path / "bank.gds")
    found = one(case, "--def", CASES / f"bank_{names}.def")
    assert found["copy_spacing_um"] == pytest.approx(spacing, abs=0.001)
    assert found["shared_wells"] == shared


@pytest.mark.parametrize("names, names_gds", [
    ("unmatched", True),    # one component 1 DBU off its instance
    ("orientation", True),  # FN given as N
    ("extra", True),        # a component with no instance
    ("garbled", False),
    ("other", False),       # DESIGN other_bank
])
def test_def_that_does_not_fit_fails(run, tmp_path, names, names_gds):
    case = draw.bank(tmp_path / "bank.gds")
    named = CASES / f"bank_{names}.def"
    line = fails(run("--def", named, case), case if names_gds else named)
    assert named.name in line


def test_missing_def_fails(run, tmp_path):
    case = draw.bank(tmp_path / "bank.gds")
    fails(run("--def", tmp_path / "absent.def", case), tmp_path / "absent.def")


def test_two_defs_of_one_design_fail(run, tmp_path):
    case = draw.bank(tmp_path / "bank.gds")
    fails(run("--def", CASES / "bank_branches.def", "--def", CASES / "bank_core_other.def", case),
          CASES / "bank_core_other.def")


def test_routed_bank_passes_with_its_def():
    paths = [BANK / "6_final.gds", BANK / "6_final.def"]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{BANK.relative_to(ROOT)} lacks {', '.join(missing)}, which come from 'make block'")
    done = command("--def", paths[1], paths[0])
    [found] = figures(done)
    assert "named in 6_final.def on branches 0, 1, 2" in done.stdout
    assert found["unguarded_devices"] == 0 and found["tie_distance_um"] <= LIMIT
    assert found["copy_spacing_um"] >= SPACING and found["shared_wells"] == 0


# Library cells from a folder

def cell_folder(folder, skipped=()):
    """A folder that holds a small passing layout under the name of every library cell but those skipped."""
    sample = draw.tie_only(folder.parent / "sample.gds").read_bytes()
    folder.mkdir()
    for name in NAMES:
        if name not in skipped:
            (folder / f"{name}.gds").write_bytes(sample)
    return folder


def test_cells_are_checked_in_library_order_before_further_files(run, tmp_path):
    folder = cell_folder(tmp_path / "gds")
    further = draw.nmos_in_ring(tmp_path / "further.gds", 0.01)
    done = run("--cells", folder, further)
    assert len(figures(done)) == len(NAMES) + 1
    checked = re.findall(r"^(\S+): top cell", done.stdout, re.M)
    assert checked == [str(folder / f"{name}.gds") for name in NAMES] + [str(further)]


@pytest.mark.parametrize("missing", [NAMES[0], "gorse_tmrdfrq_1", NAMES[-1]])
def test_folder_without_a_cell_fails_naming_it(run, tmp_path, missing):
    folder = cell_folder(tmp_path / "gds", {missing})
    done = run("--cells", folder)
    assert "no such file" in fails(done, folder / f"{missing}.gds")
    assert done.stdout.count("tie_distance_um = ") == len(NAMES) - 1


def test_missing_cell_folder_fails(run, tmp_path):
    done = run("--cells", tmp_path / "absent")
    fails(done, tmp_path / "absent")
    assert done.stdout == ""


# Library cells, as built

def test_every_built_cell_passes():
    paths = [BUILT / f"{cell}.gds" for cell in NAMES]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{BUILT.relative_to(ROOT)} lacks {', '.join(missing)}, which come from 'make gds'")
    done = command("--cells", BUILT)
    results = figures(done)
    assert len(results) == len(paths)
    assert re.findall(r"^(\S+): top cell", done.stdout, re.M) == list(map(str, paths))
    for path, found in zip(paths, results):
        assert found["unguarded_devices"] == 0, path.name
        assert found["tie_distance_um"] <= LIMIT, path.name
        assert found.get("copy_spacing_um", SPACING) >= SPACING, path.name
        assert found["shared_wells"] == 0, path.name


# The TMR cell, as built

@pytest.fixture(scope="module")
def built_tmr():
    path = BUILT / "gorse_tmrdfrq_1.gds"
    if not path.is_file():
        pytest.fail(f"{BUILT.relative_to(ROOT)} lacks {path.name}, which comes from 'make gds'")
    done = command(path)
    assert "3 redundant copies and 1 voter in 1 cell" in done.stdout, done.stdout
    [found] = figures(done)
    return found


def test_tmr_cores_keep_hr3_apart(built_tmr):
    tmr, core = module("gorse_tmrdfrq_1"), module("gorse_dfrq_1")
    core_width = core.CELL.width

    # Each core's NMOS strips run from clk_n at the left end of the first to slave_n at the right end of the
    # last, and its PMOS strips sit farther in on both sides, so cores 1 and 2 are nearest across their gap
    first_left, first_nets = core.N_STRIPS[0]
    last_left, last_nets = core.N_STRIPS[-1]
    assert first_nets[0] == "clk_n" and last_nets[-1] == "slave_n"
    assert core.P_STRIPS[0][0] > first_left and core.P_STRIPS[-1][1][-1] == "VDD"
    gates = len(last_nets) - 1
    pattern = "".join("0" if net in core.SERIES_NODES else "1" for net in last_nets)
    last_right = last_left + sum(diffusion_widths(gates, parse_contacted(pattern, gates))) + gates * t.LENGTH_N
    gap = tmr.CORES[2] - (tmr.CORES[1] + core_width)
    hand = (core_width - last_right) + gap + first_left

    found = built_tmr["copy_spacing_um"]
    assert found == pytest.approx(hand, abs=0.001)
    assert found >= SPACING


def test_tmr_cores_and_voter_share_no_well(built_tmr):
    assert built_tmr["shared_wells"] == 0


# Netlist count

@pytest.mark.parametrize("netlist, matches", [("one_transistor.spice", True), ("two_transistors.spice", False)])
def test_transistor_count_must_match_the_netlist(run, tmp_path, netlist, matches):
    case = draw.nmos_in_ring(tmp_path / "case.gds", 0.01)
    done = run("--netlist", CASES / netlist, case)
    if matches:
        figures(done)
        assert "matches the netlist" in done.stdout
    else:
        assert "in the netlist" in fails(done, case)


def test_transistor_count_sums_subcircuits(run, tmp_path):
    case = draw.two_devices(tmp_path / "case.gds", "neighbours")
    done = run("--netlist", CASES / "pair.spice", case)
    figures(done)
    assert "matches the netlist" in done.stdout


def test_netlist_without_subcircuit_fails(run, tmp_path):
    case = draw.nmos_in_ring(tmp_path / "case.gds", 0.01)
    fails(run("--netlist", CASES / "no_subcircuit.spice", case), CASES / "no_subcircuit.spice")


def test_continued_lines_are_joined(run, tmp_path):
    case = draw.nmos_in_ring(tmp_path / "case.gds", 0.01)
    done = run("--netlist", CASES / "continued.spice", case)
    figures(done)
    assert "matches the netlist" in done.stdout


@pytest.mark.parametrize("netlist, cut", [
    ("no_ends.spice", None),
    ("cut_device.spice", "line 3 'X0 VSS G VSS'"),
    ("cut_model.spice", "line 3 'X0 VSS G VSS VSS sg13_hv_nm'"),
    ("cut_before_subckt.spice", "line 3 'X0 VSS G VSS'"),
])
def test_truncated_netlist_fails(run, tmp_path, netlist, cut):
    # The layout holds the one NMOS that the whole netlist would, so only the netlist can be blamed
    case = draw.nmos_in_ring(tmp_path / "case.gds", 0.01)
    done = run("--netlist", CASES / netlist, case)
    line = fails(done, CASES / netlist)
    assert "subcircuit case has no .ends" in line and "truncated" in line and "layout" not in line
    assert ("is a device line cut short" in line) == (cut is not None)
    if cut:
        assert cut in line
    assert done.stdout == ""


@pytest.mark.parametrize("netlist, reason", [
    ("unknown_model.spice", "names sg13_hv_nfet, which is no MOS model and no subcircuit"),
    ("mos_nodes.spice", "gives its MOS 3 nodes, not 4"),
    ("wrong_ports.spice", "line 7 'X1 G half' gives half 1 node, not its 2 ports"),
    ("stray_ends.spice", "line 3: .ends with no .subckt open"),
])
def test_device_line_that_cannot_be_counted_fails(run, tmp_path, netlist, reason):
    case = draw.two_devices(tmp_path / "case.gds", "neighbours")
    assert reason in fails(run("--netlist", CASES / netlist, case), CASES / netlist)


# Inputs that must fail

def test_missing_file_fails(run, tmp_path):
    fails(run(tmp_path / "absent.gds"), tmp_path / "absent.gds")


@pytest.mark.parametrize("junk", [b"\x13\x37junk", b"\x00\x06\x00\x02\x02\x58\xff\xff"])
def test_garbled_gds_fails(run, tmp_path, junk):
    path = tmp_path / "garbled.gds"
    path.write_bytes(junk)
    fails(run(path), path)


def test_truncated_gds_fails(run, tmp_path):
    whole = draw.nmos_in_ring(tmp_path / "whole.gds", 0.01).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    fails(run(path), path)


def test_one_bad_file_among_good_ones_fails(run, tmp_path):
    good = draw.tie_only(tmp_path / "good.gds")
    done = run(good, tmp_path / "absent.gds")
    fails(done, tmp_path / "absent.gds")
    assert done.stdout.count("tie_distance_um = ") == 1


def test_empty_file_list_fails(run):
    done = run()
    assert done.returncode != 0 and len(done.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("labels", [("VSS",), ("VDD",)])
def test_missing_rail_label_fails(run, tmp_path, labels):
    path = draw.tie_only(tmp_path / "case.gds", labels)
    assert "label" in fails(run(path), path)


def test_transistors_without_ties_fail(run, tmp_path):
    path = draw.bare_devices(tmp_path / "case.gds")
    assert "no contacted tie" in fails(run(path), path)


def test_ties_whose_contacts_reach_no_rail_fail(run, tmp_path):
    path = draw.stranded_contact(tmp_path / "case.gds")
    assert "reach no rail" in fails(run(path), path)


def test_ties_alone_pass(one, tmp_path):
    assert one(draw.tie_only(tmp_path / "case.gds"))["unguarded_devices"] == 0


def test_unwritable_report_fails(run, tmp_path):
    report_path = tmp_path / "absent" / "case.lyrdb"
    fails(run("--report", report_path, draw.tie_only(tmp_path / "case.gds")), report_path)
