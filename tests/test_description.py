import types

import pytest

from gorse import cells
from gorse.cells.description import Cell

FLOP = {"next_state": "D", "clocked_on": "CLK", "clear": "!R0"}


def test_legal_line_holds_each_tied_pin_equal_to_the_next():
    cell = Cell("tmr", sites=1, inputs=("D", "CLK", "R0", "R1", "R2"), outputs={"Q": "IQ"}, flip_flop=FLOP,
                tied=(("R0", "R1", "R2"),))
    assert cell.legal == "!(R0 ^ R1) & !(R1 ^ R2)"


def test_legal_line_of_two_groups_joins_them():
    cell = Cell("two", sites=1, inputs=("D", "CLK", "R0", "R1", "S0", "S1"), outputs={"Q": "IQ"}, flip_flop=FLOP,
                tied=(("R0", "R1"), ("S0", "S1")))
    assert cell.legal == "!(R0 ^ R1) & !(S0 ^ S1)"


def test_cell_without_tied_pins_has_no_legal_line():
    assert Cell("inv", sites=5, inputs=("A",), outputs={"Y": "!A"}).legal == ""


@pytest.mark.parametrize("sites, width", [(1, 0.48), (5, 2.40), (132, 63.36)])
def test_width_is_whole_sites(sites, width):
    assert Cell("any", sites=sites).width == width


@pytest.mark.parametrize("sites", [0, -1])
def test_cell_without_sites_is_refused(sites):
    with pytest.raises(ValueError, match=f"{sites} sites"):
        Cell("empty", sites=sites)


def test_metal2_pin_that_is_no_pin_is_refused():
    with pytest.raises(ValueError, match="Metal2 pin B is not a pin"):
        Cell("inv", sites=5, inputs=("A",), outputs={"Y": "!A"}, metal2_pins=("B",))


def test_module_that_describes_another_cell_is_refused(monkeypatch):
    monkeypatch.setattr(cells, "module", lambda name: types.SimpleNamespace(CELL=Cell("gorse_other_1", sites=1)))
    with pytest.raises(ValueError, match="gorse.cells.gorse_inv_1 describes gorse_other_1"):
        cells.read_descriptions()


def test_cell_outside_the_library_has_no_module():
    with pytest.raises(KeyError, match="gorse_nand9_1 is not a gorse cell"):
        cells.module("gorse_nand9_1")


def test_every_description_is_its_module_name():
    assert list(cells.DESCRIPTIONS) == list(cells.NAMES)
    assert all(cell.name == name for name, cell in cells.DESCRIPTIONS.items())
