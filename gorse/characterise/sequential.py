"""Flip-flops: clock and clear arcs, constraints and pulse widths by bisection, on the extracted netlist."""

from dataclasses import dataclass, field

from gorse.cells import DESCRIPTIONS
from gorse.characterise import grid, measure, runner
from gorse.characterise.cells import clear_pin, evaluate, followers
from gorse.characterise.grid import significant

# Event schedule
FIRST_EVENT_NS = 0.2
LEAD_NS = 1.0
UNTIMED_TRANSITION_NS = 0.1

# Q moves up to about 0.7 ns after the clock at ss, so each window waits this much longer than a gate's
OWN_DELAY_NS = 1.0

# Constraint tables
CONSTRAINTS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"),
               ("recovery", "rise"), ("removal", "rise"))
CONSTRAINT_TRANSITIONS_NS = (0.03, 0.3, 2.0)
CONSTRAINT_LOAD_PF = grid.LOADS_PF[1]

# Pulse widths take sharper edges on every pin, so that a short pulse still reaches both rails. A clock pulse
# is run for each value it stores, because the master latch accepts a 0 later than a 1.
WIDTHS = {f"{pulse}_stores_{stored}": (pulse, stored)
          for pulse, stored in (("clock_high", 1), ("clock_high", 0), ("clock_low", 1), ("clock_low", 0),
                                ("clear_active", 0))}
WIDTH_TRANSITION_NS = 0.03

# Bisection ranges
BISECTION_STEPS = 8
RANGES_NS = {
    "setup": (-1.0, 2.5),
    "hold": (-1.5, 2.0),
    "recovery": (-1.0, 2.5),
    "removal": (-1.5, 2.0),
    "width": (0.06, 2.5),
}
PASS_SHARE = 0.1

# A pass or fail needs only the final level, so bisection runs let ngspice choose steps up to this one
STEPS_PER_OUTPUT_EDGE = 20
BISECTION_STEP_NS = 0.05

# The output edge into the smallest loads is far shorter than any internal edge, and a step under this one
# moved no delay by as much as 1 ps in trials at tt
FINEST_STEP_NS = 0.006


@dataclass(frozen=True)
class Event:
    pin: str
    time: float
    level: int
    ramp: float


@dataclass(frozen=True)
class Start:
    """Settled state that a run begins in: the level of each leading input and the stored value."""
    levels: tuple
    stored: int

    def text(self):
        return ", ".join(f"{pin}={level}" for pin, level in self.levels) + f", Q stored {self.stored}"


@dataclass(frozen=True)
class Run:
    """One transient: its events from a start, the time its last window ends and its load."""
    name: str
    start: Start
    events: list
    end_ns: float
    load_pf: float


@dataclass(frozen=True)
class FlipFlopJob:
    """One table or figure of a flip-flop: kind is clock, clear, a constraint or a width."""
    cell: str
    corner: object
    kind: str
    edge: str = ""
    related: str = field(default="", compare=False)
    pin: str = field(default="", compare=False)

    @property
    def name(self):
        return f"{self.kind}_{self.edge}" if self.edge else self.kind

    @property
    def arc(self):
        return f"{self.kind} {self.edge}".strip()

    def error(self, reason):
        return runner.CharacteriseError(self.cell, self.arc, self.corner.name, reason)


def pins(cell):
    """Data, clock and clear pin of a flip-flop, with the clear's active level."""
    data, clock = cell.flip_flop["next_state"].strip(), cell.flip_flop["clocked_on"].strip()
    clear, active = clear_pin(cell)
    for name in (data, clock):
        if name not in cell.inputs:
            raise ValueError(f"{cell.name}: {name!r} is not an input pin")
    return data, clock, clear, active


def jobs(cell_name, corner):
    cell = DESCRIPTIONS[cell_name]
    _, clock, clear, _ = pins(cell)
    output = next(iter(cell.outputs))
    found = [FlipFlopJob(cell_name, corner, "clock", related=clock, pin=output),
             FlipFlopJob(cell_name, corner, "clear", related=clear, pin=output)]
    found += [FlipFlopJob(cell_name, corner, kind, edge) for kind, edge in CONSTRAINTS]
    found += [FlipFlopJob(cell_name, corner, "width", name) for name in WIDTHS]
    return found


def settle_ns(transition_ns, load_pf):
    """Time an edge needs to settle: as for a combinational arc, and the flip-flop's own delay on top."""
    timing = runner.Timing.of(transition_ns, load_pf)
    return (timing.second - timing.start) * 1e9 + OWN_DELAY_NS


def bisection_step_ns(kind):
    """Width of the last interval of a bisection, by which a constraint or width can overstate."""
    low, high = RANGES_NS[kind]
    return (high - low) / 2 ** BISECTION_STEPS


# Event sequences

def first_edge_ns(ramp):
    """Centre of the first edge of a run, whose ramp then begins FIRST_EVENT_NS after the start."""
    return FIRST_EVENT_NS + ramp / 2


def start(cell, data_level, clock_level, cleared, stored):
    data, clock, clear, active = pins(cell)
    levels = ((data, data_level), (clock, clock_level), (clear, active if cleared else 1 - active))
    return Start(levels, stored)


def constraint_events(cell, kind, edge, separation, clock_transition, pin_transition):
    """Start, events of one run and the level Q must end at; the timed clock edge lies at the returned time.

    The earlier of the two timed edges comes first, so a run is only as long as its separation needs.
    """
    data, clock, clear, active = pins(cell)
    pin_ramp, clock_ramp = grid.ramp_ns(pin_transition), grid.ramp_ns(clock_transition)
    rises = edge == "rise"

    # Recovery and removal still start from the clear, with the whole range before the clock edge. Runs from
    # the first timed edge moved three of 18 boundaries of gorse_dfrq_1 at tt by one bisection step.
    if kind in ("recovery", "removal"):
        untimed = grid.ramp_ns(UNTIMED_TRANSITION_NS)
        edge_at = slot_ns(1) + (RANGES_NS[kind][1] + max(pin_ramp, clock_ramp))
        release = edge_at - separation if kind == "recovery" else edge_at + separation
        events = [Event(data, FIRST_EVENT_NS, 1, untimed), Event(clear, release, 1 - active, pin_ramp),
                  Event(clock, edge_at, 1, clock_ramp)]
        return start(cell, 0, 0, True, 0), events, edge_at, 1 if kind == "recovery" else 0

    # Setup and hold, each from the stored value that the timed data edge must change
    expected = int(rises) if kind == "setup" else int(not rises)
    before = separation if kind == "setup" else -separation
    edge_at = max(first_edge_ns(clock_ramp), first_edge_ns(pin_ramp) + before)
    events = [Event(data, edge_at - before, int(rises), pin_ramp), Event(clock, edge_at, 1, clock_ramp)]
    return start(cell, int(not rises), 0, False, 1 - expected), events, edge_at, expected


def slot_ns(leads):
    """Time that lies a number of leads after the first event of a run from the clear."""
    return FIRST_EVENT_NS + leads * LEAD_NS


def released(cell, ramp):
    """The clear let go at the first event, with clock and data low, which leaves Q low."""
    _, _, clear, active = pins(cell)
    return [Event(clear, FIRST_EVENT_NS, 1 - active, ramp)]


def load_one(cell, ramp):
    """Data high a lead after the first event and one clock pulse after it, which leaves Q high and the clock low."""
    data, clock, _, _ = pins(cell)
    return [Event(data, slot_ns(1), 1, ramp), Event(clock, slot_ns(2), 1, ramp), Event(clock, slot_ns(3), 0, ramp)]


def width_events(cell, which, width):
    """Start, events of one pulse of the given width, its trailing edge and the level Q must end at.

    Pulse widths start from the clear and bring the cell into its state by their own edges. A run from the
    settled state moved the CLK low width of gorse_tmrdfrq_1 at ss by one bisection step. Where the pulse must
    store a 0, a clock pulse with data high first stores a 1. Data then moves to the value to store while the
    clock sits at its level before the pulse.
    """
    data, clock, clear, active = pins(cell)
    pulse, stored = WIDTHS[which]
    sharp = grid.ramp_ns(WIDTH_TRANSITION_NS)
    cleared = start(cell, 0, 0, True, 0)
    events = released(cell, sharp)
    slot = 1
    if stored == 0:
        events += load_one(cell, sharp)
        slot = 4

    if pulse == "clear_active":
        first = slot_ns(slot)
        events += [Event(clear, first, active, sharp), Event(clear, first + width, 1 - active, sharp)]
        return cleared, events, first + width, 0

    level = 1 if pulse == "clock_high" else 0
    if level == 0:
        events.append(Event(clock, slot_ns(slot), 1, sharp))
        slot += 1
    events.append(Event(data, slot_ns(slot), stored, sharp))
    first = slot_ns(slot + 1)
    events += [Event(clock, first, level, sharp), Event(clock, first + width, 1 - level, sharp)]
    return cleared, events, first + width, stored


def clock_events(cell, transition_ns, load_pf):
    """Q rises at one clock edge and falls at the next, then a rising edge leaves Q alone. Each falling
    edge between them leaves Q alone too.

    Returns the start, the events, the windows (clock edge, end, input rises, output edge or None) and the end.
    """
    data, clock, _, _ = pins(cell)
    untimed, timed = grid.ramp_ns(UNTIMED_TRANSITION_NS), grid.ramp_ns(transition_ns)
    settle = settle_ns(transition_ns, load_pf)
    events = []
    at, windows = first_edge_ns(timed), []
    for level, output in ((1, "rise"), (0, None), (1, "fall"), (0, None), (1, None)):
        events.append(Event(clock, at, level, timed))
        windows.append((at - timed / 2, at - timed / 2 + settle, bool(level), output))
        at += settle
        if output == "rise":
            events.append(Event(data, at + LEAD_NS / 2, 0, untimed))
            at += LEAD_NS
    return start(cell, 1, 0, False, 0), events, windows, at


def clear_events(cell, transition_ns, load_pf, side_state):
    """Q held high with data and clock at their side state, then the timed clear edges."""
    _, _, clear, active = pins(cell)
    timed = grid.ramp_ns(transition_ns)
    settle = settle_ns(transition_ns, load_pf)
    data_level, clock_level = side_state
    at = first_edge_ns(timed)
    events = [Event(clear, at, active, timed), Event(clear, at + settle, 1 - active, timed)]
    windows = [(at - timed / 2, at - timed / 2 + settle, bool(active), "fall"),
               (at + settle - timed / 2, at + 2 * settle - timed / 2, not active, None)]
    return start(cell, data_level, clock_level, False, 1), events, windows, at + 2 * settle


def arc_events(cell, kind, transition_ns, load_pf, side_state):
    if kind == "clock":
        return clock_events(cell, transition_ns, load_pf)
    return clear_events(cell, transition_ns, load_pf, side_state)


def sources(cell, start, events):
    """Piecewise-linear corner points of each input, from its level at the start. A pin tied to another takes
    that pin's level and edges."""
    levels = dict(start.levels)
    found = {}
    for pin in cell.inputs:
        leader = cell.leaders.get(pin, pin)
        level = levels[leader]
        points = [(0.0, level)]
        for event in sorted((event for event in events if event.pin == leader), key=lambda event: event.time):
            begin = event.time - event.ramp / 2
            if begin <= points[-1][0]:
                raise ValueError(f"{cell.name}: the edge of {pin} at {event.time:.4g} ns overlaps the one before it")
            points += [(begin, level), (event.time + event.ramp / 2, event.level)]
            level = event.level
        found[pin] = points
    return found


# Deck text

def step_and_stop(events, load_pf, end_ns, coarse):
    if coarse:
        step = BISECTION_STEP_NS
    else:
        fastest = min([event.ramp for event in events] + [grid.ramp_ns(UNTIMED_TRANSITION_NS)])
        step = max(runner.output_edge_ns(fastest, load_pf) / STEPS_PER_OUTPUT_EDGE, FINEST_STEP_NS)
    step = runner.seconds(step)
    return step, runner.stop_time(end_ns * 1e-9, step)


def probes(cell):
    return ([f"v({pin})" for pin in cell.inputs] + [f"v({pin})" for pin in cell.outputs]
            + [f"i(Vpin_{pin})" for pin in cell.inputs] + ["i(Vrail_VDD)"])


def source_text(points, vdd):
    return runner.pwl((time * 1e-9, vdd * level) for time, level in points)


def nodesets(cell, start, vdd):
    """Nodeset lines that steer the operating point into the start: Q and the latch nodes that the cell's
    description names. An active clear decides the state alone and takes none."""
    _, _, clear, active = pins(cell)
    if dict(start.levels)[clear] == active:
        return []
    levels = {pin: dict(start.levels)[cell.leaders.get(pin, pin)] for pin in cell.inputs}
    state = {**levels, cell.node: start.stored}
    found = [(pin, evaluate(function, state)) for pin, function in cell.outputs.items()]
    found += [(f"x0.{node}", evaluate(function, state)) for node, function in cell.nodesets.items()]
    return [f".nodeset v({node})={vdd * level}" for node, level in found]


def deck(job, ports, runs, coarse):
    """One ngspice process for several runs of equal shape from one start. The load is altered between runs
    where it changes, which gives the same waves as a process of its own."""
    cell = DESCRIPTIONS[job.cell]
    vdd = job.corner.vdd
    lines, instance = runner.header(job, ports)
    begin = runs[0].start
    first = sources(cell, begin, runs[0].events)
    lines += [f"Vpin_{pin} {pin} 0 pwl({source_text(points, vdd)})" for pin, points in first.items()]
    lines += nodesets(cell, begin, vdd)
    load = runs[0].load_pf
    lines += [f"Cload {next(iter(cell.outputs))} 0 {load}p", instance, ""] + runner.CONTROL_START
    for run in runs:
        if run.start != begin:
            raise job.error(f"run {run.name} starts from {run.start.text()}, the first from {begin.text()}")
        points = sources(cell, run.start, run.events)
        if any(len(points[pin]) != len(first[pin]) for pin in cell.inputs):
            raise job.error(f"run {run.name} has another number of edges than the first")
        if run.load_pf != load:
            load = run.load_pf
            lines.append(f"alter Cload = {load * 1e-12:.6g}")
        step, stop = step_and_stop(run.events, load, run.end_ns, coarse)
        lines += [f"alter @Vpin_{pin}[pwl] = [ {source_text(points[pin], vdd)} ]" for pin in cell.inputs]
        lines += [f"tran {step} {stop} 0 {step}", f"wrdata {run.name}.txt {' '.join(probes(cell))}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate_runs(job, ports, folder, runs, deck_name, coarse=False):
    """Waves of each run, after checking that each began in its start, and the core-seconds of the process."""
    cell = DESCRIPTIONS[job.cell]
    vdd = job.corner.vdd
    begin = runs[0].start
    (folder / f"{deck_name}.sp").write_text(deck(job, ports, runs, coarse))
    try:
        core_seconds = runner.ngspice(job, folder, f"{deck_name}.sp", f"{deck_name}.log")
    except runner.CharacteriseError as error:
        raise job.error(f"from {begin.text()}: {error.reason}") from None

    waves = {}
    for run in runs:
        name = run.name
        path = folder / f"{name}.txt"
        waves[name] = runner.read_columns(job, path, ["time"] + probes(cell), least_rows=10)
        if waves[name]["time"][-1] < run.end_ns * 1e-9 * (1 - 1e-6):
            raise job.error(f"{path.name} ends at {waves[name]['time'][-1]:.4g} s, before {run.end_ns:.4g} ns")

        # The operating point must have found the start, or every figure of the run would be of another state
        for pin, function in cell.outputs.items():
            expected = vdd * evaluate(function, {cell.node: begin.stored})
            found = waves[name][f"v({pin})"][0]
            if abs(found - expected) > runner.SETTLED_SHARE * vdd:
                raise job.error(f"{path.name}: {pin} starts at {found:.4g} V, not at {expected:g} V, so the "
                                f"operating point missed the start {begin.text()}")
    return waves, core_seconds


# Bisection runs

def passes(job, wave, check_ns, expected, vdd):
    output = next(iter(DESCRIPTIONS[job.cell].outputs))
    final = measure.value_at(wave["time"], wave[f"v({output})"], check_ns * 1e-9)
    return abs(final - vdd * expected) <= PASS_SHARE * vdd


def trials(job, ports, folder, build, load_pf, tag, separations):
    """Pass or fail of each (point, separation), all in one ngspice process, and its core-seconds."""
    runs, checks = [], []
    for index, (point, separation) in enumerate(separations):
        run_start, events, check_ns, expected = build(point, separation)
        runs.append(Run(f"{tag}_{index}", run_start, events, check_ns, load_pf))
        checks.append((point, separation, check_ns, expected))
    waves, core_seconds = simulate_runs(job, ports, folder, runs, tag, coarse=True)
    verdicts = [(point, separation, passes(job, waves[run.name], check_ns, expected, job.corner.vdd))
                for run, (point, separation, check_ns, expected) in zip(runs, checks)]
    return verdicts, core_seconds


def bisect(job, ports, folder, points, build, load_pf):
    """Least passing separation at each point. `build(point, separation)` gives the start, events, check time
    and level.

    Both ends of the range are simulated first. The upper one must pass and the lower one fail, so that a
    constraint outside the range is never printed.
    """
    low, high = RANGES_NS[job.kind]
    ends = [(point, value) for point in points for value in (low, high)]
    verdicts, core_seconds = trials(job, ports, folder, build, load_pf, "ends", ends)
    for point, separation, passed in verdicts:
        if separation == high and not passed:
            raise job.error(f"point {point}: fails even at {high} ns, the top of the range")
        if separation == low and passed:
            raise job.error(f"point {point}: passes even at {low} ns, the bottom of the range")

    bounds = {point: [low, high] for point in points}
    for step in range(BISECTION_STEPS):
        middles = [(point, (bounds[point][0] + bounds[point][1]) / 2) for point in points]
        verdicts, seconds = trials(job, ports, folder, build, load_pf, f"step{step}", middles)
        core_seconds += seconds
        for point, separation, passed in verdicts:
            bounds[point][1 if passed else 0] = separation
    return {point: bounds[point][1] for point in points}, core_seconds, 1 + BISECTION_STEPS


def constraint(job, ports, folder):
    cell = DESCRIPTIONS[job.cell]
    size = len(CONSTRAINT_TRANSITIONS_NS)
    points = [(row, column) for row in range(size) for column in range(size)]

    def build(point, separation):
        clock_transition, pin_transition = (CONSTRAINT_TRANSITIONS_NS[index] for index in point)
        run_start, events, _, expected = constraint_events(cell, job.kind, job.edge, separation, clock_transition,
                                                           pin_transition)
        last = max(event.time + event.ramp / 2 for event in events)
        return run_start, events, last + settle_ns(max(clock_transition, pin_transition), CONSTRAINT_LOAD_PF), expected

    found, core_seconds, processes = bisect(job, ports, folder, points, build, CONSTRAINT_LOAD_PF)
    table = [[found[(row, column)] for column in range(size)] for row in range(size)]
    return {"job": job.name, "kind": job.kind, "edge": job.edge, "table": table,
            "transients": 2 * len(points) + BISECTION_STEPS * len(points), "processes": processes,
            "core_seconds": core_seconds}


def width(job, ports, folder):
    cell = DESCRIPTIONS[job.cell]

    def build(point, separation):
        run_start, events, last_edge, expected = width_events(cell, job.edge, separation)
        return run_start, events, last_edge + settle_ns(WIDTH_TRANSITION_NS, CONSTRAINT_LOAD_PF), expected

    found, core_seconds, processes = bisect(job, ports, folder, [(0, 0)], build, CONSTRAINT_LOAD_PF)
    return {"job": job.name, "kind": job.kind, "edge": job.edge, "width_ns": found[(0, 0)],
            "transients": 2 + BISECTION_STEPS, "processes": processes, "core_seconds": core_seconds}


# Clock and clear arcs

def blank():
    return [[None] * len(grid.LOADS_PF) for _ in grid.TRANSITIONS_NS]


def keep_worse(table, row, column, value):
    """Enters a value unless an earlier side state gave a larger one."""
    old = table[row][column]
    table[row][column] = value if old is None else max(old, value)


def add_quiet(job, result, wave, row, column, window):
    """Supply energy of a window in which Q holds, and at the capacitance point the related pin's
    capacitance, which replaces any that an earlier window gave."""
    vdd = job.corner.vdd
    begin, end, rising, _ = window
    key = "rise" if rising else "fall"
    supply = -vdd * measure.integral(wave["time"], wave["i(Vrail_VDD)"], begin * 1e-9, end * 1e-9)
    result["quiet_energy_pj"].setdefault(key, blank())[row][column] = supply * 1e12
    if (row, column) == (grid.CAPACITANCE_TRANSITION, grid.CAPACITANCE_LOAD):
        capacitance = runner.pin_capacitance_pf(wave, job.related, rising, begin * 1e-9, end * 1e-9, vdd)
        result["capacitance_pf"][key] = capacitance


def add_edge(job, result, wave, row, column, window):
    """Delay, slew and energy of an output edge, each the worse over side states, and at the capacitance
    point the related pin's capacitance unless an earlier window gave it."""
    begin, end, rising, output = window
    target, found = runner.measure_edge(job, wave, job.corner.vdd, grid.LOADS_PF[column], rising, output == "rise",
                                        begin * 1e-9, end * 1e-9)
    if (row, column) == (grid.CAPACITANCE_TRANSITION, grid.CAPACITANCE_LOAD):
        result["capacitance_pf"].setdefault(found["input"], found["capacitance"])
    for key, value in ((f"cell_{target}", found["delay"]), (f"{target}_transition", found["slew"]),
                       (f"{target}_energy_pj", found["energy"])):
        keep_worse(result["tables"].setdefault(key, blank()), row, column, value)
    result["windows_ns"].setdefault(target, blank())[row][column] = found["window_ns"]


def add_point(job, result, wave, row, column, windows):
    """Everything that the windows of one grid point measure, added to the tables of the arc."""
    for window in windows:
        begin, end, rising, output = window
        if (row, column) == (grid.CAPACITANCE_TRANSITION, grid.CAPACITANCE_LOAD):
            for pin, found in result["tied_capacitance_pf"].items():
                capacitance = runner.pin_capacitance_pf(wave, pin, rising, begin * 1e-9, end * 1e-9, job.corner.vdd)
                found.setdefault("rise" if rising else "fall", capacitance)
        try:
            if output is None:
                add_quiet(job, result, wave, row, column, window)
            else:
                add_edge(job, result, wave, row, column, window)
        except measure.MeasureError as error:
            where = f"transition {grid.TRANSITIONS_NS[row]} ns, load {grid.LOADS_PF[column]} pF"
            raise job.error(f"{where}: {error}") from None


def measured_windows(job, row, column, windows, end):
    """The windows of a run that fill a table, and where the run may stop. The clear's release leaves Q alone
    and gives only the clear pin's capacitance, so away from the capacitance point a clear run stops as its
    timed edge's window ends."""
    if job.kind != "clear" or (row, column) == (grid.CAPACITANCE_TRANSITION, grid.CAPACITANCE_LOAD):
        return windows, end
    return windows[:1], windows[0][1]


def delay_tables(job, ports, folder):
    """5 by 5 tables of the clock or clear arc, the energy of each edge and the related pin's capacitance."""
    cell = DESCRIPTIONS[job.cell]
    result = {"job": job.name, "kind": job.kind, "related": job.related, "pin": job.pin,
              "tables": {}, "windows_ns": {}, "quiet_energy_pj": {}, "capacitance_pf": {},
              "tied_capacitance_pf": {pin: {} for pin in followers(cell, job.related)[1:]},
              "side_delays_ns": {}, "processes": 0, "core_seconds": 0.0}

    # Worst side states first
    side_states = [None]
    if job.kind == "clear":
        side_states, result["side_delays_ns"], result["core_seconds"] = worst_side_states(job, ports, folder)
        result["processes"] += len(result["side_delays_ns"])

    # One process for each side state, since the nodesets of a start cannot be altered
    waves, windows = {}, {}
    for index, side_state in enumerate(side_states):
        runs = []
        for column, load in enumerate(grid.LOADS_PF):
            for row, transition in enumerate(grid.TRANSITIONS_NS):
                run_start, events, found, end = arc_events(cell, job.kind, transition, load, side_state)
                found, end = measured_windows(job, row, column, found, end)
                windows[row, column, index] = found
                runs.append(Run(f"point_{row}_{column}_{index}", run_start, events, end, load))
        found, seconds = simulate_runs(job, ports, folder, runs, "grid" if index == 0 else f"grid_{index}")
        waves.update(found)
        result["core_seconds"] += seconds
        result["processes"] += 1

    # Earlier side states first at each point, as the capacitance of a quiet window replaces an earlier one
    for column in range(len(grid.LOADS_PF)):
        for row, index in sorted((row, index) for row, at, index in windows if at == column):
            add_point(job, result, waves[f"point_{row}_{column}_{index}"], row, column, windows[row, column, index])

    result["transients"] = len(grid.TRANSITIONS_NS) * len(grid.LOADS_PF) * len(side_states)
    result["transients"] += len(result["side_delays_ns"])
    return result


def worst_side_states(job, ports, folder):
    """The side states of data and clock with the slowest clear edge and with its largest energy at the
    capacitance point, the delay and energy of each side state there, and the core-seconds of their processes."""
    cell = DESCRIPTIONS[job.cell]
    transition = grid.TRANSITIONS_NS[grid.CAPACITANCE_TRANSITION]
    load = grid.LOADS_PF[grid.CAPACITANCE_LOAD]
    side_states = [(data, clock) for data in (0, 1) for clock in (0, 1)]
    waves, windows, core_seconds = {}, {}, 0.0
    for data, clock in side_states:
        run_start, events, found, _ = clear_events(cell, transition, load, (data, clock))
        windows[data, clock], end = found[:1], found[0][1]
        name = f"side_{data}{clock}"
        found, seconds = simulate_runs(job, ports, folder, [Run(name, run_start, events, end, load)], name)
        waves.update(found)
        core_seconds += seconds

    delays, energies = {}, {}
    for data, clock in side_states:
        begin, end, rising, output = windows[data, clock][0]
        try:
            _, found = runner.measure_edge(job, waves[f"side_{data}{clock}"], job.corner.vdd, load, rising,
                                           output == "rise", begin * 1e-9, end * 1e-9)
        except measure.MeasureError as error:
            raise job.error(f"side state data {data}, clock {clock}: {error}") from None
        delays[data, clock], energies[data, clock] = found["delay"], found["energy"]
    chosen = list(dict.fromkeys((largest(delays), largest(energies))))
    probe = {f"data {data} clock {clock}": {"delay_ns": delays[data, clock], "energy_pj": energies[data, clock]}
             for data, clock in side_states}
    return chosen, probe, core_seconds


def largest(values):
    """The key of the largest value; the first of equal ones."""
    if not values:
        raise ValueError("no side state was run")
    return max(values, key=values.get)


def data_capacitance(job, ports, folder):
    """Pin capacitance of the data pin, from its own edges while the clock is low."""
    cell = DESCRIPTIONS[job.cell]
    data, _, _, _ = pins(cell)
    timed = grid.ramp_ns(grid.TRANSITIONS_NS[grid.CAPACITANCE_TRANSITION])
    at = first_edge_ns(timed)
    rise, fall = Event(data, at, 1, timed), Event(data, at + 2 * LEAD_NS + timed, 0, timed)
    runs = [Run("data", start(cell, 0, 0, False, 0), [rise, fall], fall.time + 2 * LEAD_NS + timed, grid.LOADS_PF[0])]
    waves, core_seconds = simulate_runs(job, ports, folder, runs, "data")
    found = {}
    for key, event in (("rise", rise), ("fall", fall)):
        begin = event.time - timed / 2
        end = begin + LEAD_NS + timed
        found[key] = runner.pin_capacitance_pf(waves["data"], data, key == "rise", begin * 1e-9, end * 1e-9,
                                               job.corner.vdd)
    return found, core_seconds


def run(job, netlists, out):
    folder, ports = runner.prepare(job, netlists, out)
    if job.kind == "width":
        return width(job, ports, folder)
    if job.kind not in ("clock", "clear"):
        return constraint(job, ports, folder)
    result = delay_tables(job, ports, folder)
    if job.kind == "clock":
        result["data_capacitance_pf"], seconds = data_capacitance(job, ports, folder)
        result["core_seconds"] += seconds
        result["processes"] += 1
        result["transients"] += 1
    return result


# JSON results

def arc_entries(cell, by_name, leakage_nw):
    """Clock and clear arcs, with the leakage taken off each energy; pins tied to the clear take its arc."""
    data, clock, clear, _ = pins(cell)
    output = next(iter(cell.outputs))
    found = []
    for kind, related, edges, sense, timing_type in (("clock", clock, ("rise", "fall"), "non_unate", "rising_edge"),
                                                    ("clear", clear, ("fall",), "positive_unate", "clear")):
        result = by_name[kind]
        entry = {"related": related, "pin": output, "sense": sense, "type": timing_type}
        for target in edges:
            for key in (f"cell_{target}", f"{target}_transition"):
                entry[key] = significant(result["tables"][key])
            energy = measure.less_leakage(result["tables"][f"{target}_energy_pj"], result["windows_ns"][target],
                                          leakage_nw)
            entry[f"{target}_energy_pj"] = significant(energy)
        found += [{**entry, "related": pin} for pin in (followers(cell, clear) if kind == "clear" else (related,))]
    return found


def constraint_entries(cell, by_name):
    """Setup and hold of the data pin, recovery and removal of the clear and every pin tied to it."""
    data, clock, clear, _ = pins(cell)
    found = []
    for kind, pin, edges in (("setup", data, ("rise", "fall")), ("hold", data, ("rise", "fall")),
                             ("recovery", clear, ("rise",)), ("removal", clear, ("rise",))):
        entry = {"pin": pin, "related": clock, "type": f"{kind}_rising"}
        for edge in edges:
            entry[f"{edge}_constraint"] = significant(by_name[f"{kind}_{edge}"]["table"])
        found += [{**entry, "pin": other} for other in (followers(cell, clear) if pin == clear else (pin,))]
    return found


def pulse_widths(cell, by_name):
    """Least pulse widths of each pin, each the larger over the values that its pulse stores."""
    _, clock, clear, active = pins(cell)
    least = {}
    for name, (pulse, _) in WIDTHS.items():
        width = by_name[f"width_{name}"]["width_ns"]
        least[pulse] = max(least.get(pulse, width), width)
    found = {clock: {"high": least["clock_high"], "low": least["clock_low"]}}
    for pin in followers(cell, clear):
        found[pin] = {"low" if active == 0 else "high": least["clear_active"]}
    return found


def assemble(cell_name, corner, results, leakage):
    """The JSON results of a flip-flop, with the mean leakage over its settled states taken off each energy."""
    cell = DESCRIPTIONS[cell_name]
    data, clock, clear, _ = pins(cell)
    by_name = {result["job"]: result for result in results}
    expected = [job.name for job in jobs(cell_name, corner)] + ["leakage"]
    missing = [name for name in expected if name not in by_name]
    if missing:
        raise runner.CharacteriseError(cell_name, missing[0], corner.name, "no result")
    leakage_nw = sum(entry["value"] for entry in leakage) / len(leakage)

    # Clock energy
    clock_result = by_name["clock"]
    settle = [[settle_ns(transition, load) for load in grid.LOADS_PF] for transition in grid.TRANSITIONS_NS]
    clock_energy = {key: significant(measure.less_leakage(clock_result["quiet_energy_pj"][key], settle, leakage_nw))
                    for key in ("rise", "fall")}

    # Pin capacitance
    capacitances = {
        data: clock_result["data_capacitance_pf"],
        clock: clock_result["capacitance_pf"],
        clear: by_name["clear"]["capacitance_pf"],
        **by_name["clear"].get("tied_capacitance_pf", {}),
    }
    for pin, found in capacitances.items():
        if set(found) != {"rise", "fall"}:
            raise runner.CharacteriseError(cell_name, f"pin {pin}", corner.name, "no capacitance of both edges")

    return {
        **grid.heading(cell_name, corner),
        "constraint_index_ns": list(CONSTRAINT_TRANSITIONS_NS),
        "pins": {pin: {f"{key}_capacitance_pf": significant(value) for key, value in found.items()}
                 for pin, found in capacitances.items()},
        "arcs": arc_entries(cell, by_name, leakage_nw),
        "constraints": constraint_entries(cell, by_name),
        "pulse_widths_ns": {pin: {key: significant(value) for key, value in found.items()}
                            for pin, found in pulse_widths(cell, by_name).items()},
        "clock_energy_pj": clock_energy,
        "leakage_nw": [{"state": entry["state"], "value": significant(entry["value"])} for entry in leakage],
        "runs": {"transients": sum(result["transients"] for result in results),
                 "ngspice_processes": sum(result["processes"] for result in results)},
        "core_seconds": round(sum(result["core_seconds"] for result in results), 2),
    }
