import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gorse.characterise import liberty
from gorse.cells.description import Cell
from gorse.characterise.liberty import LibertyError, library_text, main

CASES = "tests/cases/characterise"
CELLS = ["gorse_inv_1", "gorse_tap_1", "gorse_fill_8"]


def results():
    with open(f"{CASES}/tt/gorse_inv_1.json") as handle:
        return json.load(handle)


def library(folder=f"{CASES}/tt"):
    return parse_liberty(library_text("tt", folder, CELLS))


def garbled(tmp_path, change):
    data = results()
    change(data)
    (tmp_path / "gorse_inv_1.json").write_text(json.dumps(data))
    return tmp_path


def test_header_declares_units_thresholds_and_corner():
    lib = library()
    assert lib["nom_voltage"] == 3.3 and lib["nom_temperature"] == 25
    assert lib["time_unit"] == "1ns" and lib["leakage_power_unit"] == "1nW"
    for edge in ("rise", "fall"):
        assert lib[f"input_threshold_pct_{edge}"] == 50
        assert lib[f"slew_lower_threshold_pct_{edge}"] == 20
        assert lib[f"slew_upper_threshold_pct_{edge}"] == 80
    conditions = lib.get_groups("operating_conditions")[0]
    assert conditions["voltage"] == 3.3 and conditions["temperature"] == 25


def test_tables_read_back_as_written():
    data = results()["arcs"][0]
    cell = library().get_groups("cell", "gorse_inv_1")[0]
    output = cell.get_groups("pin", "Y")[0]
    timing = output.get_groups("timing")[0]
    assert timing["timing_sense"] == "negative_unate"
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert timing.get_groups(key)[0].get_array("values").tolist() == data[key]
    power = output.get_groups("internal_power")[0]
    assert power.get_groups("rise_power")[0].get_array("values").tolist() == data["rise_energy_pj"]
    assert power.get_groups("fall_power")[0].get_array("values").tolist() == data["fall_energy_pj"]


def test_capacitance_is_the_larger_edge():
    pin = library().get_groups("cell", "gorse_inv_1")[0].get_groups("pin", "A")[0]
    assert pin["capacitance"] == 0.0061 and pin["fall_capacitance"] == 0.0058


def test_leakage_is_given_per_state_and_as_their_mean():
    cell = library().get_groups("cell", "gorse_inv_1")[0]
    states = {group["when"]: group["value"] for group in cell.get_groups("leakage_power")}
    assert states == {"!A": 0.41, "A": 0.27}
    assert cell["cell_leakage_power"] == pytest.approx(0.34)


def test_physical_cells_have_area_only():
    cell = library().get_groups("cell", "gorse_fill_8")[0]
    assert cell["area"] == pytest.approx(29.0304)
    assert not cell.get_groups("pin")


def test_missing_results_fail(tmp_path):
    with pytest.raises(LibertyError, match="no results"):
        library_text("tt", tmp_path, CELLS)


def test_unknown_corner_fails():
    with pytest.raises(LibertyError, match="nokit"):
        library_text("nokit", f"{CASES}/tt", CELLS)


def test_garbled_json_fails(tmp_path):
    shutil.copy(f"{CASES}/tt/gorse_inv_1.json", tmp_path)
    path = tmp_path / "gorse_inv_1.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(LibertyError, match="not JSON"):
        library_text("tt", tmp_path, CELLS)


@pytest.mark.parametrize("change, message", [
    (lambda d: d["arcs"][0]["cell_rise"].pop(), "not 5 by 5"),
    (lambda d: d["arcs"][0]["cell_fall"][2].__setitem__(1, float("nan")), "not a finite number"),
    (lambda d: d["arcs"][0].__setitem__("sense", "positive_unate"), "the function says negative_unate"),
    (lambda d: d["arcs"][0].pop("rise_energy_pj"), "no rise_energy_pj"),
    (lambda d: d["leakage_nw"].pop(), "not every settled state"),
    (lambda d: d["pins"].clear(), "no capacitance"),
    (lambda d: d.__setitem__("vdd", 3.0), "differs from corner"),
    (lambda d: d.__setitem__("corner", "ss"), "holds gorse_inv_1 at ss"),
])
def test_bad_results_fail(tmp_path, change, message):
    with pytest.raises(LibertyError, match=message):
        library_text("tt", garbled(tmp_path, change), CELLS)


def test_power_template_names_the_transition_axis_for_power():
    template = library().get_groups("power_lut_template")[0]
    assert template["variable_1"] == "input_transition_time"
    assert library().get_groups("lu_table_template")[0]["variable_1"] == "input_net_transition"


def run(tmp_path, text, cells=("gorse_inv_1",)):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "gorse_inv_1.json").write_text(text)
    with pytest.raises(SystemExit) as caught:
        main(["--corner", "tt", "--results", str(tmp_path), "--out", str(tmp_path / "lib"), "--cells", *cells])
    message = caught.value.code
    assert isinstance(message, str) and "\n" not in message
    assert message.startswith("gorse.characterise.liberty: ") and message.endswith("; no Liberty written")
    assert not (tmp_path / "lib").exists()
    return message


def test_results_that_are_not_an_object_fail(tmp_path):
    message = run(tmp_path, "[]")
    assert f"{tmp_path / 'tt' / 'gorse_inv_1.json'} holds a list, not an object of results" in message


@pytest.mark.parametrize("key", ["index_transition_ns", "index_load_pf"])
def test_results_without_an_index_fail(tmp_path, key):
    data = results()
    del data[key]
    message = run(tmp_path, json.dumps(data))
    assert f"{tmp_path / 'tt' / 'gorse_inv_1.json'}: no {key}" in message


def test_unknown_cell_fails(tmp_path):
    message = run(tmp_path, json.dumps(results()), cells=["gorse_inv_1", "nokit_inv_1"])
    assert "nokit_inv_1 is not a cell of the library" in message


@pytest.mark.parametrize("change, message", [
    (lambda d: d.__setitem__("index_load_pf", "0.002 0.007"), "index_load_pf is a string, not a list of at least two numbers"),
    (lambda d: d.__setitem__("index_load_pf", [0.002]), "index_load_pf is a list, not a list of at least two numbers"),
    (lambda d: d["index_transition_ns"].__setitem__(2, "0.3"), "index_transition_ns is a list, not a list of at least two"),
    (lambda d: d["index_transition_ns"].__setitem__(2, 0.1), "index_transition_ns [0.03, 0.1, 0.1, 0.8, 2.0] does not increase"),
    (lambda d: d.__setitem__("vdd", "3.3"), "vdd is '3.3', not a number"),
    (lambda d: d.__setitem__("temp", None), "temp is None, not a number"),
    (lambda d: d.__setitem__("pins", []), "pins is a list, not an object"),
    (lambda d: d["pins"].__setitem__("A", 0.006), "pins.A.rise_capacitance_pf is None, not a finite number"),
    (lambda d: d["pins"]["A"].__setitem__("fall_capacitance_pf", "6f"), "pins.A.fall_capacitance_pf is '6f'"),
    (lambda d: d.__setitem__("leakage_nw", {}), "leakage_nw is an object, not a list"),
    (lambda d: d["leakage_nw"].__setitem__(0, 0.41), "leakage_nw[0] is 0.41, not an object"),
    (lambda d: d["leakage_nw"][0].__setitem__("state", ["A"]), "leakage_nw[0].state is ['A'], not pin levels"),
    (lambda d: d["leakage_nw"][1]["state"].__setitem__("A", 2), "leakage_nw[1].state is {'A': 2}, not pin levels"),
    (lambda d: d["leakage_nw"][1]["state"].__setitem__("A", True), "leakage_nw[1].state is {'A': True}, not pin levels"),
    (lambda d: d["leakage_nw"][0].__setitem__("value", "0.41"), "leakage_nw[0].value is '0.41', not a finite number"),
    (lambda d: d["leakage_nw"].append(d["leakage_nw"][0]), "not every settled state once"),
    (lambda d: d.__setitem__("arcs", {}), "arcs is an object, not a list"),
    (lambda d: d["arcs"].__setitem__(0, "A Y"), "arcs[0] is a string, not an object"),
    (lambda d: d["arcs"][0].__setitem__("related", 1), "arcs[0].related is 1, not a name"),
    (lambda d: d["arcs"][0].pop("sense"), "arcs[0].sense is None, not a name"),
    (lambda d: d["arcs"][0].__setitem__("cell_rise", "0.1"), "arc A to Y cell_rise is not 5 by 5"),
    (lambda d: d["arcs"][0]["cell_rise"].__setitem__(3, 0.1), "arc A to Y cell_rise is not 5 by 5"),
    (lambda d: d["arcs"][0]["fall_energy_pj"][4].__setitem__(4, "1e-3"), "arc A to Y fall_energy_pj[4][4] is '1e-3'"),
    (lambda d: d["arcs"][0]["cell_fall"][0].__setitem__(0, None), "arc A to Y cell_fall[0][0] is None"),
])
def test_fields_of_the_wrong_type_fail(tmp_path, change, message):
    path = garbled(tmp_path, change) / "gorse_inv_1.json"
    with pytest.raises(LibertyError) as caught:
        library_text("tt", tmp_path, CELLS)
    assert str(caught.value).startswith(f"{path}") and message in str(caught.value)


# State-holding cell

def c_element(folder=f"{CASES}/tt"):
    library = parse_liberty(library_text("tt", folder, ["gorse_cel2_1"]))
    return library.get_groups("cell", "gorse_cel2_1")[0]


def c_element_results():
    with open(f"{CASES}/tt/gorse_cel2_1.json") as handle:
        return json.load(handle)


def test_c_element_output_follows_its_statetable():
    cell = c_element()
    table = cell.get_groups("statetable")[0]
    assert [str(argument).strip('"') for argument in table.args] == ["A B", "IQ"]
    rows = [row.strip() for row in str(table["table"]).strip('"').replace("\\", "").split(",")]
    assert rows == ["L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"]
    output = cell.get_groups("pin", "Q")[0]
    assert output["internal_node"] == "IQ" and output["state_function"] == "IQ"
    assert output["function"] is None


def test_c_element_leakage_names_the_stored_state():
    whens = {str(group["when"]).strip('"') for group in c_element().get_groups("leakage_power")}
    assert whens == {"!A&!B&!Q", "!A&B&!Q", "A&!B&!Q", "!A&B&Q", "A&!B&Q", "A&B&Q"}


def test_c_element_arcs_are_positive_unate_from_both_inputs():
    timings = c_element().get_groups("pin", "Q")[0].get_groups("timing")
    assert sorted(str(timing["related_pin"]).strip('"') for timing in timings) == ["A", "B"]
    assert {str(timing["timing_sense"]) for timing in timings} == {"positive_unate"}


@pytest.mark.parametrize("drop", ["!A&B&Q", "A&!B&!Q"])
def test_c_element_without_a_held_state_fails(tmp_path, drop):
    data = c_element_results()
    data["leakage_nw"] = [entry for entry in data["leakage_nw"]
                          if "&".join(name if value else f"!{name}" for name, value in entry["state"].items()) != drop]
    assert len(data["leakage_nw"]) == 5
    (tmp_path / "gorse_cel2_1.json").write_text(json.dumps(data))
    with pytest.raises(LibertyError, match="not every settled state"):
        library_text("tt", tmp_path, ["gorse_cel2_1"])


# Flip-flop cells

FLIP_FLOP = Cell("gorse_dfrq_1", sites=30, inputs=("D", "CLK", "RESET_B"), outputs={"Q": "IQ"},
                 flip_flop={"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"})


@pytest.fixture
def flip_flop(monkeypatch):
    monkeypatch.setitem(liberty.DESCRIPTIONS, "gorse_dfrq_1", FLIP_FLOP)


def flip_flop_results():
    with open(f"{CASES}/tt/gorse_dfrq_1.json") as handle:
        return json.load(handle)


def flip_flop_cell(folder=f"{CASES}/tt"):
    return parse_liberty(library_text("tt", folder, ["gorse_dfrq_1"])).get_groups("cell", "gorse_dfrq_1")[0]


def test_flip_flop_has_an_ff_group_with_its_clear(flip_flop):
    group = flip_flop_cell().get_groups("ff")[0]
    assert [str(argument) for argument in group.args] == ["IQ", "IQN"]
    assert (group["next_state"], group["clocked_on"], group["clear"]) == ("D", "CLK", "!RESET_B")


def test_flip_flop_constraints_sit_on_their_pins(flip_flop):
    cell = flip_flop_cell()
    found = {(pin.args[0], str(timing["timing_type"])) for pin in cell.get_groups("pin") for timing in pin.get_groups("timing")}
    assert found == {("D", "setup_rising"), ("D", "hold_rising"), ("RESET_B", "recovery_rising"),
                     ("RESET_B", "removal_rising"), ("Q", "rising_edge"), ("Q", "clear")}
    data = flip_flop_results()
    setup = next(timing for timing in cell.get_groups("pin", "D")[0].get_groups("timing")
                 if str(timing["timing_type"]) == "setup_rising")
    assert setup.get_groups("rise_constraint")[0].get_array("values").tolist() == data["constraints"][0]["rise_constraint"]


def test_flip_flop_clear_arc_has_falling_tables_only(flip_flop):
    output = flip_flop_cell().get_groups("pin", "Q")[0]
    clear = next(timing for timing in output.get_groups("timing") if str(timing["timing_type"]) == "clear")
    assert clear.get_groups("cell_fall") and clear.get_groups("fall_transition")
    assert not clear.get_groups("cell_rise") and not clear.get_groups("rise_transition")


def test_flip_flop_pulse_widths_are_pin_attributes(flip_flop):
    cell = flip_flop_cell()
    data = flip_flop_results()["pulse_widths_ns"]
    clock = cell.get_groups("pin", "CLK")[0]
    assert clock["clock"] == "true"
    assert clock["min_pulse_width_high"] == pytest.approx(data["CLK"]["high"])
    assert cell.get_groups("pin", "RESET_B")[0]["min_pulse_width_low"] == pytest.approx(data["RESET_B"]["low"])


@pytest.mark.parametrize("change, message", [
    (lambda d: d["constraints"][0].pop("rise_constraint") and d["constraints"][0].pop("fall_constraint"), "has no table"),
    (lambda d: d["constraints"][1]["rise_constraint"].pop(), "is not 3 by 3"),
    (lambda d: d["constraints"][2].__setitem__("type", "setup_falling"), "not a constraint of a known type"),
    (lambda d: d["pulse_widths_ns"]["CLK"].__setitem__("high", 0), "not a positive number"),
    (lambda d: d["pulse_widths_ns"]["CLK"].__setitem__("middle", 0.2), "not an object of high and low widths"),
    (lambda d: d["clock_energy_pj"].pop("fall"), "not an object of rise and fall tables"),
    (lambda d: d["arcs"][1].pop("fall_transition"), "has no fall_transition"),
    (lambda d: d.pop("constraint_index_ns"), "no constraint_index_ns"),
    (lambda d: d["leakage_nw"].pop(), "not every settled state"),
])
def test_garbled_flip_flop_results_fail(flip_flop, tmp_path, change, message):
    data = flip_flop_results()
    change(data)
    (tmp_path / "gorse_dfrq_1.json").write_text(json.dumps(data))
    with pytest.raises(LibertyError, match=message):
        library_text("tt", tmp_path, ["gorse_dfrq_1"])


# TMR flip-flop, tied resets

RESETS = ("RESET_B0", "RESET_B1", "RESET_B2")


def tmr_cell():
    return parse_liberty(library_text("tt", f"{CASES}/tt", ["gorse_tmrdfrq_1"])).get_groups("cell", "gorse_tmrdfrq_1")[0]


def test_tmr_clear_is_the_majority_of_its_resets():
    group = tmr_cell().get_groups("ff")[0]
    assert group["clear"] == "(!RESET_B0&!RESET_B1)|(!RESET_B0&!RESET_B2)|(!RESET_B1&!RESET_B2)"


def test_every_tmr_reset_has_its_arc_checks_and_width():
    cell = tmr_cell()
    output = cell.get_groups("pin", "Q")[0]
    clears = sorted(str(timing["related_pin"]).strip('"') for timing in output.get_groups("timing")
                    if str(timing["timing_type"]) == "clear")
    assert clears == list(RESETS)
    for name in RESETS:
        pin = cell.get_groups("pin", name)[0]
        assert sorted(str(timing["timing_type"]) for timing in pin.get_groups("timing")) == ["recovery_rising",
                                                                                          "removal_rising"]
        assert pin["min_pulse_width_low"] > 0 and pin["capacitance"] > 0


def test_tmr_resets_share_one_measurement_and_keep_their_own_capacitance():
    data = json.loads(open(f"{CASES}/tt/gorse_tmrdfrq_1.json").read())
    clears = [arc for arc in data["arcs"] if arc["type"] == "clear"]
    assert [arc["related"] for arc in clears] == list(RESETS)
    assert clears[0]["cell_fall"] == clears[1]["cell_fall"] == clears[2]["cell_fall"]
    assert len({data["pins"][name]["rise_capacitance_pf"] for name in RESETS}) == 3


def test_clock_alone_carries_the_clock_energy(flip_flop):
    cell = flip_flop_cell()
    energy = flip_flop_results()["clock_energy_pj"]
    clock = cell.get_groups("pin", "CLK")[0].get_groups("internal_power")
    assert len(clock) == 1
    assert clock[0].get_groups("rise_power")[0].get_array("values").tolist()[0][0] == energy["rise"][2][0]
    for name in ("D", "RESET_B"):
        assert not cell.get_groups("pin", name)[0].get_groups("internal_power")


# OpenSTA read-back

def opensta_reads(path, tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("the OpenSTA read-back needs sta on PATH")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    said = (done.stdout + done.stderr).strip()
    return done.returncode == 0 and not re.search(r"^(Error|Warning)", said, re.M), said


def test_written_liberty_of_every_cell_reads_in_opensta(tmp_path):
    path = tmp_path / "gorse_tt.lib"
    path.write_text(library_text("tt", f"{CASES}/tt"))
    read, said = opensta_reads(path, tmp_path)
    assert read, said


def test_table_with_a_trailing_comma_is_refused_by_opensta(tmp_path):
    path = tmp_path / "gorse_tt.lib"
    path.write_text(re.sub(r'" \\$', '", \\\\', library_text("tt", f"{CASES}/tt", CELLS), flags=re.M))
    read, said = opensta_reads(path, tmp_path)
    assert not read and "syntax error" in said


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_built_liberty_reads_in_opensta(corner, tmp_path):
    path = Path(f"build/lib/gorse_{corner}.lib")
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make characterise first")
    read, said = opensta_reads(path.resolve(), tmp_path)
    assert read, said


def test_no_cell_names_are_refused(capsys):
    with pytest.raises(SystemExit) as raised:
        main(["--corner", "tt", "--results", CASES, "--cells"])
    assert "expected at least one argument" in str(raised.value)
    with pytest.raises(LibertyError, match="no cell with outputs"):
        library_text("tt", f"{CASES}/tt", [])
