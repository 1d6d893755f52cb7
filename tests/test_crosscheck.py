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

# Values that each deck's .meas lines print
MEASURED = {
    "inv_delay.sp": ("fall_delay", "rise_delay", "fall_slew", "rise_slew"),
    "inv_capacitance.sp": ("rise_charge", "fall_charge"),
    "dff_clock.sp": ("rise_delay", "supply_charge", "q_end"),
    "dff_pulse.sp": ("q_end",),
    "tmr_constraint.sp": ("q_end",),
    "tmr_pulse.sp": ("q_end",),
}
TROUBLE = re.compile(r"\berror\b|\bfatal\b|aborted|timestep too small", re.I)


def results(path=RESULTS, netlist=NETLIST):
    if not path.is_file() or not netlist.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} and {netlist.relative_to(ROOT)} come from 'make characterise'")
    return json.loads(path.read_text())


def measure(deck, folder, slew, load, netlist=NETLIST, runs=None):
    """.meas values of each run of a plain deck, {run: {name: value}}, from one ngspice process.

    Each run sets its own parameters (`runs`, {run: {parameter: text}}) and then simulates the deck afresh.
    """
    runs = runs or {"single": {}}
    shutil.copy(netlist, folder)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / CORNER.kit / "libs.tech/ngspice/.spiceinit", folder)
    shutil.copy(CASES / deck, folder)

    # Parameters of the first run, which every later run alters
    first = "".join(f" {name}={value}" for name, value in next(iter(runs.values())).items())
    (folder / "point.sp").write_text(f".param vdd={VDD} ramp={grid.ramp_ns(slew):.6g}n load={load:.6g}p{first}\n")

    # One thread, and each run between markers. Without the quit, batch mode would run the deck's .tran once
    # more after the control block.
    control = [".control", "set num_threads=1"]
    for index, (run, parameters) in enumerate(runs.items()):
        control += [f"echo start {run}"]
        if index:
            control += [f"alterparam {name}={value}" for name, value in parameters.items()] + ["reset"]
        control += ["run", f"echo end {run}"]
    (folder / "runs.sp").write_text("\n".join(control + ["quit", ".endc", ""]))

    environment = {**os.environ, "PDK": CORNER.kit, "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    trouble = [line for line in (done.stdout + done.stderr).splitlines() if TROUBLE.search(line)]
    assert not trouble, f"{deck}: {trouble[0]}"

    found, current = {}, None
    for line in done.stdout.splitlines():
        marker = re.fullmatch(r"(start|end) (\w+)", line.strip())
        if marker:
            current = marker[2] if marker[1] == "start" else None
            found.setdefault(marker[2], {})
            continue
        value = re.match(r"(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if current and value:
            found[current][value[1]] = float(value[2])

    names = MEASURED[deck]
    for run in runs:
        missing = [name for name in names if name not in found.get(run, {})]
        assert not missing, f"{deck}, run {run}: no value for {missing}\n{done.stdout[-2000:]}"
    return {run: {name: found[run][name] for name in names} for run in runs}


def close(ours, second, relative=0.03):
    return abs(ours - second) <= relative * abs(second)


# Runs of one deck

def test_misspelt_run_parameter_fails(tmp_path):
    # ngspice only complains about the name and runs again with the values before it
    data = results()
    slew, load = data["index_transition_ns"][0], data["index_load_pf"][0]
    with pytest.raises(AssertionError, match="parameter 'slope' not found"):
        measure("inv_capacitance.sp", tmp_path, slew, load, runs={"first": {}, "second": {"slope": "1n"}})


# Inverter delay, slew and capacitance

def test_delay_and_slew_match_a_plain_deck(tmp_path):
    data = results()
    slew, load = data["index_transition_ns"][TRANSITION], data["index_load_pf"][LOAD]
    arc = data["arcs"][0]
    second = measure("inv_delay.sp", tmp_path, slew, load)["single"]
    pairs = [("cell_rise", "rise_delay"), ("cell_fall", "fall_delay"),
             ("rise_transition", "rise_slew"), ("fall_transition", "fall_slew")]
    for table, name in pairs:
        assert close(arc[table][TRANSITION][LOAD], second[name] * 1e9), (table, arc[table][TRANSITION][LOAD], second[name])

    # Swapped edges must fail
    assert not close(arc["cell_rise"][TRANSITION][LOAD], second["fall_delay"] * 1e9)


def test_input_capacitance_matches_a_plain_deck(tmp_path):
    data = results()
    slew, load = data["index_transition_ns"][0], data["index_load_pf"][0]
    second = measure("inv_capacitance.sp", tmp_path, slew, load)["single"]
    pin = data["pins"]["A"]
    assert close(pin["rise_capacitance_pf"], -second["rise_charge"] / VDD * 1e12, 0.05)
    assert close(pin["fall_capacitance_pf"], second["fall_charge"] / VDD * 1e12, 0.05)


# Flip-flop energy and widths

def test_flip_flop_clock_to_q_and_energy_match_a_plain_deck(tmp_path):
    data = results(FLOP_RESULTS, FLOP_NETLIST)
    slew, load = data["index_transition_ns"][2], data["index_load_pf"][1]
    arc = next(arc for arc in data["arcs"] if arc["type"] == "rising_edge")
    second = measure("dff_clock.sp", tmp_path, slew, load, FLOP_NETLIST)["single"]
    assert second["q_end"] > 0.9 * VDD
    assert close(arc["cell_rise"][2][1], second["rise_delay"] * 1e9)

    # Supply energy less the load's
    energy = -VDD * second["supply_charge"] * 1e12 - load * VDD ** 2
    assert close(arc["rise_energy_pj"][2][1], energy, 0.1), (arc["rise_energy_pj"][2][1], energy)


PULSE_CELLS = {"gorse_dfrq_1": (FLOP_RESULTS, FLOP_NETLIST, "dff_pulse.sp"),
               "gorse_tmrdfrq_1": (TMR_RESULTS, TMR_NETLIST, "tmr_pulse.sp")}
PULSE_CASES = [(level, stored, share) for level in ("high", "low") for stored in (1, 0) for share in (1.0, 0.5)]


@pytest.fixture(scope="module")
def pulse_levels(tmp_path_factory):
    """Width and the level Q ends at after a CLK pulse of a share of the tabled width that should store a
    value, {(cell, level, stored, share): (ns, volts)}, from one ngspice process for each cell."""
    levels = {}
    for cell, (path, netlist, deck) in PULSE_CELLS.items():
        tabled = results(path, netlist)["pulse_widths_ns"]["CLK"]
        widths = [tabled[level] * share for level, _, share in PULSE_CASES]
        runs = {f"case{index}": {"high": int(level == "high"), "stored": stored, "width": f"{width:.6g}n"}
                for index, ((level, stored, _), width) in enumerate(zip(PULSE_CASES, widths))}
        folder = tmp_path_factory.mktemp(cell)
        found = measure(deck, folder, WIDTH_TRANSITION_NS, CONSTRAINT_LOAD_PF, netlist, runs)
        for index, (case, width) in enumerate(zip(PULSE_CASES, widths)):
            levels[(cell, *case)] = width, found[f"case{index}"]["q_end"]
    return levels


@pytest.mark.parametrize("level, stored, share", PULSE_CASES)
@pytest.mark.parametrize("cell", list(PULSE_CELLS))
def test_tabled_clock_pulse_width_stores_either_value_and_half_of_it_does_not(pulse_levels, cell, level, stored,
                                                                             share):
    width, q_end = pulse_levels[cell, level, stored, share]
    target = stored if share == 1.0 else 1 - stored
    assert abs(q_end - target * VDD) <= 0.1 * VDD, (width, q_end)


# TMR constraints

# The deck reads Q at 7 ns, 2 ns after this edge
CLOCK_NS = 5.0
SHORT_STEPS = 3
CONSTRAINTS = [
    ("setup_rising", "D", "rise_constraint"),
    ("hold_rising", "D", "fall_constraint"),
    ("recovery_rising", "RESET_B0", "rise_constraint"),
    ("removal_rising", "RESET_B0", "rise_constraint"),
]


def constraint_run(data, kind, pin, table, short):
    """Separation under test, and the deck parameters that time reset release and D's edge against the clock."""
    entry = next(entry for entry in data["constraints"] if entry["type"] == kind and entry["pin"] == pin)
    step = bisection_step_ns(kind.removesuffix("_rising"))
    value = entry[table][1][1] - (SHORT_STEPS * step if short else 0.0)
    release, d_from, d_at = {
        "setup_rising": (1.0, 0, CLOCK_NS - value),
        "hold_rising": (1.0, 1, CLOCK_NS + value),
        "recovery_rising": (CLOCK_NS - value, 0, 2.0),
        "removal_rising": (CLOCK_NS + value, 0, 2.0),
    }[kind]
    parameters = {"release": f"{release:.6g}n", "d_from": d_from, "d_at": f"{d_at:.6g}n", "clock": f"{CLOCK_NS}n"}
    return value, parameters


@pytest.fixture(scope="module")
def tmr_constraint_levels(tmp_path_factory):
    """Separation and the level Q ends at, {(kind, pin, table, short): (ns, volts)}, from one ngspice process."""
    data = results(TMR_RESULTS, TMR_NETLIST)
    cases = [(*constraint, short) for constraint in CONSTRAINTS for short in (False, True)]
    values, runs = {}, {}
    for index, case in enumerate(cases):
        values[case], runs[f"case{index}"] = constraint_run(data, *case)
    slew = data["constraint_index_ns"][1]
    folder = tmp_path_factory.mktemp("tmr_constraint")
    found = measure("tmr_constraint.sp", folder, slew, CONSTRAINT_LOAD_PF, TMR_NETLIST, runs)
    return {case: (values[case], found[f"case{index}"]["q_end"]) for index, case in enumerate(cases)}


@pytest.mark.parametrize("short", [False, True])
@pytest.mark.parametrize("kind, pin, table", CONSTRAINTS)
def test_tmr_constraint_holds_at_its_value_and_fails_three_steps_short(tmr_constraint_levels, kind, pin, table,
                                                                        short):
    value, q_end = tmr_constraint_levels[kind, pin, table, short]
    captured = q_end > 0.9 * VDD
    assert captured or q_end < 0.1 * VDD, (kind, value, q_end)
    expected = {"setup_rising": True, "hold_rising": True, "recovery_rising": True, "removal_rising": False}[kind]
    assert captured == (expected != short), (kind, value, q_end)
