"""Flip-flops: clock and clear arcs, constraints and pulse widths by bisection, on the extracted netlist."""

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from gorse.characterise import grid, measure
from gorse.characterise.cells import CELLS, clear_pin, followers
from gorse.characterise.grid import significant
from gorse.characterise.simulate import (CONTROL_START, DRIVE_KOHM, RAMP_SHARE, STOP_SHARE,
                                         CharacteriseError, Timing, edge, header, ngspice, prepare, read_columns)

# Edges of the pins that are not timed have the ramp of this transition
SIDE_TRANSITION_NS = 0.1

# Each event stands this long after the one before it, except the timed pair
LEAD_NS = 1.0

# Constraint tables are 3 by 3 over these transitions of the clock and of the constrained pin, at this load
CONSTRAINT_TRANSITIONS_NS = (0.03, 0.3, 2.0)
CONSTRAINT_LOAD_PF = grid.LOADS_PF[1]

# Bisection over the separation of two 50 % crossings, in ns. Both ends are simulated first: the
# upper one must pass and the lower one fail, so that a constraint outside the range is never printed.
BISECTION_STEPS = 8
RANGES_NS = {
    "setup": (-1.0, 2.5),
    "hold": (-1.5, 2.0),
    "recovery": (-1.0, 2.5),
    "removal": (-1.5, 2.0),
    "width": (0.06, 2.5),
}

# A run passes when Q ends within this share of the swing from the level it should hold
PASS_SHARE = 0.1

# Time steps. Delay tables take 20 steps over a guessed output edge. A pass or fail needs only the final
# level, so bisection runs let ngspice choose its own steps up to this one.
STEPS_PER_OUTPUT_EDGE = 20
BISECTION_STEP_NS = 0.05

# A flip-flop's output moves up to about 0.7 ns after its clock at ss, later than a gate's after its input,
# so every window and every pass check waits this much longer than a combinational arc would
OWN_DELAY_NS = 1.0

# Pulse widths have sharper side edges, so that a short pulse still reaches both rails
WIDTH_TRANSITION_NS = 0.03

CONSTRAINTS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"),
               ("recovery", "rise"), ("removal", "rise"))
WIDTHS = (("clock", "high"), ("clock", "low"), ("clear", "active"))


@dataclass(frozen=True)
class Event:
    pin: str
    time: float
    level: int
    ramp: float


@dataclass(frozen=True)
class FlipFlopJob:
    """One table or figure of a flip-flop: kind is clock, clear, a constraint or a width."""
    cell: str
    corner: object
    kind: str
    edge: str = ""
    related: str = field(default="", compare=False)
    pin: str = field(default="", compare=False)
    side: dict = field(default_factory=dict, compare=False, hash=False)
    leakage = False
    walk = ()

    @property
    def name(self):
        return f"{self.kind}_{self.edge}" if self.edge else self.kind

    @property
    def arc(self):
        return f"{self.kind} {self.edge}".strip()

    def error(self, reason):
        return CharacteriseError(self.cell, self.arc, self.corner.name, reason)


def pins(cell):
    """Data, clock and clear pin of a flip-flop, with the clear's active level."""
    data, clock = cell.flip_flop["next_state"].strip(), cell.flip_flop["clocked_on"].strip()
    clear, active = clear_pin(cell)
    for name in (data, clock):
        if name not in cell.inputs:
            raise ValueError(f"{cell.name}: {name!r} is not an input pin")
    return data, clock, clear, active


def jobs(cell_name, corner):
    cell = CELLS[cell_name]
    data, clock, clear, _ = pins(cell)
    output = next(iter(cell.outputs))
    found = [FlipFlopJob(cell_name, corner, "clock", related=clock, pin=output),
             FlipFlopJob(cell_name, corner, "clear", related=clear, pin=output)]
    found += [FlipFlopJob(cell_name, corner, kind, edge) for kind, edge in CONSTRAINTS]
    found += [FlipFlopJob(cell_name, corner, "width", f"{pin}_{level}") for pin, level in WIDTHS]
    return found


def ramp(transition_ns):
    return grid.ramp_ns(transition_ns)


def hold_ns(transition_ns, load_pf):
    """Time an edge needs to settle: as for a combinational arc, and the flip-flop's own delay on top."""
    timing = Timing.of(transition_ns, load_pf)
    return (timing.second - timing.start) * 1e9 + OWN_DELAY_NS


# Event sequences. Every sequence starts with the clear active, clock low and data low, which sets Q low.

def released(cell, at):
    data, clock, clear, active = pins(cell)
    return [Event(clear, at, 1 - active, ramp(SIDE_TRANSITION_NS))]


def load_one(cell, at):
    """Data high and one clock pulse from `at`, which leaves Q high and the clock low."""
    data, clock, _, _ = pins(cell)
    side = ramp(SIDE_TRANSITION_NS)
    return [Event(data, at, 1, side), Event(clock, at + LEAD_NS, 1, side), Event(clock, at + 2 * LEAD_NS, 0, side)]


def constraint_events(cell, kind, edge, separation, clock_transition, pin_transition):
    """Events of one run and the level Q must end at; the timed clock edge lies at the returned time."""
    data, clock, clear, active = pins(cell)
    side = ramp(SIDE_TRANSITION_NS)
    start = 0.2
    span = RANGES_NS[kind][1] + ramp(max(clock_transition, pin_transition))
    if kind in ("setup", "hold"):
        events = released(cell, start)
        at = start + LEAD_NS
        if (kind, edge) in (("setup", "fall"), ("hold", "rise")):
            events += load_one(cell, at)
            at += 3 * LEAD_NS
        if kind == "hold":
            events.append(Event(data, at, 1 if edge == "fall" else 0, side))
            at += LEAD_NS
        edge_at = at + span
        rises = edge == "rise"
        if kind == "setup":
            events.append(Event(data, edge_at - separation, int(rises), ramp(pin_transition)))
            expected = int(rises)
        else:
            events.append(Event(data, edge_at + separation, int(rises), ramp(pin_transition)))
            expected = int(not rises)
    else:
        events = [Event(data, start, 1, side)]
        edge_at = start + LEAD_NS + span
        release = edge_at - separation if kind == "recovery" else edge_at + separation
        events.append(Event(clear, release, 1 - active, ramp(pin_transition)))
        expected = 1 if kind == "recovery" else 0
    events.append(Event(clock, edge_at, 1, ramp(clock_transition)))
    return events, edge_at, expected


def width_events(cell, which, width):
    data, clock, clear, active = pins(cell)
    side = ramp(WIDTH_TRANSITION_NS)
    start = 0.2
    events = released(cell, start)
    if which == "clock_high":
        events.append(Event(data, start + LEAD_NS, 1, side))
        first = start + 2 * LEAD_NS
        events += [Event(clock, first, 1, side), Event(clock, first + width, 0, side)]
        return events, first + width, 1
    if which == "clock_low":
        events.append(Event(clock, start + LEAD_NS, 1, side))
        events.append(Event(data, start + 2 * LEAD_NS, 1, side))
        first = start + 3 * LEAD_NS
        events += [Event(clock, first, 0, side), Event(clock, first + width, 1, side)]
        return events, first + width, 1
    events += load_one(cell, start + LEAD_NS)
    first = start + 4 * LEAD_NS
    events += [Event(clear, first, active, side), Event(clear, first + width, 1 - active, side)]
    return events, first + width, 0


def sources(cell, events):
    """Piecewise-linear corner points of each input, from every input low but the clear, which starts active.

    A pin tied to another takes that pin's edges.
    """
    _, _, clear, active = pins(cell)
    found = {}
    for pin in cell.inputs:
        leader = cell.leaders.get(pin, pin)
        level = active if leader == clear else 0
        points = [(0.0, level)]
        for event in sorted((event for event in events if event.pin == leader), key=lambda event: event.time):
            begin = event.time - event.ramp / 2
            if begin <= points[-1][0]:
                raise ValueError(f"{cell.name}: the edge of {pin} at {event.time:.4g} ns overlaps the one before it")
            points += [(begin, level), (event.time + event.ramp / 2, event.level)]
            level = event.level
        found[pin] = points
    return found


def pwl(points, vdd):
    return " ".join(f"{time * 1e-9:.6g} {vdd * level:.6g}" for time, level in points)


def step_and_stop(events, load_pf, end_ns, coarse):
    if coarse:
        step = BISECTION_STEP_NS
    else:
        fastest = min(event.ramp for event in events)
        step = (RAMP_SHARE * fastest + DRIVE_KOHM * (load_pf + grid.LOADS_PF[0])) / STEPS_PER_OUTPUT_EDGE
    step = float(f"{step * 1e-9:.6g}")
    return step, end_ns * 1e-9 + STOP_SHARE * step


# Decks

def deck(job, ports, runs, load_pf, coarse):
    """One ngspice process for several runs of equal shape: each run is (name, events, end in ns)."""
    cell = CELLS[job.cell]
    vdd = job.corner.vdd
    lines, instance = header(job, ports)
    first = sources(cell, runs[0][1])
    lines += [f"Vpin_{pin} {pin} 0 pwl({pwl(points, vdd)})" for pin, points in first.items()]
    lines += [f"Cload {next(iter(cell.outputs))} 0 {load_pf}p", instance, ""] + CONTROL_START
    probes = " ".join([f"v({pin})" for pin in cell.inputs] + [f"v({pin})" for pin in cell.outputs]
                      + [f"i(Vpin_{pin})" for pin in cell.inputs] + ["i(Vrail_VDD)"])
    for name, events, end_ns in runs:
        points = sources(cell, events)
        if any(len(points[pin]) != len(first[pin]) for pin in cell.inputs):
            raise job.error(f"run {name} has another number of edges than the first")
        step, stop = step_and_stop(events, load_pf, end_ns, coarse)
        lines += [f"alter @Vpin_{pin}[pwl] = [ {pwl(points[pin], vdd)} ]" for pin in cell.inputs]
        lines += [f"tran {step} {stop} 0 {step}", f"wrdata {name}.txt {probes}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate_runs(job, ports, folder, runs, load_pf, deck_name, coarse=False):
    cell = CELLS[job.cell]
    (folder / f"{deck_name}.sp").write_text(deck(job, ports, runs, load_pf, coarse))
    core_seconds = ngspice(job, folder, f"{deck_name}.sp", f"{deck_name}.log")
    names = (["time"] + [f"v({pin})" for pin in cell.inputs] + [f"v({pin})" for pin in cell.outputs]
             + [f"i(Vpin_{pin})" for pin in cell.inputs] + ["i(Vrail_VDD)"])
    waves = {}
    for name, events, end_ns in runs:
        path = folder / f"{name}.txt"
        waves[name] = read_columns(job, path, names, least_rows=10)
        if waves[name]["time"][-1] < end_ns * 1e-9 * (1 - 1e-6):
            raise job.error(f"{path.name} ends at {waves[name]['time'][-1]:.4g} s, before {end_ns:.4g} ns")
    return waves, core_seconds


# Bisection

def passes(job, wave, check_ns, expected, vdd):
    output = next(iter(CELLS[job.cell].outputs))
    final = measure.value_at(wave["time"], wave[f"v({output})"], check_ns * 1e-9)
    return abs(final - vdd * expected) <= PASS_SHARE * vdd


def bisect(job, ports, folder, points, build, load_pf):
    """Least passing separation at each point. `build(point, separation)` gives events, check time and level."""
    vdd = job.corner.vdd
    low, high = RANGES_NS[job.kind]
    bounds = {point: [low, high] for point in points}
    core_seconds, processes = 0.0, 0

    def run(trials, tag):
        nonlocal core_seconds, processes
        runs, checks = [], {}
        for index, (point, separation) in enumerate(trials):
            events, check_ns, expected = build(point, separation)
            runs.append((f"{tag}_{index}", events, check_ns))
            checks[f"{tag}_{index}"] = (point, separation, check_ns, expected)
        waves, seconds = simulate_runs(job, ports, folder, runs, load_pf, tag, coarse=True)
        core_seconds += seconds
        processes += 1
        return [(checks[name][0], checks[name][1], passes(job, waves[name], *checks[name][2:], vdd)) for name in waves]

    # Both ends first
    for point, separation, passed in run([(point, value) for point in points for value in (low, high)], "ends"):
        if separation == high and not passed:
            raise job.error(f"point {point}: fails even at {high} ns, the top of the range")
        if separation == low and passed:
            raise job.error(f"point {point}: passes even at {low} ns, the bottom of the range")

    for step in range(BISECTION_STEPS):
        trials = [(point, (bounds[point][0] + bounds[point][1]) / 2) for point in points]
        for point, separation, passed in run(trials, f"step{step}"):
            bounds[point][1 if passed else 0] = separation
    return {point: bounds[point][1] for point in points}, core_seconds, processes


def constraint(job, ports, folder):
    cell = CELLS[job.cell]
    points = [(row, column) for row in range(3) for column in range(3)]

    def build(point, separation):
        clock_transition = CONSTRAINT_TRANSITIONS_NS[point[0]]
        pin_transition = CONSTRAINT_TRANSITIONS_NS[point[1]]
        events, edge_at, expected = constraint_events(cell, job.kind, job.edge, separation, clock_transition,
                                                      pin_transition)
        last = max(event.time + event.ramp / 2 for event in events)
        return events, last + hold_ns(max(clock_transition, pin_transition), CONSTRAINT_LOAD_PF), expected

    found, core_seconds, processes = bisect(job, ports, folder, points, build, CONSTRAINT_LOAD_PF)
    table = [[found[(row, column)] for column in range(3)] for row in range(3)]
    return {"job": job.name, "kind": job.kind, "edge": job.edge, "table": table,
            "transients": 2 * len(points) + BISECTION_STEPS * len(points), "processes": processes,
            "core_seconds": core_seconds}


def width(job, ports, folder):
    cell = CELLS[job.cell]

    def build(point, separation):
        events, last_edge, expected = width_events(cell, job.edge, separation)
        return events, last_edge + hold_ns(WIDTH_TRANSITION_NS, CONSTRAINT_LOAD_PF), expected

    found, core_seconds, processes = bisect(job, ports, folder, [(0, 0)], build, CONSTRAINT_LOAD_PF)
    return {"job": job.name, "kind": job.kind, "edge": job.edge, "width_ns": found[(0, 0)],
            "transients": 2 + BISECTION_STEPS, "processes": processes, "core_seconds": core_seconds}


# Clock and clear arcs

def clock_events(cell, transition_ns, load_pf, side=None):
    """Q rises at one clock edge and falls at the next, then a rising edge leaves Q alone. Each falling
    edge between them leaves Q alone too.

    Returns the events, the windows (clock edge, end, input rises, output edge or None) and the end.
    """
    data, clock, _, _ = pins(cell)
    side, timed = ramp(SIDE_TRANSITION_NS), ramp(transition_ns)
    hold = hold_ns(transition_ns, load_pf)
    events = released(cell, 0.2) + [Event(data, 1.2, 1, side)]
    at, windows = 2.2 + timed, []
    for level, output in ((1, "rise"), (0, None), (1, "fall"), (0, None), (1, None)):
        events.append(Event(clock, at, level, timed))
        windows.append((at - timed / 2, at - timed / 2 + hold, bool(level), output))
        at += hold
        if output == "rise":
            events.append(Event(data, at + LEAD_NS / 2, 0, side))
            at += LEAD_NS
    return events, windows, at


def clear_events(cell, transition_ns, load_pf, side=(1, 0)):
    """Q set by one clock pulse, data and clock moved to the side state, then the timed clear edges.

    The side edges are drawn even where they keep their level, so that every side state has as many
    corner points and one deck can run them all.
    """
    data, clock, clear, active = pins(cell)
    timed, side_ramp = ramp(transition_ns), ramp(SIDE_TRANSITION_NS)
    hold = hold_ns(transition_ns, load_pf)
    events = released(cell, 0.2) + load_one(cell, 1.2)
    events += [Event(clock, 4.2, side[1], side_ramp), Event(data, 4.7, side[0], side_ramp)]
    at = 5.7 + timed
    events += [Event(clear, at, active, timed), Event(clear, at + hold, 1 - active, timed)]
    windows = [(at - timed / 2, at - timed / 2 + hold, bool(active), "fall"),
               (at + hold - timed / 2, at + 2 * hold - timed / 2, not active, None)]
    return events, windows, at + 2 * hold


def delay_tables(job, ports, folder):
    """5 by 5 tables of the clock or clear arc, the energy of each edge and the related pin's capacitance."""
    cell = CELLS[job.cell]
    build = clock_events if job.kind == "clock" else clear_events
    vdd = job.corner.vdd
    size = (len(grid.TRANSITIONS_NS), len(grid.LOADS_PF))
    tables, energies, windows_ns = {}, {}, {}
    capacitance, quiet = {}, {}
    tied = {pin: {} for pin in followers(cell, job.related)[1:]}
    core_seconds, processes = 0.0, 0

    # A clear arc is run over the grid in the side states of data and clock that give the slowest edge and the
    # largest energy at the middle of the grid, and each entry keeps the worse of them
    sides, probe = [None], {}
    if job.kind == "clear":
        sides, probe, seconds = worst_sides(job, ports, folder)
        core_seconds += seconds
        processes += 1

    # One process for each load, since the load cannot be altered together with the sources here
    for column, load in enumerate(grid.LOADS_PF):
        runs = []
        for row, transition in enumerate(grid.TRANSITIONS_NS):
            for index, side in enumerate(sides):
                events, _, end = build(cell, transition, load, side)
                runs.append((f"point_{row}_{column}_{index}", events, end))
        waves, seconds = simulate_runs(job, ports, folder, runs, load, f"load_{column}")
        core_seconds += seconds
        processes += 1
        for (row, transition), (index, side) in itertools.product(enumerate(grid.TRANSITIONS_NS), enumerate(sides)):
            wave = waves[f"point_{row}_{column}_{index}"]
            _, windows, _ = build(cell, transition, load, side)
            where = f"transition {transition} ns, load {load} pF"
            for begin, end, rising, output in windows:
                if (row, column) == (grid.CAPACITANCE_TRANSITION, grid.CAPACITANCE_LOAD):
                    for pin, found in tied.items():
                        charge = -measure.integral(wave["time"], wave[f"i(Vpin_{pin})"], begin * 1e-9, end * 1e-9)
                        found.setdefault("rise" if rising else "fall", (charge if rising else -charge) / vdd * 1e12)
                try:
                    if output is None:
                        supply = -vdd * measure.integral(wave["time"], wave["i(Vrail_VDD)"], begin * 1e-9, end * 1e-9)
                        charge = -measure.integral(wave["time"], wave[f"i(Vpin_{job.related})"], begin * 1e-9,
                                                   end * 1e-9)
                        key = "rise" if rising else "fall"
                        quiet.setdefault(key, [[None] * size[1] for _ in range(size[0])])[row][column] = supply * 1e12
                        if (row, column) == (grid.CAPACITANCE_TRANSITION, grid.CAPACITANCE_LOAD):
                            capacitance[key] = (charge if rising else -charge) / vdd * 1e12
                        continue
                    target, found = edge(job, wave, vdd, load, rising, output == "rise", begin * 1e-9, end * 1e-9)
                except measure.MeasureError as error:
                    raise job.error(f"{where}: {error}") from None
                if (row, column) == (grid.CAPACITANCE_TRANSITION, grid.CAPACITANCE_LOAD):
                    capacitance.setdefault(found["input"], found["capacitance"])
                for key, value in ((f"cell_{target}", found["delay"]), (f"{target}_transition", found["slew"]),
                                   (f"{target}_energy_pj", found["energy"])):
                    entries = tables.setdefault(key, [[None] * size[1] for _ in range(size[0])])
                    entries[row][column] = value if entries[row][column] is None else max(entries[row][column], value)
                windows_ns.setdefault(target, [[None] * size[1] for _ in range(size[0])])[row][column] = found["window_ns"]
    return {"job": job.name, "kind": job.kind, "related": job.related, "pin": job.pin, "tables": tables,
            "windows_ns": windows_ns, "quiet_energy_pj": quiet, "capacitance_pf": capacitance,
            "tied_capacitance_pf": tied, "side_delays_ns": probe,
            "transients": size[0] * size[1] * len(sides) + len(probe), "processes": processes,
            "core_seconds": core_seconds}


def worst_sides(job, ports, folder):
    """The side states of data and clock with the slowest clear edge and with its largest energy at the middle
    grid point, the delay and energy of each side state there, and the core-seconds of the one process."""
    cell = CELLS[job.cell]
    vdd = job.corner.vdd
    transition = grid.TRANSITIONS_NS[grid.CAPACITANCE_TRANSITION]
    load = grid.LOADS_PF[grid.CAPACITANCE_LOAD]
    sides = [(data, clock) for data in (0, 1) for clock in (0, 1)]
    runs = [(f"side_{data}{clock}", *clear_events(cell, transition, load, (data, clock))[::2]) for data, clock in sides]
    waves, seconds = simulate_runs(job, ports, folder, runs, load, "sides")
    delays, energies = {}, {}
    for data, clock in sides:
        _, windows, _ = clear_events(cell, transition, load, (data, clock))
        begin, end, rising, output = windows[0]
        try:
            _, found = edge(job, waves[f"side_{data}{clock}"], vdd, load, rising, output == "rise", begin * 1e-9,
                            end * 1e-9)
        except measure.MeasureError as error:
            raise job.error(f"side state data {data}, clock {clock}: {error}") from None
        delays[data, clock], energies[data, clock] = found["delay"], found["energy"]
    chosen = list(dict.fromkeys((largest(delays), largest(energies))))
    probe = {f"data {data} clock {clock}": {"delay_ns": delays[data, clock], "energy_pj": energies[data, clock]}
             for data, clock in sides}
    return chosen, probe, seconds


def largest(values):
    """The key of the largest value; the first of equal ones."""
    if not values:
        raise ValueError("no side state was run")
    return max(values, key=values.get)


def data_capacitance(job, ports, folder):
    """Pin capacitance of the data pin, from its own edges while the clock is low."""
    cell = CELLS[job.cell]
    data, _, _, _ = pins(cell)
    vdd = job.corner.vdd
    timed = ramp(grid.TRANSITIONS_NS[grid.CAPACITANCE_TRANSITION])
    events = released(cell, 0.2) + [Event(data, 1.2 + timed, 1, timed), Event(data, 3.2 + 2 * timed, 0, timed)]
    end = 5.2 + 3 * timed
    waves, seconds = simulate_runs(job, ports, folder, [("data", events, end)], grid.LOADS_PF[0], "data")
    wave = waves["data"]
    found = {}
    for key, event in (("rise", events[-2]), ("fall", events[-1])):
        begin, end_ns = event.time - timed / 2, event.time - timed / 2 + LEAD_NS + timed
        charge = -measure.integral(wave["time"], wave[f"i(Vpin_{data})"], begin * 1e-9, end_ns * 1e-9)
        found[key] = (charge if key == "rise" else -charge) / vdd * 1e12
    return found, seconds


def run(job, netlists, out):
    folder = Path(out) / job.corner.name / job.cell / job.name
    ports = prepare(job, netlists, folder)
    if job.kind in ("clock", "clear"):
        result = delay_tables(job, ports, folder)
        if job.kind == "clock":
            result["data_capacitance_pf"], seconds = data_capacitance(job, ports, folder)
            result["core_seconds"] += seconds
            result["processes"] += 1
            result["transients"] += 1
        return result
    if job.kind == "width":
        return width(job, ports, folder)
    return constraint(job, ports, folder)


# Results

def assemble(cell_name, corner, results, leakage_nw):
    """The JSON results of a flip-flop, with the leakage of the settled state taken off each energy."""
    cell = CELLS[cell_name]
    data, clock, clear, _ = pins(cell)
    output = next(iter(cell.outputs))
    by_name = {result["job"]: result for result in results}
    expected = [job.name for job in jobs(cell_name, corner)] + ["leakage"]
    missing = [name for name in expected if name not in by_name]
    if missing:
        raise CharacteriseError(cell_name, missing[0], corner.name, "no result")
    mean_leakage = sum(entry["value"] for entry in leakage_nw) / len(leakage_nw)

    def less_leakage(tables, windows):
        return [[energy - mean_leakage * window * 1e-6 for energy, window in zip(energies, spans)]
                for energies, spans in zip(tables, windows)]

    # Pins tied to the clear take its arc, constraints and width, each measured with the whole group moving
    clears = followers(cell, clear)
    arcs = []
    for kind, related, edges, sense, timing_type in (("clock", clock, ("rise", "fall"), "non_unate", "rising_edge"),
                                                    ("clear", clear, ("fall",), "positive_unate", "clear")):
        result = by_name[kind]
        entry = {"related": related, "pin": output, "sense": sense, "type": timing_type}
        for target in edges:
            for key in (f"cell_{target}", f"{target}_transition"):
                entry[key] = significant(result["tables"][key])
            entry[f"{target}_energy_pj"] = significant(less_leakage(result["tables"][f"{target}_energy_pj"],
                                                                   result["windows_ns"][target]))
        arcs += [{**entry, "related": pin} for pin in (clears if kind == "clear" else (related,))]

    clock_result = by_name["clock"]
    hold = [[hold_ns(transition, load) for load in grid.LOADS_PF] for transition in grid.TRANSITIONS_NS]
    clock_energy = {key: significant(less_leakage(clock_result["quiet_energy_pj"][key], hold))
                    for key in ("rise", "fall")}

    constraints = []
    for kind, pin, edge_list in (("setup", data, ("rise", "fall")), ("hold", data, ("rise", "fall")),
                                 ("recovery", clear, ("rise",)), ("removal", clear, ("rise",))):
        entry = {"pin": pin, "related": clock, "type": f"{kind}_rising"}
        for edge_name in edge_list:
            entry[f"{edge_name}_constraint"] = significant(by_name[f"{kind}_{edge_name}"]["table"])
        constraints += [{**entry, "pin": other} for other in (clears if pin == clear else (pin,))]

    widths = {clock: {"high": by_name["width_clock_high"]["width_ns"], "low": by_name["width_clock_low"]["width_ns"]}}
    for pin in clears:
        widths[pin] = {"low" if pins(cell)[3] == 0 else "high": by_name["width_clear_active"]["width_ns"]}
    capacitances = {
        data: clock_result["data_capacitance_pf"],
        clock: clock_result["capacitance_pf"],
        clear: by_name["clear"]["capacitance_pf"],
        **by_name["clear"].get("tied_capacitance_pf", {}),
    }
    for pin, found in capacitances.items():
        if set(found) != {"rise", "fall"}:
            raise CharacteriseError(cell_name, f"pin {pin}", corner.name, "no capacitance of both edges")

    return {
        **grid.heading(cell_name, corner),
        "constraint_index_ns": list(CONSTRAINT_TRANSITIONS_NS),
        "pins": {pin: {f"{key}_capacitance_pf": significant(value) for key, value in found.items()}
                 for pin, found in capacitances.items()},
        "arcs": arcs,
        "constraints": constraints,
        "pulse_widths_ns": {pin: {key: significant(value) for key, value in found.items()} for pin, found in widths.items()},
        "clock_energy_pj": clock_energy,
        "leakage_nw": [{"state": entry["state"], "value": significant(entry["value"])} for entry in leakage_nw],
        "runs": {"transients": sum(result["transients"] for result in results),
                 "ngspice_processes": sum(result["processes"] for result in results)},
        "core_seconds": round(sum(result["core_seconds"] for result in results), 2),
    }
