"""ngspice runs on the extracted netlist of one cell at one corner."""

import shutil
from dataclasses import dataclass, field
from pathlib import Path

from gorse.characterise import grid, measure, runner
from gorse.characterise.corners import ROOT, Corner
from gorse.characterise.runner import CONTROL_START, MODEL_LIBRARY
from gorse.characterise.cells import CELLS, arcs, evaluate, leakage_states, output_of, power_up

NETLISTS = ROOT / "build" / "extracted"

# Window timing. The time step follows a guessed output edge, 5 kohm into the load plus a tenth of
# the input ramp, since a slow ramp gives a sharp output edge somewhere inside it. After its ramp,
# each edge has 0.5 ns plus four time constants of 12 kohm to come within 2 % of its rail, about
# twice what gorse_maj3_1 needs at ss. A weaker cell fails the settling check instead.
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


@dataclass(frozen=True)
class Job:
    cell: str
    corner: Corner
    related: str = ""
    pin: str = ""
    side: dict = field(default_factory=dict, hash=False)
    walk: tuple = field(default=(), hash=False)

    @property
    def leakage(self):
        return not self.related

    @property
    def name(self):
        if self.leakage:
            return "leakage"
        if self.walk:
            return f"{self.related}-{self.pin}_walk"
        return "_".join([f"{self.related}-{self.pin}"] + [f"{pin}{value}" for pin, value in self.side.items()])

    @property
    def arc(self):
        if self.leakage:
            return "leakage"
        if self.walk:
            edges = " ".join(f"{step.pin}{'+' if step.rises else '-'}" for step in self.walk)
            return f"arc {self.related}->{self.pin} (walk {edges})"
        levels = " ".join(f"{pin}={value}" for pin, value in self.side.items())
        return f"arc {self.related}->{self.pin}" + (f" ({levels})" if levels else "")

    def error(self, reason):
        return CharacteriseError(self.cell, self.arc, self.corner.name, reason)


def jobs(cell_name, corner):
    cell = CELLS[cell_name]
    found = []
    for arc in arcs(cell):
        if arc.walk:
            found.append(Job(cell_name, corner, arc.related, arc.pin, walk=arc.walk))
        else:
            found += [Job(cell_name, corner, arc.related, arc.pin, side) for side in arc.side_states]
    return found + [Job(cell_name, corner)]


# Netlist and run folder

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


def prepare(job, netlists, folder):
    cell = CELLS[job.cell]
    netlist = Path(netlists) / f"{job.cell}.spice"
    if not netlist.is_file():
        raise job.error(f"no netlist at {netlist}; run signoff extract first")
    try:
        spiceinit = runner.spiceinit(job.corner.kit)
    except runner.SpiceError as error:
        raise job.error(str(error)) from None

    ports = subcircuit_ports(job, netlist)
    expected = set(cell.inputs) | set(cell.outputs) | {"VDD", "VSS"}
    if len(ports) != len(expected) or set(ports) != expected:
        raise job.error(f"{netlist.name} has ports {' '.join(ports)}, expected {' '.join(sorted(expected))}")

    # Old results must not be read as new ones
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    shutil.copy(netlist, folder / netlist.name)
    return ports


def header(job, ports):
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


def ngspice(job, folder, deck="deck.sp", log_name="ngspice.log"):
    """Runs the deck in the folder; returns the core-seconds of the ngspice process."""
    try:
        return runner.run(folder, job.corner.kit, deck, log_name)
    except runner.SpiceError as error:
        raise job.error(str(error)) from None


def read_columns(job, path, names, least_rows=1):
    try:
        return runner.read_columns(path, names, least_rows)
    except runner.SpiceError as error:
        raise job.error(str(error)) from None


# Leakage

def state_value(cell, state):
    """The stored value of a settled state, read from an output that shows the node as it is."""
    pins = [pin for pin, function in cell.outputs.items() if function.strip() == cell.node]
    if not pins:
        raise ValueError(f"{cell.name}: no output shows {cell.node}, so its nodesets cannot be set")
    return state[pins[0]]


def leakage(job, netlists, out):
    cell = CELLS[job.cell]
    folder = Path(out) / job.corner.name / job.cell / job.name
    ports = prepare(job, netlists, folder)
    vdd = job.corner.vdd

    # A state-holding cell is steered into each stored state by nodesets on its outputs and on the inner
    # nodes that its generator names, one deck for each set of nodesets
    groups = {}
    for state in leakage_states(cell):
        held = tuple((pin, state[pin]) for pin in cell.outputs) if cell.state or cell.flip_flop else ()
        inner = tuple((f"x0.{node}", evaluate(function, {**state, cell.node: state_value(cell, state)}))
                      for node, function in cell.nodesets.items())
        groups.setdefault((held, inner), []).append(state)

    values, core_seconds, number = [], 0.0, 0
    for index, ((held, inner), group) in enumerate(groups.items()):
        lines, instance = header(job, ports)
        lines += [f"Vpin_{pin} {pin} 0 0" for pin in cell.inputs]
        lines += [f".nodeset v({node})={vdd * level}" for node, level in held + inner]
        lines += [instance, ""] + CONTROL_START
        probes = " ".join(["i(Vrail_VDD)"] + [f"v({pin})" for pin, _ in held])
        for offset, state in enumerate(group):
            lines += [f"alter Vpin_{pin} = {vdd * state[pin]}" for pin in cell.inputs]
            lines += ["op", f"wrdata state_{number + offset}.txt {probes}", "destroy all"]
        lines += [".endc", ".end", ""]
        deck, log = ("deck.sp", "ngspice.log") if len(groups) == 1 else (f"deck_{index}.sp", f"ngspice_{index}.log")
        (folder / deck).write_text("\n".join(lines))
        core_seconds += ngspice(job, folder, deck, log)

        for state in group:
            path = folder / f"state_{number}.txt"
            names = ["i(Vrail_VDD)"] + [f"v({pin})" for pin, _ in held]
            columns = read_columns(job, path, names)
            for pin, level in held:
                found = columns[f"v({pin})"][-1]
                if abs(found - vdd * level) > SETTLED_SHARE * vdd:
                    raise job.error(f"{path.name}: {pin} settles at {found:.4g} V, not at {vdd * level:g} V, "
                                    f"so the cell does not hold the state {state}")
            values.append({"state": state, "value": -columns["i(Vrail_VDD)"][-1] * vdd * 1e9})
            number += 1
    return {"job": job.name, "leakage_nw": values, "transients": 0, "processes": len(groups),
            "core_seconds": core_seconds}


# Arcs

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
        edge = RAMP_SHARE * ramp + DRIVE_KOHM * (load_pf + grid.LOADS_PF[0])
        step = edge / STEPS_PER_EDGE
        hold = ramp + SETTLE_NS + SETTLE_CONSTANTS * WEAK_KOHM * load_pf
        second = START_NS + hold
        end = second + hold

        ramp, start, second, end, step = (float(f"{value * 1e-9:.6g}") for value in (ramp, START_NS, second, end, step))

        # ngspice gives up a few hundred ulps short of a stop time that lies a whole number of
        # steps after a source corner. Stopping an irrational share of a step after the last
        # window, with every digit written out, keeps the stop off that lattice.
        return cls(ramp, start, second, end, end + STOP_SHARE * step, step)


def arc_deck(job, ports, vdd):
    lines, instance = header(job, ports)
    first = Timing.of(grid.TRANSITIONS_NS[0], grid.LOADS_PF[0])
    lines += [f"Vpin_{job.related} {job.related} 0 pulse(0 {vdd} {first.start} {first.ramp} {first.ramp} 0 1)"]
    lines += [f"Vpin_{pin} {pin} 0 {vdd * value}" for pin, value in job.side.items()]
    lines += [f"Cload {job.pin} 0 {grid.LOADS_PF[0]}p", instance, ""] + CONTROL_START

    probes = f"v({job.related}) v({job.pin}) i(Vpin_{job.related}) i(Vrail_VDD)"
    for row, column, transition, load in grid.points():
        timing = Timing.of(transition, load)
        width = timing.second - timing.start - timing.ramp
        lines += [
            f"alter Cload = {load * 1e-12:.6g}",
            f"alter @Vpin_{job.related}[pulse] = [ 0 {vdd} {timing.start} {timing.ramp} {timing.ramp} {width:.6g} 1 ]",
            f"tran {timing.step} {timing.stop} 0 {timing.step}",
            f"wrdata point_{row}_{column}.txt {probes}",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class WalkTiming:
    """Input edges of one grid point of a walk in seconds: one every hold time from `starts`, windows end at `end`."""
    ramp: float
    starts: tuple
    end: float
    stop: float
    step: float

    @classmethod
    def of(cls, transition_ns, load_pf, count):
        single = Timing.of(transition_ns, load_pf)
        hold = single.second - single.start
        starts = tuple(float(f"{single.start + index * hold:.6g}") for index in range(count))
        end = float(f"{single.start + count * hold:.6g}")
        return cls(single.ramp, starts, end, end + STOP_SHARE * single.step, single.step)


def walk_levels(job):
    """Each input's level at power-up and after every step of the walk."""
    levels, _ = power_up(CELLS[job.cell])
    found = [levels]
    for step in job.walk:
        found.append(step.levels)
    return found


def pwl(pin, levels, timing, vdd):
    """Corner points of one input's source: a straight ramp at each step that moves it."""
    points = [0.0, vdd * levels[0][pin]]
    for index, start in enumerate(timing.starts):
        old, new = levels[index][pin], levels[index + 1][pin]
        if old != new:
            points += [start, vdd * old, float(f"{start + timing.ramp:.6g}"), vdd * new]
    return " ".join(f"{value:.6g}" for value in points)


def walk_deck(job, ports, vdd):
    lines, instance = header(job, ports)
    cell = CELLS[job.cell]
    levels = walk_levels(job)
    moving = [pin for pin in cell.inputs if len({state[pin] for state in levels}) > 1]
    first = WalkTiming.of(grid.TRANSITIONS_NS[0], grid.LOADS_PF[0], len(job.walk))
    lines += [f"Vpin_{pin} {pin} 0 pwl({pwl(pin, levels, first, vdd)})" for pin in moving]
    lines += [f"Vpin_{pin} {pin} 0 {vdd * levels[0][pin]}" for pin in cell.inputs if pin not in moving]
    lines += [f"Cload {job.pin} 0 {grid.LOADS_PF[0]}p", instance, ""] + CONTROL_START

    probes = f"v({job.related}) v({job.pin}) i(Vpin_{job.related}) i(Vrail_VDD)"
    for row, column, transition, load in grid.points():
        timing = WalkTiming.of(transition, load, len(job.walk))
        lines.append(f"alter Cload = {load * 1e-12:.6g}")
        lines += [f"alter @Vpin_{pin}[pwl] = [ {pwl(pin, levels, timing, vdd)} ]" for pin in moving]
        lines += [
            f"tran {timing.step} {timing.stop} 0 {timing.step}",
            f"wrdata point_{row}_{column}.txt {probes}",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def windows(job, transition, load):
    """Stop time and the measured input edges of one grid point: input and output sense, window, state after."""
    cell = CELLS[job.cell]
    if not job.walk:
        timing = Timing.of(transition, load)
        function = cell.outputs[job.pin]
        found = []
        for rising_input, begin, end in ((True, timing.start, timing.second), (False, timing.second, timing.end)):
            after = {**job.side, job.related: int(rising_input)}
            before = {**job.side, job.related: int(not rising_input)}
            found.append((rising_input, evaluate(function, after) > evaluate(function, before), begin, end, after))
        return timing.stop, found

    timing = WalkTiming.of(transition, load, len(job.walk))
    ends = timing.starts[1:] + (timing.end,)
    found = []
    for step, begin, end in zip(job.walk, timing.starts, ends):
        if not step.measured:
            continue
        after = {**step.levels, **{pin: output_of(cell, pin, step.levels, step.stored) for pin in cell.outputs}}
        found.append((step.rises, step.output_rises, begin, end, after))
    return timing.stop, found


def edge(job, waves, vdd, load_pf, rising_input, output_rises, begin, end):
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
    charge = -measure.integral(time, waves[f"i(Vpin_{job.related})"], begin, end)
    return target, {
        "delay": delay * 1e9,
        "slew": slew * 1e9,
        "energy": supply * 1e12,
        "window_ns": (end - begin) * 1e9,
        "capacitance": (charge if rising_input else -charge) / vdd * 1e12,
        "input": source,
    }


def arc(job, netlists, out):
    measured = [step.output_rises for step in job.walk if step.measured]
    if len(measured) != len(set(measured)):
        raise job.error("the walk measures two output edges of one direction, and each table holds one")
    folder = Path(out) / job.corner.name / job.cell / job.name
    ports = prepare(job, netlists, folder)
    vdd = job.corner.vdd
    (folder / "deck.sp").write_text(walk_deck(job, ports, vdd) if job.walk else arc_deck(job, ports, vdd))
    core_seconds = ngspice(job, folder)

    size = (len(grid.TRANSITIONS_NS), len(grid.LOADS_PF))

    def blank():
        return [[None] * size[1] for _ in range(size[0])]

    keys = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy_pj", "fall_energy_pj"]
    tables = {key: blank() for key in keys}
    spans = {"rise": blank(), "fall": blank()}
    after, capacitance = {}, {}
    names = ["time", f"v({job.related})", f"v({job.pin})", f"i(Vpin_{job.related})", "i(Vrail_VDD)"]

    for row, column, transition, load in grid.points():
        stop, edges = windows(job, transition, load)
        path = folder / f"point_{row}_{column}.txt"
        waves = read_columns(job, path, names, least_rows=10)
        if waves["time"][-1] < stop * (1 - 1e-6):
            raise job.error(f"{path.name} ends at {waves['time'][-1]:.4g} s, before {stop:.4g} s")
        where = f"transition {transition} ns, load {load} pF"
        try:
            for rising_input, output_rises, begin, end, state in edges:
                target, found = edge(job, waves, vdd, load, rising_input, output_rises, begin, end)
                tables[f"cell_{target}"][row][column] = found["delay"]
                tables[f"{target}_transition"][row][column] = found["slew"]
                tables[f"{target}_energy_pj"][row][column] = found["energy"]
                spans[target][row][column] = found["window_ns"]
                after[target] = state
                if (row, column) == (grid.CAPACITANCE_TRANSITION, grid.CAPACITANCE_LOAD):
                    capacitance[found["input"]] = found["capacitance"]
        except measure.MeasureError as error:
            raise job.error(f"{where}: {error}") from None

    return {
        "job": job.name, "related": job.related, "pin": job.pin, "side": job.side,
        "tables": tables, "windows_ns": spans, "after": after, "capacitance_pf": capacitance,
        "transients": size[0] * size[1], "processes": 1, "core_seconds": core_seconds,
    }


def run(job, netlists=NETLISTS, out=ROOT / "build" / "characterise"):
    if job.leakage:
        return leakage(job, netlists, out)
    return arc(job, netlists, out)
