"""Logic of each cell as the Liberty and the characteriser see it."""

import importlib
import itertools
from dataclasses import dataclass, field

from gorse import template
from gorse.cells import CELLS as LIBRARY


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple = ()
    outputs: dict = field(default_factory=dict)
    sites: int = 0

    @property
    def area(self):
        return round(self.sites * template.SITE_WIDTH * template.ROW_HEIGHT, 4)

    @property
    def physical(self):
        return not self.outputs


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    side_states: tuple


def from_generator(name):
    """The cell as its generator states it: sites, inputs and output functions."""
    generator = importlib.import_module(f"gorse.cells.{name}")
    return Cell(name, tuple(getattr(generator, "INPUTS", ())), dict(getattr(generator, "OUTPUTS", {})), generator.SITES)


CELLS = {name: from_generator(name) for name in LIBRARY}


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


def arcs(cell):
    """Every input-to-output arc, with the side states that make the output follow the input."""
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
