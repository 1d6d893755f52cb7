import json
import os
import shutil
from pathlib import Path

import pytest

from gorse.characterise import grid, measure, simulate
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
def test_fall_just_past_and_just_short_of_a_threshold(share):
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

def test_crossings_on_a_hand_made_ramp():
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


# Failures name cell, arc and corner, and leave no table behind

def failed_run(tmp_path, capsys, netlist=None, cells=("gorse_inv_1",)):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    if netlist is not None:
        (netlists / "gorse_inv_1.spice").write_text(netlist)
    out = tmp_path / "out"
    (out / "tt").mkdir(parents=True)
    stale = out / "tt" / "gorse_inv_1.json"
    stale.write_text("{}")
    code = main(["--corner", "tt", "--cells", *cells, "--jobs", "2",
                 "--out", str(out), "--netlists", str(netlists)])
    assert code != 0
    assert not list((out / "tt").glob("*.json*"))
    return capsys.readouterr().err


def test_missing_netlist(tmp_path, capsys):
    error = failed_run(tmp_path, capsys)
    assert "gorse_inv_1, arc A->Y, corner tt" in error and "no netlist" in error


def test_garbled_netlist(tmp_path, capsys, kit):
    error = failed_run(tmp_path, capsys, (CASES / "garbled.spice").read_text())
    assert "gorse_inv_1, arc A->Y, corner tt: ngspice exited with code 1" in error


def test_unknown_model(tmp_path, capsys, kit):
    netlist = ".subckt gorse_inv_1 A Y VDD VSS\nX0 Y A VDD VDD sg13_hv_pmos_x w=1.7u l=0.4u\n" \
              "X1 Y A VSS VSS sg13_hv_nmos w=0.9u l=0.45u\n.ends gorse_inv_1\n"
    error = failed_run(tmp_path, capsys, netlist)
    assert "gorse_inv_1, arc A->Y, corner tt" in error and "unknown subckt" in error


def test_output_that_never_switches(tmp_path, capsys, kit):
    netlist = ".subckt gorse_inv_1 A Y VDD VSS\nR0 Y VSS 1k\nC0 A VSS 1f\n.ends gorse_inv_1\n"
    error = failed_run(tmp_path, capsys, netlist)
    assert "gorse_inv_1, arc A->Y, corner tt" in error and "no fall through" in error


def test_one_failed_cell_keeps_every_table_back(tmp_path, capsys, inverter):
    error = failed_run(tmp_path, capsys, NETLIST.read_text(), cells=("gorse_inv_1", "gorse_maj3_1"))
    assert "gorse_maj3_1" in error and "no netlist" in error


def inverter_job():
    corner = simulate.read_corners()["tt"]
    return simulate.jobs("gorse_inv_1", corner)[0]


def test_error_line_with_exit_code_zero(tmp_path, kit):
    (tmp_path / ".spiceinit").write_text("osdi 'missing.osdi'\n")
    (tmp_path / "deck.sp").write_text("* missing model library\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(simulate.CharacteriseError, match="gorse_inv_1, arc A->Y, corner tt: ngspice reported"):
        simulate.ngspice(inverter_job(), tmp_path)


@pytest.mark.parametrize("text, problem", [
    ("", "is empty"),
    ("time v(a)\n", "at least"),
    ("time v(a)\n0 0\n1e-9 nan\n", "line 3 does not parse"),
    ("time v(a)\n0 0\n1e-9\n", "line 3 does not parse"),
    ("time v(b)\n0 0\n", r"no column v\(a\)"),
])
def test_results_file_is_checked(tmp_path, text, problem):
    path = tmp_path / "point_0_0.txt"
    path.write_text(text)
    with pytest.raises(simulate.CharacteriseError, match=problem) as caught:
        simulate.read_columns(inverter_job(), path, ["time", "v(a)"])
    assert str(caught.value).startswith("gorse_inv_1, arc A->Y, corner tt:")


# The inverter end to end

def test_inverter_at_tt(tmp_path, inverter):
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
