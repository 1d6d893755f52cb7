"""Index values of the delay, slew and energy tables."""

# Input transitions in ns
TRANSITIONS_NS = (0.03, 0.1, 0.3, 0.8, 2.0)

# Output loads in pF
LOADS_PF = (0.002, 0.007, 0.02, 0.05, 0.12)

# Slew share of a ramp
SLEW_SHARE = 0.6

# Pin capacitance grid point
CAPACITANCE_TRANSITION = 2
CAPACITANCE_LOAD = 0


def ramp_ns(transition_ns):
    """Length of a straight full-swing ramp whose 20 to 80 % slew is the given transition."""
    return transition_ns / SLEW_SHARE


def points():
    for row, transition in enumerate(TRANSITIONS_NS):
        for column, load in enumerate(LOADS_PF):
            yield row, column, transition, load


def significant(value):
    """A number, or nested lists of them, rounded to the six digits that the results keep."""
    if isinstance(value, list):
        return [significant(item) for item in value]
    return float(f"{value:.6g}")


def heading(cell_name, corner):
    """The fields that open every cell's results: cell, corner and the index of its tables."""
    return {
        "cell": cell_name,
        "corner": corner.name,
        "process": corner.process,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "index_transition_ns": list(TRANSITIONS_NS),
        "index_load_pf": list(LOADS_PF),
    }
