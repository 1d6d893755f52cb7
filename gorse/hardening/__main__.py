import argparse
import sys
from pathlib import Path

from gorse import hardening
from gorse.cells import NAMES
from gorse.hardening import Fault
from gorse.hardening.deck import check
from gorse.hardening.designs import read_designs
from gorse.hardening.layout import read_layout
from gorse.hardening.netlist import transistor_counts
from gorse.hardening.report import Report, figures, heading


def complain(*words):
    print(f"hardening: {': '.join(map(str, words))}", file=sys.stderr)


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python -m gorse.hardening", description=hardening.__doc__)
    parser.add_argument("gds", nargs="*", type=Path, help="further GDS files, checked after the library cells")
    parser.add_argument("--cells", type=Path, metavar="FOLDER",
                        help="check FOLDER/NAME.gds of every library cell, in library order")
    parser.add_argument("--report", type=Path, help="KLayout report database (.lyrdb) to write")
    parser.add_argument("--netlist", type=Path,
                        help="SPICE netlist whose subcircuit of each top cell must hold as many transistors")
    parser.add_argument("--def", dest="defs", type=Path, action="append", default=[],
                        help="DEF of a routed block, whose instance names give the branches of the GDS of its DESIGN")
    return parser.parse_args(arguments)


def gds_paths(cells, further):
    """Library cells of the folder in library order, then the further files."""
    if cells is None:
        return list(further)
    if not cells.is_dir():
        raise Fault(f"{cells}: no such folder, so the library cells cannot be checked")
    return [cells / f"{name}.gds" for name in NAMES] + list(further)


def first_line(error):
    return (str(error).splitlines() or [""])[0]


def check_one(path, netlist, designs, tops):
    """Result of one layout, or None after a line on stderr."""
    try:
        layout, top = read_layout(path)
        tops.add(top.name)
        return check(path, layout, top, netlist, designs.get(top.name))
    except Fault as fault:
        complain(path, fault)
    except Exception as error:  # a crash in the deck still names the file, on one line
        complain(path, f"deck failed ({error.__class__.__name__}: {first_line(error)})")
    return None


def main(arguments=None):
    arguments = parse(arguments)
    try:
        paths = gds_paths(arguments.cells, arguments.gds)
    except Fault as fault:
        complain(fault)
        return 1
    if not paths:
        complain("no GDS file given")
        return 2

    netlist = None
    if arguments.netlist is not None:
        try:
            netlist = transistor_counts(arguments.netlist)
        except Fault as fault:
            complain(arguments.netlist, fault)
            return 1
    try:
        designs = read_designs(arguments.defs)
    except Fault as fault:
        complain(fault)
        return 1

    # Layouts
    report, failed, tops = Report(paths), False, set()
    for path in paths:
        result = check_one(path, netlist, designs, tops)
        if result is None:
            failed = True
            continue
        print(heading(result))
        print("\n".join(figures(result)))
        report.add(result)
        if result.undecided:
            complain(path, result.undecided)
            failed = True

    for name, (path, _) in designs.items():
        if name not in tops:
            complain(path, f"DESIGN {name} is the top cell of no GDS checked")
            failed = True

    if arguments.report is not None:
        try:
            report.save(arguments.report)
        except RuntimeError as error:
            complain(arguments.report, f"report not written ({first_line(error)})")
            return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
