import json
import os
import re
import shutil
from pathlib import Path

import pytest

from gorse.characterise.corners import read_corners
from gorse.characterise import grid, measure, netlist, runner, simulate
from gorse.characterise.__main__ import main
from gorse.characterise.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "gorse_inv_1.spice"
VDD = 3.3
MILLIVOLT = 1e-3


@pytest.fixture
def kit():
    if not os.environ.get("PDK_ROOT") or not shutil.which("ngspice"):
        pytest.fail("these tests need ngspice on PATH and PDK_ROOT")


@pytest.fixture
def inverter(kit):
    if not NETLIST.is_file():
        pytest.fail("build/extracted/gorse_inv_1.spice comes from signoff extract (make characterise)")


def edge(peak, falling=False):
    """A 1 ns straight edge from one rail to `peak`, held there for another nanosecond."""
    time = [0.0, 1e-9, 2e-9]
    if falling:
        return time, [VDD, peak, peak]
    return time, [0.0, peak, peak]


# Crossings near the thresholds

@pytest.mark.parametrize("share", [measure.SLEW_LOW, measure.DELAY_LEVEL, measure.SLEW_HIGH])
def test_rise_just_past_a_threshold_measures(share):
    level = share * VDD
    time, value = edge(level + MILLIVOLT)
    moment = measure.crossing(time, value, level, "rise")
    assert moment == pytest.approx(1e-9 * level / (level + MILLIVOLT))


@pytest.mark.parametrize("share", [measure.SLEW_LOW, measure.DELAY_LEVEL, measure.SLEW_HIGH])
def test_rise_just_short_of_a_threshold_fails(share):
    time, value = edge(share * VDD - MILLIVOLT)
    with pytest.raises(MeasureError, match="no rise"):
        measure.crossing(time, value, share * VDD, "rise")


@pytest.mark.parametrize("share", [measure.SLEW_LOW, measure.DELAY_LEVEL, measure.SLEW_HIGH])
def test_fall_measures_just_past_a_threshold_and_fails_just_short(share):
    level = share * VDD
    time, value = edge(level - MILLIVOLT, falling=True)
    assert measure.crossing(time, value, level, "fall") < 1e-9
    time, value = edge(level + MILLIVOLT, falling=True)
    with pytest.raises(MeasureError, match="no fall"):
        measure.crossing(time, value, level, "fall")


def test_slew_needs_the_upper_threshold():
    time, value = edge(measure.SLEW_HIGH * VDD + MILLIVOLT)
    assert measure.slew(time, value, VDD, "rise") > 0
    time, value = edge(measure.SLEW_HIGH * VDD - MILLIVOLT)
    with pytest.raises(MeasureError):
        measure.slew(time, value, VDD, "rise")


def test_delay_needs_the_output_to_pass_half_supply():
    time, source = edge(VDD)
    _, target = edge(measure.DELAY_LEVEL * VDD - MILLIVOLT, falling=True)
    assert measure.delay(time, source, target, VDD, "rise", "fall") == pytest.approx(0.5e-9, rel=1e-3)
    _, target = edge(measure.DELAY_LEVEL * VDD + MILLIVOLT, falling=True)
    with pytest.raises(MeasureError, match="no fall"):
        measure.delay(time, source, target, VDD, "rise", "fall")


# Interpolation by hand

def test_crossings_match_a_hand_made_ramp():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 0.5, 2.5, 3.3]
    assert measure.crossing(time, value, 1.65, "rise") == pytest.approx(1.575)
    assert measure.slew(time, value, VDD, "rise") == pytest.approx(2.175 - 1.08)
    with pytest.raises(MeasureError, match="after 2"):
        measure.crossing(time, value, 1.65, "rise", after=2.0)


def test_falling_slew_is_positive():
    time = [0.0, 1.0, 2.0]
    value = [3.3, 3.3, 0.0]
    assert measure.slew(time, value, VDD, "fall") == pytest.approx(0.6)


def test_integral_interpolates_its_ends():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 1.0, 1.0, 0.0]
    assert measure.integral(time, value, 0.0, 3.0) == pytest.approx(2.0)
    assert measure.integral(time, value, 0.5, 2.5) == pytest.approx(0.375 + 1.0 + 0.375)
    with pytest.raises(MeasureError):
        measure.integral(time, value, 1.0, 4.0)


# Worst over side states

def test_worst_takes_each_entry_from_either_state():
    first = [[1.0, 5.0], [3.0, 2.0]]
    second = [[2.0, 4.0], [3.0, 6.0]]
    expected = [[2.0, 5.0], [3.0, 6.0]]
    assert measure.worst([first, second]) == expected
    assert measure.worst([second, first]) == expected


def test_worst_of_one_state_is_itself():
    assert measure.worst([[[1.0, -2.0]]]) == [[1.0, -2.0]]


# Leakage off the energy

def test_leakage_comes_off_each_energy_over_its_window():
    # 500 nW over 2 ns is 1 fJ
    found = measure.less_leakage([[0.010, 0.020]], [[2.0, 4.0]], 500.0)
    assert found == [[pytest.approx(0.009), pytest.approx(0.018)]]


def test_leakage_over_windows_of_another_shape_fails():
    with pytest.raises(MeasureError, match="shape"):
        measure.less_leakage([[0.010, 0.020]], [[2.0]], 500.0)


# Failed runs

def failed_run(tmp_path, capsys, netlists=None, cells=("gorse_inv_1",)):
    folder = tmp_path / "netlists"
    folder.mkdir()
    for name, text in (netlists or {}).items():
        (folder / f"{name}.spice").write_text(text)
    out = tmp_path / "out"
    (out / "tt").mkdir(parents=True)
    for name in cells:
        (out / "tt" / f"{name}.json").write_text("{}")
    code = main(["--corner", "tt", "--cells", *cells, "--jobs", "2",
                 "--out", str(out), "--netlists", str(folder)])
    assert code != 0
    assert not list((out / "tt").glob("*.json*"))
    return capsys.readouterr().err


def case(name):
    return (CASES / "characterise" / f"{name}.spice").read_text()


def test_missing_netlist_fails(tmp_path, capsys):
    error = failed_run(tmp_path, capsys)
    assert error.count("\n") == 1
    assert "no netlist at" in error and "gorse_inv_1.spice" in error


def test_garbled_netlist_fails(tmp_path, capsys, kit):
    error = failed_run(tmp_path, capsys, {"gorse_inv_1": case("garbled")})
    assert "gorse_inv_1, arc A->Y, corner tt: ngspice exited with code 1" in error and ".ends" in error


def test_unknown_model_fails(tmp_path, kit):
    # The netlist check refuses this netlist, so ngspice is reached through the job itself
    (tmp_path / "gorse_inv_1.spice").write_text(case("wrong_model"))
    with pytest.raises(runner.CharacteriseError, match="unknown subckt") as caught:
        simulate.run(inverter_job(), tmp_path, tmp_path / "out")
    assert str(caught.value).startswith("gorse_inv_1, arc A->Y, corner tt: ngspice exited with code 1")


def test_output_that_never_switches_fails(tmp_path, capsys, kit):
    error = failed_run(tmp_path, capsys, {"gorse_inv_1": case("stuck_output")})
    assert "gorse_inv_1, arc A->Y, corner tt" in error and "no fall through" in error


def test_one_failed_cell_keeps_every_table_back(tmp_path, capsys, inverter):
    # gorse_maj3_1 passes the netlist check but ngspice finds no .ends
    garbled = (NETLIST.parent / "gorse_maj3_1.spice").read_text().replace(".ends gorse_maj3_1", "")
    error = failed_run(tmp_path, capsys, {"gorse_inv_1": NETLIST.read_text(), "gorse_maj3_1": garbled},
                       cells=("gorse_inv_1", "gorse_maj3_1"))
    assert "gorse_maj3_1" in error and ".ends" in error


# Netlists extraction did not write

@pytest.fixture
def extracted():
    if not NETLIST.is_file():
        pytest.fail("build/extracted/gorse_inv_1.spice comes from signoff extract (make characterise)")
    return NETLIST.read_text()


def test_cut_short_netlist_is_refused(tmp_path, capsys):
    error = failed_run(tmp_path, capsys, {"gorse_inv_1": case("cut_short")})
    assert error.count("\n") == 1
    assert "gorse_inv_1.spice line 4: X1 lacks w, l, ps" in error


@pytest.mark.parametrize("name, problem", [
    ("cut_short", "line 4: X1 lacks w, l, ps"),
    ("dropped_device", "no sg13_hv_nmos of l=0.45u, cells/gorse_inv_1/gorse_inv_1.spice has w=0.9u"),
    ("wrong_model", "line 3: X0 is of model sg13_hv_pmos_x, not sg13_hv_nmos or sg13_hv_pmos"),
    ("missing_parameter", "line 3: X0 lacks pd"),
    ("wire_cut_short", "line 7: Cw2 has 5.3613, not a wire capacitance"),
])
def test_netlist_cases_are_refused(name, problem):
    path = CASES / "characterise" / f"{name}.spice"
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.check("gorse_inv_1", path)
    assert str(caught.value).startswith(f"{path}") and problem in str(caught.value)
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("cell", ["gorse_inv_1", "gorse_maj3_1", "gorse_dfrq_1", "gorse_tmrdfrq_1"])
def test_extracted_netlists_pass(cell, extracted):
    netlist.check(cell, NETLIST.parent / f"{cell}.spice")


def test_fingers_add_up_to_the_drawn_device():
    netlist.check("gorse_inv_1", CASES / "characterise" / "fingers.spice")


def changed(tmp_path, text, old, new):
    assert old in text
    path = tmp_path / "gorse_inv_1.spice"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("width", ["0.9009u", "0.8991u"])
def test_width_just_inside_the_tolerance_passes(tmp_path, extracted, width):
    netlist.check("gorse_inv_1", changed(tmp_path, extracted, "w=0.9u", f"w={width}"))


@pytest.mark.parametrize("width, total", [("0.9011u", "0.9011u"), ("0.8989u", "0.8989u")])
def test_width_just_past_the_tolerance_fails(tmp_path, extracted, width, total):
    with pytest.raises(netlist.NetlistError, match=f"line 4: sg13_hv_nmos of l=0.45u adds up to w={total}"):
        netlist.check("gorse_inv_1", changed(tmp_path, extracted, "w=0.9u", f"w={width}"))


@pytest.mark.parametrize("old, new, problem", [
    ("l=0.45u", "l=0.4u", "line 4: sg13_hv_nmos of l=0.4u adds up to w=0.9u, cells/gorse_inv_1/gorse_inv_1.spice has none"),
    ("X1 Y A VSS VSS", "X1 Y A VSS", "line 4: X1 has 3 terminals, not 4"),
    ("l=0.45u", "l=0.45x", "line 4: X1 has l=0.45x, which is not a number"),
    ("w=0.9u", "w=0.9u m=2", "line 4: X1 has parameter m"),
    ("w=0.9u", "w=0.9u w=0.9u", "line 4: X1 gives w twice"),
    ("w=0.9u", "w=0", "line 4: X1 has w=0, outside"),
    ("w=0.9u", "w=0.9", "line 4: X1 has w=0.9, outside 0 to 0.0001"),
    ("as=0.306p", "as=0.3", "line 4: X1 has as=0.3, outside 0 to 1e-10"),
    ("as=0.306p", "as=100.1p", "line 4: X1 has as=1.001e-10, outside 0 to 1e-10"),
    ("pd=2.48u", "pd=-2.48u", "line 4: X1 has pd=-2.48e-06, outside"),
    ("pre_layout=0\nCw0", "pre_layout=0\nR9 A Y 1k\nCw0", "line 5: R9 is neither a transistor"),
    ("Cw5 VSS Y 2.2499e-16", "Cw5 VSS 2.2499e-16", "Cw5 has 2 fields"),
    (".ends", ".include other.spice\n.ends", ".include is not a line that extraction writes"),
])
def test_edited_netlist_is_refused(tmp_path, extracted, old, new, problem):
    with pytest.raises(netlist.NetlistError, match=re.escape(problem)):
        netlist.check("gorse_inv_1", changed(tmp_path, extracted, old, new))


def test_largest_area_passes(tmp_path, extracted):
    netlist.check("gorse_inv_1", changed(tmp_path, extracted, "as=0.306p", "as=100p"))


def test_extra_device_is_refused(tmp_path, extracted):
    device = "X1 Y A VSS VSS sg13_hv_nmos ad=0.306p pd=2.48u as=0.306p ps=2.48u w=0.9u l=0.45u pre_layout=0"
    path = changed(tmp_path, extracted, device, f"{device}\n{device.replace('X1', 'X2')}")
    with pytest.raises(netlist.NetlistError, match=r"lines 4, 5: sg13_hv_nmos of l=0.45u adds up to w=1.8u, .* has w=0.9u"):
        netlist.check("gorse_inv_1", path)


# Schematics with subcircuits

HIERARCHY = CASES / "characterise" / "hierarchy"


def test_subcircuits_of_the_schematic_add_up():
    netlist.check("pair_1", HIERARCHY / "pair_1.spice", schematics=HIERARCHY)


@pytest.mark.parametrize("old, new, problem", [
    ("Xsecond mid Y VDD VSS pair_1_half\n", "", "sg13_hv_nmos of l=0.45u adds up to w=1.8u, "),
    ("Xsecond mid Y VDD VSS pair_1_half", "Xsecond mid Y VDD VSS pair_1_half m=2", "Xsecond gives parameters to pair_1_half"),
    ("XMP1 Y A VDD VDD", "Xloop A Y VDD VSS pair_1_half\nXMP1 Y A VDD VDD", "Xloop places pair_1_half inside itself"),
    (".subckt pair_1 A Y", ".subckt other A Y", "has no .subckt pair_1"),
])
def test_schematic_hierarchy_faults_fail(tmp_path, old, new, problem):
    text = (HIERARCHY / "pair_1" / "pair_1.spice").read_text()
    assert old in text
    (tmp_path / "pair_1").mkdir()
    (tmp_path / "pair_1" / "pair_1.spice").write_text(text.replace(old, new, 1))
    with pytest.raises(netlist.NetlistError, match=re.escape(problem)):
        netlist.check("pair_1", HIERARCHY / "pair_1.spice", schematics=tmp_path)


def test_missing_schematic_fails(tmp_path, extracted):
    with pytest.raises(netlist.NetlistError, match="no schematic at"):
        netlist.check("gorse_inv_1", NETLIST, schematics=tmp_path)


def test_spice_numbers_are_read_with_their_scale_suffixes():
    assert netlist.quantity("0.578p") == pytest.approx(0.578e-12)
    assert netlist.quantity("2.4163e-16") == pytest.approx(2.4163e-16)
    assert netlist.quantity("1Meg") == pytest.approx(1e6)
    assert netlist.quantity("0.3") == 0.3
    assert netlist.quantity("0.4um") is None and netlist.quantity("") is None


# Command-line arguments

@pytest.mark.parametrize("arguments, problem", [
    (["--cells", "nokit_inv_1"], "nokit_inv_1 is not a cell of the library"),
    (["--cells", "gorse_inv_1", "--jobs", "0"], "--jobs 0 must be at least 1"),
    (["--cells", "gorse_inv_1", "--netlists", "missing"], "no netlists folder at"),
    (["--cells", "gorse_tap_1", "gorse_fill_1"], "no cell with outputs among gorse_tap_1, gorse_fill_1"),
    (["--cells"], "expected at least one argument"),
])
def test_bad_arguments_fail_with_one_line(tmp_path, capsys, arguments, problem):
    if "--netlists" in arguments:
        arguments[-1] = str(tmp_path / "missing")
    try:
        code = main(["--corner", "tt", "--out", str(tmp_path / "out"), *arguments])
        message = capsys.readouterr().err
    except SystemExit as error:
        code, message = 1 if isinstance(error.code, str) else error.code, f"{error.code}\n"
    assert code != 0
    assert message.count("\n") == 1 and message.startswith("gorse.characterise: ") and problem in message
    assert not list((tmp_path / "out").glob("**/*.json"))


def inverter_job():
    corner = read_corners()["tt"]
    return simulate.jobs("gorse_inv_1", corner)[0]


def test_error_line_fails_despite_exit_code_zero(tmp_path, kit):
    (tmp_path / ".spiceinit").write_text("osdi 'missing.osdi'\n")
    (tmp_path / "deck.sp").write_text("* missing model library\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(runner.CharacteriseError, match="gorse_inv_1, arc A->Y, corner tt: ngspice reported"):
        runner.ngspice(inverter_job(), tmp_path)


@pytest.mark.parametrize("text, problem", [
    ("", "is empty"),
    ("time v(a)\n", "at least"),
    ("time v(a)\n0 0\n1e-9 nan\n", "line 3 does not parse"),
    ("time v(a)\n0 0\n1e-9\n", "line 3 does not parse"),
    ("time v(b)\n0 0\n", r"no column v\(a\)"),
])
def test_garbled_results_file_fails(tmp_path, text, problem):
    path = tmp_path / "point_0_0.txt"
    path.write_text(text)
    with pytest.raises(runner.CharacteriseError, match=problem) as caught:
        runner.read_columns(inverter_job(), path, ["time", "v(a)"])
    assert str(caught.value).startswith("gorse_inv_1, arc A->Y, corner tt:")


# Applied ramp against the index

def test_applied_ramp_has_the_indexed_slew(tmp_path, inverter):
    job = inverter_job()
    simulate.run(job, NETLIST.parent, tmp_path)
    folder = tmp_path / "tt" / "gorse_inv_1" / job.name
    for row, transition in enumerate(grid.TRANSITIONS_NS):
        for column in range(len(grid.LOADS_PF)):
            waves = runner.read_columns(job, folder / f"point_{row}_{column}.txt", ["time", "v(A)"])
            time, ramp = waves["time"], waves["v(A)"]
            rise = measure.slew(time, ramp, job.corner.vdd, "rise")
            settled = measure.crossing(time, ramp, measure.SLEW_HIGH * job.corner.vdd, "rise")
            fall = measure.slew(time, ramp, job.corner.vdd, "fall", settled)
            for edge_name, slew in (("rise", rise), ("fall", fall)):
                assert slew * 1e9 == pytest.approx(transition, rel=0.01), \
                    f"point_{row}_{column}: input {edge_name} slew {slew * 1e9:.4g} ns, index {transition} ns"


# Inverter end to end

def test_inverter_is_characterised_at_tt(tmp_path, inverter):
    out = tmp_path / "out"
    assert main(["--corner", "tt", "--cells", "gorse_inv_1", "gorse_fill_1", "--jobs", "2",
                 "--out", str(out), "--netlists", str(NETLIST.parent)]) == 0
    assert sorted(path.name for path in (out / "tt").glob("*.json")) == ["gorse_inv_1.json"]
    data = json.loads((out / "tt" / "gorse_inv_1.json").read_text())

    assert (data["cell"], data["corner"], data["process"], data["vdd"], data["temp"]) == \
        ("gorse_inv_1", "tt", "tt", 3.3, 25)
    assert data["index_transition_ns"] == list(grid.TRANSITIONS_NS)
    assert data["index_load_pf"] == list(grid.LOADS_PF)
    assert data["runs"] == {"transients": 25, "ngspice_processes": 2}
    assert data["core_seconds"] > 0
    assert [entry["state"] for entry in data["leakage_nw"]] == [{"A": 0}, {"A": 1}]
    assert all(entry["value"] > 0 for entry in data["leakage_nw"])

    for edge_name in ("rise", "fall"):
        assert 0.002 < data["pins"]["A"][f"{edge_name}_capacitance_pf"] < 0.01

    (arc,) = data["arcs"]
    assert (arc["related"], arc["pin"], arc["sense"]) == ("A", "Y", "negative_unate")
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy_pj", "fall_energy_pj"):
        assert len(arc[key]) == 5 and all(len(row) == 5 for row in arc[key])
    for key in ("cell_rise", "rise_transition", "fall_transition"):
        for row in arc[key]:
            assert row == sorted(row), f"{key} does not grow with load"
    assert 0.05 < arc["cell_rise"][1][2] < 0.25 and 0.05 < arc["cell_fall"][1][2] < 0.25
