"""Index values of the delay, slew and energy tables."""

# Input transitions, 20 % to 80 %, in ns
TRANSITIONS_NS = (0.03, 0.1, 0.3, 0.8, 2.0)

# Output loads in pF. The middle one is about four inverter inputs.
LOADS_PF = (0.002, 0.007, 0.02, 0.05, 0.12)

# Share of the full swing that the 20 % to 80 % slew spans on a straight ramp
SLEW_SHARE = 0.6

# Pin capacitance comes from the point with the smallest load and this transition
CAPACITANCE_TRANSITION = 2
CAPACITANCE_LOAD = 0


def ramp_ns(transition_ns):
    return transition_ns / SLEW_SHARE


def points():
    for row, transition in enumerate(TRANSITIONS_NS):
        for column, load in enumerate(LOADS_PF):
            yield row, column, transition, load
