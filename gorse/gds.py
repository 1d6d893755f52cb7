"""A GDS file of one top cell, read with KLayout."""

import re
from pathlib import Path

import klayout.db as db

HEADER = b"\x00\x06\x00\x02"


class GdsError(Exception):
    pass


def reason(error):
    """First line of a KLayout error, without the file name and call that the caller gives anyway."""
    first = (str(error).splitlines() or [""])[0]
    return re.sub(r"(,? in file: .*| in \w+\.\w+)$", "", first)


def read_gds(path):
    """The layout of a GDS and its one top cell. Messages leave the file name to the caller."""
    path = Path(path)
    if not path.is_file():
        raise GdsError("no such file")
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(HEADER))
    except OSError as error:
        raise GdsError(f"cannot read ({error.strerror})") from None
    if not header:
        raise GdsError("empty file, not a GDS")
    if header != HEADER:
        raise GdsError("not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"unreadable GDS ({reason(error)})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(sorted(cell.name for cell in tops)[:4])
        raise GdsError(f"{len(tops)} top cells ({names}), where one is expected")
    return layout, tops[0]
