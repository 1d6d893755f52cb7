"""Track grid and Metal2 pin access of a routed block of gorse cells, read from its DEF and our LEF."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path
from typing import NamedTuple

from gorse import template
from gorse.kit_rules import rule


class Refusal(Exception):
    pass


def exact(value):
    return Fraction(str(value))


# Template and Via1 landing
METAL1_PITCH = exact(template.METAL1_PITCH)
METAL1_OFFSET = exact(template.METAL1_OFFSET)
METAL2_PITCH = exact(template.METAL2_PITCH)
METAL2_OFFSET = exact(template.METAL2_OFFSET)
JUDGED_TRACKS = [("Metal1", "Y", METAL1_PITCH, METAL1_OFFSET), ("Metal2", "X", METAL2_PITCH, METAL2_OFFSET)]

VIA1 = exact(rule("V1.a"))
LANDING_SIDE = VIA1 + 2 * exact(rule("V1.c"))
LANDING_END = VIA1 + 2 * exact(rule("V1.c1"))

SUPPLY_USES = {"POWER", "GROUND"}
SUPPLY_NAMES = {"VDD", "VSS"}
ROW_ORIENTATIONS = {"N", "S", "FN", "FS"}
ORIENTATIONS = ROW_ORIENTATIONS | {"E", "W", "FE", "FW"}
PLACED = {"PLACED", "FIXED", "COVER"}


class Rect(NamedTuple):
    left: Fraction
    bottom: Fraction
    right: Fraction
    top: Fraction

    def __str__(self):
        return " ".join(microns(value) for value in self)


def microns(value):
    return f"{float(value):.4f}".rstrip("0").rstrip(".")


def number(word, where):
    try:
        return Fraction(word)
    except ValueError:
        raise Refusal(f"{where}: {word!r} is not a number") from None


def integer(word, where):
    if not re.fullmatch(r"-?\d+", word):
        raise Refusal(f"{where}: {word!r} is not an integer")
    return int(word)


def read_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Refusal(f"cannot read {path}: {error.strerror}") from None
    return list(enumerate(text.splitlines(), 1))


# LEF

@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    rects: list = field(default_factory=list)

    @property
    def supply(self):
        return self.use in SUPPLY_USES or self.name in SUPPLY_NAMES


@dataclass
class Macro:
    name: str
    width: Fraction = None
    height: Fraction = None
    origin: tuple = (Fraction(0), Fraction(0))
    pins: dict = field(default_factory=dict)


def read_lef(path):
    """Macros with their SIZE, ORIGIN and the Metal1 RECTs of each pin."""
    macros = {}
    macro = pin = layer = None
    for line_number, line in read_lines(path):
        words = line.split()
        where = f"{path}:{line_number}"
        if not words or words[0].startswith("#"):
            continue
        key = words[0]

        if macro is None:
            if key == "MACRO":
                macro = macros[words[1]] = Macro(words[1])
            continue

        if pin is None:
            if key == "PIN":
                pin = macro.pins[words[1]] = Pin(words[1])
                layer = None
            elif key == "ORIGIN":
                if len(words) < 3:
                    raise Refusal(f"{where}: cannot read {line.strip()}")
                macro.origin = (number(words[1], where), number(words[2], where))
            elif key == "SIZE":
                if len(words) < 4 or words[2] != "BY":
                    raise Refusal(f"{where}: cannot read {line.strip()}")
                macro.width, macro.height = number(words[1], where), number(words[3], where)
            elif words == ["END", macro.name]:
                if macro.width is None:
                    raise Refusal(f"{where}: macro {macro.name} has no SIZE")
                macro = None
            continue

        if key == "USE":
            pin.use = words[1]
        elif key == "LAYER":
            layer = words[1]
        elif key in ("RECT", "POLYGON") and layer == "Metal1":
            # A port drawn as anything but plain rectangles would be judged on part of its shape.
            if key == "POLYGON" or len(words) < 5:
                raise Refusal(f"{where}: cannot read {line.strip()} in {macro.name} pin {pin.name}")
            pin.rects.append(Rect(*(number(word, where) for word in words[1:5])))
        elif words == ["END", pin.name]:
            pin = None

    if macro is not None:
        raise Refusal(f"{path}: macro {macro.name} has no END")
    if not macros:
        raise Refusal(f"{path}: no MACRO")
    return macros


# DEF

@dataclass
class Tracks:
    axis: str
    start: int
    count: int
    step: int
    layers: list
    line: int


@dataclass(eq=False)
class Component:
    name: str
    macro: str
    status: str
    x: int
    y: int
    orientation: str
    line: int


@dataclass
class Design:
    path: str
    name: str = None
    units: int = None
    tracks: list = field(default_factory=list)
    components: list = field(default_factory=list)


SKIPPED = {"VIAS", "PINS", "SPECIALNETS", "NETS", "PROPERTYDEFINITIONS", "NONDEFAULTRULES", "BLOCKAGES", "REGIONS",
           "GROUPS"}
INTEGER = r"-?\d+"
POINT = rf"\( {INTEGER} {INTEGER} \)"
HEADER = {
    "VERSION": r"VERSION \S+",
    "DIVIDERCHAR": r'DIVIDERCHAR "."',
    "BUSBITCHARS": r'BUSBITCHARS ".."',
    "DESIGN": r"DESIGN (?P<name>\S+)",
    "UNITS": r"UNITS DISTANCE MICRONS (?P<units>[1-9]\d*)",
    "DIEAREA": rf"DIEAREA {POINT}( {POINT})+",
    "ROW": rf"ROW \S+ \S+ {INTEGER} {INTEGER} (N|S|FN|FS|E|W|FE|FW)( DO \d+ BY \d+( STEP {INTEGER} {INTEGER})?)?"
           r"( \+ PROPERTY( \S+ \S+)+)?",
    "TRACKS": r"TRACKS (?P<axis>[XY]) (?P<start>-?\d+) DO (?P<count>\d+) STEP (?P<step>[1-9]\d*)"
              r"( MASK \d+( SAMEMASK)?)? LAYER (?P<layers>\S+( \S+)*)",
    "GCELLGRID": rf"GCELLGRID [XY] {INTEGER} DO \d+ STEP \d+",
}
REPEATED = {"ROW", "TRACKS", "GCELLGRID"}


class Statements:
    """Statements of a DEF file, each as its first line number and its words without the closing semicolon."""

    def __init__(self, path):
        self.path = path
        self.lines = iter(read_lines(path))
        self.last = None

    def next(self):
        words, first = [], None
        for line_number, line in self.lines:
            found = line.split()
            if not found or found[0].startswith("#"):
                continue
            self.last = line_number
            if not words and found[0] == "END":
                return line_number, found
            words += found
            first = first or line_number
            if words[-1] == ";":
                return first, words[:-1]
        if words:
            raise Refusal(f"{self.path}:{first}: statement has no closing ;")
        return None

    def skip(self, section, line_number):
        for _, line in self.lines:
            if line.split() == ["END", section]:
                return
        raise Refusal(f"{self.path}:{line_number}: {section} has no END {section}")


def read_def(path):
    design = Design(str(path))
    statements = Statements(path)
    seen = set()
    while True:
        found = statements.next()
        if found is None:
            raise Refusal(f"{path}: no END DESIGN")
        line_number, words = found
        where = f"{path}:{line_number}"
        if not words:
            raise Refusal(f"{where}: empty statement")
        key = words[0]

        if words == ["END", "DESIGN"]:
            if statements.next() is not None:
                raise Refusal(f"{path}:{statements.last}: statement after END DESIGN")
            break

        # OpenROAD writes each statement outside the sections on one line, so a missing ; shows up here.
        if statements.last != line_number:
            raise Refusal(f"{where}: statement runs on to line {statements.last}, a ; is missing")
        if key in seen and key not in REPEATED:
            raise Refusal(f"{where}: a second {key}")
        seen.add(key)
        if key in SKIPPED:
            statements.skip(key, line_number)
            continue
        if key == "COMPONENTS":
            if len(words) != 2:
                raise Refusal(f"{where}: cannot read {' '.join(words)}")
            read_components(statements, design, integer(words[1], where), line_number)
            continue

        matched = re.fullmatch(HEADER[key], " ".join(words)) if key in HEADER else None
        if matched is None:
            raise Refusal(f"{where}: cannot read {' '.join(words[:8])}")
        if key == "DESIGN":
            design.name = matched["name"]
        elif key == "UNITS":
            design.units = int(matched["units"])
        elif key == "TRACKS":
            design.tracks.append(Tracks(matched["axis"], int(matched["start"]), int(matched["count"]),
                                        int(matched["step"]), matched["layers"].split(), line_number))

    if design.units is None:
        raise Refusal(f"{path}: no UNITS DISTANCE MICRONS")
    return design


def read_components(statements, design, declared, first_line):
    entries = 0
    while True:
        found = statements.next()
        if found is None:
            raise Refusal(f"{design.path}:{first_line}: COMPONENTS has no END COMPONENTS")
        line_number, words = found
        if words == ["END", "COMPONENTS"]:
            break
        design.components.append(read_component(words, f"{design.path}:{line_number}", line_number))
        entries += 1

    if entries != declared:
        raise Refusal(f"{design.path}:{first_line}: COMPONENTS declares {declared} but lists {entries}")
    names = [component.name for component in design.components]
    if len(set(names)) != len(names):
        twice = sorted({name for name in names if names.count(name) > 1})
        raise Refusal(f"{design.path}: components listed twice: {' '.join(twice)}")


def read_component(words, where, line_number):
    if len(words) < 3 or words[0] != "-" or "+" in words[1:3] or (len(words) > 3 and words[3] != "+"):
        raise Refusal(f"{where}: cannot read component {' '.join(words)}")
    component = Component(words[1], words[2], "UNPLACED", None, None, None, line_number)

    options = []
    for word in words[3:]:
        if word == "+":
            options.append([])
        else:
            options[-1].append(word)

    placements = 0
    for option in options:
        key = option[0] if option else ""
        if key in PLACED:
            if len(option) != 6 or option[1] != "(" or option[4] != ")" or option[5] not in ORIENTATIONS:
                raise Refusal(f"{where}: cannot read + {' '.join(option)}")
            component.status = key
            component.x, component.y = integer(option[2], where), integer(option[3], where)
            component.orientation = option[5]
            placements += 1
        elif option == ["UNPLACED"]:
            placements += 1
        elif not option_fits(key, option[1:]):
            raise Refusal(f"{where}: cannot read + {' '.join(option)} in component {component.name}")
    if placements > 1:
        raise Refusal(f"{where}: component {component.name} has {placements} placements")
    return component


def option_fits(key, values):
    if key == "SOURCE":
        return values in (["NETLIST"], ["DIST"], ["USER"], ["TIMING"])
    if key in ("WEIGHT", "REGION", "EEQMASTER", "MASKSHIFT"):
        return len(values) == 1
    if key == "HALO":
        return len(values) == 4 or (len(values) == 5 and values[0] == "SOFT")
    if key == "ROUTEHALO":
        return len(values) == 3
    if key == "PROPERTY":
        return len(values) >= 2 and len(values) % 2 == 0
    return False


# Track grid

def judge_tracks(design):
    """Failures of the Metal1 and Metal2 TRACKS against the template by layer, and the Metal2 X tracks."""
    failures = {}
    metal2 = None
    for layer, axis, pitch, offset in JUDGED_TRACKS:
        found = failures[layer] = []
        lines = [tracks for tracks in design.tracks if tracks.axis == axis and layer in tracks.layers]
        if not lines:
            found.append(f"no TRACKS {axis} line for {layer}")
            continue
        if len({(tracks.start, tracks.count, tracks.step) for tracks in lines}) > 1:
            numbers = ", ".join(str(tracks.line) for tracks in lines)
            found.append(f"conflicting TRACKS {axis} lines for {layer} at lines {numbers}")
            continue

        tracks = lines[0]
        start = Fraction(tracks.start, design.units)
        step = Fraction(tracks.step, design.units)
        where = f"{layer} TRACKS {axis} at line {tracks.line}"
        if step != pitch:
            found.append(f"{where}: step {microns(step)}, the template has {microns(pitch)}")
        if (start - offset) % pitch:
            found.append(f"{where}: start {microns(start)} is not {microns(offset)} modulo {microns(pitch)}")
        if tracks.count < 1:
            found.append(f"{where}: no tracks")
        if layer == "Metal2":
            metal2 = tracks
    return failures, metal2


# Pin shapes

def place(rect, macro, component, units):
    """A LEF rectangle of the macro in die coordinates, for a component in a row orientation."""
    left, bottom = rect.left + macro.origin[0], rect.bottom + macro.origin[1]
    right, top = rect.right + macro.origin[0], rect.top + macro.origin[1]
    width, height = macro.width, macro.height
    flips = {
        "N": (left, bottom, right, top),
        "S": (width - right, height - top, width - left, height - bottom),
        "FN": (width - right, bottom, width - left, top),
        "FS": (left, height - top, right, height - bottom),
    }
    x, y = Fraction(component.x, units), Fraction(component.y, units)
    moved = flips[component.orientation]
    return Rect(moved[0] + x, moved[1] + y, moved[2] + x, moved[3] + y)


def covers(spans, low, high):
    reach = low
    for left, right in sorted(spans):
        if left > reach:
            break
        reach = max(reach, right)
    return reach >= high


def landing_centre(shape, low, high, length):
    """The lowest y where the strip from low to high in x is inside the shape over the given length, or None."""
    edges = sorted({rect.bottom for rect in shape} | {rect.top for rect in shape})
    run = None
    for bottom, top in zip(edges, edges[1:]):
        spans = [(rect.left, rect.right) for rect in shape if rect.bottom <= bottom and rect.top >= top]
        if not covers(spans, low, high):
            run = None
            continue
        run = bottom if run is None else run
        if top - run >= length:
            return run + length / 2
    return None


def access_point(shape, tracks, units):
    """The first point on a Metal2 track where a Via1 and its Metal1 landing sit inside the shape, or None."""
    if not shape:
        return None
    start, step = Fraction(tracks.start, units), Fraction(tracks.step, units)
    first = max(0, math.ceil((min(rect.left for rect in shape) - start) / step))
    last = min(tracks.count - 1, math.floor((max(rect.right for rect in shape) - start) / step))
    for index in range(first, last + 1):
        x = start + index * step
        for across, along in ((LANDING_SIDE, LANDING_END), (LANDING_END, LANDING_SIDE)):
            y = landing_centre(shape, x - across / 2, x + across / 2, along)
            if y is not None:
                return x, y
    return None


def signal_shapes(design, macros):
    """Placed Metal1 shape of every signal pin, keyed by component and pin name."""
    shapes = {}
    for component in design.components:
        macro = macros[component.macro]
        for pin in macro.pins.values():
            if not pin.supply:
                shapes[component, pin.name] = [place(rect, macro, component, design.units) for rect in pin.rects]
    return shapes


# Whole check

@dataclass
class Verdict:
    summary: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def check(def_path, lef_path):
    verdict = Verdict()
    macros = read_lef(lef_path)
    design = read_def(def_path)
    verdict.summary.append(f"design {design.name}, components {len(design.components)}, "
                           f"{design.units} DBU per micron")

    unknown = sorted({component.macro for component in design.components if component.macro not in macros})
    if unknown:
        raise Refusal(f"{def_path}: macros not in {lef_path}: {' '.join(unknown)}")
    for component in design.components:
        where = f"{def_path}:{component.line}: component {component.name}"
        if component.status not in PLACED:
            raise Refusal(f"{where} is not placed")
        # Rotated placements are refused, since no gorse macro carries SYMMETRY R90.
        if component.orientation not in ROW_ORIENTATIONS:
            raise Refusal(f"{where} is placed {component.orientation}, and a gorse cell lies only N, S, FN or FS")

    failures, metal2 = judge_tracks(design)
    for layer, axis, pitch, offset in JUDGED_TRACKS:
        verdict.failures += failures[layer]
        state = "off the template" if failures[layer] else "on the template"
        verdict.summary.append(f"{layer} {axis} tracks, pitch {microns(pitch)} from {microns(offset)}: {state}")
    if metal2 is None:
        verdict.failures.append("pin access not judged without one Metal2 X track grid")
        return verdict

    shapes = signal_shapes(design, macros)
    reached = 0
    for (component, pin), shape in shapes.items():
        if access_point(shape, metal2, design.units) is not None:
            reached += 1
            continue
        drawn = ", ".join(f"({rect})" for rect in shape) or "no Metal1"
        verdict.failures.append(f"{component.name} {component.macro} {component.orientation} pin {pin}: "
                                f"no Metal2 track reaches a Via1 landing on {drawn}")
    verdict.summary.append(f"signal pins: {reached} of {len(shapes)} reach a Metal2 track with a Via1 landing")
    return verdict


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gorse.block.tracks",
                                     description="Judge the tracks and pin access of a routed gorse block.")
    parser.add_argument("def_path", metavar="ROUTED.def")
    parser.add_argument("lef_path", metavar="LEF")
    arguments = parser.parse_args(argv)

    try:
        verdict = check(arguments.def_path, arguments.lef_path)
    except Refusal as refusal:
        print(f"FAIL {refusal}")
        return 1

    for line in verdict.summary:
        print(line)
    for failure in verdict.failures:
        print(f"FAIL {failure}")
    count = len(verdict.failures)
    print("PASS" if verdict.passed else f"FAIL with {count} failure{'s' if count > 1 else ''}")
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
