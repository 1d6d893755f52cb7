"""ngspice in batch mode with one thread, and the wrdata files that it writes."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

MODEL_LIBRARY = "cornerMOShv.lib"
ERROR_LINE = re.compile(r"\berror\b|\bfatal\b|aborted|interrupted|timestep too small", re.I)

CONTROL_START = [
    ".control",
    "set num_threads=1",
    "set wr_singlescale",
    "set wr_vecnames",
    "option numdgt=12",
]


class SpiceError(Exception):
    pass


def spiceinit(kit):
    """The kit's ngspice set-up file, which every run folder needs a copy of."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"no ngspice set-up at {path}")
    return path


def run(folder, kit, deck="deck.sp", log_name="ngspice.log"):
    """Runs the deck in the folder; returns the core-seconds of the ngspice process."""
    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_path = Path(folder) / log_name
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SpiceError(f"ngspice did not start: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    core_seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = log_path.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0:
        detail = f": {bad[0]}" if bad else ""
        raise SpiceError(f"ngspice exited with code {result.returncode}{detail} (see {log_path})")
    if bad:
        raise SpiceError(f"ngspice reported '{bad[0]}' (see {log_path})")
    return core_seconds


def read_columns(path, names, least_rows=1):
    """Columns of a wrdata file, by name, after checking its header and every row."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path.name} is empty")
    found = [name.lower() for name in lines[0].split()]
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SpiceError(f"{path.name} has no column {missing[0]} (header: {lines[0].strip()})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(found) or not all(math.isfinite(value) for value in row):
            raise SpiceError(f"{path.name} line {number} does not parse: {line.strip()[:80]!r}")
        rows.append(row)
    if len(rows) < least_rows:
        raise SpiceError(f"{path.name} holds {len(rows)} rows, expected at least {least_rows}")
    return {name: [row[found.index(key)] for row in rows] for name, key in zip(names, wanted)}
