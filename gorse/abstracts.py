"""Checks that Magic found the kit and wrote a LEF macro of the right size and pins for every gorse cell."""

import argparse
import os
import re
import sys
from fractions import Fraction
from pathlib import Path

from gorse import template
from gorse.cells import DESCRIPTIONS, NAMES
from gorse.gds import GdsError, read_gds
from gorse.layers import LAYERS
from gorse.lefdef import Refusal, microns, read_lef, read_lines

ROOT = Path(__file__).resolve().parents[1]
ROUTING_LAYERS = ("Metal1", "Metal2")
SUPPLIES = ("VDD", "VSS")
SCRIPT_FOLDER = "[file dirname [file normalize [info script]]]"

# Marker and Magic errors
MARKER = "RadHard"
MAGIC_ERROR = re.compile(r"\berror\b", re.I)


# Kit files

def kit_root():
    return os.environ.get("PDK_ROOT") or "not set"


def kit_files(magicrc):
    """The magicrc and the Magic tech file that its tech load line names."""
    magicrc = Path(magicrc)
    if not magicrc.is_file():
        raise Refusal(f"{magicrc} is missing (PDK_ROOT {kit_root()})")

    loaded = []
    for line_number, line in read_lines(magicrc):
        found = re.match(r"\s*tech\s+load\s+(.+)", line)
        if found:
            loaded.append((line_number, found.group(1).strip()))
    if len(loaded) != 1:
        raise Refusal(f"{magicrc}: {len(loaded)} tech load lines, where one was expected")

    # The kit's magicrc names its tech file beside itself, through the folder of the running script
    line_number, words = loaded[0]
    name, *options = words.replace(SCRIPT_FOLDER, str(magicrc.parent)).split()
    if re.search(r"[\[\]$;]", name) or not all(option.startswith("-") for option in options):
        raise Refusal(f"{magicrc}:{line_number}: cannot tell which file tech load {words} names")
    tech = Path(name)
    if not tech.is_file():
        raise Refusal(f"{tech} is missing, though {magicrc} loads it (PDK_ROOT {kit_root()})")
    return [magicrc, tech]


# Magic's input and log

def without_marker(source, target):
    """A copy of a cell's GDS with every layer but the RadHard marker, for Magic to read."""
    try:
        layout, _ = read_gds(source)
    except GdsError as error:
        raise Refusal(f"{source}: {error}") from None
    marker = layout.find_layer(*LAYERS[MARKER])
    if marker is None:
        raise Refusal(f"{source}: no {MARKER} marker on {LAYERS[MARKER][0]}/{LAYERS[MARKER][1]}")
    layout.delete_layer(marker)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


def magic_errors(log):
    """Every line of Magic's log that reports an error, with its line number."""
    lines = read_lines(log)
    if not any("Generating LEF output" in line for _, line in lines):
        raise Refusal(f"{log}: Magic wrote no LEF output")
    return [f"{log}:{number}: {line.strip()}" for number, line in lines if MAGIC_ERROR.search(line)]


# Schematic pins and outline

def pin_info(cell):
    """Pins of the *.PININFO line of the cell's schematic, in order, each with its direction (I, O or B)."""
    path = ROOT / "cells" / cell / f"{cell}.spice"
    found = [(number, line) for number, line in read_lines(path) if line.startswith("*.PININFO")]
    if len(found) != 1:
        raise Refusal(f"{path}: {len(found)} *.PININFO lines, where one was expected")
    number, line = found[0]
    pins = {}
    for item in line.split()[1:]:
        name, _, direction = item.partition(":")
        if not name or direction not in ("I", "O", "B"):
            raise Refusal(f"{path}:{number}: cannot read pin {item}")
        pins[name] = direction
    return pins


def outline(cell):
    """Width and height of the cell's row outline."""
    sites = DESCRIPTIONS[cell].sites
    return sites * Fraction(str(template.SITE_WIDTH)), Fraction(str(template.ROW_HEIGHT))


# Macro checks

def judge_macro(macro, cell, lef):
    failures = []
    where = f"{lef}:{macro.line}: {cell}"
    width, height = outline(cell)
    if (macro.width, macro.height) != (width, height):
        failures.append(f"{where} has SIZE {microns(macro.width)} BY {microns(macro.height)}, "
                        f"the library has {microns(width)} BY {microns(height)}")

    expected = list(pin_info(cell))
    for name in expected + [name for name in SUPPLIES if name not in expected]:
        if name not in macro.pins:
            failures.append(f"{where} has no pin {name}")
    for name, pin in macro.pins.items():
        if name not in expected:
            failures.append(f"{lef}:{pin.line}: {cell} pin {name} is not in cells/{cell}/{cell}.spice")
        elif not any(pin.shapes.get(layer) for layer in ROUTING_LAYERS):
            failures.append(f"{lef}:{pin.line}: {cell} pin {name} has no Metal1 or Metal2 shape")
    return failures


def check(lef, cells=NAMES):
    """Failures of the LEF against the cells, one line each."""
    macros = read_lef(lef)
    failures = []
    for cell in cells:
        if cell in macros:
            failures += judge_macro(macros[cell], cell, lef)
        else:
            failures.append(f"{lef}: no MACRO {cell}")
    for name, macro in macros.items():
        if name not in cells:
            failures.append(f"{lef}:{macro.line}: MACRO {name} is not a library cell")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gorse.abstracts",
                                     description="Check the kit files Magic needs, or the LEF that Magic wrote.")
    parser.add_argument("lef", nargs="?", metavar="LEF")
    parser.add_argument("--kit", metavar="MAGICRC", help="check the magicrc and the tech file it loads")
    parser.add_argument("--magic-copies", metavar="FOLDER", type=Path,
                        help="write each cell's GDS from build/gds without the RadHard marker into FOLDER")
    parser.add_argument("--magic-log", metavar="LOG", help="fail on any error line of Magic's log")
    arguments = parser.parse_args(argv)
    if arguments.lef is None and arguments.kit is None and arguments.magic_copies is None:
        parser.error("give a LEF, --kit MAGICRC or --magic-copies FOLDER")
    if arguments.magic_log and arguments.lef is None:
        parser.error("--magic-log goes with the LEF that Magic wrote")

    try:
        if arguments.kit:
            tech = kit_files(arguments.kit)[1]
            print(f"kit: {arguments.kit} loads {tech}")
        if arguments.magic_copies:
            for cell in NAMES:
                without_marker(ROOT / "build" / "gds" / f"{cell}.gds", arguments.magic_copies / f"{cell}.gds")
            print(f"{arguments.magic_copies}: {len(NAMES)} cells without the {MARKER} marker")
        failures = magic_errors(arguments.magic_log) if arguments.magic_log else []
        failures += check(arguments.lef) if arguments.lef else []
    except Refusal as refusal:
        print(f"FAIL {refusal}")
        return 1

    if arguments.lef:
        print(f"{arguments.lef}: {len(NAMES)} cells judged")
    for failure in failures:
        print(f"FAIL {failure}")
    count = len(failures)
    print("PASS" if not count else f"FAIL with {count} failure{'s' if count > 1 else ''}")
    return 0 if not count else 1


if __name__ == "__main__":
    sys.exit(main())
