from fractions import Fraction
from pathlib import Path

import pytest

from gorse.lefdef import Rect, Refusal, read_def, read_lef

ROOT = Path(__file__).resolve().parents[1]
LEF_CASES = ROOT / "tests" / "cases" / "lef"
DEF_CASES = ROOT / "tests" / "cases" / "block"


def microns(*values):
    return Rect(*(Fraction(str(value)) for value in values))


# Files that read

def test_inverter_macro_reads_with_its_size_and_pins():
    macros = read_lef(LEF_CASES / "inv.lef")
    assert list(macros) == ["gorse_inv_1"]
    inverter = macros["gorse_inv_1"]
    assert (inverter.width, inverter.height) == (Fraction("2.4"), Fraction("7.56"))
    assert list(inverter.pins) == ["A", "Y", "VDD", "VSS"]
    assert inverter.pins["A"].rects == [microns(1.09, 1.57, 1.31, 4.11)]
    assert inverter.pins["VSS"].supply and not inverter.pins["A"].supply
    assert (inverter.line, inverter.pins["A"].line) == (12, 19)


def test_shapes_are_kept_by_layer():
    pin = read_lef(LEF_CASES / "metal2_pin.lef")["gorse_inv_1"].pins["A"]
    assert pin.shapes == {"Metal2": [microns(1.09, 1.57, 1.31, 4.11)]}
    assert pin.rects == []


def test_library_lef_reads():
    macros = read_lef(ROOT / "lef" / "gorse.lef")
    assert "gorse_maj3_1" in macros
    assert "Metal2" not in macros["gorse_maj3_1"].pins["A"].shapes


def test_design_reads():
    design = read_def(DEF_CASES / "good.def")
    assert (design.name, design.units, len(design.components)) == ("good", 1000, 5)


# Files that cannot be read

@pytest.mark.parametrize("case, message", [
    ("garbled_size.lef", "garbled_size.lef:16: cannot read SIZE 2.400 XY 7.560 ;"),
    ("short_size.lef", "short_size.lef:16: cannot read SIZE 2.400 ;"),
])
def test_unreadable_size_is_refused(case, message):
    with pytest.raises(Refusal) as refusal:
        read_lef(LEF_CASES / case)
    assert str(refusal.value) == f"{LEF_CASES}/{message}"


@pytest.mark.parametrize("case, message", [
    ("garbled_rect.lef", "garbled_rect.lef:25: cannot read RECT 1.090 1.570 1.310 ; in gorse_inv_1 pin A"),
    ("not_utf8.lef", "not_utf8.lef:12: byte 0xb5 is not UTF-8 text"),
    ("no_end_library.lef", "no_end_library.lef: no END LIBRARY"),
    ("twice.lef", "twice.lef:57: a second MACRO gorse_inv_1"),
])
def test_garbled_lef_is_refused(case, message):
    with pytest.raises(Refusal) as refusal:
        read_lef(LEF_CASES / case)
    assert str(refusal.value) == f"{LEF_CASES}/{message}"


def test_missing_lef_is_refused():
    with pytest.raises(Refusal, match="cannot read .*missing.lef: No such file"):
        read_lef(LEF_CASES / "missing.lef")


def test_non_utf8_def_is_refused():
    with pytest.raises(Refusal) as refusal:
        read_def(DEF_CASES / "not_utf8.def")
    assert str(refusal.value) == f"{DEF_CASES}/not_utf8.def:19: byte 0xb5 is not UTF-8 text"


@pytest.mark.parametrize("text, fault", [
    ("MACRO\n", "cannot read MACRO"),
    ("MACRO a\n  SIZE 1 BY 1 ;\n  PIN\n", "cannot read PIN"),
    ("MACRO a\n  SIZE 1 BY 1 ;\n  ORIGIN 0 0\n", "cannot read ORIGIN 0 0"),
    ("MACRO a\n  SIZE 1/2 BY 1 ;\n", "'1/2' is not a number"),
    ("MACRO a\n  SIZE 1 BY 1 ;\nMACRO b\n", "MACRO before END a"),
    ("MACRO a\n  PIN A\n    PORT\n      RECT 0 0 1 1 ;\n", "cannot read RECT 0 0 1 1 ; in a pin A"),
    ("MACRO a\n  PIN A\n    LAYER Metal1 ;\n      POLYGON 0 0 1 0 1 1 ;\n", "cannot read POLYGON"),
    ("MACRO a\n  SIZE 1 BY 1 ;\nEND a\nEND LIBRARY\nMACRO b\n", "MACRO b after END LIBRARY"),
])
def test_garbled_statement_is_refused(tmp_path, text, fault):
    path = tmp_path / "garbled.lef"
    path.write_text(text)
    with pytest.raises(Refusal) as refusal:
        read_lef(path)
    assert str(refusal.value).startswith(f"{path}:") and fault in str(refusal.value)
