"""Characterise cells at one corner into build/characterise/CORNER/CELL.json."""

import json
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from gorse.cells import DESCRIPTIONS, NAMES
from gorse.characterise import Parser, netlist, runner, sequential, simulate
from gorse.characterise.corners import read_corners


def dumps(data):
    """JSON with each innermost list of numbers on one line."""
    text = json.dumps(data, indent=1)
    return re.sub(r"\[\s*([^\[\]{}\"]*?)\s*\]", lambda found: "[" + " ".join(found.group(1).split()) + "]", text) + "\n"


def procedure(name):
    """The module that measures a cell: flip-flops have their own."""
    return sequential if DESCRIPTIONS[name].flip_flop else simulate


def assemble(cell_name, corner, results):
    leakage = next(result for result in results if result["job"] == "leakage")["leakage_nw"]
    return procedure(cell_name).assemble(cell_name, corner, results, leakage)


def run_job(job, netlists, out):
    if isinstance(job, sequential.FlipFlopJob):
        return sequential.run(job, netlists, out)
    return simulate.run(job, netlists, out)


def cell_jobs(name, corner):
    if DESCRIPTIONS[name].flip_flop:
        return sequential.jobs(name, corner) + [simulate.Job(name, corner)]
    return simulate.jobs(name, corner)


def progress(cell, corner, done, total, core_seconds):
    """The line printed as the last job of a cell finishes."""
    return (f"gorse.characterise: {cell} at {corner} done, {done} of {total} jobs done, {total - done} left, "
            f"{core_seconds:.1f} core-s so far")


def simulate_all(work, netlists, out, workers):
    """Results of every job by cell, and the errors of those that failed. A line is printed as each cell's
    last job finishes."""
    results, errors = {}, []
    left = {job.cell: sum(1 for other in work if other.cell == job.cell) for job in work}
    done, core_seconds = 0, 0.0
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job, netlists, out): job for job in work}
        for future in as_completed(futures):
            if future.cancelled():
                continue
            job = futures[future]
            try:
                result = future.result()
                results.setdefault(job.cell, []).append(result)
                done += 1
                core_seconds += result["core_seconds"]
                left[job.cell] -= 1
                if not left[job.cell]:
                    print(progress(job.cell, job.corner.name, done, len(work), core_seconds), flush=True)
            except runner.CharacteriseError as error:
                errors.append(str(error))
            except Exception as error:
                errors.append(f"{job.cell}, {job.arc}, corner {job.corner.name}: {type(error).__name__}: {error}")
            if errors:
                for other in futures:
                    other.cancel()
    return results, errors


def refuse(errors):
    for error in errors:
        print(f"gorse.characterise: {error}", file=sys.stderr)
    return 1


def main(argv=None):
    # Arguments and cells
    corners = read_corners()
    parser = Parser("gorse.characterise")
    parser.add_argument("--corner", required=True, choices=sorted(corners))
    parser.add_argument("--cells", nargs="+", help="default: every drawn cell")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--out", type=Path, default=Path("build/characterise"))
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    arguments = parser.parse_args(argv)
    corner = corners[arguments.corner]
    names = arguments.cells or list(NAMES)
    unknown = [name for name in names if name not in DESCRIPTIONS]
    if unknown:
        parser.error(f"{', '.join(unknown)} is not a cell of the library")
    if arguments.jobs < 1:
        parser.error(f"--jobs {arguments.jobs} must be at least 1")
    logic = [name for name in dict.fromkeys(names) if not DESCRIPTIONS[name].physical]
    if not logic:
        parser.error(f"no cell with outputs among {', '.join(names)}")

    # A failed run must not leave an older table behind
    folder = arguments.out / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    for name in logic:
        (folder / f"{name}.json").unlink(missing_ok=True)

    # Netlist checks
    if not arguments.netlists.is_dir():
        return refuse([f"no netlists folder at {arguments.netlists}; run signoff extract first"])
    refused = []
    for name in logic:
        try:
            netlist.check(name, arguments.netlists / f"{name}.spice")
        except netlist.NetlistError as error:
            refused.append(str(error))
    if refused:
        return refuse(refused)

    # Runs and results
    work = [job for name in logic for job in cell_jobs(name, corner)]
    results, errors = simulate_all(work, arguments.netlists.resolve(), arguments.out.resolve(), arguments.jobs)
    written = {}
    if not errors:
        try:
            written = {name: assemble(name, corner, results[name]) for name in logic}
        except runner.CharacteriseError as error:
            errors.append(str(error))
    if errors:
        return refuse(errors + [f"no tables written for corner {corner.name}"])

    # Parts first, then renames
    for name, data in written.items():
        (folder / f"{name}.json.part").write_text(dumps(data))
    for name in written:
        (folder / f"{name}.json.part").replace(folder / f"{name}.json")

    # Run summary
    rows = [(name, data["runs"]["transients"], data["runs"]["ngspice_processes"], data["core_seconds"])
            for name, data in written.items()]
    rows.append((f"corner {corner.name}", *(sum(row[i] for row in rows) for i in (1, 2, 3))))
    print(f"{'cell':<20}{'transients':>11}{'processes':>10}{'core-s':>9}")
    for name, transients, processes, core_seconds in rows:
        print(f"{name:<20}{transients:>11}{processes:>10}{core_seconds:>9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
