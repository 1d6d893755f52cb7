import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb
import pytest

from gorse import template as t
from gorse.cells import CELLS, generator
from gorse.hardening_rules import hardening_rule
from gorse.kit_rules import rule

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "rules/hardening.py"
CASES = ROOT / "tests/cases/hardening"
BUILT = ROOT / "build/gds"
LIMIT = hardening_rule("HR2")
FIGURES = ("unguarded_devices", "tie_distance_um")

spec = importlib.util.spec_from_file_location("hardening_cases", CASES / "draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)


def run(*arguments):
    return subprocess.run([sys.executable, str(DECK), *map(str, arguments)], capture_output=True, text=True, cwd=ROOT)


def figures(done):
    """(unguarded devices, tie distance) of each file checked, in order."""
    assert done.returncode == 0, done.stderr
    found = re.findall(r"^\s*(\w+)\s*=\s*(\S+)", done.stdout, re.M)
    assert found and [name for name, _ in found] == list(FIGURES) * (len(found) // 2), done.stdout
    return [(int(found[k][1]), float(found[k + 1][1])) for k in range(0, len(found), 2)]


def one(path, *options):
    [result] = figures(run(*options, path))
    return result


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
def test_nmos_just_inside_and_just_outside_its_ring(tmp_path, offset, unguarded):
    assert one(draw.nmos_in_ring(tmp_path / "case.gds", offset))[0] == unguarded


def test_ring_with_a_gap_does_not_guard(tmp_path):
    assert one(draw.ring_with_gap(tmp_path / "case.gds"))[0] == 1


@pytest.mark.parametrize("kind", ["NMOS", "PMOS"])
def test_ring_of_the_wrong_kind_does_not_guard(tmp_path, kind):
    assert one(draw.wrong_ring(tmp_path / "case.gds", kind))[0] == 1


@pytest.mark.parametrize("kind", ["NMOS", "PMOS"])
def test_ring_without_its_select_or_well_does_not_guard(tmp_path, kind):
    assert one(draw.unmarked_ring(tmp_path / "case.gds", kind))[0] == 1


def test_pmos_in_ntap_ring_is_guarded(tmp_path):
    assert one(draw.pmos_in_ring(tmp_path / "case.gds"))[0] == 0


@pytest.mark.parametrize("arrangement, names, unguarded", [
    ("shared", ("pair_copy0", "pair_copy1"), 2),
    ("neighbours", ("pair_copy0", "pair_copy1"), 0),
    ("nested", ("pair_copy0", "pair_copy1"), 0),
    ("shared", ("pair_stack1", "pair_stack2"), 0),
])
def test_copies_need_rings_of_their_own(tmp_path, arrangement, names, unguarded):
    # PCell statics of the top cell belong to it, so two of them are one copy
    assert one(draw.two_devices(tmp_path / "case.gds", arrangement, names))[0] == unguarded


def test_report_lists_unguarded_devices(tmp_path):
    case = draw.two_devices(tmp_path / "case.gds", "shared")
    figures(run("--report", tmp_path / "case.lyrdb", case))
    assert report(tmp_path / "case.lyrdb").get("HR1") == 2


# HR2

@pytest.mark.parametrize("arm", [round(LIMIT - 0.01, 3), round(LIMIT + 0.01, 3)])
def test_tie_distance_either_side_of_the_limit(tmp_path, arm):
    case = draw.tie_arms(tmp_path / "case.gds", 0.0, arm)
    _, distance = one(case, "--report", tmp_path / "case.lyrdb")
    assert distance == pytest.approx(arm, abs=0.005)
    assert (distance <= LIMIT) == (arm < LIMIT)
    assert ("HR2" in report(tmp_path / "case.lyrdb")) == (arm > LIMIT)


@pytest.mark.parametrize("left, right", [(2.50, 2.80), (2.80, 2.50)])
def test_larger_of_two_distances_in_either_order(tmp_path, left, right):
    _, distance = one(draw.tie_arms(tmp_path / "case.gds", left, right))
    assert distance == pytest.approx(2.80, abs=0.005)


@pytest.mark.parametrize("cell", ["gorse_inv_1", "gorse_fill_1"])
def test_tie_distance_of_a_cell_against_hand_calculation(tmp_path, cell):
    # The farthest point is the outer corner of the ntap ring's side bar on the middle bar N_TIE_BAR, or of
    # the solid ntap block in gorse_fill_1
    corner_x = t.SIDE_BAR.low
    corner_y = t.N_TIE_BAR.low

    # Its nearest contact is the first one in the VDD tie, centred across the tie and, along it, as a row
    # on the contact pitch centred in the ring hole
    hole_left = t.TIE_WIDTH / 2
    hole_width = round(generator(cell).SITES * t.SITE_WIDTH - t.TIE_WIDTH, 3)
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
    generator(cell).draw().write(path)
    assert one(path)[1] == pytest.approx(hand, abs=0.005)


# Library cells, as built

def test_every_built_cell_passes():
    paths = [BUILT / f"{cell}.gds" for cell in CELLS]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{BUILT.relative_to(ROOT)} lacks {', '.join(missing)}, which come from 'make gds'")
    results = figures(run(*paths))
    assert len(results) == len(paths)
    for path, (unguarded, distance) in zip(paths, results):
        assert unguarded == 0, path.name
        assert distance <= LIMIT, path.name


# Netlist count

@pytest.mark.parametrize("netlist, matches", [("one_transistor.spice", True), ("two_transistors.spice", False)])
def test_transistor_count_against_netlist(tmp_path, netlist, matches):
    case = draw.nmos_in_ring(tmp_path / "case.gds", 0.01)
    done = run("--netlist", CASES / netlist, case)
    if matches:
        figures(done)
        assert "matches the netlist" in done.stdout
    else:
        assert "in the netlist" in fails(done, case)


def test_transistor_count_sums_subcircuits(tmp_path):
    case = draw.two_devices(tmp_path / "case.gds", "neighbours")
    done = run("--netlist", CASES / "pair.spice", case)
    figures(done)
    assert "matches the netlist" in done.stdout


def test_netlist_without_subcircuit_fails(tmp_path):
    case = draw.nmos_in_ring(tmp_path / "case.gds", 0.01)
    fails(run("--netlist", CASES / "no_subcircuit.spice", case), CASES / "no_subcircuit.spice")


# Inputs that must fail

def test_missing_file_fails(tmp_path):
    fails(run(tmp_path / "absent.gds"), tmp_path / "absent.gds")


@pytest.mark.parametrize("junk", [b"\x13\x37junk", b"\x00\x06\x00\x02\x02\x58\xff\xff"])
def test_garbled_gds_fails(tmp_path, junk):
    path = tmp_path / "garbled.gds"
    path.write_bytes(junk)
    fails(run(path), path)


def test_truncated_gds_fails(tmp_path):
    whole = draw.nmos_in_ring(tmp_path / "whole.gds", 0.01).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    fails(run(path), path)


def test_one_bad_file_among_good_ones_fails(tmp_path):
    good = draw.tie_only(tmp_path / "good.gds")
    done = run(good, tmp_path / "absent.gds")
    fails(done, tmp_path / "absent.gds")
    assert done.stdout.count("tie_distance_um = ") == 1


def test_empty_file_list_fails():
    done = run()
    assert done.returncode != 0 and len(done.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("labels", [("VSS",), ("VDD",)])
def test_missing_rail_label_fails(tmp_path, labels):
    path = draw.tie_only(tmp_path / "case.gds", labels)
    assert "label" in fails(run(path), path)


def test_transistors_without_ties_fail(tmp_path):
    path = draw.bare_devices(tmp_path / "case.gds")
    assert "no contacted tie" in fails(run(path), path)


def test_ties_whose_contacts_reach_no_rail_fail(tmp_path):
    path = draw.stranded_contact(tmp_path / "case.gds")
    assert "reach no rail" in fails(run(path), path)


def test_ties_alone_pass(tmp_path):
    assert one(draw.tie_only(tmp_path / "case.gds"))[0] == 0


def test_unwritable_report_fails(tmp_path):
    report_path = tmp_path / "absent" / "case.lyrdb"
    fails(run("--report", report_path, draw.tie_only(tmp_path / "case.gds")), report_path)
