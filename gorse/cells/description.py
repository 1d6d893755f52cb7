from dataclasses import dataclass, field

from gorse import template


@dataclass(frozen=True)
class Cell:
    """What the code needs to know of a cell besides its drawing."""
    name: str
    sites: int
    inputs: tuple = ()
    outputs: dict = field(default_factory=dict)
    state: dict = field(default_factory=dict)
    flip_flop: dict = field(default_factory=dict)
    nodesets: dict = field(default_factory=dict)
    tied: tuple = ()
    metal2_pins: tuple = ()
    vectors: tuple = ()

    def __post_init__(self):
        if self.sites < 1:
            raise ValueError(f"{self.name}: {self.sites} sites")
        unknown = [pin for pin in self.metal2_pins if pin not in self.inputs and pin not in self.outputs]
        if unknown:
            raise ValueError(f"{self.name}: Metal2 pin {unknown[0]} is not a pin of the cell")
        self.check_tied()

    def check_tied(self):
        if not self.tied:
            return
        if not self.flip_flop:
            raise ValueError(f"{self.name}: tied inputs are taken only in flip-flops")
        pins = [pin for group in self.tied for pin in group]
        if len(set(pins)) != len(pins) or any(len(group) < 2 for group in self.tied):
            raise ValueError(f"{self.name}: tied groups {self.tied} overlap or hold one pin")
        unknown = [pin for pin in pins if pin not in self.inputs]
        if unknown:
            raise ValueError(f"{self.name}: tied pin {unknown[0]} is not an input")

    @property
    def leaders(self):
        """{pin: the first pin of its group} for every input that is legal only when equal to another."""
        return {pin: group[0] for group in self.tied for pin in group[1:]}

    @property
    def free_inputs(self):
        return tuple(pin for pin in self.inputs if pin not in self.leaders)

    @property
    def legal(self):
        """Sign-off's condition on the inputs: each tied pin equal to the next of its group."""
        terms = [f"!({first} ^ {second})" for group in self.tied for first, second in zip(group, group[1:])]
        return " & ".join(terms)

    @property
    def node(self):
        """The internal node of a state-holding cell, or None."""
        if self.flip_flop:
            return "IQ"
        if not self.state:
            return None
        if len(self.state) != 1:
            raise ValueError(f"{self.name}: {len(self.state)} internal nodes, the characteriser takes one")
        return next(iter(self.state))

    @property
    def area(self):
        return round(self.sites * template.SITE_WIDTH * template.ROW_HEIGHT, 4)

    @property
    def width(self):
        return round(self.sites * template.SITE_WIDTH, 3)

    @property
    def physical(self):
        return not self.outputs
