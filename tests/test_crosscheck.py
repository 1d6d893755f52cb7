import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gorse.characterise import grid
from gorse.characterise.corners import read_corners
from gorse.characterise.sequential import CONSTRAINT_LOAD_PF, WIDTH_TRANSITION_NS, bisection_step_ns

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/crosscheck"
RESULTS = ROOT / "build/characterise/tt/gorse_inv_1.json"
NETLIST = ROOT / "build/extracted/gorse_inv_1.spice"
FLOP_RESULTS = ROOT / "build/characterise/tt/gorse_dfrq_1.json"
FLOP_NETLIST = ROOT / "build/extracted/gorse_dfrq_1.spice"
TMR_RESULTS = ROOT / "build/characterise/tt/gorse_tmrdfrq_1.json"
TMR_NETLIST = ROOT / "build/extracted/gorse_tmrdfrq_1.spice"
CORNER = read_corners()["tt"]
VDD = CORNER.vdd

# Grid point off sign-off's corners
TRANSITION, LOAD = 3, 1


def results(path=RESULTS, netlist=NETLIST):
    if not path.is_file() or not netlist.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} and {netlist.relative_to(ROOT)} come from 'make characterise'")
    return json.loads(path.read_text())


def measure(deck, folder, slew, load, netlist=NETLIST, extra=""):
    shutil.copy(netlist, folder)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / CORNER.kit / "libs.tech/ngspice/.spiceinit", folder)
    (folder / "point.sp").write_text(f".param vdd={VDD} ramp={grid.ramp_ns(slew):.6g}n load={load:.6g}p {extra}\n")
    shutil.copy(CASES / deck, folder)
    environment = {**os.environ, "PDK": CORNER.kit, "OMP_NUM_THREADS": "1"}
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M))
    names = {"inv_delay.sp": ("fall_delay", "rise_delay", "fall_slew", "rise_slew"),
             "inv_capacitance.sp": ("rise_charge", "fall_charge"),
             "dff_clock.sp": ("rise_delay", "supply_charge", "q_end"),
             "dff_width.sp": ("q_end",),
             "tmr_constraint.sp": ("q_end",),
             "tmr_width.sp": ("q_end",)}[deck]
    missing = [name for name in names if name not in found]
    assert not missing, f"{deck}: no value for {missing}\n{run.stdout[-2000:]}"
    return {name: float(found[name]) for name in names}


def close(ours, second, relative=0.03):
    return abs(ours - second) <= relative * abs(second)


# Inverter delay, slew and capacitance

def test_delay_and_slew_match_a_plain_deck(tmp_path):
    data = results()
    slew, load = data["index_transition_ns"][TRANSITION], data["index_load_pf"][LOAD]
    arc = data["arcs"][0]
    second = measure("inv_delay.sp", tmp_path, slew, load)
    pairs = [("cell_rise", "rise_delay"), ("cell_fall", "fall_delay"),
             ("rise_transition", "rise_slew"), ("fall_transition", "fall_slew")]
    for table, name in pairs:
        assert close(arc[table][TRANSITION][LOAD], second[name] * 1e9), (table, arc[table][TRANSITION][LOAD], second[name])

    # Swapped edges must fail
    assert not close(arc["cell_rise"][TRANSITION][LOAD], second["fall_delay"] * 1e9)


def test_input_capacitance_matches_a_plain_deck(tmp_path):
    data = results()
    slew, load = data["index_transition_ns"][0], data["index_load_pf"][0]
    second = measure("inv_capacitance.sp", tmp_path, slew, load)
    pin = data["pins"]["A"]
    assert close(pin["rise_capacitance_pf"], -second["rise_charge"] / VDD * 1e12, 0.05)
    assert close(pin["fall_capacitance_pf"], second["fall_charge"] / VDD * 1e12, 0.05)


# Flip-flop energy and widths

def test_flip_flop_clock_to_q_and_energy_match_a_plain_deck(tmp_path):
    data = results(FLOP_RESULTS, FLOP_NETLIST)
    slew, load = data["index_transition_ns"][2], data["index_load_pf"][1]
    arc = next(arc for arc in data["arcs"] if arc["type"] == "rising_edge")
    second = measure("dff_clock.sp", tmp_path, slew, load, FLOP_NETLIST)
    assert second["q_end"] > 0.9 * VDD
    assert close(arc["cell_rise"][2][1], second["rise_delay"] * 1e9)

    # Supply energy less the load's
    energy = -VDD * second["supply_charge"] * 1e12 - load * VDD ** 2
    assert close(arc["rise_energy_pj"][2][1], energy, 0.1), (arc["rise_energy_pj"][2][1], energy)


@pytest.mark.parametrize("share, captured", [(1.0, True), (0.5, False)])
@pytest.mark.parametrize("cell", ["gorse_dfrq_1", "gorse_tmrdfrq_1"])
def test_tabled_clock_pulse_width_captures_and_half_of_it_does_not(tmp_path, cell, share, captured):
    paths, deck = {"gorse_dfrq_1": ((FLOP_RESULTS, FLOP_NETLIST), "dff_width.sp"),
                   "gorse_tmrdfrq_1": ((TMR_RESULTS, TMR_NETLIST), "tmr_width.sp")}[cell]
    data = results(*paths)
    width = data["pulse_widths_ns"]["CLK"]["high"] * share
    second = measure(deck, tmp_path, WIDTH_TRANSITION_NS, CONSTRAINT_LOAD_PF, paths[1], f"width={width:.6g}n")
    assert (second["q_end"] > 0.9 * VDD) == captured, (width, second["q_end"])


# TMR constraints

CLOCK_NS = 5.0
SHORT_STEPS = 3


@pytest.mark.parametrize("short", [False, True])
@pytest.mark.parametrize("kind, pin, table", [
    ("setup_rising", "D", "rise_constraint"),
    ("hold_rising", "D", "fall_constraint"),
    ("recovery_rising", "RESET_B0", "rise_constraint"),
    ("removal_rising", "RESET_B0", "rise_constraint"),
])
def test_tmr_constraint_holds_at_its_value_and_fails_three_steps_short(tmp_path, kind, pin, table, short):
    data = results(TMR_RESULTS, TMR_NETLIST)
    entry = next(entry for entry in data["constraints"] if entry["type"] == kind and entry["pin"] == pin)
    step = bisection_step_ns(kind.removesuffix("_rising"))
    value = entry[table][1][1] - (SHORT_STEPS * step if short else 0.0)

    # Reset release and D's edge
    events = {
        "setup_rising": (1.0, 0, CLOCK_NS - value),
        "hold_rising": (1.0, 1, CLOCK_NS + value),
        "recovery_rising": (CLOCK_NS - value, 0, 2.0),
        "removal_rising": (CLOCK_NS + value, 0, 2.0),
    }[kind]
    release, d_from, d_at = events
    slew = data["constraint_index_ns"][1]
    extra = f"release={release:.6g}n d_from={d_from} d_at={d_at:.6g}n clock={CLOCK_NS}n"
    second = measure("tmr_constraint.sp", tmp_path, slew, CONSTRAINT_LOAD_PF, TMR_NETLIST, extra)
    captured = second["q_end"] > 0.9 * VDD
    assert captured or second["q_end"] < 0.1 * VDD, second
    expected = {"setup_rising": True, "hold_rising": True, "recovery_rising": True, "removal_rising": False}[kind]
    assert captured == (expected != short), (kind, value, second["q_end"])
