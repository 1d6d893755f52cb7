"""ngspice on a cell's extracted netlist, shared by the combinational and sequential procedures."""

import math
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from gorse.cells import DESCRIPTIONS
from gorse.characterise import grid, measure

MODEL_LIBRARY = "cornerMOShv.lib"
ERROR_LINE = re.compile(r"\berror\b|\bfatal\b|aborted|interrupted|timestep too small", re.I)

CONTROL_START = [
    ".control",
    "set num_threads=1",
    "set wr_singlescale",
    "set wr_vecnames",
    "option numdgt=12",
]

# The step follows a guessed output edge of 5 kohm into the load and a tenth of the input ramp, since a slow
# ramp gives a sharp output edge somewhere inside it. After its ramp, each edge has 0.5 ns and four time constants
# of 12 kohm to come within 2 % of its rail, about twice what gorse_maj3_1 needs at ss.
START_NS = 0.1
DRIVE_KOHM = 5.0
RAMP_SHARE = 0.1
STEPS_PER_EDGE = 50
WEAK_KOHM = 12.0
SETTLE_NS = 0.5
SETTLE_CONSTANTS = 4
SETTLED_SHARE = 0.02
STOP_SHARE = 2 ** 0.5 - 1


class CharacteriseError(Exception):
    def __init__(self, cell, arc, corner, reason):
        super().__init__(cell, arc, corner, reason)
        self.cell, self.arc, self.corner, self.reason = cell, arc, corner, reason

    def __str__(self):
        return f"{self.cell}, {self.arc}, corner {self.corner}: {self.reason}"


# Time steps and stop times

def seconds(value_ns):
    """A time in ns as the six digits that a deck gives it, in seconds."""
    return float(f"{value_ns * 1e-9:.6g}")


def output_edge_ns(ramp_ns, load_pf):
    """Guessed length of the output edge that an input ramp drives into a load."""
    return RAMP_SHARE * ramp_ns + DRIVE_KOHM * (load_pf + grid.LOADS_PF[0])


def stop_time(end, step):
    """Stop time of a transient whose last window ends at `end`, both in seconds.

    ngspice gives up a few hundred ulps short of a stop time that lies a whole number of steps
    after a source corner. Stopping an irrational share of a step after the last window, with
    every digit written out, keeps the stop off that lattice.
    """
    return end + STOP_SHARE * step


@dataclass(frozen=True)
class Timing:
    """Input pulse of one grid point in seconds: up at `start`, down at `second`, windows end at `end`."""
    ramp: float
    start: float
    second: float
    end: float
    stop: float
    step: float

    @classmethod
    def of(cls, transition_ns, load_pf):
        ramp = grid.ramp_ns(transition_ns)
        step = output_edge_ns(ramp, load_pf) / STEPS_PER_EDGE
        settle = ramp + SETTLE_NS + SETTLE_CONSTANTS * WEAK_KOHM * load_pf
        second = START_NS + settle
        end = second + settle
        ramp, start, second, end, step = (seconds(value) for value in (ramp, START_NS, second, end, step))
        return cls(ramp, start, second, end, stop_time(end, step), step)


# Run folder

def subcircuit_ports(job, netlist):
    lines = netlist.read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        for more in lines[number + 1:]:
            if not more.startswith("+"):
                break
            words += more[1:].split()
        if words[1] != job.cell:
            raise job.error(f"{netlist.name} defines {words[1]}, not {job.cell}")
        return words[2:]
    raise job.error(f"{netlist.name} has no .subckt line")


def spiceinit(job):
    """The kit's ngspice set-up file, which every run folder needs a copy of."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise job.error("PDK_ROOT is not set")
    path = Path(root) / job.corner.kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise job.error(f"no ngspice set-up at {path}")
    return path


def prepare(job, netlists, out):
    """A fresh run folder for the job, with the netlist and the kit's set-up, so that old results are never read
    as new ones. Returns the folder and the ports."""
    cell = DESCRIPTIONS[job.cell]
    netlist = Path(netlists) / f"{job.cell}.spice"
    if not netlist.is_file():
        raise job.error(f"no netlist at {netlist}; run signoff extract first")
    setup = spiceinit(job)

    ports = subcircuit_ports(job, netlist)
    expected = set(cell.inputs) | set(cell.outputs) | {"VDD", "VSS"}
    if len(ports) != len(expected) or set(ports) != expected:
        raise job.error(f"{netlist.name} has ports {' '.join(ports)}, expected {' '.join(sorted(expected))}")

    folder = Path(out) / job.corner.name / job.cell / job.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(setup, folder / ".spiceinit")
    shutil.copy(netlist, folder / netlist.name)
    return folder, ports


# Deck text

def header(job, ports):
    """Title, models, netlist and rails of a deck, and the line that places the cell."""
    corner = job.corner
    return [
        f"* {job.cell}, {job.arc}, corner {corner.name}",
        f".lib {MODEL_LIBRARY} mos_{corner.process}",
        f".include {job.cell}.spice",
        f".temp {corner.temp}",
        "",
        f"Vrail_VDD VDD 0 {corner.vdd}",
        "Vrail_VSS VSS 0 0",
    ], f"X0 {' '.join(ports)} {job.cell}"


def pwl(corners):
    """Corner points of a piecewise-linear source, each (seconds, volts), as deck text."""
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in corners)


# Batch run

def ngspice(job, folder, deck="deck.sp", log_name="ngspice.log"):
    """Runs the deck in the folder; returns the core-seconds of the ngspice process."""
    environment = dict(os.environ, PDK=job.corner.kit, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_path = Path(folder) / log_name
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise job.error(f"ngspice did not start: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    core_seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = log_path.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0:
        detail = f": {bad[0]}" if bad else ""
        raise job.error(f"ngspice exited with code {result.returncode}{detail} (see {log_path})")
    if bad:
        raise job.error(f"ngspice reported '{bad[0]}' (see {log_path})")
    return core_seconds


def read_columns(job, path, names, least_rows=1):
    """Columns of a wrdata file, by name, after checking its header and every row."""
    path = Path(path)
    if not path.is_file():
        raise job.error(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise job.error(f"{path.name} is empty")
    found = [name.lower() for name in lines[0].split()]
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise job.error(f"{path.name} has no column {missing[0]} (header: {lines[0].strip()})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(found) or not all(math.isfinite(value) for value in row):
            raise job.error(f"{path.name} line {number} does not parse: {line.strip()[:80]!r}")
        rows.append(row)
    if len(rows) < least_rows:
        raise job.error(f"{path.name} holds {len(rows)} rows, expected at least {least_rows}")
    return {name: [row[found.index(key)] for row in rows] for name, key in zip(names, wanted)}


# Edge measurement

def pin_capacitance_pf(waves, pin, rising, begin, end, vdd):
    """Charge that an input's source delivers over one window, in seconds, as a capacitance in pF."""
    charge = -measure.integral(waves["time"], waves[f"i(Vpin_{pin})"], begin, end)
    return (charge if rising else -charge) / vdd * 1e12


def measure_edge(job, waves, vdd, load_pf, rising_input, output_rises, begin, end):
    """Delay, slew, energy and input charge of the output edge that one input edge causes."""
    source = "rise" if rising_input else "fall"
    target = "rise" if output_rises else "fall"

    time, vin, vout = waves["time"], waves[f"v({job.related})"], waves[f"v({job.pin})"]
    delay = measure.delay(time, vin, vout, vdd, source, target, begin)
    slew = measure.slew(time, vout, vdd, target, begin)

    final = measure.value_at(time, vout, min(end, time[-1]))
    rail = vdd if output_rises else 0.0
    if abs(final - rail) > SETTLED_SHARE * vdd:
        raise measure.MeasureError(f"output {target} ends at {final:.4g} V, not within "
                                   f"{SETTLED_SHARE:.0%} of {rail:g} V; the window is too short")

    supply = -vdd * measure.integral(time, waves["i(Vrail_VDD)"], begin, end)
    if output_rises:
        start = measure.value_at(time, vout, begin)
        supply -= load_pf * 1e-12 * vdd * (final - start)
    return target, {
        "delay": delay * 1e9,
        "slew": slew * 1e9,
        "energy": supply * 1e12,
        "window_ns": (end - begin) * 1e9,
        "capacitance": pin_capacitance_pf(waves, job.related, rising_input, begin, end, vdd),
        "input": source,
    }
