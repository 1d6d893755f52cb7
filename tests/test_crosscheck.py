import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/crosscheck"
RESULTS = ROOT / "build/characterise/tt/gorse_inv_1.json"
NETLIST = ROOT / "build/extracted/gorse_inv_1.spice"

# A grid point inside the table, away from the corners where sign-off re-simulates
TRANSITION, LOAD = 3, 1


def results():
    if not RESULTS.is_file() or not NETLIST.is_file():
        pytest.fail(f"{RESULTS.relative_to(ROOT)} and {NETLIST.relative_to(ROOT)} come from 'make characterise'")
    return json.loads(RESULTS.read_text())


def measure(deck, folder, slew, load):
    shutil.copy(NETLIST, folder)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    (folder / "point.sp").write_text(f".param vdd=3.3 ramp={slew / 0.6:.6g}n load={load:.6g}p\n")
    shutil.copy(CASES / deck, folder)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M))
    names = {"inv_delay.sp": ("fall_delay", "rise_delay", "fall_slew", "rise_slew"),
             "inv_capacitance.sp": ("rise_charge", "fall_charge")}[deck]
    missing = [name for name in names if name not in found]
    assert not missing, f"{deck}: no value for {missing}\n{run.stdout[-2000:]}"
    return {name: float(found[name]) for name in names}


def close(ours, second, relative=0.03):
    return abs(ours - second) <= relative * abs(second)


def test_delay_and_slew_against_plain_deck(tmp_path):
    data = results()
    slew, load = data["index_transition_ns"][TRANSITION], data["index_load_pf"][LOAD]
    arc = data["arcs"][0]
    second = measure("inv_delay.sp", tmp_path, slew, load)
    pairs = [("cell_rise", "rise_delay"), ("cell_fall", "fall_delay"),
             ("rise_transition", "rise_slew"), ("fall_transition", "fall_slew")]
    for table, name in pairs:
        assert close(arc[table][TRANSITION][LOAD], second[name] * 1e9), (table, arc[table][TRANSITION][LOAD], second[name])

    # The two edges differ by more than the tolerance, so a swapped rise and fall would fail
    assert not close(arc["cell_rise"][TRANSITION][LOAD], second["fall_delay"] * 1e9)


def test_input_capacitance_against_plain_deck(tmp_path):
    data = results()
    slew, load = data["index_transition_ns"][0], data["index_load_pf"][0]
    second = measure("inv_capacitance.sp", tmp_path, slew, load)
    pin = data["pins"]["A"]
    assert close(pin["rise_capacitance_pf"], -second["rise_charge"] / 3.3 * 1e12, 0.05)
    assert close(pin["fall_capacitance_pf"], second["fall_charge"] / 3.3 * 1e12, 0.05)
