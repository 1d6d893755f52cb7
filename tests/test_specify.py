import json

import pytest
from liberty.parser import parse_liberty

from gorse.characterise.liberty import library_text
from gorse.characterise.specify import SpecifyError, delays, with_specify

CASES = "tests/cases/characterise"
MODEL = "cells/gorse_inv_1/gorse_inv_1.v"


def library():
    return parse_liberty(library_text("tt", f"{CASES}/tt", ["gorse_inv_1", "gorse_tap_1"]))


def test_delays_are_the_middle_entry_of_each_edge():
    with open(f"{CASES}/tt/gorse_inv_1.json") as handle:
        arc = json.load(handle)["arcs"][0]
    (related, pin, rise, fall, transition, load), = delays(library())["gorse_inv_1"]
    assert (related, pin) == ("A", "Y")
    assert (rise, fall) == (arc["cell_rise"][2][2], arc["cell_fall"][2][2])
    assert rise != fall
    assert (transition, load) == (0.3, 0.02)


def test_block_is_replaced_not_repeated():
    with open(MODEL) as handle:
        original = with_specify(handle.read(), "gorse_inv_1", [], "lib/gorse_tt.lib")
    assert "specify" not in original
    arcs = delays(library())["gorse_inv_1"]
    once = with_specify(original, "gorse_inv_1", arcs, "lib/gorse_tt.lib")
    twice = with_specify(once, "gorse_inv_1", arcs, "lib/gorse_tt.lib")
    assert once == twice
    assert "(A => Y) = (0.1600, 0.1250);" in once
    assert with_specify(once, "gorse_inv_1", [], "lib/gorse_tt.lib") == original


def test_model_without_endmodule_fails():
    with pytest.raises(SpecifyError, match="endmodule"):
        with_specify("module gorse_inv_1 (A, Y);\n", "gorse_inv_1", [], "lib/gorse_tt.lib")


def test_missing_table_fails():
    text = library_text("tt", f"{CASES}/tt", ["gorse_inv_1"])
    start = text.index("        cell_fall")
    end = text.index("        rise_transition")
    with pytest.raises(SpecifyError, match="0 cell_fall"):
        delays(parse_liberty(text[:start] + text[end:]))
