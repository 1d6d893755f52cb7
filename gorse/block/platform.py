"""Template numbers and cell lists for the block platform, printed as the sed script that make block-platform applies."""

import re
import sys
from fractions import Fraction

from gorse import template
from gorse.cells import fills, physical_cells, tap

# Placeholders that make fills
MADE_BY_MAKE = ("PDK_ROOT", "FLOW_HOME", "GORSE", "CELLS")


def length(value):
    """A length as the platform files write it: 0 bare, otherwise two decimals or more if the value needs them."""
    exact = Fraction(str(value))
    if exact * 1000 != round(exact * 1000):
        raise ValueError(f"{value} is finer than 0.001 um")
    if exact == 0:
        return "0"
    text = f"{float(exact):.3f}"
    return text[:-1] if text.endswith("0") else text


def values():
    return {
        "SITE_NAME": template.SITE_NAME,
        "METAL1_PITCH": length(template.METAL1_PITCH),
        "METAL1_OFFSET": length(template.METAL1_OFFSET),
        "METAL2_PITCH": length(template.METAL2_PITCH),
        "METAL2_OFFSET": length(template.METAL2_OFFSET),
        "RAIL_WIDTH": length(template.RAIL_WIDTH),
        "DONT_USE_CELLS": " ".join(physical_cells()),
        "TAP_CELL": tap(),
        "FILL_CELLS": " ".join(fills()),
    }


def sed_script(found):
    lines = []
    for name, value in found.items():
        # The script uses | as its delimiter, and sed reads & and \ in a replacement
        if re.search(r"[|&\\\n]", value):
            raise ValueError(f"@{name}@ value {value!r} holds a character sed would not copy")
        lines.append(f"s|@{name}@|{value}|g")
    return "\n".join(lines) + "\n"


def main():
    try:
        script = sed_script(values())
    except ValueError as error:
        print(f"gorse.block.platform: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(script)
    return 0


if __name__ == "__main__":
    sys.exit(main())
