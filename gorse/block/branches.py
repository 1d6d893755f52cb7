"""Branch of each instance of the register bank, read from its name."""

import re

# strobeK_*, resetK_* and voterK
BRANCH_NAME = re.compile(r"(?:strobe|reset)(?P<tree>0|[1-9]\d*)_\w+|voter(?P<voter>0|[1-9]\d*)")


def branch(name):
    """Branch index of an instance of the bank, or None for one that serves every branch or none."""
    found = BRANCH_NAME.fullmatch(name)
    if found is None:
        return None
    return int(found["tree"] if found["tree"] is not None else found["voter"])
