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
LEF = ROOT / "lef" / "gorse.lef"


def run(case, capsys):
    code = tracks.main([str(CASES / case), str(LEF)])
    return code, capsys.readouterr().out


def microns(*values):
    return Rect(*(Fraction(str(value)) for value in values))


# Whole blocks

@pytest.mark.parametrize("case", ["good.def", "orientations.def", "units_2000.def"])
def test_block_on_the_grid_passes(case, capsys):
    code, out = run(case, capsys)
    assert code == 0, out
    assert out.splitlines()[-1] == "PASS"


def test_good_block_judges_every_signal_pin(capsys):
    _, out = run("good.def", capsys)
    assert "signal pins: 12 of 12 reach" in out


def test_command_line_exit_status():
    command = [sys.executable, "-m", "gorse.block.tracks", str(CASES / "limit_off_maj3.def"), str(LEF)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "FAIL with 1 failure"


# Pins at the edge of their landing

def test_landing_comes_from_the_rules():
    assert tracks.LANDING_SIDE == Fraction("0.21")
    assert tracks.LANDING_END == Fraction("0.29")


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
    assert "FAIL inv gorse_inv_1 N pin A: no Metal2 track reaches a Via1 landing on (1.096 1.57 1.316 4.11)" in out
    assert "pin Y" not in out


def test_landing_turned_across_the_track():
    metal2 = Tracks("X", 240, 1, 480, ["Metal2"], 0)
    flat = [microns(0.095, 1.0, 0.385, 1.21)]
    assert tracks.access_point(flat, metal2, 1000) == (Fraction("0.24"), Fraction("1.105"))
    assert tracks.access_point([microns(0.1, 1.0, 0.38, 1.28)], metal2, 1000) is None


def test_landing_across_abutting_rectangles():
    metal2 = Tracks("X", 240, 1, 480, ["Metal2"], 0)
    halves = [microns(0.1, 1.0, 0.24, 1.5), microns(0.24, 1.2, 0.4, 1.6)]
    assert tracks.access_point(halves, metal2, 1000) == (Fraction("0.24"), Fraction("1.345"))
    assert tracks.access_point(halves[:1], metal2, 1000) is None


def test_track_outside_the_grid_is_not_used():
    pin = [microns(1.09, 1.57, 1.31, 4.11)]
    assert tracks.access_point(pin, Tracks("X", 240, 3, 480, ["Metal2"], 0), 1000) is not None
    assert tracks.access_point(pin, Tracks("X", 240, 2, 480, ["Metal2"], 0), 1000) is None


# Orientation

def test_mirrored_placements_give_mirrored_shapes():
    macros = read_lef(LEF)
    design = read_def(CASES / "orientations.def")
    shapes = {(component.name, pin): shape for (component, pin), shape in tracks.signal_shapes(design, macros).items()}

    # Inverter pin Y in N at x 0 and in FN at x 2.4, mirrored about x 2.4
    assert shapes["inv_n", "Y"] == [microns(1.51, 0.73, 1.785, 5.86)]
    assert shapes["inv_fn", "Y"] == [microns(3.015, 0.73, 3.29, 5.86)]

    # Voter pin C in FS at x 0 and in S at x 6.24, mirrored about x 6.24
    assert shapes["maj_fs", "C"][3] == microns(3.495, 11.92, 3.735, 13.02)
    assert shapes["maj_s", "C"][3] == microns(8.745, 11.92, 8.985, 13.02)

    for one, other, axis in (("inv_n", "inv_fn", Fraction("2.4")), ("maj_fs", "maj_s", Fraction("6.24"))):
        for pin in ("A", "Y") if one.startswith("inv") else ("A", "B", "C", "X"):
            mirrored = {Rect(2 * axis - rect.right, rect.bottom, 2 * axis - rect.left, rect.top)
                        for rect in shapes[one, pin]}
            assert mirrored == set(shapes[other, pin]), pin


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
