import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from gorse.block import tracks
from gorse.lefdef import Rect, Tracks, read_def, read_lef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
LEF_CASES = ROOT / "tests" / "cases" / "lef"
TRACK_CASES = ROOT / "tests" / "cases" / "tracks"
PINS = TRACK_CASES / "pins.lef"
LEF = ROOT / "lef" / "gorse.lef"


def run(case, capsys):
    code = tracks.main([str(CASES / case), str(LEF)])
    return code, capsys.readouterr().out


def microns(*values):
    return Rect(*(Fraction(str(value)) for value in values))


def access(shapes, grid=Tracks("X", 240, 20, 480, ["Metal2"], 0)):
    return tracks.pin_access(shapes, tracks.crossing(grid, 1000, shapes))


def failures(out):
    return [line for line in out.splitlines() if line.startswith("FAIL ")]


# Whole blocks

@pytest.mark.parametrize("case", ["good.def", "orientations.def", "units_2000.def", "one_track.def"])
def test_block_on_the_grid_passes(case, capsys):
    code, out = run(case, capsys)
    assert code == 0, out
    assert out.splitlines()[-1] == "PASS"


def test_good_block_judges_every_signal_pin(capsys):
    _, out = run("good.def", capsys)
    assert ("signal pins: 12 of 12 reach a Metal2 track, 12 by a Via1 landing on Metal1 "
            "and 0 by a Via2 landing on Metal2") in out


def test_command_line_exits_1_on_a_failure():
    command = [sys.executable, "-m", "gorse.block.tracks", str(CASES / "limit_off_maj3.def"), str(LEF)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "FAIL with 1 failure"


# Pins at their landing's edge

def test_landings_come_from_the_rules():
    assert tracks.VIA1_LANDING == ("Metal1", "Via1", Fraction("0.21"), Fraction("0.29"))
    assert tracks.VIA2_LANDING == ("Metal2", "Via2", Fraction("0.2"), Fraction("0.29"))


def test_pins_exactly_at_the_limit_pass(capsys):
    # The inverter's A is 0.22 wide round its track, so 0.005 to the side still leaves the 0.21 landing inside.
    code, out = run("limit_on.def", capsys)
    assert code == 0, out


def test_voter_one_dbu_off_fails_on_pin_c(capsys):
    code, out = run("limit_off_maj3.def", capsys)
    failures = [line for line in out.splitlines() if line.startswith("FAIL ")]
    assert code == 1
    assert failures[0].startswith("FAIL maj gorse_maj3_1 N pin C: ")
    assert "(5.896 2.1 6.136 3.2)" in failures[0]


def test_inverter_past_the_limit_fails_on_pin_a(capsys):
    code, out = run("limit_off_inv.def", capsys)
    assert code == 1
    assert ("FAIL inv gorse_inv_1 N pin A: no Metal2 track reaches a Via1 landing on Metal1 "
            "(1.096 1.57 1.316 4.11)") in out
    assert "pin Y" not in out


def test_via1_landing_may_turn_across_the_track():
    flat = [microns(0.095, 1.0, 0.385, 1.21)]
    assert access({"Metal1": flat}) == (tracks.VIA1_LANDING, (Fraction("0.24"), Fraction("1.105")))
    assert access({"Metal1": [microns(0.1, 1.0, 0.38, 1.28)]}) is None


def test_landing_may_span_abutting_rectangles():
    halves = [microns(0.1, 1.0, 0.24, 1.5), microns(0.24, 1.2, 0.4, 1.6)]
    assert access({"Metal1": halves}) == (tracks.VIA1_LANDING, (Fraction("0.24"), Fraction("1.345")))
    assert access({"Metal1": halves[:1]}) is None


def test_track_outside_the_grid_is_not_used():
    pin = {"Metal1": [microns(1.09, 1.57, 1.31, 4.11)]}
    assert access(pin, Tracks("X", 240, 3, 480, ["Metal2"], 0)) is not None
    assert access(pin, Tracks("X", 240, 2, 480, ["Metal2"], 0)) is None
    assert tracks.crossing(Tracks("X", 240, 20, 480, ["Metal2"], 0), 1000, {}) == []


# Pins on Metal2

def test_spine_on_a_track_passes_in_every_orientation(capsys):
    code = tracks.main([str(TRACK_CASES / "spine.def"), str(PINS)])
    out = capsys.readouterr().out
    assert code == 0, out
    assert ("signal pins: 8 of 8 reach a Metal2 track, 4 by a Via1 landing on Metal1 "
            "and 4 by a Via2 landing on Metal2") in out
    assert out.splitlines()[-1] == "PASS"


def test_metal2_pins_fail_only_outside_the_landing(capsys):
    # Each pin sits round the track at x 1.2 of its cell, 0.01 inside or outside the 0.29 by 0.20 landing.
    code = tracks.main([str(TRACK_CASES / "limits.def"), str(PINS)])
    out = capsys.readouterr().out
    assert code == 1
    assert "signal pins: 4 of 8 reach a Metal2 track, 0 by a Via1 landing on Metal1 and 4 by" in out
    assert failures(out) == [
        "FAIL short landing_short N pin D: no Metal2 track reaches a Via2 landing on Metal2 (8.26 3.68 8.54 3.88)",
        "FAIL thin landing_thin N pin D: no Metal2 track reaches a Via2 landing on Metal2 "
        "(13.055 3.685 13.345 3.875)",
        "FAIL stub stub N pin D: no Metal2 track reaches a Via2 landing on Metal2 (14.74 3.5 15.02 4.1)",
        "FAIL narrow narrow_spine N pin D: no Metal2 track reaches a Via2 landing on Metal2 (16.8 3.68 19.2 3.87)",
        "FAIL with 4 failures",
    ]


def test_metal2_pin_moved_off_its_track_fails(capsys):
    # The 0.30 pin still holds its landing 0.005 off the track, the 0.29 pin no longer does 0.01 off.
    code = tracks.main([str(TRACK_CASES / "moved.def"), str(PINS)])
    out = capsys.readouterr().out
    assert code == 1
    assert failures(out) == [
        "FAIL landing landing N pin D: no Metal2 track reaches a Via2 landing on Metal2 (3.465 3.68 3.755 3.88)",
        "FAIL with 1 failure",
    ]


def test_pin_on_both_layers_passes_on_either(capsys):
    code = tracks.main([str(TRACK_CASES / "layers.def"), str(PINS)])
    out = capsys.readouterr().out
    assert code == 1
    assert ("signal pins: 3 of 5 reach a Metal2 track, 2 by a Via1 landing on Metal1 "
            "and 1 by a Via2 landing on Metal2") in out
    assert failures(out) == [
        "FAIL neither neither_reached N pin D: no Metal2 track reaches a Via1 landing on Metal1 (8.3 1.57 8.5 4.11) "
        "or a Via2 landing on Metal2 (7.54 3.5 7.82 4.1)",
        "FAIL metal3 metal3_only N pin D: no Metal1 or Metal2 shape",
        "FAIL with 2 failures",
    ]


@pytest.mark.parametrize("metal1, metal2, landing", [
    ([microns(1.09, 1.57, 1.31, 4.11)], [microns(0.34, 3.5, 0.62, 4.1)], tracks.VIA1_LANDING),
    ([microns(1.1, 1.57, 1.3, 4.11)], [microns(1.1, 3.5, 1.3, 4.1)], tracks.VIA2_LANDING),
    ([microns(1.09, 1.57, 1.31, 4.11)], [microns(1.1, 3.5, 1.3, 4.1)], tracks.VIA1_LANDING),
    ([microns(1.1, 1.57, 1.3, 4.11)], [microns(0.34, 3.5, 0.62, 4.1)], None),
])
def test_pin_access_tries_metal1_before_metal2(metal1, metal2, landing):
    found = access({"Metal1": metal1, "Metal2": metal2})
    assert (found and found[0]) == landing


def test_via2_landing_may_turn_along_the_track():
    upright = {"Metal2": [microns(1.1, 3.635, 1.3, 3.925)]}
    assert access(upright) == (tracks.VIA2_LANDING, (Fraction("1.2"), Fraction("3.78")))
    assert access({"Metal2": [microns(1.11, 3.635, 1.31, 3.925)]}) is None


@pytest.mark.parametrize("case, message", [
    ("garbled_rect.lef", "garbled_rect.lef:25: cannot read RECT 0.100 3.680 2.300 ; in spine pin D"),
    ("garbled_number.lef", "garbled_number.lef:25: '3.68O' is not a number"),
])
def test_garbled_metal2_rect_fails(case, message, capsys):
    code = tracks.main([str(TRACK_CASES / "spine.def"), str(TRACK_CASES / case)])
    assert code == 1
    assert capsys.readouterr().out == f"FAIL {TRACK_CASES}/{message}\n"


# Mirrored placements

def test_mirrored_placements_give_mirrored_shapes():
    macros = read_lef(LEF)
    design = read_def(CASES / "orientations.def")
    shapes = {(component.name, pin): shape for (component, pin), shape in tracks.signal_shapes(design, macros).items()}

    # Inverter pin Y in N at x 0 and in FN at x 2.4, mirrored about x 2.4
    assert shapes["inv_n", "Y"] == {"Metal1": [microns(1.51, 0.73, 1.785, 5.86)]}
    assert shapes["inv_fn", "Y"] == {"Metal1": [microns(3.015, 0.73, 3.29, 5.86)]}

    # Voter pin C in FS at x 0 and in S at x 6.24, mirrored about x 6.24
    assert shapes["maj_fs", "C"]["Metal1"][3] == microns(3.495, 11.92, 3.735, 13.02)
    assert shapes["maj_s", "C"]["Metal1"][3] == microns(8.745, 11.92, 8.985, 13.02)

    for one, other, axis in (("inv_n", "inv_fn", Fraction("2.4")), ("maj_fs", "maj_s", Fraction("6.24"))):
        for pin in ("A", "Y") if one.startswith("inv") else ("A", "B", "C", "X"):
            mirrored = {Rect(2 * axis - rect.right, rect.bottom, 2 * axis - rect.left, rect.top)
                        for rect in shapes[one, pin]["Metal1"]}
            assert mirrored == set(shapes[other, pin]["Metal1"]), pin


def test_metal2_shapes_are_placed_with_the_cell():
    design = read_def(TRACK_CASES / "spine.def")
    shapes = {(component.name, pin): shape
              for (component, pin), shape in tracks.signal_shapes(design, read_lef(PINS)).items()}
    assert shapes["spine_n", "D"] == {"Metal2": [microns(0.1, 3.68, 2.3, 3.88), microns(0.62, 2.0, 0.82, 3.68)]}
    assert shapes["spine_fn", "D"] == {"Metal2": [microns(2.5, 3.68, 4.7, 3.88), microns(3.98, 2.0, 4.18, 3.68)]}
    assert shapes["spine_s", "D"] == {"Metal2": [microns(2.5, 11.24, 4.7, 11.44), microns(3.98, 11.44, 4.18, 13.12)]}
    assert set(shapes["spine_fs", "Y"]) == {"Metal1"}


def test_rotated_placement_is_refused(capsys):
    code, out = run("rotated.def", capsys)
    assert code == 1
    assert "rotated.def:8: component inv is placed E" in out


# Track grid

@pytest.mark.parametrize("case, message", [
    ("no_metal2_tracks.def", "no TRACKS X line for Metal2"),
    ("metal1_step.def", "Metal1 TRACKS Y at line 5: step 0.48, the template has 0.42"),
    ("metal2_start.def", "Metal2 TRACKS X at line 6: start 0 is not 0.24 modulo 0.48"),
    ("conflicting_tracks.def", "conflicting TRACKS X lines for Metal2 at lines 6, 7"),
    ("no_track.def", "Metal1 TRACKS Y at line 10: no tracks"),
])
def test_track_grid_off_the_template_fails(case, message, capsys):
    code, out = run(case, capsys)
    assert code == 1
    assert f"FAIL {message}" in out
    assert "PASS" not in out


# Files that cannot be read

@pytest.mark.parametrize("case, message", [
    ("garbled_component.def", "garbled_component.def:9: cannot read + PLACED ( 2400 0 N"),
    ("garbled_tracks.def", "garbled_tracks.def:6: cannot read TRACKS X 240 DO 20 LAYER Metal2"),
    ("component_count.def", "COMPONENTS declares 3 but lists 2"),
    ("unknown_macro.def", "macros not in"),
    ("no_units.def", "no UNITS DISTANCE MICRONS"),
    ("unplaced.def", "component maj is not placed"),
    ("truncated.def", "no END DESIGN"),
    ("not_utf8.def", "not_utf8.def:19: byte 0xb5 is not UTF-8 text"),
    ("missing.def", "cannot read"),
])
def test_unreadable_block_fails(case, message, capsys):
    code, out = run(case, capsys)
    assert code == 1
    assert out.startswith("FAIL ") and message in out
    assert "PASS" not in out


def test_missing_lef_fails(capsys):
    code = tracks.main([str(CASES / "good.def"), str(CASES / "missing.lef")])
    assert code == 1
    assert "cannot read" in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    ("garbled_size.lef", "garbled_size.lef:16: cannot read SIZE 2.400 XY 7.560 ;"),
    ("short_size.lef", "short_size.lef:16: cannot read SIZE 2.400 ;"),
    ("not_utf8.lef", "not_utf8.lef:12: byte 0xb5 is not UTF-8 text"),
])
def test_unreadable_lef_fails(case, message, capsys):
    code = tracks.main([str(CASES / "good.def"), str(LEF_CASES / case)])
    assert code == 1
    assert capsys.readouterr().out == f"FAIL {LEF_CASES}/{message}\n"


@pytest.mark.parametrize("def_path, lef_path", [
    (CASES / "good.def", LEF_CASES / "short_size.lef"),
    (CASES / "good.def", LEF_CASES / "not_utf8.lef"),
    (CASES / "not_utf8.def", LEF),
])
def test_command_line_refusal_is_one_line(def_path, lef_path):
    command = [sys.executable, "-m", "gorse.block.tracks", str(def_path), str(lef_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert len(result.stdout.splitlines()) == 1 and result.stdout.startswith("FAIL ")
    assert result.stderr == ""
