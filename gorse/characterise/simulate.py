"""Combinational and state-holding cells: arcs over the grid and leakage of each settled state."""

from dataclasses import dataclass, field

from gorse.cells import DESCRIPTIONS
from gorse.characterise import grid, measure, runner
from gorse.characterise.cells import arcs, evaluate, leakage_states, output_of, power_up, state_key
from gorse.characterise.corners import ROOT, Corner
from gorse.characterise.grid import significant

NETLISTS = ROOT / "build" / "extracted"

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY = {"rise": "rise_energy_pj", "fall": "fall_energy_pj"}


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
        return runner.CharacteriseError(self.cell, self.arc, self.corner.name, reason)


def jobs(cell_name, corner):
    cell = DESCRIPTIONS[cell_name]
    found = []
    for arc in arcs(cell):
        if arc.walk:
            found.append(Job(cell_name, corner, arc.related, arc.pin, walk=arc.walk))
        else:
            found += [Job(cell_name, corner, arc.related, arc.pin, side) for side in arc.side_states]
    return found + [Job(cell_name, corner)]


# Leakage runs

def state_value(cell, state):
    """The stored value of a settled state, read from an output that shows the node as it is."""
    pins = [pin for pin, function in cell.outputs.items() if function.strip() == cell.node]
    if not pins:
        raise ValueError(f"{cell.name}: no output shows {cell.node}, so its nodesets cannot be set")
    return state[pins[0]]


def nodeset_groups(cell):
    """Settled states grouped by the nodesets that steer a state-holding cell into them: one on each output
    and one on each inner node that the cell's generator names."""
    groups = {}
    for state in leakage_states(cell):
        held = tuple((pin, state[pin]) for pin in cell.outputs) if cell.state or cell.flip_flop else ()
        inner = tuple((f"x0.{node}", evaluate(function, {**state, cell.node: state_value(cell, state)}))
                      for node, function in cell.nodesets.items())
        groups.setdefault((held, inner), []).append(state)
    return groups


def leakage(job, netlists, out):
    cell = DESCRIPTIONS[job.cell]
    folder, ports = runner.prepare(job, netlists, out)
    vdd = job.corner.vdd

    # One deck per nodeset group
    groups = nodeset_groups(cell)
    values, core_seconds, number = [], 0.0, 0
    for index, ((held, inner), group) in enumerate(groups.items()):
        lines, instance = runner.header(job, ports)
        lines += [f"Vpin_{pin} {pin} 0 0" for pin in cell.inputs]
        lines += [f".nodeset v({node})={vdd * level}" for node, level in held + inner]
        lines += [instance, ""] + runner.CONTROL_START
        probes = " ".join(["i(Vrail_VDD)"] + [f"v({pin})" for pin, _ in held])
        for offset, state in enumerate(group):
            lines += [f"alter Vpin_{pin} = {vdd * state[pin]}" for pin in cell.inputs]
            lines += ["op", f"wrdata state_{number + offset}.txt {probes}", "destroy all"]
        lines += [".endc", ".end", ""]
        deck, log = ("deck.sp", "ngspice.log") if len(groups) == 1 else (f"deck_{index}.sp", f"ngspice_{index}.log")
        (folder / deck).write_text("\n".join(lines))
        core_seconds += runner.ngspice(job, folder, deck, log)

        # Supply current and held outputs
        for state in group:
            path = folder / f"state_{number}.txt"
            names = ["i(Vrail_VDD)"] + [f"v({pin})" for pin, _ in held]
            columns = runner.read_columns(job, path, names)
            for pin, level in held:
                found = columns[f"v({pin})"][-1]
                if abs(found - vdd * level) > runner.SETTLED_SHARE * vdd:
                    raise job.error(f"{path.name}: {pin} settles at {found:.4g} V, not at {vdd * level:g} V, "
                                    f"so the cell does not hold the state {state}")
            values.append({"state": state, "value": -columns["i(Vrail_VDD)"][-1] * vdd * 1e9})
            number += 1
    return {"job": job.name, "leakage_nw": values, "transients": 0, "processes": len(groups),
            "core_seconds": core_seconds}


# Arc decks

def arc_deck(job, ports, vdd):
    lines, instance = runner.header(job, ports)
    first = runner.Timing.of(grid.TRANSITIONS_NS[0], grid.LOADS_PF[0])
    lines += [f"Vpin_{job.related} {job.related} 0 pulse(0 {vdd} {first.start} {first.ramp} {first.ramp} 0 1)"]
    lines += [f"Vpin_{pin} {pin} 0 {vdd * value}" for pin, value in job.side.items()]
    lines += [f"Cload {job.pin} 0 {grid.LOADS_PF[0]}p", instance, ""] + runner.CONTROL_START

    probes = f"v({job.related}) v({job.pin}) i(Vpin_{job.related}) i(Vrail_VDD)"
    for row, column, transition, load in grid.points():
        timing = runner.Timing.of(transition, load)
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
    """Edges of one grid point of a walk in seconds: one each settling time from `starts`, windows end at `end`."""
    ramp: float
    starts: tuple
    end: float
    stop: float
    step: float

    @classmethod
    def of(cls, transition_ns, load_pf, count):
        single = runner.Timing.of(transition_ns, load_pf)
        settle = single.second - single.start
        starts = tuple(float(f"{single.start + index * settle:.6g}") for index in range(count))
        end = float(f"{single.start + count * settle:.6g}")
        return cls(single.ramp, starts, end, runner.stop_time(end, single.step), single.step)


def walk_levels(job):
    """Each input's level at power-up and after every step of the walk."""
    levels, _ = power_up(DESCRIPTIONS[job.cell])
    found = [levels]
    for step in job.walk:
        found.append(step.levels)
    return found


def walk_corners(pin, levels, timing, vdd):
    """Corner points of one input's source in a walk: a straight ramp at each step that moves it."""
    corners = [(0.0, vdd * levels[0][pin])]
    for index, start in enumerate(timing.starts):
        old, new = levels[index][pin], levels[index + 1][pin]
        if old != new:
            corners += [(start, vdd * old), (float(f"{start + timing.ramp:.6g}"), vdd * new)]
    return corners


def walk_deck(job, ports, vdd):
    lines, instance = runner.header(job, ports)
    cell = DESCRIPTIONS[job.cell]
    levels = walk_levels(job)
    moving = [pin for pin in cell.inputs if len({state[pin] for state in levels}) > 1]
    first = WalkTiming.of(grid.TRANSITIONS_NS[0], grid.LOADS_PF[0], len(job.walk))
    lines += [f"Vpin_{pin} {pin} 0 pwl({runner.pwl(walk_corners(pin, levels, first, vdd))})" for pin in moving]
    lines += [f"Vpin_{pin} {pin} 0 {vdd * levels[0][pin]}" for pin in cell.inputs if pin not in moving]
    lines += [f"Cload {job.pin} 0 {grid.LOADS_PF[0]}p", instance, ""] + runner.CONTROL_START

    probes = f"v({job.related}) v({job.pin}) i(Vpin_{job.related}) i(Vrail_VDD)"
    for row, column, transition, load in grid.points():
        timing = WalkTiming.of(transition, load, len(job.walk))
        lines.append(f"alter Cload = {load * 1e-12:.6g}")
        for pin in moving:
            lines.append(f"alter @Vpin_{pin}[pwl] = [ {runner.pwl(walk_corners(pin, levels, timing, vdd))} ]")
        lines += [
            f"tran {timing.step} {timing.stop} 0 {timing.step}",
            f"wrdata point_{row}_{column}.txt {probes}",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Arc tables

def windows(job, transition, load):
    """Stop time and the measured input edges of one grid point: input and output sense, window, state after."""
    cell = DESCRIPTIONS[job.cell]
    if not job.walk:
        timing = runner.Timing.of(transition, load)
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


def arc(job, netlists, out):
    measured = [step.output_rises for step in job.walk if step.measured]
    if len(measured) != len(set(measured)):
        raise job.error("the walk measures two output edges of one direction, and each table holds one")
    folder, ports = runner.prepare(job, netlists, out)
    vdd = job.corner.vdd
    (folder / "deck.sp").write_text(walk_deck(job, ports, vdd) if job.walk else arc_deck(job, ports, vdd))
    core_seconds = runner.ngspice(job, folder)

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
        waves = runner.read_columns(job, path, names, least_rows=10)
        if waves["time"][-1] < stop * (1 - 1e-6):
            raise job.error(f"{path.name} ends at {waves['time'][-1]:.4g} s, before {stop:.4g} s")
        where = f"transition {transition} ns, load {load} pF"
        try:
            for rising_input, output_rises, begin, end, state in edges:
                target, found = runner.measure_edge(job, waves, vdd, load, rising_input, output_rises, begin, end)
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


# JSON results

def settled_energies(result, leakage_nw):
    """Energy tables of one side state, each less the leakage of the state that its edge settles in."""
    return {key: measure.less_leakage(result["tables"][key], result["windows_ns"][edge],
                                      leakage_nw[state_key(result["after"][edge])])
            for edge, key in ENERGY.items()}


def assemble(cell_name, corner, results, leakage):
    """The JSON results of a combinational or state-holding cell, each table the worst over its side states."""
    cell = DESCRIPTIONS[cell_name]
    leakage_nw = {state_key(entry["state"]): entry["value"] for entry in leakage}

    # Worst over side states
    timing = []
    for arc in arcs(cell):
        sides = [result for result in results if result.get("related") == arc.related and result.get("pin") == arc.pin]
        expected = 1 if arc.walk else len(arc.side_states)
        if len(sides) != expected:
            raise runner.CharacteriseError(cell_name, f"arc {arc.related}->{arc.pin}", corner.name,
                                           f"{len(sides)} results where {expected} were expected")
        entry = {"related": arc.related, "pin": arc.pin, "sense": arc.sense}
        for key in TIMING:
            entry[key] = significant(measure.worst(side["tables"][key] for side in sides))
        energies = [settled_energies(side, leakage_nw) for side in sides]
        for key in ENERGY.values():
            entry[key] = significant(measure.worst(energy[key] for energy in energies))
        timing.append(entry)

    # Input pins
    pins = {}
    for pin in cell.inputs:
        sides = [result for result in results if result.get("related") == pin]
        if not sides:
            raise runner.CharacteriseError(cell_name, f"pin {pin}", corner.name, "no arc starts at this input")
        pins[pin] = {f"{edge}_capacitance_pf": significant(max(side["capacitance_pf"][edge] for side in sides))
                     for edge in ("rise", "fall")}

    return {
        **grid.heading(cell_name, corner),
        "pins": pins,
        "arcs": timing,
        "leakage_nw": [{"state": entry["state"], "value": significant(entry["value"])} for entry in leakage],
        "runs": {"transients": sum(result["transients"] for result in results),
                 "ngspice_processes": sum(result["processes"] for result in results)},
        "core_seconds": round(sum(result["core_seconds"] for result in results), 2),
    }
