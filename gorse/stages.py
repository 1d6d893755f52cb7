"""Core-seconds of each CI stage against our budget, with the time projected on 2 cores."""

import argparse
import math
from pathlib import Path

# Core-seconds and weight per line
BUDGET = [
    ("set-up and unit tests", ("setup", "unit-tests"), 150, 1),
    ("GDS, extraction, LEF", ("library",), 100, 1),
    ("characterisation", ("characterisation",), 1100, 1),
    ("single-event study", ("seu",), 2000, 1),
    ("glitch study", ("glitch",), 1150, 1),
    ("register bank", ("block", "block-slack"), 150, 2),
    ("signoff run itself", ("signoff",), 600, 1),
]
TOTAL_BUDGET = 5400
CORES = 2


class StageError(Exception):
    pass


def read_stage(path):
    try:
        fields = path.read_text().split()
    except UnicodeDecodeError as error:
        raise StageError(f"{path}: byte {error.start} is not UTF-8") from None
    except OSError as error:
        raise StageError(f"{path}: cannot read ({error.strerror})") from None
    if len(fields) != 4 or fields[0] != path.stem:
        raise StageError(f"{path}: expected '{path.stem} USER SYSTEM WALL', found {' '.join(fields)!r}")
    try:
        user, system, wall = (float(field) for field in fields[1:])
    except ValueError:
        raise StageError(f"{path}: times are not numbers: {' '.join(fields[1:])!r}") from None
    if not all(math.isfinite(value) for value in (user, system, wall)):
        raise StageError(f"{path}: times must be finite, found {' '.join(fields[1:])!r}")
    if min(user, system, wall) < 0:
        raise StageError(f"{path}: negative time")
    return user + system, wall


def projected(core_seconds, wall, cores=CORES):
    """Wall time on `cores`: a stage that kept one core busy stays serial, a parallel one shares the cores."""
    return max(core_seconds / cores, min(wall, core_seconds))


def table(folder, expected=()):
    """Rows of (line, core-seconds, counted core-seconds, projected seconds, budget), and the totals."""
    if not Path(folder).is_dir():
        raise StageError(f"{folder}: no such folder of stage times")
    stages = {path.stem: read_stage(path) for path in sorted(Path(folder).glob("*.txt"))}
    missing = [name for name in expected if name not in stages]
    if missing:
        raise StageError(f"no time was written for stage {', '.join(missing)}")
    if not stages:
        raise StageError(f"{folder}: no stage times (NAME.txt) in the folder")
    known = {name for _, names, _, _ in BUDGET for name in names}
    unknown = sorted(set(stages) - known)
    if unknown:
        raise StageError(f"stage {unknown[0]} has no line in the budget")

    rows, totals = [], {"core": 0.0, "counted": 0.0, "projected": 0.0}
    for line, names, budget, weight in BUDGET:
        found = [stages[name] for name in names if name in stages]
        if not found:
            rows.append((line, None, None, None, budget * weight))
            continue
        core = sum(core for core, _ in found)
        projection = sum(projected(core, wall) for core, wall in found)
        totals["core"] += core
        totals["counted"] += core * weight
        totals["projected"] += projection
        rows.append((line, core, core * weight, projection, budget * weight))
    return rows, totals


def main():
    parser = argparse.ArgumentParser(prog="python -m gorse.stages")
    parser.add_argument("folder", nargs="?", default="build/stages")
    parser.add_argument("--expect", nargs="*", default=[])
    arguments = parser.parse_args()
    try:
        rows, totals = table(arguments.folder, arguments.expect)
    except StageError as error:
        raise SystemExit(f"gorse.stages: {error}")

    print(f"{'stage':<24}{'core-s':>9}{'counted':>9}{'on 2 cores, s':>15}{'budget':>8}")
    for line, core, counted, projection, budget in rows:
        if core is None:
            print(f"{line:<24}{'not run':>9}{'':>9}{'':>15}{budget:>8}")
        else:
            over = "  over" if counted > budget else ""
            print(f"{line:<24}{core:9.1f}{counted:9.1f}{projection:15.1f}{budget:8}{over}")
    print(f"{'total':<24}{totals['core']:9.1f}{totals['counted']:9.1f}{totals['projected']:15.1f}{TOTAL_BUDGET:8}")


if __name__ == "__main__":
    main()
