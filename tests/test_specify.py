import json
import re
import shutil

import pytest
from liberty.parser import parse_liberty

from gorse.characterise.liberty import library_text
from gorse.characterise.specify import SpecifyError, delays, main, with_specify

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


def test_model_of_another_cell_fails():
    with open(MODEL) as handle:
        text = handle.read()
    with pytest.raises(SpecifyError, match="defines module gorse_inv_1, not gorse_maj3_1"):
        with_specify(text, "gorse_maj3_1", [], "lib/gorse_tt.lib")


def test_model_without_endmodule_fails():
    with pytest.raises(SpecifyError, match="endmodule"):
        with_specify("module gorse_inv_1 (A, Y);\n", "gorse_inv_1", [], "lib/gorse_tt.lib")


def test_missing_table_fails():
    text = library_text("tt", f"{CASES}/tt", ["gorse_inv_1"])
    start = text.index("        cell_fall")
    end = text.index("        rise_transition")
    with pytest.raises(SpecifyError, match="0 cell_fall"):
        delays(parse_liberty(text[:start] + text[end:]))


# The command

def run(tmp_path, cells, models=("gorse_inv_1", "gorse_maj3_1"), text=None):
    lib = tmp_path / "gorse_tt.lib"
    lib.write_text(text if text is not None else library_text("tt", f"{CASES}/tt", ["gorse_inv_1", "gorse_maj3_1"]))
    for cell in models:
        (tmp_path / "models" / cell).mkdir(parents=True)
        shutil.copy(f"cells/{cell}/{cell}.v", tmp_path / "models" / cell)
    out = tmp_path / "out"
    return main(["--lib", str(lib), "--models", str(tmp_path / "models"), "--out", str(out), *cells]), out


def failed(tmp_path, cells, **options):
    with pytest.raises(SystemExit) as caught:
        run(tmp_path, cells, **options)
    message = caught.value.code
    assert isinstance(message, str) and "\n" not in message
    assert message.startswith("gorse.characterise.specify: ")
    return message, tmp_path / "out"


def test_every_model_is_written(tmp_path):
    code, out = run(tmp_path, ["gorse_inv_1", "gorse_maj3_1"])
    assert code == 0
    assert "(A => Y) = (0.1600, 0.1250);" in (out / "gorse_inv_1.v").read_text()
    with open(f"{CASES}/tt/gorse_maj3_1.json") as handle:
        arc = json.load(handle)["arcs"][2]
    text = (out / "gorse_maj3_1.v").read_text()
    assert "module gorse_maj3_1 " in text
    assert f"(C => X) = ({arc['cell_rise'][2][2]:.4f}, {arc['cell_fall'][2][2]:.4f});" in text


@pytest.mark.parametrize("cells", [["gorse_inv_1", "gorse_maj3_1"], ["gorse_maj3_1", "gorse_inv_1"]])
def test_missing_model_fails(tmp_path, cells):
    message, out = failed(tmp_path, cells, models=["gorse_inv_1"])
    assert f"cannot read the model {tmp_path / 'models' / 'gorse_maj3_1' / 'gorse_maj3_1.v'}" in message
    assert not (out / "gorse_maj3_1.v").exists()
    assert not (out / "gorse_inv_1.v").exists()


def test_failed_run_leaves_no_older_model(tmp_path):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "gorse_maj3_1.v").write_text("module gorse_maj3_1 (A, B, C, X);\nendmodule\n")
    failed(tmp_path, ["gorse_maj3_1"], models=[])
    assert not (tmp_path / "out" / "gorse_maj3_1.v").exists()


def test_cell_missing_from_the_library_fails(tmp_path):
    message, _ = failed(tmp_path, ["gorse_inv_1", "nokit_inv_1"])
    assert "nokit_inv_1 is not in" in message


def test_missing_library_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read .*nokit.lib"):
        main(["--lib", str(tmp_path / "nokit.lib"), "--out", str(tmp_path / "out"), "gorse_inv_1"])


@pytest.mark.parametrize("change, problem", [
    (lambda text: text[:len(text) // 2], "does not parse"),
    (lambda text: text.replace('index_1 ("0.03, 0.1, 0.3, 0.8, 2");', 'index_1 ("0.03, 0.1");'),
     r"index_1 has no number at \[0\]\[2\]"),
    (lambda text: text.replace('related_pin : "A";', "", 1), "without related_pin"),
])
def test_garbled_library_fails(tmp_path, change, problem):
    text = change(library_text("tt", f"{CASES}/tt", ["gorse_inv_1", "gorse_maj3_1"]))
    message, out = failed(tmp_path, ["gorse_inv_1"], text=text)
    assert "gorse_tt.lib" in message and re.search(problem, message)
    assert not out.exists()


# A clear written over tied pins

def tmr_library(clear=None):
    text = library_text("tt", f"{CASES}/tt", ["gorse_tmrdfrq_1"])
    if clear is not None:
        start = text.index("clear : ") + len("clear : ")
        text = text[:start] + f'"{clear}"' + text[text.index(";", start):]
    return parse_liberty(text)


def test_each_tied_reset_clears_on_its_falling_edge():
    paths = [(related, pin) for related, pin, *_ in delays(tmr_library())["gorse_tmrdfrq_1"]]
    assert paths == [("posedge CLK", "(Q +: D)")] + [(f"negedge RESET_B{k}", f"(Q +: RESET_B{k})") for k in range(3)]


def test_clear_that_is_not_unate_in_its_pin_fails():
    with pytest.raises(SpecifyError, match="is not unate in RESET_B0"):
        delays(tmr_library("RESET_B0^RESET_B1"))
