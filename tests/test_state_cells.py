import os
import shutil
from pathlib import Path

import pytest

from gorse.characterise.corners import read_corners
from gorse.characterise import runner, simulate
from gorse.cells.description import Cell
from gorse.characterise.cells import Step, arcs, leakage_states, path, power_up, stored_after
from gorse.characterise.liberty import statetable

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"

C_ELEMENT = Cell("gorse_cel2_1", sites=12, inputs=("A", "B"), outputs={"Q": "IQ"}, state={"IQ": "(A&B)|(IQ&(A|B))"})


def edges(walk):
    return [f"{step.pin}{'+' if step.rises else '-'}{'*' if step.measured else ''}" for step in walk]


# Arc walks

def test_c_element_walks_through_each_side_state():
    found = {arc.related: arc for arc in arcs(C_ELEMENT)}
    assert edges(found["A"].walk) == ["B+", "A+*", "B-", "A-*"]
    assert edges(found["B"].walk) == ["A+", "B+*", "A-", "B-*"]
    assert found["A"].side_states == ({"B": 1}, {"B": 0})
    assert all(arc.sense == "positive_unate" for arc in found.values())


def test_measured_edges_move_the_output_both_ways():
    for arc in arcs(C_ELEMENT):
        measured = [step for step in arc.walk if step.measured]
        assert [(step.rises, step.output_rises) for step in measured] == [(True, True), (False, False)]


def test_set_up_edges_hold_the_output():
    for arc in arcs(C_ELEMENT):
        held = [step for step in arc.walk if not step.measured]
        assert [step.stored for step in held] == [0, 1]


def test_inverting_state_cell_is_negative_unate():
    cell = Cell("inverted", sites=1, inputs=("A", "B"), outputs={"QN": "!IQ"}, state={"IQ": "(A&B)|(IQ&(A|B))"})
    assert {arc.sense for arc in arcs(cell)} == {"negative_unate"}


def test_combinational_cell_has_no_walk():
    cell = Cell("nand", sites=1, inputs=("A", "B"), outputs={"Y": "!(A&B)"})
    assert all(not arc.walk for arc in arcs(cell))


# Settling and power-up

def test_c_element_has_six_settled_states():
    found = {tuple(state[pin] for pin in ("A", "B", "Q")) for state in leakage_states(C_ELEMENT)}
    assert found == {(0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)}


def test_node_that_toggles_never_settles():
    cell = Cell("toggle", sites=1, inputs=("A",), outputs={"Q": "IQ"}, state={"IQ": "!IQ"})
    with pytest.raises(ValueError, match="does not settle"):
        stored_after(cell, {"A": 0}, 0)


def test_power_up_needs_the_inputs_to_set_the_node():
    cell = Cell("holder", sites=1, inputs=("A",), outputs={"Q": "IQ"}, state={"IQ": "IQ|A"})
    with pytest.raises(ValueError, match="leaves IQ unknown"):
        power_up(cell)


def test_unreachable_state_fails():
    # IQ is set by A and never cleared, so IQ = 0 with A = 1 cannot be reached
    cell = Cell("set_only", sites=1, inputs=("A", "B"), outputs={"Q": "IQ"}, state={"IQ": "A|(IQ&B)"})
    with pytest.raises(ValueError, match="no input sequence reaches"):
        path(cell, power_up(cell), ({"A": 1, "B": 0}, 0))


def test_two_internal_nodes_are_refused():
    cell = Cell("two", sites=1, inputs=("A",), outputs={"Q": "IQ"}, state={"IQ": "A", "IQ2": "A"})
    with pytest.raises(ValueError, match="2 internal nodes"):
        arcs(cell)


# Liberty statetables

def test_c_element_statetable_holds_on_unequal_inputs():
    assert statetable(C_ELEMENT) == [
        '    statetable ("A B", "IQ") {',
        '      table : "L L : - : L, \\',
        "               L H : - : N, \\",
        "               H L : - : N, \\",
        '               H H : - : H";',
        "    }",
    ]


def test_statetable_writes_both_rows_of_an_inverting_state():
    cell = Cell("toggler", sites=1, inputs=("A",), outputs={"Q": "IQ"}, state={"IQ": "A^IQ"})
    assert statetable(cell)[2:4] == ["               H : L : H, \\", '               H : H : L";']


# Simulation guards

def test_walk_with_two_rises_of_one_output_is_refused(tmp_path):
    corner = read_corners()["tt"]
    rise = Step("A", True, {"A": 1, "B": 1}, 1, True, True)
    job = simulate.Job("gorse_cel2_1", corner, "A", "Q", walk=(rise, rise))
    with pytest.raises(runner.CharacteriseError, match="two output edges of one direction"):
        simulate.arc(job, tmp_path, tmp_path)


def source_points(deck, pin):
    """Time and volts of each corner of one input's first pwl source in a deck."""
    line = next(line for line in deck.splitlines() if line.startswith(f"Vpin_{pin} "))
    return [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]


def test_walk_deck_moves_each_input_in_the_order_of_the_walk(monkeypatch):
    monkeypatch.setitem(simulate.DESCRIPTIONS, "gorse_cel2_1", C_ELEMENT)
    corner = read_corners()["tt"]
    arc = next(arc for arc in arcs(C_ELEMENT) if arc.related == "A")
    job = simulate.Job("gorse_cel2_1", corner, "A", "Q", walk=arc.walk)
    deck = simulate.walk_deck(job, ["A", "B", "Q", "VDD", "VSS"], corner.vdd)
    timing = simulate.WalkTiming.of(simulate.grid.TRANSITIONS_NS[0], simulate.grid.LOADS_PF[0], 4)
    first, second, third, fourth = timing.starts
    ramp = timing.ramp

    # Walk B+, A+, B-, A-
    assert source_points(deck, "B") == pytest.approx([0, 0, first, 0, first + ramp, 3.3, third, 3.3, third + ramp, 0])
    assert source_points(deck, "A") == pytest.approx([0, 0, second, 0, second + ramp, 3.3, fourth, 3.3, fourth + ramp, 0])


def test_leakage_adds_the_core_seconds_of_each_deck(tmp_path, monkeypatch):
    monkeypatch.setitem(simulate.DESCRIPTIONS, "gorse_cel2_1", C_ELEMENT)
    spent = iter([1.25, 2.5])

    def prepare(job, netlists, out):
        folder = out / job.name
        folder.mkdir(parents=True)
        return folder, ["A", "B", "Q", "VDD", "VSS"]

    # Stub ngspice holding Q
    def ngspice(job, folder, deck, log):
        text = (folder / deck).read_text()
        level = text.split(".nodeset v(Q)=")[1].split()[0]
        for name in text.split("wrdata ")[1:]:
            (folder / name.split()[0]).write_text(f"i(Vrail_VDD) v(Q)\n-1e-12 {level}\n")
        return next(spent)

    monkeypatch.setattr(runner, "prepare", prepare)
    monkeypatch.setattr(runner, "ngspice", ngspice)
    result = simulate.leakage(simulate.Job("gorse_cel2_1", read_corners()["tt"]), tmp_path, tmp_path / "out")
    assert result["processes"] == 2 and result["core_seconds"] == 3.75


@pytest.fixture
def kit():
    if not os.environ.get("PDK_ROOT") or not shutil.which("ngspice"):
        pytest.fail("these tests need ngspice on PATH and PDK_ROOT")


def test_leakage_of_a_cell_that_cannot_hold_fails(kit, tmp_path, monkeypatch):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copy(CASES / "cel2_no_keeper.spice", netlists / "gorse_cel2_1.spice")
    monkeypatch.setitem(simulate.DESCRIPTIONS, "gorse_cel2_1", C_ELEMENT)
    job = simulate.Job("gorse_cel2_1", read_corners()["tt"])
    with pytest.raises(runner.CharacteriseError, match="does not hold the state"):
        simulate.run(job, netlists, tmp_path / "out")


def test_leakage_of_the_c_element_schematic_holds_every_state(kit, tmp_path, monkeypatch):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copy(ROOT / "cells" / "gorse_cel2_1" / "gorse_cel2_1.spice", netlists / "gorse_cel2_1.spice")
    monkeypatch.setitem(simulate.DESCRIPTIONS, "gorse_cel2_1", C_ELEMENT)
    job = simulate.Job("gorse_cel2_1", read_corners()["tt"])
    result = simulate.run(job, netlists, tmp_path / "out")
    assert len(result["leakage_nw"]) == 6
    assert result["processes"] == 2
    assert all(entry["value"] > 0 for entry in result["leakage_nw"])
