"""Core-seconds of each CI stage against the plan's budget, with the time projected on 2 cores."""

import argparse
from pathlib import Path

# Stage files are named after the stage and hold one line: NAME USER SYSTEM WALL (seconds).
BUDGET = [
    ("set-up and unit tests", ("setup", "unit-tests"), 300),
    ("GDS, extraction, LEF", ("library",), 100),
    ("characterisation", ("characterisation",), 2000),
    ("single-event study", ("seu",), 1600),
    ("glitch study", ("glitch",), 700),
    ("register bank", ("block",), 600),
    ("signoff run itself", ("signoff",), 1900),
]
TOTAL_BUDGET = 7200
CORES = 2


class StageError(Exception):
    pass


def read_stage(path):
    fields = path.read_text().split()
    if len(fields) != 4 or fields[0] != path.stem:
        raise StageError(f"{path}: expected '{path.stem} USER SYSTEM WALL', found {' '.join(fields)!r}")
    try:
        user, system, wall = (float(field) for field in fields[1:])
    except ValueError:
        raise StageError(f"{path}: times are not numbers: {' '.join(fields[1:])!r}") from None
    if min(user, system, wall) < 0:
        raise StageError(f"{path}: negative time")
    return user + system, wall


def projected(core_seconds, wall, cores=CORES):
    """Wall time on `cores`: a stage that kept one core busy stays serial, a parallel one shares the cores."""
    return max(core_seconds / cores, min(wall, core_seconds))


def table(folder, expected=()):
    stages = {path.stem: read_stage(path) for path in sorted(Path(folder).glob("*.txt"))}
    missing = [name for name in expected if name not in stages]
    if missing:
        raise StageError(f"no time was written for stage {', '.join(missing)}")
    known = {name for _, names, _ in BUDGET for name in names}
    unknown = sorted(set(stages) - known)
    if unknown:
        raise StageError(f"stage {unknown[0]} has no line in the budget")

    rows, total_core, total_projected = [], 0.0, 0.0
    for line, names, budget in BUDGET:
        found = [stages[name] for name in names if name in stages]
        if not found:
            rows.append((line, None, None, budget))
            continue
        core = sum(core for core, _ in found)
        projection = sum(projected(core, wall) for core, wall in found)
        total_core += core
        total_projected += projection
        rows.append((line, core, projection, budget))
    return rows, total_core, total_projected


def main():
    parser = argparse.ArgumentParser(prog="python -m gorse.stages")
    parser.add_argument("folder", nargs="?", default="build/stages")
    parser.add_argument("--expect", nargs="*", default=[])
    arguments = parser.parse_args()
    try:
        rows, total_core, total_projected = table(arguments.folder, arguments.expect)
    except StageError as error:
        raise SystemExit(f"gorse.stages: {error}")

    print(f"{'stage':<24}{'core-s':>9}{'on 2 cores, s':>15}{'plan core-s':>13}")
    for line, core, projection, budget in rows:
        if core is None:
            print(f"{line:<24}{'not run':>9}{'':>15}{budget:>13}")
        else:
            over = "  over" if core > budget else ""
            print(f"{line:<24}{core:9.1f}{projection:15.1f}{budget:13}{over}")
    print(f"{'total':<24}{total_core:9.1f}{total_projected:15.1f}{TOTAL_BUDGET:13}")


if __name__ == "__main__":
    main()
