"""Arcs, walks and settled states derived from a cell's description."""

import itertools
from collections import deque
from dataclasses import dataclass


@dataclass(frozen=True)
class Step:
    """One input edge of a walk, with the levels after it and the output edge that it causes."""
    pin: str
    rises: bool
    levels: dict
    stored: int
    measured: bool = False
    output_rises: bool = False


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    side_states: tuple
    walk: tuple = ()


def evaluate(function, state):
    """Value of a Liberty function (!, &, |, ^, parentheses, pin names) for a dict of pin values."""
    tokens = function.replace("(", " ( ").replace(")", " ) ").replace("!", " not ")
    tokens = tokens.replace("&", " and ").replace("|", " or ").replace("^", " != ")
    words = tokens.split()
    allowed = {"(", ")", "not", "and", "or", "!=", "0", "1"}
    for word in words:
        if word not in allowed and word not in state:
            raise ValueError(f"function {function!r}: unknown name {word!r}")
    expression = " ".join(str(int(state[word])) if word in state else word for word in words)
    return int(bool(eval(expression, {"__builtins__": {}})))


def states(inputs):
    for values in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, values))


def legal_states(cell):
    """Every input state in which tied pins are equal, in the order of the cell's inputs."""
    for levels in states(cell.free_inputs):
        yield {pin: levels[cell.leaders.get(pin, pin)] for pin in cell.inputs}


def arcs(cell):
    """Every input-to-output arc, with the side states that make the output follow the input."""
    if cell.flip_flop:
        raise ValueError(f"{cell.name}: a flip-flop's arcs come from gorse.characterise.sequential")
    if cell.state:
        return state_arcs(cell)
    found = []
    for pin, function in cell.outputs.items():
        for related in cell.inputs:
            others = [name for name in cell.inputs if name != related]
            sides, senses = [], set()
            for side in states(others):
                low = evaluate(function, {**side, related: 0})
                high = evaluate(function, {**side, related: 1})
                if low != high:
                    sides.append(side)
                    senses.add("positive_unate" if high else "negative_unate")
            if not sides:
                continue
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            found.append(Arc(related, pin, sense, tuple(sides)))
    return found


def when(state):
    """Liberty 'when' text of an input state."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())


# State-holding cells

def stored_after(cell, levels, stored):
    """The internal node once it has settled on these input levels from `stored`."""
    node, function = cell.node, cell.state[cell.node]
    for _ in range(2):
        value = evaluate(function, {**levels, node: stored})
        if value == stored:
            return stored
        stored = value
    raise ValueError(f"{cell.name}: {node} does not settle at {when(levels)}")


def power_up(cell):
    """Input levels and internal node with every input low, which must set the node."""
    levels = {pin: 0 for pin in cell.inputs}
    settled = {stored_after(cell, levels, stored) for stored in (0, 1)}
    if len(settled) != 1:
        raise ValueError(f"{cell.name}: every input low leaves {cell.node} unknown")
    return levels, settled.pop()


def output_of(cell, pin, levels, stored):
    values = dict(levels)
    if cell.state or cell.flip_flop:
        values[cell.node] = stored
    return evaluate(cell.outputs[pin], values)


def leakage_states(cell):
    """Every settled state: the input levels, and for a state-holding cell also the outputs."""
    if cell.flip_flop:
        return flip_flop_states(cell)
    if not cell.state:
        return list(states(cell.inputs))
    found = []
    for levels in states(cell.inputs):
        for stored in (0, 1):
            if stored_after(cell, levels, stored) != stored:
                continue
            found.append({**levels, **{pin: output_of(cell, pin, levels, stored) for pin in cell.outputs}})
    return found


def state_key(state):
    return tuple(sorted(state.items()))


def path(cell, start, goal):
    """Input edges, one pin at a time, that take the cell from one settled state to another."""
    def key(levels, stored):
        return tuple(levels[pin] for pin in cell.inputs), stored

    seen = {key(*start): []}
    queue = deque([start])
    while queue:
        levels, stored = queue.popleft()
        steps = seen[key(levels, stored)]
        if key(levels, stored) == key(*goal):
            return steps
        for pin in cell.inputs:
            moved = {**levels, pin: 1 - levels[pin]}
            after = stored_after(cell, moved, stored)
            if key(moved, after) not in seen:
                seen[key(moved, after)] = steps + [Step(pin, bool(moved[pin]), moved, after)]
                queue.append((moved, after))
    raise ValueError(f"{cell.name}: no input sequence reaches {when(goal[0])} with {cell.node}={goal[1]}")


def state_arcs(cell):
    """One walk from power-up for each arc, through every edge of the related input that moves the output."""
    found = []
    for pin in cell.outputs:
        for related in cell.inputs:
            others = [name for name in cell.inputs if name != related]
            targets = []
            for rises in (True, False):
                for side in states(others):
                    for stored in (0, 1):
                        before = {**side, related: int(not rises)}
                        if stored_after(cell, before, stored) != stored:
                            continue
                        after = {**side, related: int(rises)}
                        settled = stored_after(cell, after, stored)
                        old, new = output_of(cell, pin, before, stored), output_of(cell, pin, after, settled)
                        if old != new:
                            targets.append((before, stored, Step(related, rises, after, settled, True, bool(new))))
            if not targets:
                continue

            walk, here = [], power_up(cell)
            for before, stored, edge in targets:
                walk += path(cell, here, (before, stored))
                walk.append(edge)
                here = (edge.levels, edge.stored)
            senses = {"positive_unate" if edge.rises == edge.output_rises else "negative_unate"
                      for _, _, edge in targets}
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            sides = tuple({name: before[name] for name in others} for before, _, _ in targets)
            found.append(Arc(related, pin, sense, sides, tuple(walk)))
    return found


# Flip-flops and tied inputs

def flip_flop_states(cell):
    """Every settled state of a flip-flop: the input levels with each stored value that the clear allows."""
    found = []
    for levels in legal_states(cell):
        cleared = evaluate(cell.flip_flop["clear"], levels)
        for stored in (0,) if cleared else (0, 1):
            found.append({**levels, **{pin: output_of(cell, pin, levels, stored) for pin in cell.outputs}})
    return found


def clear_pin(cell):
    """The clear pin and the level that clears: the one free input whose level alone decides the clear in
    every legal state. Tied pins follow it, so a clear written over a whole tied group also has one."""
    function = cell.flip_flop["clear"]
    found = [(pin, active) for pin in cell.free_inputs for active in (0, 1)
             if all(evaluate(function, levels) == (levels[pin] == active) for levels in legal_states(cell))]
    if len(found) != 1:
        raise ValueError(f"{cell.name}: clear {function.strip()!r} is not one input pin or its complement")
    return found[0]


def followers(cell, pin):
    """The pin and the inputs tied to it, which the characteriser drives together."""
    return (pin, *(other for other, leader in cell.leaders.items() if leader == pin))
