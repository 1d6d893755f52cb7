import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gorse import abstracts
from gorse.cells import NAMES
from gorse.layers import LAYERS
from gorse.lefdef import Refusal

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
LEF = ROOT / "lef" / "gorse.lef"
INVERTER = ["gorse_inv_1"]


# Library LEF

def test_committed_lef_passes(capsys):
    assert abstracts.main([str(LEF)]) == 0
    assert capsys.readouterr().out.splitlines() == [f"{LEF}: {len(NAMES)} cells judged", "PASS"]


def test_inverter_alone_passes():
    assert abstracts.check(CASES / "inv.lef", INVERTER) == []


def test_pin_on_metal2_alone_passes():
    assert abstracts.check(CASES / "metal2_pin.lef", INVERTER) == []


def test_outline_comes_from_the_generator():
    assert [str(value) for value in abstracts.outline("gorse_maj3_1")] == ["156/25", "189/25"]


def test_pins_come_from_the_schematic():
    pins = abstracts.pin_info("gorse_maj3_1")
    assert list(pins) == ["A", "B", "C", "X", "VDD", "VSS"]
    assert pins == {"A": "I", "B": "I", "C": "I", "X": "O", "VDD": "B", "VSS": "B"}


# Macros unlike the library

def test_missing_macro_fails():
    assert abstracts.check(CASES / "inv.lef", ["gorse_inv_1", "gorse_tap_1"]) == [
        f"{CASES}/inv.lef: no MACRO gorse_tap_1"]


def test_macro_outside_the_library_fails():
    assert abstracts.check(CASES / "inv.lef", ["gorse_tap_1"]) == [
        f"{CASES}/inv.lef: no MACRO gorse_tap_1",
        f"{CASES}/inv.lef:12: MACRO gorse_inv_1 is not a library cell"]


@pytest.mark.parametrize("case, size", [("wide.lef", "2.405 BY 7.56"), ("tall.lef", "2.4 BY 7.565")])
def test_size_one_grid_step_off_fails(case, size):
    assert abstracts.check(CASES / case, INVERTER) == [
        f"{CASES}/{case}:12: gorse_inv_1 has SIZE {size}, the library has 2.4 BY 7.56"]


@pytest.mark.parametrize("case, failure", [
    ("missing_pin.lef", "missing_pin.lef:12: gorse_inv_1 has no pin Y"),
    ("missing_supply.lef", "missing_supply.lef:12: gorse_inv_1 has no pin VSS"),
    ("extra_pin.lef", "extra_pin.lef:37: gorse_inv_1 pin B is not in cells/gorse_inv_1/gorse_inv_1.spice"),
    ("bare_pin.lef", "bare_pin.lef:19: gorse_inv_1 pin A has no Metal1 or Metal2 shape"),
    ("poly_pin.lef", "poly_pin.lef:19: gorse_inv_1 pin A has no Metal1 or Metal2 shape"),
])
def test_pin_that_differs_fails(case, failure):
    assert abstracts.check(CASES / case, INVERTER) == [f"{CASES}/{failure}"]


def test_failures_are_counted_by_the_command(capsys):
    assert abstracts.main([str(CASES / "missing_pin.lef")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert f"FAIL {CASES}/missing_pin.lef:12: gorse_inv_1 has no pin Y" in lines
    assert f"FAIL {CASES}/missing_pin.lef: no MACRO gorse_fill_8" in lines
    assert lines[-1] == f"FAIL with {len(NAMES)} failures"


# Files that cannot be read

@pytest.mark.parametrize("case, message", [
    ("garbled_size.lef", "garbled_size.lef:16: cannot read SIZE 2.400 XY 7.560 ;"),
    ("short_size.lef", "short_size.lef:16: cannot read SIZE 2.400 ;"),
    ("garbled_rect.lef", "garbled_rect.lef:25: cannot read RECT 1.090 1.570 1.310 ; in gorse_inv_1 pin A"),
    ("not_utf8.lef", "not_utf8.lef:12: byte 0xb5 is not UTF-8 text"),
    ("no_end_library.lef", "no_end_library.lef: no END LIBRARY"),
])
def test_garbled_lef_fails(case, message, capsys):
    assert abstracts.main([str(CASES / case)]) == 1
    assert capsys.readouterr().out == f"FAIL {CASES}/{message}\n"


def test_missing_lef_fails(capsys):
    assert abstracts.main([str(CASES / "missing.lef")]) == 1
    out = capsys.readouterr().out
    assert out.startswith(f"FAIL cannot read {CASES}/missing.lef") and out.count("\n") == 1


def test_command_line_refusal_is_one_line():
    command = [sys.executable, "-m", "gorse.abstracts", str(CASES / "short_size.lef")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == f"FAIL {CASES}/short_size.lef:16: cannot read SIZE 2.400 ;\n"
    assert result.stderr == ""


# Kit files

def test_kit_files_follow_the_tech_load_line():
    magicrc = CASES / "kit_good" / "ihp-sg13g2.magicrc"
    assert abstracts.kit_files(magicrc) == [magicrc, CASES / "kit_good" / "ihp-sg13g2.tech"]


def test_installed_kit_passes(capsys):
    magicrc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    assert abstracts.main(["--kit", str(magicrc)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "PASS"


def test_missing_magicrc_names_the_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    magicrc = tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    assert abstracts.main(["--kit", str(magicrc), str(LEF)]) == 1
    assert capsys.readouterr().out == f"FAIL {magicrc} is missing (PDK_ROOT {tmp_path / 'nokit'})\n"


def test_missing_tech_file_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "nokit")
    folder = CASES / "kit_no_tech"
    with pytest.raises(Refusal) as refusal:
        abstracts.kit_files(folder / "ihp-sg13g2.magicrc")
    assert str(refusal.value) == (f"{folder}/ihp-sg13g2.tech is missing, though {folder}/ihp-sg13g2.magicrc "
                                  f"loads it (PDK_ROOT nokit)")


@pytest.mark.parametrize("case, fault", [
    ("kit_no_load", "ihp-sg13g2.magicrc: 0 tech load lines, where one was expected"),
    ("kit_unknown_load", "ihp-sg13g2.magicrc:2: cannot tell which file tech load $env(TECH_FOLDER)/ihp-sg13g2.tech"),
])
def test_unreadable_magicrc_fails(case, fault):
    with pytest.raises(Refusal) as refusal:
        abstracts.kit_files(CASES / case / "ihp-sg13g2.magicrc")
    assert str(refusal.value).startswith(f"{CASES / case}/{fault}")


def test_command_needs_an_argument():
    with pytest.raises(SystemExit) as stop:
        abstracts.main([])
    assert stop.value.code == 2


# Magic's input and log

BUILT = ROOT / "build" / "gds"


def test_clean_magic_log_passes():
    assert abstracts.magic_errors(CASES / "magic_clean.log") == []


def test_error_line_in_the_magic_log_fails():
    found = abstracts.magic_errors(CASES / "magic_marker.log")
    assert len(found) == 1 and found[0].startswith(f"{CASES / 'magic_marker.log'}:3: Error while reading cell")


@pytest.mark.parametrize("case, message", [
    ("magic_no_output.log", "Magic wrote no LEF output"),
    ("missing.log", "cannot read"),
    ("not_utf8.lef", "is not UTF-8 text"),
])
def test_unreadable_magic_log_fails(case, message):
    with pytest.raises(Refusal, match=message):
        abstracts.magic_errors(CASES / case)


def test_lef_step_fails_on_an_error_line_of_the_log(capsys):
    assert abstracts.main([str(LEF), "--magic-log", str(CASES / "magic_marker.log")]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "FAIL with 1 failure" and "layer=68 type=0" in out[-2]


def test_magic_copy_keeps_every_layer_but_the_marker(tmp_path):
    source = BUILT / "gorse_inv_1.gds"
    if not source.is_file():
        pytest.fail(f"{source} is missing; run make gds first")
    abstracts.without_marker(source, tmp_path / "gorse_inv_1.gds")

    def shapes(path):
        """Shape count of each layer, through the hierarchy."""
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        counts = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            counts[(info.layer, info.datatype)] = sum(1 for _ in top.begin_shapes_rec(index))
        return counts

    before, after = shapes(source), shapes(tmp_path / "gorse_inv_1.gds")
    assert before.pop(LAYERS["RadHard"]) and LAYERS["RadHard"] not in after
    assert after == before


def test_magic_copy_of_a_gds_without_the_marker_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("gorse_inv_1").shapes(layout.layer(*LAYERS["Metal1"])).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(Refusal, match="no RadHard marker on 68/0"):
        abstracts.without_marker(tmp_path / "bare.gds", tmp_path / "copy.gds")


def test_magic_copy_of_a_garbled_gds_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58not a library")
    with pytest.raises(Refusal, match="garbled.gds: unreadable GDS"):
        abstracts.without_marker(tmp_path / "garbled.gds", tmp_path / "copy.gds")
